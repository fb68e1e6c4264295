// prstk: draws a placed cell and routes it. See layout.hpp.
#include "place/layout.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <cmath>
#include <functional>
#include <queue>
#include <set>
#include <sstream>
#include <tuple>

namespace prstk {

const char* magic_name(Layer l) {
    switch (l) {
        case Layer::nwell: return "nwell";
        case Layer::pwell: return "pwell";
        case Layer::nchan: return "scnmos";
        case Layer::pchan: return "scpmoshvt";
        case Layer::ndiff: return "ndiff";
        case Layer::pdiff: return "pdiff";
        case Layer::ndiffc: return "ndiffc";
        case Layer::pdiffc: return "pdiffc";
        case Layer::poly: return "poly";
        case Layer::polycont: return "polycont";
        case Layer::li: return "locali";
        case Layer::mcon: return "viali";
        case Layer::m1: return "metal1";
    }
    return "?";
}

namespace {

long gap(long a0, long a1, long b0, long b1) { return std::max(0L, std::max(b0 - a1, a0 - b1)); }
long overlap(long a0, long a1, long b0, long b1) { return std::min(a1, b1) - std::max(a0, b0); }

// Two rects of one layer keep `space` apart unless they are one piece of one net
// (overlapping, or abutting along an edge).
bool clash(const Rect& a, const std::string& na, const Rect& b, const std::string& nb, long space) {
    long dx = gap(a.x0, a.x1, b.x0, b.x1);
    long dy = gap(a.y0, a.y1, b.y0, b.y1);
    if (dx >= space || dy >= space) return false;
    if (na == nb && !na.empty()) {
        long ox = overlap(a.x0, a.x1, b.x0, b.x1);
        long oy = overlap(a.y0, a.y1, b.y0, b.y1);
        if (ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)) return false;  // overlap or abut along an edge
    }
    return true;
}

std::vector<Rect> subtract(const std::vector<Rect>& from, const std::vector<Rect>& cut) {
    std::vector<Rect> cur = from;
    for (const Rect& c : cut) {
        std::vector<Rect> next;
        for (const Rect& a : cur) {
            if (c.x0 >= a.x1 || c.x1 <= a.x0 || c.y0 >= a.y1 || c.y1 <= a.y0) {
                next.push_back(a);
                continue;
            }
            if (c.y0 > a.y0) next.push_back({a.x0, a.y0, a.x1, c.y0});
            if (c.y1 < a.y1) next.push_back({a.x0, c.y1, a.x1, a.y1});
            long y0 = std::max(a.y0, c.y0), y1 = std::min(a.y1, c.y1);
            if (c.x0 > a.x0) next.push_back({a.x0, y0, c.x0, y1});
            if (c.x1 < a.x1) next.push_back({c.x1, y0, a.x1, y1});
        }
        cur.swap(next);
    }
    return cur;
}

struct Terminal {
    std::string net;
    int group = 0;  // terminals already joined by drawn metal share a group
    std::vector<int> nodes;
    Rect rect;      // its li1: a contact stripe or a poly licon's pad
};

class Drawer {
public:
    Drawer(const Subckt& c, const Tech& t, const Placement& p) : cell(c), tech(t), pl(p) {}

private:
    const Subckt& cell;
    const Tech& tech;
    const Placement& pl;
    Layout out;
    long W = 0, H = 0, row = 0, x0 = 0, step = 0;
    int nh = 0, nk = 0;
    std::vector<Terminal> terms;
    std::map<std::string, int> rail_group;  // VGND / VPWR -> group id of the rail
    int next_group = 0;
    std::map<std::string, Rect> pin_rect;   // a li1 rect for each signal port's label
    long yc_row[2] = {0, 0};

    long R(const char* n) const { return tech.r(n); }
    long T(const char* n) const { return tech.t(n); }

    long xg(int c) const {
        return x0 + R("difftap.3") / 2 + R("licon.5a") + R("licon.1") + R("licon.11") + R("poly.1a") / 2 +
               T("gate_pitch_nm") * c;
    }
    long xh(int h) const { return x0 + R("difftap.3") / 2 + R("licon.5a") + R("licon.1") / 2 + h * (T("gate_pitch_nm") / 2); }
    // row-local rect to cell rect
    Rect at(int r, long xa, long ya, long xb, long yb) const {
        if (r == 0) return {xa, ya, xb, yb};
        return {xa, H - yb, xb, H - ya};
    }
    void add(Layer l, const Rect& rc, const std::string& net = "") {
        if (rc.x1 <= rc.x0 || rc.y1 <= rc.y0) throw Error("draw: empty rect on " + std::string(magic_name(l)));
        out.shapes.push_back({l, rc, net});
    }

    void setup() {
        row = T("row_nm");
        H = 2 * row;
        W = static_cast<long>(pl.sites) * T("site_nm");
        long least = least_width_nm(tech, pl.cols);
        if (least > W) throw Error("draw: " + std::to_string(pl.cols) + " gate columns do not fit " +
                                   std::to_string(pl.sites) + " sites");
        x0 = ((W - least) / 2) / 5 * 5;
        step = T("route_step_y_nm");
        nh = 2 * pl.cols + 1;
        nk = static_cast<int>(H / step) + 1;
        if (H % step) throw Error("draw: route_step_y_nm does not divide the cell height");
        if ((T("gate_pitch_nm") / 2) * 2 != T("gate_pitch_nm")) throw Error("draw: odd gate pitch");
    }

    int node(int layer, int h, int k) const { return (layer * nk + k) * nh + h; }
    long nx(int h) const { return xh(h); }
    long ny(int k) const { return k * step; }

    // terminal nodes: li1 nodes whose 170 nm square lies inside rect `rc`
    std::vector<int> li_nodes_in(const Rect& rc) const {
        std::vector<int> v;
        long hw = R("li.1") / 2;
        for (int h = 0; h < nh; ++h)
            for (int k = 0; k < nk; ++k) {
                long x = nx(h), y = ny(k);
                if (x - hw >= rc.x0 && x + hw <= rc.x1 && y - hw >= rc.y0 && y + hw <= rc.y1) v.push_back(node(0, h, k));
            }
        return v;
    }

    // Runs of fingers that share diffusion (neighbouring columns, or across a spacer).
    static std::vector<std::vector<const PlacedFinger*>> strips(const std::vector<const PlacedFinger*>& fs) {
        std::vector<std::vector<const PlacedFinger*>> runs;
        for (auto* f : fs) {
            bool joins = !runs.empty() && (runs.back().back()->col + 1 == f->col ||
                                           (runs.back().back()->col + 2 == f->col && runs.back().back()->right() == f->left()));
            if (!joins) runs.push_back({});
            runs.back().push_back(f);
        }
        return runs;
    }

    // Fingers of one row and polarity, by column.
    std::vector<const PlacedFinger*> row_fingers(int r, bool nfet) const {
        std::vector<const PlacedFinger*> v;
        for (const PlacedFinger& f : pl.fingers)
            if (f.row == r && f.nfet == nfet) v.push_back(&f);
        std::sort(v.begin(), v.end(), [](const PlacedFinger* a, const PlacedFinger* b) { return a->col < b->col; });
        return v;
    }

    // How many diffusion regions (contact columns) each net has over the whole cell; a net in
    // one region that no gate or port uses (a series node) gets no contact.
    std::map<std::string, int> regions;
    void count_regions() {
        for (int r = 0; r < 2; ++r)
            for (bool n : {true, false})
                for (auto& run : strips(row_fingers(r, n))) {
                    regions[run.front()->left()]++;
                    for (auto* f : run) regions[f->right()]++;
                }
    }

    int net_uses(const std::string& net) const {  // gate uses + port
        int n = 0;
        for (const Device& d : cell.devices) n += d.g == net;
        for (const std::string& p : cell.ports) n += p == net;
        return n;
    }

