// prstk: the rule file reader
#include "place/tech.hpp"

#include <toml++/toml.hpp>

#include "common/error.hpp"

namespace prstk {

long Tech::r(const std::string& name) const {
    auto it = rule.find(name);
    if (it == rule.end()) throw Error("tech: rule " + name + " is not in the rule file");
    return it->second;
}

long Tech::t(const std::string& name) const {
    auto it = tmpl.find(name);
    if (it == tmpl.end()) throw Error("tech: template number " + name + " is not in the rule file");
    return it->second;
}

double Tech::junction(const std::string& name) const {
    auto it = coef.find(name);
    if (it == coef.end()) throw Error("tech: junction coefficient " + name + " is not in the rule file");
    return it->second;
}

Tech load_tech(const std::string& path) {
    toml::table tbl;
    try {
        tbl = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw Error("tech: cannot read " + path + ": " + std::string(e.description()));
    }
    Tech tech;
    auto* rules = tbl["rule"].as_table();
    auto* tmpl = tbl["template"].as_table();
    if (!rules || !tmpl) throw Error("tech: " + path + " lacks a [rule] or a [template] table");
    for (auto&& [k, v] : *rules) {
        auto* t = v.as_table();
        if (!t) throw Error("tech: rule " + std::string(k.str()) + " is not a table");
        auto nm = (*t)["nm"].value<int64_t>();
        auto nm2 = (*t)["nm2"].value<int64_t>();
        if (!nm && !nm2) throw Error("tech: rule " + std::string(k.str()) + " has no nm or nm2 number");
        tech.rule[std::string(k.str())] = nm ? *nm : *nm2;
    }
    for (auto&& [k, v] : *tmpl) {
        auto n = v.value<int64_t>();
        if (!n) throw Error("tech: template " + std::string(k.str()) + " is not an integer");
        tech.tmpl[std::string(k.str())] = *n;
    }
    auto* junction = tbl["junction"].as_table();
    if (!junction) throw Error("tech: " + path + " lacks a [junction] table");
    for (auto&& [k, v] : *junction) {
        auto d = v.value<double>();
        if (!d || *d < 0) throw Error("tech: junction coefficient " + std::string(k.str()) + " is not a number of at least 0");
        tech.coef[std::string(k.str())] = *d;
    }
    for (const char* need : {"n_area_pA_um2", "n_edge_pA_um", "p_area_pA_um2", "p_edge_pA_um"})
        if (!tech.coef.count(need)) throw Error("tech: " + path + " lacks the junction coefficient " + need);
    return tech;
}

}  // namespace prstk
