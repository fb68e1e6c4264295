// prstk: device placement of a double-height cell, solved by z3.
//
// The cell has two rows (0: lower, upright; 1: upper, flipped). Each row has an nfet
// strip beside its VGND edge and a pfet strip beside the VPWR centre line. Gates stand
// in gate columns at the template's gate pitch; a diffusion slot (a contact column) lies
// on either side of each gate column. For a given number of gate columns, z3 chooses the
// finger count of each device (folding) and, per finger, the row, the column and the
// flip, and per gate column the place of its poly licon, under these rules:
//  - one finger of each polarity a gate column and row; an nfet and a pfet in one column
//    and row share their gate net (one poly line);
//  - each slot holds one diffusion net; neighbouring fingers share the slot between them,
//    and shared diffusion has one width (a step cannot keep poly.7 and poly.4 at the pitch);
//  - one empty column inside a strip is a spacer, where the diffusion runs on under the
//    free column with one net; a break leaves two columns free (difftap.3);
//  - each occupied gate column gets one poly licon in the row's channel, at its own half
//    column or the one on either side, far enough from the next licon's pad and from any
//    other gate line for poly.2;
//  - at each contact column, the signal nets that must cross it in a row fit the row's
//    horizontal routing tracks.
// Objective at that width, in this order: the junction current of diffusion that rests
// reverse-biased at the standby vector, contact columns where a poly licon bars li1 from
// crossing the channel, diffusion breaks, signal nets in both rows.
// Every z3 call of one run draws on one resource budget (rlimit, by count); a call that runs
// out is undecided, which is an Error, never a layout.
#pragma once
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"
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
    int cols = 0;        // gate columns offered a row
    int sites = 0;       // cell width in sites
    int breaks = 0;      // diffusion breaks
    int crossings = 0;   // signal nets with terminals in both rows
    long junction_fA = 0;  // modelled junction current of reverse-biased diffusion, fA
    bool least_proven = true;  // z3 proved the objectives least within the budget
    std::vector<PlacedFinger> fingers;
    std::map<std::pair<int, int>, int> polycont;  // (row, gate column) -> half column of a poly licon in that row's channel
    std::set<std::pair<int, int>> remote;          // (row, gate column) whose licon is in the other row's channel
    std::map<std::string, int> li_cross;          // net -> contact column where li1 crosses the rows
    std::map<std::string, int> poly_cross;        // gate net -> gate column where one poly line crosses
};

// A local configuration that the router refused: these fingers at these places, and these
// poly licons at these half columns. Forbidding it leaves every other placement open.
struct Cause {
    struct At {
        int device = 0, index = 0, row = 0, col = 0;
        bool flip = false;
    };
    std::vector<At> fingers;
    std::vector<std::tuple<int, int, int>> polycont;  // (row, gate column, half column)
    std::string why;
};

// Whether a placement holds every finger place and licon of a cause.
bool matches(const Cause& cause, const Placement& p);

// z3 ran out of its budget before deciding.
struct Undecided : Error {
    explicit Undecided(const std::string& w) : Error(w) {}
};

// z3's resource budget of one run, by count.
struct Budget {
    unsigned long limit = 4000000000UL;
    unsigned long used = 0;
    unsigned long left() const { return used >= limit ? 0 : limit - used; }
};

struct PlaceOptions {
    unsigned seed = 0;                  // z3's smt.random_seed and sat.random_seed
    std::map<std::string, Rest> rest;   // resting values; empty: no junction objective
    std::map<int, int> device_row;      // device index -> the row it must stand in; empty: z3 chooses
};

// The cell's devices in groups joined through their sources and drains (supplies aside): a
// group's inner nets stay in one row when the group does.
std::vector<std::vector<int>> diffusion_groups(const Subckt& cell);
// Row assignments of the groups to try, the most even first (by the columns each group needs),
// at most `limit` of them; group 0 stands in row 0.
std::vector<std::map<int, int>> row_assignments(const Subckt& cell, const Tech& tech, size_t limit);

// Least cell width in nm for `cols` gate columns, before rounding up to whole sites.
long least_width_nm(const Tech& tech, int cols);
// Most gate columns that `sites` sites hold.
int columns_for_sites(const Tech& tech, int sites);
// Supply nets never count as signal nets.
bool is_supply(const std::string& net);

// Lower bounds counted before z3 starts: each returns the least sites at which the count
// holds, with the count's name.
struct WidthBound {
    int sites = 0;
    std::string count;
};
WidthBound least_sites(const Subckt& cell, const Tech& tech);

// Junction current, in fA at the coefficients' corner, of one diffusion region of width
// `w_nm`: an inner region between two gates or an end region beside one gate.
long region_junction_fA(const Tech& tech, bool nfet, long w_nm, bool inner);
// Whether a net resting at `r` is reverse-biased in diffusion of this polarity (a floating
// stack node counts: its junction pins the node near its rail and takes the stack effect away).
bool counts_for_junction(Rest r, bool nfet);

class Placer {
public:
    Placer(const Subckt& cell, const Tech& tech, const PlaceOptions& opt, int cols, Budget& budget);
    ~Placer();
    // A placement not yet forbidden, its objectives lowered as far as the budget allows;
    // nullopt when none is left at this width. Undecided when z3 cannot tell within the budget
    // whether one is left.
    std::optional<Placement> solve();
    // Forbids a refused local configuration in later solves.
    void forbid(const Cause& cause);
    // z3's statistics, summed over this placer's solves (summed counts; a maximum is summed too).
    const std::map<std::string, double>& stats() const;

private:
    struct Impl;
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace prstk
