// prstk: the placer's diffusion geometry against the extracted cell's, net by net.
#pragma once
#include <string>
#include <vector>

#include "char/extracted.hpp"

namespace prstk {

struct NetGeometry {
    std::string net;                  // lower case: signoff extract writes some names so
    double placed_area = 0, extracted_area = 0;  // um2
    double placed_edge = 0, extracted_edge = 0;  // um of perimeter, less the gate edges
    bool within = true;
};

// Sums, for every net, the area and the perimeter less the gate widths of the device ends on
// it, in both netlists, and marks each net within `tolerance` (a share, 0.05 for 5%) or not.
// A pd or ps below W in either netlist, a device count that differs, or a net with geometry in
// one netlist only is an Error.
std::vector<NetGeometry> compare_geometry(const ExtractedCell& placed, const ExtractedCell& extracted,
                                          double tolerance);

}  // namespace prstk
