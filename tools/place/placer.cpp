// prstk: the z3 model of placer.hpp.
#include "place/placer.hpp"

#include <z3++.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

#include "common/error.hpp"

namespace prstk {

bool is_supply(const std::string& net) {
    return net == "VGND" || net == "VPWR" || net == "VNB" || net == "VPB";
}

long least_width_nm(const Tech& t, int cols) {
    // half of difftap.3 from each side; an end contact (licon.5a, licon, licon.11 to the gate,
    // at least poly.7); gates at the gate pitch
    long end = std::max(t.r("poly.7"), t.r("licon.5a") + t.r("licon.1") + t.r("licon.11"));
    return t.r("difftap.3") + 2 * end + cols * t.r("poly.1a") +
           std::max(0, cols - 1) * (t.t("gate_pitch_nm") - t.r("poly.1a"));
}

namespace {

struct FoldOption {
    int count;
    long w_nm;
};

struct DevFold {
    std::vector<FoldOption> options;  // finger counts offered to z3
};

long round5(double nm) { return static_cast<long>(std::lround(nm / 5.0)) * 5; }  // Magic's 5 nm grid

// Half columns between two poly licon pads, and between a pad and another gate line, from poly.2.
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

}  // namespace

struct Placer::Impl {
    const Subckt& cell;
    const Tech& tech;
    PlaceOptions opt;
    z3::context ctx;
    z3::optimize o;
    std::vector<Finger> fingers;
    std::vector<DevFold> folds;
    std::vector<z3::expr> fold;  // per device: finger count
    std::vector<z3::expr> active, row, col, flip;
    std::vector<z3::expr> wexpr;                 // per finger: width in nm
    std::map<std::tuple<int, int, int>, z3::expr> occ;  // (row, nfet?, col)
    std::map<std::pair<int, int>, z3::expr> pc;         // (row, col) -> half column
    z3::expr G, sites, breaks, crossings, channel_blocked;

    Impl(const Subckt& c, const Tech& t, const PlaceOptions& p)
        : cell(c), tech(t), opt(p), ctx(), o(ctx), G(ctx), sites(ctx), breaks(ctx), crossings(ctx),
          channel_blocked(ctx) {
        build();
    }

    z3::expr occ_at(int r, bool n, int c) {
        auto it = occ.find({r, n ? 1 : 0, c});
        if (it == occ.end()) return ctx.bool_val(false);
        return it->second;
    }

