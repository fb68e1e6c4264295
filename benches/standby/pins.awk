# pins.awk: a kit cell's inputs, its outputs and their functions, from its Liberty
function fail(message) { print "pins.awk: " FILENAME ": line " FNR ": " message > "/dev/stderr"; failed = 1; exit 1 }

# strip an attribute's value
function attribute(text) {
    sub(/^[^:]*:[ \t]*/, "", text)
    if (text !~ /;[ \t]*$/) fail("\"" $0 "\" has no closing ;")
    sub(/[ \t]*;[ \t]*$/, "", text)
    gsub(/"/, "", text)
    return text
}

BEGIN { if (cell == "") fail("cell is needed") }

{ sub(/\r$/, "") }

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

# read each pin group
before == 1 && /^[ \t]*pin[ \t]*\(/ {
    pin = $0
    sub(/^[ \t]*pin[ \t]*\([ \t]*"?/, "", pin)
    sub(/"?[ \t]*\).*$/, "", pin)
    if (pin !~ /^[A-Za-z_][A-Za-z0-9_]*$/) fail("pin name \"" pin "\" is garbled")
    direction = ""; function_text = ""
    next
}
pin != "" && before == 2 && /^[ \t]*direction[ \t]*:/ { direction = attribute($0); next }
pin != "" && before == 2 && /^[ \t]*function[ \t]*:/ { function_text = attribute($0); next }
pin != "" && depth == 1 {
    if (direction == "input") inputs = inputs (inputs == "" ? "" : " ") pin
    else if (direction == "output") {
        if (function_text == "") fail("output " pin " of " cell " has no function")
        outputs[++count] = pin " " function_text
    } else fail("pin " pin " of " cell " has direction \"" direction "\"")
    pin = ""
    next
}
depth == 0 { inside = 0; done = 1 }

END {
    if (failed) exit 1
    if (!done) { print "pins.awk: " FILENAME ": no whole cell " cell > "/dev/stderr"; exit 1 }
    if (inputs == "") { print "pins.awk: " FILENAME ": " cell " has no input pin" > "/dev/stderr"; exit 1 }
    if (!count) { print "pins.awk: " FILENAME ": " cell " has no output pin" > "/dev/stderr"; exit 1 }
    print "inputs " inputs
    for (k = 1; k <= count; k++) print "output " outputs[k]
}
