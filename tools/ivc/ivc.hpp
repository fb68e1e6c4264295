// prstk-ivc: the standby input vector of a block
#pragma once
#include <cstdint>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace prstk {

// The most primary inputs that the search tries exhaustively.
constexpr std::size_t kIvcMaxInputs = 24;

// A net of the block: an index into Block::nets, or a constant.
constexpr int kNetLow = -1;
constexpr int kNetHigh = -2;

struct BlockCell {
    std::string name;
    std::string type;
    std::map<std::string, int> inputs;   // pin -> net
    std::map<std::string, int> outputs;  // pin -> net; an unconnected output is left out
};

struct Block {
    std::string top;
    std::string source;
    std::vector<std::string> nets;          // a name each: the port bit or the first net name Yosys gives
    std::vector<std::string> inputs;        // primary inputs without the sleep pin, "A[0]"
    std::vector<int> input_nets;
    int sleep_net = -1;                     // the block's sleep pin
    std::vector<BlockCell> cells;
};

// Reads module `top` of a Yosys JSON netlist (write_json). Each cell needs port_directions;
// a bit of x or z, a net with two drivers, a cell input or a primary output that nothing drives,
// a loop, a missing sleep pin, a missing file and garbled JSON are Errors.
Block parse_block(const std::string& text, const std::string& top, const std::string& sleep, const std::string& source);
Block read_block(const std::string& path, const std::string& top, const std::string& sleep);

// One cell type: its signal inputs in the order of its leakage table's bits, its functions and
// each corner's leakage per state.
struct CellModel {
    std::string name;
    std::vector<std::string> inputs;              // signal inputs, without SLEEP
    std::map<std::string, std::string> functions;  // output -> Boolean expression
    bool prstk = false;                           // from a recipe
    std::string standby;                          // a prstk cell's vector, one bit an input
    std::vector<std::vector<int>> truth;          // [input state][output in functions' order]
    // corner -> bits of the table's pins (inputs, then SLEEP where the table has it) -> pW
    std::map<std::string, std::map<std::string, double>> leakage;
    std::map<std::string, std::vector<std::string>> table_pins;  // corner -> the table's pins
};

// A kit cell's signal pins and functions from a Liberty file: inputs in the Liberty's order and
// every output with its function. A missing cell, an output without a function or a function
// naming a pin that is not an input is an Error.
CellModel parse_liberty_cell(const std::string& text, const std::string& cell, const std::string& source);

// The truth table of `model` from its functions.
void tabulate(CellModel& model);

// Reads a leakage table (leakage.pins and leakage.states[] of bits and pw, the form of
// prstk-char measure) into model.leakage[corner]. The pins must be the model's inputs, then
// SLEEP for a cell with a sleep pin; a missing file, garbled JSON, a state given twice or
// missing, and a figure that is not positive are Errors. A state asleep off the cell's standby
// vector may stand in leakage.left_out instead, as prstk-char measure puts the states where a
// gate inside a cell of several stages floats; a block vector that puts the cell there is not
// valid. A table that says its cell has no transistor (sky130_fd_sc_hd__conb_1) may hold zeros.
void read_leakage_table(CellModel& model, const std::string& corner, const std::string& path);

struct IvcOptions {
    std::string netlist;
    std::string top = "central";
    std::string sleep = "SLEEP";
    std::string recipes = "cells";            // CELL/recipe.toml: the prstk cells
    std::vector<std::string> tables;          // folders of CORNER/CELL.json, searched in order
    std::string liberty;                      // the kit cells' functions
    std::vector<std::string> corners;         // two: the first breaks ties
    std::string at;                           // judge this vector only
    std::string report;                       // JSON report
};

// Each cell instance at one vector.
struct CellState {
    std::string cell;
    std::string type;
    std::string bits;                          // the table's bits
    bool prstk = false;
    bool sleep_device = false;
    bool holds = true;                         // at its standby vector, where it has a sleep device
    std::vector<double> pw;                    // a figure a corner
};

struct VectorResult {
    std::string bits;                          // one a primary input, in Block::inputs' order
    std::vector<double> total_pw;              // a corner each
    std::vector<double> prstk_pw;
    std::vector<double> kit_pw;
    std::vector<CellState> cells;
    bool valid = true;
};

class Ivc {
public:
    Ivc(Block block, std::map<std::string, CellModel> models, std::vector<std::string> corners);

    // Every net's level with the sleep pin high and the primary inputs at `bits`.
    std::vector<int> levels(const std::string& bits) const;
    // The block at `bits`: each cell's state and figures, and whether every prstk cell with a
    // sleep device holds its vector. A sleep pin that is not high with the block's sleep pin
    // high is an Error.
    VectorResult judge(const std::string& bits) const;
    // The least valid vector by the vector rule (architecture, section 3). More than
    // kIvcMaxInputs inputs is an Error, and so is no valid vector, naming the cells in conflict
    // and the cell inputs that a forcing gate would have to set.
    VectorResult least() const;

    const Block& block() const { return block_; }

private:
    Block block_;
    std::map<std::string, CellModel> models_;
    std::vector<std::string> corners_;
    std::vector<const CellModel*> model_of_;  // a cell each
    std::vector<std::size_t> order_;          // cells in evaluation order
};

// Loads the models of every cell type in the block: prstk cells from their recipes, kit cells
// from the Liberty, the leakage of each from the first table folder that holds it.
std::map<std::string, CellModel> load_models(const Block& block, const IvcOptions& options);

// prstk-ivc vector: the search, or one vector with --at; prints the result and writes the report.
void run_vector(const IvcOptions& options, std::ostream& out);

struct LeakageOptions {
    std::string cell;
    std::string netlist;                      // signoff extract's netlist of the kit cell
    std::string liberty;
    std::vector<std::string> corners;
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/char/kit";       // CORNER/CELL.json under it
    std::string runs = "build/char/kit/runs";
    int jobs = 1;
};

// prstk-ivc leakage: a kit cell's leakage at every input state, by ngspice on its extracted
// netlist, in the form of prstk-char measure's leakage table.
void run_leakage(const LeakageOptions& options, std::ostream& out);

}  // namespace prstk
