// Tests of prstk-char measure and liberty on cells of several outputs and several stages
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

#include "char/extracted.hpp"
#include "char/liberty.hpp"
#include "char/logic.hpp"
#include "char/measure.hpp"
#include "char/spice.hpp"
#include "char/switches.hpp"
#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"
#include "stack/stack.hpp"
#include "tests/support.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;
using json = nlohmann::ordered_json;

namespace {

const std::string root = PRSTK_ROOT;

std::string case_path(const std::string& file) { return root + "/tests/cases/char/" + file; }

std::string runs(const std::string& test) { return std::string(PRSTK_TEST_RUNS) + "/" + test; }

// a cell from its core and recipe, with the schematic prstk-stack makes of them
CellSpec stacked(const std::string& core, const std::string& recipe_path) {
    const Recipe recipe = read_recipe(recipe_path);
    return cell_spec(recipe, insert_sleep(read_cdl(core, recipe.cell), recipe).cell);
}

CellSpec half_adder() {
    return stacked(root + "/cells/prstk_ha_1/core.cdl", root + "/cells/prstk_ha_1/recipe.toml");
}

CellSpec two_outputs() { return stacked(case_path("two_core.cdl"), case_path("two.toml")); }

State state(const std::vector<std::string>& pins, const std::string& bits) {
    State s;
    for (std::size_t i = 0; i < pins.size(); ++i) s[pins[i]] = bits[i] - '0';
    return s;
}

std::vector<std::string> names(const std::vector<ArcPlan>& arcs) {
    std::vector<std::string> out;
    for (const ArcPlan& a : arcs) out.push_back(a.name());
    return out;
}

StateLeakage leak(const std::string& bits, double pw) {
    const std::vector<std::string> pins = {"A", "B", "SLEEP"};
    StateLeakage l;
    l.state = state(pins, bits);
    l.when = when_of(l.state, pins);
    l.pw = pw;
    return l;
}

// the schematic of prstk_ha_1 at tt, driven as prstk-char measure drives the extracted cell
Bench half_adder_bench() {
    const ExtractedCell netlist = read_extracted(case_path("prstk_ha_1.spice"), "prstk_ha_1");
    return {corner("tt_025C_1v80"), netlist.path, netlist.ports, half_adder(), window_of(kit_grid()), kit_grid().loads_pf.front()};
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream out(path);
    REQUIRE(out);
    out << text;
}

}  // namespace

TEST_CASE("switch levels: prstk_ha_1 asleep at its standby vector drives both outputs to 0", "[char][measure]") {
    const CellSpec c = half_adder();
    const Levels rest = cell_levels(c, state(c.pins(), "001"));
    CHECK(rest.defined());
    CHECK(rest.outputs.at("COUT") == 0);
    CHECK(rest.outputs.at("SUM") == 0);
    const Levels awake = cell_levels(c, state(c.pins(), "100"));
    CHECK(awake.outputs.at("COUT") == 0);
    CHECK(awake.outputs.at("SUM") == 1);
}

TEST_CASE("switch levels: a header-side output asleep is driven 0 where its pull-down conducts, and floats elsewhere",
          "[char][measure]") {
    const CellSpec c = half_adder();

    // at 01 and 10 n1 is driven high through its pull-up, so COUT's pull-down conducts
    for (const std::string bits : {"011", "101"}) {
        INFO(bits);
        const Levels l = cell_levels(c, state(c.pins(), bits));
        CHECK(l.outputs.at("COUT") == 0);
        CHECK(l.outputs.at("SUM") == kFloats);
        CHECK(l.floating_gates == std::vector<std::string>{"n2"});
    }

    // at 11 n1 and n2 float: COUT and SUM float, though SUM's function gives 0, the level it rests
    // at; COUT gates nothing inside the cell
    const Levels l = cell_levels(c, state(c.pins(), "111"));
    CHECK(l.outputs.at("COUT") == kFloats);
    CHECK(l.outputs.at("SUM") == kFloats);
    CHECK(l.floating_gates == std::vector<std::string>{"n1", "n2"});
}

