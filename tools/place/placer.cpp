// prstk: the z3 model of placer.hpp.
#include "place/placer.hpp"

#include <z3++.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <set>

#include "common/error.hpp"

namespace prstk {

bool is_supply(const std::string& net) {
    return net == "VGND" || net == "VPWR" || net == "VNB" || net == "VPB";
}

namespace {

// one diffusion end: licon.5a, licon and licon.11 to the gate, at least poly.7
long end_nm(const Tech& t) { return std::max(t.r("poly.7"), t.r("licon.5a") + t.r("licon.1") + t.r("licon.11")); }

}  // namespace

bool matches(const Cause& cause, const Placement& p) {
    for (const Cause::At& a : cause.fingers) {
        bool found = false;
        for (const PlacedFinger& f : p.fingers)
            found |= f.device == a.device && f.index == a.index && f.row == a.row && f.col == a.col && f.flip == a.flip;
        if (!found) return false;
    }
    for (auto& [r, c, h] : cause.polycont) {
        auto it = p.polycont.find({r, c});
        if (it == p.polycont.end() || it->second != h) return false;
    }
    return !cause.fingers.empty() || !cause.polycont.empty();
}

long least_width_nm(const Tech& t, int cols) {
    // half of difftap.3 from each side, two diffusion ends, gates at the gate pitch
    return t.r("difftap.3") + 2 * end_nm(t) + cols * t.r("poly.1a") +
           std::max(0, cols - 1) * (t.t("gate_pitch_nm") - t.r("poly.1a"));
}

int columns_for_sites(const Tech& t, int sites) {
    long w = static_cast<long>(sites) * t.t("site_nm");
    if (w < least_width_nm(t, 1)) return 0;
    return static_cast<int>((w - least_width_nm(t, 1)) / t.t("gate_pitch_nm")) + 1;
}

bool counts_for_junction(Rest r, bool nfet) {
    if (r == Rest::floating) return true;
    return nfet ? r == Rest::high : r == Rest::low;
}

long region_junction_fA(const Tech& t, bool nfet, long w_nm, bool inner) {
    // x extent between the gate edge and the region's far side; an inner region is shared by
    // two gates, so each counts half of it
    double x_um = (inner ? t.t("gate_pitch_nm") - t.r("poly.1a") : end_nm(t)) / 1000.0;
    double w_um = w_nm / 1000.0;
    double side_um = inner ? 2 * x_um : 2 * x_um + w_um;
    double area_um2 = x_um * w_um;
    double pA = nfet ? t.junction("n_area_pA_um2") * area_um2 + t.junction("n_edge_pA_um") * side_um
                     : t.junction("p_area_pA_um2") * area_um2 + t.junction("p_edge_pA_um") * side_um;
    return std::lround(pA * 1000.0);
}

namespace {

int pad_to_pad(const Tech& t) {
    long pad = t.r("licon.1") + 2 * t.r("licon.8");
    long half = t.t("gate_pitch_nm") / 2;
    return static_cast<int>((pad + t.r("poly.2") + half - 1) / half);
}
int pad_to_line(const Tech& t) {
    long need = (t.r("licon.1") + 2 * t.r("licon.8")) / 2 + t.r("poly.2") + t.r("poly.1a") / 2;
    long half = t.t("gate_pitch_nm") / 2;
    return static_cast<int>((need + half - 1) / half);
}

long round5(double nm) { return static_cast<long>(std::lround(nm / 5.0)) * 5; }  // Magic's 5 nm grid

struct FoldOption {
    int count;
    long w_nm;
};

long max_nfet_w(const Tech& t) { return t.t("nwell_from_vgnd_nm") - t.r("difftap.9") - t.t("ndiff_from_rail_nm"); }
long max_pfet_w(const Tech& t) {
    return t.t("row_nm") - t.t("pdiff_from_rail_nm") - (t.t("nwell_from_vgnd_nm") + t.r("difftap.8"));
}

std::vector<FoldOption> fold_options(const Device& d, const Tech& t) {
    long W = round5(d.w_um * 1000);
    long wmax = d.nfet() ? max_nfet_w(t) : max_pfet_w(t);
    long wmin = std::lround(kMinW_um * 1000);
    int fmin = static_cast<int>((W + wmax - 1) / wmax);
    std::vector<FoldOption> v;
    for (int k = fmin; k <= fmin + 1; ++k) {
        long w = round5(static_cast<double>(W) / k);
        if (w < wmin) break;
        // fingers on the 5 nm grid that do not add up to W would change the device (2000 nm
        // in three fingers of 665 nm is 1995 nm), so that count is not offered
        if (w * k != W) continue;
        v.push_back({k, w});
    }
    if (v.empty())
        throw Error("place: device M" + d.name + " of W " + std::to_string(W) +
                    " nm cannot be folded into fingers of at least 420 nm that fit the row and add up to it on the 5 nm grid");
    return v;
}

}  // namespace

std::vector<std::vector<int>> diffusion_groups(const Subckt& cell) {
    std::vector<int> parent(cell.devices.size());
    for (size_t i = 0; i < parent.size(); ++i) parent[i] = static_cast<int>(i);
    std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
    std::map<std::string, int> first;
    for (size_t i = 0; i < cell.devices.size(); ++i)
        for (const std::string* n : {&cell.devices[i].d, &cell.devices[i].s}) {
            if (is_supply(*n)) continue;
            auto it = first.find(*n);
            if (it == first.end()) first[*n] = static_cast<int>(i);
            else parent[find(static_cast<int>(i))] = find(it->second);
        }
    std::map<int, std::vector<int>> by_root;
    for (size_t i = 0; i < cell.devices.size(); ++i) by_root[find(static_cast<int>(i))].push_back(static_cast<int>(i));
    std::vector<std::vector<int>> groups;
    for (auto& [root, v] : by_root) groups.push_back(v);
    std::sort(groups.begin(), groups.end(), [](auto& a, auto& b) { return a.front() < b.front(); });
    return groups;
}

std::vector<std::map<int, int>> row_assignments(const Subckt& cell, const Tech& tech, size_t limit) {
    std::vector<std::vector<int>> groups = diffusion_groups(cell);
    std::vector<int> load;
    for (auto& g : groups) {
        int n = 0, p = 0;
        for (int d : g) (cell.devices[d].nfet() ? n : p) += fold_options(cell.devices[d], tech).front().count;
        load.push_back(std::max(n, p));
    }
    const size_t k = groups.size();
    if (k > 16) throw Error("place: " + cell.name + " has " + std::to_string(k) + " diffusion groups, over the 16 the row search takes");
    std::vector<std::pair<std::pair<int, unsigned>, unsigned>> order;  // ((imbalance, mask), mask)
    for (unsigned mask = 0; mask < (1u << k); ++mask) {
        if (mask & 1u) continue;  // group 0 in row 0
        int row_load[2] = {0, 0};
        for (size_t g = 0; g < k; ++g) row_load[(mask >> g) & 1u] += load[g];
        order.push_back({{std::max(row_load[0], row_load[1]), mask}, mask});
    }
    std::sort(order.begin(), order.end());
    std::vector<std::map<int, int>> out;
    for (auto& [key, mask] : order) {
        if (out.size() >= limit) break;
        std::map<int, int> rows;
        for (size_t g = 0; g < k; ++g)
            for (int d : groups[g]) rows[d] = static_cast<int>((mask >> g) & 1u);
        out.push_back(rows);
    }
    return out;
}

WidthBound least_sites(const Subckt& cell, const Tech& t) {
    // fingers of each polarity at their least fold, and gate columns: an nfet and a pfet
    // share a column only with one gate net
    int n = 0, p = 0;
    std::map<std::string, std::pair<int, int>> by_gate;
    for (const Device& d : cell.devices) {
        int k = fold_options(d, t).front().count;
        (d.nfet() ? n : p) += k;
        (d.nfet() ? by_gate[d.g].first : by_gate[d.g].second) += k;
    }
    int shared = 0;
    for (auto& [g, np] : by_gate) shared += std::min(np.first, np.second);
    int columns_needed = n + p - shared;
    int pads_per_row_at = 0;
    WidthBound best;
    for (int s = 1; s < 200; ++s) {
        int C = columns_for_sites(t, s);
        if (C == 0) continue;
        if (2 * C < n) { best = {s + 1, "nfet fingers (" + std::to_string(n) + ") over two rows"}; continue; }
        if (2 * C < p) { best = {s + 1, "pfet fingers (" + std::to_string(p) + ") over two rows"}; continue; }
        // poly licons of one row keep pad_to_pad half columns apart, within half columns 0 .. 2C
        pads_per_row_at = (2 * C) / pad_to_pad(t) + 1;
        if (2 * std::min(C, pads_per_row_at) < columns_needed) {
            best = {s + 1, "gate columns (" + std::to_string(columns_needed) + ") against poly licons that fit two rows"};
            continue;
        }
        if (best.sites == 0) best = {s, "one gate column"};
        best.sites = s;
        return best;
    }
    throw Error("place: no width under 200 sites holds " + cell.name);
}

struct Placer::Impl {
    const Subckt& cell;
    const Tech& tech;
    PlaceOptions opt;
    Budget& budget;
    const int C;
    z3::context ctx;
    z3::optimize o;
    std::vector<Finger> fingers;
    std::vector<std::vector<FoldOption>> folds;
    std::vector<z3::expr> fold;                 // per device: finger count
    std::vector<z3::expr> active, flip;         // per finger
    std::vector<std::vector<z3::expr>> x;       // per finger: [row * C + col]
    std::vector<z3::expr> wexpr;                // per finger: width in nm
    std::map<std::tuple<int, int, int>, z3::expr> occ;    // (row, nfet?, col)
    std::vector<std::string> nets_of[2];                  // diffusion nets by polarity (0 p, 1 n)
    std::map<std::tuple<int, int, int, std::string>, z3::expr> slot;  // (row, nfet?, slot, net)
    std::map<std::tuple<int, int, int>, z3::expr> pad;    // (row, col, 0..2): poly licon at half column 2col+t
    std::map<std::pair<int, int>, z3::expr> gate;         // (row, col): a gate stands there
    std::map<std::pair<int, int>, z3::expr> remote;       // (row, col): its licon is in the other row
    std::map<std::pair<int, int>, z3::expr> line;         // (row, col): a poly line in that row's channel
    std::map<std::pair<std::string, int>, z3::expr> li_cross, poly_cross;  // (net, slot or column)
    // objectives in their order: each a sum of weighted booleans
    struct Objective {
        std::string name;
        std::vector<z3::expr> terms;
        std::vector<int> weights;
    };
    std::vector<Objective> objectives;
    std::map<std::string, double> stats;

