// Tests of prstk-char loaded: its Liberty reader, its error share and its refusals
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>
#include <sstream>
#include <string>

#include "char/loaded.hpp"
#include "common/error.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string root = PRSTK_ROOT;

std::string case_path(const std::string& file) { return root + "/tests/cases/loaded/" + file; }

// a library around one cell's pin Y and its timing groups
std::string library_with(const std::string& timing) {
    return "library (\"made_up\") {\n"
           "  lu_table_template (\"t\") { index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.002\"); }\n"
           "  cell (\"c\") { pin (\"Y\") { direction : \"output\";\n" +
           timing + "\n  } }\n}\n";
}

LoadedOptions options() {
    LoadedOptions o;
    o.cell = "prstk_ha_1";
    o.output = "SUM";
    o.loaded = "COUT";
    o.corner = "tt_025C_1v80";
    o.netlist = root + "/tests/cases/char/prstk_ha_1.spice";
    o.liberty = case_path("two.lib");
    o.recipe = root + "/cells/prstk_ha_1/recipe.toml";
    o.schematic = root + "/cells/prstk_ha_1/prstk_ha_1.cdl";
    o.limits = root + "/signoff/prstk.limits.toml";
    o.out = std::string(PRSTK_TEST_RUNS) + "/loaded";
    return o;
}

}  // namespace

TEST_CASE("loaded: the Liberty reader takes a table on its template's index or on its own", "[loaded]") {
    const LibertyGroup lib = read_liberty(case_path("two.lib"));
    const LibertyTable delay = liberty_table(lib, "two_cell", "Y", "A", "cell_rise");
    CHECK(delay.slews_ns == std::vector<double>{0.01, 0.1, 1.5});
    CHECK(delay.loads_pf == std::vector<double>{0.0005, 0.006, 0.07});
    CHECK(delay.at(0.1, 0.006) == 0.22);
    CHECK(delay.at(1.5, 0.0005) == 0.31);
    const LibertyTable slope = liberty_table(lib, "two_cell", "Y", "A", "rise_transition");
    CHECK(slope.at(0.2, 0.07) == 0.023);
    CHECK_THROWS_WITH(slope.at(0.1, 0.006), ContainsSubstring("slew 0.1 is not a point of the table's index"));
    CHECK_THROWS_WITH(delay.at(0.1, 0.005), ContainsSubstring("load 0.005 is not a point"));
    CHECK(liberty_table(lib, "two_cell", "Y", "B", "cell_fall").at(0.01, 0.07) == 0.43);
    CHECK(liberty_pin_number(lib, "two_cell", "B", "capacitance") == 0.0032);
    CHECK(liberty_pin_number(lib, "two_cell", "X", "max_capacitance") == 0.07);
}

TEST_CASE("loaded: a missing cell, pin, timing group, table or attribute fails, naming it", "[loaded]") {
    const LibertyGroup lib = read_liberty(case_path("two.lib"));
    CHECK_THROWS_WITH(liberty_table(lib, "nokit_cell", "Y", "A", "cell_rise"), ContainsSubstring("no group cell (\"nokit_cell\")"));
    CHECK_THROWS_WITH(liberty_table(lib, "two_cell", "Z", "A", "cell_rise"), ContainsSubstring("no group pin (\"Z\")"));
    CHECK_THROWS_WITH(liberty_table(lib, "two_cell", "Y", "SLEEP", "cell_rise"), ContainsSubstring("no timing group related to SLEEP"));
    CHECK_THROWS_WITH(liberty_table(lib, "two_cell", "Y", "B", "cell_rise"), ContainsSubstring("cell_rise: no such table"));
    CHECK_THROWS_WITH(liberty_pin_number(lib, "two_cell", "X", "max_transition"), ContainsSubstring("no max_transition"));
    CHECK_THROWS_WITH(read_liberty(case_path("no_such.lib")), ContainsSubstring("no_such.lib: no such Liberty file"));
}