TEST_CASE("switch levels: a single-stage cell that rests at 0, without its schematic, is driven 0 where its function gives 0",
          "[char][measure]") {
    const CellSpec c = cell_spec(read_recipe(case_path("nand_header.toml")));
    CHECK(c.one_stage);
    CHECK(output_level(c, state(c.pins(), "111")) == 0);
    CHECK(output_level(c, state(c.pins(), "011")) == kFloats);
    CHECK(output_level(c, state(c.pins(), "010")) == 1);
    const std::vector<ArcPlan> arcs = plan_arcs(c);
    const std::vector<std::string> got = names(arcs);
    CHECK(got == std::vector<std::string>{"a_rise", "a_fall", "b_rise", "b_fall", "sleep_rise"});
    CHECK(arcs.back().sense == "negative_unate");
    CHECK(arcs.back().initial_output == 0);
    CHECK(arcs.back().starts.size() == 3);
}

TEST_CASE("switch levels: prstk_aoi21_1's schematic gives what its function gives asleep, in every state", "[char][measure]") {
    const Recipe recipe = read_recipe(root + "/cells/prstk_aoi21_1/recipe.toml");
    const CellSpec by_function = cell_spec(recipe);
    const CellSpec by_switches = cell_spec(recipe, read_cdl(root + "/cells/prstk_aoi21_1/prstk_aoi21_1.cdl", "prstk_aoi21_1"));
    for (const State& s : all_states(by_function.pins())) {
        INFO(when_of(s, by_function.pins()));
        CHECK(output_level(by_switches, s) == output_level(by_function, s));
        CHECK(cell_levels(by_switches, s).defined());
    }
    CHECK(names(plan_arcs(by_switches)) == names(plan_arcs(by_function)));
    CHECK(leakage_states(by_switches).size() == 16);
}

TEST_CASE("switch levels: a net joined to both rails, and a port the cell lacks, fail", "[char][measure]") {
    const Subckt shorted = parse_cdl(".SUBCKT short A VGND VNB VPB VPWR Y\n"
                                     "MN Y A VGND VNB nfet_01v8 w=0.65 l=0.15\n"
                                     "MP Y VGND VPWR VPB pfet_01v8_hvt w=1 l=0.15\n.ENDS\n",
                                     "short", "case");
    CHECK(switch_levels(shorted, {{"A", 0}}).at("Y") == 1);
    CHECK_THROWS_WITH(switch_levels(shorted, {{"A", 1}}), ContainsSubstring("net Y of short is joined to 1 and to 0"));
    CHECK_THROWS_WITH(switch_levels(shorted, {{"C", 1}}), ContainsSubstring("C is no port of short"));
}

TEST_CASE("cell: a schematic that does not do the recipe's function fails, naming the state", "[char][measure]") {
    Recipe recipe = read_recipe(root + "/cells/prstk_ha_1/recipe.toml");
    const Subckt schematic = insert_sleep(read_cdl(root + "/cells/prstk_ha_1/core.cdl", "prstk_ha_1"), recipe).cell;
    recipe.function["SUM"] = "A|B";
    CHECK_THROWS_WITH(cell_spec(recipe, schematic),
                      ContainsSubstring("the schematic of prstk_ha_1 at A&B&!SLEEP puts SUM at 0, and its function gives 1"));
}

TEST_CASE("cell: a recipe whose output lacks a function fails", "[char][measure]") {
    Recipe recipe = read_recipe(root + "/cells/prstk_ha_1/recipe.toml");
    recipe.function.erase("SUM");
    CHECK_THROWS_WITH(cell_spec(recipe), ContainsSubstring("prstk_ha_1: the recipe gives no function of SUM"));
}

TEST_CASE("cell: a cell of several stages without its schematic has no levels asleep", "[char][measure]") {
    const CellSpec c = cell_spec(read_recipe(root + "/cells/prstk_ha_1/recipe.toml"));
    CHECK_FALSE(c.one_stage);
    CHECK(cell_levels(c, state(c.pins(), "100")).outputs.at("SUM") == 1);
    CHECK_THROWS_WITH(cell_levels(c, state(c.pins(), "001")), ContainsSubstring("needs its schematic"));
}

