// Tests of prstk-place: the z3 placement, the generator's run and the drawn cell.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <tuple>

#include "char/extracted.hpp"
#include "common/error.hpp"
#include "geom/check.hpp"
#include "place/geometry.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"
#include "place/generate.hpp"
#include "place/layout.hpp"
#include "place/placer.hpp"
#include "place/tech.hpp"

using namespace prstk;

namespace {
const std::string root = PRSTK_ROOT;
Tech tech() { return load_tech(root + "/tech/sky130.toml"); }
Subckt cdl(const std::string& name) { return read_cdl(root + "/tests/cases/place/" + name + ".cdl", name); }

// how many diffusion regions of one net a placement draws (a region shared by two fingers counts once)
int regions_of(const Placement& p, const std::string& net) {
    int n = 0;
    for (int r = 0; r < 2; ++r)
        for (bool nfet : {true, false}) {
            std::vector<const PlacedFinger*> fs;
            for (const PlacedFinger& f : p.fingers)
                if (f.row == r && f.nfet == nfet) fs.push_back(&f);
            std::sort(fs.begin(), fs.end(), [](auto* a, auto* b) { return a->col < b->col; });
            for (size_t i = 0; i < fs.size(); ++i) {
                bool shared_left = i > 0 && fs[i - 1]->col + 1 == fs[i]->col;
                if (fs[i]->left() == net && !shared_left) ++n;
                if (fs[i]->right() == net) ++n;
            }
        }
    return n;
}

// the licon of the gate at (row, col): in its own row's channel, or in the other row's where remote
std::pair<int, int> licon_key(const Placement& p, int row, int col) {
    return p.remote.count({row, col}) ? std::make_pair(1 - row, col) : std::make_pair(row, col);
}

bool holds_finger(const Cause& cause, int row, int col) {
    for (const Cause::At& a : cause.fingers)
        if (a.row == row && a.col == col) return true;
    return false;
}

bool holds_licon(const Cause& cause, std::pair<int, int> key) {
    for (auto& [r, c, h] : cause.polycont)
        if (r == key.first && c == key.second) return true;
    return false;
}

// a cause as sets, so that two causes compare whatever their order
std::pair<std::set<std::tuple<int, int, int, int, bool>>, std::set<std::tuple<int, int, int>>> as_sets(const Cause& cause) {
    std::set<std::tuple<int, int, int, int, bool>> fingers;
    for (const Cause::At& a : cause.fingers) fingers.insert({a.device, a.index, a.row, a.col, a.flip});
    return {fingers, {cause.polycont.begin(), cause.polycont.end()}};
}

// another half column for a licon, within the three that its gate column offers
int moved_licon(int col, int h) { return 2 * col + (h - 2 * col + 1) % 3; }

Placement mirror_of(const Placement& p) {
    Placement mirror = p;
    for (PlacedFinger& f : mirror.fingers) {
        f.col = p.cols - 1 - f.col;
        f.flip = !f.flip;
    }
    mirror.polycont.clear();
    for (auto& [key, h] : p.polycont) mirror.polycont[{key.first, p.cols - 1 - key.second}] = 2 * p.cols - h;
    mirror.remote.clear();
    for (auto& [r, c] : p.remote) mirror.remote.insert({r, p.cols - 1 - c});
    return mirror;
}
}  // namespace

TEST_CASE("least width: one column is 950 nm, each more column 430 nm", "[place]") {
    Tech t = tech();
    // 2 x 135 (edge) + 2 x (40 + 170 + 55) (end contacts) + 150 (gate) = 950
    CHECK(least_width_nm(t, 1) == 950);
    CHECK(least_width_nm(t, 2) == 1380);
    CHECK(least_width_nm(t, 3) == 1810);
    // 3 sites (1380 nm) hold two columns, 4 sites (1840 nm) three
    CHECK(columns_for_sites(t, 2) == 0);
    CHECK(columns_for_sites(t, 3) == 2);
    CHECK(columns_for_sites(t, 4) == 3);
}

TEST_CASE("counted bound: the NAND2 core needs 3 sites, by its gate columns", "[place]") {
    // By hand: two nfets and two pfets on gates A and B share two columns; two columns fit 3 sites.
    WidthBound b = least_sites(cdl("nand2_core"), tech());
    CHECK(b.sites == 3);
}

