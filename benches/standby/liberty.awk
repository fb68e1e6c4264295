# liberty.awk: a kit cell's leakage by state from its Liberty, in pW
function fail(message) { print "liberty.awk: " FILENAME ": line " FNR ": " message > "/dev/stderr"; failed = 1; exit 1 }
function number(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }

# strip an attribute's value
function attribute(text) {
    sub(/^[^:]*:[ \t]*/, "", text)
    if (text !~ /;[ \t]*$/) fail("\"" $0 "\" has no closing ;")
    sub(/[ \t]*;[ \t]*$/, "", text)
    gsub(/"/, "", text)
    return text
}

# turn a when into bits
function state(when,    terms, n, i, pin, bit, bits, k, seen) {
    gsub(/[ \t]/, "", when)
    if (when !~ /^!?[A-Za-z_][A-Za-z0-9_]*(&!?[A-Za-z_][A-Za-z0-9_]*)*$/) fail("when \"" when "\" is not one full state")
    n = split(when, terms, "&")
    if (n != count) fail("when \"" when "\" names " n " pins, the cell has " count)
    bits = ""
    for (k = 1; k <= count; k++) bit[k] = ""
    for (i = 1; i <= n; i++) {
        pin = terms[i]
        sub(/^!/, "", pin)
        if (!(pin in position)) fail("when \"" when "\" names " pin ", which is not among " pins)
        if (bit[position[pin]] != "") fail("when \"" when "\" names " pin " twice")
        bit[position[pin]] = terms[i] ~ /^!/ ? "0" : "1"
    }
    for (k = 1; k <= count; k++) bits = bits bit[k]
    return bits
}

BEGIN {
    count = split(pins, order, " ")
    if (cell == "" || count == 0) fail("cell and pins are needed")
    for (k = 1; k <= count; k++) position[order[k]] = k
    if (vector !~ /^[01]+$/ || length(vector) != count) fail("vector \"" vector "\" is not " count " bits")
}

{ sub(/\r$/, "") }

# read the power unit
/^[ \t]*leakage_power_unit[ \t]*:/ {
    unit = attribute($0)
    if (unit !~ /^(1|10|100)[munpf]?W$/) fail("leakage_power_unit \"" unit "\" is not understood")
    prefix = unit
    sub(/^[0-9]+/, "", prefix)
    scale = substr(unit, 1, length(unit) - length(prefix)) * (prefix == "mW" ? 1e9 : prefix == "uW" ? 1e6 : prefix == "nW" ? 1e3 : prefix == "pW" ? 1 : prefix == "fW" ? 1e-3 : 1e12)
    next
}

# enter the cell's group
!inside && $0 ~ "^[ \t]*cell[ \t]*\\([ \t]*\"?" cell "\"?[ \t]*\\)[ \t]*\\{" {
    if (done) fail("cell " cell " given twice")
    inside = 1; depth = 0
}
!inside { next }

{
    before = depth
    opened = gsub(/\{/, "{")
    closed = gsub(/\}/, "}")
    depth += opened - closed
}

before == 1 && /^[ \t]*leakage_power[ \t]*\([ \t]*\)[ \t]*\{/ { group = 1; when = ""; value = ""; next }
group && /^[ \t]*value[ \t]*:/ { value = attribute($0); if (!number(value)) fail("leakage value \"" value "\" is not a number"); next }
group && /^[ \t]*when[ \t]*:/ { when = attribute($0); next }
group && depth == 1 {
    if (value == "" || when == "") fail("a leakage_power group without its value or its when")
    bits = state(when)
    if (bits in leak) fail("state " bits " (" when ") given twice")
    leak[bits] = value
    group = 0
    next
}
before == 1 && /^[ \t]*cell_leakage_power[ \t]*:/ {
    total = attribute($0)
    if (!number(total)) fail("cell_leakage_power \"" total "\" is not a number")
    next
}
depth == 0 { inside = 0; done = 1 }

END {
    if (failed) exit 1
    if (!done) { print "liberty.awk: " FILENAME ": no whole cell " cell > "/dev/stderr"; exit 1 }
    if (scale == "") { print "liberty.awk: " FILENAME ": no leakage_power_unit" > "/dev/stderr"; exit 1 }
    if (total == "") { print "liberty.awk: " FILENAME ": " cell " has no cell_leakage_power" > "/dev/stderr"; exit 1 }
    states = 0
    for (bits in leak) states++
    if (states != 2 ^ count) { print "liberty.awk: " FILENAME ": " cell " gives " states " leakage states of " 2 ^ count > "/dev/stderr"; exit 1 }
    printf "lib_kit_same_pw = %.6g\n", leak[vector] * scale
    printf "lib_kit_cell_leakage_pw = %.6g\n", total * scale
}