    void draw_row(int r) {
        std::vector<const PlacedFinger*> nf = row_fingers(r, true), pf = row_fingers(r, false);
        if (nf.empty() && pf.empty()) {
            yc_row[r] = T("poly_licon_y_nm");
            return;
        }
        long nmax = 0, pmax = 0;
        for (auto* f : nf) nmax = std::max(nmax, f->w_nm);
        for (auto* f : pf) pmax = std::max(pmax, f->w_nm);
        const long a = T("ndiff_from_rail_nm");           // nfet diffusion bottom (row-local)
        const long b = row - T("pdiff_from_rail_nm");      // pfet diffusion top
        const long lc = R("licon.1"), hl = lc / 2;
        long lo = a + nmax + R("licon.14") + hl;
        long hi = b - pmax - R("licon.9+psdm.5a") - hl;
        if (lo > hi) throw RouteError("draw: row " + std::to_string(r) + " has no room for a poly licon", {}, r);
        long yc = ((lo + hi) / 2) / 5 * 5;
        if (lo <= T("poly_licon_y_nm") && T("poly_licon_y_nm") <= hi) yc = T("poly_licon_y_nm");
        yc_row[r] = yc;
        const long pad_lo = yc - hl - R("li.5"), pad_hi = yc + hl + R("li.5");  // li1 over the poly licon

        auto nruns = strips(nf), pruns = strips(pf);

        auto draw_strip = [&](const std::vector<const PlacedFinger*>& run, bool n) {
            Layer diff = n ? Layer::ndiff : Layer::pdiff;
            Layer chan = n ? Layer::nchan : Layer::pchan;
            Layer cont = n ? Layer::ndiffc : Layer::pdiffc;
            auto span = [&](long w) { return n ? std::make_pair(a, a + w) : std::make_pair(b - w, b); };
            const long encl = R("licon.5a"), gl = R("poly.1a") / 2, pst = R("poly.4");
            for (auto* f : run) {
                auto [y0, y1] = span(f->w_nm);
                add(chan, at(r, xg(f->col) - gl, y0, xg(f->col) + gl, y1));
            }
            for (size_t q = 0; q <= run.size(); ++q) {
                const PlacedFinger* L = q > 0 ? run[q - 1] : nullptr;
                const PlacedFinger* Rf = q < run.size() ? run[q] : nullptr;
                int j = L ? L->col + 1 : Rf->col;  // the contact column (the first, beside a spacer)
                std::string net = Rf ? Rf->left() : L->right();
                long xl = L ? xg(L->col) + gl : xh(2 * j) - hl - encl;
                long xr = Rf ? xg(Rf->col) - gl : xh(2 * j) + hl + encl;
                long wl = L ? L->w_nm : Rf->w_nm, wr = Rf ? Rf->w_nm : L->w_nm;
                long wn = std::min(wl, wr), wx = std::max(wl, wr);
                auto [y0, y1] = span(wn);
                add(diff, at(r, xl, y0, xr, y1), net);
                if (wx > wn) {  // the wider side steps back poly.4 from the narrower gate
                    auto [z0, z1] = span(wx);
                    if (wl > wr) add(diff, at(r, xl, z0, xr - pst, z1), net);
                    else add(diff, at(r, xl + pst, z0, xr, z1), net);
                }
                // contact
                bool need = regions[net] > 1 || net_uses(net) > 0;
                if (!need) continue;
                long xc = xh(2 * j);
                std::vector<std::pair<long, long>> licons;  // row-local y ranges
                if (n) {
                    // a signal contact keeps li.3 from the VGND li1 rail of this and the abutting row
                    long l0 = a + R("licon.5c");
                    if (net != "VGND") l0 = std::max(l0, R("li.1") / 2 + R("li.3") + R("li.5"));
                    licons.push_back({l0, l0 + lc});
                    if (l0 + lc + R("li.5") > pad_lo - R("li.3"))
                        throw RouteError("draw: nfet contact li1 reaches the poly licon pad in row " + std::to_string(r), {net}, r);
                } else {
                    long top = b - R("licon.5c"), bot = b - wn + R("licon.5c");
                    long floor_li = pad_hi + R("li.3") + R("li.5");  // least licon bottom
                    if (net == "VPWR") {
                        for (long t = top; t - lc >= std::max(bot, floor_li); t -= lc + R("licon.2"))
                            licons.push_back({t - lc, t});
                    } else {
                        long l0 = std::max(bot, floor_li);
                        if (l0 + lc > top) throw RouteError("draw: no room for a pfet contact in row " + std::to_string(r), {net}, r);
                        licons.push_back({l0, l0 + lc});
                    }
                    if (licons.empty()) throw RouteError("draw: no room for a pfet supply contact in row " + std::to_string(r), {net}, r);
                }
                long s0 = licons.front().first, s1 = licons.front().second;
                for (auto& [u0, u1] : licons) {
                    add(cont, at(r, xc - hl, u0, xc + hl, u1), net);
                    s0 = std::min(s0, u0);
                    s1 = std::max(s1, u1);
                }
                Rect stripe = at(r, xc - hl, s0 - R("li.5"), xc + hl, s1 + R("li.5"));
                add(Layer::li, stripe, net);
                Terminal t;
                t.net = net;
                t.rect = stripe;
                t.nodes = li_nodes_in(stripe);
                t.group = next_group++;
                if (n && net == "VGND") {  // straight down to the VGND rail
                    add(Layer::li, at(r, xc - hl, 0, xc + hl, s1 + R("li.5")), net);
                    t.group = rail_group.at("VGND");
                } else if (!n && net == "VPWR") {  // straight up to the VPWR rail, with an mcon
                    add(Layer::li, at(r, xc - hl, s0 - R("li.5"), xc + hl, row + hl), net);
                    Rect m = at(r, xc - hl, row - hl, xc + hl, row + hl);
                    bool dup = false;
                    for (const Shape& s : out.shapes) dup |= s.layer == Layer::mcon && s.r == m;
                    if (!dup) add(Layer::mcon, m, net);
                    t.group = rail_group.at("VPWR");
                }
                if (t.nodes.empty()) throw RouteError("draw: contact of " + net + " has no router node", {net}, r);
                if (!pin_rect.count(net)) pin_rect[net] = stripe;
                terms.push_back(t);
            }
        };
        for (auto& run : nruns) draw_strip(run, true);
        for (auto& run : pruns) draw_strip(run, false);

        // gates: one poly line a column, one poly licon in the channel
        std::set<int> cols;
        for (auto* f : nf) cols.insert(f->col);
        for (auto* f : pf) cols.insert(f->col);
        const long gl = R("poly.1a") / 2, ext = R("poly.8");
        const long px = hl + R("licon.8"), py = hl + R("licon.8a");
        for (int c : cols) {
            const PlacedFinger* fn = nullptr;
            const PlacedFinger* fp = nullptr;
            for (auto* f : nf) if (f->col == c) fn = f;
            for (auto* f : pf) if (f->col == c) fp = f;
            std::string g = fn ? fn->g : fp->g;
            if (pl.remote.count({r, c})) {
                // the line runs on to the middle of the cell; its licon is drawn in the other row
                long ylo = fn ? a - ext : b - fp->w_nm - ext;
                std::vector<Rect> line = {at(r, xg(c) - gl, ylo, xg(c) + gl, row)};
                std::vector<Rect> chans;
                if (fn) chans.push_back(at(r, xg(c) - gl, a, xg(c) + gl, a + fn->w_nm));
                if (fp) chans.push_back(at(r, xg(c) - gl, b - fp->w_nm, xg(c) + gl, b));
                for (const Rect& q : subtract(line, chans)) add(Layer::poly, q, g);
                continue;
            }
            auto it = pl.polycont.find({r, c});
            if (it == pl.polycont.end()) throw Error("draw: gate column without a poly licon");
            long xp = xh(it->second);
            long ylo = fn ? a - ext : yc - py;
            long yhi = fp ? b + ext : yc + py;
            std::vector<Rect> line = {at(r, xg(c) - gl, ylo, xg(c) + gl, yhi)};
            std::vector<Rect> chans;
            if (fn) chans.push_back(at(r, xg(c) - gl, a, xg(c) + gl, a + fn->w_nm));
            if (fp) chans.push_back(at(r, xg(c) - gl, b - fp->w_nm, xg(c) + gl, b));
            for (const Rect& q : subtract(line, chans)) add(Layer::poly, q, g);
            add(Layer::poly, at(r, std::min(xg(c) - gl, xp - px), yc - py, std::max(xg(c) + gl, xp + px), yc + py), g);
            add(Layer::polycont, at(r, xp - hl, yc - hl, xp + hl, yc + hl), g);
            Rect pad = at(r, xp - hl, pad_lo, xp + hl, pad_hi);
            add(Layer::li, pad, g);
            Terminal t;
            t.net = g;
            t.rect = pad;
            t.group = next_group++;
            t.nodes = li_nodes_in(pad);
            if (t.nodes.empty()) throw RouteError("draw: poly licon of " + g + " has no router node", {g}, r);
            pad_term[{r, c}] = terms.size();
            terms.push_back(t);
            if (!pin_rect.count(g)) pin_rect[g] = pad;
        }
    }

