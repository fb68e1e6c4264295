// Tests of prstk-place's z3 placement and its drawn output.
#include <catch2/catch_test_macros.hpp>

#include <string>

#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "place/layout.hpp"
#include "place/placer.hpp"
#include "place/tech.hpp"

using namespace prstk;

namespace {
const std::string root = PRSTK_ROOT;
Tech tech() { return load_tech(root + "/tech/sky130.toml"); }
Subckt cdl(const std::string& name) { return read_cdl(root + "/tests/cases/place/" + name + ".cdl", name); }
}  // namespace

TEST_CASE("least width: one column is 950 nm, each more column 430 nm", "[place]") {
    Tech t = tech();
    // 2 x 135 (edge) + 2 x (40 + 170 + 55) (end contacts) + 150 (gate) = 950
    CHECK(least_width_nm(t, 1) == 950);
    CHECK(least_width_nm(t, 2) == 1380);
    CHECK(least_width_nm(t, 3) == 1810);
}

TEST_CASE("NAND2 core: the placer's width is the hand count, 3 sites", "[place]") {
    // By hand: one gate column needs 950 nm, more than 2 sites (920 nm); two columns need
    // 1380 nm, exactly 3 sites, and hold the NAND2 in one row (n: VGND-B-n1-A-Y, p: VPWR-B-Y-A-VPWR).
    Placer p(cdl("nand2_core"), tech(), PlaceOptions{});
    Placement pl = p.solve();
    CHECK(pl.sites == 3);
    CHECK(pl.breaks == 0);
}

TEST_CASE("AOI21 core: the placer's width is the hand count, 3 sites", "[place]") {
    // By hand: three nfets need two gate columns (two rows hold two a column), so at least
    // 1380 nm = 3 sites; two columns suffice: lower row n VGND-B1-Y-A1-a1_n under p VPWR-B1-pu-A1-Y,
    // upper row n a1_n-A2-VGND under p pu-A2-Y.
    Placer p(cdl("aoi21_core"), tech(), PlaceOptions{});
    Placement pl = p.solve();
    CHECK(pl.sites == 3);
    CHECK(pl.cols == 2);
}

TEST_CASE("an undecided solve is an error, not a layout", "[place]") {
    Subckt c = cdl("aoi21_core");
    Placer first(c, tech(), PlaceOptions{});
    Placement pl = first.solve();
    REQUIRE(pl.stats.count("rlimit count"));
    auto used = static_cast<unsigned long>(pl.stats.at("rlimit count"));
    REQUIRE(used > 10);
    // with exactly what the first solve used, the same solve is decided again ...
    PlaceOptions enough;
    enough.rlimit = used;
    Placer again(c, tech(), enough);
    CHECK(again.solve().sites == pl.sites);
    // ... and with 1% less it is not: the limit is just too small
    PlaceOptions tight;
    tight.rlimit = used - used / 100;
    Placer second(c, tech(), tight);
    try {
        second.solve();
        FAIL("a solve within rlimit " << tight.rlimit << " was decided; it took " << used);
    } catch (const Error& e) {
        CHECK(std::string(e.what()).find("undecided") != std::string::npos);
    }
}

TEST_CASE("a fixed seed gives the same .mag on a second run", "[place]") {
    Subckt c = cdl("nand2_core");
    Tech t = tech();
    auto once = [&] {
        Placer p(c, t, PlaceOptions{});
        for (int i = 0; i < 20; ++i) {
            Placement pl = p.solve();
            try {
                return write_mag(draw_cell(c, t, pl), {"test"});
            } catch (const RouteError&) {
                p.exclude(pl);
            }
        }
        throw Error("nand2_core did not route");
    };
    std::string a = once(), b = once();
    CHECK(a == b);
    CHECK(a.find("<< scnmos >>") != std::string::npos);
}

TEST_CASE("a missing rule in the rule file is an error", "[place]") {
    Tech t = tech();
    t.rule.erase("poly.2");
    CHECK_THROWS_AS(t.r("poly.2"), Error);
    CHECK_THROWS_AS(load_tech(root + "/tests/cases/place/no_such_rules.toml"), Error);
}