    Impl(const Subckt& c, const Tech& t, const PlaceOptions& p, int cols, Budget& b)
        : cell(c), tech(t), opt(p), budget(b), C(cols), ctx(), o(ctx) {
        if (C < 1) throw Error("place: a cell needs at least one gate column");
        build();
    }

    z3::expr F() { return ctx.bool_val(false); }
    z3::expr any(const std::vector<z3::expr>& v) {
        if (v.empty()) return F();
        z3::expr_vector ev(ctx);
        for (auto& e : v) ev.push_back(e);
        return z3::mk_or(ev);
    }
    // a pseudo-Boolean bound, which z3's SAT core takes far faster than a sum of integers
    z3::expr at_most_k(const std::vector<z3::expr>& bools, int k) {
        z3::expr_vector ev(ctx);
        for (auto& e : bools) ev.push_back(e);
        return z3::atmost(ev, static_cast<unsigned>(k));
    }
    z3::expr occ_at(int r, bool n, int c) {
        if (c < 0 || c >= C) return F();
        return occ.at({r, n ? 1 : 0, c});
    }
    z3::expr slot_at(int r, bool n, int k, const std::string& net) {
        auto it = slot.find({r, n ? 1 : 0, k, net});
        if (it == slot.end()) return F();
        return it->second;
    }

