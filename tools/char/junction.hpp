// prstk-char junction: footer vectors of prstk_aoi21_1 against sky130_fd_sc_hd__a21oi_1
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

namespace prstk {

struct JunctionOptions {
    std::string extracted = "build/extracted";
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/studies/junction";
    std::string command;  // the command line, for the tables' first line
    int jobs = 1;
    std::string ngspice = "ngspice";
};

struct VectorFigure {
    std::string vector;  // A1 A2 B1, "010"
    double pw = 0;
};

// The least figure; an equal figure goes to the lower binary index.
VectorFigure least_of(const std::vector<VectorFigure>& figures);

// Power drawn from VPWR and VPB at `vdd`, in pW, from ngspice's source currents (negative
// when the source delivers). A figure that is not positive is an Error naming `what`.
double leakage_pw(const std::string& what, double vdd, double i_vpwr, double i_vpb);

// Writes the decks, runs them, checks them, prints every figure and writes the CSV files and
// tables.md under options.out.
void run_junction(const JunctionOptions& options, std::ostream& out);

}  // namespace prstk
