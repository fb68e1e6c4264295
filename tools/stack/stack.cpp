// prstk: the stack inserter.
#include "stack/stack.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <map>
#include <numeric>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace prstk {

namespace {

const std::vector<std::string> kSupplies = {"VGND", "VNB", "VPB", "VPWR"};

// the most output-to-rail paths a network may have; a cell's stage has a handful
constexpr std::size_t kMaxPaths = 4096;

bool has(const std::vector<std::string>& list, const std::string& s) {
    return std::find(list.begin(), list.end(), s) != list.end();
}

bool is_rail(const std::string& n) { return n == "VGND" || n == "VPWR"; }

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string device_names(const Subckt& core, const std::vector<std::size_t>& index) {
    std::string out;
    for (std::size_t i : index) out += (out.empty() ? "M" : ", M") + core.devices[i].name;
    return out;
}

std::string net_names(const std::set<std::string>& nets) {
    std::string out;
    for (const std::string& n : nets) out += (out.empty() ? "" : ", ") + n;
    return out;
}

// Every simple path of `devices` from `output` to `rail`, each as device indices from the
// output end to the rail end.
std::vector<std::vector<std::size_t>> paths_to_rail(const Subckt& core, const std::vector<std::size_t>& devices,
                                                    const std::string& output, const std::string& rail) {
    std::vector<std::vector<std::size_t>> paths;
    std::vector<std::size_t> path;
    std::set<std::string> visited = {output};
    auto walk = [&](auto&& self, const std::string& at) -> void {
        for (std::size_t i : devices) {
            const Device& d = core.devices[i];
            if (std::find(path.begin(), path.end(), i) != path.end()) continue;
            std::string next;
            if (d.d == at) next = d.s;
            else if (d.s == at) next = d.d;
            else continue;
            if (next == rail) {
                path.push_back(i);
                paths.push_back(path);
                path.pop_back();
                if (paths.size() > kMaxPaths)
                    throw Error(fmt::format("stage {}: more than {} paths from {} to {}; prstk-stack takes a cell's stages only",
                                            output, kMaxPaths, output, rail));
                continue;
            }
            if (visited.count(next) || is_rail(next)) continue;
            visited.insert(next);
            path.push_back(i);
            self(self, next);
            path.pop_back();
            visited.erase(next);
        }
    };
    walk(walk, output);
    return paths;
}

// Checks one side of a stage: every device lies on a path from the output to its rail.
void check_network(const Subckt& core, const Stage& stage, bool nfet) {
    const std::vector<std::size_t>& devices = nfet ? stage.nfets : stage.pfets;
    const std::string rail = nfet ? "VGND" : "VPWR";
    const char* kind = nfet ? "nfets" : "pfets";
    auto paths = paths_to_rail(core, devices, stage.output, rail);
    if (paths.empty())
        throw Error(fmt::format("stage {} has no path from {} to {} through {}{}", stage.output, stage.output, rail, kind,
                                devices.empty() ? " (it has none)" : " (" + device_names(core, devices) + ")"));
    std::set<std::size_t> on_path;
    for (const auto& p : paths) on_path.insert(p.begin(), p.end());
    for (std::size_t i : devices)
        if (!on_path.count(i))
            throw Error(fmt::format("stage {}: M{} lies on no path from {} to {}", stage.output, core.devices[i].name,
                                    stage.output, rail));
}

// Sleep device names. A stage's device is MNS (nfet) or MPS (pfet), its inner net sleep_n or
// sleep_p. Split per branch, a letter follows: the first letter of the branch's gate nets where
// they all share one and no other branch has it (A1 and A2 give MNSA on sleep_na), otherwise
// A, B, C... in the order of each branch's first device in the core. A stack of one branch is
// named as one device a stage. In a cell of several stages "_" and the stage output follow
// (MNS_Y, sleep_n_Y, MNSA_Y). The rail end and the output end give the same names.
std::vector<std::string> branch_letters(const Subckt& core, const std::vector<std::vector<std::size_t>>& branches) {
    std::vector<std::string> letters;
    std::set<char> seen;
    bool usable = true;
    for (const auto& branch : branches) {
        char letter = 0;
        for (std::size_t i : branch) {
            char first = static_cast<char>(std::toupper(static_cast<unsigned char>(core.devices[i].g[0])));
            if (!std::isalpha(static_cast<unsigned char>(first)) || (letter && first != letter)) usable = false;
            letter = first;
        }
        if (!seen.insert(letter).second) usable = false;
        letters.push_back(std::string(1, letter));
    }
    if (usable) return letters;
    if (branches.size() > 26) throw Error("more than 26 branches in one stack; prstk-stack letters them A to Z");
    for (std::size_t k = 0; k < branches.size(); ++k) letters[k] = std::string(1, static_cast<char>('A' + k));
    return letters;
}

std::string format_w(double w) { return fmt::format("{}", w); }

}  // namespace

