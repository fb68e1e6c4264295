// prstk: a cell's recipe (cells/CELL/recipe.toml) and its resting node values.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "netlist/cdl.hpp"

namespace prstk {

// Where a cell's sleep devices go and how they are sized ([sleep]).
struct SleepPlan {
    std::string place = "rail";  // "rail": at the rail end of the stack; "output": at the output end
    bool split = false;          // one sleep device a parallel branch of the stack
    double w_um = 0.65;          // W of each sleep device
    std::optional<double> pfet_w_um;  // W of each pfet sleep device, where the recipe gives it
    std::string driver = "always_on";  // the SLEEP_B driver's form: always_on, inverter or two_switching
    double driver_w_um = 0.42;         // W of the driver's nfet, and of its pfets without driver_pfet_w
    std::optional<double> driver_pfet_w_um;  // W of the driver's pfets, where the recipe gives it

    double driver_pfet_w() const { return driver_pfet_w_um.value_or(driver_w_um); }
    double w_of(bool nfet) const { return nfet ? w_um : pfet_w_um.value_or(w_um); }
};

// The forms of the SLEEP_B driver that [sleep] driver names.
extern const std::vector<std::string> kDriverForms;

struct Recipe {
    std::string cell;
    std::vector<std::string> inputs;        // in the order of the standby vector's bits
    std::vector<std::string> outputs;
    std::map<std::string, std::string> function;  // output -> Boolean expression ([function])
    std::vector<std::string> stages;        // stage outputs, outputs first ([stages] outputs)
    SleepPlan sleep;
    std::map<std::string, std::string> chain;    // chained output -> the input it drives in the next cell
    std::map<std::string, int> vector;      // standby vector, input -> 0 or 1 ([standby] vector)
    int min_sites = 0;                      // [layout] min_sites: narrowest width the generator offers
    std::optional<unsigned> seed;           // [layout] seed: prstk-place's z3 seed, where the recipe gives it
};

// Reads a recipe. A missing file, a missing or garbled vector, an input named twice, an unknown
// key, a sleep place other than rail or output, a driver form not in kDriverForms, a W under
// 0.42 um or a chain naming a pin the recipe lacks is an Error. [function], [stages], [sleep] and
// [chain] are optional; [standby] vector is not.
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