    void build() {
        const long wmax_n = tech.t("nwell_from_vgnd_nm") - tech.r("difftap.9") - tech.t("ndiff_from_rail_nm");
        const long wmax_p = tech.t("row_nm") - tech.t("pdiff_from_rail_nm") -
                            (tech.t("nwell_from_vgnd_nm") + tech.r("difftap.8"));
        const long chan_max = tech.t("row_nm") - tech.t("pdiff_from_rail_nm") - tech.t("ndiff_from_rail_nm") -
                              (tech.r("licon.14") + tech.r("licon.9+psdm.5a") + tech.r("licon.1"));
        const long wmin = static_cast<long>(std::lround(kMinW_um * 1000));
        const int C = opt.max_cols;
        if (cell.devices.empty()) throw Error("place: cell " + cell.name + " has no devices");

        // folding options per device
        for (size_t di = 0; di < cell.devices.size(); ++di) {
            const Device& d = cell.devices[di];
            long W = round5(d.w_um * 1000);
            long wmax = d.nfet() ? wmax_n : wmax_p;
            int fmin = static_cast<int>((W + wmax - 1) / wmax);
            DevFold f;
            for (int k = fmin; k <= fmin + 1; ++k) {
                long w = round5(static_cast<double>(W) / k);
                if (w < wmin) break;
                f.options.push_back({k, w});
            }
            if (f.options.empty())
                throw Error("place: device M" + d.name + " of W " + std::to_string(W) +
                            " nm cannot be folded into fingers of at least 420 nm that fit the row");
            folds.push_back(f);
            z3::expr fv = ctx.int_const(("fold_" + d.name).c_str());
            o.add(fv >= f.options.front().count && fv <= f.options.back().count);
            fold.push_back(fv);
            for (int k = 0; k < f.options.back().count; ++k) {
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
                row.push_back(ctx.int_const(("row_" + tag).c_str()));
                col.push_back(ctx.int_const(("col_" + tag).c_str()));
                flip.push_back(ctx.bool_const(("flip_" + tag).c_str()));
                z3::expr w = ctx.int_val(static_cast<int64_t>(f.options.back().w_nm));
                for (int oi = static_cast<int>(f.options.size()) - 2; oi >= 0; --oi)
                    w = z3::ite(fv == f.options[oi].count, ctx.int_val(static_cast<int64_t>(f.options[oi].w_nm)), w);
                wexpr.push_back(w);
            }
        }
        const size_t N = fingers.size();
        G = ctx.int_const("cols");
        sites = ctx.int_const("sites");
        for (size_t i = 0; i < N; ++i) {
            o.add(z3::implies(active[i], row[i] >= 0 && row[i] <= 1 && col[i] >= 0 && col[i] < C && col[i] < G));
            o.add(z3::implies(!active[i], row[i] == 0 && col[i] == 0 && !flip[i]));
            long wmax = fingers[i].nfet ? wmax_n : wmax_p;
            o.add(z3::implies(active[i], wexpr[i] <= ctx.int_val(static_cast<int64_t>(wmax))));
        }
        // fingers of one device fill its lowest finger numbers first, in column order (symmetry)
        for (size_t i = 0; i + 1 < N; ++i)
            if (fingers[i].device == fingers[i + 1].device)
                o.add(z3::implies(active[i + 1], row[i] < row[i + 1] || (row[i] == row[i + 1] && col[i] < col[i + 1])));

        // occupancy
        for (int r = 0; r < 2; ++r)
            for (int n = 0; n < 2; ++n)
                for (int c = 0; c < C; ++c) {
                    z3::expr_vector terms(ctx);
                    for (size_t i = 0; i < N; ++i)
                        if (fingers[i].nfet == (n == 1)) terms.push_back(active[i] && row[i] == r && col[i] == c);
                    z3::expr e = terms.empty() ? ctx.bool_val(false) : z3::mk_or(terms);
                    z3::expr v = ctx.bool_const(("occ_" + std::to_string(r) + std::to_string(n) + "_" +
                                                 std::to_string(c)).c_str());
                    o.add(v == e);
                    occ.emplace(std::make_tuple(r, n, c), v);
                }

        // pairs of one polarity
        for (size_t i = 0; i < N; ++i)
            for (size_t j = i + 1; j < N; ++j) {
                if (fingers[i].nfet != fingers[j].nfet) continue;
                z3::expr both = active[i] && active[j] && row[i] == row[j];
                o.add(z3::implies(both, col[i] != col[j]));
                // neighbours share the diffusion net between them
                auto share = [&](size_t a, size_t b) {  // right(a) == left(b)
                    const Finger& A = fingers[a];
                    const Finger& B = fingers[b];
                    z3::expr ra_d = flip[a];    // right(a) is s when flip, d when not flip
                    z3::expr_vector ok(ctx);
                    for (int fa = 0; fa < 2; ++fa)
                        for (int fb = 0; fb < 2; ++fb) {
                            const std::string& right = fa ? A.s : A.d;
                            const std::string& left = fb ? B.d : B.s;
                            if (right == left)
                                ok.push_back((fa ? flip[a] : !flip[a]) && (fb ? flip[b] : !flip[b]));
                        }
                    (void)ra_d;
                    return ok.empty() ? ctx.bool_val(false) : z3::mk_or(ok);
                };
                o.add(z3::implies(both && col[j] == col[i] + 1, share(i, j)));
                o.add(z3::implies(both && col[i] == col[j] + 1, share(j, i)));
                // fingers that share diffusion have one width: a step in the diffusion between
                // two gates at the gate pitch cannot keep poly.7 and poly.4 both
                z3::expr near = col[j] == col[i] + 1 || col[i] == col[j] + 1 ||
                                ((col[j] == col[i] + 2) && share(i, j)) || ((col[i] == col[j] + 2) && share(j, i));
                o.add(z3::implies(both && near, wexpr[i] == wexpr[j]));
                // a gap of one empty column is no legal break; it is a spacer where the
                // diffusion net is the same on both sides (the diffusion runs on)
                for (int r = 0; r < 2; ++r)
                    for (int c = 0; c + 2 < C; ++c) {
                        z3::expr mid = occ_at(r, fingers[i].nfet, c + 1);
                        o.add(z3::implies(both && row[i] == r && col[i] == c && col[j] == c + 2, mid || share(i, j)));
                        o.add(z3::implies(both && row[i] == r && col[j] == c && col[i] == c + 2, mid || share(j, i)));
                    }
            }

        // nfet and pfet of one column share the gate net; the channel holds a poly licon
        for (size_t i = 0; i < N; ++i)
            for (size_t j = 0; j < N; ++j) {
                if (!fingers[i].nfet || fingers[j].nfet) continue;
                z3::expr same_row = active[i] && active[j] && row[i] == row[j];
                if (fingers[i].g != fingers[j].g) o.add(z3::implies(same_row, col[i] != col[j]));
                o.add(z3::implies(same_row, wexpr[i] + wexpr[j] <= ctx.int_val(static_cast<int64_t>(chan_max))));
            }

        // poly licons
        for (int r = 0; r < 2; ++r)
            for (int c = 0; c < C; ++c) {
                z3::expr v = ctx.int_const(("pc_" + std::to_string(r) + "_" + std::to_string(c)).c_str());
                o.add(v >= 2 * c && v <= 2 * c + 2);
                o.add(z3::implies(occ_at(r, true, c) || occ_at(r, false, c), v <= 2 * G));
                pc.emplace(std::make_pair(r, c), v);
            }
        const int pp = pad_to_pad(tech), pl = pad_to_line(tech);
        for (int r = 0; r < 2; ++r)
            for (int c = 0; c < C; ++c)
                for (int c2 = c + 1; c2 < C; ++c2) {
                    z3::expr both = (occ_at(r, true, c) || occ_at(r, false, c)) &&
                                    (occ_at(r, true, c2) || occ_at(r, false, c2));
                    const z3::expr& a = pc.at({r, c});
                    const z3::expr& b = pc.at({r, c2});
                    o.add(z3::implies(both, b - a >= pp));
                    o.add(z3::implies(both, a <= 2 * c2 + 1 - pl || a >= 2 * c2 + 1 + pl));
                    o.add(z3::implies(both, b <= 2 * c + 1 - pl || b >= 2 * c + 1 + pl));
                }

        // contact columns where li1 can cross the channel (no poly licon within one half column)
        z3::expr_vector blocked(ctx);
        for (int r = 0; r < 2; ++r)
            for (int h = 0; h <= 2 * C; h += 2) {
                z3::expr_vector near(ctx);
                for (int c = 0; c < C; ++c) {
                    const z3::expr& v = pc.at({r, c});
                    near.push_back((occ_at(r, true, c) || occ_at(r, false, c)) && v >= h - 1 && v <= h + 1);
                }
                blocked.push_back(z3::ite(z3::mk_or(near) && G * 2 >= h, ctx.int_val(1), ctx.int_val(0)));
            }
        channel_blocked = z3::sum(blocked);

        // width in sites
        const long site = tech.t("site_nm");
        // least_width(G) = least_width(1) + (G - 1) * gate pitch
        const int64_t first = least_width_nm(tech, 1), per = tech.t("gate_pitch_nm");
        o.add(G >= 1 && G <= C);
        o.add(sites * ctx.int_val(static_cast<int64_t>(site)) >= ctx.int_val(first - per) + G * ctx.int_val(per));
        o.add(sites >= 1);

        // diffusion breaks
        z3::expr_vector brk(ctx);
        for (int r = 0; r < 2; ++r)
            for (int n = 0; n < 2; ++n) {
                z3::expr_vector starts(ctx), any(ctx);
                for (int c = 0; c < C; ++c) {
                    z3::expr s = c == 0 ? occ_at(r, n, c) : (occ_at(r, n, c) && !occ_at(r, n, c - 1));
                    starts.push_back(z3::ite(s, ctx.int_val(1), ctx.int_val(0)));
                    any.push_back(occ_at(r, n, c));
                }
                brk.push_back(z3::sum(starts) - z3::ite(z3::mk_or(any), ctx.int_val(1), ctx.int_val(0)));
            }
        breaks = z3::sum(brk);

        // signal nets in both rows
        std::set<std::string> nets;
        for (const Finger& f : fingers)
            for (const std::string* n : {&f.d, &f.g, &f.s})
                if (!is_supply(*n)) nets.insert(*n);
        z3::expr_vector cross(ctx);
        for (const std::string& net : nets) {
            z3::expr_vector in0(ctx), in1(ctx);
            for (size_t i = 0; i < N; ++i) {
                const Finger& f = fingers[i];
                if (f.d != net && f.g != net && f.s != net) continue;
                in0.push_back(active[i] && row[i] == 0);
                in1.push_back(active[i] && row[i] == 1);
            }
            cross.push_back(z3::ite(z3::mk_or(in0) && z3::mk_or(in1), ctx.int_val(1), ctx.int_val(0)));
        }
        crossings = cross.empty() ? ctx.int_val(0) : z3::sum(cross);

        z3::set_param("smt.random_seed", static_cast<int>(opt.seed));
        z3::set_param("sat.random_seed", static_cast<int>(opt.seed));
        z3::params prm(ctx);
        prm.set("priority", ctx.str_symbol("lex"));
        if (opt.rlimit > std::numeric_limits<unsigned>::max())
            throw Error("place: rlimit " + std::to_string(opt.rlimit) + " is over z3's largest, " +
                        std::to_string(std::numeric_limits<unsigned>::max()));
        prm.set("rlimit", static_cast<unsigned>(opt.rlimit));
        o.set(prm);
        o.minimize(sites);
        o.minimize(channel_blocked);
        o.minimize(breaks);
        o.minimize(crossings);
    }