TEST_CASE("arcs: a cell of two outputs gets arcs on both, and none where an input does not switch an output", "[char][measure]") {
    const std::vector<ArcPlan> arcs = plan_arcs(two_outputs());
    CHECK(names(arcs) == std::vector<std::string>{"a_xn_rise", "a_xn_fall", "a_yn_rise", "a_yn_fall", "b_yn_rise", "b_yn_fall",
                                                  "sleep_xn_fall", "sleep_yn_fall"});
    for (const ArcPlan& a : arcs) {
        INFO(a.name());
        CHECK_FALSE((a.related == "B" && a.output == "XN"));
        if (a.name() == "sleep_xn_fall") CHECK(a.starts.size() == 2);
        if (a.name() == "sleep_yn_fall") CHECK(a.starts.size() == 1);
    }
}

TEST_CASE("arcs: prstk_ha_1 switches both outputs from both inputs, and has no wake-up where a gate floats", "[char][measure]") {
    const std::vector<ArcPlan> arcs = plan_arcs(half_adder());
    CHECK(names(arcs) == std::vector<std::string>{"a_cout_rise", "a_cout_fall", "b_cout_rise", "b_cout_fall", "a_sum_rise",
                                                  "a_sum_fall", "b_sum_rise", "b_sum_fall"});
    for (const ArcPlan& a : arcs) {
        INFO(a.name());
        CHECK(a.sense == (a.output == "COUT" ? "positive_unate" : "non_unate"));
        CHECK(a.starts.size() == (a.output == "COUT" ? 1u : 2u));
    }
}

TEST_CASE("leakage states: every state awake, and asleep only where no gate floats", "[char][measure]") {
    const CellSpec ha = half_adder();
    std::vector<std::string> bits;
    for (const State& s : leakage_states(ha)) bits.push_back(bits_of(s, ha.pins()));
    CHECK(bits == std::vector<std::string>{"000", "001", "010", "100", "110"});
    CHECK(leakage_states(two_outputs()).size() == 8);
}

TEST_CASE("worst leakage: a cell of two outputs, unequal states in either order", "[char][measure]") {
    const std::vector<std::string> pins = {"A", "B", "SLEEP"};
    const std::vector<StateLeakage> up = {leak("001", 0.42), leak("110", 6.10)};
    const std::vector<StateLeakage> down = {leak("110", 6.10), leak("001", 0.42)};
    CHECK(worst_leakage(up, pins).when == "A&B&!SLEEP");
    CHECK(worst_leakage(down, pins).when == "A&B&!SLEEP");
    const std::vector<StateLeakage> tie_up = {leak("010", 2.5), leak("100", 2.5)};
    const std::vector<StateLeakage> tie_down = {leak("100", 2.5), leak("010", 2.5)};
    CHECK(worst_leakage(tie_up, pins).when == "!A&B&!SLEEP");
    CHECK(worst_leakage(tie_down, pins).when == "!A&B&!SLEEP");
}

TEST_CASE("leakage: each output is read, and a driven output off its level fails", "[char][measure]") {
    const CellSpec c = half_adder();
    const std::vector<State> states = leakage_states(c);
    Run run;
    run.deck = "case";
    for (const State& s : states) {
        const std::string id = "s" + bits_of(s, c.pins());
        run.prints[id + "_ivpwr"] = -1e-12;
        run.prints[id + "_ivpb"] = -1e-14;
        const Levels l = cell_levels(c, s);
        run.prints[id + "_vcout"] = l.outputs.at("COUT") == 1 ? 1.8 : 0.0;
        run.prints[id + "_vsum"] = l.outputs.at("SUM") == 1 ? 1.8 : 0.0;
    }
    const std::vector<StateLeakage> all = read_leakage(c, corner("tt_025C_1v80"), run, states);
    REQUIRE(all.size() == 5);
    CHECK(all[3].outputs_v.at("SUM") == 1.8);
    CHECK(all[3].outputs_v.at("COUT") == 0.0);
    run.prints["s001_vsum"] = 1.1;
    CHECK_THROWS_WITH(read_leakage(c, corner("tt_025C_1v80"), run, states),
                      ContainsSubstring("at !A&!B&SLEEP SUM rests at 1.1000 V, the state calls for 0 V"));
    run.prints.erase("s001_vsum");
    CHECK_THROWS_WITH(read_leakage(c, corner("tt_025C_1v80"), run, states),
                      ContainsSubstring("no print s001_vsum of the state !A&!B&SLEEP"));
}