    // licons of gate lines that run on from the other row
    void draw_remote_pads() {
        const long hl = R("licon.1") / 2, gl = R("poly.1a") / 2;
        const long px = hl + R("licon.8"), py = hl + R("licon.8a");
        for (const std::pair<int, int>& key : pl.remote) {
            int r = key.first, c = key.second, q = 1 - r;
            std::string g;
            for (const PlacedFinger& f : pl.fingers)
                if (f.row == r && f.col == c) g = f.g;
            if (g.empty()) throw Error("draw: a remote licon of a gate column with no finger");
            auto it = pl.polycont.find({q, c});
            if (it == pl.polycont.end()) throw Error("draw: a remote gate line without a licon");
            long yc = yc_row[q], xp = xh(it->second);
            const long pad_lo = yc - hl - R("li.5"), pad_hi = yc + hl + R("li.5");
            add(Layer::poly, at(q, xg(c) - gl, yc - py, xg(c) + gl, row), g);
            add(Layer::poly, at(q, std::min(xg(c) - gl, xp - px), yc - py, std::max(xg(c) + gl, xp + px), yc + py), g);
            add(Layer::polycont, at(q, xp - hl, yc - hl, xp + hl, yc + hl), g);
            Rect padr = at(q, xp - hl, pad_lo, xp + hl, pad_hi);
            add(Layer::li, padr, g);
            Terminal t;
            t.net = g;
            t.rect = padr;
            t.group = next_group++;
            t.nodes = li_nodes_in(padr);
            if (t.nodes.empty()) throw RouteError("draw: poly licon of " + g + " has no router node", {g}, q);
            pad_term[{q, c}] = terms.size();
            terms.push_back(t);
            if (!pin_rect.count(g)) pin_rect[g] = padr;
        }
    }

    // li1 and poly lines that carry nets across the VPWR centre line
    std::map<std::pair<int, int>, size_t> pad_term;  // (row, gate column) -> its licon's terminal
    void draw_crossings() {
        const long hl = R("li.1") / 2, gl = R("poly.1a") / 2;
        for (auto& [net, k] : pl.li_cross) {
            long x = xh(2 * k);
            Rect r = {x - hl, yc_row[0] - hl, x + hl, H - yc_row[1] + hl};
            add(Layer::li, r, net);
            Terminal t;
            t.net = net;
            t.rect = r;
            t.group = next_group++;
            t.nodes = li_nodes_in(r);
            if (t.nodes.empty()) throw RouteError("draw: the row crossing of " + net + " has no router node", {net});
            terms.push_back(t);
        }
        for (auto& [net, c] : pl.poly_cross) {
            long b = row - T("pdiff_from_rail_nm");
            add(Layer::poly, {xg(c) - gl, b, xg(c) + gl, H - b}, net);
            auto lo = pad_term.find({0, c}), hi = pad_term.find({1, c});
            if (lo == pad_term.end() || hi == pad_term.end())
                throw Error("draw: a poly row crossing of " + net + " without a licon in each row");
            int from = terms[hi->second].group, to = terms[lo->second].group;
            for (Terminal& t : terms)
                if (t.group == from) t.group = to;
        }
    }

    void draw_rails_and_wells() {
        const long rw = T("rail_nm") / 2, hl = R("li.1") / 2, mc = R("ct.1") / 2;
        add(Layer::m1, {0, -rw, W, rw}, "VGND");
        add(Layer::m1, {0, H - rw, W, H + rw}, "VGND");
        add(Layer::m1, {0, row - rw, W, row + rw}, "VPWR");
        add(Layer::li, {0, -hl, W, hl}, "VGND");
        add(Layer::li, {0, H - hl, W, H + hl}, "VGND");
        const long site = T("site_nm");
        for (long x = site / 2; x < W; x += site) {
            add(Layer::mcon, {x - mc, -mc, x + mc, mc}, "VGND");
            add(Layer::mcon, {x - mc, H - mc, x + mc, H + mc}, "VGND");
        }
        const long nw = T("nwell_from_vgnd_nm"), past = T("nwell_past_side_nm");
        add(Layer::nwell, {-past, nw, W + past, H - nw}, "VPB");
        // pwell under each row's nfets (up to 50 nm past the widest nfet the rules allow), with a
        // tab to the rail for the VNB label, as the kit draws it
        const long pw_lo = T("ndiff_from_rail_nm") - R("poly.8");
        const long top = nw - R("difftap.9") + 50;
        for (int r = 0; r < 2; ++r) {
            add(Layer::pwell, at(r, 20, pw_lo, W - 20, top), "VNB");
            add(Layer::pwell, at(r, site / 2 - mc, -hl, site / 2 + mc, pw_lo), "VNB");
        }
        // implant, hvtp and npc bands across the whole width, as the kit's hd rows draw them, so
        // that the cell abuts hd cells and itself (Magic ORs these mask hints into its own)
        const long ipast = T("implant_past_edge_nm");
        for (int r = 0; r < 2; ++r) {
            long ntop = T("ndiff_from_rail_nm");
            for (const PlacedFinger& f : pl.fingers)
                if (f.row == r && f.nfet) ntop = std::max(ntop, T("ndiff_from_rail_nm") + f.w_nm);
            out.hints.push_back({"NSDM", at(r, 0, -ipast, W, std::max(T("nsdm_to_nm"), ntop + 125))});
            bool any = false;
            for (const PlacedFinger& f : pl.fingers) any |= f.row == r;
            if (any)
                out.hints.push_back({"NPC", at(r, 0, std::min(T("npc_lo_nm"), yc_row[r] - 185), W,
                                               std::max(T("npc_hi_nm"), yc_row[r] + 185))});
        }
        out.hints.push_back({"PSDM", {0, T("psdm_from_nm"), W, H - T("psdm_from_nm")}});
        out.hints.push_back({"HVTP", {0, T("hvtp_from_nm"), W, H - T("hvtp_from_nm")}});
    }

    // ---------------------------------------------------------------- router
    struct Obst {
        Layer l;
        Rect r;
        std::string net;
    };

    long space(Layer l) const {
        if (l == Layer::li) return R("li.3");
        if (l == Layer::m1) return R("m1.2");
        return R("ct.2");
    }

    // shapes of li1, met1 and mcon by 1 um bucket, for the router's spacing look-ups
    static constexpr long kBucket = 1000, kMargin = 2000;
    std::vector<std::vector<size_t>> index;  // (layer, bx, by) -> shapes
    std::vector<size_t> stamp;
    size_t stamp_now = 0;
    long nbx = 0, nby = 0;
    size_t indexed = 0;
    static int lid(Layer l) { return l == Layer::li ? 0 : l == Layer::m1 ? 1 : 2; }
    long bxof(long x) const { return std::clamp((x + kMargin) / kBucket, 0L, nbx - 1); }
    long byof(long y) const { return std::clamp((y + kMargin) / kBucket, 0L, nby - 1); }
    void reindex() {
        if (index.empty() || indexed > out.shapes.size()) {
            nbx = (W + 2 * kMargin) / kBucket + 1;
            nby = (H + 2 * kMargin) / kBucket + 1;
            index.assign(3 * nbx * nby, {});
            indexed = 0;
        }
        for (; indexed < out.shapes.size(); ++indexed) {
            const Shape& s = out.shapes[indexed];
            if (s.layer != Layer::li && s.layer != Layer::m1 && s.layer != Layer::mcon) continue;
            for (long bx = bxof(s.r.x0); bx <= bxof(s.r.x1); ++bx)
                for (long by = byof(s.r.y0); by <= byof(s.r.y1); ++by)
                    index[(lid(s.layer) * nbx + bx) * nby + by].push_back(indexed);
        }
        if (stamp.size() < out.shapes.size()) stamp.resize(out.shapes.size() + 256, 0);
    }

    // via pads kept for pin access: met1 and mcon of other nets keep their spacing from them
    std::vector<Shape> keepout;
    // via pads where pins may be reached: met1 of other nets pays to come near them
    std::vector<Shape> avoid;
    long avoid_cost(Layer l, const Rect& r, const std::string& net) const {
        long c = 0;
        for (const Shape& a : avoid)
            if (a.layer == l && a.net != net && clash(r, net, a.r, a.net, space(l))) c += T("gate_pitch_nm") * 4;
        return c;
    }