    Placement solve() {
        z3::check_result res = o.check();
        if (res == z3::unknown)
            throw Error("place: z3 is undecided on " + cell.name + " within rlimit " + std::to_string(opt.rlimit) +
                        " (" + std::string(Z3_optimize_get_reason_unknown(ctx, o)) + ")");
        if (res == z3::unsat) throw Error("place: no placement of " + cell.name + " is left");
        z3::model m = o.get_model();
        Placement p;
        auto ival = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int(); };
        p.cols = ival(G);
        p.sites = ival(sites);
        p.breaks = ival(breaks);
        p.crossings = ival(crossings);
        for (size_t i = 0; i < fingers.size(); ++i) {
            if (!m.eval(active[i], true).is_true()) continue;
            PlacedFinger pf;
            static_cast<Finger&>(pf) = fingers[i];
            const DevFold& df = folds[fingers[i].device];
            int count = ival(fold[fingers[i].device]);
            for (const FoldOption& fo : df.options)
                if (fo.count == count) pf.w_nm = fo.w_nm;
            pf.row = ival(row[i]);
            pf.col = ival(col[i]);
            pf.flip = m.eval(flip[i], true).is_true();
            p.fingers.push_back(pf);
        }
        for (auto& [key, v] : pc) {
            int r = key.first, c = key.second;
            bool used = false;
            for (const PlacedFinger& f : p.fingers) used |= f.row == r && f.col == c;
            if (used) p.polycont[key] = ival(v);
        }
        z3::stats st = o.statistics();
        for (unsigned k = 0; k < st.size(); ++k)
            p.stats[st.key(k)] = st.is_uint(k) ? static_cast<double>(st.uint_value(k)) : st.double_value(k);
        return p;
    }

    void wider_than(int s) { o.add(sites > s); }

    void exclude(const Placement& p) {
        std::map<std::pair<int, int>, const PlacedFinger*> at;
        for (const PlacedFinger& f : p.fingers) at[{f.device, f.index}] = &f;
        z3::expr_vector same(ctx);
        for (size_t i = 0; i < fingers.size(); ++i) {
            auto it = at.find({fingers[i].device, fingers[i].index});
            if (it == at.end()) {
                same.push_back(!active[i]);
                continue;
            }
            const PlacedFinger& f = *it->second;
            same.push_back(active[i] && row[i] == f.row && col[i] == f.col && (f.flip ? flip[i] : !flip[i]));
        }
        o.add(!z3::mk_and(same));
    }
};

Placer::Placer(const Subckt& cell, const Tech& tech, const PlaceOptions& opt)
    : impl_(std::make_unique<Impl>(cell, tech, opt)) {}
Placer::~Placer() = default;
Placement Placer::solve() { return impl_->solve(); }
void Placer::exclude(const Placement& p) { impl_->exclude(p); }
void Placer::wider_than(int sites) { impl_->wider_than(sites); }

}  // namespace prstk
