// prstk-char size: the sleep device's W against gate size, on placed netlists
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "char/datasheet.hpp"
#include "char/measure.hpp"
#include "char/spice.hpp"
#include "char/sweep.hpp"
#include "netlist/cdl.hpp"

namespace prstk {

// A corner from its name, in the pattern of the limits file's names: PROCESS_TEMPC_VvHH, the
// process a section of the kit's combined models, TEMP three digits or n and two for below 0 C,
// and the supply in volts and hundredths (tt_025C_1v80, ss_n40C_1v60). Any other name is an Error.
Corner parse_corner_name(const std::string& name);

// The corners of `names`: a name the limits file holds must agree with its table there.
std::vector<Corner> study_corners(const std::vector<std::string>& names, const std::string& limits);

// The sleep devices of one variant and the SLEEP_B driver's form.
struct SleepVariant {
    std::string place = "rail";  // rail or output
    bool split = true;
    double w_um = 0.65;
    double pfet_w_um = 0;  // the pfet sleep devices' W, or 0 where the recipe gives no pfet_w
    std::string driver = "always_on";
    double driver_pfet_um = 0.42;
};

// The sleep devices and the SLEEP_B driver that the recipe's [sleep] gives.
SleepVariant recipe_driver(const std::string& recipe_text, const std::string& source);

// The recipe of a variant: the cell's recipe text with [sleep] place, split, w and any pfet_w set, the
// driver's keys only where the variant's driver differs from the recipe's, and [layout] dropped
// with the comment above it. A W under 0.42 um, a place other than rail or output, a driver form
// prstk-stack does not draw, and text that does not read back as the variant are Errors.
std::string variant_recipe(const std::string& recipe_text, const std::string& source, const SleepVariant& variant,
                           const std::string& title);

// The core with every device's W times `gate`.
Subckt scaled_core(const Subckt& core, int gate);

// Whether a schematic of prstk-stack has pfet sleep devices (MPS_STAGE, gated by SLEEP); the
// SLEEP_B driver's pfets do not count.
bool has_pfet_sleep(const Subckt& schematic);

// The width bins of a model at one L, from the kit's model cards.
struct WidthBin {
    double min_um = 0;
    double max_um = 0;
};

// The bins of `model` (nshort_model for nfet_01v8) whose L range holds `l_um`, from the text of
// the kit's models_fet.spice, narrowest first. No bin, a card without its lmin, lmax, wmin or
// wmax, a garbled number and bins that overlap are Errors.
std::vector<WidthBin> parse_width_bins(const std::string& text, const std::string& source, const std::string& model,
                                       double l_um);
std::vector<WidthBin> read_nfet_bins();

// "0.42-0.55", the bin that holds `w_um` (a W on a bin's upper edge belongs to the next bin).
std::string bin_name(const std::vector<WidthBin>& bins, double w_um);

// One awake arc of the study: its column in points.csv, its plan and its start.
struct AwakeArc {
    std::string column;  // a1_fall, b1_01_rise; a_sum_rise where the cell has several outputs
    ArcPlan plan;
    State start;
};

// Every awake arc of the cell from measure's planner: each input to each output it switches, in
// every side state, each its own column. The side state's bits (the other inputs' levels in the
// inputs' order) stand in the column where an arc has several. The arcs come in the planner's
// order. A cell without an awake arc is an Error.
std::vector<AwakeArc> awake_arcs(const CellSpec& cell);

// The arc columns of points.csv: by output, input and side state, the fall before the rise.
std::vector<std::string> arc_columns(const CellSpec& cell, const std::vector<AwakeArc>& arcs);

// "A1, A2 and B1 (B1 at A1 A2 = 00, 01 and 10)": the inputs, the outputs where there are several,
// and the side states of each input that has several.
std::string arcs_described(const CellSpec& cell, const std::vector<AwakeArc>& arcs);

// An awake arc's delay at the study's point.
struct ArcDelay {
    std::string column;  // a1_fall, b1_01_rise
    double ps = 0;
};

// The greatest delay; an equal delay goes to the arc listed first. No arcs, or a delay that is
// not positive, is an Error.
const ArcDelay& worst_arc(const std::vector<ArcDelay>& arcs);

// The greatest delay among the falling arcs (column ending in _fall), the arcs that pass through a
// footer; an equal delay goes to the arc listed first. No falling arc is an Error.
const ArcDelay& slowest_fall(const std::vector<ArcDelay>& arcs);

// "b1_01_rise" -> "b1 01 rise"
std::string arc_title(const std::string& column);

// Every figure of one point.
struct SizeRow {
    int gate = 1;
    double gate_w_um = 0;
    SleepVariant variant;
    std::string corner;
    int sites = 0;
    std::string sleep_fingers;  // "2 x 0.500": each sleep device's fingers
    std::string finger_bins;    // the nfet_01v8 bins of those fingers
    double leak_pw = 0;         // asleep at the recipe's vector
    double awake_pw = 0;        // awake at the same vector
    std::vector<ArcDelay> arcs;
    double worst_ps = 0;
    std::string worst_arc;      // "a1 fall"
    double product = 0;         // leak_pw x worst_ps
    double wake_ps = 0;         // SLEEP falling to the output, the slowest side state
    double sleep_b_ps = 0;      // SLEEP_B's 20% to 80% rise in that transient
};

// points.csv: the first line names the command (its --jobs counts left out), then the header
// and one line a row, the arcs' delays under `arcs`. No arc column, and a row whose arcs are not
// those columns, are Errors.
std::string points_csv(const std::vector<SizeRow>& rows, const std::vector<std::string>& arcs, const std::string& command);

// The sweep's plan: for each gate, its widths; every width at each place, split and corner.
struct SizePlan {
    std::vector<int> gates;
    std::map<int, std::vector<double>> widths;
    std::vector<std::string> places = {"rail", "output"};
    std::vector<bool> splits = {true, false};
    std::vector<std::string> corners;
};

// "split,single" -> the plan's splits, split first. A word other than split or single, a word
// given twice and an empty list are Errors.
std::vector<bool> parse_splits(const std::string& text);

// Fails unless `rows` hold each point of the plan exactly once and no other.
void require_complete(const std::vector<SizeRow>& rows, const SizePlan& plan);

// The driver sweep's plan: each form at each pfet W and corner, with one gate size and one
// place, split and W of the sleep nfets.
struct DriverPlan {
    int gate = 1;
    SleepVariant sleep;
    std::vector<std::string> forms;
    std::vector<double> pfet_widths;
    std::vector<std::string> corners;
};

// Fails unless `rows` hold each form, pfet W and corner of the plan exactly once and no other.
void require_drivers_complete(const std::vector<SizeRow>& rows, const DriverPlan& plan);

// The row of least leakage asleep at `corner`; an equal leakage goes to the row listed first. No
// row at the corner, or a leakage that is not positive, is an Error.
const SizeRow& least_leakage(const std::vector<SizeRow>& rows, const std::string& corner);

// points.csv or drivers.csv read back whole, with the command of its first line.
struct SizeRows {
    std::string made_by;
    std::vector<std::string> arcs;  // the arc columns, less _ps
    std::vector<SizeRow> rows;
};

// A first line that names no command, a header other than points_csv's (its arc columns those
// between awake_pw and worst_ps, each ending in _ps, one at least), a field that does not parse,
// and a file without rows are Errors.
SizeRows parse_size_rows(const std::string& text, const std::string& source);
SizeRows read_size_rows(const std::string& path);

// "0.42,0.55,0.84" -> the driver's pfet widths, rising. A garbled width, a width given twice and
// a width under 0.42 um are Errors.
std::vector<double> parse_pfet_widths(const std::string& text);

// "2=0.42,0.55,0.65" -> gate 2 and its widths, rising. A garbled gate or width, a width given
// twice and a width under 0.42 um are Errors.
std::pair<int, std::vector<double>> parse_gate_widths(const std::string& text);

// The widest nfet finger prstk-place draws, from its rules file (the nwell edge less the n+
// diffusion's spacing to it and the diffusion's distance from the rail), in nm.
long max_nfet_finger_nm(const std::string& tech);

// Whether prstk-place can draw an nfet of `w_um`: it folds W into k fingers of W / k on Magic's
// 5 nm grid, k the least count of fingers no wider than `max_finger_nm` or one more, each finger
// 420 nm or wider, and offers only the counts whose fingers add up to W again.
bool folds_exactly(double w_um, long max_finger_nm);

// The fine check's widths: `count` widths evenly inside the coarse optimum's neighbours (the
// optimum itself where it is the first or last width), each the nearest on a 0.01 um grid that
// prstk-place can fold. Fewer such widths than `count` is an Error.
std::vector<double> fine_widths(const std::vector<double>& coarse, double optimum_um, int count, long max_finger_nm);

// The coarse step the fine optimum must lie within: the smaller distance from the coarse optimum
// to a neighbour (the one neighbour's at either end).
double coarse_step(const std::vector<double>& coarse, double optimum_um);

// prstk-place's own rlimit, which a variant gets unless its gate size is given another.
constexpr unsigned long kPlaceRlimit = 600000000UL;

// "3=18" -> gate 3 and the count 18, for the placement settings of one gate size. A gate that is
// no whole number of 1 or more, a count that is no whole number of 1 or more and a garbled text
// are Errors naming `what`.
std::pair<int, unsigned long> parse_gate_count(const std::string& text, const std::string& what);

// The fine check: the fine optimum lies within one coarse step of the coarse optimum.
bool fine_within(const std::vector<double>& coarse, double coarse_um, double fine_um);

// The transient deck with the leakage instances of a sweep_deck and their operating point put
// in, so that one ngspice load serves both; the deck prints the leakage deck's names. A deck not
// of the two builders' form is an Error.
Deck with_leakage(Deck deck, const SweepDeck& leakage);

// The wake-up deck with SLEEP_B's 20% to 80% rise measured after each of its `count`
// transients as sb_K; the names go to `expected` after the deck's own.
Deck with_sleep_b(Deck deck, std::size_t count, double vdd, std::vector<std::string>& expected);

// Reads the sb_K lines of the wake-up deck's meas.txt beside the transients' own lines
// (`expected` holds both). A missing or garbled line and a rise that is not positive are Errors.
std::vector<double> read_sleep_b(const Run& run, const std::vector<std::string>& expected, std::size_t count);

// The study's cell and its kit cell where no --cell and no --kit are given.
inline const std::string kDefaultCell = "prstk_aoi21_1";
inline const std::string kDefaultKit = "sky130_fd_sc_hd__a21oi_1";

// The kit cells whose tables give the study's point: those given, or the default cell's kit cell
// for the default cell. Another cell without a kit cell, and a kit cell given twice, are Errors.
std::vector<std::string> study_kits(const std::string& cell, const std::vector<std::string>& kits);

// The delay point of the study: the middle of the delay tables of the first kit cell's first
// output. `agree` is false where another kit cell or output gives another middle.
struct StudyPoint {
    KitTiming timing;
    std::string output;  // the kit output whose tables give the point
    bool agree = true;
};
StudyPoint study_point(const std::vector<std::string>& kits);

struct SizeOptions {
    std::string cell = kDefaultCell;
    std::vector<std::string> kits;  // the kit cells by name, maps stripped
    std::string recipe;  // default cells/CELL/recipe.toml
    std::string core;    // default cells/CELL/core.cdl
    std::string stack = "build/tools/prstk-stack";
    std::string place = "build/tools/prstk-place";
    std::string tech = "tech/sky130.toml";
    std::string limits = "signoff/prstk.limits.toml";
    std::vector<std::string> corners = {"tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60"};
    std::vector<std::string> gate_widths;  // GATE=W,W,...
    std::string splits = "split,single";
    bool drivers = false;                  // the driver sweep in place of the sleep W sweep
    std::string driver_pfet_widths = "0.42,0.55,0.84,1.0";
    std::vector<std::string> min_sites;    // GATE=N, prstk-place's first width tried
    std::vector<std::string> rlimits;      // GATE=N, prstk-place's count a variant (default kPlaceRlimit)
    std::vector<std::string> width_rlimits;  // GATE=N, of it the most one width may use
    int fine_count = 4;
    std::vector<std::string> notes;        // lines for README.md's section on what was left out
    std::string out = "build/studies/sizing";
    std::string command;
    int jobs = 1;
    std::string ngspice = "ngspice";
};

// Places and simulates every point, runs the fine check and writes points.csv, README.md and
// sizing.svg under options.out. With options.drivers it sweeps the SLEEP_B driver's form and
// pfet W at the recipe's sleep nfets, gate 1x, and writes drivers.csv and drivers.md there.
void run_size(const SizeOptions& options, std::ostream& out);

}  // namespace prstk
