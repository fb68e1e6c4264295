// prstk: device placement of a double-height cell, solved by z3.
//
// The cell has two rows (0: lower, upright; 1: upper, flipped). Each row has an nfet
// strip beside its VGND edge and a pfet strip beside the VPWR centre line. Gates stand
// in gate columns at the template's gate pitch; a diffusion contact column lies between
// two gate columns. z3 chooses, per device, the finger count (folding), and per finger
// the row, the gate column and the flip, under these rules:
//  - one finger of each polarity a gate column and row;
//  - fingers in neighbouring columns of one strip share their diffusion net;
//  - a diffusion break leaves two gate columns free (difftap.3 between the two ends);
//    one free column is a spacer, where the diffusion net is the same on both sides;
//  - an nfet and a pfet in one column and row share their gate net (one poly line);
//  - the widest nfet and pfet of a row leave room for a poly licon between them;
//  - each occupied gate column gets one poly licon in the row's channel, at its own
//    half column or the one on either side, far enough from the next licon's pad and from
//    any other gate line for poly.2 (at the 430 nm pitch: three and two half columns).
// Objective, in this order: width in sites, contact columns where a poly licon bars li1
// from crossing the channel, diffusion breaks, signal nets that span both rows.
// Fixed seed; a resource limit by count (rlimit); an undecided solve is an Error.
// Shared diffusion also asks one width of its fingers (a step cannot keep poly.7 and poly.4
// at the gate pitch).
#pragma once
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include "netlist/cdl.hpp"
#include "place/tech.hpp"

namespace prstk {

struct Finger {
    int device = 0;  // index into Subckt::devices
    int index = 0;   // finger number of that device
    std::string d, g, s;
    bool nfet = true;
    long w_nm = 0;
};

struct PlacedFinger : Finger {
    int row = 0;
    int col = 0;
    bool flip = false;  // false: source on the left; true: drain on the left
    const std::string& left() const { return flip ? d : s; }
    const std::string& right() const { return flip ? s : d; }
};

struct Placement {
    int cols = 0;       // gate columns used
    int sites = 0;      // cell width in sites
    int breaks = 0;     // diffusion breaks
    int crossings = 0;  // signal nets with terminals in both rows
    std::vector<PlacedFinger> fingers;
    std::map<std::pair<int, int>, int> polycont;  // (row, gate column) -> half column of its poly licon
    std::map<std::string, double> stats;          // z3's statistics of the solve
};

struct PlaceOptions {
    unsigned long rlimit = 4000000000UL;  // z3 resource limit, by count, over all solves of a run
    unsigned seed = 0;                    // z3's smt.random_seed and sat.random_seed
    int max_cols = 8;                 // gate columns offered a row
};

// Least cell width in nm for `cols` gate columns, before rounding up to whole sites.
long least_width_nm(const Tech& tech, int cols);

// Supply nets never count as signal nets.
bool is_supply(const std::string& net);

class Placer {
public:
    Placer(const Subckt& cell, const Tech& tech, const PlaceOptions& opt);
    ~Placer();
    // The best placement not yet excluded. Error when none is left (unsat) or z3 is undecided.
    Placement solve();
    // Excludes a placement (row, column and flip of every finger) from later solves.
    void exclude(const Placement& p);
    // Offers only cells wider than `sites` from now on.
    void wider_than(int sites);

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace prstk
