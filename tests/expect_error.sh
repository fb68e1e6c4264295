#!/bin/sh
# tests/expect_error.sh TEXT CMD...: passes when CMD exits with status 1 and prints TEXT on stderr
# (a program of the project refusing its input), fails on any other status (a crash is no refusal).
text="$1"; shift
err=$("$@" 2>&1 >/dev/null)
rc=$?
if [ "$rc" -ne 1 ]; then echo "exit status $rc, not 1: $err"; exit 1; fi
case "$err" in *"$text"*) exit 0 ;; esac
echo "stderr lacks \"$text\": $err"; exit 1
