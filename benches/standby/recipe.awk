# recipe.awk: the standby vector, the inputs, the outputs or an output's function of a cell's recipe.toml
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

# read the inputs or the outputs in order
(want == "inputs" || want == "outputs") && section == "" && $0 ~ "^[ \t]*" want "[ \t]*=" {
    if (found) fail(want " given twice")
    value = $0
    sub(/^[^=]*=[ \t]*/, "", value)
    if (value !~ /^\[[ \t]*"[A-Za-z_][A-Za-z0-9_]*"([ \t]*,[ \t]*"[A-Za-z_][A-Za-z0-9_]*")*[ \t]*\][ \t]*$/)
        fail(want " " value " is not a list of pin names on one line")
    gsub(/[\[\]" \t]/, "", value)
    gsub(/,/, " ", value)
    found = value
}

# read one output's function
want == "function" && section == "function" && $0 ~ "^[ \t]*" output "[ \t]*=" {
    if (found) fail("function of " output " given twice")
    value = $0
    sub(/^[^=]*=[ \t]*/, "", value)
    if (value !~ /^"[^"]+"[ \t]*$/) fail("function of " output " " value " is not a quoted string")
    gsub(/"/, "", value)
    sub(/[ \t]+$/, "", value)
    found = value
}

END {
    if (failed) exit 1
    if (want != "vector" && want != "inputs" && want != "outputs" && want != "function") {
        print "recipe.awk: want is vector, inputs, outputs or function" > "/dev/stderr"; exit 1
    }
    if (want == "function" && output == "") { print "recipe.awk: want=function needs output" > "/dev/stderr"; exit 1 }
    if (!found) {
        where = want == "vector" ? " in [standby]" : want == "function" ? " of " output " in [function]" : ""
        print "recipe.awk: " FILENAME ": no " want where > "/dev/stderr"; exit 1
    }
    print found
}