std::vector<Stage> find_stages(const Subckt& core, const Recipe& recipe) {
    const std::string cell = core.name;

    // ports
    for (const std::string& in : recipe.inputs)
        if (!has(core.ports, in)) throw Error("input " + in + " of the recipe is not a port of the core " + cell);
    for (const std::string& out : recipe.outputs)
        if (!has(core.ports, out)) throw Error("output " + out + " of the recipe is not a port of the core " + cell);
    for (const std::string& s : kSupplies)
        if (!has(core.ports, s)) throw Error("the core " + cell + " has no port " + s);
    for (const std::string& p : core.ports)
        if (!has(recipe.inputs, p) && !has(recipe.outputs, p) && !has(kSupplies, p))
            throw Error("port " + p + " of the core " + cell + " is neither an input nor an output of the recipe, nor a supply");

    // devices
    for (const Device& d : core.devices) {
        const std::string m = "M" + d.name;
        const std::string body = d.nfet() ? "VNB" : "VPB";
        if (d.b != body)
            throw Error(m + " of " + cell + " has its body on " + d.b + "; every nfet body is on VNB, every pfet body on VPB");
        if (d.d == d.s) throw Error(m + " of " + cell + " has drain and source on one net, " + d.d);
        for (const std::string* t : {&d.d, &d.s}) {
            if (*t == "VNB" || *t == "VPB") throw Error(m + " of " + cell + " has its drain or source on the body net " + *t);
            if (has(recipe.inputs, *t))
                throw Error(m + " of " + cell + " has the input " + *t +
                            " on its drain or source; prstk-stack takes static CMOS stages, whose inputs drive gates only");
        }
        if (is_rail(d.d) && is_rail(d.s)) throw Error(m + " of " + cell + " joins VGND and VPWR");
    }

    // floating gates
    std::set<std::string> diffusion;
    for (const Device& d : core.devices)
        for (const std::string* t : {&d.d, &d.s})
            if (!is_rail(*t)) diffusion.insert(*t);
    for (const Device& d : core.devices)
        if (!has(recipe.inputs, d.g) && !has(kSupplies, d.g) && !diffusion.count(d.g))
            throw Error("the gate net " + d.g + " of M" + d.name + " in " + cell +
                        " is driven by no port and no stage output (a floating gate)");

    // channel-connected groups: devices joined through nets other than the rails
    std::vector<std::size_t> parent(core.devices.size());
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](std::size_t i) {
        while (parent[i] != i) i = parent[i] = parent[parent[i]];
        return i;
    };
    std::map<std::string, std::size_t> first_on;
    for (std::size_t i = 0; i < core.devices.size(); ++i)
        for (const std::string* t : {&core.devices[i].d, &core.devices[i].s}) {
            if (is_rail(*t)) continue;
            auto [it, fresh] = first_on.emplace(*t, i);
            if (!fresh) parent[find(i)] = find(it->second);
        }
    std::vector<std::vector<std::size_t>> groups;
    std::map<std::size_t, std::size_t> group_of_root;
    for (std::size_t i = 0; i < core.devices.size(); ++i) {
        auto [it, fresh] = group_of_root.emplace(find(i), groups.size());
        if (fresh) groups.emplace_back();
        groups[it->second].push_back(i);
    }

    // each group's output: the one net of it that drives a gate or is an output
    std::set<std::string> gates;
    for (const Device& d : core.devices) gates.insert(d.g);
    std::vector<Stage> stages;
    for (const auto& group : groups) {
        std::set<std::string> nets, drives;
        for (std::size_t i : group)
            for (const std::string* t : {&core.devices[i].d, &core.devices[i].s})
                if (!is_rail(*t)) nets.insert(*t);
        for (const std::string& n : nets)
            if (gates.count(n) || has(recipe.outputs, n)) drives.insert(n);
        if (drives.empty())
            throw Error("the stage of " + device_names(core, group) + " in " + cell +
                        " drives no gate and no output: its output cannot be found");
        if (drives.size() > 1)
            throw Error("the stage of " + device_names(core, group) + " in " + cell +
                        " has several nets that drive a gate or an output (" + net_names(drives) +
                        "): its output cannot be found");
        Stage s;
        s.output = *drives.begin();
        for (std::size_t i : group) (core.devices[i].nfet() ? s.nfets : s.pfets).push_back(i);
        stages.push_back(s);
    }
    for (const std::string& out : recipe.outputs)
        if (std::none_of(stages.begin(), stages.end(), [&](const Stage& s) { return s.output == out; }))
            throw Error("the output " + out + " of " + cell + " is driven by no stage");

    // each side of a stage on its own rail, meeting the other side at the output only
    for (const Stage& s : stages) {
        std::map<std::string, std::set<bool>> sides;
        for (bool nfet : {true, false})
            for (std::size_t i : nfet ? s.nfets : s.pfets) {
                const Device& d = core.devices[i];
                const std::string wrong = nfet ? "VPWR" : "VGND";
                if (d.d == wrong || d.s == wrong)
                    throw Error("M" + d.name + " of stage " + s.output + " reaches " + wrong +
                                "; a pull-down ends on VGND, a pull-up on VPWR");
                for (const std::string* t : {&d.d, &d.s}) sides[*t].insert(nfet);
            }
        for (auto& [net, side] : sides)
            if (net != s.output && side.size() == 2)
                throw Error("net " + net + " of stage " + s.output +
                            " joins nfets and pfets away from the output; prstk-stack takes static CMOS stages, "
                            "whose pull-up and pull-down meet at the output only");
        check_network(core, s, true);
        check_network(core, s, false);
    }

    // the stages against the recipe's list
    if (recipe.stages.empty())
        throw Error("the recipe of " + cell + " has no [stages] outputs to check the stages of the core against");
    for (const Stage& s : stages)
        if (!has(recipe.stages, s.output))
            throw Error("the core " + cell + " has a stage driving " + s.output + ", which [stages] outputs of the recipe lacks");
    for (const std::string& out : recipe.stages)
        if (std::none_of(stages.begin(), stages.end(), [&](const Stage& s) { return s.output == out; }))
            throw Error("[stages] outputs of the recipe names " + out + ", which no stage of the core " + cell + " drives");

    // resting values at the vector
    auto rest = resting_values(core, recipe);
    for (Stage& s : stages) {
        s.rest = rest.at(s.output);
        if (s.rest == Rest::floating)
            throw Error("stage " + s.output + " of " + cell + " floats at the vector " + vector_bits(recipe));
    }
    return stages;
}