    bool legal(Layer l, const Rect& rc, const std::string& net) {
        if (l == Layer::m1 || l == Layer::mcon)
            for (const Shape& k : keepout) {
                if (k.layer != l) continue;
                // a kept via's mcon keeps ct.2 from every other mcon, of its own net too
                bool mine = k.net == net && (l == Layer::m1 || k.r == rc);
                if (!mine && clash(rc, l == Layer::mcon ? "" : net, k.r, l == Layer::mcon ? " " : k.net, space(l))) return false;
            }
        // half a spacing from the cell's sides, for the neighbour's half
        if (l == Layer::li && (rc.x0 < R("li.3") / 2 || rc.x1 > W - R("li.3") / 2)) return false;
        if (l == Layer::m1 && (rc.x0 < R("m1.2") / 2 || rc.x1 > W - R("m1.2") / 2)) return false;
        long sp = space(l);
        reindex();
        ++stamp_now;
        for (long bx = bxof(rc.x0 - sp); bx <= bxof(rc.x1 + sp); ++bx)
            for (long by = byof(rc.y0 - sp); by <= byof(rc.y1 + sp); ++by)
                for (size_t k : index[(lid(l) * nbx + bx) * nby + by]) {
                    if (stamp[k] == stamp_now) continue;
                    stamp[k] = stamp_now;
                    const Shape& s = out.shapes[k];
                    if (l == Layer::mcon && s.net == net && s.r == rc) continue;
                    if (l != Layer::mcon && s.net == net) continue;
                    if (clash(rc, net, s.r, s.net, sp)) return false;
                }
        return true;
    }

    Rect seg_rect(Layer l, int a, int b) const {
        long hw = l == Layer::li ? R("li.1") / 2 : R("m1.1") / 2;
        auto xy = [&](int n) {
            int h = n % nh, k = (n / nh) % nk;
            return std::make_pair(nx(h), ny(k));
        };
        auto [xa, ya] = xy(a);
        auto [xb, yb] = xy(b);
        return {std::min(xa, xb) - hw, std::min(ya, yb) - hw, std::max(xa, xb) + hw, std::max(ya, yb) + hw};
    }
    std::vector<Shape> via_shapes(int n, const std::string& net) const {
        int h = n % nh, k = (n / nh) % nk;
        long x = nx(h), y = ny(k), c = R("ct.1") / 2;
        long ex = c + R("m1.4"), ey = c + R("m1.5");
        return {{Layer::mcon, {x - c, y - c, x + c, y + c}, net},
                {Layer::li, {x - c, y - c, x + c, y + c}, net},
                {Layer::m1, {x - ex, y - ey, x + ex, y + ey}, net}};
    }

    bool in_nfet_band(long y) const {
        long local = y <= row ? y : H - y;
        return local <= T("nwell_from_vgnd_nm") - R("difftap.9");
    }

    void init_rail_groups() {
        rail_group["VGND"] = next_group++;
        rail_group["VPWR"] = next_group++;
    }

    // ---- negotiated routing: every net is routed against the fixed shapes as hard obstacles
    // and against the other nets' wires at a price that rises each round, with a history price
    // on places that were fought over; a round with no conflict ends it.
    std::map<std::string, std::vector<Shape>> wires;  // routed shapes per net
    std::map<std::string, std::vector<int>> claimed;  // grid nodes each net's wires claim
    std::vector<int> users;                           // per grid node: nets claiming it
    std::vector<long> history;                        // per grid node
    long present = 0;

    // grid nodes of one layer whose least wire would clash with `r`
    std::vector<int> zone(Layer l, const Rect& r) const {
        std::vector<int> v;
        if (l != Layer::li && l != Layer::m1) return v;
        int layer = l == Layer::li ? 0 : 1;
        long hw = (l == Layer::li ? R("li.1") : R("m1.1")) / 2, sp = space(l);
        for (int h = 0; h < nh; ++h) {
            long x = nx(h);
            if (x + hw <= r.x0 - sp || x - hw >= r.x1 + sp) continue;
            for (int k = 0; k < nk; ++k) {
                long y = ny(k);
                if (y + hw <= r.y0 - sp || y - hw >= r.y1 + sp) continue;
                v.push_back(node(layer, h, k));
            }
        }
        return v;
    }
    void claim(const std::string& net, bool add) {
        for (int n : claimed[net]) users[n] += add ? 1 : -1;
        if (!add) claimed[net].clear();
    }
    std::string unreached;  // a piece of the last net that could not be reached

    // the net being routed has given up its own claims, so every user counted here is another net
    long price(int node_id, const std::string&) const {
        return present * users[node_id] + history[node_id];
    }

    // Connects every group of `net` on the grid: Dijkstra from the tree to the nearest other
    // group, again and again. False when a group cannot be reached past the fixed shapes.
    bool route_net(const std::string& net) {
        std::vector<Shape>& added = wires[net];
        added.clear();
        std::vector<const Terminal*> ts;
        for (const Terminal& t : terms)
            if (t.net == net) ts.push_back(&t);
        std::set<int> groups;
        for (auto* t : ts) groups.insert(t->group);
        std::vector<int> rail_nodes;
        if (net == "VGND" || net == "VPWR") {
            for (int h = 0; h < nh; ++h) {
                if (net == "VGND") {
                    rail_nodes.push_back(node(1, h, 0));
                    rail_nodes.push_back(node(1, h, nk - 1));
                    rail_nodes.push_back(node(0, h, 0));
                    rail_nodes.push_back(node(0, h, nk - 1));
                } else {
                    rail_nodes.push_back(node(1, h, static_cast<int>(row / step)));
                }
            }
            groups.insert(rail_group.at(net));
        }
        if (groups.size() <= 1) return true;
        auto nodes_of = [&](int g) {
            std::vector<int> v;
            for (auto* t : ts)
                if (t->group == g) v.insert(v.end(), t->nodes.begin(), t->nodes.end());
            if ((net == "VGND" || net == "VPWR") && g == rail_group.at(net)) v.insert(v.end(), rail_nodes.begin(), rail_nodes.end());
            return v;
        };
        std::set<int> tree;
        int first = *groups.begin();
        for (int n : nodes_of(first)) tree.insert(n);
        groups.erase(first);
        const int total = 2 * nk * nh;
        while (!groups.empty()) {
            // a group whose li1 already touches the tree is joined by that li1
            for (auto g = groups.begin(); g != groups.end();) {
                bool touches = false;
                for (int n : nodes_of(*g)) touches |= tree.count(n) > 0;
                if (!touches) {
                    ++g;
                    continue;
                }
                for (int n : nodes_of(*g)) tree.insert(n);
                g = groups.erase(g);
            }
            if (groups.empty()) break;
            std::map<int, int> target;  // node -> group
            for (int g : groups)
                for (int n : nodes_of(g)) target[n] = g;
            std::vector<long> dist(total, -1);
            std::vector<int> prev(total, -1);
            using QE = std::pair<long, int>;
            std::priority_queue<QE, std::vector<QE>, std::greater<QE>> q;
            for (int n : tree) {
                dist[n] = 0;
                q.push({0, n});
            }
            int hit = -1;
            while (!q.empty()) {
                auto [d, n] = q.top();
                q.pop();
                if (d != dist[n]) continue;
                if (target.count(n) && !tree.count(n)) {
                    hit = n;
                    break;
                }
                int layer = n / (nk * nh), k = (n / nh) % nk, h = n % nh;
                Layer L = layer == 0 ? Layer::li : Layer::m1;
                long factor = layer == 0 ? 2 : 1;
                const int dh[4] = {1, -1, 0, 0}, dk[4] = {0, 0, 1, -1};
                for (int e = 0; e < 4; ++e) {
                    int h2 = h + dh[e], k2 = k + dk[e];
                    if (h2 < 0 || h2 >= nh || k2 < 0 || k2 >= nk) continue;
                    int m = node(layer, h2, k2);
                    long cost = d + factor * (dh[e] ? T("gate_pitch_nm") / 2 : step) + (dh[e] ? 40 : 0);
                    cost += avoid_cost(L, seg_rect(L, n, m), net) + price(m, net);
                    if (dist[m] >= 0 && dist[m] <= cost) continue;
                    if (!legal(L, seg_rect(L, n, m), net)) continue;
                    dist[m] = cost;
                    prev[m] = n;
                    q.push({cost, m});
                }
                int m = node(1 - layer, h, k);
                std::vector<Shape> via = via_shapes(n, net);
                long cost = d + 600 + avoid_cost(Layer::m1, via[2].r, net) + avoid_cost(Layer::li, via[1].r, net) +
                            price(m, net) + price(n, net);
                if (!(dist[m] >= 0 && dist[m] <= cost)) {
                    bool ok = true;
                    for (const Shape& sh : via) ok = ok && legal(sh.layer, sh.r, net);
                    if (ok) {
                        dist[m] = cost;
                        prev[m] = n;
                        q.push({cost, m});
                    }
                }
            }
            if (hit < 0) {
                // name a piece of the net that the tree could not reach, for the refusal's text
                unreached.clear();
                for (auto* t : ts)
                    if (groups.count(t->group)) {
                        unreached = "li1 at (" + std::to_string(t->rect.x0) + ", " + std::to_string(t->rect.y0) + ")-(" +
                                    std::to_string(t->rect.x1) + ", " + std::to_string(t->rect.y1) + ") nm";
                        break;
                    }
                return false;
            }
            std::vector<int> path;
            for (int n = hit; n >= 0; n = prev[n]) {
                path.push_back(n);
                if (tree.count(n)) break;
            }
            std::reverse(path.begin(), path.end());
            size_t i = 0;
            while (i + 1 < path.size()) {
                int la = path[i] / (nk * nh), lb = path[i + 1] / (nk * nh);
                if (la != lb) {
                    for (const Shape& sh : via_shapes(path[i], net)) added.push_back(sh);
                    ++i;
                    continue;
                }
                // longest straight run on one layer
                size_t j = i + 1;
                auto dir = [&](int a, int b) { return (b % nh != a % nh) ? 0 : 1; };
                int d0 = dir(path[i], path[j]);
                while (j + 1 < path.size() && path[j + 1] / (nk * nh) == la && dir(path[j], path[j + 1]) == d0) ++j;
                Layer L = la == 0 ? Layer::li : Layer::m1;
                added.push_back({L, seg_rect(L, path[i], path[j]), net});
                i = j;
            }
            for (int n : path) tree.insert(n);
            int g = target.at(hit);
            for (int n : nodes_of(g)) tree.insert(n);
            groups.erase(g);
        }
        return true;
    }

