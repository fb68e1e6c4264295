// prstk-char: the levels of a cell's nets from its switches
#include "char/switches.hpp"

#include "common/error.hpp"

#include <algorithm>
#include <set>
#include <utility>
#include <vector>

namespace prstk {
namespace {

const std::map<std::string, int> kRails = {{"VPWR", 1}, {"VPB", 1}, {"VGND", 0}, {"VNB", 0}};

// nets joined through devices
class Groups {
public:
    explicit Groups(const std::set<std::string>& nets) {
        for (const std::string& n : nets) parent_[n] = n;
    }
    std::string find(const std::string& n) {
        std::string& p = parent_.at(n);
        if (p != n) p = find(p);
        return p;
    }
    void join(const std::string& a, const std::string& b) { parent_[find(a)] = find(b); }

private:
    std::map<std::string, std::string> parent_;
};

}  // namespace

std::map<std::string, int> switch_levels(const Subckt& cell, const State& held) {
    std::set<std::string> nets;
    for (const Device& d : cell.devices)
        for (const std::string* n : {&d.d, &d.g, &d.s}) nets.insert(*n);
    for (const auto& [rail, level] : kRails) nets.insert(rail);

    std::map<std::string, int> level;
    for (const std::string& n : nets) level[n] = kFloats;
    for (const auto& [rail, value] : kRails) level[rail] = value;
    for (const auto& [pin, value] : held) {
        if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end())
            throw Error("switch levels: " + pin + " is no port of " + cell.name);
        if (kRails.count(pin)) throw Error("switch levels: " + pin + " is a rail, held by its name");
        level[pin] = value ? 1 : 0;
    }
    auto fixed = [&](const std::string& n) { return kRails.count(n) > 0 || held.count(n) > 0; };

    // Rails and held ports drive the nets that devices join to them, and join no two nets
    // through themselves. Levels only ever settle from floating, so the rounds end within one a net.
    for (std::size_t round = 0; round <= nets.size(); ++round) {
        Groups certain(nets), possible(nets);
        std::vector<std::pair<const Device*, bool>> to_source;  // a device from a source to a net, and whether it surely conducts
        for (const Device& d : cell.devices) {
            const int g = level.at(d.g);
            const int on = d.nfet() ? 1 : 0;
            if (g != on && g != kFloats) continue;
            if (fixed(d.d) || fixed(d.s)) {
                to_source.emplace_back(&d, g == on);
                continue;
            }
            if (g == on) certain.join(d.d, d.s);
            possible.join(d.d, d.s);
        }
        std::map<std::string, std::set<int>> surely, maybe;  // by group: the levels of the sources it reaches
        for (const auto& [d, sure] : to_source) {
            if (fixed(d->d) && fixed(d->s)) continue;
            const std::string& source = fixed(d->d) ? d->d : d->s;
            const std::string& net = fixed(d->d) ? d->s : d->d;
            if (sure) surely[certain.find(net)].insert(level.at(source));
            maybe[possible.find(net)].insert(level.at(source));
        }
        bool changed = false;
        for (const std::string& n : nets) {
            if (fixed(n)) continue;
            const std::set<int>& sure = surely[certain.find(n)];
            const std::set<int>& may = maybe[possible.find(n)];
            if (sure.size() == 2) throw Error("switch levels: net " + n + " of " + cell.name + " is joined to 1 and to 0");
            const int now = sure.size() == 1 && may.size() == 1 ? *sure.begin() : kFloats;
            if (now != level[n]) {
                level[n] = now;
                changed = true;
            }
        }
        if (!changed) return level;
    }
    throw Error("switch levels: the nets of " + cell.name + " do not settle");
}

}  // namespace prstk
