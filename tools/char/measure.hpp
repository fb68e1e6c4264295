// prstk-char measure: timing, power, capacitance and leakage of one cell from its extracted netlist
#pragma once
#include <iosfwd>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/logic.hpp"
#include "char/spice.hpp"
#include "char/switches.hpp"
#include "netlist/cdl.hpp"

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

// One output of a cell and its function of the inputs.
struct OutputSpec {
    std::string name;
    Expression function;
};

// The cell as the characteriser drives it: inputs, the sleep pin, its outputs and their functions.
// A kit cell has no sleep pin: `sleep` is empty and the cell is always awake.
struct CellSpec {
    std::string name;
    std::vector<std::string> inputs;
    std::string sleep = "SLEEP";
    std::vector<OutputSpec> outputs;
    State standby;  // the inputs' levels at the standby vector
    // The cell with its sleep devices, whose switches give its levels asleep. A cell of one
    // stage may go without.
    std::optional<Subckt> schematic;
    bool one_stage = true;
    std::vector<std::string> pins() const;  // inputs, then the sleep pin where there is one
    std::vector<std::string> output_names() const;
    std::vector<std::string> ports() const;  // pins, outputs, then VGND VNB VPWR VPB
    const OutputSpec& output(const std::string& name) const;
};

// From a recipe, each output's function and the standby vector. An output without a function
// is an Error. A cell of several stages needs its schematic for its levels asleep.
CellSpec cell_spec(const Recipe& recipe);

// The same with the cell's schematic with its sleep devices (build/cdl/CELL.cdl). The schematic
// must give each output its function in every state awake, and asleep at the standby vector
// drive every output to its function's value with no gate floating; otherwise an Error.
CellSpec cell_spec(const Recipe& recipe, const Subckt& schematic);

// The cell's levels in one state: each output at 0 or 1, or kFloats; and the nets inside the
// cell that float and reach a gate there.
struct Levels {
    std::map<std::string, int> outputs;
    std::vector<std::string> floating_gates;
    bool defined() const { return floating_gates.empty(); }
};

// Awake, or without a sleep pin, each output is its function. Asleep, the schematic's switches
// decide: an output whose pull-down is cut is driven to 1 where its pull-up conducts and floats
// otherwise, and the mirror holds for a cut pull-up; an inner stage that floats leaves the gates
// it drives floating. A cell of one stage without its schematic is taken to rest asleep by its
// function: each output is driven where its function gives the level it rests at, and floats
// otherwise.
Levels cell_levels(const CellSpec& cell, const State& state);

// The level of a cell's only output in `state` (cell_levels); a cell of several outputs is an Error.
int output_level(const CellSpec& cell, const State& state);

// One timing arc and the start states that make it.
struct ArcPlan {
    std::string related;             // the pin whose edge the delay starts from
    std::string output;              // the output whose edge ends it
    int edge = 0;                    // the output's edge: 1 rise, 0 fall
    std::string sense;               // positive_unate, negative_unate or non_unate
    std::vector<std::string> moved;  // pins that switch at the edge (the wake-up moves an input too)
    std::vector<State> starts;       // every pin's level before the edge, one a side state
    bool wakeup = false;
    int initial_output = -1;         // where the output floats at the start: the level it is held at
    bool output_in_name = false;     // the cell has several outputs, and the name gives this one
    std::string name() const;        // a1_fall, sleep_fall; a_sum_rise where the cell has several outputs
};

// Awake: each input's edges to each output, in every side state where it switches that output.
// The wake-up: SLEEP falls with the inputs held where an output floats asleep, no gate inside the
// cell floats, and awake the output is driven to the other level; the output starts at the level
// it is left at. A cell without a sleep pin has no wake-up.
std::vector<ArcPlan> plan_arcs(const CellSpec& cell);

struct StateLeakage {
    State state;
    std::string when;
    double pw = 0;
    std::map<std::string, double> outputs_v;  // each output's level, V
    std::string deck;
    std::string instance;
};

// The states whose leakage is measured: every state awake, and asleep every state where no gate
// inside the cell floats. Asleep off the standby vector, an inner stage of a cell of several
// stages floats where its cut side would drive it, and the gates it drives settle wherever
// leakage takes them; the block's protocol (`legal` in the sign-off's [[cell]] entry) never
// holds the cell there.
std::vector<State> leakage_states(const CellSpec& cell);

