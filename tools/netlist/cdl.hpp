// prstk: the CDL netlist of one cell, as the kit writes it.
//
// Read: ".SUBCKT NAME port ..." (case-insensitive keywords), "*.PININFO" and other
// comment lines ignored, "+" continuation lines joined, then one M line a device:
//   MNAME drain gate source body MODEL w=0.65 l=0.15 [m=1] [mult=1] [other key=value ...]
// MODEL is nfet_01v8 or pfet_01v8_hvt (the prefix sky130_fd_pr__ is accepted and dropped).
// W and L are in um (a trailing "u" is accepted). ".ENDS" closes the cell.
// Refused with prstk::Error, naming the file and line: a missing file; a cell not in it;
// an unknown device model or line kind; a missing or unparsable w or l; W < 0.42 um
// (the least width the kit's models simulate at L = 0.15 um); L != 0.15 um; a device with
// a port count other than four; a subckt with no .ENDS; m or mult other than 1.
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

namespace prstk {

constexpr double kMinW_um = 0.42;   // nfet_01v8 has no model bin under W = 0.42 um at L = 0.15 um
constexpr double kL_um = 0.15;

struct Device {
    std::string name;   // without the leading M
    std::string model;  // "nfet_01v8" or "pfet_01v8_hvt"
    std::string d, g, s, b;
    double w_um = 0;
    double l_um = 0;
    bool nfet() const { return model == "nfet_01v8"; }
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

// Parses `text` (named `source` in errors) and returns the subckt named `cell`.
Subckt parse_cdl(const std::string& text, const std::string& cell, const std::string& source);
// Reads the file at `path` and parses it; a missing or unreadable file is an Error.
Subckt read_cdl(const std::string& path, const std::string& cell);
// Writes the subckt in the same form, after `header` (comment lines, each starting with "*").
void write_cdl(std::ostream& out, const Subckt& c, const std::vector<std::string>& header);

}  // namespace prstk