    // Pairs of routed shapes of different nets that break a spacing rule.
    std::vector<std::pair<const Shape*, const Shape*>> conflicts() const {
        std::vector<const Shape*> all;
        for (auto& [net, v] : wires)
            for (const Shape& sh : v) all.push_back(&sh);
        std::vector<std::pair<const Shape*, const Shape*>> bad;
        for (size_t i = 0; i < all.size(); ++i)
            for (size_t j = i + 1; j < all.size(); ++j) {
                const Shape& a = *all[i];
                const Shape& b = *all[j];
                if (a.layer != b.layer || a.net == b.net) continue;
                if (clash(a.r, a.net, b.r, b.net, space(a.layer))) bad.push_back({&a, &b});
            }
        return bad;
    }

    // PRSTK_PLACE_DEBUG=path writes a refused placement's shapes with their nets, for debugging
    void dump_refused() {
        if (const char* dbg = std::getenv("PRSTK_PLACE_DEBUG")) {
            std::ofstream f(dbg);
            f << "cell " << cell.name << " " << W << " " << H << "\n";
            for (const Shape& s : out.shapes)
                f << magic_name(s.layer) << " " << s.r.x0 << " " << s.r.y0 << " " << s.r.x1 << " " << s.r.y1 << " "
                  << (s.net.empty() ? "-" : s.net) << "\n";
            for (auto& [net, v] : wires)
                for (const Shape& s : v)
                    f << magic_name(s.layer) << " " << s.r.x0 << " " << s.r.y0 << " " << s.r.x1 << " " << s.r.y1 << " "
                      << s.net << "\n";
            for (const Shape& s : keepout)
                f << "keepout_" << magic_name(s.layer) << " " << s.r.x0 << " " << s.r.y0 << " " << s.r.x1 << " "
                  << s.r.y1 << " " << s.net << "\n";
        }
    }

    void route_all() {
        std::vector<std::string> nets;
        {
            std::set<std::string> s;
            for (const Terminal& t : terms) s.insert(t.net);
            nets.assign(s.begin(), s.end());
        }
        const int total = 2 * nk * nh;
        users.assign(total, 0);
        history.assign(total, 0);
        wires.clear();
        claimed.clear();
        present = T("gate_pitch_nm");
        const int rounds = static_cast<int>(T("route_rounds"));
        std::set<std::string> fighting;
        for (int round = 0; round < rounds; ++round) {
            for (const std::string& net : nets) {
                if (round > 0 && !fighting.count(net)) continue;
                claim(net, false);
                if (!route_net(net)) {
                    dump_refused();
                    throw RouteError("route: net " + net + " cannot be connected" +
                                         (unreached.empty() ? std::string() : ": no way to its " + unreached),
                                     {net});
                }
                for (const Shape& sh : wires[net]) {
                    std::vector<int> z = zone(sh.layer, sh.r);
                    claimed[net].insert(claimed[net].end(), z.begin(), z.end());
                    if (sh.layer == Layer::mcon) {
                        // a via claims both layers around it
                        Rect li = sh.r, m1 = sh.r;
                        std::vector<int> zl = zone(Layer::li, li), zm = zone(Layer::m1, m1);
                        claimed[net].insert(claimed[net].end(), zl.begin(), zl.end());
                        claimed[net].insert(claimed[net].end(), zm.begin(), zm.end());
                    }
                }
                std::sort(claimed[net].begin(), claimed[net].end());
                claimed[net].erase(std::unique(claimed[net].begin(), claimed[net].end()), claimed[net].end());
                claim(net, true);
            }
            auto bad = conflicts();
            if (bad.empty()) {
                out.routed_nets = 0;
                out.li_um = out.m1_um = 0;
                for (auto& [net, v] : wires) {
                    out.routed_nets += !v.empty();
                    for (const Shape& sh : v) {
                        out.shapes.push_back(sh);
                        long len = (sh.r.x1 - sh.r.x0) + (sh.r.y1 - sh.r.y0);
                        if (sh.layer == Layer::li) out.li_um += len;
                        if (sh.layer == Layer::m1) out.m1_um += len;
                        out.vias += sh.layer == Layer::mcon;
                    }
                }
                indexed = out.shapes.size() + 1;
                return;
            }
            // the nets in conflict route again next round, dearer where they fought
            fighting.clear();
            for (auto& [a, b] : bad) {
                fighting.insert(a->net);
                fighting.insert(b->net);
                for (const Shape* sh : {a, b})
                    for (int n : zone(sh->layer == Layer::mcon ? Layer::m1 : sh->layer, sh->r)) history[n] += T("gate_pitch_nm");
            }
            present = present * 3 / 2;
        }
        dump_refused();
        std::vector<std::string> names(fighting.begin(), fighting.end());
        std::string list;
        for (const std::string& n : names) list += (list.empty() ? "" : ", ") + n;
        throw RouteError("route: nets " + list + " still conflict after " + std::to_string(rounds) + " rounds", names);
    }

    // The space between two pieces of one net: the box between their facing sides.
    static Rect gap_rect(const Shape& a, const Shape& b) {
        Rect g;
        if (a.r.x1 <= b.r.x0 || b.r.x1 <= a.r.x0) {
            g.x0 = std::min(a.r.x1, b.r.x1);
            g.x1 = std::max(a.r.x0, b.r.x0);
        } else {
            g.x0 = std::max(a.r.x0, b.r.x0);
            g.x1 = std::min(a.r.x1, b.r.x1);
        }
        if (a.r.y1 <= b.r.y0 || b.r.y1 <= a.r.y0) {
            g.y0 = std::min(a.r.y1, b.r.y1);
            g.y1 = std::max(a.r.y0, b.r.y0);
        } else {
            g.y0 = std::max(a.r.y0, b.r.y0);
            g.y1 = std::min(a.r.y1, b.r.y1);
        }
        return g;
    }

    // The space between two pieces of one net is filled by that net's other pieces.
    bool gap_filled(const Shape& a, const Shape& b) const {
        Rect g = gap_rect(a, b);
        if (g.x1 <= g.x0 || g.y1 <= g.y0) return true;
        std::vector<Rect> same;
        for (const Shape& s : out.shapes)
            if (s.layer == a.layer && s.net == a.net) same.push_back(s.r);
        return subtract({g}, same).empty();
    }