TEST_CASE("NAND2 core: the generator's width is the hand count, 3 sites", "[place]") {
    // By hand: one row, n VGND-B-n1-A-Y and p VPWR-B-Y-A-VPWR in two columns, 1380 nm = 3 sites.
    GenerateOptions opt;
    Generated g = generate(cdl("nand2_core"), tech(), opt);
    CHECK(g.placement.sites == 3);
    CHECK(g.placement.breaks == 0);
    for (const std::string pin : {"A", "B", "Y"}) CHECK(g.layout.access_points.at(pin) >= 2);
}

TEST_CASE("folding: each device's fingers add up to its W; a W that no fold gives back fails", "[place]") {
    // 2000 nm folds into three fingers of 666.7 nm, 665 nm on the grid, or four of 500 nm: only
    // the four give 2000 nm back. 780 nm needs two fingers of 390 nm, under 420 nm.
    Subckt c = parse_cdl(".SUBCKT fold A VGND VNB VPB VPWR Y\n"
                         "MN1 Y A VGND VNB nfet_01v8 w=2 l=0.15\n"
                         "MP1 Y A VPWR VPB pfet_01v8_hvt w=2 l=0.15\n"
                         ".ENDS\n",
                         "fold", "a test");
    GenerateOptions opt;
    opt.route = false;
    Generated g = generate(c, tech(), opt);
    std::map<int, long> total;
    for (const PlacedFinger& f : g.placement.fingers) total[f.device] += f.w_nm;
    CHECK(total.at(0) == 2000);
    CHECK(total.at(1) == 2000);

    c.devices[0].w_um = 0.78;
    CHECK_THROWS_WITH(generate(c, tech(), opt), Catch::Matchers::ContainsSubstring("add up to it"));
}

TEST_CASE("junction objective: the reverse-biased net gets the shared region, in both orders", "[place]") {
    // Three nfets at two gate columns and 3 sites: either X is shared (MA and MC side by side,
    // MB alone) or n1 is (MA and MB side by side, MC alone); the other net gets two end regions.
    Tech t = tech();
    const long inner = region_junction_fA(t, true, 650, true), end = region_junction_fA(t, true, 650, false);
    REQUIRE(2 * end > inner);
    for (const std::string name : {"junction_choice", "junction_choice_reversed"}) {
        Subckt c = read_cdl(root + "/tests/cases/place/" + name + ".cdl", "junction_choice");
        Budget budget;
        PlaceOptions high_x;
        high_x.rest = {{"X", Rest::high}, {"n1", Rest::low}, {"A", Rest::low}, {"B", Rest::low}, {"C", Rest::low}};
        std::optional<Placement> p = Placer(c, t, high_x, 2, budget).solve();
        REQUIRE(p);
        CHECK(p->junction_fA == inner);
        CHECK(regions_of(*p, "X") == 1);
        PlaceOptions floating_n1 = high_x;
        floating_n1.rest["X"] = Rest::low;
        floating_n1.rest["n1"] = Rest::floating;
        p = Placer(c, t, floating_n1, 2, budget).solve();
        REQUIRE(p);
        CHECK(p->junction_fA == inner);
        CHECK(regions_of(*p, "n1") == 1);
    }
}

TEST_CASE("a refusal's cause forbids its placement and not its mirror image, in both orders", "[place]") {
    Subckt c = cdl("nand2_core");
    Tech t = tech();
    Budget budget;
    Placer placer(c, t, PlaceOptions{}, 2, budget);
    std::optional<Placement> p = placer.solve();
    REQUIRE(p);
    Placement mirror = *p;
    for (PlacedFinger& f : mirror.fingers) {
        f.col = p->cols - 1 - f.col;
        f.flip = !f.flip;
    }
    mirror.polycont.clear();
    for (auto& [key, h] : p->polycont) mirror.polycont[{key.first, p->cols - 1 - key.second}] = 2 * p->cols - h;
    Cause cause;
    for (const PlacedFinger& f : p->fingers) cause.fingers.push_back({f.device, f.index, f.row, f.col, f.flip});
    Cause reversed = cause;
    std::reverse(reversed.fingers.begin(), reversed.fingers.end());
    for (const Cause* k : {&cause, &reversed}) {
        CHECK(matches(*k, *p));
        CHECK_FALSE(matches(*k, mirror));
    }
    placer.forbid(reversed);
    for (int i = 0; i < 3; ++i) {
        std::optional<Placement> next = placer.solve();
        if (!next) break;
        CHECK_FALSE(matches(cause, *next));
        Cause more;
        for (const PlacedFinger& f : next->fingers) more.fingers.push_back({f.device, f.index, f.row, f.col, f.flip});
        placer.forbid(more);
    }
}

