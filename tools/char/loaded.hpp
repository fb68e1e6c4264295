// prstk-char loaded: one output's arcs with another output loaded, against the Liberty
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace prstk {

// A Liberty group: its kind, arguments, attributes and the groups inside it. A simple
// attribute (name : value;) keeps its value without quotes, a complex one (name (a, b);) its
// arguments.
struct LibertyGroup {
    std::string kind;
    std::vector<std::string> args;
    std::vector<std::pair<std::string, std::string>> simple;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<LibertyGroup> groups;

    // the value of a simple attribute; a missing or repeated one is an Error naming `where`
    const std::string& value(const std::string& name, const std::string& where) const;
};

// Reads Liberty text into its top group (the library). Unbalanced brackets, a statement that is
// none of the three forms, an unterminated string or comment and text after the library are
// Errors naming the source and the line.
LibertyGroup parse_liberty(const std::string& text, const std::string& source);
LibertyGroup read_liberty(const std::string& path);

// One table of a timing group, with the index of its template or its own.
struct LibertyTable {
    std::vector<double> slews_ns;  // index_1
    std::vector<double> loads_pf;  // index_2
    std::vector<std::vector<double>> values;  // slew by slew, each over the loads
    double at(double slew_ns, double load_pf) const;  // a point off the index is an Error
};

// The table KIND (cell_rise, cell_fall, rise_transition, fall_transition) of the timing group of
// CELL's pin OUTPUT related to RELATED. A missing cell, pin, timing group, table or template, two
// timing groups of one related pin, and values that do not fit the index are Errors.
LibertyTable liberty_table(const LibertyGroup& library, const std::string& cell, const std::string& output,
                           const std::string& related, const std::string& kind);

// A number attribute of CELL's pin PIN (capacitance, max_capacitance); missing or not a number
// is an Error.
double liberty_pin_number(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                          const std::string& attribute);

// The error of a simulated figure against its table entry, as a share of what is allowed: the
// larger of 5% of the entry and 2 ps. Up to 1 the entry holds.
double error_share(double simulated_ns, double table_ns);

// The greatest of a list of figures, each over the side states of one arc; an empty list or a
// figure that is not finite is an Error.
double greatest(const std::vector<double>& figures, const std::string& what);

struct LoadedOptions {
    std::string cell;
    std::string output;     // the output whose arcs are timed
    std::string loaded;     // the other output, which carries the loads
    std::string corner;
    std::string netlist;    // the netlist of signoff extract
    std::string liberty;    // the Liberty of the corner
    std::string header;     // a models file in place of the kit's (signoff's), or empty
    std::string recipe;     // default cells/CELL/recipe.toml
    std::string schematic;  // default build/cdl/CELL.cdl
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/loaded";
    std::vector<double> loads_pf;  // further loads on the other output, each printed under its index
    int jobs = 1;
    std::string ngspice = "ngspice";
};

// Times every awake arc of OUTPUT at the middle of the Liberty's grid, each side state that makes
// it, with LOADED carrying the capacitance of the input that the recipe's [chain] feeds from it
// (one next cell) and then its max_capacitance. Prints, as name = number: each load; for each
// arc and load the slowest delay and transition over the side states in ps, their table entries
// and their error shares; and for each load the greatest error share over the arcs.
void run_loaded(const LoadedOptions& options, std::ostream& out);

// One point of a timing table: CELL's arc from RELATED to OUTPUT's EDGE (rise or fall) at an input
// slew and a load that are entries of the table's index.
struct TablePoint {
    std::string cell;
    std::string related;
    std::string output;
    int edge = 0;  // 1 rise, 0 fall
    double slew_ns = 0;
    double load_pf = 0;
    bool every_slew = false;  // "*": every slew of the table's index
    bool every_load = false;  // "*": every load of the table's index
    int line = 0;  // in the points file
};

// Reads a points file: one point a line, "CELL RELATED OUTPUT rise|fall SLEW_NS LOAD_PF", where
// "*" in place of the slew or the load stands for every entry of the table's index, and "#"
// starts a comment. A missing file, a line of another form, a slew of 0 or less, a negative load
// and a file without a point are Errors naming the file and the line.
std::vector<TablePoint> read_points(const std::string& path);
std::vector<TablePoint> parse_points(const std::string& text, const std::string& source);

struct SidesOptions {
    std::string points;      // the points file
    std::string corner;
    std::string netlist;     // the netlists of signoff extract, every cell of the points in one file
    std::string liberty;     // the Liberty of the corner
    std::string header;      // a models file in place of the kit's (signoff's), or empty
    std::string cells = "cells";       // folder of CELL/recipe.toml
    std::string schematics = "build/cdl";  // folder of CELL.cdl
    std::string limits = "signoff/prstk.limits.toml";
    std::string out = "build/sides";
    int jobs = 1;
    std::string ngspice = "ngspice";
};

// Times each point's arc in every side state that makes it, each other output at the
// characteriser's light load, and sets the slowest delay and the slowest transition over those
// side states, each taken apart, against the table entries of the Liberty. Prints, as
// name = number, for point N: pN_sK_delay_ps and pN_sK_transition_ps for each side state K (a
// comment line names each state's pins), pN_delay_ps and pN_transition_ps, their table entries
// and their error shares; and error, the greatest share over every point.
void run_sides(const SidesOptions& options, std::ostream& out);

}  // namespace prstk
