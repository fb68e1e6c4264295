# figures.awk: the standby figures and ratios from the ngspice log of the standby deck
function fail(message) { print "figures.awk: " FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }
function number(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function pin_names(text) { return text ~ /^[A-Za-z_][A-Za-z0-9_]*( [A-Za-z_][A-Za-z0-9_]*)*$/ }

# compute an instance's leakage
function leakage(name,    p, supply, k, n, pin, y, v) {
    for (supply in supplies) {
        v = value[name "_v" supply]
        if (v - vdd > 1e-6 * vdd || vdd - v > 1e-6 * vdd)
            fail(name ": " supply " at " v " V, the corner's VDD is " vdd " V")
    }
    p = -(value[name "_vvpwr"] * value[name "_ivpwr"] + value[name "_vvpb"] * value[name "_ivpb"]) * 1e12
    if (!(p > 0)) fail(name ": the supplies deliver " p " pW; leakage is drawn, so the run is wrong")

    # check each output's resting level
    n = split(outputs_of[name], pin, " ")
    for (k = 1; k <= n; k++) {
        y = substr(levels_of[name], k, 1) * vdd
        v = value[name "_v" tolower(pin[k])]
        if (v - y > 0.1 * vdd || y - v > 0.1 * vdd)
            fail(name ": " pin[k] " rests at " v " V, the vector " bits[name] " calls for " y " V")
    }
    return p
}

BEGIN {
    if (vdd == "" || !number(vdd) || vdd <= 0) fail("vdd \"" vdd "\" is not a voltage")
    if (vector !~ /^[01]+$/) fail("vector \"" vector "\" is not a string of bits")
    if (!pin_names(cell_outputs)) fail("cell_outputs \"" cell_outputs "\" must be pin names")
    if (cell_levels !~ /^[01]+$/ || length(cell_levels) != split(cell_outputs, scratch, " "))
        fail("cell_levels \"" cell_levels "\" is not one bit for each of " cell_outputs)
    count = split(vectors, kit, " ")
    if (count != 2 ^ length(vector)) fail("the kit cell needs all " 2 ^ length(vector) " vectors, " count " given")
    kits = split(kit_outputs, kit_output, ";")
    if (kits == 0) fail("kit_outputs is empty")
    if (split(kit_levels, kit_level, ";") != kits || split(kit_names, kit_name, " ") != kits)
        fail("kit_outputs, kit_levels and kit_names must each give " kits " kit cells")
    instances["sleep"]; instances["awake"]
    bits["sleep"] = vector; bits["awake"] = vector
    outputs_of["sleep"] = cell_outputs; outputs_of["awake"] = cell_outputs
    levels_of["sleep"] = cell_levels; levels_of["awake"] = cell_levels
    for (j = 1; j <= kits; j++) {
        if (!pin_names(kit_output[j])) fail("kit_outputs \"" kit_output[j] "\" must be pin names")
        if (kit_name[j] !~ /^[A-Za-z_][A-Za-z0-9_]*$/ || (kit_name[j] in named)) fail("kit name \"" kit_name[j] "\" is garbled or given twice")
        named[kit_name[j]]
        width = split(kit_output[j], scratch, " ")
        if (split(kit_level[j], level, " ") != count) fail("kit_levels gives " split(kit_level[j], level, " ") " levels for " count " vectors")
        for (k = 1; k <= count; k++) {
            if (kit[k] !~ /^[01]+$/ || length(kit[k]) != length(vector) || (j == 1 && ("kit" kit[k]) in seen))
                fail("kit vector \"" kit[k] "\" is garbled or given twice")
            seen["kit" kit[k]]
            if (level[k] !~ /^[01]+$/ || length(level[k]) != width) fail("kit level \"" level[k] "\" is not one bit for each of " kit_output[j])
            name = kits == 1 ? "kit" kit[k] : "kit" kit[k] "_" j
            instances[name]
            bits[name] = kit[k]
            outputs_of[name] = kit_output[j]
            levels_of[name] = level[k]
        }
    }
    if (!(("kit" vector) in seen)) fail("the standby vector " vector " is not among the kit's vectors")
    supplies["vpwr"]; supplies["vpb"]
    for (name in instances) {
        split("ivpwr vvpwr ivpb vvpb", quantities, " ")
        for (q in quantities) expected[name "_" quantities[q]]
        n = split(outputs_of[name], pin, " ")
        for (k = 1; k <= n; k++) expected[name "_v" tolower(pin[k])]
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

    # sum the kit cells at each vector
    sleep = leakage("sleep")
    awake = leakage("awake")
    sum = 0
    for (k = 1; k <= count; k++) {
        p[kit[k]] = 0
        for (j = 1; j <= kits; j++) {
            alone[j, kit[k]] = leakage(kits == 1 ? "kit" kit[k] : "kit" kit[k] "_" j)
            p[kit[k]] += alone[j, kit[k]]
        }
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
    if (kits > 1)
        for (j = 1; j <= kits; j++)
            for (k = 1; k <= count; k++) printf "leak_kit_%s_%s_pw = %.6g\n", kit_name[j], kit[k], alone[j, kit[k]]
    printf "* kit least at %s\n", least_vector
}
