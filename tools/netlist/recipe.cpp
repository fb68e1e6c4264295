// prstk: recipe reader and switch-level resting values.
#include "netlist/recipe.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <fstream>
#include <functional>
#include <optional>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace prstk {

const std::vector<std::string> kDriverForms = {"always_on", "inverter", "two_switching"};

namespace {

std::vector<std::string> name_list(const toml::table& t, const char* key, const std::string& source) {
    const toml::array* a = t[key].as_array();
    if (!a) throw Error("recipe " + source + ": no " + key + " list");
    std::vector<std::string> out;
    std::set<std::string> seen;
    for (const toml::node& n : *a) {
        auto s = n.value<std::string>();
        if (!s || s->empty()) throw Error("recipe " + source + ": " + key + " holds a value that is not a name");
        if (!seen.insert(*s).second) throw Error("recipe " + source + ": " + key + " names " + *s + " twice");
        out.push_back(*s);
    }
    if (out.empty()) throw Error("recipe " + source + ": " + key + " is empty");
    return out;
}

}  // namespace

Recipe parse_recipe(const std::string& text, const std::string& source) {
    toml::table tbl;
    try {
        tbl = toml::parse(text, source);
    } catch (const toml::parse_error& e) {
        throw Error("recipe " + source + ": " + std::string(e.description()));
    }
    static const std::set<std::string> known = {"cell", "inputs", "outputs", "function", "stages", "sleep", "chain", "standby", "layout"};
    for (auto&& [k, v] : tbl)
        if (!known.count(std::string(k.str())))
            throw Error("recipe " + source + ": unknown key " + std::string(k.str()));
    Recipe r;
    auto cell = tbl["cell"].value<std::string>();
    if (!cell || cell->empty()) throw Error("recipe " + source + ": no cell name");
    r.cell = *cell;
    r.inputs = name_list(tbl, "inputs", source);
    r.outputs = name_list(tbl, "outputs", source);

    auto only_keys = [&](const toml::table& t, const std::string& where, const std::set<std::string>& keys) {
        for (auto&& [k, v] : t)
            if (!keys.count(std::string(k.str())))
                throw Error("recipe " + source + ": unknown key " + where + "." + std::string(k.str()));
    };
    if (const toml::table* fn = tbl["function"].as_table())
        for (auto&& [k, v] : *fn) {
            auto e = v.value<std::string>();
            std::string out(k.str());
            if (!e || e->empty()) throw Error("recipe " + source + ": function of " + out + " is not an expression");
            if (std::find(r.outputs.begin(), r.outputs.end(), out) == r.outputs.end())
                throw Error("recipe " + source + ": function of " + out + ", which is not an output");
            r.function[out] = *e;
        }
    if (const toml::table* st = tbl["stages"].as_table()) {
        only_keys(*st, "stages", {"outputs"});
        r.stages = name_list(*st, "outputs", source);
    }
    if (const toml::table* sl = tbl["sleep"].as_table()) {
        only_keys(*sl, "sleep", {"place", "split", "w", "pfet_w", "driver", "driver_w", "driver_pfet_w"});
        if (auto place = (*sl)["place"].value<std::string>()) {
            if (*place != "rail" && *place != "output")
                throw Error("recipe " + source + ": sleep.place is \"" + *place + "\", not rail or output");
            r.sleep.place = *place;
        }
        if ((*sl)["split"] && !(*sl)["split"].is_boolean()) throw Error("recipe " + source + ": sleep.split is not true or false");
        if (auto split = (*sl)["split"].value<bool>()) r.sleep.split = *split;
        if ((*sl)["driver"]) {
            auto driver = (*sl)["driver"].value<std::string>();
            if (!driver || std::find(kDriverForms.begin(), kDriverForms.end(), *driver) == kDriverForms.end())
                throw Error("recipe " + source + ": sleep.driver is " + (driver ? "\"" + *driver + "\"" : "not a name") +
                            ", not always_on, inverter or two_switching");
            r.sleep.driver = *driver;
        }
        auto width = [&](const char* key) -> std::optional<double> {
            if (!(*sl)[key]) return std::nullopt;
            auto w = (*sl)[key].value<double>();
            if (!w || *w < kMinW_um - 1e-9) throw Error("recipe " + source + ": sleep." + key + " is not a W of at least 0.42 um");
            return w;
        };
        if (auto w = width("w")) r.sleep.w_um = *w;
        r.sleep.pfet_w_um = width("pfet_w");
        if (auto w = width("driver_w")) r.sleep.driver_w_um = *w;
        r.sleep.driver_pfet_w_um = width("driver_pfet_w");
    }
    if (const toml::table* ch = tbl["chain"].as_table())
        for (auto&& [k, v] : *ch) {
            std::string out(k.str());
            auto in = v.value<std::string>();
            if (!in || std::find(r.outputs.begin(), r.outputs.end(), out) == r.outputs.end() ||
                std::find(r.inputs.begin(), r.inputs.end(), *in) == r.inputs.end())
                throw Error("recipe " + source + ": chain " + out + " must map an output to an input");
            r.chain[out] = *in;
        }

    const toml::table* standby = tbl["standby"].as_table();
    if (!standby) throw Error("recipe " + source + ": no [standby] table");
    auto bits = (*standby)["vector"].value<std::string>();
    if (!bits) throw Error("recipe " + source + ": [standby] has no vector");
    if (bits->size() != r.inputs.size())
        throw Error("recipe " + source + ": vector \"" + *bits + "\" has " + std::to_string(bits->size()) +
                    " bits for " + std::to_string(r.inputs.size()) + " inputs");
    for (size_t i = 0; i < bits->size(); ++i) {
        char b = (*bits)[i];
        if (b != '0' && b != '1') throw Error("recipe " + source + ": vector \"" + *bits + "\" is not binary");
        r.vector[r.inputs[i]] = b - '0';
    }
    if (const toml::table* layout = tbl["layout"].as_table()) {
        for (auto&& [k, v] : *layout)
            if (std::string(k.str()) != "min_sites" && std::string(k.str()) != "seed")
                throw Error("recipe " + source + ": unknown key layout." + std::string(k.str()));
        if ((*layout).contains("min_sites")) {
            auto sites = (*layout)["min_sites"].value<int64_t>();
            if (!sites || *sites < 1 || *sites > 200)
                throw Error("recipe " + source + ": layout.min_sites is not a width in sites");
            r.min_sites = static_cast<int>(*sites);
        }
        if ((*layout).contains("seed")) {
            auto seed = (*layout)["seed"].value<int64_t>();
            if (!seed || *seed < 0 || *seed > 2147483647)
                throw Error("recipe " + source + ": layout.seed is not a seed of 0 to 2147483647");
            r.seed = static_cast<unsigned>(*seed);
        }
    }
    return r;
}