    // The box between two pieces of one net, where it is at least the layer's width across, or
    // the net's metal beside it makes it so; otherwise notch_fill, which leaves no sliver. Across
    // is along the side that the pieces share, or either way where they face corner to corner.
    Rect gap_fill(const Shape& a, const Shape& b) const {
        const long w = a.layer == Layer::li ? R("li.1") : R("m1.1");
        const Rect g = gap_rect(a, b);
        const bool apart_x = a.r.x1 <= b.r.x0 || b.r.x1 <= a.r.x0, apart_y = a.r.y1 <= b.r.y0 || b.r.y1 <= a.r.y0;
        std::vector<Rect> same = {g};
        for (const Shape& s : out.shapes)
            if (s.layer == a.layer && s.net == a.net) same.push_back(s.r);
        auto covered = [&](const Rect& r) { return subtract({r}, same).empty(); };
        auto wide_x = [&] { return g.x1 - g.x0 >= w || covered({g.x1 - w, g.y0, g.x1, g.y1}) || covered({g.x0, g.y0, g.x0 + w, g.y1}); };
        auto wide_y = [&] { return g.y1 - g.y0 >= w || covered({g.x0, g.y1 - w, g.x1, g.y1}) || covered({g.x0, g.y0, g.x1, g.y0 + w}); };
        const bool wide = apart_x && apart_y ? wide_x() || wide_y() : apart_x ? wide_y() : wide_x();
        return wide ? g : notch_fill(a.r, b.r, w);
    }

    // Fills a gap under the spacing between two pieces of one net with that net's metal where no
    // other net comes near: the router may leave two wires of one net side by side.
    void fill_notches() {
        for (int pass = 0; pass < 4; ++pass) {
            bool added = false;
            for (Layer l : {Layer::li, Layer::m1}) {
                const size_t n = out.shapes.size();
                for (size_t i = 0; i < n; ++i) {
                    const Shape a = out.shapes[i];
                    if (a.layer != l || a.net.empty()) continue;
                    for (size_t j = i + 1; j < n; ++j) {
                        const Shape b = out.shapes[j];
                        if (b.layer != l || b.net != a.net) continue;
                        long dx = gap(a.r.x0, a.r.x1, b.r.x0, b.r.x1), dy = gap(a.r.y0, a.r.y1, b.r.y0, b.r.y1);
                        if (!((dx > 0 || dy > 0) && dx < space(l) && dy < space(l)) || gap_filled(a, b)) continue;
                        Rect g = gap_fill(a, b);
                        if (!legal(l, g, a.net)) continue;
                        out.shapes.push_back({l, g, a.net});
                        indexed = out.shapes.size() + 1;
                        added = true;
                    }
                }
            }
            if (!added) return;
        }
    }

    void self_check() const {
        for (Layer l : {Layer::li, Layer::m1, Layer::mcon})
            for (size_t i = 0; i < out.shapes.size(); ++i) {
                const Shape& a = out.shapes[i];
                if (a.layer != l) continue;
                for (size_t j = i + 1; j < out.shapes.size(); ++j) {
                    const Shape& b = out.shapes[j];
                    if (b.layer != l) continue;
                    if (l == Layer::mcon && a.r == b.r && a.net == b.net) continue;
                    // pieces of one net that merge through a third piece are judged by the drawn check
                    if (a.net == b.net && l != Layer::mcon) {
                        long dx = gap(a.r.x0, a.r.x1, b.r.x0, b.r.x1), dy = gap(a.r.y0, a.r.y1, b.r.y0, b.r.y1);
                        if ((dx > 0 || dy > 0) && dx < space(l) && dy < space(l) && !gap_filled(a, b))
                            throw RouteError(std::string("route: a notch in ") + magic_name(l) + " of net " + a.net, {a.net});
                        continue;
                    }
                    if (clash(a.r, a.net, b.r, b.net, space(l)))
                        throw RouteError(std::string("route: spacing on ") + magic_name(l) + " between " + a.net +
                                         " and " + b.net, {a.net, b.net});
                }
            }
        least_area(Layer::li, R("li.6"), "li.6");
        least_area(Layer::m1, R("m1.6"), "m1.6");
    }

    // Each connected piece of li1 or met1 (the full-width rails aside) holds the least area.
    void least_area(Layer layer, long least, const char* rule) const {
        std::vector<const Shape*> pieces;
        for (const Shape& s : out.shapes)
            if (s.layer == layer && !(s.r.x0 == 0 && s.r.x1 == W)) pieces.push_back(&s);
        std::vector<int> comp(pieces.size(), -1);
        int nc = 0;
        for (size_t i = 0; i < pieces.size(); ++i) {
            if (comp[i] >= 0) continue;
            std::vector<size_t> st = {i};
            comp[i] = nc;
            while (!st.empty()) {
                size_t a = st.back();
                st.pop_back();
                for (size_t j = 0; j < pieces.size(); ++j)
                    if (comp[j] < 0 && pieces[j]->net == pieces[a]->net &&
                        overlap(pieces[a]->r.x0, pieces[a]->r.x1, pieces[j]->r.x0, pieces[j]->r.x1) >= 0 &&
                        overlap(pieces[a]->r.y0, pieces[a]->r.y1, pieces[j]->r.y0, pieces[j]->r.y1) >= 0) {
                        comp[j] = nc;
                        st.push_back(j);
                    }
            }
            ++nc;
        }
        for (int c = 0; c < nc; ++c) {
            std::vector<Rect> rs;
            const Shape* c0 = nullptr;
            for (size_t i = 0; i < pieces.size(); ++i)
                if (comp[i] == c) {
                    rs.push_back(pieces[i]->r);
                    c0 = pieces[i];
                }
            long area = 0;  // of the union: each rect less what the earlier ones cover
            for (size_t i = 0; i < rs.size(); ++i)
                for (const Rect& q : subtract({rs[i]}, std::vector<Rect>(rs.begin(), rs.begin() + i)))
                    area += (q.x1 - q.x0) * (q.y1 - q.y0);
            if (area < least)
                throw RouteError(std::string("route: a piece of ") + magic_name(layer) + " of net " + c0->net +
                                 " is under the least area (" + rule + ")", {c0->net});
        }
    }

    // ---------------------------------------------------------------- pin access
    // A pin's access point is a via from its li1 to met1 on the kit's met1 track grid: the
    // mcon inside the pin's li1, the via's met1 pad clear of met1 of other nets and of the
    // cell's sides, the mcon clear of other mcons. The cell's height is a whole number of
    // track pitches, so the points are the same in R0 and MX.
    std::vector<long> track_ys() const {
        std::vector<long> v;
        for (long y = T("m1_track_offset_nm"); y < H; y += T("m1_track_pitch_nm")) v.push_back(y);
        return v;
    }
    Rect mcon_at(long x, long y) const {
        long c = R("ct.1") / 2;
        return {x - c, y - c, x + c, y + c};
    }
    Rect via_pad_at(long x, long y) const {
        long c = R("ct.1") / 2;
        return {x - c - R("m1.5"), y - c - R("m1.4"), x + c + R("m1.5"), y + c + R("m1.4")};
    }
    bool via_clear(long x, long y, const std::string& net) {
        return legal(Layer::m1, via_pad_at(x, y), net) && legal(Layer::mcon, mcon_at(x, y), net);
    }
    bool li_covers(const std::string& net, const Rect& r) const {
        std::vector<Rect> mine;
        for (const Shape& s : out.shapes)
            if (s.layer == Layer::li && s.net == net) mine.push_back(s.r);
        return subtract({r}, mine).empty();
    }

    // A possible access point of a pin: a via at (x, y) on a terminal's li1, drawn out to the
    // track where `stretch` > 0.
    struct Access {
        long x = 0, y = 0, stretch = 0;
        Rect li;
    };
    std::vector<Access> access_options(const std::string& pin) {
        const long hc = R("ct.1") / 2;
        std::vector<Access> options;
        for (const Terminal& t : terms) {
            if (t.net != pin) continue;
            long x = (t.rect.x0 + t.rect.x1) / 2;
            for (long y : track_ys()) {
                Rect li = {t.rect.x0, std::min(t.rect.y0, y - hc), t.rect.x1, std::max(t.rect.y1, y + hc)};
                long stretch = (li.y1 - li.y0) - (t.rect.y1 - t.rect.y0);
                if (stretch > T("m1_track_pitch_nm")) continue;
                if (stretch > 0 && !legal(Layer::li, li, pin)) continue;
                if (!via_clear(x, y, pin)) continue;
                options.push_back({x, y, stretch, li});
            }
        }
        std::sort(options.begin(), options.end(), [](const Access& a, const Access& b) {
            return std::tie(a.stretch, a.y, a.x) < std::tie(b.stretch, b.y, b.x);
        });
        return options;
    }
    bool pads_overlap(const Access& a, const Access& b) const {
        Rect p = via_pad_at(a.x, a.y), q = via_pad_at(b.x, b.y);
        return overlap(p.x0, p.x1, q.x0, q.x1) > 0 && overlap(p.y0, p.y1, q.y0, q.y1) > 0;
    }
    // Two access points of different pins can be used at once: their via pads keep met1 and
    // mcon spacing.
    bool together(const Access& a, const Access& b) const {
        return !clash(via_pad_at(a.x, a.y), "a", via_pad_at(b.x, b.y), "b", R("m1.2")) &&
               !clash(mcon_at(a.x, a.y), "a", mcon_at(b.x, b.y), "b", R("ct.2"));
    }
    // The stretched li1 of two access points of different pins keeps li1 spacing.
    bool drawable(const Access& a, const Access& b) const {
        return !(a.stretch && b.stretch && clash(a.li, "a", b.li, "b", R("li.3")));
    }

