# figures.awk: the standby figures and ratios from the ngspice log of the standby deck
function fail(message) { print "figures.awk: " FILENAME ": " message > "/dev/stderr"; failed = 1; exit 1 }
function number(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }
function aoi21(bits) { return !((substr(bits, 1, 1) == "1" && substr(bits, 2, 1) == "1") || substr(bits, 3, 1) == "1") }

# compute an instance's leakage
function leakage(name, bits,    p, supply, y) {
    for (supply in supplies) {
        v = value[name "_v" supply]
        if (v - vdd > 1e-6 * vdd || vdd - v > 1e-6 * vdd)
            fail(name ": " supply " at " v " V, the corner's VDD is " vdd " V")
    }
    p = -(value[name "_vvpwr"] * value[name "_ivpwr"] + value[name "_vvpb"] * value[name "_ivpb"]) * 1e12
    if (!(p > 0)) fail(name ": the supplies deliver " p " pW; leakage is drawn, so the run is wrong")

    # check Y's resting level
    y = aoi21(bits) * vdd
    if (value[name "_vy"] - y > 0.1 * vdd || y - value[name "_vy"] > 0.1 * vdd)
        fail(name ": Y rests at " value[name "_vy"] " V, the vector " bits " calls for " y " V")
    return p
}

BEGIN {
    if (vdd == "" || !number(vdd) || vdd <= 0) fail("vdd \"" vdd "\" is not a voltage")
    if (vector !~ /^[01][01][01]$/) fail("vector \"" vector "\" is not three bits of A1 A2 B1")
    count = split(vectors, kit, " ")
    if (count != 8) fail("the kit cell needs all 8 vectors, " count " given")
    instances["sleep"]; instances["awake"]
    for (k = 1; k <= count; k++) {
        if (kit[k] !~ /^[01][01][01]$/ || ("kit" kit[k]) in instances) fail("kit vector \"" kit[k] "\" is garbled or given twice")
        instances["kit" kit[k]]
    }
    if (!(("kit" vector) in instances)) fail("the standby vector " vector " is not among the kit's vectors")
    supplies["vpwr"]; supplies["vpb"]
    for (name in instances) {
        split("ivpwr vvpwr ivpb vvpb vy", quantities, " ")
        for (q in quantities) expected[name "_" quantities[q]]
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

    sleep = leakage("sleep", vector)
    awake = leakage("awake", vector)
    sum = 0
    for (k = 1; k <= count; k++) {
        p[kit[k]] = leakage("kit" kit[k], kit[k])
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
