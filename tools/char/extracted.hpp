// prstk-char: the netlist that `signoff extract` writes for one cell
#pragma once
#include <map>
#include <string>
#include <vector>

namespace prstk {

// One X line: a device of the kit (its model is a subcircuit wrapping one BSIM4 M line).
struct ExtractedDevice {
    std::string name;   // X0, as written
    std::string d, g, s, b;
    std::string model;  // sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8_hvt
    std::map<std::string, double> params;  // w, l, ad, as, pd, ps (um, um2), as written
    bool pmos() const;
};

struct ExtractedCell {
    std::string name;
    std::string path;
    std::vector<std::string> ports;
    std::vector<ExtractedDevice> devices;
    std::vector<std::string> nets;  // every net of the cell, ports first, then inner nets as met
};

// Reads `cell` from `path`: X device lines of the two models prstk uses, C wiring capacitors,
// comments and "+" continuations. Any other line, a missing file or cell, or a device without
// w and l is an Error naming the file and line.
ExtractedCell read_extracted(const std::string& path, const std::string& cell);

// Fails unless the cell's ports are exactly `ports`, in any order.
void require_ports(const ExtractedCell& cell, const std::vector<std::string>& ports);

}  // namespace prstk
