// prstk-char datasheet: one page a cell, and the rail-end against output-end comparison
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "char/logic.hpp"
#include "char/measure.hpp"
#include "char/spice.hpp"
#include "netlist/recipe.hpp"

namespace prstk {

// Two figures within this share of the lower one are alike.
constexpr double kAlikeShare = 0.01;

// One arc of a cell's characterisation at the datasheet's point.
struct ArcFigure {
    std::string name;     // a1_rise, sleep_fall; a_sum_rise in a cell of several outputs
    std::string related;  // A1
    std::string output;   // the output whose edge ends the arc
    std::string edge;     // the output's edge: rise or fall
    bool wakeup = false;
    std::string start;    // every pin's level before the edge, as a when
    std::string when;     // the other pins' levels after the edge
    double delay_ns = 0;
    double transition_ns = 0;
    double energy_pj = 0;  // from the supplies
    std::string deck;
};

// One output of a characterised cell: its function and its level asleep at the standby vector.
struct OutputFigure {
    std::string name;
    std::string function;
    int rest = 0;
};

// What the datasheet takes from build/char/CORNER/CELL.json.
struct CharFigures {
    std::string path;
    std::string made_by;
    std::string cell;
    std::string corner;
    double vdd = 0;
    double temp = 0;
    std::vector<std::string> inputs;
    std::string sleep;
    std::vector<OutputFigure> outputs;
    std::string output;    // the first output, and its function
    std::string function;
    std::string standby;
    double width_um = 0;
    double height_um = 0;
    Window window;
    std::map<std::string, std::pair<double, double>> capacitance_pf;  // pin -> rise, fall
    double slew_ns = 0;  // the point, as the JSON's index holds it
    double load_pf = 0;
    double other_load_pf = 0;  // on each output but the one an arc measures
    std::vector<ArcFigure> arcs;
    const ArcFigure& arc(const std::string& name) const;
    const OutputFigure& output_of(const std::string& name) const;
    std::vector<ArcFigure> arcs_of(const std::string& output) const;  // in the file's order
};

// Reads the JSON of prstk-char measure and its tables at the index entries within 0.1% of
// `slew_ns` and `load_pf`. A missing file, a missing field, a value of the wrong kind or a
// point that the index lacks is an Error naming the file and the field. So is an output given
// twice, an arc of an output that pins.outputs lacks, and an output without an awake arc.
CharFigures read_char_figures(const std::string& path, double slew_ns, double load_pf);

// The awake arc of the greatest delay; an equal delay goes to the arc listed first.
const ArcFigure& slowest_awake(const std::vector<ArcFigure>& arcs);

// The standby bench's figures of one cell at one corner, from signoff's run folder.
struct StandbyFigures {
    std::string folder;   // build/signoff/.../spec/BENCH/CORNER
    std::string command;  // the signoff command that wrote the folder
    std::string cell;
    std::string kit;                // the kit cells as the log names them, one blank between two
    std::vector<std::string> kits;
    std::map<std::string, std::string> roles;  // "KIT PIN" -> the cell's output that a mapped kit output stands for
    std::string corner;
    std::string vector;
    std::string kit_least_vector;
    std::map<std::string, double> figures;
    double at(const std::string& name) const;
};

// The names that every standby log prints.
const std::vector<std::string>& standby_names();

// The bench's lines in command.log: its own "standby: ..." lines, "name = number" for each
// figure and "* kit least at VECTOR". Any other line, a name given twice, a value that is not a
// number and a missing name are Errors naming the source and the line. The head line may name
// several kit cells, and "standby: KIT PIN = FUNCTION, as CELL's OUTPUT" gives a mapped output's role.
StandbyFigures parse_standby_log(const std::string& text, const std::string& source);

// Reads FOLDER/command.log; the folder's path gives the command.
StandbyFigures read_standby(const std::string& folder);

// The command that writes a run folder: build/signoff/NAME/spec/... comes from
// `signoff run signoff/NAME.toml`, build/signoff/NAME.sim.BENCH/spec/... from
// `signoff sim signoff/NAME.toml BENCH`. Any other path is an Error.
std::string signoff_command(const std::string& folder);

// The bench of a cell in signoff/prstk.toml: prstk_aoi21_1 -> standby_aoi21_1.
std::string standby_bench(const std::string& cell);

// The kit cell's delay tables in its Liberty: their middle index and each arc there.
struct KitTiming {
    std::string cell;
    std::string path;
    std::vector<double> index_1;  // input transition, ns
    std::vector<double> index_2;  // output load, pF
    double slew_ns = 0;           // the middle entries
    double load_pf = 0;
    std::map<std::string, double> middle_ns;  // a1_rise -> the cell_rise of A1 to the output there
};

// Reads the cell's cell_rise and cell_fall tables of `output`. A missing file or cell, a table
// without index_1, index_2 or values, tables whose indices differ by more than 0.1%, an even
// index count, and thresholds other than 50% and 20% to 80% are Errors.
KitTiming parse_kit_timing(const std::string& text, const std::string& cell, const std::string& output,
                           const std::string& source);
KitTiming read_kit_timing(const std::string& path, const std::string& cell, const std::string& output);

// A kit cell's signal pins in its Liberty: the inputs in the Liberty's order, and its outputs
// with their functions in the same order. `output` and `function` repeat the first output.
struct KitPins {
    std::string cell;
    std::string path;
    std::vector<std::string> inputs;
    std::string output;
    std::string function;
    std::vector<std::pair<std::string, std::string>> outputs;
};

// A missing cell, no output or more than one, an output without a function, a pin without a
// direction or of another direction, and a function naming a pin that is not an input are Errors.
KitPins parse_kit_pins(const std::string& text, const std::string& cell, const std::string& source);
KitPins read_kit_pins(const std::string& path, const std::string& cell);

// The same for a kit cell of one output or more (sky130_fd_sc_hd__ha_1's COUT and SUM).
KitPins parse_kit_outputs(const std::string& text, const std::string& cell, const std::string& source);
KitPins read_kit_outputs(const std::string& path, const std::string& cell);

// A cell in a LEF file.
struct LefPin {
    std::string name;
    std::string direction;  // empty where the LEF gives none
    std::string use;
    std::vector<std::string> layers;
};
struct LefMacro {
    std::string name;
    std::string site;
    double width_um = 0;
    double height_um = 0;
    std::vector<LefPin> pins;
};

// A missing file or macro, and a macro without SIZE or SITE, are Errors.
LefMacro read_lef_macro(const std::string& path, const std::string& macro);

// The SIZE of a SITE definition, width and height in um.
std::pair<double, double> read_lef_site(const std::string& path, const std::string& site);

// One kit cell of a cell's kit side, in the standby bench's argument form: a bare KIT takes the
// cell's inputs by name, and KIT:PIN=NET,... maps each of its pins onto a pin of the cell.
struct KitMember {
    std::string cell;
    std::vector<std::pair<std::string, std::string>> map;  // kit pin -> the cell's pin, as given; empty where bare
    bool bare() const { return map.empty(); }
    std::string text() const;  // the argument as given
};
using KitSide = std::vector<KitMember>;

// A garbled name, an empty map, an entry that is not PIN=NET and a pin given twice are Errors.
KitMember parse_kit_member(const std::string& text);

// The kit cell that stands for one output of a cell: its output pin, its function in its own
// pin names, and each of its inputs with the cell's input that drives it.
struct KitOutput {
    std::string output;  // the cell's
    std::string kit;
    std::string pin;
    std::string function;
    std::vector<std::pair<std::string, std::string>> inputs;  // kit input -> the cell's input, in the kit's order
    bool bare = true;
    State kit_state(const State& cell_state) const;
    int eval(const State& cell_state) const;
};

// Each output of `cell` with its kit cell, in the cell's output order. A bare kit cell stands
// alone and has the cell's inputs; its one output stands for a cell of one output, and otherwise
// each cell output takes the kit output of its own name. With a map, every pin of each kit cell
// has an entry, each kit input lies on an input of the cell, and each output of the cell has one
// kit output, whose function under the map gives the output's own at every vector. Anything else
// is an Error naming the kit cell and the pin.
std::vector<KitOutput> kit_outputs(const CharFigures& cell, const KitSide& side, const std::map<std::string, KitPins>& pins);

// The kit output that stands for `output`; none is an Error.
const KitOutput& kit_output_of(const std::vector<KitOutput>& outputs, const std::string& output);

// One awake arc of a prstk cell as its kit side takes it: the same edge of the same cell input
// from the same start, less SLEEP, on the kit cell that stands for the arc's output.
struct KitArc {
    std::string name;      // the prstk cell's arc
    std::string related;   // the kit pin whose edge starts the delay
    int edge = 0;          // the kit output's edge
    State start;           // the kit cell's inputs
    std::string kit;       // the kit cell
    std::string pin;       // its output
    std::vector<std::string> moved;  // the kit pins that the cell input drives
    std::string id() const;  // a1_rise 110
};
// The output's edge is the kit cell's own, from its function at the start and with the related
// pin moved, so that a kit cell of the other sense takes the other edge. An arc that does not
// move the kit cell's output is an Error.
std::vector<KitArc> kit_arcs(const CharFigures& cell, const std::vector<KitOutput>& outputs);
// The same for a bare kit cell of one output with its function over the cell's inputs.
std::vector<KitArc> kit_arcs(const CharFigures& cell, const Expression& kit_function);

// The kit cell as prstk-char measure's decks drive it: its inputs in the order given, which
// must be its own inputs, all its outputs with their functions, `other_load_pf` on each output
// but the one a transient measures, and no sleep pin.
Bench kit_bench(const KitPins& kit, const std::string& netlist, const Corner& corner, const std::vector<std::string>& inputs,
                double other_load_pf);

// Each cell's counterpart: the cell of the same inputs and function with its sleep devices at
// the other end, or an empty name where none is given. Two such cells and a cell given twice are
// Errors.
std::map<std::string, std::string> counterparts(const std::vector<Recipe>& recipes);

// Each cell's kit side from the --kit values: CELL=KIT names one cell's kit cell, CELL=KIT:PIN=NET,...
// one of its mapped kit cells, and a --kit without CELL= serves every cell that no CELL= names. Two
// values without CELL=, a cell given a bare kit cell beside another, the same kit cell twice for
// one cell, a CELL= of a cell that is not among `cells`, a garbled value and a cell left without a
// kit side are Errors.
std::map<std::string, KitSide> kits_of(const std::vector<std::string>& cells, const std::vector<std::string>& kits);

// The kit cells of a side, in its order.
std::vector<std::string> kit_cells(const KitSide& side);

// One deck of the kit cell's arcs at one point, run with prstk-char measure's transient deck.
struct KitRun {
    Bench bench;
    std::vector<KitArc> arcs;
    double slew_ns = 0;
    double load_pf = 0;
    std::string deck;
    std::map<std::string, TransientResult> results;  // by KitArc::id()
};
void simulate_kit(std::vector<KitRun>& runs, const RunOptions& options, std::ostream& progress);

// One point of the sizing study: a gate size, the sleep device's place, split or single, its W
// and one corner's figures.
struct SizingPoint {
    int gate = 1;
    double gate_w_um = 0;
    std::string place;  // rail or output
    bool split = false;
    double w_um = 0;
    std::string corner;
    double leak_pw = 0;
    double worst_ps = 0;
    double product = 0;  // pW x ps
    int line = 0;
};
struct SizingPoints {
    std::string path;
    std::string made_by;  // the first line's command
    std::vector<SizingPoint> points;
};

// Reads the study's points.csv by its header's names. A missing file, a missing column, a
// garbled value and a file without rows are Errors naming the file, the line and the column.
SizingPoints read_sizing_points(const std::string& path);

// The cell whose core the study placed: the --cell of its command, or prstk-char size's
// default, prstk_aoi21_1. A --cell without a name is an Error.
std::string sizing_cell(const SizingPoints& points);

// The optimum of one group (one gate size, place, split and corner): the narrowest W whose
// leakage x delay lies within 1% of the least. No points, a W given twice, points of other
// groups and a product that is not positive are Errors.
const SizingPoint& sizing_optimum(const std::vector<SizingPoint>& group);

// The optimum of every gate size at both places for `split` at each corner, by gate, then place
// (rail first), then corner. A corner or place the points lack is an Error.
std::vector<SizingPoint> sizing_optima(const SizingPoints& points, bool split, const std::vector<std::string>& corners);

// The vector sweep's schematic figures of one vector: the footer cell's own standby vector, or a
// vector that rests the output at 0 and so belongs to a header-side cell of the next release.
struct SweepVector {
    std::string bits;
    std::string variant;  // the sweep's variant, e.g. Y=1
    bool header = false;  // the sweep may not take it: it rests the output at 0
    std::map<std::string, double> asleep_pw;  // by corner
    std::map<std::string, double> awake_pw;
};
struct SweepVectors {
    std::string path;
    std::string made_by;
    std::vector<SweepVector> vectors;  // in the file's order
};

// Reads the schematic pass of prstk-char sweep's CELL.csv: every vector of `cell` with its asleep
// and awake figure at each of `corners`. A missing file, a missing column or corner, a garbled
// value, a vector given twice in one state, a vector without both states and a file without a
// schematic row of the cell are Errors naming the file and the line.
SweepVectors read_sweep_vectors(const std::string& path, const std::string& cell, const std::vector<std::string>& corners);

// The optima as a Markdown table, and as an SVG plot of optimal sleep W against gate W with the
// cell's own point marked.
std::string sizing_table(const std::vector<SizingPoint>& optima, const std::vector<std::string>& corners);
std::string sizing_svg(const std::vector<SizingPoint>& optima, const std::vector<std::string>& corners,
                       const std::string& cell, double cell_gate_w_um, double cell_w_um, const std::string& command);

// The cell of the lower figure, or "alike" where the two lie within kAlikeShare of the lower.
std::string lower_of(const std::string& a, double a_value, const std::string& b, double b_value);

// A command with its worker counts (--jobs N) left out: they change no figure.
std::string without_jobs(const std::string& command);

struct DatasheetOptions {
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    std::string char_dir = "build/char";
    std::string lef_dir = "build/lef";
    std::string site_lef = "lef/prstk_site.lef";
    std::string standby = "build/signoff/prstk.sim.{bench}/spec/{bench}";  // {bench} is the cell's bench
    std::vector<std::string> kits;               // CELL=KIT, CELL=KIT:PIN=NET,... or KIT (kits_of)
    std::string cdl_dir = "build/cdl";           // the cells' schematics with their sleep devices
    std::string kit_netlists = "build/extracted";  // folder of the kit cells' KIT.spice
    std::string sizing = "studies/sizing/points.csv";
    std::string vectors = "studies/vectors";  // the sweep's CELL.csv files
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/datasheets";
    std::string rail_output = "build/studies/rail_output/README.md";
    std::string command;
    int jobs = 1;
    std::string ngspice = "ngspice";
};

// Writes OUT/CELL.md and OUT/CELL.svg for each cell, and the comparison to RAIL_OUTPUT.
void run_datasheet(const DatasheetOptions& options, std::ostream& out);

}  // namespace prstk
