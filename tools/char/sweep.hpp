// prstk-char sweep: a cell's standby vector in two passes
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "char/spice.hpp"
#include "char/vector_rule.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"

namespace prstk {

struct SweepOptions {
    std::string cell;
    std::string recipe;
    std::string core;
    std::string stack = "build/tools/prstk-stack";
    std::string place = "build/tools/prstk-place";
    std::string extracted = "build/extracted";
    std::string kit;  // a kit cell swept beside, from its extracted netlist; none when empty
    std::string kit_liberty;  // the Liberty that gives the kit cell's pins (default the kit's at tt_025C_1v80)
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/studies/vectors";
    bool write_recipe = false;
    bool check_recipe = false;  // fail when the recipe's vector is not the chosen one
    std::string command;  // the command line, for the reports' first line
    int jobs = 1;
    std::string ngspice = "ngspice";
};

// The kit cell's recipe for its sweep deck: the cell's inputs in the cell's order, so that a
// vector means the same levels to both, and the kit's outputs with their Liberty functions.
// Inputs other than the cell's, no output and an output given twice are Errors.
Recipe kit_recipe(const Recipe& recipe, const std::string& kit, const std::vector<std::string>& kit_inputs,
                  const std::vector<std::pair<std::string, std::string>>& outputs);

// The two corners of the vector rule.
extern const std::string kSweepTt;
extern const std::string kSweepSs;

enum class Sleep { asleep, awake, none };
const char* sleep_name(Sleep s);

// A cell's netlist as a deck includes it.
struct SweepNetlist {
    std::string cell;
    std::string path;
    std::vector<std::string> ports;  // in the subckt's order
};

// Writes the CDL schematic to `path` as a SPICE subckt of the kit's device subcircuits with W
// and L only, so that its junctions have no area and no perimeter.
SweepNetlist write_schematic_netlist(const Subckt& cdl, const std::string& path, const std::string& title);

// Reads a netlist in the extracted form (the placer's or `signoff extract`'s).
SweepNetlist read_geometry_netlist(const std::string& path, const std::string& cell);

// Fails unless both netlists hold the same total W for each model and gate net (net names
// compared without case), which tells a variant from another while folded devices still match.
void require_same_devices(const Subckt& schematic, const std::string& schematic_path, const std::string& netlist_path,
                          const std::string& cell);

struct SweepPoint {
    std::string bits;
    Sleep sleep = Sleep::asleep;
};

struct SweepDeck {
    Deck deck;
    Corner corner;
    SweepNetlist netlist;
    std::vector<SweepPoint> points;
    std::map<std::string, std::map<std::string, int>> expected;  // per vector, each output's value
};

// One deck at `corner`: each point an instance of the netlist with its own source on every
// port but the outputs, and one .op. Asleep puts SLEEP at VDD, awake at 0 V; a netlist
// without SLEEP takes Sleep::none. The outputs must rest at the values of `calls`. A point
// given twice or not in `calls`, or a port the recipe does not name, is an Error.
SweepDeck sweep_deck(const std::string& name, const Corner& corner, const SweepNetlist& netlist, const Recipe& recipe,
                     const std::vector<VectorCall>& calls, const std::vector<SweepPoint>& points);

struct SweepFigure {
    std::string bits;
    Sleep sleep = Sleep::asleep;
    double pw = 0;                           // from VPWR and VPB
    std::map<std::string, double> outputs_v;
};

// The figures of a deck's prints, in the order of its points. An output more than 10% of VDD
// off its value at the vector, or supplies that deliver no power, is an Error.
std::vector<SweepFigure> read_sweep(const SweepDeck& deck, const Prints& prints);

// The vector rule's rows for `vectors` in state `sleep`. A vector without exactly one figure at
// each corner is an Error.
std::vector<RankRow> rank_rows(const std::vector<std::string>& vectors, Sleep sleep,
                               const std::vector<SweepFigure>& tt, const std::vector<SweepFigure>& ss);

// Runs a program of the flow with its output in `log_file`; anything but exit status 0 is an
// Error naming `what` and the log's last lines.
void run_program(const std::vector<std::string>& args, const std::string& log_file, const std::string& what);

// Runs both passes, the confirmation and the kit cell beside, prints every figure and writes
// Fails when a recipe's vector is not the one the sweep chose.
void require_recipe_vector(const std::string& recipe, const std::string& held, const std::string& chosen);

// CELL.csv and CELL.md under options.out (and the recipe's vector with write_recipe).
void run_sweep(const SweepOptions& options, std::ostream& out);

}  // namespace prstk