TEST_CASE("loaded: garbled Liberty fails, naming the line or the table", "[loaded]") {
    CHECK_THROWS_WITH(parse_liberty("library (\"x\") {\n  cell (\"c\") {\n    area : 1;\n", "cut.lib"),
                      ContainsSubstring("has no closing"));
    CHECK_THROWS_WITH(parse_liberty("library (\"x\") {\n  area : 1\n}\n", "semicolon.lib"),
                      ContainsSubstring("semicolon.lib: line 3: \";\" expected"));
    CHECK_THROWS_WITH(parse_liberty("library (\"x\") {\n  name : \"open\n}\n", "string.lib"),
                      ContainsSubstring("a string without its end"));
    CHECK_THROWS_WITH(parse_liberty("library (\"x\") { /* open\n}\n", "comment.lib"),
                      ContainsSubstring("a comment without its end"));
    CHECK_THROWS_WITH(parse_liberty("library (\"x\") { }\nextra (\"y\") { }\n", "after.lib"),
                      ContainsSubstring("text after the library's group"));
    CHECK_THROWS_WITH(parse_liberty("cell (\"x\") { }\n", "top.lib"), ContainsSubstring("the top group is cell"));

    const std::string rows = "timing () { related_pin : \"A\"; cell_rise (\"t\") { values (\"1, 2\"); } }";
    CHECK_THROWS_WITH(liberty_table(parse_liberty(library_with(rows), "rows.lib"), "c", "Y", "A", "cell_rise"),
                      ContainsSubstring("1 rows of values for 2 slews"));
    const std::string text = "timing () { related_pin : \"A\"; cell_rise (\"t\") { values (\"1, 2\", \"3, x\"); } }";
    CHECK_THROWS_WITH(liberty_table(parse_liberty(library_with(text), "text.lib"), "c", "Y", "A", "cell_rise"),
                      ContainsSubstring("\"x\" is not a number"));
    const std::string twice = "timing () { related_pin : \"A\"; } timing () { related_pin : \"A\"; }";
    CHECK_THROWS_WITH(liberty_table(parse_liberty(library_with(twice), "twice.lib"), "c", "Y", "A", "cell_rise"),
                      ContainsSubstring("two timing groups related to A"));
    const std::string templ = "timing () { related_pin : \"A\"; cell_rise (\"u\") { values (\"1, 2\", \"3, 4\"); } }";
    CHECK_THROWS_WITH(liberty_table(parse_liberty(library_with(templ), "templ.lib"), "c", "Y", "A", "cell_rise"),
                      ContainsSubstring("no lu_table_template u"));
}

TEST_CASE("loaded: an error just past 5% or 2 ps, above and below the table", "[loaded]") {
    CHECK(error_share(0.10501, 0.1) > 1);
    CHECK(error_share(0.10499, 0.1) < 1);
    CHECK(error_share(0.09499, 0.1) > 1);
    CHECK(error_share(0.09501, 0.1) < 1);
    CHECK(error_share(0.02201, 0.02) > 1);
    CHECK(error_share(0.02199, 0.02) < 1);
    CHECK(error_share(0.01799, 0.02) > 1);
    CHECK(std::fabs(error_share(0.3, 0.2) - 10) < 1e-9);
    CHECK_THROWS_WITH(error_share(0.1, 0), ContainsSubstring("a table entry of 0 ns"));
    CHECK_THROWS(error_share(std::numeric_limits<double>::quiet_NaN(), 0.1));
}

TEST_CASE("loaded: the greatest of unequal figures in either order", "[loaded]") {
    CHECK(greatest({0.3, 0.5}, "two") == 0.5);
    CHECK(greatest({0.5, 0.3}, "two") == 0.5);
    CHECK(greatest({-1, -2}, "two") == -1);
    CHECK_THROWS_WITH(greatest({}, "none"), ContainsSubstring("none: no figure"));
    CHECK_THROWS_WITH(greatest({0.2, std::numeric_limits<double>::quiet_NaN()}, "nan"), ContainsSubstring("not a number"));
}

TEST_CASE("loaded: refusals before any simulation, naming what is wrong", "[loaded]") {
    std::ostringstream out;
    LoadedOptions o = options();
    o.netlist = case_path("no_such.spice");
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("no such netlist file"));

    o = options();
    o.recipe = case_path("no_chain.toml");
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("[chain] feeds COUT to no input of the next cell"));

    o = options();
    o.loaded = "SUM";
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("name the same output SUM"));

    o = options();
    o.loaded = "CARRY";
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("has no output CARRY"));

    o = options();
    o.header = case_path("no_such_header.spice");
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("no_such_header.spice: no such models file"));

    o = options();
    o.corner = "nokit_corner";
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("corner nokit_corner is not in"));

    o = options();
    o.liberty = case_path("no_such.lib");
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("no such Liberty file"));

    // the made-up library holds no prstk_ha_1
    o = options();
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("no group cell (\"prstk_ha_1\")"));

    o = options();
    o.jobs = 0;
    CHECK_THROWS_WITH(run_loaded(o, out), ContainsSubstring("at least one worker"));
}

