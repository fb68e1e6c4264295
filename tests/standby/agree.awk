# agree.awk: a figure against its reference, within a share or inside a factor
function fail(message) { print "agree.awk: " what ": " message; exit 1 }
function number(s) { return s ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ }

BEGIN {
    if (!number(measured) || !number(reference)) fail("\"" measured "\" against \"" reference "\": not two numbers")
    if (reference <= 0 || measured <= 0) fail(measured " against " reference ": both must be above 0")
    ratio = measured / reference
    if (share != "" && factor == "" && number(share) && share > 0) {
        if (ratio - 1 > share || 1 - ratio > share) fail(sprintf("%.6g against %.6g, %+.2f%%, outside %.6g%%", measured, reference, (ratio - 1) * 100, share * 100))
        printf "agree.awk: %s: %.6g against %.6g, %+.2f%%, within %.6g%%\n", what, measured, reference, (ratio - 1) * 100, share * 100
        exit 0
    }
    # A ratio of exactly the factor fails, so that a factor of 2 is caught.
    if (factor != "" && share == "" && number(factor) && factor > 1) {
        if (ratio >= factor || ratio <= 1 / factor) fail(sprintf("%.6g against %.6g, ratio %.4g, not inside a factor of %g", measured, reference, ratio, factor))
        printf "agree.awk: %s: %.6g against %.6g, ratio %.4g, inside a factor of %g\n", what, measured, reference, ratio, factor
        exit 0
    }
    fail("give either share (above 0) or factor (above 1)")
}
