# log.awk: an ngspice log that ran clean, in the kit's mode, at the corner's temperature
function fail(message) { print "log.awk: " FILENAME ": line " FNR ": " message > "/dev/stderr"; failed = 1; exit 1 }

{ line = tolower($0) }

# fail on any word of trouble
line ~ /error|warning|failed|aborted|could not|singular|not found|no such|too small|unknown|cannot|fatal|interrupted/ {
    fail("ngspice reports \"" $0 "\"")
}

/Compatibility modes selected: hs a/ { mode = 1 }

/Doing analysis at TEMP = / {
    t = $0
    sub(/.*Doing analysis at TEMP = /, "", t)
    sub(/[ \t].*/, "", t)
    if (t !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ || (t - temp) > 1e-6 || (temp - t) > 1e-6)
        fail("ngspice ran at " t " C, the corner is at " temp " C")
    analyses++
}

END {
    if (failed) exit 1
    if (temp == "") { print "log.awk: temp is not given" > "/dev/stderr"; exit 1 }
    if (!mode) { print "log.awk: " FILENAME ": ngspice ran without the kit's compatibility mode (ngbehavior=hsa)" > "/dev/stderr"; exit 1 }
    if (!analyses) { print "log.awk: " FILENAME ": ngspice ran no analysis" > "/dev/stderr"; exit 1 }
}
