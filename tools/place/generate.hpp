// prstk: the generator's run, from the counted width upward
#pragma once
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "netlist/cdl.hpp"
#include "place/layout.hpp"
#include "place/placer.hpp"
#include "place/tech.hpp"

namespace prstk {

struct GenerateOptions {
    PlaceOptions place;
    unsigned long rlimit = 600000000UL;      // z3's resource limit over the whole run, by count
    unsigned long width_rlimit = 60000000UL; // of it, the most one width may use
    int min_sites = 0;                    // narrowest cell tried, when above the counted bound
    int max_sites = 40;                   // widest cell tried
    int refusals_per_width = 12;          // refused placements of one row assignment before the next
    size_t row_assignments = 4;           // fixed row assignments tried at each width before z3's own
    std::ostream* progress = nullptr;     // each log line as it happens
    bool route = true;                    // false: the first placement at the least width, not drawn
};

struct Generated {
    Placement placement;
    Layout layout;
    WidthBound bound;                     // the counted lower bound
    int offered = 0;                      // placements offered to the router
    std::vector<std::string> log;         // one line a width tried and a refusal
    std::map<std::string, double> stats;  // z3's statistics, summed over widths
    unsigned long rlimit_used = 0;
};

// The cell of least width that routes, widths tried upward from the counted bound. A width that
// z3 cannot decide within its share of the rlimit is skipped and named in the log; at the
// first width that routes, the objectives are lowered as far as the share allows. Error when
// no width up to max_sites routes, naming what failed at each width, or when the run's rlimit
// is used up.
Generated generate(const Subckt& cell, const Tech& tech, const GenerateOptions& opt);

// The local configuration behind a refusal: the fingers and licons near the nets or the
// row that the router names.
Cause cause_of(const Placement& p, const RouteError& e);

}  // namespace prstk
