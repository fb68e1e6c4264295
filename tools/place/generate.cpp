// prstk: the generator's run of generate.hpp.
#include "place/generate.hpp"

#include <algorithm>
#include <cstdlib>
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
    // a finger whose licon is remote has it in the other row's channel: leaving that licon out
    // would forbid the finger's place with every licon, tried or not
    for (auto& [key, h] : p.polycont) {
        const std::pair<int, int> other{1 - key.first, key.second};
        if (columns.count(key) || (columns.count(other) && p.remote.count(other)))
            cause.polycont.emplace_back(key.first, key.second, h);
    }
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
        if (budget.left() == 0)
            throw Error("place: z3 is undecided on " + cell.name + ": the run's rlimit " + std::to_string(opt.rlimit) +
                        " is used up before " + std::to_string(s) + " sites" + [&] {
                            std::string why;
                            for (const std::string& l : out.log) why += "\n  " + l;
                            return why;
                        }());
        // the rows: groups of the cell in their most even assignments first, then z3's own choice
        std::vector<std::map<int, int>> rows = row_assignments(cell, tech, opt.row_assignments);
        rows.push_back({});
        const unsigned long width_share = std::min(opt.width_rlimit, budget.left());
        unsigned long width_used = 0;
        for (size_t a = 0; a < rows.size(); ++a) {
            const bool free_rows = rows[a].empty();
            const std::string what = std::to_string(s) + " sites (" + std::to_string(cols) + " gate columns, " +
                                     (free_rows ? std::string("rows free") : "rows " + std::to_string(a + 1)) + ")";
            Budget share;
            // each try may take half of what the width has left, so a width that no try decides
            // leaves most of its share to the next widths
            // z3's own choice of rows, tried last, rarely decides what the even assignments
            // could not, so it takes at most an eighth of the width's share
            unsigned long left = width_share - width_used;
            share.limit = free_rows ? std::min(left / 2, width_share / 8) : left / 2;
            if (share.limit == 0) break;
            PlaceOptions po = opt.place;
            po.device_row = rows[a];
            Placer placer(cell, tech, po, cols, share);
            int refused = 0;
            bool routed = false;
            while (true) {
                std::optional<Placement> p;
                try {
                    p = placer.solve();
                } catch (const Undecided&) {
                    log.push_back(what + ": undecided within " + std::to_string(share.limit) +
                                  (refused ? " after " + std::to_string(refused) + " refusals" : ""));
                    break;
                }
                if (!p) {
                    log.push_back(what + ": " + (refused ? "no placement left after " + std::to_string(refused) + " refusals"
                                                         : "no placement"));
                    break;
                }
                ++out.offered;
                if (!opt.route) {
                    out.placement = *p;
                    log.push_back(what + ": placed, not routed");
                    routed = true;
                    break;
                }
                try {
                    out.layout = draw_cell(cell, tech, *p);
                    out.placement = *p;
                    log.push_back(what + ": routed");
                    routed = true;
                    break;
                } catch (const RouteError& e) {
                    if (std::getenv("PRSTK_PLACE_DEBUG")) {
                        for (const PlacedFinger& f : p->fingers)
                            *opt.progress << "  M" << cell.devices[f.device].name << "." << f.index << " row " << f.row
                                          << " col " << f.col << " " << f.left() << " |" << f.g << "| " << f.right() << "\n";
                        for (auto& [net, k] : p->li_cross) *opt.progress << "  li crossing " << net << " at slot " << k << "\n";
                        for (auto& [net, c] : p->poly_cross) *opt.progress << "  poly crossing " << net << " at column " << c << "\n";
                        for (auto& rc : p->remote) *opt.progress << "  remote licon row " << rc.first << " column " << rc.second << "\n";
                    }
                    ++refused;
                    log.push_back(what + ": refused: " + e.what());
                    placer.forbid(cause_of(*p, e));
                    if (refused >= opt.refusals_per_width) {
                        log.push_back(what + ": " + std::to_string(refused) + " refusals");
                        break;
                    }
                }
            }
            // z3's counts of this try (its memory figures are no counts, and are left out)
            for (auto& [k, v] : placer.stats())
                if (k.find("memory") == std::string::npos && k.find("allocs") == std::string::npos && k != "rlimit count")
                    out.stats[k] += v;
            width_used += share.used;
            budget.used += share.used;
            if (routed) {
                out.rlimit_used = budget.used;
                return out;
            }
        }
    }
    std::string why;
    for (const std::string& l : out.log) why += "\n  " + l;
    throw Error("place: no placement of " + cell.name + " routes within " + std::to_string(opt.max_sites) + " sites:" + why);
}

}  // namespace prstk
