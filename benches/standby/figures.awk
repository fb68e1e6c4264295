# figures.awk: the standby figures and ratios from the ngspice log of the standby deck
function fail(message) { print "figures.awk: " FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }
function number(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }

# compute an instance's leakage
function leakage(name, pin, level,    p, supply, y) {
    for (supply in supplies) {
        v = value[name "_v" supply]
        if (v - vdd > 1e-6 * vdd || vdd - v > 1e-6 * vdd)
            fail(name ": " supply " at " v " V, the corner's VDD is " vdd " V")
    }
    p = -(value[name "_vvpwr"] * value[name "_ivpwr"] + value[name "_vvpb"] * value[name "_ivpb"]) * 1e12
    if (!(p > 0)) fail(name ": the supplies deliver " p " pW; leakage is drawn, so the run is wrong")

    # check the output's resting level
    y = level * vdd
    v = value[name "_v" tolower(pin)]
    if (v - y > 0.1 * vdd || y - v > 0.1 * vdd)
        fail(name ": " pin " rests at " v " V, the vector " bits[name] " calls for " y " V")
    return p
}

BEGIN {
    if (vdd == "" || !number(vdd) || vdd <= 0) fail("vdd \"" vdd "\" is not a voltage")
    if (vector !~ /^[01]+$/) fail("vector \"" vector "\" is not a string of bits")
    if (cell_output !~ /^[A-Za-z_][A-Za-z0-9_]*$/ || kit_output !~ /^[A-Za-z_][A-Za-z0-9_]*$/)
        fail("cell_output \"" cell_output "\" and kit_output \"" kit_output "\" must be pin names")
    if (cell_level !~ /^[01]$/) fail("cell_level \"" cell_level "\" is not 0 or 1")
    count = split(vectors, kit, " ")
    if (count != 2 ^ length(vector)) fail("the kit cell needs all " 2 ^ length(vector) " vectors, " count " given")
    if (split(kit_levels, level, " ") != count) fail("kit_levels gives " split(kit_levels, level, " ") " levels for " count " vectors")
    instances["sleep"]; instances["awake"]
    bits["sleep"] = vector; bits["awake"] = vector
    for (k = 1; k <= count; k++) {
        if (kit[k] !~ /^[01]+$/ || length(kit[k]) != length(vector) || ("kit" kit[k]) in instances)
            fail("kit vector \"" kit[k] "\" is garbled or given twice")
        if (level[k] !~ /^[01]$/) fail("kit level \"" level[k] "\" is not 0 or 1")
        instances["kit" kit[k]]
        bits["kit" kit[k]] = kit[k]
    }
    if (!(("kit" vector) in instances)) fail("the standby vector " vector " is not among the kit's vectors")
    supplies["vpwr"]; supplies["vpb"]
    for (name in instances) {
        split("ivpwr vvpwr ivpb vvpb", quantities, " ")
        for (q in quantities) expected[name "_" quantities[q]]
        expected[name "_v" tolower(name ~ /^kit/ ? kit_output : cell_output)]
    }
}

# read each expected print once
{
    sub(/\r$/, "")
    head = tolower($1)
    sub(/=.*/, "", head)
    if (!(head in expected)) next
    if (NF != 3 || $2 != "=" || !number($3)) fail("line " FNR ": garbled print line \"" $0 "\"")
    if (head in value) fail("line " FNR ": " head " printed again (first at line " line[head] ")")
    value[head] = $3 + 0
    line[head] = FNR
}

END {
    if (failed) exit 1
    missing = ""
    for (name in expected) if (!(name in value)) missing = missing " " name
    if (missing != "") { print "figures.awk: " FILENAME ": not printed:" missing > "/dev/stderr"; exit 1 }

    sleep = leakage("sleep", cell_output, cell_level)
    awake = leakage("awake", cell_output, cell_level)
    sum = 0
    for (k = 1; k <= count; k++) {
        p[kit[k]] = leakage("kit" kit[k], kit_output, level[k])
        sum += p[kit[k]]
        if (k == 1 || p[kit[k]] < least) { least = p[kit[k]]; least_vector = kit[k] }
    }
    if (failed) exit 1
    mean = sum / count

    printf "leak_sleep_pw = %.6g\n", sleep
    printf "leak_awake_pw = %.6g\n", awake
    printf "leak_kit_pw = %.6g\n", p[vector]
    printf "leak_kit_mean_pw = %.6g\n", mean
    printf "leak_kit_least_pw = %.6g\n", least
    printf "ratio_awake = %.6g\n", sleep / awake
    printf "ratio_kit_same = %.6g\n", sleep / p[vector]
    printf "ratio_kit_mean = %.6g\n", sleep / mean
    printf "ratio_kit_least = %.6g\n", sleep / least
    for (k = 1; k <= count; k++) printf "leak_kit_%s_pw = %.6g\n", kit[k], p[kit[k]]
    printf "* kit least at %s\n", least_vector
}