TEST_CASE("a cause naming a finger or place the cell lacks is an error", "[place]") {
    Subckt c = cdl("nand2_core");
    Budget budget;
    Placer placer(c, tech(), PlaceOptions{}, 2, budget);
    Cause none;
    CHECK_THROWS_AS(placer.forbid(none), Error);
    Cause off;
    off.fingers.push_back({0, 0, 0, 7, false});
    CHECK_THROWS_AS(placer.forbid(off), Error);
    Cause unknown;
    unknown.fingers.push_back({9, 0, 0, 0, false});
    CHECK_THROWS_AS(placer.forbid(unknown), Error);
}

TEST_CASE("the rlimit bounds the whole run, and a run that it cuts short is an error", "[place]") {
    Subckt c = cdl("aoi21_core");
    Tech t = tech();
    Generated first = generate(c, t, GenerateOptions{});
    REQUIRE(first.rlimit_used > 1000);
    for (unsigned long limit : {first.rlimit_used, first.rlimit_used / 2, first.rlimit_used / 4, 1000UL}) {
        GenerateOptions opt;
        opt.rlimit = limit;
        try {
            Generated g = generate(c, t, opt);
            CHECK(g.rlimit_used <= limit);
        } catch (const Error& e) {
            CHECK(std::string(e.what()).find("undecided") != std::string::npos);
        }
    }
    GenerateOptions starved;
    starved.rlimit = 1000;
    CHECK_THROWS_AS(generate(c, t, starved), Error);
}

TEST_CASE("a width limit under the counted bound is an error before z3 runs", "[place]") {
    Subckt c = cdl("aoi21_core");
    GenerateOptions opt;
    opt.max_sites = least_sites(c, tech()).sites - 1;
    try {
        generate(c, tech(), opt);
        FAIL("a placement came out narrower than the counted bound");
    } catch (const Error& e) {
        CHECK(std::string(e.what()).find("counted bound") != std::string::npos);
    }
}