TEST_CASE("deck: each output carries its own load, and a garbled meas line of the second output fails", "[char][measure]") {
    const Bench bench = half_adder_bench();
    const Transient t{{{"A", 0}, {"B", 0}, {"SLEEP", 0}}, {"A"}, "A", 1, 0.0531329, 0.0060897, {}, -1, "SUM"};
    std::vector<std::string> expected;
    const Deck deck = transient_deck("case", bench, {t}, expected);
    CHECK_THAT(deck.text, ContainsSubstring("cload_sum sum 0 6.0897e-15"));
    CHECK_THAT(deck.text, ContainsSubstring("cload_cout cout 0 5e-16"));
    CHECK_THAT(deck.text, ContainsSubstring("targ v(sum) val=0.9 rise=1"));
    CHECK(std::find(expected.begin(), expected.end(), "vcout_0") != expected.end());

    Transient unnamed = t;
    unnamed.output.clear();
    CHECK_THROWS_WITH(transient_deck("case", bench, {unnamed}, expected), ContainsSubstring("names no output"));
    Transient wrong = t;
    wrong.output = "Y";
    CHECK_THROWS_WITH(transient_deck("case", bench, {wrong}, expected), ContainsSubstring("prstk_ha_1 has no output Y"));

    // meas.txt as ngspice writes it, then with SUM's line garbled and with COUT off its level
    const std::string folder = runs("two_outputs_meas");
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    Run run;
    run.deck = "case";
    run.folder = folder;
    std::vector<std::string> lines;
    transient_deck("case", bench, {t}, expected);
    for (const std::string& name : expected) {
        std::string value = "1e-13";
        if (name == "vsum_0") value = "1.8";
        if (name == "vcout_0") value = "0";
        if (name == "d_0") value = "8.5e-11 targ= 1.6e-09 trig= 1.515e-09";
        lines.push_back(name + " = " + value);
    }
    auto write = [&](const std::vector<std::string>& text) {
        std::string all;
        for (const std::string& l : text) all += l + "\n";
        write_file(folder + "/meas.txt", all);
    };
    write(lines);
    const std::vector<TransientResult> r = read_transients(run, bench, {t}, expected);
    CHECK(r[0].vy_end == 1.8);
    CHECK(r[0].outputs_v.at("COUT") == 0);
    CHECK(std::fabs(r[0].delay_ns - 0.085) < 1e-9);

    std::vector<std::string> garbled = lines;
    for (std::string& l : garbled)
        if (l.rfind("vsum_0", 0) == 0) l = "vsum_0 = 1.8O";
    write(garbled);
    CHECK_THROWS_WITH(read_transients(run, bench, {t}, expected),
                      ContainsSubstring("deck case: meas.txt line") && ContainsSubstring("garbled meas line \"vsum_0 = 1.8O\""));

    std::vector<std::string> off = lines;
    for (std::string& l : off)
        if (l.rfind("vcout_0", 0) == 0) l = "vcout_0 = 1.2";
    write(off);
    CHECK_THROWS_WITH(read_transients(run, bench, {t}, expected),
                      ContainsSubstring("transient 0: COUT ends at 1.2000 V, not at 0 V"));
}