// The side state of the greatest figure, by its index in the list; an equal figure goes to the
// lower index. An empty list or a figure that is not finite is an Error.
std::size_t slowest_of(const std::vector<double>& figures);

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
// The output named carries `load_pf` and the others the bench's `other_load_pf`. A transient
// that names no output loads every output with `load_pf`; it may measure a delay only where the
// cell has one output.
struct Transient {
    State start;
    std::vector<std::string> moved;
    std::string trigger;               // the pin whose mid-swing starts the delay
    int edge = -1;                     // the output's edge, or -1 where no delay is measured
    double slew_ns = 0;
    double load_pf = 0;
    std::vector<std::string> charges;  // inputs whose source's charge is measured
    int initial_output = -1;           // the output's level at the start where it floats, or -1
    std::string output;                // the output whose delay is measured
};

struct TransientResult {
    double delay_ns = 0;
    double transition_ns = 0;
    double energy_pj = 0;                   // from the supplies, less their standing current
    std::map<std::string, double> charge_pc;  // delivered by each input's source
    double vy_end = 0;                        // the transient's output at the end, V
    std::map<std::string, double> outputs_v;  // each output at the end, V
};

// What a deck of transients needs besides its transients.
struct Bench {
    Corner corner;
    std::string netlist;  // the extracted netlist, included as it is
    std::vector<std::string> ports;  // the subcircuit's ports in order
    CellSpec cell;
    Window window;
    double other_load_pf = 0;  // on each output but the one a transient measures
    // A models file that the deck includes in place of the kit's (the corner's header of a
    // signoff bench), or empty
    std::string header;
};

// The deck and its expected meas names; its meas lines go to meas.txt in its run folder.
Deck transient_deck(const std::string& name, const Bench& bench, const std::vector<Transient>& transients,
                    std::vector<std::string>& expected);

// Reads meas.txt of a finished run. A missing file, a missing or garbled line, and an output
// that has not reached the rail that the end state drives it to are Errors naming the deck.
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
    std::string schematic;  // default build/cdl/CELL.cdl
    std::string netlist;    // default build/extracted/CELL.spice
    std::string lef;        // default build/lef/CELL.lef
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/char";
    std::string command;
    int jobs = 1;
    std::string ngspice = "ngspice";
};

// Measures the cell at each corner and writes OUT/CORNER/CELL.json, one object:
//   made_by, cell, corner {name, process, vdd, temp}, netlist, lef, width_um, height_um
//   pins {inputs, sleep, outputs [{name, function, rest, cut}], standby}: rest is the output's
//     level at the standby vector asleep, cut the side its sleep device cuts. A cell of one output
//     also gives it as pins.output and pins.function.
//   other_outputs_load_pf: the load on each output but the one an arc measures
//   thresholds_pct, window_ns, index {slew_ns, load_pf}
//   leakage {pins, states [{when, bits, pw, outputs_v, deck, instance}], left_out [{when, bits,
//     floating_gates}], left_out_why, mean_pw, worst {when, pw}}: states holds every state awake
//     and the states asleep where no gate inside the cell floats (leakage_states); left_out the
//     others. mean_pw is the mean over states.
//   capacitance {PIN: {rise_pf, fall_pf, when, slew_ns, load_pf, deck, transients}}
//   sleep_power {pin, when, slew_ns, rise_pj, fall_pj, deck}: SLEEP's edges at the standby vector
//   arcs [{name, related, output, edge, sense, wakeup, moved, start, initial_output, when,
//     side_states, search, side_state_whens, energy_side_state, delay_side_state,
//     transition_side_state, deck, transients, delay_ns, transition_ns, supply_energy_pj,
//     internal_energy_pj}]: tables slew by slew, each over the loads. Each delay and each
//     transition is the slowest over the arc's side states, taken apart, and delay_side_state and
//     transition_side_state give the index into side_state_whens of the state that made it. The
//     energies are those of the side state slowest in delay at the middle of the grid (start,
//     when and energy_side_state). Internal energy is the supply energy less half the output's
//     load times VDD squared. search holds each side state's delay and transition at the middle
//     of the grid from a deck of its own, where the arc has several.
void run_measure(const MeasureOptions& options, std::ostream& out);

// The cell's width from its LEF's SIZE, in um; a missing file, macro or SIZE is an Error.
double lef_width_um(const std::string& path, const std::string& cell);

}  // namespace prstk
