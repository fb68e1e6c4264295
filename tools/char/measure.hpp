// prstk-char measure: timing, power, capacitance and leakage of one cell from its extracted netlist
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "char/logic.hpp"
#include "char/spice.hpp"

namespace prstk {

struct Recipe;

// The index of every table: input slew (20% to 80%) and output load.
struct Grid {
    std::vector<double> slews_ns;
    std::vector<double> loads_pf;
};

// Five of the seven entries of each index of the kit's sky130_fd_sc_hd__a21oi_1 tables.
Grid kit_grid();

// A transient's input edge, its end and its longest time step, each a count of the largest slew.
struct Window {
    double edge_ns = 0;
    double stop_ns = 0;
    double step_ns = 0;
};
Window window_of(const Grid& grid);

// The cell as the characteriser drives it: inputs, the sleep pin, one output and its function.
// A kit cell has no sleep pin: `sleep` is empty and the cell is always awake.
struct CellSpec {
    std::string name;
    std::vector<std::string> inputs;
    std::string sleep = "SLEEP";
    std::string output;
    Expression function;
    State standby;  // the inputs' levels at the standby vector
    std::vector<std::string> pins() const;  // inputs, then the sleep pin where there is one
};

// From a recipe with one output, its function and its standby vector; anything else is an Error.
CellSpec cell_spec(const Recipe& recipe);

// The output's level in `state`, awake or asleep, or -1 where it floats: asleep, the
// pull-down is cut, so the output is driven to 1 where the function gives 1. A cell without a
// sleep pin gives its function.
int output_level(const CellSpec& cell, const State& state);

// One timing arc and the start states that make it.
struct ArcPlan {
    std::string related;             // the pin whose edge the delay starts from
    int edge = 0;                    // the output's edge: 1 rise, 0 fall
    std::string sense;               // positive_unate, negative_unate or non_unate
    std::vector<std::string> moved;  // pins that switch at the edge (the wake-up moves an input too)
    std::vector<State> starts;       // every pin's level before the edge, one a side state
    bool wakeup = false;
    int initial_output = -1;         // where the output floats at the start: the level it is held at
    std::string name() const;        // a1_fall, sleep_fall
};

// Awake: each input's edges in every side state where it switches the output. The wake-up:
// SLEEP falls with the inputs held where the output floats asleep and is driven to the other
// level awake; the output starts at the level it is left at. A cell without a sleep pin has no
// wake-up.
std::vector<ArcPlan> plan_arcs(const CellSpec& cell);

struct StateLeakage {
    State state;
    std::string when;
    double pw = 0;
    double vy = 0;
    std::string deck;
    std::string instance;
};

// The state of the greatest leakage; an equal figure goes to the lower binary index.
const StateLeakage& worst_leakage(const std::vector<StateLeakage>& states, const std::vector<std::string>& pins);

// The leakage of each state from the prints of the leakage deck, where instance sINDEX holds the
// state of that binary index; a state with no print, a figure that is not positive, or a driven
// output off its level is an Error naming the deck and the state.
std::vector<StateLeakage> read_leakage(const CellSpec& cell, const Corner& corner, const Run& run,
                                       const std::vector<State>& states);

// ngspice's meas lines: "name = number", optionally followed by "targ= t trig= t" or
// "from= t to= t". Every expected name must appear exactly once; a line naming another, a
// garbled line and a missing name are Errors naming the deck and the line.
using Measures = std::map<std::string, double>;
Measures parse_measures(const std::string& deck, const std::string& text, const std::vector<std::string>& expected);

// One transient of a deck: from the operating point of `start`, the pins of `moved` switch
// at the window's edge with `slew_ns`.
struct Transient {
    State start;
    std::vector<std::string> moved;
    std::string trigger;               // the pin whose mid-swing starts the delay
    int edge = -1;                     // the output's edge, or -1 where no delay is measured
    double slew_ns = 0;
    double load_pf = 0;
    std::vector<std::string> charges;  // inputs whose source's charge is measured
    int initial_output = -1;           // the output's level at the start where it floats, or -1
};

struct TransientResult {
    double delay_ns = 0;
    double transition_ns = 0;
    double energy_pj = 0;                   // from the supplies, less their standing current
    std::map<std::string, double> charge_pc;  // delivered by each input's source
    double vy_end = 0;
};

// What a deck of transients needs besides its transients.
struct Bench {
    Corner corner;
    std::string netlist;  // the extracted netlist, included as it is
    std::vector<std::string> ports;  // the subcircuit's ports in order
    CellSpec cell;
    Window window;
};

// The deck and its expected meas names; its meas lines go to meas.txt in its run folder.
Deck transient_deck(const std::string& name, const Bench& bench, const std::vector<Transient>& transients,
                    std::vector<std::string>& expected);

// Reads meas.txt of a finished run. A missing file, a missing or garbled line, and an output
// that has not reached its rail at the end are Errors naming the deck.
std::vector<TransientResult> read_transients(const Run& run, const Bench& bench, const std::vector<Transient>& transients,
                                             const std::vector<std::string>& expected);

// Runs one deck of transients on its own and returns its results (the hand checks use it).
std::vector<TransientResult> run_transients(const std::string& name, const Bench& bench,
                                            const std::vector<Transient>& transients, const RunOptions& options,
                                            std::ostream& progress);

struct MeasureOptions {
    std::string cell;
    std::vector<std::string> corners;
    std::string recipe;     // default cells/CELL/recipe.toml
    std::string netlist;    // default build/extracted/CELL.spice
    std::string lef;        // default build/lef/CELL.lef
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/char";
    std::string command;
    int jobs = 1;
    std::string ngspice = "ngspice";
};

// Measures the cell at each corner and writes OUT/CORNER/CELL.json.
void run_measure(const MeasureOptions& options, std::ostream& out);

// The cell's width from its LEF's SIZE, in um; a missing file, macro or SIZE is an Error.
double lef_width_um(const std::string& path, const std::string& cell);

}  // namespace prstk