TEST_CASE("liberty: a cell of two outputs formats a pin, function and arcs for each", "[char][liberty]") {
    const json cell = read_char(case_path("ha.json"));
    const std::string lib = liberty_text("prstk_case", {cell}, {"made by the tests"});
    CHECK_THAT(lib, ContainsSubstring("pin (\"COUT\") {"));
    CHECK_THAT(lib, ContainsSubstring("function : \"A&B\";"));
    CHECK_THAT(lib, ContainsSubstring("pin (\"SUM\") {"));
    CHECK_THAT(lib, ContainsSubstring("function : \"A^B\";"));
    CHECK_THAT(lib, ContainsSubstring("timing_sense : \"non_unate\";"));
    CHECK_THAT(lib, ContainsSubstring("when : \"!A&!B&SLEEP\";"));
    CHECK_THAT(lib, ContainsSubstring("cell_leakage_power : 2.1;"));
    std::size_t leakage = 0, timing = 0;
    for (std::size_t at = lib.find("leakage_power ()"); at != std::string::npos; at = lib.find("leakage_power ()", at + 1)) ++leakage;
    for (std::size_t at = lib.find("timing ()"); at != std::string::npos; at = lib.find("timing ()", at + 1)) ++timing;
    CHECK(leakage == 5);
    CHECK(timing == 4);
    // SUM's group comes after COUT's and holds its own tables
    const std::size_t sum = lib.find("pin (\"SUM\")");
    CHECK(lib.find("\"0.14, 0.21\"", sum) != std::string::npos);
    CHECK(lib.find("\"0.14, 0.21\"") > sum);

    const std::string v = verilog_text(cell, {"made by the tests"});
    CHECK_THAT(v, ContainsSubstring("    output COUT,\n    output SUM\n);"));
    CHECK_THAT(v, ContainsSubstring("wire awake_SUM = (A ^ B);"));
    CHECK_THAT(v, ContainsSubstring("else if (SLEEP === 1'b1 && standby === 1'b1) model_COUT = 1'b0;"));
    CHECK_THAT(v, ContainsSubstring("else model_SUM = 1'bx;"));
    CHECK_THAT(v, ContainsSubstring("buf (SUM, model_SUM);"));
    CHECK_THAT(v, ContainsSubstring("(A => SUM) = (0.230, 0.190);"));
    CHECK_THAT(v, ContainsSubstring("(B => COUT) = (0.120, 0.080);"));
}

TEST_CASE("liberty: a missing arc to the second output and a leakage state not accounted for fail", "[char][liberty]") {
    json no_arc = read_char(case_path("ha.json"));
    json& arcs = no_arc["arcs"];
    arcs.erase(arcs.begin() + 6, arcs.end());
    CHECK_THROWS_WITH(liberty_text("prstk_case", {no_arc}, {}), ContainsSubstring("no arc from B to SUM"));

    json awake_left_out = read_char(case_path("ha.json"));
    awake_left_out["leakage"]["states"].erase(2);
    awake_left_out["leakage"]["left_out"].push_back({{"when", "!A&B&!SLEEP"}, {"bits", "010"}});
    CHECK_THROWS_WITH(liberty_text("prstk_case", {awake_left_out}, {}), ContainsSubstring("the leakage state 010 is left out"));

    json standby_left_out = read_char(case_path("ha.json"));
    standby_left_out["leakage"]["states"].erase(1);
    standby_left_out["leakage"]["left_out"].push_back({{"when", "!A&!B&SLEEP"}, {"bits", "001"}});
    CHECK_THROWS_WITH(liberty_text("prstk_case", {standby_left_out}, {}), ContainsSubstring("the leakage state 001 is left out"));

    json missing = read_char(case_path("ha.json"));
    missing["leakage"]["left_out"].erase(0);
    CHECK_THROWS_WITH(liberty_text("prstk_case", {missing}, {}),
                      ContainsSubstring("the leakage state 011 is neither measured nor left out"));

    json twice = read_char(case_path("ha.json"));
    twice["leakage"]["left_out"].push_back({{"when", "!A&!B&!SLEEP"}, {"bits", "000"}});
    CHECK_THROWS_WITH(liberty_text("prstk_case", {twice}, {}), ContainsSubstring("the leakage state 000 is given twice"));

    json stray = read_char(case_path("ha.json"));
    stray["arcs"][0]["output"] = "CO";
    CHECK_THROWS_WITH(liberty_text("prstk_case", {stray}, {}), ContainsSubstring("an arc ends at CO, which is no output"));
}