TEST_CASE("a router refusal's cause holds the fingers and licons around its nets only, in both orders", "[place]") {
    // refusal_local: the router refuses X in the first placement at three gate columns, and the
    // Z stack stands apart. junction_choice_reversed: the first placement at two gate columns is
    // refused on X, and the finger of A on X has its licon in the other row's channel.
    struct Case {
        std::string file, cell;
        int cols;
        bool apart;  // some finger stands away from the refused nets
    };
    Tech t = tech();
    for (const Case& k : {Case{"refusal_local", "refusal_local", 3, true},
                          Case{"junction_choice_reversed", "junction_choice", 2, false}}) {
        std::cout << "cause_of: " << k.file << " at " << k.cols << " gate columns\n";
        Subckt c = read_cdl(root + "/tests/cases/place/" + k.file + ".cdl", k.cell);
        Budget budget;
        Placer placer(c, t, PlaceOptions{}, k.cols, budget);
        std::optional<Placement> p = placer.solve();
        REQUIRE(p);

        // the router's own refusal of the first placement
        std::optional<RouteError> refusal;
        try {
            draw_cell(c, t, *p);
        } catch (const RouteError& e) {
            refusal = e;
        }
        REQUIRE(refusal);
        REQUIRE_FALSE(refusal->nets.empty());
        std::cout << "  refused: " << refusal->what() << "\n";
        const std::set<std::string> nets(refusal->nets.begin(), refusal->nets.end());
        auto on_nets = [&](const PlacedFinger& f) { return nets.count(f.d) || nets.count(f.g) || nets.count(f.s); };
        Cause cause = cause_of(*p, *refusal);
        std::cout << "  cause: " << cause.fingers.size() << " of " << p->fingers.size() << " fingers, "
                  << cause.polycont.size() << " of " << p->polycont.size() << " licons\n";

        // each finger on a refused net and its licon are in the cause; another finger only
        // beside them in their row
        std::map<int, std::pair<int, int>> span;
        for (const PlacedFinger& f : p->fingers)
            if (on_nets(f)) {
                auto it = span.find(f.row);
                if (it == span.end()) span[f.row] = {f.col, f.col};
                else it->second = {std::min(it->second.first, f.col), std::max(it->second.second, f.col)};
            }
        REQUIRE_FALSE(span.empty());
        for (const PlacedFinger& f : p->fingers) {
            INFO("M" << c.devices[f.device].name << "." << f.index << " row " << f.row << " col " << f.col);
            auto it = span.find(f.row);
            const bool beside = it != span.end() && f.col >= it->second.first - 1 && f.col <= it->second.second + 1;
            CHECK(holds_finger(cause, f.row, f.col) == beside);
            if (on_nets(f)) CHECK(holds_licon(cause, licon_key(*p, f.row, f.col)));
        }
        // a licon is in the cause where it stands at a finger of the cause, in that finger's
        // channel or as that finger's remote licon
        for (auto& [key, h] : p->polycont) {
            INFO("licon row " << key.first << " col " << key.second);
            const std::pair<int, int> other{1 - key.first, key.second};
            const bool wanted = holds_finger(cause, key.first, key.second) ||
                                (holds_finger(cause, other.first, other.second) && p->remote.count(other));
            CHECK(holds_licon(cause, key) == wanted);
        }

        // the refused placement is excluded
        CHECK(matches(cause, *p));

        // a placement that differs only away from the refused nets holds the cause all the same
        if (k.apart) {
            REQUIRE(cause.fingers.size() < p->fingers.size());
            Placement apart = *p;
            for (PlacedFinger& f : apart.fingers)
                if (!holds_finger(cause, f.row, f.col)) f.flip = !f.flip;
            for (auto& [key, h] : apart.polycont)
                if (!holds_licon(cause, key)) h = moved_licon(key.second, h);
            CHECK(matches(cause, apart));
        }

        // a placement that differs at a finger on a refused net, or at its licon, does not
        for (size_t i = 0; i < p->fingers.size(); ++i) {
            const PlacedFinger& f = p->fingers[i];
            if (!on_nets(f)) continue;
            INFO("M" << c.devices[f.device].name << "." << f.index);
            Placement flipped = *p;
            flipped.fingers[i].flip = !f.flip;
            CHECK_FALSE(matches(cause, flipped));
            Placement moved = *p;
            const std::pair<int, int> key = licon_key(*p, f.row, f.col);
            REQUIRE(moved.polycont.count(key));
            moved.polycont[key] = moved_licon(key.second, moved.polycont[key]);
            CHECK_FALSE(matches(cause, moved));
        }

        // the mirror image is allowed
        CHECK_FALSE(matches(cause, mirror_of(*p)));

        // the cause does not hang on the order of the fingers or of the nets
        Placement reversed = *p;
        std::reverse(reversed.fingers.begin(), reversed.fingers.end());
        CHECK(as_sets(cause_of(reversed, *refusal)) == as_sets(cause));
        std::vector<std::string> two = {refusal->nets.front()};
        for (const PlacedFinger& f : p->fingers)
            if (!holds_finger(cause, f.row, f.col) && !is_supply(f.d)) two.push_back(f.d);
        if (two.size() > 1) {
            two.resize(2);
            std::vector<std::string> owt = {two[1], two[0]};
            Cause both = cause_of(*p, RouteError("route: nets still conflict", two));
            CHECK(as_sets(cause_of(*p, RouteError("route: nets still conflict", owt))) == as_sets(both));
            CHECK(both.fingers.size() > cause.fingers.size());
        }

        // z3 offers no placement that holds the cause once it is forbidden
        placer.forbid(cause);
        for (int i = 0; i < 3; ++i) {
            std::optional<Placement> next = placer.solve();
            if (i == 0) REQUIRE(next);
            if (!next) break;
            CHECK_FALSE(matches(cause, *next));
            Cause whole;
            for (const PlacedFinger& f : next->fingers) whole.fingers.push_back({f.device, f.index, f.row, f.col, f.flip});
            for (auto& [key, h] : next->polycont) whole.polycont.emplace_back(key.first, key.second, h);
            placer.forbid(whole);
        }
    }
}