    void build() {
        const long chan_max = tech.t("row_nm") - tech.t("pdiff_from_rail_nm") - tech.t("ndiff_from_rail_nm") -
                              (tech.r("licon.14") + tech.r("licon.9+psdm.5a") + tech.r("licon.1"));
        if (cell.devices.empty()) throw Error("place: cell " + cell.name + " has no devices");

        // folding options and fingers
        for (size_t di = 0; di < cell.devices.size(); ++di) {
            const Device& d = cell.devices[di];
            folds.push_back(fold_options(d, tech));
            const auto& f = folds.back();
            z3::expr fv = ctx.int_const(("fold_" + d.name).c_str());
            o.add(fv >= f.front().count && fv <= f.back().count);
            fold.push_back(fv);
            for (int k = 0; k < f.back().count; ++k) {
                Finger fg;
                fg.device = static_cast<int>(di);
                fg.index = k;
                fg.d = d.d;
                fg.g = d.g;
                fg.s = d.s;
                fg.nfet = d.nfet();
                fingers.push_back(fg);
                std::string tag = d.name + "_" + std::to_string(k);
                active.push_back(fv > k);
                flip.push_back(ctx.bool_const(("flip_" + tag).c_str()));
                std::vector<z3::expr> xs;
                for (int r = 0; r < 2; ++r)
                    for (int c = 0; c < C; ++c)
                        xs.push_back(ctx.bool_const(("x_" + tag + "_" + std::to_string(r) + "_" + std::to_string(c)).c_str()));
                x.push_back(xs);
                z3::expr w = ctx.int_val(static_cast<int64_t>(f.back().w_nm));
                for (int oi = static_cast<int>(f.size()) - 2; oi >= 0; --oi)
                    w = z3::ite(fv == f[oi].count, ctx.int_val(static_cast<int64_t>(f[oi].w_nm)), w);
                wexpr.push_back(w);
            }
        }
        const size_t N = fingers.size();
        auto X = [&](size_t i, int r, int c) -> z3::expr { return x[i][r * C + c]; };
        auto fixed_w = [&](size_t i) { return folds[fingers[i].device].size() == 1; };
        auto w_of = [&](size_t i) { return folds[fingers[i].device].front().w_nm; };

        // each active finger at exactly one place
        for (size_t i = 0; i < N; ++i) {
            z3::expr_vector places(ctx);
            for (auto& e : x[i]) places.push_back(e);
            o.add(z3::implies(active[i], z3::atmost(places, 1) && z3::mk_or(places)));
            o.add(z3::implies(!active[i], !z3::mk_or(places) && !flip[i]));
        }
        // fingers of one device fill its lowest finger numbers first, in place order (symmetry)
        for (size_t i = 0; i + 1 < N; ++i)
            if (fingers[i].device == fingers[i + 1].device)
                for (int a = 0; a < 2 * C; ++a)
                    for (int b = 0; b <= a; ++b) o.add(!(x[i][a] && x[i + 1][b]));

        // symmetry: the rows are mirror images of each other, a cell mirrored left to right is
        // the same cell, and empty columns on the left only move it; so device 0's first finger
        // stands in row 0 in the left half, and column 0 holds a finger
        if (opt.device_row.empty()) {
            std::vector<z3::expr> left_half;
            for (int c = 0; c <= (C - 1) / 2; ++c) left_half.push_back(X(0, 0, c));
            o.add(any(left_half));
        } else {
            std::vector<z3::expr> left_half;
            for (int r = 0; r < 2; ++r)
                for (int c = 0; c <= (C - 1) / 2; ++c) left_half.push_back(X(0, r, c));
            o.add(any(left_half));
        }
        // rows given by the caller
        for (size_t i = 0; i < N; ++i) {
            auto it = opt.device_row.find(fingers[i].device);
            if (it == opt.device_row.end()) continue;
            for (int c = 0; c < C; ++c) o.add(!X(i, 1 - it->second, c));
        }
        // occupancy, one finger of a polarity a place
        for (int r = 0; r < 2; ++r)
            for (int n = 0; n < 2; ++n)
                for (int c = 0; c < C; ++c) {
                    z3::expr_vector here(ctx);
                    for (size_t i = 0; i < N; ++i)
                        if (fingers[i].nfet == (n == 1)) here.push_back(X(i, r, c));
                    z3::expr v = ctx.bool_const(("occ_" + std::to_string(r) + std::to_string(n) + "_" + std::to_string(c)).c_str());
                    if (here.empty()) {
                        o.add(!v);
                    } else {
                        o.add(v == z3::mk_or(here));
                        o.add(z3::atmost(here, 1));
                    }
                    occ.emplace(std::make_tuple(r, n, c), v);
                }

        {
            std::vector<z3::expr> first;
            for (int r = 0; r < 2; ++r)
                for (int n = 0; n < 2; ++n) first.push_back(occ_at(r, n, 0));
            o.add(any(first));
        }

        // slot nets: each slot holds at most one diffusion net
        for (int n = 0; n < 2; ++n) {
            std::set<std::string> s;
            for (const Finger& f : fingers)
                if (f.nfet == (n == 1)) {
                    s.insert(f.d);
                    s.insert(f.s);
                }
            nets_of[n].assign(s.begin(), s.end());
        }
        for (int r = 0; r < 2; ++r)
            for (int n = 0; n < 2; ++n)
                for (int k = 0; k <= C; ++k) {
                    z3::expr_vector here(ctx);
                    for (const std::string& net : nets_of[n]) {
                        z3::expr v = ctx.bool_const(("slot_" + std::to_string(r) + std::to_string(n) + "_" +
                                                     std::to_string(k) + "_" + net).c_str());
                        slot.emplace(std::make_tuple(r, n, k, net), v);
                        here.push_back(v);
                    }
                    if (!here.empty()) {
                        o.add(z3::atmost(here, 1));
                        // a slot holds diffusion only beside an occupied column
                        o.add(z3::implies(z3::mk_or(here), occ_at(r, n, k - 1) || occ_at(r, n, k)));
                    }
                }
        // a finger puts its source and drain nets in the slots on its sides
        for (size_t i = 0; i < N; ++i) {
            const Finger& f = fingers[i];
            for (int r = 0; r < 2; ++r)
                for (int c = 0; c < C; ++c) {
                    z3::expr here = X(i, r, c);
                    o.add(z3::implies(here && !flip[i], slot_at(r, f.nfet, c, f.s) && slot_at(r, f.nfet, c + 1, f.d)));
                    o.add(z3::implies(here && flip[i], slot_at(r, f.nfet, c, f.d) && slot_at(r, f.nfet, c + 1, f.s)));
                }
        }
        // one empty column inside a strip is a spacer: one net on both sides, not one that rests
        // reverse-biased (the free column would add to its junction)
        for (int r = 0; r < 2; ++r)
            for (int n = 0; n < 2; ++n)
                for (int c = 1; c + 1 < C; ++c) {
                    z3::expr gap = !occ_at(r, n, c) && occ_at(r, n, c - 1) && occ_at(r, n, c + 1);
                    z3::expr_vector same(ctx);
                    for (const std::string& net : nets_of[n]) {
                        bool reverse = !opt.rest.empty() && !is_supply(net) && opt.rest.count(net) &&
                                       counts_for_junction(opt.rest.at(net), n == 1);
                        if (!reverse) same.push_back(slot_at(r, n, c, net) && slot_at(r, n, c + 1, net));
                    }
                    o.add(z3::implies(gap, same.empty() ? F() : z3::mk_or(same)));
                }

        // shared diffusion has one width
        for (size_t i = 0; i < N; ++i)
            for (size_t j = 0; j < N; ++j) {
                if (i == j || fingers[i].nfet != fingers[j].nfet) continue;
                bool both_fixed = fixed_w(i) && fixed_w(j);
                if (both_fixed && w_of(i) == w_of(j)) continue;
                for (int r = 0; r < 2; ++r)
                    for (int c = 0; c + 1 < C; ++c) {
                        z3::expr nb = X(i, r, c) && X(j, r, c + 1);
                        z3::expr sp = c + 2 < C ? X(i, r, c) && !occ_at(r, fingers[i].nfet, c + 1) && X(j, r, c + 2) : F();
                        if (both_fixed) {
                            o.add(!nb);
                            o.add(!sp);
                        } else {
                            o.add(z3::implies(nb || sp, wexpr[i] == wexpr[j]));
                        }
                    }
            }

        // an nfet and a pfet in one column and row share the gate net; the channel holds a licon
        for (size_t i = 0; i < N; ++i)
            for (size_t j = 0; j < N; ++j) {
                if (!fingers[i].nfet || fingers[j].nfet) continue;
                for (int r = 0; r < 2; ++r) {
                    if (fingers[i].g != fingers[j].g)
                        for (int c = 0; c < C; ++c) o.add(!(X(i, r, c) && X(j, r, c)));
                    bool wide = fixed_w(i) && fixed_w(j) && w_of(i) + w_of(j) > chan_max;
                    z3::expr_vector in_i(ctx), in_j(ctx);
                    for (int c = 0; c < C; ++c) {
                        in_i.push_back(X(i, r, c));
                        in_j.push_back(X(j, r, c));
                    }
                    if (wide) o.add(!(z3::mk_or(in_i) && z3::mk_or(in_j)));
                    else if (!(fixed_w(i) && fixed_w(j)))
                        o.add(z3::implies(z3::mk_or(in_i) && z3::mk_or(in_j),
                                          wexpr[i] + wexpr[j] <= ctx.int_val(static_cast<int64_t>(chan_max))));
                }
            }

        // poly licons: one a gate column, at half column 2c, 2c+1 or 2c+2 of its row's channel,
        // or of the other row's channel (remote), reached by the gate's poly line running on
        // through the pfet strips. A remote line passes a pfet strip only through a finger of its
        // own gate or where no pfet diffusion comes within a column, and the other row has no
        // finger in that column.
        const int pp = pad_to_pad(tech), pl = pad_to_line(tech);
        for (int r = 0; r < 2; ++r)
            for (int c = 0; c < C; ++c) {
                gate.emplace(std::make_pair(r, c), occ_at(r, true, c) || occ_at(r, false, c));
                remote.emplace(std::make_pair(r, c),
                               ctx.bool_const(("remote_" + std::to_string(r) + "_" + std::to_string(c)).c_str()));
                for (int t = 0; t < 3; ++t)
                    pad.emplace(std::make_tuple(r, c, t),
                                ctx.bool_const(("pad_" + std::to_string(r) + "_" + std::to_string(c) + "_" + std::to_string(t)).c_str()));
            }
        auto p_near = [&](int r, int c) { return occ_at(r, false, c - 1) || occ_at(r, false, c) || occ_at(r, false, c + 1); };
        for (int r = 0; r < 2; ++r)
            for (int c = 0; c < C; ++c) {
                const z3::expr& rem = remote.at({r, c});
                const int q = 1 - r;
                o.add(z3::implies(rem, gate.at({r, c}) && !gate.at({q, c}) && !p_near(q, c)));
                // the line leaves its own row through a pfet of its gate or through no pfet
                std::vector<z3::expr> line_ok;
                for (size_t i = 0; i < N; ++i)
                    if (!fingers[i].nfet) line_ok.push_back(X(i, r, c));  // a pfet here shares the column's gate
                o.add(z3::implies(rem, any(line_ok) || !p_near(r, c)));
                // physical licons in row r's channel at column c
                z3::expr_vector ts(ctx);
                for (int t = 0; t < 3; ++t) ts.push_back(pad.at({r, c, t}));
                z3::expr wanted = (gate.at({r, c}) && !rem) || (gate.at({q, c}) && remote.at({q, c}));
                o.add(z3::implies(wanted, z3::atmost(ts, 1) && z3::mk_or(ts)));
                o.add(z3::implies(!wanted, !z3::mk_or(ts)));
                // a poly line stands in row r's channel at column c
                line.emplace(std::make_pair(r, c), gate.at({r, c}) || (gate.at({q, c}) && remote.at({q, c})));
            }
        for (int r = 0; r < 2; ++r)
            for (int c = 0; c < C; ++c)
                for (int t = 0; t < 3; ++t) {
                    int h = 2 * c + t;
                    for (int c2 = 0; c2 < C; ++c2) {
                        if (c2 == c) continue;
                        // from another gate line
                        if (std::abs(h - (2 * c2 + 1)) < pl) o.add(!(pad.at({r, c, t}) && line.at({r, c2})));
                        // from another licon's pad
                        if (c2 > c)
                            for (int t2 = 0; t2 < 3; ++t2)
                                if (std::abs(2 * c2 + t2 - h) < pp) o.add(!(pad.at({r, c, t}) && pad.at({r, c2, t2})));
                    }
                }

        // contact columns where a licon bars li1 from crossing the channel
        std::vector<z3::expr> blocked;
        std::map<std::pair<int, int>, z3::expr> barred;  // (row, slot)
        for (int r = 0; r < 2; ++r)
            for (int k = 0; k <= C; ++k) {
                std::vector<z3::expr> near;
                for (int c = 0; c < C; ++c)
                    for (int t = 0; t < 3; ++t)
                        if (std::abs(2 * c + t - 2 * k) <= 1) near.push_back(pad.at({r, c, t}));
                barred.emplace(std::make_pair(r, k), any(near));
                blocked.push_back(any(near));
            }
        Objective blocked_obj{"channel_blocked", blocked, std::vector<int>(blocked.size(), 1)};

        // diffusion breaks: strip starts beyond the first; a one-column gap is no start
        std::vector<z3::expr> starts;
        for (int r = 0; r < 2; ++r)
            for (int n = 0; n < 2; ++n) {
                for (int c = 0; c < C; ++c)
                    starts.push_back(occ_at(r, n, c) && !occ_at(r, n, c - 1) && !occ_at(r, n, c - 2));
                std::vector<z3::expr> cells;
                for (int c = 0; c < C; ++c) cells.push_back(occ_at(r, n, c));
            }
        Objective breaks_obj{"strip_starts", starts, std::vector<int>(starts.size(), 1)};

        // A signal net in both rows crosses the VPWR centre line, where met1 is the rail: on li1
        // at a contact column where neither pfet strip holds another net's diffusion and no
        // licon bars either channel, or, for a gate net, on one poly line through a gate column
        // where both rows have a pfet of that gate (the column's nfets share it already).
        std::set<std::string> signal;
        for (const Finger& f : fingers)
            for (const std::string* n : {&f.d, &f.g, &f.s})
                if (!is_supply(*n)) signal.insert(*n);
        std::set<std::string> gate_nets;
        for (const Finger& f : fingers) gate_nets.insert(f.g);
        std::vector<std::vector<z3::expr>> on_li(C + 1);
        for (const std::string& net : signal) {
            for (int k = 0; k <= C; ++k) {
                z3::expr v = ctx.bool_const(("li_cross_" + net + "_" + std::to_string(k)).c_str());
                for (int r = 0; r < 2; ++r) {
                    for (const std::string& other : nets_of[0])
                        if (other != net) o.add(z3::implies(v, !slot_at(r, false, k, other)));
                    o.add(z3::implies(v, !barred.at({r, k})));
                }
                li_cross.emplace(std::make_pair(net, k), v);
                on_li[k].push_back(v);
            }
            if (!gate_nets.count(net)) continue;
            for (int c = 0; c < C; ++c) {
                z3::expr v = ctx.bool_const(("poly_cross_" + net + "_" + std::to_string(c)).c_str());
                for (int r = 0; r < 2; ++r) {
                    std::vector<z3::expr> has;
                    for (size_t i = 0; i < N; ++i)
                        if (!fingers[i].nfet && fingers[i].g == net) has.push_back(X(i, r, c));
                    o.add(z3::implies(v, any(has)));
                }
                poly_cross.emplace(std::make_pair(net, c), v);
            }
        }
        for (auto& v : on_li)
            if (v.size() > 1) {
                z3::expr_vector ev(ctx);
                for (auto& e : v) ev.push_back(e);
                o.add(z3::atmost(ev, 1));
            }

        // An nfet contact of a signal net leaves the nfet strip upward on li1 unless a licon bars
        // its column; a barred one can only run along the one met1 track below the licons, which
        // one net a row may use. A stack node shared by its two devices needs no contact.
        std::map<std::string, int> ends;
        for (const Finger& f : fingers) {
            ends[f.d]++;
            ends[f.s]++;
        }
        auto stack_node = [&](const std::string& net) {
            return !gate_nets.count(net) && !is_supply(net) && ends[net] == 2 &&
                   std::find(cell.ports.begin(), cell.ports.end(), net) == cell.ports.end();
        };
        for (int r = 0; r < 2; ++r) {
            std::vector<z3::expr> users;
            for (const std::string& net : signal) {
                z3::expr user = ctx.bool_const(("below_" + net + "_" + std::to_string(r)).c_str());
                users.push_back(user);
                for (int k = 0; k <= C; ++k) {
                    z3::expr here = slot_at(r, true, k, net);
                    if (here.is_false()) continue;
                    z3::expr contacted = stack_node(net) ? here && !(occ_at(r, true, k - 1) && occ_at(r, true, k)) : here;
                    o.add(z3::implies(contacted && barred.at({r, k}), user));
                }
            }
            z3::expr_vector ev(ctx);
            for (auto& e : users) ev.push_back(e);
            o.add(z3::atmost(ev, static_cast<unsigned>(tech.t("n_tracks_per_row"))));
        }

        // the nets that cross each contact column of a row: a row crossing counts as a
        // terminal in both rows
        std::vector<z3::expr> both;
        const int tracks = static_cast<int>(tech.t("tracks_per_row"));
        std::vector<std::vector<z3::expr>> crossing(2 * (C + 1)), n_crossing(2 * (C + 1));
        for (const std::string& net : signal) {
            std::vector<z3::expr> in_row[2];
            std::vector<std::vector<z3::expr>> bridge(2 * C + 1);
            std::vector<z3::expr> ways;
            for (int k = 0; k <= C; ++k) {
                bridge[2 * k].push_back(li_cross.at({net, k}));
                ways.push_back(li_cross.at({net, k}));
            }
            for (int c = 0; c < C; ++c) {
                auto it = poly_cross.find({net, c});
                if (it == poly_cross.end()) continue;
                bridge[2 * c + 1].push_back(it->second);
                ways.push_back(it->second);
            }
            for (int r = 0; r < 2; ++r) {
                // terminals by half column: diffusion slot k at 2k, a poly licon at 2c+t
                std::vector<std::vector<z3::expr>> at(2 * C + 1);
                for (int n = 0; n < 2; ++n)
                    for (int k = 0; k <= C; ++k) {
                        z3::expr s = slot_at(r, n, k, net);
                        if (!s.is_false()) at[2 * k].push_back(s);
                    }
                for (size_t i = 0; i < N; ++i) {
                    if (fingers[i].g != net) continue;
                    for (int c = 0; c < C; ++c)
                        for (int t = 0; t < 3; ++t) {
                            at[2 * c + t].push_back(X(i, r, c) && !remote.at({r, c}) && pad.at({r, c, t}));
                            at[2 * c + t].push_back(X(i, 1 - r, c) && remote.at({1 - r, c}) && pad.at({r, c, t}));
                        }
                }
                // presence of the net at or left of each half column, and at or right of it,
                // as one new Boolean each, so that every cut reads two of them
                auto named = [&](const std::string& tag, const z3::expr& e) {
                    z3::expr v = ctx.bool_const((tag + "_" + net + "_" + std::to_string(r)).c_str());
                    o.add(v == e);
                    return v;
                };
                std::vector<z3::expr> here;
                for (int h = 0; h <= 2 * C; ++h) here.push_back(named("at" + std::to_string(h), any(at[h])));
                in_row[r].push_back(any(here));
                std::vector<z3::expr> with_bridge;
                for (int h = 0; h <= 2 * C; ++h) with_bridge.push_back(here[h] || any(bridge[h]));
                std::vector<z3::expr> upto, from, n_upto, n_from;
                for (int h = 0; h <= 2 * C; ++h)
                    upto.push_back(named("upto" + std::to_string(h), h ? upto.back() || with_bridge[h] : with_bridge[h]));
                for (int h = 2 * C; h >= 0; --h)
                    from.insert(from.begin(), named("from" + std::to_string(h), h < 2 * C ? from.front() || with_bridge[h] : with_bridge[h]));
                for (int j = 0; j <= C; ++j)
                    n_upto.push_back(named("nupto" + std::to_string(j), j ? n_upto.back() || slot_at(r, true, j, net) : slot_at(r, true, j, net)));
                for (int j = C; j >= 0; --j)
                    n_from.insert(n_from.begin(), named("nfrom" + std::to_string(j), j < C ? n_from.front() || slot_at(r, true, j, net) : slot_at(r, true, j, net)));
                for (int k = 0; k <= C; ++k) {
                    z3::expr left = k > 0 ? upto[2 * k - 1] : F();
                    z3::expr right = 2 * k + 1 <= 2 * C ? from[2 * k + 1] : F();
                    crossing[r * (C + 1) + k].push_back(left && right);
                    z3::expr n_left = k > 0 ? n_upto[k - 1] : F();
                    z3::expr n_right = k < C ? n_from[k + 1] : F();
                    n_crossing[r * (C + 1) + k].push_back(n_left && n_right);
                }
            }
            z3::expr in_both = any(in_row[0]) && any(in_row[1]);
            o.add(z3::implies(in_both, any(ways)));
            // no crossing where none is needed
            o.add(z3::implies(!in_both, !any(ways)));
            z3::expr_vector ev(ctx);
            for (auto& e : ways) ev.push_back(e);
            o.add(z3::atmost(ev, 1));
            both.push_back(in_both);
        }
        for (auto& v : crossing)
            if (!v.empty()) o.add(at_most_k(v, tracks));
        // between the VGND rail and the licons only one met1 track reaches nfet contacts
        const int n_tracks = static_cast<int>(tech.t("n_tracks_per_row"));
        for (auto& v : n_crossing)
            if (!v.empty()) o.add(at_most_k(v, n_tracks));
        Objective crossings_obj{"nets_in_both_rows", both, std::vector<int>(both.size(), 1)};

        // junction current of diffusion that rests reverse-biased, in fA: per finger side, the
        // net there (by flip) and whether a neighbour shares it (inner) or not (end)
        Objective junction_obj{"junction_fA", {}, {}};
        if (!opt.rest.empty()) {
            for (size_t i = 0; i < N; ++i) {
                const Finger& f = fingers[i];
                auto cost = [&](const std::string& net, bool inner) -> int {
                    if (is_supply(net)) return 0;
                    auto it = opt.rest.find(net);
                    if (it == opt.rest.end()) throw Error("place: net " + net + " has no resting value");
                    if (!counts_for_junction(it->second, f.nfet)) return 0;
                    // an inner region is counted half by each of its two fingers
                    long full = region_junction_fA(tech, f.nfet, wmaxf_of(i), inner);
                    return static_cast<int>(inner ? full / 2 : full);
                };
                std::vector<z3::expr> with_left, with_right;
                for (int r = 0; r < 2; ++r)
                    for (int c = 0; c < C; ++c) {
                        with_left.push_back(X(i, r, c) && occ_at(r, f.nfet, c - 1));
                        with_right.push_back(X(i, r, c) && occ_at(r, f.nfet, c + 1));
                    }
                z3::expr hl = any(with_left), hr = any(with_right), fl = flip[i], on = active[i];
                // left side: drain when flipped; right side: source when flipped
                const std::pair<z3::expr, int> sides[] = {
                    {on && fl && hl, cost(f.d, true)},   {on && fl && !hl, cost(f.d, false)},
                    {on && !fl && hl, cost(f.s, true)},  {on && !fl && !hl, cost(f.s, false)},
                    {on && fl && hr, cost(f.s, true)},   {on && fl && !hr, cost(f.s, false)},
                    {on && !fl && hr, cost(f.d, true)},  {on && !fl && !hr, cost(f.d, false)},
                };
                for (auto& [e, w] : sides)
                    if (w > 0) {
                        junction_obj.terms.push_back(e);
                        junction_obj.weights.push_back(w);
                    }
            }
        }

        z3::set_param("smt.random_seed", static_cast<int>(opt.seed));
        z3::set_param("sat.random_seed", static_cast<int>(opt.seed));
        objectives = {junction_obj, blocked_obj, breaks_obj, crossings_obj};
    }