// A rises at B = 0 and SUM rises through n2 falling: prstk-char measure's deck against a deck
// written here with its own sources and meas lines, on the same schematic. A swapped edge, the
// other output, or the load on COUT in place of SUM moves the delay by far more than 2%.
TEST_CASE("hand check: a delay on the second output against a direct ngspice run", "[char][measure][ngspice]") {
    const Bench bench = half_adder_bench();
    const double slew_ns = 0.0531329, load_pf = 0.0060897;
    const Transient t{{{"A", 0}, {"B", 0}, {"SLEEP", 0}}, {"A"}, "A", 1, slew_ns, load_pf, {}, -1, "SUM"};
    const std::vector<TransientResult> r =
        run_transients("sum_rise", bench, {t}, {runs("hand_sum_rise"), 1, "ngspice"}, std::cout);

    const double vdd = bench.corner.vdd;
    const double ramp_ns = slew_ns / 0.6;
    std::ostringstream deck;
    deck << deck_head("hand check: A to SUM rising at B = 0", bench.corner);
    deck << ".include " << std::filesystem::absolute(bench.netlist).string() << "\n";
    deck << "x1 a b sleep gnd_rail gnd_rail pwr_rail pwr_rail cout sum prstk_ha_1\n";
    deck << fmt::format("vpwr pwr_rail 0 {}\nvgnd gnd_rail 0 0\nvb b 0 0\nvsleep sleep 0 0\n", vdd);
    deck << fmt::format("va a 0 pwl(0 0 1n 0 {:.6g}n {})\n", 1 + ramp_ns, vdd);
    deck << fmt::format("csum sum 0 {}p\nccout cout 0 0.0005p\n", load_pf);
    deck << ".control\ntran 1p 6n\n";
    deck << fmt::format("meas tran hand_d trig v(a) val={0} rise=1 targ v(sum) val={0} rise=1 > hand.txt\n", vdd / 2);
    deck << "let hand_delay = hand_d\nprint hand_delay\n.endc\n.end\n";
    Deck hand{"hand_sum_rise_direct", deck.str(), {"hand_delay"}, bench.corner.temp};
    const std::vector<Run> direct = run_decks({hand}, {runs("hand_sum_rise"), 1, "ngspice"}, std::cout);
    const double direct_ns = direct.front().prints.at("hand_delay") * 1e9;
    std::cout << fmt::format("A to SUM rising: measure {:.4g} ps, direct {:.4g} ps\n", r[0].delay_ns * 1000, direct_ns * 1000);
    CHECK(r[0].delay_ns > 0);
    CHECK(std::fabs(r[0].delay_ns - direct_ns) < std::max(0.02 * direct_ns, 0.002));
}

// SUM rises into 74.2 fF as A rises at B = 0: the supplies charge the load to VDD, C V^2 =
// 240 fJ at tt, and n2 falls, which takes no charge from them. SUM's own capacitance is a few
// fF, so the rise lies within [0.95, 1.2] C V^2. On the fall back only n2 is charged, under
// 0.1 C V^2. The load on COUT in place of SUM, or a swapped edge, falls outside.
TEST_CASE("hand check: the second output's rise and fall energy against C V^2", "[char][measure][ngspice]") {
    const Bench bench = half_adder_bench();
    const double load_pf = 0.0741677;
    const State low = {{"A", 0}, {"B", 0}, {"SLEEP", 0}};
    State high = low;
    high["A"] = 1;
    const std::vector<Transient> edges = {{low, {"A"}, "A", 1, 0.01, load_pf, {}, -1, "SUM"},
                                          {high, {"A"}, "A", 0, 0.01, load_pf, {}, -1, "SUM"}};
    const std::vector<TransientResult> r =
        run_transients("sum_energy", bench, edges, {runs("hand_sum_energy"), 1, "ngspice"}, std::cout);
    const double vdd = bench.corner.vdd;
    const double cv2_pj = load_pf * vdd * vdd;
    std::cout << fmt::format("SUM energy: C V^2 {:.4g} pJ, rise {:.4g} pJ, fall {:.4g} pJ\n", cv2_pj, r[0].energy_pj,
                             r[1].energy_pj);
    CHECK(r[0].energy_pj / cv2_pj > 0.95);
    CHECK(r[0].energy_pj / cv2_pj < 1.2);
    CHECK(std::fabs(r[1].energy_pj) / cv2_pj < 0.1);
}
