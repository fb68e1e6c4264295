# recipe.awk: the standby vector or the input order of a cell's recipe.toml
function fail(message) { print "recipe.awk: " FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }

{ sub(/\r$/, ""); sub(/[ \t]*#.*$/, "") }

/^[ \t]*\[/ {
    section = $0
    gsub(/[ \t\[\]]/, "", section)
    next
}

# read the standby vector
want == "vector" && section == "standby" && $0 ~ /^[ \t]*vector[ \t]*=/ {
    if (found) fail("vector given twice")
    value = $0
    sub(/^[^=]*=[ \t]*/, "", value)
    if (value !~ /^"[01]+"[ \t]*$/) fail("vector " value " is not a quoted string of 0 and 1")
    gsub(/[" \t]/, "", value)
    found = value
}

# read the inputs in order
want == "inputs" && section == "" && $0 ~ /^[ \t]*inputs[ \t]*=/ {
    if (found) fail("inputs given twice")
    value = $0
    sub(/^[^=]*=[ \t]*/, "", value)
    if (value !~ /^\[[ \t]*"[A-Za-z_][A-Za-z0-9_]*"([ \t]*,[ \t]*"[A-Za-z_][A-Za-z0-9_]*")*[ \t]*\][ \t]*$/)
        fail("inputs " value " is not a list of pin names on one line")
    gsub(/[\[\]" \t]/, "", value)
    gsub(/,/, " ", value)
    found = value
}

END {
    if (failed) exit 1
    if (want != "vector" && want != "inputs") { print "recipe.awk: want is vector or inputs" > "/dev/stderr"; exit 1 }
    if (!found) { print "recipe.awk: " FILENAME ": no " want (want == "vector" ? " in [standby]" : "") > "/dev/stderr"; exit 1 }
    print found
}
