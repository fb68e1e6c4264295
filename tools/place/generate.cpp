// prstk: the generator's run of generate.hpp.
#include "place/generate.hpp"

#include <algorithm>
#include <set>

#include "common/error.hpp"

namespace prstk {

Cause cause_of(const Placement& p, const RouteError& e) {
    Cause cause;
    cause.why = e.what();
    std::set<std::string> nets(e.nets.begin(), e.nets.end());
    // the columns each named net reaches in each row
    std::map<int, std::pair<int, int>> span;
    for (const PlacedFinger& f : p.fingers) {
        bool touches = nets.count(f.d) || nets.count(f.g) || nets.count(f.s);
        if (e.row >= 0 && f.row == e.row && nets.empty()) touches = true;
        if (!touches) continue;
        auto it = span.find(f.row);
        if (it == span.end()) span[f.row] = {f.col, f.col};
        else it->second = {std::min(it->second.first, f.col), std::max(it->second.second, f.col)};
    }
    if (span.empty())
        for (const PlacedFinger& f : p.fingers) span[f.row] = {0, p.cols - 1};
    std::set<std::pair<int, int>> columns;
    for (const PlacedFinger& f : p.fingers) {
        auto it = span.find(f.row);
        if (it == span.end() || f.col < it->second.first - 1 || f.col > it->second.second + 1) continue;
        cause.fingers.push_back({f.device, f.index, f.row, f.col, f.flip});
        columns.insert({f.row, f.col});
    }
    for (auto& [key, h] : p.polycont)
        if (columns.count(key)) cause.polycont.emplace_back(key.first, key.second, h);
    return cause;
}

Generated generate(const Subckt& cell, const Tech& tech, const GenerateOptions& opt) {
    Generated out;
    struct Log {
        Generated& out;
        const GenerateOptions& opt;
        const std::string& name;
        void push_back(const std::string& line) {
            out.log.push_back(line);
            if (opt.progress) *opt.progress << "prstk-place: " << name << ": " << line << std::endl;
        }
    } log{out, opt, cell.name};
    out.bound = least_sites(cell, tech);
    Budget budget;
    budget.limit = opt.rlimit;
    log.push_back("counted bound: " + std::to_string(out.bound.sites) + " sites (" + out.bound.count + ")");
    int last_cols = 0;
    for (int s = std::max(out.bound.sites, opt.min_sites); s <= opt.max_sites; ++s) {
        int cols = columns_for_sites(tech, s);
        if (cols == last_cols) continue;
        last_cols = cols;
        Placer placer(cell, tech, opt.place, cols, budget);
        int refused = 0;
        while (true) {
            std::optional<Placement> p = placer.solve();
            for (auto& [k, v] : placer.stats()) out.stats[k] = v;
            if (!p) {
                log.push_back(std::to_string(s) + " sites (" + std::to_string(cols) + " gate columns): " +
                                  (refused ? "no placement left after " + std::to_string(refused) + " refusals"
                                           : "no placement"));
                break;
            }
            ++out.offered;
            try {
                out.layout = draw_cell(cell, tech, *p);
                out.placement = *p;
                out.rlimit_used = budget.used;
                log.push_back(std::to_string(s) + " sites (" + std::to_string(cols) + " gate columns): routed");
                return out;
            } catch (const RouteError& e) {
                ++refused;
                log.push_back(std::to_string(s) + " sites: refused: " + e.what());
                placer.forbid(cause_of(*p, e));
                if (refused >= opt.refusals_per_width) {
                    log.push_back(std::to_string(s) + " sites: " + std::to_string(refused) + " refusals, a wider cell next");
                    break;
                }
            }
        }
    }
    std::string why;
    for (const std::string& l : out.log) why += "\n  " + l;
    throw Error("place: no placement of " + cell.name + " routes within " + std::to_string(opt.max_sites) + " sites:" + why);
}

}  // namespace prstk