    long wmaxf_of(size_t i) const { return folds[fingers[i].device].front().w_nm; }

    // One z3 check within what is left of the run's budget; undecided is an Error.
    z3::check_result check(unsigned long cap = 0) {
        unsigned long left = budget.left();
        if (cap && cap < left) left = cap;
        if (left == 0) throw Undecided("place: z3 is undecided on " + cell.name + ": the rlimit " +
                                       std::to_string(budget.limit) + " is used up");
        if (left > std::numeric_limits<unsigned>::max())
            throw Error("place: rlimit " + std::to_string(budget.limit) + " is over z3's largest, " +
                        std::to_string(std::numeric_limits<unsigned>::max()));
        z3::params prm(ctx);
        prm.set("rlimit", static_cast<unsigned>(left));
        o.set(prm);
        z3::check_result res = o.check();
        // z3 counts its resource use from the start of the context
        z3::stats st = o.statistics();
        double used_now = 0;
        for (unsigned k = 0; k < st.size(); ++k) {
            double v = st.is_uint(k) ? static_cast<double>(st.uint_value(k)) : st.double_value(k);
            if (st.key(k) == "rlimit count") used_now = v;
            else stats[st.key(k)] = v;
        }
        budget.used += static_cast<unsigned long>(used_now) - counted;
        counted = static_cast<unsigned long>(used_now);
        stats["rlimit count"] = static_cast<double>(counted);
        if (res == z3::unknown)
            throw Undecided("place: z3 is undecided on " + cell.name + " at " + std::to_string(C) +
                        " gate columns within the run's rlimit " + std::to_string(budget.limit) + " (" +
                        std::string(Z3_optimize_get_reason_unknown(ctx, o)) + ")");
        return res;
    }