    // Chooses two access points for every signal pin, least stretch first: the stretched li1 of
    // all of them drawable together, and one point of each pin usable at the same time as one
    // of every other pin. Draws the stretched li1 and keeps the vias clear of other nets' met1
    // and mcon. Error naming the pins when no choice serves them all.
    bool reserve_access(bool keep, bool inputs_only = false) {
        std::vector<std::string> pins;
        std::vector<std::vector<std::pair<int, int>>> pairs;  // per pin: two option indices
        std::vector<std::vector<Access>> options;
        for (const std::string& pin : cell.ports) {
            if (is_supply(pin)) continue;
            if (inputs_only && !is_input(pin)) continue;
            pins.push_back(pin);
            options.push_back(access_options(pin));
            const auto& o = options.back();
            std::vector<std::pair<int, int>> v;
            for (size_t i = 0; i < o.size(); ++i)
                for (size_t j = i + 1; j < o.size(); ++j)
                    if (!pads_overlap(o[i], o[j]) && (o[i].x == o[j].x || drawable(o[i], o[j])))
                        v.push_back({static_cast<int>(i), static_cast<int>(j)});
            std::stable_sort(v.begin(), v.end(), [&](auto& a, auto& b) {
                return o[a.first].stretch + o[a.second].stretch < o[b.first].stretch + o[b.second].stretch;
            });
            if (v.empty()) {
                access_short = pin;
                return false;
            }
            pairs.push_back(v);
        }
        std::vector<int> pick(pins.size(), -1);
        auto point = [&](size_t k, int which) -> const Access& {
            return options[k][which ? pairs[k][pick[k]].second : pairs[k][pick[k]].first];
        };
        // one point of each pin, all usable together
        std::function<bool(size_t, std::vector<const Access*>&)> at_once = [&](size_t k, std::vector<const Access*>& used) {
            if (k == pins.size()) return true;
            for (int which = 0; which < 2; ++which) {
                const Access& a = point(k, which);
                bool ok = true;
                for (const Access* u : used) ok = ok && together(a, *u);
                if (!ok) continue;
                used.push_back(&a);
                if (at_once(k + 1, used)) return true;
                used.pop_back();
            }
            return false;
        };
        long steps = 0;
        std::function<bool(size_t)> search = [&](size_t k) -> bool {
            if (k == pins.size()) {
                std::vector<const Access*> used;
                return at_once(0, used);
            }
            for (size_t q = 0; q < pairs[k].size(); ++q) {
                if (++steps > 100000) return false;
                pick[k] = static_cast<int>(q);
                bool ok = true;
                for (size_t m = 0; m < k && ok; ++m)
                    for (int w1 = 0; w1 < 2; ++w1)
                        for (int w2 = 0; w2 < 2; ++w2) ok = ok && drawable(point(k, w1), point(m, w2));
                if (ok && search(k + 1)) return true;
            }
            pick[k] = -1;
            return false;
        };
        if (!search(0)) {
            access_short.clear();
            return false;
        }
        for (size_t k = 0; k < pins.size(); ++k)
            for (int which = 0; which < 2; ++which) {
                const Access& a = point(k, which);
                if (a.stretch) add(Layer::li, a.li, pins[k]);
                if (keep) {
                    keepout.push_back({Layer::m1, via_pad_at(a.x, a.y), pins[k]});
                    keepout.push_back({Layer::mcon, mcon_at(a.x, a.y), pins[k]});
                }
            }
        indexed = out.shapes.size() + 1;
        return true;
    }
    std::string access_short;  // the pin that had no two points, if one pin was the reason

    // The vias kept for each pin, counted on the routed cell against its drawn shapes; kept vias
    // are alternatives, so they are not held to each other's spacing.
    int kept_access(const std::string& pin) {
        std::vector<std::pair<long, long>> mine;
        for (const Shape& k : keepout)
            if (k.net == pin && k.layer == Layer::mcon) mine.push_back({(k.r.x0 + k.r.x1) / 2, (k.r.y0 + k.r.y1) / 2});
        std::vector<Shape> none;
        std::swap(keepout, none);
        int n = 0;
        for (auto& [x, y] : mine) n += li_covers(pin, mcon_at(x, y)) && via_clear(x, y, pin);
        std::swap(keepout, none);
        return n;
    }

    bool pad_of(const std::string& pin, long x) const {
        for (auto& [key, idx] : pad_term)
            if (terms[idx].net == pin && (terms[idx].rect.x0 + terms[idx].rect.x1) / 2 == x) return true;
        return false;
    }

    // Routes, then chooses the pins' access points on the routed cell. Where the routed cell
    // leaves no choice, the points are chosen on the unrouted cell, kept clear, and the cell is
    // routed again around them.
    bool is_input(const std::string& pin) const {
        for (const Device& d : cell.devices)
            if (d.d == pin || d.s == pin) return false;
        return true;
    }

    // Routes with the inputs' access points kept clear (their licon pads are known before
    // routing), then chooses the outputs' points on the routed cell. Where the routed cell
    // leaves no choice, every pin's points are kept clear first and the cell is routed again.
    void route_with_access() {
        const std::vector<Shape> before = out.shapes;
        const int vias0 = out.vias;
        for (const std::string& pin : cell.ports)
            if (!is_supply(pin))
                for (const Access& a : access_options(pin)) {
                    avoid.push_back({Layer::m1, via_pad_at(a.x, a.y), pin});
                    if (a.stretch) avoid.push_back({Layer::li, a.li, pin});
                }
        if (reserve_access(true, true)) {
            route_all();
            if (reserve_access(false)) return;
        }
        out.shapes = before;
        out.vias = vias0;
        keepout.clear();
        indexed = out.shapes.size() + 1;
        if (!reserve_access(true)) {
            dump_refused();
            std::vector<std::string> pins;
            if (!access_short.empty()) pins.push_back(access_short);
            else for (const std::string& p : cell.ports) if (!is_supply(p)) pins.push_back(p);
            throw RouteError(access_short.empty() ? "pin access: no two access points for every pin at once"
                                                  : "pin access: " + access_short + " has fewer than two access points on the met1 track grid",
                             pins);
        }
        route_all();
        for (const std::string& pin : cell.ports)
            if (!is_supply(pin) && kept_access(pin) < 2) {
                dump_refused();
                throw RouteError("pin access: " + pin + " lost an access point in routing", {pin});
            }
    }

    // Counts each signal pin's access points on the finished cell; fewer than two is a refusal.
    void count_pin_access() {
        out.width = W;
        out.height = H;
        for (const std::string& pin : cell.ports) {
            if (is_supply(pin)) continue;
            int n = count_access_points(out, tech, pin);
            out.access_points[pin] = n;
            if (n < 2)
                throw RouteError("pin access: " + pin + " has " + std::to_string(n) +
                                 " access point on the met1 track grid after routing, not 2", {pin});
        }
    }
    void label_pins() {
        const long site = T("site_nm"), c = R("ct.1") / 2;
        int port = 0;
        for (const std::string& p : cell.ports) {
            ++port;
            PinLabel lb;
            lb.name = p;
            lb.port = port;
            if (p == "VGND") {
                lb.layer = Layer::m1;
                lb.use = "ground";
                lb.r = {site / 2 - c, -c, site / 2 + c, c};
                out.labels.push_back(lb);
                lb.r = {site / 2 - c, H - c, site / 2 + c, H + c};
                out.labels.push_back(lb);
            } else if (p == "VPWR") {
                lb.layer = Layer::m1;
                lb.use = "power";
                lb.r = {site / 2 - c, row - c, site / 2 + c, row + c};
                out.labels.push_back(lb);
            } else if (p == "VPB") {
                lb.layer = Layer::nwell;
                lb.use = "power";
                lb.r = {site / 2 - c, row - c, site / 2 + c, row + c};
                out.labels.push_back(lb);
            } else if (p == "VNB") {
                lb.layer = Layer::pwell;
                lb.use = "ground";
                lb.r = {site / 2 - c, -c, site / 2 + c, c};
                out.labels.push_back(lb);
                lb.r = {site / 2 - c, H - c, site / 2 + c, H + c};
                out.labels.push_back(lb);
            } else {
                auto it = pin_rect.find(p);
                if (it == pin_rect.end()) throw Error("draw: port " + p + " has no li1 in the cell");
                bool gate = false, diff = false;
                for (const Device& d : cell.devices) {
                    gate |= d.g == p;
                    diff |= d.d == p || d.s == p;
                }
                lb.layer = Layer::li;
                lb.use = diff ? "signal output" : "signal input";
                lb.r = it->second;
                out.labels.push_back(lb);
            }
        }
    }

public:
    Layout draw() {
        setup();
        init_rail_groups();
        count_regions();
        for (int r = 0; r < 2; ++r) draw_row(r);
        draw_remote_pads();
        draw_crossings();
        draw_rails_and_wells();
        route_with_access();
        fill_notches();
        self_check();
        count_pin_access();
        label_pins();
        out.cell = cell.name;
        out.width = W;
        out.height = H;
        return out;
    }
};

}  // namespace