TEST_CASE("a cell that routes at no width up to the limit is an error, not a layout", "[place]") {
    // By hand: lone_nfet's X is one contact of li1 with fewer than two access points, so the
    // router refuses every placement. Its counted bound is 3 sites; the limit of 4 sites gives
    // two widths, and the refusals of a row assignment are not capped, so that each width ends
    // when z3 has no placement left.
    Subckt c = cdl("lone_nfet");
    Tech t = tech();
    REQUIRE(least_sites(c, t).sites == 3);
    GenerateOptions opt;
    opt.max_sites = 4;
    opt.refusals_per_width = 1000;
    opt.progress = &std::cout;
    std::string message;
    try {
        Generated g = generate(c, t, opt);
        FAIL("a layout of " << g.placement.sites << " sites came out");
    } catch (const RouteError& e) {
        FAIL("the router's refusal came out of the run: " << e.what());
    } catch (const Error& e) {
        message = e.what();
    }
    CHECK_THAT(message, Catch::Matchers::StartsWith("place: no placement of lone_nfet routes within 4 sites"));
    for (const std::string width : {"3 sites (2 gate columns", "4 sites (3 gate columns"}) {
        INFO(width);
        CHECK_THAT(message, Catch::Matchers::ContainsSubstring(width + ", rows 1): refused: pin access"));
        CHECK_THAT(message, Catch::Matchers::ContainsSubstring(width + ", rows free): no placement left after"));
    }
    for (const std::string never : {"routed", "undecided", ": 1000 refusals", "5 sites"})
        CHECK_THAT(message, !Catch::Matchers::ContainsSubstring(never));
}

TEST_CASE("a fixed seed gives the same .mag on a second run", "[place]") {
    Subckt c = cdl("nand2_core");
    Tech t = tech();
    auto once = [&] { return write_mag(generate(c, t, GenerateOptions{}).layout, {"test"}); };
    std::string a = once(), b = once();
    CHECK(a == b);
    CHECK(a.find("<< scnmos >>") != std::string::npos);
}

TEST_CASE("pin access: met1 of another net over a pin's points leaves it short", "[place]") {
    Subckt c = cdl("nand2_core");
    Tech t = tech();
    Layout l = generate(c, t, GenerateOptions{}).layout;
    const int before = count_access_points(l, t, "A");
    CHECK(before >= 2);
    // a met1 strip of net Y over every li1 of A
    for (const Shape& s : std::vector<Shape>(l.shapes))
        if (s.layer == Layer::li && s.net == "A") l.shapes.push_back({Layer::m1, {s.r.x0 - 200, s.r.y0, s.r.x1 + 200, s.r.y1}, "Y"});
    CHECK(count_access_points(l, t, "A") == 0);
    // met1 of A itself over the same places keeps them
    Layout own = generate(c, t, GenerateOptions{}).layout;
    for (const Shape& s : std::vector<Shape>(own.shapes))
        if (s.layer == Layer::li && s.net == "A") own.shapes.push_back({Layer::m1, s.r, "A"});
    CHECK(count_access_points(own, t, "A") == before);
}

TEST_CASE("a missing rule in the rule file is an error", "[place]") {
    Tech t = tech();
    t.rule.erase("poly.2");
    CHECK_THROWS_AS(t.r("poly.2"), Error);
    t.coef.erase("n_edge_pA_um");
    CHECK_THROWS_AS(t.junction("n_edge_pA_um"), Error);
    CHECK_THROWS_AS(load_tech(root + "/tests/cases/place/no_such_rules.toml"), Error);
}

TEST_CASE("recipe: the vector is read, and a missing, short or garbled one fails", "[recipe]") {
    Recipe r = read_recipe(root + "/tests/cases/recipe/good.toml");
    CHECK(r.cell == "prstk_aoi21_1");
    CHECK(r.vector.at("A1") == 0);
    CHECK(r.vector.size() == 3);
    for (const std::string bad : {"no_vector", "garbled_vector", "short_vector", "garbled", "no_such_recipe"})
        CHECK_THROWS_AS(read_recipe(root + "/tests/cases/recipe/" + bad + ".toml"), Error);
}

TEST_CASE("resting values of the split-footer AOI21 asleep at 000", "[recipe]") {
    Subckt c = read_cdl(root + "/tests/cases/recipe/aoi21_split.cdl", "prstk_aoi21_1");
    Recipe r = read_recipe(root + "/tests/cases/recipe/good.toml");
    auto rest = resting_values(c, r);
    // by hand: every pull-up pfet conducts, both footers are off, SLEEP_B is pulled low
    CHECK(rest.at("Y") == Rest::high);
    CHECK(rest.at("pu") == Rest::high);
    CHECK(rest.at("SLEEP_B") == Rest::low);
    CHECK(rest.at("sb_mid") == Rest::low);
    CHECK(rest.at("a1_n") == Rest::floating);
    CHECK(rest.at("sleep_na") == Rest::floating);
    CHECK(rest.at("sleep_nb") == Rest::floating);
    // at 100 the A1 nfet conducts and a1_n joins Y
    r.vector["A1"] = 1;
    rest = resting_values(c, r);
    CHECK(rest.at("a1_n") == Rest::high);
    CHECK(rest.at("sleep_na") == Rest::floating);
}