Recipe read_recipe(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw Error("recipe " + path + ": no such readable file");
    std::ostringstream s;
    s << f.rdbuf();
    return parse_recipe(s.str(), path);
}

const char* rest_name(Rest r) {
    switch (r) {
        case Rest::low: return "low";
        case Rest::high: return "high";
        case Rest::floating: return "floating";
    }
    return "?";
}

std::map<std::string, Rest> resting_values(const Subckt& cell, const Recipe& recipe) {
    // known levels: supplies, the vector, SLEEP
    std::map<std::string, int> level = {{"VPWR", 1}, {"VPB", 1}, {"VGND", 0}, {"VNB", 0}, {"SLEEP", 1}};
    for (auto& [in, v] : recipe.vector) {
        if (std::find(cell.ports.begin(), cell.ports.end(), in) == cell.ports.end())
            throw Error("resting values: input " + in + " of the recipe is not a port of " + cell.name);
        level[in] = v;
    }
    std::set<std::string> nets;
    for (const Device& d : cell.devices)
        for (const std::string* n : {&d.d, &d.g, &d.s}) nets.insert(*n);

    std::map<std::string, Rest> rest;
    for (size_t round = 0; round <= nets.size(); ++round) {
        // join nets through devices whose gate level is known and conducts
        std::map<std::string, std::string> parent;
        std::function<std::string(const std::string&)> find = [&](const std::string& n) -> std::string {
            auto it = parent.find(n);
            if (it == parent.end() || it->second == n) return n;
            return parent[n] = find(it->second);
        };
        for (const std::string& n : nets) parent[n] = n;
        for (const Device& d : cell.devices) {
            auto g = level.find(d.g);
            if (g == level.end()) continue;
            if ((d.nfet() && g->second == 1) || (!d.nfet() && g->second == 0)) parent[find(d.d)] = find(d.s);
        }
        std::map<std::string, std::set<int>> driven;
        for (const std::string& n : nets) {
            auto l = level.find(n);
            bool supply = n == "VPWR" || n == "VGND" || n == "VPB" || n == "VNB";
            if (supply && l != level.end()) driven[find(n)].insert(l->second);
        }
        rest.clear();
        bool changed = false;
        for (const std::string& n : nets) {
            const std::set<int>& by = driven[find(n)];
            if (by.size() == 2) throw Error("resting values: net " + n + " of " + cell.name + " joins VPWR and VGND at the standby vector");
            Rest r = by.empty() ? Rest::floating : (*by.begin() ? Rest::high : Rest::low);
            bool is_input = recipe.vector.count(n) || n == "SLEEP";
            if (is_input) r = level.at(n) ? Rest::high : Rest::low;
            rest[n] = r;
            if (!is_input && r != Rest::floating && !level.count(n)) {
                level[n] = r == Rest::high ? 1 : 0;
                changed = true;
            }
        }
        if (!changed) {
            for (const Device& d : cell.devices)
                if (!level.count(d.g))
                    throw Error("resting values: the gate net " + d.g + " of M" + d.name + " floats at the standby vector");
            return rest;
        }
    }
    throw Error("resting values: the nets of " + cell.name + " do not settle");
}

}  // namespace prstk