    long value(const Objective& obj, const z3::model& m) {
        long v = 0;
        for (size_t k = 0; k < obj.terms.size(); ++k)
            if (m.eval(obj.terms[k], true).is_true()) v += obj.weights[k];
        return v;
    }
    z3::expr at_most(const Objective& obj, long bound) {
        if (obj.terms.empty()) return ctx.bool_val(bound >= 0);
        z3::expr_vector ev(ctx);
        for (auto& e : obj.terms) ev.push_back(e);
        return z3::pble(ev, obj.weights.data(), static_cast<int>(bound));
    }

    // The least placement at this width, objective by objective: each objective's terms are
    // weighted soft constraints, and z3's MaxSAT takes them in order (priority lex).
    std::optional<Placement> solve() {
        // whether a placement is left, then its objectives as low as the budget allows
        if (check() == z3::unsat) return std::nullopt;
        z3::model m = o.get_model();
        for (const Objective& obj : objectives)
            for (size_t k = 0; k < obj.terms.size(); ++k)
                Z3_optimize_assert_soft(ctx, o, !obj.terms[k], std::to_string(obj.weights[k]).c_str(),
                                        Z3_mk_string_symbol(ctx, obj.name.c_str()));
        z3::params prm(ctx);
        prm.set("priority", ctx.str_symbol("lex"));
        o.set(prm);
        // lowering the objectives may take at most half of what is left, so that a refusal
        // leaves the next solve of this width something to decide with
        bool proven = true;
        try {
            if (check(budget.left() / 2) == z3::sat) m = o.get_model();
        } catch (const Undecided&) {
            proven = false;
        }
        std::vector<long> least;
        for (const Objective& obj : objectives) least.push_back(value(obj, m));
        Placement p;
        auto ival = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int64(); };
        p.cols = C;
        p.sites = 0;
        for (int s = 1;; ++s)
            if (columns_for_sites(tech, s) >= C) {
                p.sites = s;
                break;
            }
        p.junction_fA = least[0];
        p.least_proven = proven;
        p.breaks = static_cast<int>(least[2]);  // strip starts here; less one a strip below
        p.crossings = static_cast<int>(least[3]);
        for (size_t i = 0; i < fingers.size(); ++i) {
            if (!m.eval(active[i], true).is_true()) continue;
            PlacedFinger pf;
            static_cast<Finger&>(pf) = fingers[i];
            int count = static_cast<int>(ival(fold[fingers[i].device]));
            for (const FoldOption& fo : folds[fingers[i].device])
                if (fo.count == count) pf.w_nm = fo.w_nm;
            bool found = false;
            for (int r = 0; r < 2 && !found; ++r)
                for (int c = 0; c < C && !found; ++c)
                    if (m.eval(x[i][r * C + c], true).is_true()) {
                        pf.row = r;
                        pf.col = c;
                        found = true;
                    }
            if (!found) throw Error("place: z3's model leaves a finger of M" + cell.devices[pf.device].name + " unplaced");
            pf.flip = m.eval(flip[i], true).is_true();
            p.fingers.push_back(pf);
        }
        std::set<std::pair<int, bool>> strips;
        for (const PlacedFinger& f : p.fingers) strips.insert({f.row, f.nfet});
        p.breaks -= static_cast<int>(strips.size());
        for (int r = 0; r < 2; ++r)
            for (int c = 0; c < C; ++c)
                for (int t = 0; t < 3; ++t)
                    if (m.eval(pad.at({r, c, t}), true).is_true()) p.polycont[{r, c}] = 2 * c + t;
        for (auto& [key, v] : remote)
            if (m.eval(v, true).is_true()) p.remote.insert(key);
        for (auto& [key, v] : li_cross)
            if (m.eval(v, true).is_true()) p.li_cross[key.first] = key.second;
        for (auto& [key, v] : poly_cross)
            if (m.eval(v, true).is_true()) p.poly_cross[key.first] = key.second;
        return p;
    }
    unsigned long counted = 0;

