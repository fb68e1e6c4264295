# function.awk: an output's level at each vector, from a Boolean function of the input pins
function fail(message) { print "function.awk: " message > "/dev/stderr"; failed = 1; exit 1 }

# split the function into tokens
function tokenise(text,    rest, n, m) {
    n = 0
    rest = text
    while (rest != "") {
        if (match(rest, /^[ \t]+/)) { rest = substr(rest, RLENGTH + 1); continue }
        if (match(rest, /^[A-Za-z_][A-Za-z0-9_]*/)) m = RLENGTH
        else if (match(rest, /^[!&|^()]/)) m = 1
        else fail("function \"" text "\": stray \"" substr(rest, 1, 1) "\"")
        token[++n] = substr(rest, 1, m)
        rest = substr(rest, m + 1)
    }
    return n
}

# or and exclusive or, then and, then not
function either(    value, op, right) {
    value = both()
    while (at <= count && (token[at] == "|" || token[at] == "^")) {
        op = token[at++]
        right = both()
        value = op == "|" ? (value || right) : (value != right)
    }
    return value
}
function both(    value, right) {
    value = single()
    while (at <= count && token[at] == "&") {
        at++
        right = single()
        value = value && right
    }
    return value
}
function single(    value, name) {
    if (at > count) fail("function \"" expression "\" ends early")
    if (token[at] == "!") { at++; return !single() }
    if (token[at] == "(") {
        at++
        value = either()
        if (at > count || token[at] != ")") fail("function \"" expression "\": a parenthesis not closed")
        at++
        return value
    }
    name = token[at++]
    if (!(name in position)) fail("function \"" expression "\" names " name ", which is not among " pins)
    return substr(bits, position[name], 1) == "1"
}

BEGIN {
    width = split(pins, order, " ")
    if (width == 0) fail("no pins")
    for (k = 1; k <= width; k++) {
        if (order[k] in position) fail("pin " order[k] " given twice")
        position[order[k]] = k
    }
    count = tokenise(expression)
    if (count == 0) fail("an empty function")
    n = split(vectors, list, " ")
    if (n == 0) fail("no vectors")
    for (v = 1; v <= n; v++) {
        bits = list[v]
        if (bits !~ /^[01]+$/ || length(bits) != width) fail("vector \"" bits "\" is not " width " bits of " pins)
        at = 1
        level = either()
        if (at <= count) fail("function \"" expression "\": \"" token[at] "\" after the end")
        levels = levels (v > 1 ? " " : "") (level ? 1 : 0)
    }
    print levels
    exit 0
}
