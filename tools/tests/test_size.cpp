// Tests of prstk-char size
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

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
#include "char/vector_rule.hpp"
#include "common/error.hpp"
#include "netlist/recipe.hpp"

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
    for (const std::string& c : arc_columns()) r.arcs.push_back({c, ps += 10});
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
    write(folder + "/points.csv", points_csv(rows, command));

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

TEST_CASE("points.csv: a row without its ten arcs fails", "[size]") {
    SizeRow r = row(1, "rail", true, 0.42, "tt_025C_1v80");
    r.arcs.pop_back();
    CHECK_THROWS_WITH(points_csv({r}, "prstk-char size"), ContainsSubstring("9 arcs, not 10"));
    r = row(1, "rail", true, 0.42, "tt_025C_1v80");
    std::swap(r.arcs[0], r.arcs[1]);
    CHECK_THROWS_WITH(points_csv({r}, "prstk-char size"), ContainsSubstring("where the column is a1_fall"));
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
