// prstk: device placement of a double-height cell, by z3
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

// The model at a given number of gate columns. Row 0 is upright and row 1 flipped; each has
// an nfet strip beside its VGND edge and a pfet strip beside the VPWR centre line. z3 chooses
// each device's finger count and each finger's row, column and flip, and each gate column's
// poly licon, under these rules:
//  - one finger of each polarity a gate column and row; an nfet and a pfet in one column and
//    row share their gate net (one poly line);
//  - each contact column holds one diffusion net a strip; shared diffusion has one width
//    (a step cannot keep poly.7 and poly.4 at the 430 nm pitch);
//  - one free column inside a strip is a spacer that the diffusion runs on under, never on a
//    net that rests reverse-biased; a break leaves two columns free (difftap.3);
//  - each gate column's licon sits at its own half column or one beside it, in its row's
//    channel or, where the other row leaves the column and its pfet neighbours free, in the
//    other row's channel (the gate line runs on); licons keep poly.2 from each other and from
//    other gate lines, so at most three neighbouring gates are contacted in one channel;
//  - a net in both rows crosses the VPWR centre line on li1 at a contact column free of other
//    nets' pfet diffusion and of licons, or on one poly line through pfets of its gate;
//  - the nets that cross a contact column of a row fit its tracks, and of the nfet contacts
//    that a licon bars from leaving upward, one net a row may run on the one met1 track below
//    the licons.
// Objectives, in this order: the junction current of the diffusion that rests reverse-biased at
// the standby vector, contact columns that a licon bars, strip starts, nets in both rows.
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