    void forbid(const Cause& cause) {
        z3::expr_vector same(ctx);
        for (const Cause::At& a : cause.fingers) {
            size_t i = 0;
            while (i < fingers.size() && !(fingers[i].device == a.device && fingers[i].index == a.index)) ++i;
            if (i == fingers.size()) throw Error("place: a refusal names a finger that the cell does not have");
            if (a.row < 0 || a.row > 1 || a.col < 0 || a.col >= C) throw Error("place: a refusal names a place off the cell");
            same.push_back(x[i][a.row * C + a.col] && (a.flip ? flip[i] : !flip[i]));
        }
        for (auto& [r, c, h] : cause.polycont) {
            int t = h - 2 * c;
            if (r < 0 || r > 1 || c < 0 || c >= C || t < 0 || t > 2) throw Error("place: a refusal names a licon off the cell");
            same.push_back(pad.at({r, c, t}));
        }
        if (same.empty()) throw Error("place: a refusal with no cause");
        o.add(!z3::mk_and(same));
    }
};

// Each solve builds the model afresh in a new context, with every refusal so far: z3's optimizer
// is many times slower on a model that it has solved before and that has grown since.
struct Placer::State {
    Subckt cell;  // copies: the caller's may not outlive the placer
    Tech tech;
    PlaceOptions opt;
    int cols;
    Budget& budget;
    std::vector<Cause> causes;
    std::map<std::string, double> stats;
};

Placer::Placer(const Subckt& cell, const Tech& tech, const PlaceOptions& opt, int cols, Budget& budget)
    : state_(std::make_unique<State>(State{cell, tech, opt, cols, budget, {}, {}})) {
    Impl check(state_->cell, state_->tech, opt, cols, budget);  // a model that cannot be built fails here
}
Placer::~Placer() = default;
std::optional<Placement> Placer::solve() {
    Impl impl(state_->cell, state_->tech, state_->opt, state_->cols, state_->budget);
    for (const Cause& c : state_->causes) impl.forbid(c);
    std::optional<Placement> p = impl.solve();
    for (auto& [k, v] : impl.stats) state_->stats[k] += v;
    return p;
}
void Placer::forbid(const Cause& cause) {
    Impl check(state_->cell, state_->tech, state_->opt, state_->cols, state_->budget);
    check.forbid(cause);  // a cause off this cell fails here
    state_->causes.push_back(cause);
}
const std::map<std::string, double>& Placer::stats() const { return state_->stats; }

}  // namespace prstk