Recipe with_vector(Recipe recipe, const std::string& bits) {
    if (bits.size() != recipe.inputs.size())
        throw Error("vector \"" + bits + "\" has " + std::to_string(bits.size()) + " bits for the " +
                    std::to_string(recipe.inputs.size()) + " inputs of " + recipe.cell);
    for (std::size_t i = 0; i < bits.size(); ++i) {
        if (bits[i] != '0' && bits[i] != '1') throw Error("vector \"" + bits + "\" is not binary");
        recipe.vector[recipe.inputs[i]] = bits[i] - '0';
    }
    return recipe;
}

std::string vector_bits(const Recipe& recipe) {
    std::string bits;
    for (const std::string& in : recipe.inputs) bits += recipe.vector.at(in) ? '1' : '0';
    return bits;
}

Stacked insert_sleep(const Subckt& core, const Recipe& recipe) {
    Stacked out;
    out.stages = find_stages(core, recipe);
    const bool several = out.stages.size() > 1;
    const bool at_rail = recipe.sleep.place == "rail";

    std::vector<Device> devices = core.devices;
    std::vector<std::vector<Device>> after(core.devices.size());
    std::vector<std::string> added_devices, added_nets;
    bool any_nfet = false;

    for (const Stage& stage : out.stages) {
        const bool nfet = stage.rest == Rest::high;
        any_nfet = any_nfet || nfet;
        const std::string rail = nfet ? "VGND" : "VPWR";
        const std::vector<std::size_t>& network = nfet ? stage.nfets : stage.pfets;
        const std::string suffix = several ? "_" + stage.output : "";

        // one part a stage, or one a branch when split
        std::vector<std::vector<std::size_t>> parts = {network};
        std::vector<std::string> letters = {""};
        auto branches = paths_to_rail(core, network, stage.output, rail);
        if (recipe.sleep.split && branches.size() > 1) {
            std::map<std::size_t, int> count;
            for (const auto& b : branches)
                for (std::size_t i : b) ++count[i];
            std::vector<std::size_t> shared;
            for (auto& [i, n] : count)
                if (n > 1) shared.push_back(i);
            if (!shared.empty())
                throw Error("sleep.split: " + device_names(core, shared) + " of stage " + stage.output + " in " + core.name +
                            " lies on more than one branch from " + stage.output + " to " + rail +
                            ", so the stack cannot take one sleep device a branch");
            std::sort(branches.begin(), branches.end(), [](const auto& a, const auto& b) {
                return *std::min_element(a.begin(), a.end()) < *std::min_element(b.begin(), b.end());
            });
            parts = branches;
            letters = branch_letters(core, branches);
        }

        std::string line = fmt::format("Stage {} rests at {}: sleep {}", stage.output, nfet ? 1 : 0, nfet ? "nfet" : "pfet");
        std::string names;
        for (std::size_t k = 0; k < parts.size(); ++k) {
            const std::string inner = (nfet ? "sleep_n" : "sleep_p") + lower(letters[k]) + suffix;
            Device sleep;
            sleep.name = (nfet ? "NS" : "PS") + letters[k] + suffix;
            sleep.model = nfet ? "nfet_01v8" : "pfet_01v8_hvt";
            sleep.g = nfet ? "SLEEP_B" : "SLEEP";
            sleep.b = nfet ? "VNB" : "VPB";
            sleep.w_um = recipe.sleep.w_of(nfet);
            sleep.l_um = kL_um;
            // the drain faces the output, as on every device of the stack
            const std::string& cut = at_rail ? rail : stage.output;
            for (std::size_t i : parts[k]) {
                if (devices[i].d == cut) devices[i].d = inner;
                if (devices[i].s == cut) devices[i].s = inner;
            }
            sleep.d = at_rail ? inner : stage.output;
            sleep.s = at_rail ? rail : inner;
            after[*std::max_element(parts[k].begin(), parts[k].end())].push_back(sleep);
            added_devices.push_back(sleep.name);
            added_nets.push_back(inner);
            names += " M" + sleep.name;
        }
        line += (parts.size() > 1 ? "s" : "") + names + fmt::format(" at the {} end of its {}", at_rail ? "rail" : "output",
                                                                     nfet ? "pull-down" : "pull-up");
        line += parts.size() > 1 ? ", one a branch" : "";
        line += ", W " + format_w(recipe.sleep.w_of(nfet)) + " um";
        out.summary.push_back(line);
    }

    Subckt& cell = out.cell;
    cell.name = core.name;
    for (std::size_t i = 0; i < devices.size(); ++i) {
        cell.devices.push_back(devices[i]);
        for (const Device& d : after[i]) cell.devices.push_back(d);
    }
    added_nets.push_back("SLEEP");
    if (any_nfet) {
        const SleepPlan& plan = recipe.sleep;
        auto device = [&](const char* name, const char* d, const char* g, const char* s) {
            const bool nfet = name[0] == 'N';
            cell.devices.push_back({name, nfet ? "nfet_01v8" : "pfet_01v8_hvt", d, g, s, nfet ? "VNB" : "VPB",
                                    nfet ? plan.driver_w_um : plan.driver_pfet_w(), kL_um});
            added_devices.push_back(name);
        };
        std::string names;
        if (plan.driver == "inverter") {
            device("PSW", "SLEEP_B", "SLEEP", "VPWR");
            names = "MPSW MNDRV";
        } else if (plan.driver == "always_on") {
            device("PSW", "sb_mid", "SLEEP", "VPWR");
            device("PON", "SLEEP_B", "VGND", "sb_mid");
            names = "MPSW MPON MNDRV";
        } else if (plan.driver == "two_switching") {
            device("PSW", "sb_mid", "SLEEP", "VPWR");
            device("PSW2", "SLEEP_B", "SLEEP", "sb_mid");
            names = "MPSW MPSW2 MNDRV";
        } else {
            throw Error("sleep.driver \"" + plan.driver + "\" is no form of the SLEEP_B driver that prstk-stack draws");
        }
        device("NDRV", "SLEEP_B", "SLEEP", "VGND");
        added_nets.push_back("SLEEP_B");
        if (plan.driver != "inverter") added_nets.push_back("sb_mid");
        const std::string widths =
            plan.driver_pfet_w() == plan.driver_w_um
                ? "W " + format_w(plan.driver_w_um) + " um"
                : "pfet W " + format_w(plan.driver_pfet_w()) + " um, nfet W " + format_w(plan.driver_w_um) + " um";
        out.summary.push_back("SLEEP_B driver " + names + ", " + widths);
    } else if (recipe.sleep.driver_pfet_w_um) {
        throw Error("sleep.driver_pfet_w is given, but no stage of " + core.name + " gets an nfet sleep device at the vector " +
                    vector_bits(recipe) + ", so the cell has no SLEEP_B driver");
    }

    // the added names against the core's
    std::set<std::string> core_devices, core_nets;
    for (const Device& d : core.devices) {
        core_devices.insert(lower(d.name));
        for (const std::string* n : {&d.d, &d.g, &d.s, &d.b}) core_nets.insert(*n);
    }
    for (const std::string& p : core.ports) core_nets.insert(p);
    std::set<std::string> taken_devices, taken_nets;
    for (const std::string& name : added_devices) {
        if (core_devices.count(lower(name)))
            throw Error("the core " + core.name + " already has a device M" + name + ", a name prstk-stack adds");
        if (!taken_devices.insert(lower(name)).second) throw Error("prstk-stack would name two devices M" + name + " in " + core.name);
    }
    for (const std::string& net : added_nets) {
        if (core_nets.count(net))
            throw Error("the core " + core.name + " already has a net " + net + ", a name prstk-stack adds");
        if (!taken_nets.insert(net).second) throw Error("prstk-stack would name two nets " + net + " in " + core.name);
    }

    // ports: inputs, SLEEP, supplies, outputs
    for (const std::string& p : core.ports)
        if (has(recipe.inputs, p)) cell.ports.push_back(p);
    cell.ports.push_back("SLEEP");
    for (const std::string& s : kSupplies) cell.ports.push_back(s);
    for (const std::string& p : core.ports)
        if (has(recipe.outputs, p)) cell.ports.push_back(p);
    return out;
}

std::string stacked_cdl(const Stacked& stacked, const Recipe& recipe, const std::string& core_path,
                        const std::string& recipe_path, bool vector_given, bool unsplit) {
    const std::string& cell = stacked.cell.name;
    std::string inputs;
    for (const std::string& in : recipe.inputs) inputs += in + " ";
    std::vector<std::string> head = {
        "* " + cell + ": made by prstk-stack from " + core_path + " and " + recipe_path + "; do not edit.",
        "* Standby vector " + inputs + "= " + vector_bits(recipe) + ", " +
            (vector_given ? "given on the command line" : "from the recipe") + "."};
    if (unsplit) head.push_back("* One sleep device a stage (--unsplit), whatever the recipe's split says.");
    for (const std::string& line : stacked.summary) head.push_back("* " + line + ".");
    std::ostringstream text;
    write_cdl(text, stacked.cell, head);
    return text.str();
}

}  // namespace prstk