TEST_CASE("sides: the points file is read, with * for a whole index and comments", "[loaded][sides]") {
    const std::vector<TablePoint> p = parse_points(
        "# a comment\n\nprstk_ha_1 A SUM fall 1.5 0.0060897  # trailing\nprstk_aoi21_1 B1 Y rise * 0.0005\nc X Y fall 0.01 *\n",
        "made.txt");
    REQUIRE(p.size() == 3);
    CHECK(p[0].cell == "prstk_ha_1");
    CHECK(p[0].related == "A");
    CHECK(p[0].output == "SUM");
    CHECK(p[0].edge == 0);
    CHECK(p[0].slew_ns == 1.5);
    CHECK(p[0].load_pf == 0.0060897);
    CHECK(p[0].line == 3);
    CHECK(p[1].edge == 1);
    CHECK(p[1].every_slew);
    CHECK_FALSE(p[1].every_load);
    CHECK(p[2].every_load);
    CHECK(read_points(root + "/benches/sides/points.txt").size() > 10);
}

TEST_CASE("sides: a garbled points file fails, naming the line", "[loaded][sides]") {
    CHECK_THROWS_WITH(parse_points("c A Y fall 1.5\n", "short.txt"), ContainsSubstring("short.txt: line 1: not \"CELL"));
    CHECK_THROWS_WITH(parse_points("# x\nc A Y up 1.5 0.001\n", "edge.txt"), ContainsSubstring("line 2: edge \"up\""));
    CHECK_THROWS_WITH(parse_points("c A Y rise 0 0.001\n", "slew.txt"), ContainsSubstring("slew \"0\" is not a number above 0"));
    CHECK_THROWS_WITH(parse_points("c A Y rise 1e-9 -1e-9\n", "load.txt"), ContainsSubstring("load \"-1e-9\""));
    CHECK(parse_points("c A Y rise 1e-9 0\n", "zero.txt").front().load_pf == 0);
    CHECK_THROWS_WITH(parse_points("c A Y rise 1.5ns 0.001\n", "unit.txt"), ContainsSubstring("slew \"1.5ns\""));
    CHECK_THROWS_WITH(parse_points("# only a comment\n", "none.txt"), ContainsSubstring("none.txt: no point"));
    CHECK_THROWS_WITH(read_points(case_path("no_such_points.txt")), ContainsSubstring("no such points file"));
}

TEST_CASE("sides: refusals before any simulation, naming what is wrong", "[loaded][sides]") {
    std::ostringstream out;
    auto options = [] {
        SidesOptions o;
        o.points = case_path("one_point.txt");
        o.corner = "tt_025C_1v80";
        o.netlist = root + "/tests/cases/char/prstk_ha_1.spice";
        o.liberty = root + "/lib/prstk_tt_025C_1v80.lib";
        o.cells = root + "/cells";
        o.schematics = root + "/cells/prstk_ha_1";
        o.limits = root + "/signoff/prstk.limits.toml";
        o.out = std::string(PRSTK_TEST_RUNS) + "/sides";
        return o;
    };
    SidesOptions o = options();
    o.points = case_path("no_arc.txt");
    CHECK_THROWS_WITH(run_sides(o, out), ContainsSubstring("line 2: prstk_ha_1 has no arc from SLEEP to SUM fall"));

    o = options();
    o.points = case_path("off_index.txt");
    CHECK_THROWS_WITH(run_sides(o, out), ContainsSubstring("slew 0.2 is not a point of the table's index"));

    o = options();
    o.netlist = case_path("no_such.spice");
    CHECK_THROWS_WITH(run_sides(o, out), ContainsSubstring("no such netlist file"));

    o = options();
    o.liberty = case_path("two.lib");
    CHECK_THROWS_WITH(run_sides(o, out), ContainsSubstring("no group cell (\"prstk_ha_1\")"));

    o = options();
    o.corner = "nokit_corner";
    CHECK_THROWS_WITH(run_sides(o, out), ContainsSubstring("corner nokit_corner is not in"));

    o = options();
    o.header = case_path("no_such_header.spice");
    CHECK_THROWS_WITH(run_sides(o, out), ContainsSubstring("no such models file"));
}
