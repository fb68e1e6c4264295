// Tests of prstk-char size
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "char/datasheet.hpp"
#include "char/measure.hpp"
#include "char/size.hpp"
#include "char/spice.hpp"
#include "char/sweep.hpp"
#include "char/text.hpp"
#include "char/vector_rule.hpp"
#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"
#include "stack/stack.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

const std::string root = PRSTK_ROOT;

std::string text_of(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string runs(const std::string& test) {
    const std::string folder = std::string(PRSTK_TEST_RUNS) + "/size/" + test;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

void write(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    REQUIRE(out);
}

// the AOI21 study's arc columns, as the committed points.csv gives them
const std::vector<std::string> kAoiColumns = {"a1_fall",    "a1_rise",    "a2_fall",    "a2_rise",    "b1_00_fall",
                                              "b1_00_rise", "b1_01_fall", "b1_01_rise", "b1_10_fall", "b1_10_rise"};

CellSpec spec_of(const std::string& cell) {
    return cell_spec(read_recipe(root + "/cells/" + cell + "/recipe.toml"));
}

// the cell with the sleep devices its recipe gives, as prstk-stack inserts them
CellSpec stacked_spec_of(const std::string& cell) {
    const Recipe recipe = read_recipe(root + "/cells/" + cell + "/recipe.toml");
    const Subckt core = read_cdl(root + "/cells/" + cell + "/core.cdl", cell);
    return cell_spec(recipe, insert_sleep(core, recipe).cell);
}

SizeRow row(int gate, const std::string& place, bool split, double w, const std::string& corner) {
    SizeRow r;
    r.gate = gate;
    r.gate_w_um = 0.65 * gate;
    r.variant.place = place;
    r.variant.split = split;
    r.variant.w_um = w;
    r.corner = corner;
    r.sites = 8;
    r.sleep_fingers = "1 x 0.650";
    r.finger_bins = "0.55-1";
    r.leak_pw = 0.1846 * w;
    r.awake_pw = 0.2871;
    double ps = 100;
    for (const std::string& c : kAoiColumns) r.arcs.push_back({c, ps += 10});
    r.worst_ps = 200;
    r.worst_arc = "b1 10 rise";
    r.product = r.leak_pw * r.worst_ps;
    r.wake_ps = 265.5;
    r.sleep_b_ps = 130.8;
    return r;
}

SizePlan small_plan() {
    SizePlan plan;
    plan.gates = {1, 2};
    plan.widths[1] = {0.42, 0.65};
    plan.widths[2] = {0.42, 0.65, 1.0};
    plan.corners = {"tt_025C_1v80", "ss_100C_1v60"};
    return plan;
}

std::vector<SizeRow> rows_of(const SizePlan& plan) {
    std::vector<SizeRow> rows;
    for (int g : plan.gates)
        for (const std::string& place : plan.places)
            for (bool split : plan.splits)
                for (double w : plan.widths.at(g))
                    for (const std::string& c : plan.corners) rows.push_back(row(g, place, split, w, c));
    return rows;
}

}  // namespace

TEST_CASE("corner names: the sign-off corners and ss at -40 C are read from their names", "[size]") {
    const Corner tt = parse_corner_name("tt_025C_1v80");
    CHECK(tt.process == "tt");
    CHECK(tt.temp == 25);
    CHECK(std::fabs(tt.vdd - 1.8) < 1e-12);
    const Corner cold = parse_corner_name("ss_n40C_1v60");
    CHECK(cold.process == "ss");
    CHECK(cold.temp == -40);
    CHECK(std::fabs(cold.vdd - 1.6) < 1e-12);
    const Corner hot = parse_corner_name("ss_100C_1v60");
    CHECK(hot.temp == 100);

    // the names of the limits file give its own figures
    for (const Corner& c : load_corners(root + "/signoff/prstk.limits.toml")) {
        INFO(c.name);
        const Corner parsed = parse_corner_name(c.name);
        CHECK(parsed.process == c.process);
        CHECK(std::fabs(parsed.temp - c.temp) < 1e-9);
        CHECK(std::fabs(parsed.vdd - c.vdd) < 1e-9);
    }
    const std::vector<Corner> study = study_corners({"tt_025C_1v80", "ss_n40C_1v60"}, root + "/signoff/prstk.limits.toml");
    REQUIRE(study.size() == 2);
    CHECK(study[1].temp == -40);
}

TEST_CASE("corner names: a garbled name fails", "[size]") {
    for (const char* name : {"ss_40C_1v60", "ss_n040C_1v60", "nokit_025C_1v80", "xx_025C_1v80", "tt_025C_1.80", "tt_025C_1v8",
                             "tt_025_1v80", "tt_025C_0v00", "", "tt_025C_1v80_extra"}) {
        INFO(name);
        CHECK_THROWS_AS(parse_corner_name(name), Error);
    }
    CHECK_THROWS_WITH(parse_corner_name("ss_40C_1v60"), ContainsSubstring("three digits"));
}

TEST_CASE("corner names: a name the limits file gives other figures fails, and so does a name given twice", "[size]") {
    const std::string folder = runs("corner_limits");
    write(folder + "/limits.toml", "[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27.0\n");
    CHECK_THROWS_WITH(study_corners({"tt_025C_1v80"}, folder + "/limits.toml"), ContainsSubstring("the name says tt at 25 C"));
    CHECK_THROWS_WITH(study_corners({"ss_n40C_1v60", "ss_n40C_1v60"}, root + "/signoff/prstk.limits.toml"),
                      ContainsSubstring("given twice"));
}

TEST_CASE("completeness: the whole plan passes; one point missing, given twice or not planned fails", "[size]") {
    const SizePlan plan = small_plan();
    std::vector<SizeRow> rows = rows_of(plan);
    CHECK(rows.size() == (2 + 3) * 2 * 2 * 2);
    CHECK_NOTHROW(require_complete(rows, plan));

    std::vector<SizeRow> missing = rows;
    missing.erase(missing.begin() + 7);
    CHECK_THROWS_WITH(require_complete(missing, plan), ContainsSubstring("lacks 1 point"));
    CHECK_THROWS_WITH(require_complete(missing, plan), ContainsSubstring(fmt::format("W {:.3f} um", rows[7].variant.w_um)));

    std::vector<SizeRow> twice = rows;
    twice.push_back(rows.front());
    CHECK_THROWS_WITH(require_complete(twice, plan), ContainsSubstring("twice"));

    std::vector<SizeRow> other = rows;
    other.push_back(row(1, "rail", true, 0.84, "tt_025C_1v80"));
    CHECK_THROWS_WITH(require_complete(other, plan), ContainsSubstring("the plan lacks"));

    std::vector<SizeRow> corner = rows;
    corner.back().corner = "ss_n40C_1v60";
    CHECK_THROWS(require_complete(corner, plan));
}

TEST_CASE("variant recipe: place, split and W set, [layout] dropped, and the text reads back", "[size]") {
    const std::string path = root + "/cells/prstk_aoi21_1/recipe.toml";
    const std::string text = text_of(path);
    SleepVariant v = recipe_driver(text, path);
    CHECK(v.driver == "always_on");
    CHECK(v.driver_pfet_um == 0.42);
    v.place = "output";
    v.split = false;
    v.w_um = 0.84;
    const std::string out = variant_recipe(text, path, v, "gate 2x, a test");
    CHECK(out.rfind("# gate 2x, a test\n", 0) == 0);
    CHECK_THAT(out, ContainsSubstring("[sleep]\nplace = \"output\"\nsplit = false\nw = 0.84\ndriver_w = 0.42\n"));
    CHECK(out.find("[layout]") == std::string::npos);
    CHECK(out.find("min_sites") == std::string::npos);
    CHECK(out.find("driver = ") == std::string::npos);
    const Recipe r = parse_recipe(out, "the variant");
    CHECK(r.sleep.place == "output");
    CHECK(!r.sleep.split);
    CHECK(r.sleep.w_um == 0.84);
    CHECK(r.sleep.driver_w_um == 0.42);
    CHECK(r.min_sites == 0);
    CHECK(r.vector.at("B1") == 0);
    CHECK(r.function.at("Y") == "!((A1&A2)|B1)");
}

TEST_CASE("variant recipe: W 0.42 um is written, W 0.41 um and an unknown place are refused", "[size]") {
    const std::string path = root + "/cells/prstk_aoi21t_1/recipe.toml";
    const std::string text = text_of(path);
    SleepVariant v = recipe_driver(text, path);
    v.w_um = 0.42;
    CHECK(parse_recipe(variant_recipe(text, path, v, "at the limit"), "test").sleep.w_um == 0.42);
    v.w_um = 0.41;
    CHECK_THROWS_WITH(variant_recipe(text, path, v, "past the limit"), ContainsSubstring("0.41 um is under 0.42 um"));
    v.w_um = 0.65;
    v.place = "middle";
    CHECK_THROWS_WITH(variant_recipe(text, path, v, "nowhere"), ContainsSubstring("not rail or output"));
}

TEST_CASE("scaled core: every W times the gate size", "[size]") {
    const Subckt core = read_cdl(root + "/cells/prstk_aoi21_1/core.cdl", "prstk_aoi21_1");
    const Subckt four = scaled_core(core, 4);
    REQUIRE(four.devices.size() == core.devices.size());
    for (std::size_t i = 0; i < core.devices.size(); ++i) CHECK(std::fabs(four.devices[i].w_um - 4 * core.devices[i].w_um) < 1e-9);
    CHECK_THROWS(scaled_core(core, 0));
}

TEST_CASE("points.csv: the writer's figures read back by the datasheet's reader, in the case's columns", "[size]") {
    std::vector<SizeRow> rows = {row(1, "rail", true, 0.42, "tt_025C_1v80"), row(2, "output", false, 1.26, "ss_n40C_1v60")};
    rows[1].leak_pw = 5.873;
    rows[1].worst_ps = 446.87;
    rows[1].product = rows[1].leak_pw * rows[1].worst_ps;
    const std::string folder = runs("points");
    const std::string command = "prstk-char size --gate 1=0.42 --jobs 4";
    write(folder + "/points.csv", points_csv(rows, kAoiColumns, command));

    const std::string text = text_of(folder + "/points.csv");
    CHECK(text.rfind("# generated by prstk-char size --gate 1=0.42; do not edit\n", 0) == 0);
    std::istringstream ours(text), theirs(text_of(root + "/tests/cases/datasheet/points.csv"));
    std::string line, head_ours, head_theirs;
    std::getline(ours, line);
    std::getline(ours, head_ours);
    std::getline(theirs, line);
    std::getline(theirs, head_theirs);
    CHECK(head_ours == head_theirs);

    const SizingPoints read = read_sizing_points(folder + "/points.csv");
    CHECK(read.made_by == "prstk-char size --gate 1=0.42");
    REQUIRE(read.points.size() == 2);
    for (std::size_t i = 0; i < 2; ++i) {
        INFO(i);
        const SizingPoint& p = read.points[i];
        CHECK(p.gate == rows[i].gate);
        CHECK(std::fabs(p.gate_w_um - rows[i].gate_w_um) < 1e-9);
        CHECK(p.place == rows[i].variant.place);
        CHECK(p.split == rows[i].variant.split);
        CHECK(std::fabs(p.w_um - rows[i].variant.w_um) < 1e-9);
        CHECK(p.corner == rows[i].corner);
        CHECK(std::fabs(p.leak_pw / rows[i].leak_pw - 1) < 1e-5);
        CHECK(std::fabs(p.worst_ps / rows[i].worst_ps - 1) < 1e-5);
        CHECK(std::fabs(p.product / rows[i].product - 1) < 1e-5);
    }
}

TEST_CASE("points.csv: a row without its ten arcs fails, and so does a file of no arc column", "[size]") {
    SizeRow r = row(1, "rail", true, 0.42, "tt_025C_1v80");
    r.arcs.pop_back();
    CHECK_THROWS_WITH(points_csv({r}, kAoiColumns, "prstk-char size"), ContainsSubstring("9 arcs, not 10"));
    r = row(1, "rail", true, 0.42, "tt_025C_1v80");
    std::swap(r.arcs[0], r.arcs[1]);
    CHECK_THROWS_WITH(points_csv({r}, kAoiColumns, "prstk-char size"), ContainsSubstring("where the column is a1_fall"));
    CHECK_THROWS_WITH(points_csv({}, {}, "prstk-char size"), ContainsSubstring("no arc column"));
}

TEST_CASE("awake arcs: the AOI21's ten columns in the committed points.csv's order", "[size]") {
    const CellSpec aoi = spec_of("prstk_aoi21_1");
    const std::vector<AwakeArc> arcs = awake_arcs(aoi);
    CHECK(arc_columns(aoi, arcs) == kAoiColumns);
    CHECK(arcs_described(aoi, arcs) == "A1, A2 and B1 (B1 at A1 A2 = 00, 01 and 10)");
    const SizeRows committed = read_size_rows(root + "/studies/sizing/points.csv");
    CHECK(committed.arcs == kAoiColumns);
    CHECK(committed.rows.size() == 288);
}

TEST_CASE("awake arcs: another core gives its own arcs and columns", "[size]") {
    const CellSpec maj = spec_of("prstk_maj3b_1");
    const std::vector<AwakeArc> arcs = awake_arcs(maj);
    const std::vector<std::string> columns = {"a_01_fall", "a_01_rise", "a_10_fall", "a_10_rise", "b_01_fall", "b_01_rise",
                                              "b_10_fall", "b_10_rise", "c_01_fall", "c_01_rise", "c_10_fall", "c_10_rise"};
    CHECK(arc_columns(maj, arcs) == columns);
    CHECK(arcs_described(maj, arcs) == "A, B and C (A at B C = 01 and 10, B at A C = 01 and 10, C at A B = 01 and 10)");

    // each column's start switches Y with its input's edge, and its side bits are the other inputs
    for (const AwakeArc& a : arcs) {
        INFO(a.column);
        const int before = maj.outputs.front().function.eval(a.start);
        CHECK(before == 1 - a.plan.edge);
        State after = a.start;
        after[a.plan.related] = 1 - after.at(a.plan.related);
        CHECK(maj.outputs.front().function.eval(after) == a.plan.edge);
    }
}

TEST_CASE("awake arcs: a core of two outputs gives both outputs' arcs", "[size]") {
    const CellSpec ha = stacked_spec_of("prstk_ha_1");
    const std::vector<AwakeArc> arcs = awake_arcs(ha);
    const std::vector<std::string> columns = {"a_cout_fall",  "a_cout_rise",  "b_cout_fall",  "b_cout_rise",
                                              "a_sum_0_fall", "a_sum_0_rise", "a_sum_1_fall", "a_sum_1_rise",
                                              "b_sum_0_fall", "b_sum_0_rise", "b_sum_1_fall", "b_sum_1_rise"};
    CHECK(arc_columns(ha, arcs) == columns);
    for (const AwakeArc& a : arcs) CHECK(a.column.find("_" + lower(a.plan.output) + "_") != std::string::npos);
    CHECK(arcs_described(ha, arcs) == "A and B to COUT and SUM (A at B = 0 and 1, B at A = 0 and 1)");
}

TEST_CASE("pfet sleep devices: the half adder's headers count, the majority gate's driver pfets do not", "[size]") {
    auto stacked = [](const std::string& cell) {
        const Recipe recipe = read_recipe(root + "/cells/" + cell + "/recipe.toml");
        return insert_sleep(read_cdl(root + "/cells/" + cell + "/core.cdl", cell), recipe).cell;
    };
    CHECK(has_pfet_sleep(stacked("prstk_ha_1")));
    CHECK_FALSE(has_pfet_sleep(stacked("prstk_maj3b_1")));
    CHECK_FALSE(has_pfet_sleep(stacked("prstk_aoi21_1")));
}

TEST_CASE("awake arcs: a core with no arc fails", "[size]") {
    Recipe recipe = read_recipe(root + "/cells/prstk_aoi21_1/recipe.toml");
    recipe.function["Y"] = "A1&!A1";
    const CellSpec none = cell_spec(recipe);
    CHECK_THROWS_WITH(awake_arcs(none), ContainsSubstring("no awake arc"));
    CHECK_THROWS_WITH(arc_columns(none, {}), ContainsSubstring("no awake arc"));
}

TEST_CASE("points.csv: another core's columns are written and read back; a garbled file fails", "[size]") {
    const CellSpec maj = spec_of("prstk_maj3b_1");
    const std::vector<std::string> columns = arc_columns(maj, awake_arcs(maj));
    SizeRow r = row(1, "output", false, 0.42, "ss_100C_1v60");
    r.arcs.clear();
    double ps = 150;
    for (const std::string& c : columns) r.arcs.push_back({c, ps += 5});
    r.worst_ps = ps;
    r.worst_arc = "c 10 rise";
    r.product = r.leak_pw * r.worst_ps;
    const std::string text = points_csv({r}, columns, "prstk-char size --cell prstk_maj3b_1 --jobs 2");
    const SizeRows read = parse_size_rows(text, "case");
    CHECK(read.made_by == "prstk-char size --cell prstk_maj3b_1");
    CHECK(read.arcs == columns);
    REQUIRE(read.rows.size() == 1);
    REQUIRE(read.rows[0].arcs.size() == 12);
    CHECK(read.rows[0].arcs.back().column == "c_10_rise");
    CHECK(std::fabs(read.rows[0].arcs.back().ps - 210) < 1e-9);

    // the AOI21's columns are not those of this core
    CHECK_THROWS_WITH(points_csv({r}, kAoiColumns, "prstk-char size"), ContainsSubstring("12 arcs, not 10"));

    auto with = [&](const std::string& from, const std::string& to) {
        std::string t = text;
        const std::size_t at = t.find(from);
        REQUIRE(at != std::string::npos);
        return t.replace(at, from.size(), to);
    };
    CHECK_THROWS_WITH(parse_size_rows(with("a_01_fall_ps", "a_01_fall"), "case"), ContainsSubstring("no arc's delay"));
    CHECK_THROWS_WITH(parse_size_rows(with("a_10_fall_ps", "a_01_fall_ps"), "case"), ContainsSubstring("names an arc twice"));
    CHECK_THROWS_WITH(parse_size_rows(with("awake_pw,", ""), "case"), ContainsSubstring("the header is not that of"));
    CHECK_THROWS_WITH(parse_size_rows(with(",155,", ",15x,"), "case"), ContainsSubstring("a_01_fall_ps \"15x\" is not a number"));
    CHECK_THROWS_WITH(parse_size_rows(text.substr(0, text.rfind(',')) + "\n", "case"), ContainsSubstring("fields, the header has"));
    const std::string no_arcs = "# generated by prstk-char size\ngate,gate_w_um,place,split,w_um,driver,driver_pfet_um,corner,sites,"
                                "sleep_fingers,finger_bins,leak_pw,awake_pw,worst_ps,worst_arc,product_pw_ps,wake_ps,sleep_b_ps\n";
    CHECK_THROWS_WITH(parse_size_rows(no_arcs, "case"), ContainsSubstring("the header is not that of"));
}

TEST_CASE("optimum: of two unequal products the lesser wins in either order; within 1% the narrower wins", "[size]") {
    auto point = [](double w, double product, int line) {
        SizingPoint p;
        p.gate = 1;
        p.place = "output";
        p.split = false;
        p.w_um = w;
        p.corner = "ss_100C_1v60";
        p.leak_pw = product / 300;
        p.worst_ps = 300;
        p.product = product;
        p.line = line;
        return p;
    };
    // 0.42 um at 1500 against 0.65 um at 1400: the wider is 6.7% less
    CHECK(std::fabs(sizing_optimum({point(0.42, 1500, 3), point(0.65, 1400, 4)}).w_um - 0.65) < 1e-9);
    CHECK(std::fabs(sizing_optimum({point(0.65, 1400, 3), point(0.42, 1500, 4)}).w_um - 0.65) < 1e-9);
    CHECK(std::fabs(sizing_optimum({point(0.42, 1400, 3), point(0.65, 1500, 4)}).w_um - 0.42) < 1e-9);
    CHECK(std::fabs(sizing_optimum({point(0.65, 1500, 3), point(0.42, 1400, 4)}).w_um - 0.42) < 1e-9);
    // a product just within 1% of the least takes the narrower W, one just past it does not
    CHECK(std::fabs(sizing_optimum({point(0.42, 1413.9, 3), point(0.65, 1400, 4)}).w_um - 0.42) < 1e-9);
    CHECK(std::fabs(sizing_optimum({point(0.42, 1414.1, 3), point(0.65, 1400, 4)}).w_um - 0.65) < 1e-9);
}

TEST_CASE("splits: split, single or both read; another word, a word twice or none fails", "[size]") {
    CHECK(parse_splits("split,single") == std::vector<bool>{true, false});
    CHECK(parse_splits("single,split") == std::vector<bool>{true, false});
    CHECK(parse_splits("single") == std::vector<bool>{false});
    CHECK_THROWS_WITH(parse_splits("single,nokit"), ContainsSubstring("\"nokit\" is not split or single"));
    CHECK_THROWS_WITH(parse_splits("single,single"), ContainsSubstring("single twice"));
    CHECK_THROWS_WITH(parse_splits(""), ContainsSubstring("neither"));
}

TEST_CASE("kit cells: the default cell's default, another cell's given ones; none or a map fails", "[size]") {
    CHECK(study_kits("prstk_aoi21_1", {}) == std::vector<std::string>{"sky130_fd_sc_hd__a21oi_1"});
    CHECK(study_kits("prstk_maj3b_1", {"sky130_fd_sc_hd__maj3_1"}) == std::vector<std::string>{"sky130_fd_sc_hd__maj3_1"});
    CHECK_THROWS_WITH(study_kits("prstk_maj3b_1", {}), ContainsSubstring("no kit cell for prstk_maj3b_1"));
    CHECK_THROWS_WITH(study_kits("prstk_pri2_1", {"nokit:A=REQ"}), ContainsSubstring("without a pin map"));
    CHECK_THROWS_WITH(study_kits("prstk_ha_1", {"nokit", "nokit"}), ContainsSubstring("given twice"));
}

TEST_CASE("kit cells: the point of the maj3 and the a21oi, and a kit cell the Liberty lacks", "[size]") {
    const StudyPoint aoi = study_point({"sky130_fd_sc_hd__a21oi_1"});
    CHECK(std::fabs(aoi.timing.slew_ns - 0.122474) < 1e-5);
    CHECK(std::fabs(aoi.timing.load_pf - 0.00608965) < 1e-7);
    CHECK(aoi.agree);
    const StudyPoint maj = study_point({"sky130_fd_sc_hd__maj3_1"});
    CHECK(maj.output == "X");
    CHECK(maj.timing.slew_ns > 0);
    CHECK(maj.timing.load_pf > 0);
    std::cout << fmt::format("kit point: sky130_fd_sc_hd__maj3_1 {} ns, {} pF\n", maj.timing.slew_ns, maj.timing.load_pf);
    CHECK_THROWS(study_point({"nokit"}));
    CHECK_THROWS(study_point({}));
}

TEST_CASE("worst arc: the greater of two unequal delays wins in either order; an equal one goes to the first", "[size]") {
    const std::vector<ArcDelay> ab = {{"a1_fall", 120.5}, {"b1_10_rise", 237.1}};
    const std::vector<ArcDelay> ba = {{"b1_10_rise", 237.1}, {"a1_fall", 120.5}};
    CHECK(worst_arc(ab).column == "b1_10_rise");
    CHECK(worst_arc(ba).column == "b1_10_rise");
    const std::vector<ArcDelay> tie = {{"a2_rise", 200}, {"a1_rise", 200}};
    CHECK(worst_arc(tie).column == "a2_rise");
    CHECK(arc_title("b1_01_rise") == "b1 01 rise");
    CHECK_THROWS(worst_arc({}));
    CHECK_THROWS_WITH(worst_arc({{"a1_fall", 120.5}, {"a1_rise", 0}}), ContainsSubstring("a1_rise has a delay of 0 ps"));
}

TEST_CASE("slowest fall: the greater of two unequal falls wins in either order, a slower rise is passed over", "[size]") {
    const std::vector<ArcDelay> ab = {{"a1_fall", 120.5}, {"b1_10_rise", 237.1}, {"b1_01_fall", 140.2}};
    const std::vector<ArcDelay> ba = {{"b1_01_fall", 140.2}, {"b1_10_rise", 237.1}, {"a1_fall", 120.5}};
    CHECK(slowest_fall(ab).column == "b1_01_fall");
    CHECK(slowest_fall(ba).column == "b1_01_fall");
    CHECK(slowest_fall(ab).ps == 140.2);
    const std::vector<ArcDelay> tie = {{"a2_fall", 150}, {"a1_fall", 150}};
    CHECK(slowest_fall(tie).column == "a2_fall");
    CHECK_THROWS_WITH(slowest_fall({{"a1_rise", 200}}), ContainsSubstring("no falling arc"));
    CHECK_THROWS_WITH(slowest_fall({{"a1_fall", 0}, {"a2_fall", 100}}), ContainsSubstring("a1_fall has a delay of 0 ps"));
}

TEST_CASE("gate widths: GATE=W,W read and sorted; a garbled, repeated or too narrow width fails", "[size]") {
    const auto [gate, widths] = parse_gate_widths("2=0.65,0.42,1.0");
    CHECK(gate == 2);
    CHECK(widths == std::vector<double>{0.42, 0.65, 1.0});
    CHECK_THROWS_WITH(parse_gate_widths("2=0.42,0.41"), ContainsSubstring("under 0.42 um"));
    CHECK_THROWS_WITH(parse_gate_widths("2=0.42,0.42"), ContainsSubstring("given twice"));
    CHECK_THROWS_WITH(parse_gate_widths("2=0.42,x"), ContainsSubstring("not a number"));
    CHECK_THROWS(parse_gate_widths("2.5=0.42"));
    CHECK_THROWS(parse_gate_widths("0.42,0.65"));
    CHECK_THROWS(parse_gate_widths("2="));
}

TEST_CASE("folding: the widths that prstk-place can draw, and those it cannot", "[size]") {
    const long max = max_nfet_finger_nm(root + "/tech/sky130.toml");
    CHECK(max == 730);
    // 2.0 um in four fingers of 500 nm; three of 665 nm would not give it back
    for (double w : {0.42, 0.55, 0.65, 0.73, 0.84, 1.0, 1.26, 1.68, 2.0, 2.1}) {
        INFO(w);
        CHECK(folds_exactly(w, max));
    }
    for (double w : {0.41, 0.74, 0.78, 0.83, 0.652}) {
        INFO(w);
        CHECK(!folds_exactly(w, max));
    }
}

TEST_CASE("placement settings: GATE=COUNT read; a garbled gate or count fails", "[size]") {
    CHECK(parse_gate_count("3=2400000000", "--rlimit") == std::pair<int, unsigned long>{3, 2400000000UL});
    CHECK(parse_gate_count("3=1", "--min-sites").second == 1);
    CHECK_THROWS_WITH(parse_gate_count("3=0", "--min-sites"), ContainsSubstring("--min-sites \"3=0\""));
    CHECK_THROWS(parse_gate_count("3=1.5", "--rlimit"));
    CHECK_THROWS(parse_gate_count("0=18", "--rlimit"));
    CHECK_THROWS(parse_gate_count("3", "--rlimit"));
    CHECK_THROWS(parse_gate_count("x=18", "--rlimit"));
}

TEST_CASE("fine check: four widths between the neighbours, the step, and a fine optimum just past one step fails", "[size]") {
    const std::vector<double> coarse = {0.42, 0.55, 0.65, 0.84, 1.0};
    // 0.73 um is the widest single finger and 0.84 um the narrowest pair
    CHECK(fine_widths(coarse, 0.65, 4, 730) == std::vector<double>{0.61, 0.67, 0.72, 0.73});
    CHECK(fine_widths(coarse, 0.42, 4, 730) == std::vector<double>{0.45, 0.47, 0.5, 0.52});
    CHECK(fine_widths(coarse, 1.0, 4, 730) == std::vector<double>{0.87, 0.9, 0.94, 0.97});
    CHECK(std::fabs(coarse_step(coarse, 0.65) - 0.10) < 1e-9);
    CHECK(std::fabs(coarse_step(coarse, 0.42) - 0.13) < 1e-9);
    CHECK(std::fabs(coarse_step(coarse, 1.0) - 0.16) < 1e-9);
    CHECK(fine_within(coarse, 0.65, 0.75));
    CHECK(fine_within(coarse, 0.65, 0.55));
    CHECK(!fine_within(coarse, 0.65, 0.76));
    CHECK(!fine_within(coarse, 0.65, 0.54));
    CHECK_THROWS_WITH(fine_widths(coarse, 0.7, 4, 730), ContainsSubstring("not a width of the coarse sweep"));
    CHECK_THROWS_WITH(fine_widths({0.42, 0.45}, 0.42, 4, 730), ContainsSubstring("fewer than 4"));
}

TEST_CASE("width bins: the cards at L 0.15 um, a W on an edge in the upper bin; a garbled or missing figure fails", "[size]") {
    const std::string cards = ".model nshort_model.1 nmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7\n+ wmax = 5.5E-7 version = 4.5\n"
                              ".model nshort_model.2 nmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7\n+ wmax = 1E-6\n"
                              ".model nshort_model.3 nmos\n+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7\n+ wmax = 1E-6\n";
    const std::vector<WidthBin> bins = parse_width_bins(cards, "cards", "nshort_model", 0.15);
    REQUIRE(bins.size() == 2);
    CHECK(bin_name(bins, 0.42) == "0.42-0.55");
    CHECK(bin_name(bins, 0.549) == "0.42-0.55");
    CHECK(bin_name(bins, 0.55) == "0.55-1");
    CHECK_THROWS_WITH(bin_name(bins, 1.0), ContainsSubstring("no bin"));
    CHECK_THROWS_WITH(parse_width_bins(cards, "cards", "nshort_model", 0.5), ContainsSubstring("no bin"));

    std::string garbled = cards;
    garbled.replace(garbled.find("5.5E-7 version"), 6, "5.5Q-7");
    CHECK_THROWS_WITH(parse_width_bins(garbled, "cards", "nshort_model", 0.15), ContainsSubstring("is not a number"));
    std::string missing = cards;
    missing.replace(missing.find("+ wmax = 1E-6\n"), 14, "");
    CHECK_THROWS_WITH(parse_width_bins(missing, "cards", "nshort_model", 0.15), ContainsSubstring("gives no wmax"));
    std::string overlap = cards;
    overlap.replace(overlap.find("wmin = 5.5E-7"), 13, "wmin = 5.0E-7");
    CHECK_THROWS_WITH(parse_width_bins(overlap, "cards", "nshort_model", 0.15), ContainsSubstring("overlap"));
}

TEST_CASE("width bins: the kit's nfet_01v8 at L 0.15 um starts at 0.42 um", "[size]") {
    const std::vector<WidthBin> bins = read_nfet_bins();
    REQUIRE(!bins.empty());
    CHECK(std::fabs(bins.front().min_um - 0.42) < 1e-9);
    CHECK(bin_name(bins, 0.65) == "0.55-1");
}

TEST_CASE("SLEEP_B rise: read from meas.txt; a garbled, missing or zero line fails", "[size]") {
    const std::string folder = runs("sleep_b");
    Run run;
    run.deck = "wake";
    run.folder = folder;
    const std::vector<std::string> expected = {"d_0", "sb_0", "sb_1"};
    write(folder + "/meas.txt", "d_0 = 2.655e-10 targ= 1.77e-09 trig= 1.5e-09\nsb_0 = 1.308e-10 targ= 1.7e-09 trig= 1.57e-09\nsb_1 = 1.2e-10\n");
    const std::vector<double> ps = read_sleep_b(run, expected, 2);
    REQUIRE(ps.size() == 2);
    CHECK(std::fabs(ps[0] - 130.8) < 1e-9);

    write(folder + "/meas.txt", "d_0 = 2.655e-10\nsb_0 = failed\nsb_1 = 1.2e-10\n");
    CHECK_THROWS_WITH(read_sleep_b(run, expected, 2), ContainsSubstring("garbled meas line"));
    write(folder + "/meas.txt", "d_0 = 2.655e-10\nsb_1 = 1.2e-10\n");
    CHECK_THROWS_WITH(read_sleep_b(run, expected, 2), ContainsSubstring("sb_0"));
    write(folder + "/meas.txt", "d_0 = 2.655e-10\nsb_0 = 0\nsb_1 = 1.2e-10\n");
    CHECK_THROWS_WITH(read_sleep_b(run, expected, 2), ContainsSubstring("SLEEP_B rises in 0 ps"));
    fs::remove(folder + "/meas.txt");
    CHECK_THROWS_WITH(read_sleep_b(run, expected, 2), ContainsSubstring("no meas.txt"));
}

TEST_CASE("decks: a garbled ngspice print of the joined deck fails, naming the line", "[size]") {
    const std::string folder = runs("garbled_print");
    const Recipe recipe = read_recipe(root + "/cells/prstk_aoi21_1/recipe.toml");
    const Subckt core = read_cdl(root + "/cells/prstk_aoi21_1/core.cdl", "prstk_aoi21_1");
    const Subckt cdl = read_cdl(root + "/cells/prstk_aoi21_1/prstk_aoi21_1.cdl", "prstk_aoi21_1");
    const SweepNetlist netlist = write_schematic_netlist(cdl, folder + "/cell.spice", "prstk_aoi21_1 for a test");
    const Corner tt = parse_corner_name("tt_025C_1v80");
    const SweepDeck leak = sweep_deck("leak", tt, netlist, recipe, vector_calls(recipe, &core),
                                      {{"000", Sleep::asleep}, {"000", Sleep::awake}});
    const Bench bench{tt, netlist.path, netlist.ports, cell_spec(recipe), window_of(kit_grid())};
    State start = {{"A1", 0}, {"A2", 1}, {"B1", 0}, {"SLEEP", 0}};
    std::vector<std::string> expected;
    const Deck joined = with_leakage(transient_deck("joined", bench, {{start, {"A1"}, "A1", 0, 0.12, 0.006, {}, -1}}, expected), leak);
    CHECK(joined.expected == leak.deck.expected);
    CHECK_THAT(joined.text, ContainsSubstring("\n.control\nop\n"));
    CHECK_THAT(joined.text, ContainsSubstring("xv000s "));

    std::string output;
    for (const std::string& name : joined.expected) output += name + " = 1.0e-13\n";
    CHECK_NOTHROW(parse_prints(joined.name, output, joined.expected));
    const std::string garbled = output.substr(0, output.find('\n')) + "x\n" + output.substr(output.find('\n') + 1);
    const std::string broken = joined.expected.front() + " = 1.0e-13 A\n" + output.substr(output.find('\n') + 1);
    CHECK_THROWS_WITH(parse_prints(joined.name, broken, joined.expected), ContainsSubstring("line 1"));
    CHECK_THROWS(parse_prints(joined.name, garbled, joined.expected));
}

TEST_CASE("hand check: the joined decks give the leakage of sweep_deck alone and the delay of transient_deck alone", "[size][ngspice]") {
    // a second simulation of each figure on the committed schematic at tt
    const std::string folder = runs("joined");
    const Recipe recipe = read_recipe(root + "/cells/prstk_aoi21_1/recipe.toml");
    const Subckt core = read_cdl(root + "/cells/prstk_aoi21_1/core.cdl", "prstk_aoi21_1");
    const Subckt cdl = read_cdl(root + "/cells/prstk_aoi21_1/prstk_aoi21_1.cdl", "prstk_aoi21_1");
    const SweepNetlist netlist = write_schematic_netlist(cdl, folder + "/cell.spice", "prstk_aoi21_1 for a test");
    const Corner tt = parse_corner_name("tt_025C_1v80");
    const std::vector<VectorCall> calls = vector_calls(recipe, &core);
    const SweepDeck leak = sweep_deck("leak", tt, netlist, recipe, calls, {{"000", Sleep::asleep}, {"000", Sleep::awake}});
    const Bench bench{tt, netlist.path, netlist.ports, cell_spec(recipe), window_of(kit_grid())};
    const State a1 = {{"A1", 1}, {"A2", 1}, {"B1", 0}, {"SLEEP", 0}};
    const State wake = {{"A1", 1}, {"A2", 1}, {"B1", 0}, {"SLEEP", 1}};
    const std::vector<Transient> awake = {{a1, {"A1"}, "A1", 1, 0.1224745, 0.0060897, {}, -1}};
    const std::vector<Transient> wakeup = {{wake, {"SLEEP"}, "SLEEP", 0, 0.1224745, 0.0060897, {}, 1}};

    std::vector<std::string> plain_expected, joined_expected, wake_expected;
    const Deck plain = transient_deck("plain", bench, awake, plain_expected);
    const Deck joined = with_leakage(transient_deck("joined", bench, awake, joined_expected), leak);
    const Deck sleep_b = with_sleep_b(transient_deck("wake", bench, wakeup, wake_expected), 1, tt.vdd, wake_expected);
    std::cout << "size hand check: 4 decks at tt\n";
    const std::vector<Run> done = run_decks({leak.deck, plain, joined, sleep_b}, {folder + "/runs", 4, "ngspice"}, std::cout);

    const std::vector<SweepFigure> alone = read_sweep(leak, done[0].prints);
    const std::vector<SweepFigure> inside = read_sweep(leak, done[2].prints);
    for (std::size_t i = 0; i < 2; ++i) {
        std::cout << fmt::format("  {}: {:.6g} pW alone, {:.6g} pW in the joined deck\n", sleep_name(alone[i].sleep), alone[i].pw, inside[i].pw);
        CHECK(std::fabs(inside[i].pw / alone[i].pw - 1) < 0.001);
    }
    const double d_plain = read_transients(done[1], bench, awake, plain_expected)[0].delay_ns;
    const double d_joined = read_transients(done[2], bench, awake, joined_expected)[0].delay_ns;
    std::cout << fmt::format("  a1 rise: {:.6g} ns alone, {:.6g} ns in the joined deck\n", d_plain, d_joined);
    CHECK(std::fabs(d_joined / d_plain - 1) < 0.001);

    // SLEEP_B, driven by the 0.42 um driver into two 0.65 um gates, rises in tens of ps, well
    // under the wake-up delay it starts
    const double sb = read_sleep_b(done[3], wake_expected, 1)[0];
    const double wake_ps = read_transients(done[3], bench, wakeup, wake_expected)[0].delay_ns * 1000;
    std::cout << fmt::format("  SLEEP_B rise {:.4g} ps, wake-up {:.4g} ps\n", sb, wake_ps);
    CHECK(sb > 10);
    CHECK(sb < wake_ps);
}

namespace {

SizeRow driver_row(const std::string& form, double pfet_um, const std::string& corner, double leak_pw) {
    SizeRow r = row(1, "rail", true, 0.65, corner);
    r.variant.driver = form;
    r.variant.driver_pfet_um = pfet_um;
    r.leak_pw = leak_pw;
    r.product = r.leak_pw * r.worst_ps;
    return r;
}

DriverPlan driver_plan() {
    DriverPlan plan;
    plan.sleep.place = "rail";
    plan.sleep.split = true;
    plan.sleep.w_um = 0.65;
    plan.forms = kDriverForms;
    plan.pfet_widths = {0.42, 0.55, 0.84, 1.0};
    plan.corners = {"tt_025C_1v80", "ss_100C_1v60", "ss_n40C_1v60"};
    return plan;
}

std::vector<SizeRow> driver_rows(const DriverPlan& plan) {
    std::vector<SizeRow> rows;
    for (const std::string& form : plan.forms)
        for (double w : plan.pfet_widths)
            for (const std::string& c : plan.corners) rows.push_back(driver_row(form, w, c, 0.2 + w));
    return rows;
}

// the figure of one vector and state of the vector sweep's file, in the named corner's column
double vector_figure(const std::string& path, const std::string& pass, const std::string& vector, const std::string& state,
                     const std::string& column) {
    std::istringstream in(text_of(path));
    std::string line;
    std::getline(in, line);
    std::getline(in, line);
    std::vector<std::string> head;
    std::istringstream h(line);
    for (std::string cell; std::getline(h, cell, ',');) head.push_back(cell);
    const auto at = std::find(head.begin(), head.end(), column) - head.begin();
    REQUIRE(at < static_cast<long>(head.size()));
    while (std::getline(in, line)) {
        std::vector<std::string> c;
        std::istringstream f(line);
        for (std::string cell; std::getline(f, cell, ',');) c.push_back(cell);
        if (c.size() == head.size() && c[0] == pass && c[2] == vector && c[5] == state) return std::stod(c[at]);
    }
    FAIL("no " + pass + " row of " + vector + " " + state + " in " + path);
    return 0;
}

const SizeRow& driver_at(const std::vector<SizeRow>& rows, const std::string& form, double pfet_um, const std::string& corner) {
    for (const SizeRow& r : rows)
        if (r.variant.driver == form && std::fabs(r.variant.driver_pfet_um - pfet_um) < 1e-9 && r.corner == corner) return r;
    FAIL("no row of " + form + " at " + corner);
    return rows.front();
}

}  // namespace

TEST_CASE("driver plan: each form and pfet W once at each corner; a missing, doubled or unplanned point fails", "[size]") {
    const DriverPlan plan = driver_plan();
    const std::vector<SizeRow> rows = driver_rows(plan);
    CHECK(rows.size() == 3 * 4 * 3);
    CHECK_NOTHROW(require_drivers_complete(rows, plan));

    for (const std::string& form : plan.forms) {
        INFO(form);
        std::vector<SizeRow> missing;
        for (const SizeRow& r : rows)
            if (!(r.variant.driver == form && r.variant.driver_pfet_um == 0.84 && r.corner == "ss_100C_1v60")) missing.push_back(r);
        REQUIRE(missing.size() == rows.size() - 1);
        CHECK_THROWS_WITH(require_drivers_complete(missing, plan),
                          ContainsSubstring("lacks 1 point: " + form + ", pfet W 0.840 um, ss_100C_1v60"));
    }

    std::vector<SizeRow> twice = rows;
    twice.push_back(rows[5]);
    CHECK_THROWS_WITH(require_drivers_complete(twice, plan), ContainsSubstring("twice"));

    std::vector<SizeRow> other_w = rows;
    other_w.back().variant.driver_pfet_um = 0.65;
    CHECK_THROWS_WITH(require_drivers_complete(other_w, plan), ContainsSubstring("the plan lacks: two_switching, pfet W 0.650 um"));

    std::vector<SizeRow> other_sleep = rows;
    other_sleep.front().variant.w_um = 0.84;
    CHECK_THROWS_WITH(require_drivers_complete(other_sleep, plan), ContainsSubstring("the plan holds gate 1x"));
    other_sleep = rows;
    other_sleep.front().variant.place = "output";
    CHECK_THROWS(require_drivers_complete(other_sleep, plan));

    DriverPlan empty = plan;
    empty.pfet_widths.clear();
    CHECK_THROWS_WITH(require_drivers_complete(rows, empty), ContainsSubstring("no pfet W"));
}

TEST_CASE("least leakage: the lesser of two unequal leakages wins in either order; an equal one goes to the first", "[size]") {
    const SizeRow on = driver_row("always_on", 0.42, "ss_100C_1v60", 7.769);
    const SizeRow inv = driver_row("inverter", 0.55, "ss_100C_1v60", 7.412);
    const SizeRow tt = driver_row("inverter", 0.42, "tt_025C_1v80", 0.1);
    CHECK(least_leakage({on, inv, tt}, "ss_100C_1v60").variant.driver == "inverter");
    CHECK(least_leakage({tt, inv, on}, "ss_100C_1v60").variant.driver == "inverter");
    CHECK(least_leakage({on, inv, tt}, "tt_025C_1v80").variant.driver_pfet_um == 0.42);

    SizeRow equal = inv;
    equal.leak_pw = on.leak_pw;
    CHECK(least_leakage({on, equal}, "ss_100C_1v60").variant.driver == "always_on");
    CHECK(least_leakage({equal, on}, "ss_100C_1v60").variant.driver == "inverter");

    CHECK_THROWS_WITH(least_leakage({on, inv}, "ss_n40C_1v60"), ContainsSubstring("no row at ss_n40C_1v60"));
    SizeRow zero = inv;
    zero.leak_pw = 0;
    CHECK_THROWS_WITH(least_leakage({on, zero}, "ss_100C_1v60"), ContainsSubstring("leaks 0 pW"));
}

TEST_CASE("variant recipe: another driver form and pfet W are written and read back; an unknown form fails", "[size]") {
    const std::string path = root + "/cells/prstk_aoi21_1/recipe.toml";
    const std::string text = text_of(path);
    SleepVariant v = recipe_driver(text, path);
    v.driver = "two_switching";
    v.driver_pfet_um = 0.84;
    const std::string out = variant_recipe(text, path, v, "two switching");
    CHECK_THAT(out, ContainsSubstring("driver = \"two_switching\"\ndriver_pfet_w = 0.84\n"));
    const Recipe r = parse_recipe(out, "the variant");
    CHECK(r.sleep.driver == "two_switching");
    CHECK(r.sleep.driver_pfet_w() == 0.84);
    CHECK(r.sleep.driver_w_um == 0.42);

    // a recipe that gives its own driver reads back as that driver
    const SleepVariant back = recipe_driver(out, "the variant");
    CHECK(back.driver == "two_switching");
    CHECK(back.driver_pfet_um == 0.84);

    v.driver = "tristate";
    CHECK_THROWS_WITH(variant_recipe(text, path, v, "unknown"), ContainsSubstring("\"tristate\" is not always_on"));
}

TEST_CASE("pfet widths: read and sorted; a garbled, repeated, too narrow or empty list fails", "[size]") {
    CHECK(parse_pfet_widths("1.0,0.42,0.84,0.55") == std::vector<double>{0.42, 0.55, 0.84, 1.0});
    CHECK(parse_pfet_widths("0.42") == std::vector<double>{0.42});
    CHECK_THROWS_WITH(parse_pfet_widths("0.42,0.41"), ContainsSubstring("under 0.42 um"));
    CHECK_THROWS_WITH(parse_pfet_widths("0.42,0.42"), ContainsSubstring("given twice"));
    CHECK_THROWS_WITH(parse_pfet_widths("0.42,wide"), ContainsSubstring("not a number"));
    CHECK_THROWS(parse_pfet_widths(""));
}

TEST_CASE("drivers.csv: the writer's rows read back whole; a garbled field, another header or no row fails", "[size]") {
    const std::string folder = runs("drivers_csv");
    std::vector<SizeRow> rows = {driver_row("always_on", 0.42, "tt_025C_1v80", 0.189736),
                                 driver_row("two_switching", 1.0, "ss_n40C_1v60", 0.0120412)};
    rows[1].sites = 9;
    rows[1].sleep_fingers = "2 x 0.500";
    rows[1].wake_ps = 412.25;
    rows[1].sleep_b_ps = 61.5;
    write(folder + "/drivers.csv", points_csv(rows, kAoiColumns, "prstk-char size --drivers --jobs 2"));

    const SizeRows read = read_size_rows(folder + "/drivers.csv");
    CHECK(read.made_by == "prstk-char size --drivers");
    REQUIRE(read.rows.size() == 2);
    for (std::size_t i = 0; i < 2; ++i) {
        INFO(i);
        const SizeRow& a = rows[i];
        const SizeRow& b = read.rows[i];
        CHECK(b.gate == a.gate);
        CHECK(b.variant.place == a.variant.place);
        CHECK(b.variant.split == a.variant.split);
        CHECK(std::fabs(b.variant.w_um - a.variant.w_um) < 1e-9);
        CHECK(b.variant.driver == a.variant.driver);
        CHECK(std::fabs(b.variant.driver_pfet_um - a.variant.driver_pfet_um) < 1e-9);
        CHECK(b.corner == a.corner);
        CHECK(b.sites == a.sites);
        CHECK(b.sleep_fingers == a.sleep_fingers);
        CHECK(b.finger_bins == a.finger_bins);
        CHECK(std::fabs(b.leak_pw / a.leak_pw - 1) < 1e-5);
        CHECK(std::fabs(b.awake_pw / a.awake_pw - 1) < 1e-5);
        REQUIRE(b.arcs.size() == a.arcs.size());
        for (std::size_t k = 0; k < a.arcs.size(); ++k) CHECK(std::fabs(b.arcs[k].ps / a.arcs[k].ps - 1) < 1e-5);
        CHECK(b.worst_arc == a.worst_arc);
        CHECK(std::fabs(b.wake_ps / a.wake_ps - 1) < 1e-5);
        CHECK(std::fabs(b.sleep_b_ps / a.sleep_b_ps - 1) < 1e-5);
    }

    const std::string text = text_of(folder + "/drivers.csv");
    auto with = [&](const std::string& from, const std::string& to) {
        std::string t = text;
        const std::size_t at = t.find(from);
        REQUIRE(at != std::string::npos);
        return t.replace(at, from.size(), to);
    };
    CHECK_THROWS_WITH(parse_size_rows(with("always_on", "nokit_driver"), "case"), ContainsSubstring("driver \"nokit_driver\""));
    CHECK_THROWS_WITH(parse_size_rows(with(",0.189736,", ",0.18x,"), "case"), ContainsSubstring("leak_pw \"0.18x\" is not a number"));
    CHECK_THROWS_WITH(parse_size_rows(with(",tt_025C_1v80,", ",,"), "case"), ContainsSubstring("corner is empty"));
    CHECK_THROWS_WITH(parse_size_rows(with(",sleep_b_ps", ""), "case"), ContainsSubstring("line 2: the header"));
    CHECK_THROWS_WITH(parse_size_rows(with("# generated by", "# made by"), "case"), ContainsSubstring("line 1"));
    CHECK_THROWS_WITH(parse_size_rows(text.substr(0, text.find("\n1,") + 1), "case"), ContainsSubstring("no row"));
    const std::string short_row = text.substr(0, text.rfind(',')) + "\n";
    CHECK_THROWS_WITH(parse_size_rows(short_row, "case"), ContainsSubstring("fields, the header has"));
    fs::remove(folder + "/drivers.csv");
    CHECK_THROWS_WITH(read_size_rows(folder + "/drivers.csv"), ContainsSubstring("no such figures file"));
}

TEST_CASE("hand check: the driver study's figures at tt against the cell's own and the driver bench's", "[size]") {
    const SizeRows study = read_size_rows(root + "/studies/sizing/drivers.csv");
    const std::string tt = "tt_025C_1v80";

    // the recipe's driver is the cell as the vector sweep placed it, asleep at 000
    const SizeRow& held = driver_at(study.rows, "always_on", 0.42, tt);
    const double own = vector_figure(root + "/studies/vectors/prstk_aoi21_1.csv", "placed", "000", "asleep", tt + "_pw");
    std::cout << fmt::format("drivers hand check: always_on 0.42 um asleep at tt {:.6g} pW; the vector sweep's placed 000 asleep "
                             "{:.6g} pW\n",
                             held.leak_pw, own);
    CHECK(std::fabs(held.leak_pw / own - 1) < 0.05);

    // MPSW alone pulls up SLEEP_B in the inverter form, and MPSW2 sees the inverter's bias in
    // the two_switching form, so each adds the driver bench's difference from always_on at tt
    // (benches/driver: inverter 4.073 pW, two_switching 4.072 pW, always_on 0.2018 pW, all 0.42 um)
    for (const auto& [form, bench_pw] : {std::pair<std::string, double>{"inverter", 4.073}, {"two_switching", 4.072}}) {
        const double cell_step = driver_at(study.rows, form, 0.42, tt).leak_pw - held.leak_pw;
        const double bench_step = bench_pw - 0.2018;
        std::cout << fmt::format("drivers hand check: {} over always_on at tt, 0.42 um: {:.4g} pW in the study, {:.4g} pW by the "
                                 "driver bench\n",
                                 form, cell_step, bench_step);
        CHECK(std::fabs(cell_step / bench_step - 1) < 0.25);
    }
}

TEST_CASE("hand check: the majority gate's study asleep at ss against its built variants on the standby bench", "[size]") {
    const SizeRows study = read_size_rows(root + "/studies/sizing/prstk_maj3b_1/points.csv");

    // the three built variants of the recipe's comment, each extracted and run through the
    // standby bench at 000 (tests/standby/run_bench.sh), against the placed variant of the study
    const std::vector<std::tuple<std::string, double, double>> built = {
        {"rail", 0.42, 7.706}, {"output", 0.42, 4.482}, {"output", 0.65, 7.546}};
    for (const auto& [place, w, bench_pw] : built) {
        const SizeRow* found = nullptr;
        for (const SizeRow& r : study.rows)
            if (r.gate == 1 && r.variant.place == place && !r.variant.split && std::fabs(r.variant.w_um - w) < 1e-9 &&
                r.corner == "ss_100C_1v60")
                found = &r;
        REQUIRE(found);
        std::cout << fmt::format("maj3b hand check: {} end, W {} um, asleep at ss_100C_1v60: {:.4g} pW in the study ({} sites), "
                                 "{:.4g} pW built and extracted\n",
                                 place, w, found->leak_pw, found->sites, bench_pw);
        CHECK(std::fabs(found->leak_pw / bench_pw - 1) < 0.10);
    }
}