Rect notch_fill(const Rect& a, const Rect& b, long width) {
    const bool apart_x = a.x1 <= b.x0 || b.x1 <= a.x0, apart_y = a.y1 <= b.y0 || b.y1 <= a.y0;
    const long overlap = apart_x ? std::min(a.y1, b.y1) - std::max(a.y0, b.y0) : std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    // a joint narrower than the width reaches a width into each piece across the gap too, so
    // that the corners of the two pieces leave no neck
    const bool reach = (apart_x && apart_y) || overlap < width;
    auto span = [&](long a0, long a1, long b0, long b1, bool apart, long& lo, long& hi) {
        if (apart) {
            lo = std::min(a1, b1);
            hi = std::max(a0, b0);
            if (reach) {
                lo -= width;
                hi += width;
            }
            return;
        }
        lo = std::max(a0, b0);
        hi = std::min(a1, b1);
        if (hi - lo < width) {
            const long first = lo;
            lo = std::min(lo, hi - width);
            hi = std::max(hi, first + width);
        }
    };
    Rect g;
    span(a.x0, a.x1, b.x0, b.x1, apart_x, g.x0, g.x1);
    span(a.y0, a.y1, b.y0, b.y1, apart_y, g.y0, g.y1);
    return g;
}

int count_access_points(const Layout& l, const Tech& t, const std::string& pin) {
    const long hc = t.r("ct.1") / 2, ex = hc + t.r("m1.5"), ey = hc + t.r("m1.4");
    std::vector<Rect> li;
    for (const Shape& s : l.shapes)
        if (s.layer == Layer::li && s.net == pin) li.push_back(s.r);
    std::set<long> xs;
    for (const Rect& r : li) {
        xs.insert((r.x0 + r.x1) / 2);
        xs.insert(r.x0 + hc);
        xs.insert(r.x1 - hc);
    }
    std::vector<Rect> taken;
    for (long y = t.t("m1_track_offset_nm"); y < l.height; y += t.t("m1_track_pitch_nm"))
        for (long x : xs) {
            Rect m = {x - hc, y - hc, x + hc, y + hc};
            Rect pad = {x - ex, y - ey, x + ex, y + ey};
            if (!subtract({m}, li).empty()) continue;
            if (pad.x0 < t.r("m1.2") / 2 || pad.x1 > l.width - t.r("m1.2") / 2) continue;
            bool clear = true;
            for (const Shape& s : l.shapes) {
                if (s.layer == Layer::m1 && s.net != pin && clash(pad, pin, s.r, s.net, t.r("m1.2"))) clear = false;
                if (s.layer == Layer::mcon && !(s.r == m) && clash(m, "", s.r, " ", t.r("ct.2"))) clear = false;
                if (!clear) break;
            }
            if (!clear) continue;
            bool apart = true;
            for (const Rect& q : taken)
                if (overlap(pad.x0, pad.x1, q.x0, q.x1) > 0 && overlap(pad.y0, pad.y1, q.y0, q.y1) > 0) apart = false;
            if (apart) taken.push_back(pad);
        }
    return static_cast<int>(taken.size());
}

Layout draw_cell(const Subckt& cell, const Tech& tech, const Placement& p) {
    Drawer d(cell, tech, p);
    return d.draw();
}

std::string write_mag(const Layout& l, const std::vector<std::string>& header) {
    std::ostringstream o;
    o << "magic\n";
    for (const std::string& h : header) o << "# " << h << "\n";
    o << "tech sky130A\nmagscale 1 2\ntimestamp 0\n";
    std::vector<Rect> by[kLayers];
    for (const Shape& s : l.shapes) by[static_cast<int>(s.layer)].push_back(s.r);
    auto get = [&](Layer x) { return by[static_cast<int>(x)]; };
    auto cat = [](std::vector<Rect> a, const std::vector<Rect>& b) {
        a.insert(a.end(), b.begin(), b.end());
        return a;
    };
    std::vector<std::pair<Layer, std::vector<Rect>>> sections = {
        {Layer::nwell, get(Layer::nwell)},
        {Layer::pwell, get(Layer::pwell)},
        {Layer::nchan, get(Layer::nchan)},
        {Layer::pchan, get(Layer::pchan)},
        {Layer::ndiff, subtract(get(Layer::ndiff), cat(get(Layer::nchan), get(Layer::ndiffc)))},
        {Layer::pdiff, subtract(get(Layer::pdiff), cat(get(Layer::pchan), get(Layer::pdiffc)))},
        {Layer::ndiffc, get(Layer::ndiffc)},
        {Layer::pdiffc, get(Layer::pdiffc)},
        {Layer::poly, subtract(get(Layer::poly), cat(cat(get(Layer::nchan), get(Layer::pchan)), get(Layer::polycont)))},
        {Layer::polycont, get(Layer::polycont)},
        {Layer::li, subtract(get(Layer::li), cat(cat(get(Layer::ndiffc), get(Layer::pdiffc)), cat(get(Layer::polycont), get(Layer::mcon))))},
        {Layer::mcon, get(Layer::mcon)},
        {Layer::m1, subtract(get(Layer::m1), get(Layer::mcon))},
    };
    auto u = [](long nm) {
        if (nm % 5) throw Error("mag: a coordinate off the 5 nm grid: " + std::to_string(nm));
        return nm / 5;
    };
    for (auto& [layer, rects] : sections) {
        if (rects.empty()) continue;
        std::sort(rects.begin(), rects.end(), [](const Rect& a, const Rect& b) {
            return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
        });
        rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
        o << "<< " << magic_name(layer) << " >>\n";
        for (const Rect& r : rects) o << "rect " << u(r.x0) << " " << u(r.y0) << " " << u(r.x1) << " " << u(r.y1) << "\n";
    }
    o << "<< labels >>\n";
    for (const PinLabel& p : l.labels) {
        o << "flabel " << magic_name(p.layer) << " s " << u(p.r.x0) << " " << u(p.r.y0) << " " << u(p.r.x1) << " "
          << u(p.r.y1) << " 0 FreeSans 200 0 0 0 " << p.name << "\n";
        std::string cls;
        if (p.use == "power") cls = (p.layer == Layer::m1 ? "power bidirectional abutment" : "power bidirectional");
        else if (p.use == "ground") cls = (p.layer == Layer::m1 ? "ground bidirectional abutment" : "ground bidirectional");
        else cls = p.use;
        o << "port " << p.port << " nsew " << cls << "\n";
    }
    o << "<< properties >>\n";
    o << "string FIXED_BBOX 0 0 " << u(l.width) << " " << u(l.height) << "\n";
    o << "string LEFclass CORE\nstring LEFsite prstk_dbl\nstring LEFsymmetry X Y\n";
    std::map<std::string, std::string> hints;
    for (const auto& [name, r] : l.hints)
        hints[name] += " " + std::to_string(u(r.x0)) + " " + std::to_string(u(r.y0)) + " " + std::to_string(u(r.x1)) +
                       " " + std::to_string(u(r.y1));
    // Magic's own form of a mask hint, which plain Magic paints in gds write. Magic 8.3.629 warns
    // on every rectangle of it; tech/magic_load.tcl sets the hints itself so that its loads are silent.
    for (const auto& [name, v] : hints) o << "string MASKHINTS_" << name << v << "\n";
    o << "<< end >>\n";
    return o.str();
}

}  // namespace prstk