TEST_CASE("geometry check: a perimeter 6% off or an area 6% off fails, 4% passes", "[geometry]") {
    const std::string dir = root + "/tests/cases/geometry/";
    ExtractedCell base = read_extracted(dir + "base.spice", "geo");
    auto all_within = [](const std::vector<NetGeometry>& v) {
        for (const NetGeometry& g : v)
            if (!g.within) return false;
        return true;
    };
    CHECK(all_within(compare_geometry(base, base, 0.05)));
    CHECK(all_within(compare_geometry(read_extracted(dir + "edge_4pct.spice", "geo"), base, 0.05)));
    CHECK(all_within(compare_geometry(base, read_extracted(dir + "edge_4pct.spice", "geo"), 0.05)));
    for (const std::string off : {"edge_6pct", "area_6pct"}) {
        ExtractedCell c = read_extracted(dir + off + ".spice", "geo");
        CHECK_FALSE(all_within(compare_geometry(c, base, 0.05)));
        CHECK_FALSE(all_within(compare_geometry(base, c, 0.05)));
    }
    CHECK_THROWS_AS(compare_geometry(read_extracted(dir + "ps_under_w.spice", "geo"), base, 0.05), Error);
    CHECK_THROWS_AS(read_extracted(dir + "no_such.spice", "geo"), Error);
}

TEST_CASE("geometry: the placed netlist of prstk_aoi21_1's placement has Magic's shares", "[geometry]") {
    // By hand: an inner region of two W 0.65 um fingers is 0.28 x 0.65 um, 0.182 um2, split in two
    // (0.091 um2 and a perimeter of 0.93 um each); an end region is 0.265 x 0.65 um, 0.17225 um2,
    // with a perimeter of 1.83 um; a region that runs on under a free column is 0.71 x 0.65 um,
    // 0.23075 um2 a side.
    Subckt c = read_cdl(root + "/tests/cases/recipe/aoi21_split.cdl", "prstk_aoi21_1");
    Tech t = tech();
    Generated g = generate(c, t, GenerateOptions{});
    for (const PlacedDevice& d : placed_geometry(c, t, g.placement)) {
        CHECK(d.pd_um >= d.w_nm / 1000.0);
        CHECK(d.ps_um >= d.w_nm / 1000.0);
        for (double a : {d.ad_um2, d.as_um2}) {
            if (d.w_nm != 650) continue;
            bool inner = std::fabs(a - 0.091) < 1e-9, end = std::fabs(a - 0.17225) < 1e-9;
            bool spacer = std::fabs(a - 0.23075) < 1e-9;
            CHECK((inner || end || spacer));
        }
    }
}

TEST_CASE("notch fill: a narrow overlap is widened to the metal's width and reaches into both pieces, in either order", "[place]") {
    // the two via pads of prstk_ha_1 that overlapped by 15 nm, with the 135 nm gap between them
    const Rect a{1570, 3680, 1800, 3970}, b{1785, 4105, 2015, 4395};
    const Rect fill{1660, 3830, 1925, 4245};
    CHECK(notch_fill(a, b, 140) == fill);
    CHECK(notch_fill(b, a, 140) == fill);

    // an overlap of the width itself is kept, one nm less is widened
    CHECK(notch_fill({0, 0, 500, 200}, {360, 300, 800, 500}, 140) == Rect{360, 200, 500, 300});
    CHECK(notch_fill({0, 0, 500, 200}, {361, 300, 800, 500}, 140) == Rect{360, 60, 501, 440});

    // side by side, sharing a span in y
    CHECK(notch_fill({0, 0, 200, 400}, {300, 100, 500, 500}, 140) == Rect{200, 100, 300, 400});
}

TEST_CASE("notch fill: pieces that face corner to corner are joined a width into each", "[place]") {
    CHECK(notch_fill({0, 0, 200, 200}, {300, 300, 500, 500}, 140) == Rect{60, 60, 440, 440});
    CHECK(notch_fill({300, 300, 500, 500}, {0, 0, 200, 200}, 140) == Rect{60, 60, 440, 440});
}
