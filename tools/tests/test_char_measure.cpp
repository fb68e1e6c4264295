// Tests of prstk-char measure and liberty
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <sstream>
#include <string>

#include "char/extracted.hpp"
#include "char/liberty.hpp"
#include "char/logic.hpp"
#include "char/measure.hpp"
#include "char/spice.hpp"
#include "common/error.hpp"
#include "netlist/recipe.hpp"
#include "tests/support.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;
using json = nlohmann::ordered_json;

namespace {

const std::string root = PRSTK_ROOT;
const std::vector<std::string> pins = {"A1", "A2", "B1", "SLEEP"};

std::string case_path(const std::string& file) { return root + "/tests/cases/char/" + file; }

std::string case_text(const std::string& file) {
    std::ifstream in(case_path(file));
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string runs(const std::string& test) { return std::string(PRSTK_TEST_RUNS) + "/" + test; }

CellSpec aoi21() { return cell_spec(read_recipe(root + "/cells/prstk_aoi21_1/recipe.toml")); }

State state(const std::string& bits) {
    State s;
    for (std::size_t i = 0; i < pins.size(); ++i) s[pins[i]] = bits[i] - '0';
    return s;
}

StateLeakage leak(const std::string& bits, double pw) {
    StateLeakage l;
    l.state = state(bits);
    l.when = when_of(l.state, pins);
    l.pw = pw;
    return l;
}

const std::vector<std::string> meas_names = {"d_0", "t_0", "vy_0", "qvpwr_0"};

// the schematic of prstk_aoi21_1 at tt, driven as prstk-char measure drives the extracted cell
Bench schematic_bench() {
    const ExtractedCell netlist = read_extracted(case_path("prstk_aoi21_1.spice"), "prstk_aoi21_1");
    return {corner("tt_025C_1v80"), netlist.path, netlist.ports, aoi21(), window_of(kit_grid())};
}

}  // namespace

TEST_CASE("worst leakage: the greater of two unequal states wins, in either order", "[char][measure]") {
    const std::vector<StateLeakage> up = {leak("0001", 0.19), leak("1100", 5.48)};
    const std::vector<StateLeakage> down = {leak("1100", 5.48), leak("0001", 0.19)};
    CHECK(worst_leakage(up, pins).when == "A1&A2&!B1&!SLEEP");
    CHECK(worst_leakage(down, pins).when == "A1&A2&!B1&!SLEEP");
    CHECK(worst_leakage(up, pins).pw == 5.48);
}

TEST_CASE("worst leakage: an equal figure goes to the lower binary index, in either order", "[char][measure]") {
    const std::vector<StateLeakage> up = {leak("0110", 2.98), leak("1010", 2.98)};
    const std::vector<StateLeakage> down = {leak("1010", 2.98), leak("0110", 2.98)};
    CHECK(worst_leakage(up, pins).when == "!A1&A2&B1&!SLEEP");
    CHECK(worst_leakage(down, pins).when == "!A1&A2&B1&!SLEEP");
    CHECK_THROWS_WITH(worst_leakage({}, pins), ContainsSubstring("no states"));
}

TEST_CASE("slowest side state: the greater of unequal figures wins, in either order, and a tie goes to the lower index",
          "[char][measure]") {
    CHECK(slowest_of({0.101853, 0.108594, 0.102331}) == 1);
    CHECK(slowest_of({0.108594, 0.101853}) == 0);
    CHECK(slowest_of({0.101853, 0.108594}) == 1);
    CHECK(slowest_of({0.2, 0.2}) == 0);
    CHECK(slowest_of({0.3}) == 0);
    CHECK_THROWS_WITH(slowest_of({}), ContainsSubstring("no figure"));
    CHECK_THROWS_WITH(slowest_of({0.1, std::numeric_limits<double>::infinity()}), ContainsSubstring("side state 1 has no figure"));
}

TEST_CASE("when: each of the 16 states of A1 A2 B1 SLEEP is written and read back to itself", "[char][measure]") {
    const std::vector<State> states = all_states(pins);
    REQUIRE(states.size() == 16);
    for (const State& s : states) {
        const std::string when = when_of(s, pins);
        INFO(when);
        CHECK(parse_when(when, pins) == s);
        CHECK(bits_of(parse_when(when, pins), pins) == bits_of(s, pins));
    }
    CHECK(when_of(state("0101"), pins) == "!A1&A2&!B1&SLEEP");
}

TEST_CASE("when: a pin missing, named twice, unknown or negated twice fails", "[char][measure]") {
    CHECK_THROWS_WITH(parse_when("!A1&A2&!B1", pins), ContainsSubstring("SLEEP is missing"));
    CHECK_THROWS_WITH(parse_when("!A1&A2&!B1&SLEEP&A2", pins), ContainsSubstring("A2 is named twice"));
    CHECK_THROWS_WITH(parse_when("!A1&A2&!B1&SLEEP&C1", pins), ContainsSubstring("\"C1\" is no pin"));
    CHECK_THROWS_WITH(parse_when("!!A1&A2&!B1&SLEEP", pins), ContainsSubstring("\"!A1\" is no pin"));
}

TEST_CASE("function: the AOI21 of the recipe, in Liberty's and Verilog's notation", "[char][measure]") {
    const CellSpec c = aoi21();
    CHECK(c.outputs.front().function.eval({{"A1", 1}, {"A2", 1}, {"B1", 0}}) == 0);
    CHECK(c.outputs.front().function.eval({{"A1", 1}, {"A2", 0}, {"B1", 0}}) == 1);
    CHECK(c.outputs.front().function.verilog() == "!((A1 & A2) | B1)");
    const Expression spelt("(A1 A2 + B1)'", c.inputs);
    for (const State& s : all_states(c.inputs)) CHECK(spelt.eval(s) == c.outputs.front().function.eval(s));
    CHECK_THROWS_WITH(Expression("!(A1 & C1)", c.inputs), ContainsSubstring("\"C1\" is no pin"));
    CHECK_THROWS_WITH(Expression("!(A1 & A2", c.inputs), ContainsSubstring("not closed"));
}

TEST_CASE("arcs: the AOI21's side states, senses and wake-up", "[char][measure]") {
    const std::vector<ArcPlan> arcs = plan_arcs(aoi21());
    REQUIRE(arcs.size() == 7);
    for (const ArcPlan& a : arcs) {
        INFO(a.name());
        if (a.related == "A1") CHECK(a.starts.size() == 1);
        if (a.related == "B1") CHECK(a.starts.size() == 3);
        if (a.wakeup) {
            CHECK(a.name() == "sleep_fall");
            CHECK(a.sense == "positive_unate");
            CHECK(a.starts.size() == 5);
            CHECK(a.initial_output == 1);
        } else {
            CHECK(a.sense == "negative_unate");
            CHECK(a.initial_output == -1);
        }
    }
    const ArcPlan& a1_rise = arcs.front();
    CHECK(a1_rise.name() == "a1_rise");
    CHECK(when_of(a1_rise.starts.front(), pins) == "A1&A2&!B1&!SLEEP");
}

TEST_CASE("meas: every expected line is read, with its targ, trig, from and to", "[char][measure]") {
    const Measures m = parse_measures("case", case_text("good.meas"), meas_names);
    CHECK(m.at("d_0") == 6.935638e-11);
    CHECK(m.at("qvpwr_0") == -9.80737e-14);
}

TEST_CASE("meas: a garbled line fails, naming the deck and the line", "[char][measure]") {
    CHECK_THROWS_WITH(parse_measures("case", case_text("garbled.meas"), meas_names),
                      ContainsSubstring("deck case: meas.txt line 2: garbled meas line") && ContainsSubstring("5.02177Oe-11"));
    CHECK_THROWS_WITH(parse_measures("case", case_text("trailing.meas"), meas_names),
                      ContainsSubstring("meas.txt line 1: garbled meas line"));
}

TEST_CASE("meas: a missing line and a line not expected fail", "[char][measure]") {
    CHECK_THROWS_WITH(parse_measures("case", case_text("missing.meas"), meas_names),
                      ContainsSubstring("deck case: 1 expected meas missing: t_0"));
    CHECK_THROWS_WITH(parse_measures("case", case_text("good.meas"), {"d_0", "vy_0", "qvpwr_0"}),
                      ContainsSubstring("meas.txt line 2: a meas not expected"));
    CHECK_THROWS_WITH(parse_measures("case", case_text("good.meas") + case_text("good.meas"), meas_names),
                      ContainsSubstring("d_0 measured again (first at line 1)"));
}

TEST_CASE("deck output: a run folder with no meas.txt fails", "[char][measure]") {
    const std::string folder = runs("no_meas");
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    Run run;
    run.deck = "case";
    run.folder = folder;
    Transient t{state("0000"), {"B1"}, "B1", 0, 0.01, 0.001, {}};
    CHECK_THROWS_WITH(read_transients(run, schematic_bench(), {t}, meas_names),
                      ContainsSubstring("deck case: ngspice wrote no meas.txt"));
}

TEST_CASE("leakage: a state missing from the deck's prints fails, naming it", "[char][measure]") {
    const CellSpec c = aoi21();
    Run run;
    run.deck = "case";
    for (const State& s : all_states(pins)) {
        const std::string id = "s" + bits_of(s, pins);
        if (bits_of(s, pins) == "0101") continue;
        run.prints[id + "_ivpwr"] = -1e-13;
        run.prints[id + "_ivpb"] = -1e-14;
        run.prints[id + "_vy"] = output_level(c, s) == 0 ? 0.0 : 1.8;
    }
    CHECK_THROWS_WITH(read_leakage(c, corner("tt_025C_1v80"), run, all_states(pins)),
                      ContainsSubstring("deck case: no print s0101_ivpwr of the state !A1&A2&!B1&SLEEP"));
    run.prints["s0101_ivpwr"] = -1e-13;
    run.prints["s0101_ivpb"] = -1e-14;
    run.prints["s0101_vy"] = 1.8;
    const std::vector<StateLeakage> all = read_leakage(c, corner("tt_025C_1v80"), run, all_states(pins));
    REQUIRE(all.size() == 16);
    CHECK(std::fabs(all[5].pw - 0.198) < 1e-9);
    run.prints["s1100_vy"] = 1.8;
    CHECK_THROWS_WITH(read_leakage(c, corner("tt_025C_1v80"), run, all_states(pins)),
                      ContainsSubstring("at A1&A2&!B1&!SLEEP Y rests at 1.8000 V"));
}

TEST_CASE("liberty: the hand-written cell formats, with a when for each state", "[char][liberty]") {
    json cell = read_char(case_path("inv.json"));
    const std::string lib = liberty_text("prstk_case", {cell}, {"made by the tests"});
    CHECK_THAT(lib, ContainsSubstring("when : \"A&!SLEEP\";"));
    CHECK_THAT(lib, ContainsSubstring("area : 10.0096;"));
    CHECK_THAT(lib, ContainsSubstring("cell_leakage_power : 0.35;"));
    CHECK_THAT(lib, ContainsSubstring("related_pin : \"SLEEP\";"));
    const std::string v = verilog_text(cell, {"made by the tests"});
    CHECK_THAT(v, ContainsSubstring("(A => Y) = (0.120, 0.080);"));
    CHECK_THAT(v, ContainsSubstring("(SLEEP => Y) = (0.320, 0.320);"));
    CHECK_THAT(v, ContainsSubstring("else if (SLEEP === 1'b1 && standby === 1'b1) model = 1'b1;"));
}

TEST_CASE("liberty: a missing leakage state and a when of another vector fail", "[char][liberty]") {
    json missing = read_char(case_path("inv.json"));
    missing["leakage"]["states"].erase(1);
    CHECK_THROWS_WITH(liberty_text("prstk_case", {missing}, {}), ContainsSubstring("the leakage state 01 is neither measured nor left out"));
    json wrong = read_char(case_path("inv.json"));
    wrong["leakage"]["states"][2]["when"] = "!A&SLEEP";
    CHECK_THROWS_WITH(liberty_text("prstk_case", {wrong}, {}),
                      ContainsSubstring("the leakage state 10 has the when \"!A&SLEEP\""));
    json short_table = read_char(case_path("inv.json"));
    short_table["arcs"][0]["delay_ns"].erase(1);
    CHECK_THROWS_WITH(liberty_text("prstk_case", {short_table}, {}), ContainsSubstring("\"delay_ns\" has not 2 rows"));
    CHECK_THROWS_WITH(read_char(case_path("no_such.json")), ContainsSubstring("no such characterisation file"));
}

// The hand checks run prstk-char measure's own decks on the schematic of prstk_aoi21_1.

// SLEEP drives the gates of the SLEEP_B driver's switching pfet and its nfet, both W 0.42 um,
// L 0.15 um. Their oxide capacitance per area is epsrox x eps0 / toxe with the kit's combined
// models' values: epsrox 3.9, toxe 4.148 nm (nfet_01v8) and 4.23 nm (pfet_01v8_hvt), so
// 8.32 and 8.16 fF/um2, and W x L x Cox is 0.524 + 0.514 = 1.04 fF. Overlap and fringe add
// to it, and the channel is not inverted over the whole swing, so the charge over the swing
// lies within [0.7, 1.4] of that figure: half or twice it is outside.
TEST_CASE("hand check: SLEEP's capacitance against the gate area of the devices it drives", "[char][measure][ngspice]") {
    const Bench bench = schematic_bench();
    const ExtractedCell netlist = read_extracted(case_path("prstk_aoi21_1.spice"), "prstk_aoi21_1");
    constexpr double eps0 = 8.854e-12, epsrox = 3.9;
    double hand = 0;
    for (const ExtractedDevice& d : netlist.devices) {
        if (d.g != "SLEEP") continue;
        const double toxe = d.pmos() ? 4.23e-9 : 4.148e-9;
        hand += epsrox * eps0 / toxe * d.params.at("w") * d.params.at("l") * 1e-12;
    }
    CHECK(std::fabs(hand - 1.04e-15) < 0.01e-15);

    State standby = {{"A1", 0}, {"A2", 0}, {"B1", 0}, {"SLEEP", 0}};
    State asleep = standby;
    asleep["SLEEP"] = 1;
    const std::vector<Transient> edges = {{standby, {"SLEEP"}, "SLEEP", -1, 0.0531329, 0.0005, {"SLEEP"}},
                                          {asleep, {"SLEEP"}, "SLEEP", -1, 0.0531329, 0.0005, {"SLEEP"}}};
    const std::vector<TransientResult> r =
        run_transients("sleep_capacitance", bench, edges, {runs("hand_sleep_capacitance"), 1, "ngspice"}, std::cout);
    const double vdd = bench.corner.vdd;
    const double rise = r[0].charge_pc.at("SLEEP") * 1e-12 / vdd, fall = -r[1].charge_pc.at("SLEEP") * 1e-12 / vdd;
    std::cout << fmt::format("SLEEP: hand {:.4g} fF, ngspice {:.4g} fF rising, {:.4g} fF falling\n", hand * 1e15, rise * 1e15,
                             fall * 1e15);
    CHECK(rise / hand > 0.7);
    CHECK(rise / hand < 1.4);
    CHECK(fall / hand > 0.7);
    CHECK(fall / hand < 1.4);
}

// Y rises as B1 falls at A1 A2 = 00: the supplies charge the 74.2 fF load and Y's own
// capacitance to VDD, C V^2 = 240 fJ at tt, and give about half of it again to no load on the
// fall. The output's own capacitance (gate overlap of six devices, no wiring here) is under
// 3 fF, 4% of the load, so the rise lies within [0.95, 1.15] C V^2 and the fall under 0.1 C V^2:
// a factor of 2 or a swapped edge is outside.
TEST_CASE("hand check: a rise and a fall energy against C V^2", "[char][measure][ngspice]") {
    const Bench bench = schematic_bench();
    const double load_pf = 0.0741677;
    const State low = {{"A1", 0}, {"A2", 0}, {"B1", 0}, {"SLEEP", 0}};
    State high = low;
    high["B1"] = 1;
    const std::vector<Transient> edges = {{high, {"B1"}, "B1", 1, 0.01, load_pf, {}}, {low, {"B1"}, "B1", 0, 0.01, load_pf, {}}};
    const std::vector<TransientResult> r =
        run_transients("energy", bench, edges, {runs("hand_energy"), 1, "ngspice"}, std::cout);
    const double vdd = bench.corner.vdd;
    const double cv2_pj = load_pf * vdd * vdd;
    std::cout << fmt::format("energy: C V^2 {:.4g} pJ, rise {:.4g} pJ, fall {:.4g} pJ\n", cv2_pj, r[0].energy_pj, r[1].energy_pj);
    CHECK(r[0].energy_pj / cv2_pj > 0.95);
    CHECK(r[0].energy_pj / cv2_pj < 1.15);
    CHECK(std::fabs(r[1].energy_pj) / cv2_pj < 0.1);
    CHECK(r[0].delay_ns > 0);
    CHECK(r[1].delay_ns > 0);
}
