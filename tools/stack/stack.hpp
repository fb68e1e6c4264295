// prstk: the stack inserter, a core's sleep variant for a standby vector.
#pragma once
#include <string>
#include <vector>

#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"

namespace prstk {

// A channel-connected group of the core and the one net it drives.
struct Stage {
    std::string output;
    std::vector<std::size_t> nfets, pfets;  // indices into the core's devices
    Rest rest = Rest::floating;             // the output's resting value at the vector
};

// The stages of a static CMOS core, in the order of their first device. Refused with an Error
// naming the fault: a port that is not an input, supply or output of the recipe; a floating
// gate; a group with no output or several; a stage with no path from its output to VGND
// through nfets or to VPWR through pfets; a device on no such path; a body other than VNB
// (nfet) or VPB (pfet); a stage that disagrees with the recipe's [stages] outputs.
std::vector<Stage> find_stages(const Subckt& core, const Recipe& recipe);

// The recipe's vector replaced by `bits`, one character '0' or '1' an input in the recipe's
// order; a wrong length or another character is an Error.
Recipe with_vector(Recipe recipe, const std::string& bits);

// The vector as text, e.g. "000".
std::string vector_bits(const Recipe& recipe);

struct Stacked {
    Subckt cell;
    std::vector<Stage> stages;
    std::vector<std::string> summary;  // one line a stage: its resting value and its sleep devices
};

// The core with its sleep devices and, where an nfet sleep device exists, the SLEEP_B driver in
// the recipe's [sleep] driver form. A recipe that sets driver_pfet_w for a cell without an nfet
// sleep device is an Error.
Stacked insert_sleep(const Subckt& core, const Recipe& recipe);

// The CDL that prstk-stack writes: a header naming its sources, the vector and the summary, then
// the cell. `vector_given` says the vector came from the command line, `unsplit` that --unsplit
// overrode the recipe's split.
std::string stacked_cdl(const Stacked& stacked, const Recipe& recipe, const std::string& core_path,
                        const std::string& recipe_path, bool vector_given, bool unsplit);

}  // namespace prstk
