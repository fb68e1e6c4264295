// prstk: a cell's recipe (cells/CELL/recipe.toml) and its resting node values.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "netlist/cdl.hpp"

namespace prstk {

struct Recipe {
    std::string cell;
    std::vector<std::string> inputs;   // in the order of the standby vector's bits
    std::vector<std::string> outputs;
    std::map<std::string, int> vector; // standby vector, input -> 0 or 1
    int min_sites = 0;                 // [layout] min_sites: narrowest width the generator offers
};

// Reads a recipe. A missing file, a missing or garbled vector, an input named twice or an
// unknown key is an Error.
Recipe read_recipe(const std::string& path);
Recipe parse_recipe(const std::string& text, const std::string& source);

// What a net rests at asleep, at the standby vector.
enum class Rest { low, high, floating };
const char* rest_name(Rest r);

// Switch-level resting values of every net of `cell` asleep (SLEEP = 1) at the recipe's
// vector: a net joined to VPWR through conducting devices rests high, to VGND low, to
// neither floating. A net joined to both, an input missing from the cell, or a gate that
// never settles is an Error.
std::map<std::string, Rest> resting_values(const Subckt& cell, const Recipe& recipe);

}  // namespace prstk
