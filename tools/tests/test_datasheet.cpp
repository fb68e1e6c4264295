// Tests of prstk-char datasheet
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>

#include "char/datasheet.hpp"
#include "char/spice.hpp"
#include "char/text.hpp"
#include "common/error.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;
using json = nlohmann::ordered_json;

namespace {

namespace fs = std::filesystem;

const std::string root = PRSTK_ROOT;

std::string case_path(const std::string& file) { return root + "/tests/cases/datasheet/" + file; }

std::string text_of(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string runs(const std::string& test) {
    const std::string folder = std::string(PRSTK_TEST_RUNS) + "/datasheet/" + test;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

void write(const std::string& path, const std::string& text) {
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream out(path, std::ios::binary);
    out << text;
    REQUIRE(out);
}

// the case JSON with one change, written to a run folder
std::string changed_json(const std::string& test, void (*change)(json&)) {
    json j = json::parse(text_of(case_path("aoi21.json")));
    change(j);
    const std::string path = runs(test) + "/aoi21.json";
    write(path, j.dump(1));
    return path;
}

constexpr double kSlew = 0.1224745, kLoad = 0.0060897;

ArcFigure arc(const std::string& name, double delay_ns, bool wakeup = false) {
    ArcFigure a;
    a.name = name;
    a.delay_ns = delay_ns;
    a.wakeup = wakeup;
    return a;
}

SizingPoint point(double w_um, double product, int line) {
    SizingPoint p;
    p.gate = 1;
    p.gate_w_um = 0.65;
    p.place = "rail";
    p.split = true;
    p.w_um = w_um;
    p.corner = "tt_025C_1v80";
    p.product = product;
    p.line = line;
    return p;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST_CASE("char reader: the case's figures at the point", "[datasheet]") {
    const CharFigures c = read_char_figures(case_path("aoi21.json"), kSlew, kLoad);
    CHECK(c.cell == "prstk_aoi21_1");
    CHECK(c.corner == "tt_025C_1v80");
    CHECK(c.standby == "000");
    CHECK(c.slew_ns == kSlew);
    CHECK(c.load_pf == kLoad);
    CHECK(c.arc("a1_rise").delay_ns == 0.2101);
    CHECK(c.arc("a1_fall").transition_ns == 0.0712);
    CHECK(c.arc("b1_rise").energy_pj == 0.0123);
    CHECK(c.arc("sleep_fall").wakeup);
    CHECK(c.capacitance_pf.at("SLEEP").second == 0.0010);
    CHECK_THROWS_WITH(c.arc("c1_rise"), ContainsSubstring("no arc c1_rise"));
}

TEST_CASE("char reader: a missing file, a missing field, a garbled value and a point off the index fail", "[datasheet]") {
    CHECK_THROWS_WITH(read_char_figures(case_path("no_such.json"), kSlew, kLoad),
                      ContainsSubstring("no_such.json: no such characterisation file"));
    const std::string no_made_by = changed_json("no_made_by", [](json& j) { j.erase("made_by"); });
    CHECK_THROWS_WITH(read_char_figures(no_made_by, kSlew, kLoad), ContainsSubstring("no field \"made_by\""));
    const std::string no_energy = changed_json("no_energy", [](json& j) { j["arcs"][2].erase("supply_energy_pj"); });
    CHECK_THROWS_WITH(read_char_figures(no_energy, kSlew, kLoad),
                      ContainsSubstring("arcs[2]: no field \"supply_energy_pj\""));
    const std::string garbled = changed_json("garbled", [](json& j) { j["arcs"][0]["delay_ns"][1][1] = "0.21O1"; });
    CHECK_THROWS_WITH(read_char_figures(garbled, kSlew, kLoad),
                      ContainsSubstring("\"delay_ns\" holds \"0.21O1\", not a number"));
    const std::string edge = changed_json("edge", [](json& j) { j["arcs"][1]["edge"] = "down"; });
    CHECK_THROWS_WITH(read_char_figures(edge, kSlew, kLoad), ContainsSubstring("\"edge\" is \"down\""));
    CHECK_THROWS_WITH(read_char_figures(case_path("aoi21.json"), 0.2236068, kLoad),
                      ContainsSubstring("the index of slew_ns holds no entry within 0.1% of 0.2236068"));
}

TEST_CASE("slowest awake arc: the greater of two unequal delays wins in either order, and the wake-up is left out", "[datasheet]") {
    const std::vector<ArcFigure> up = {arc("a1_fall", 0.110), arc("b1_rise", 0.229), arc("sleep_fall", 0.352, true)};
    const std::vector<ArcFigure> down = {arc("sleep_fall", 0.352, true), arc("b1_rise", 0.229), arc("a1_fall", 0.110)};
    CHECK(slowest_awake(up).name == "b1_rise");
    CHECK(slowest_awake(down).name == "b1_rise");
    const std::vector<ArcFigure> equal = {arc("a2_rise", 0.201), arc("a1_rise", 0.201)};
    CHECK(slowest_awake(equal).name == "a2_rise");
    CHECK_THROWS_WITH(slowest_awake({arc("sleep_fall", 0.352, true)}), ContainsSubstring("no awake arc"));
}

TEST_CASE("standby reader: every figure of the bench's log, its cell, corner and vectors", "[datasheet]") {
    const StandbyFigures f = parse_standby_log(text_of(case_path("standby_tt.txt")), "case");
    CHECK(f.cell == "prstk_aoi21_1");
    CHECK(f.kit == "sky130_fd_sc_hd__a21oi_1");
    CHECK(f.corner == "tt_025C_1v80");
    CHECK(f.vector == "000");
    CHECK(f.kit_least_vector == "110");
    CHECK(f.at("leak_sleep_pw") == 0.188743);
    CHECK(f.at("ratio_kit_least") == 0.83012);
    CHECK(f.at("leak_kit_111_pw") == 2.70535);
    CHECK_THROWS_WITH(f.at("leak_nokit_pw"), ContainsSubstring("no figure leak_nokit_pw"));
}

TEST_CASE("standby reader: a garbled value, a missing figure, a figure given twice and an unparsed line fail", "[datasheet]") {
    const std::string good = text_of(case_path("standby_tt.txt"));
    CHECK_THROWS_WITH(parse_standby_log(replaced(good, "ratio_awake = 0.660017", "ratio_awake = 0.66OO17"), "case"),
                      ContainsSubstring("case: line 9: garbled figure \"ratio_awake = 0.66OO17\""));
    CHECK_THROWS_WITH(parse_standby_log(replaced(good, "ratio_kit_mean = 0.124983\n", ""), "case"),
                      ContainsSubstring("case: no figure ratio_kit_mean"));
    CHECK_THROWS_WITH(parse_standby_log(good + "leak_sleep_pw = 0.19\n", "case"),
                      ContainsSubstring("leak_sleep_pw given again (first at line 4)"));
    CHECK_THROWS_WITH(parse_standby_log(replaced(good, "* kit least at 110", "kit least at 110"), "case"),
                      ContainsSubstring("line 21: unparsed line \"kit least at 110\""));
    CHECK_THROWS_WITH(parse_standby_log(replaced(good, "standby: vector A1 A2 B1 = 000\n", ""), "case"),
                      ContainsSubstring("no line \"standby: vector"));
}

TEST_CASE("standby reader: a run folder gives its command, and a missing folder or log fails", "[datasheet]") {
    CHECK(signoff_command("build/signoff/prstk.sim.standby_aoi21_1/spec/standby_aoi21_1/tt_025C_1v80") ==
          "signoff sim signoff/prstk.toml standby_aoi21_1");
    CHECK(signoff_command("/x/build/signoff/prstk/spec/standby_aoi21t_1/ss_100C_1v60") == "signoff run signoff/prstk.toml");
    CHECK_THROWS_WITH(signoff_command("tests/cases/datasheet"), ContainsSubstring("is no run folder of signoff run"));
    CHECK(standby_bench("prstk_aoi21t_1") == "standby_aoi21t_1");
    CHECK_THROWS_WITH(standby_bench("nokit_cell"), ContainsSubstring("nokit_cell is no prstk cell"));

    const std::string base = runs("standby") + "/build/signoff/prstk.sim.standby_aoi21_1/spec/standby_aoi21_1";
    CHECK_THROWS_WITH(read_standby(base + "/tt_025C_1v80"),
                      ContainsSubstring("tt_025C_1v80/command.log: no such file; `signoff sim signoff/prstk.toml standby_aoi21_1` writes it"));
    write(base + "/tt_025C_1v80/command.log", text_of(case_path("standby_tt.txt")));
    const StandbyFigures f = read_standby(base + "/tt_025C_1v80");
    CHECK(f.command == "signoff sim signoff/prstk.toml standby_aoi21_1");
    CHECK(f.at("leak_awake_pw") == 0.285967);
    write(base + "/ss_100C_1v60/command.log", text_of(case_path("standby_tt.txt")));
    CHECK_THROWS_WITH(read_standby(base + "/ss_100C_1v60"), ContainsSubstring("the bench ran at tt_025C_1v80, the folder is of ss_100C_1v60"));
}

TEST_CASE("kit Liberty: the middle of the delay tables and each arc there", "[datasheet]") {
    const KitTiming k = read_kit_timing(case_path("kit.lib"), "case_inv_1", "Y");
    CHECK(k.slew_ns == 0.122474);
    CHECK(k.load_pf == 0.00608965);
    CHECK(k.middle_ns.at("a_rise") == 0.1953203);
    CHECK(k.middle_ns.at("a_fall") == 0.0984017);
    CHECK(k.index_1.size() == 3);
}

TEST_CASE("kit Liberty: a missing file or cell, missing values, an even index, differing indices and other thresholds fail", "[datasheet]") {
    const std::string good = text_of(case_path("kit.lib"));
    CHECK_THROWS_WITH(read_kit_timing(case_path("no_such.lib"), "case_inv_1", "Y"), ContainsSubstring("no such Liberty file"));
    CHECK_THROWS_WITH(parse_kit_timing(good, "nokit_inv_1", "Y", "case"), ContainsSubstring("case: no cell nokit_inv_1"));
    CHECK_THROWS_WITH(parse_kit_timing(good, "case_inv_1", "X", "case"), ContainsSubstring("no cell_rise or cell_fall table to X"));
    const std::string no_values =
        std::regex_replace(good, std::regex(R"(values\("0.0500000000[^;]*;)"), "");
    CHECK_THROWS_WITH(parse_kit_timing(no_values, "case_inv_1", "Y", "case"), ContainsSubstring("A to Y cell_rise: no values"));
    const std::string extra = std::regex_replace(good, std::regex(R"(0\.0060896500, 0\.0741677000)"), "0.0060896500, 0.0741677000, 0.1");
    CHECK_THROWS_WITH(parse_kit_timing(extra, "case_inv_1", "Y", "case"), ContainsSubstring("9 values for a 3 x 4 table"));
    CHECK_THROWS_WITH(read_kit_timing(case_path("kit_even.lib"), "case_inv_1", "Y"), ContainsSubstring("a 2 x 2 table has no middle entry"));
    const std::string differ = replaced(good, "index_1(\"0.0100000000, 0.1224740000", "index_1(\"0.0100000000, 0.1300000000");
    CHECK_THROWS_WITH(parse_kit_timing(differ, "case_inv_1", "Y", "case"), ContainsSubstring("its index differs"));
    const std::string thresholds = replaced(good, "output_threshold_pct_rise : 50.000000000", "output_threshold_pct_rise : 40.0");
    CHECK_THROWS_WITH(parse_kit_timing(thresholds, "case_inv_1", "Y", "case"),
                      ContainsSubstring("output_threshold_pct_rise is 40; prstk-char measure's decks take 50"));
}

TEST_CASE("LEF: the cell's size, site and pins, and a missing file or macro fails", "[datasheet]") {
    const LefMacro m = read_lef_macro(root + "/lef/prstk_aoi21_1.lef", "prstk_aoi21_1");
    CHECK(m.width_um == 3.68);
    CHECK(m.height_um == 5.44);
    CHECK(m.site == "prstk_dbl");
    REQUIRE(m.pins.size() == 9);
    CHECK(m.pins[3].name == "SLEEP");
    CHECK(m.pins[4].layers == std::vector<std::string>{"li1", "met1"});
    CHECK(m.pins[8].use == "SIGNAL");
    CHECK(read_lef_site(root + "/lef/prstk_site.lef", "prstk_dbl") == std::pair<double, double>{0.46, 5.44});
    CHECK_THROWS_WITH(read_lef_macro(root + "/lef/prstk_aoi21_1.lef", "nokit_cell"), ContainsSubstring("no MACRO nokit_cell"));
    CHECK_THROWS_WITH(read_lef_macro(case_path("no_such.lef"), "prstk_aoi21_1"), ContainsSubstring("no such LEF file"));
    CHECK_THROWS_WITH(read_lef_site(root + "/lef/prstk_site.lef", "unithd"), ContainsSubstring("no SITE unithd"));
}

TEST_CASE("kit arcs: the awake arcs of a prstk cell with their starts less SLEEP, and no wake-up", "[datasheet]") {
    const CharFigures c = read_char_figures(case_path("aoi21.json"), kSlew, kLoad);
    const std::vector<KitArc> arcs = kit_arcs(c, Expression("(!A1&!B1) | (!A2&!B1)", c.inputs));
    REQUIRE(arcs.size() == 3);
    CHECK(arcs[0].id() == "a1_rise 110");
    CHECK(arcs[1].id() == "a1_fall 010");
    CHECK(arcs[2].id() == "b1_rise 101");
    CHECK(arcs[2].edge == 1);
    CHECK(arcs[1].edge == 0);
    CHECK(arcs[0].start.count("SLEEP") == 0);
}

TEST_CASE("kit arcs: a kit cell of the other sense takes the other edge, and one whose output stays is refused", "[datasheet]") {
    const CharFigures c = read_char_figures(case_path("aoi21.json"), kSlew, kLoad);
    const std::vector<KitArc> arcs = kit_arcs(c, Expression("(A1&A2)|B1", c.inputs));
    REQUIRE(arcs.size() == 3);
    CHECK(arcs[0].id() == "a1_rise 110");
    CHECK(arcs[0].edge == 0);
    CHECK(arcs[1].edge == 1);
    CHECK(arcs[2].edge == 0);
    CHECK_THROWS_WITH(kit_arcs(c, Expression("B1", c.inputs)), ContainsSubstring("does not move the kit cell's output"));
}

TEST_CASE("kit pins: the inputs, the one output and its function from a Liberty cell, or every output of a cell of two", "[datasheet]") {
    const std::string head = "library (case) {\n  cell (\"case_maj3\") {\n    area : 10;\n";
    const std::string inputs = "    pin (\"A\") { direction : \"input\"; }\n    pin (\"B\") { direction : \"input\"; }\n"
                               "    pin (\"C\") { direction : \"input\"; }\n";
    const std::string x = "    pin (\"X\") { direction : \"output\"; function : \"(A&B) | (A&C) | (B&C)\"; }\n";
    const std::string tail = "  }\n}\n";
    const KitPins k = parse_kit_pins(head + inputs + x + tail, "case_maj3", "case.lib");
    CHECK(k.inputs == std::vector<std::string>{"A", "B", "C"});
    CHECK(k.output == "X");
    CHECK(k.function == "(A&B) | (A&C) | (B&C)");

    const std::string y = "    pin (\"Y\") { direction : \"output\"; function : \"!A\"; }\n";
    CHECK_THROWS_WITH(parse_kit_pins(head + inputs + x + y + tail, "case_maj3", "case.lib"), ContainsSubstring("has outputs X and Y"));
    CHECK_THROWS_WITH(parse_kit_pins(head + inputs + tail, "case_maj3", "case.lib"), ContainsSubstring("has no output pin"));
    const std::string bare = "    pin (\"X\") { direction : \"output\"; }\n";
    CHECK_THROWS_WITH(parse_kit_pins(head + inputs + bare + tail, "case_maj3", "case.lib"), ContainsSubstring("has no function"));
    const std::string other = "    pin (\"X\") { direction : \"output\"; function : \"A&D\"; }\n";
    CHECK_THROWS(parse_kit_pins(head + inputs + other + tail, "case_maj3", "case.lib"));
    CHECK_THROWS_WITH(parse_kit_pins(head + inputs + x + tail, "nokit_cell", "case.lib"), ContainsSubstring("no cell nokit_cell"));
    CHECK_THROWS(parse_kit_pins(head + inputs + "    pin (\"X\") { direction : \"output\"; ", "case_maj3", "case.lib"));

    // a cell of two outputs, each with its function in the Liberty's order
    const KitPins both = parse_kit_outputs(head + inputs + x + y + tail, "case_maj3", "case.lib");
    REQUIRE(both.outputs.size() == 2);
    CHECK(both.outputs[0] == std::pair<std::string, std::string>{"X", "(A&B) | (A&C) | (B&C)"});
    CHECK(both.outputs[1] == std::pair<std::string, std::string>{"Y", "!A"});
    CHECK(both.output == "X");
    CHECK(parse_kit_outputs(head + inputs + y + x + tail, "case_maj3", "case.lib").outputs[0].first == "Y");
    CHECK_THROWS_WITH(parse_kit_outputs(head + inputs + tail, "case_maj3", "case.lib"), ContainsSubstring("has no output pin"));
    CHECK_THROWS_WITH(parse_kit_outputs(head + inputs + x + bare + tail, "case_maj3", "case.lib"), ContainsSubstring("has no function"));
    CHECK_THROWS(parse_kit_outputs(head + inputs + x + other + tail, "case_maj3", "case.lib"));
}

TEST_CASE("kits: CELL=KIT names a cell's kit cell and a bare KIT serves the others, in either order", "[datasheet]") {
    const std::vector<std::string> cells = {"prstk_aoi21_1", "prstk_maj3b_1"};
    auto names = [](const std::map<std::string, KitSide>& sides) {
        std::map<std::string, std::vector<std::string>> out;
        for (const auto& [cell, side] : sides) out[cell] = kit_cells(side);
        return out;
    };
    const std::map<std::string, std::vector<std::string>> want = {{"prstk_aoi21_1", {"sky130_fd_sc_hd__a21oi_1"}},
                                                                  {"prstk_maj3b_1", {"sky130_fd_sc_hd__maj3_1"}}};
    CHECK(names(kits_of(cells, {"sky130_fd_sc_hd__a21oi_1", "prstk_maj3b_1=sky130_fd_sc_hd__maj3_1"})) == want);
    CHECK(names(kits_of(cells, {"prstk_maj3b_1=sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__a21oi_1"})) == want);
    CHECK(names(kits_of(cells, {"prstk_aoi21_1=sky130_fd_sc_hd__a21oi_1", "prstk_maj3b_1=sky130_fd_sc_hd__maj3_1"})) == want);
    CHECK(kits_of(cells, {"sky130_fd_sc_hd__a21oi_1"}).at("prstk_maj3b_1").front().cell == "sky130_fd_sc_hd__a21oi_1");
    CHECK(kits_of(cells, {"sky130_fd_sc_hd__a21oi_1"}).at("prstk_maj3b_1").front().bare());

    CHECK_THROWS_WITH(kits_of(cells, {"prstk_aoi21_1=sky130_fd_sc_hd__a21oi_1"}), ContainsSubstring("no --kit for prstk_maj3b_1"));
    CHECK_THROWS_WITH(kits_of(cells, {}), ContainsSubstring("no --kit for prstk_aoi21_1"));
    CHECK_THROWS_WITH(kits_of(cells, {"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__maj3_1"}), ContainsSubstring("one bare kit side"));
    CHECK_THROWS_WITH(kits_of(cells, {"prstk_maj3b_1=sky130_fd_sc_hd__maj3_1", "prstk_maj3b_1=sky130_fd_sc_hd__a21oi_1"}),
                      ContainsSubstring("names prstk_maj3b_1 twice"));
    CHECK_THROWS_WITH(kits_of(cells, {"nokit_cell=sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__a21oi_1"}),
                      ContainsSubstring("nokit_cell is not a --cell"));
    CHECK_THROWS_WITH(kits_of(cells, {"prstk_maj3b_1=", "sky130_fd_sc_hd__a21oi_1"}), ContainsSubstring("not KIT, KIT:PIN=NET"));
}

TEST_CASE("kits: a cell of several mapped kit cells in the bench's argument form, and a garbled map fails", "[datasheet]") {
    const std::vector<std::string> cells = {"prstk_pri2_1", "prstk_ha_1"};
    const std::string and2b = "sky130_fd_sc_hd__and2b_1:A_N=BLKI,B=REQ,X=GNT", or2 = "sky130_fd_sc_hd__or2_1:A=REQ,B=BLKI,X=BLKO";
    for (const std::vector<std::string>& given :
         {std::vector<std::string>{"prstk_pri2_1=" + and2b, "prstk_pri2_1=" + or2, "sky130_fd_sc_hd__ha_1"},
          std::vector<std::string>{"sky130_fd_sc_hd__ha_1", "prstk_pri2_1=" + or2, "prstk_pri2_1=" + and2b}}) {
        const std::map<std::string, KitSide> sides = kits_of(cells, given);
        REQUIRE(sides.at("prstk_pri2_1").size() == 2);
        CHECK(sides.at("prstk_ha_1").front().text() == "sky130_fd_sc_hd__ha_1");
        for (const KitMember& m : sides.at("prstk_pri2_1")) {
            CHECK_FALSE(m.bare());
            CHECK((m.text() == and2b || m.text() == or2));
        }
    }
    const KitMember m = parse_kit_member(and2b);
    CHECK(m.cell == "sky130_fd_sc_hd__and2b_1");
    REQUIRE(m.map.size() == 3);
    CHECK(m.map[0] == std::pair<std::string, std::string>{"A_N", "BLKI"});

    CHECK_THROWS_WITH(parse_kit_member("sky130_fd_sc_hd__or2_1:"), ContainsSubstring("an empty pin map"));
    CHECK_THROWS_WITH(parse_kit_member("sky130_fd_sc_hd__or2_1:A=REQ,B"), ContainsSubstring("map entry \"B\" is not PIN=NET"));
    CHECK_THROWS_WITH(parse_kit_member("sky130_fd_sc_hd__or2_1:A=REQ,A=BLKI"), ContainsSubstring("pin A is mapped twice"));
    CHECK_THROWS_WITH(parse_kit_member("sky130_fd_sc_hd__or2_1:A=REQ,"), ContainsSubstring("is not PIN=NET"));
    CHECK_THROWS_WITH(kits_of(cells, {"prstk_pri2_1=" + and2b, "prstk_pri2_1=sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__ha_1"}),
                      ContainsSubstring("a bare kit cell stands alone"));
    CHECK_THROWS_WITH(kits_of(cells, {"prstk_pri2_1=" + and2b, "prstk_pri2_1=" + and2b, "sky130_fd_sc_hd__ha_1"}),
                      ContainsSubstring("names sky130_fd_sc_hd__and2b_1 twice for prstk_pri2_1"));
}

TEST_CASE("counterparts: the same function at the other end, or none, in either order", "[datasheet]") {
    auto recipe = [](const std::string& cell, const std::string& place, const std::vector<std::string>& inputs,
                     const std::string& function) {
        Recipe r;
        r.cell = cell;
        r.inputs = inputs;
        r.outputs = {"Y"};
        r.function = {{"Y", function}};
        r.sleep.place = place;
        return r;
    };
    const Recipe rail = recipe("prstk_aoi21_1", "rail", {"A1", "A2", "B1"}, "!((A1&A2)|B1)");
    const Recipe output = recipe("prstk_aoi21t_1", "output", {"A1", "A2", "B1"}, "!((A1&A2)|B1)");
    const Recipe maj = recipe("prstk_maj3b_1", "rail", {"A", "B", "C"}, "!((A&B)|(A&C)|(B&C))");
    for (const std::vector<Recipe>& given : {std::vector<Recipe>{rail, output, maj}, std::vector<Recipe>{maj, output, rail}}) {
        const std::map<std::string, std::string> c = counterparts(given);
        CHECK(c.at("prstk_aoi21_1") == "prstk_aoi21t_1");
        CHECK(c.at("prstk_aoi21t_1") == "prstk_aoi21_1");
        CHECK(c.at("prstk_maj3b_1").empty());
    }
    CHECK(counterparts({maj}).at("prstk_maj3b_1").empty());
    CHECK(counterparts({rail}).at("prstk_aoi21_1").empty());
    const Recipe other_rail = recipe("nokit_aoi21", "rail", {"A1", "A2", "B1"}, "!((A1&A2)|B1)");
    CHECK_THROWS_WITH(counterparts({output, rail, other_rail}), ContainsSubstring("are both its counterpart"));
    CHECK_THROWS_WITH(counterparts({rail, rail}), ContainsSubstring("given twice"));
}

TEST_CASE("sizing cell: the --cell of the study's command, or prstk-char size's default", "[datasheet]") {
    SizingPoints p;
    p.path = "points.csv";
    p.made_by = "prstk-char size --gate 1=0.42,0.65";
    CHECK(sizing_cell(p) == "prstk_aoi21_1");
    p.made_by = "prstk-char size --cell prstk_maj3b_1 --gate 1=0.42,0.65";
    CHECK(sizing_cell(p) == "prstk_maj3b_1");
    p.made_by = "prstk-char size --gate 1=0.42 --cell=prstk_aoi21t_1";
    CHECK(sizing_cell(p) == "prstk_aoi21t_1");
    p.made_by = "prstk-char size --gate 1=0.42 --cell";
    CHECK_THROWS_WITH(sizing_cell(p), ContainsSubstring("--cell without a name"));
    p.made_by = "prstk-char size --cell --gate 1=0.42";
    CHECK_THROWS_WITH(sizing_cell(p), ContainsSubstring("--cell without a name"));
}

TEST_CASE("measure: a cell without a sleep pin drives its inputs alone and has no wake-up arc", "[datasheet][measure]") {
    CellSpec kit;
    kit.name = "nokit_aoi21";
    kit.inputs = {"A1", "A2", "B1"};
    kit.sleep.clear();
    kit.outputs = {{"Y", Expression("!((A1&A2)|B1)", kit.inputs)}};
    CHECK(kit.pins() == kit.inputs);
    CHECK(output_level(kit, {{"A1", 1}, {"A2", 1}, {"B1", 0}}) == 0);
    CHECK(output_level(kit, {{"A1", 1}, {"A2", 0}, {"B1", 0}}) == 1);
    const std::vector<ArcPlan> arcs = plan_arcs(kit);
    CHECK(arcs.size() == 6);
    for (const ArcPlan& a : arcs) CHECK_FALSE(a.wakeup);
}

TEST_CASE("sizing reader: the case's points, and a missing file, a missing column and a garbled value fail", "[datasheet]") {
    const SizingPoints p = read_sizing_points(case_path("points.csv"));
    CHECK(p.points.size() == 27);
    CHECK(p.made_by.rfind("hand for the tests", 0) == 0);
    CHECK(p.points[1].w_um == 0.65);
    CHECK(p.points[1].product == 30);
    CHECK(p.points[1].line == 4);
    CHECK_THROWS_WITH(read_sizing_points(case_path("no_such_points.csv")),
                      ContainsSubstring("no_such_points.csv: no such points file of the sizing study"));
    CHECK_THROWS_WITH(read_sizing_points(case_path("points_no_corner.csv")),
                      ContainsSubstring("points_no_corner.csv: line 2: the header has no column corner"));
    CHECK_THROWS_WITH(read_sizing_points(case_path("points_garbled.csv")),
                      ContainsSubstring("points_garbled.csv: line 5: w_um \"1.0O0\" is not a number"));
}

TEST_CASE("vector reader: the cell's schematic vectors, and a missing file, column or state, a garbled value and a repeat fail",
          "[datasheet]") {
    const std::vector<std::string> corners = {"tt_025C_1v80", "ss_100C_1v60"};
    std::cout << "vector reader: tests/cases/datasheet/vectors.csv\n";
    const SweepVectors f = read_sweep_vectors(case_path("vectors.csv"), "prstk_aoi21_1", corners);
    REQUIRE(f.vectors.size() == 2);
    CHECK(f.made_by.rfind("hand for the tests", 0) == 0);
    CHECK(f.vectors[0].bits == "000");
    CHECK_FALSE(f.vectors[0].header);
    CHECK(f.vectors[0].asleep_pw.at("ss_100C_1v60") == 1.2);
    CHECK(f.vectors[1].bits == "001");
    CHECK(f.vectors[1].header);
    CHECK(f.vectors[1].variant == "Y=0");
    CHECK(f.vectors[1].awake_pw.at("tt_025C_1v80") == 0.25);

    CHECK_THROWS_WITH(read_sweep_vectors(case_path("no_such_vectors.csv"), "prstk_aoi21_1", corners),
                      ContainsSubstring("no_such_vectors.csv: no such figures file of the vector sweep"));
    CHECK_THROWS_WITH(read_sweep_vectors(case_path("vectors_no_corner.csv"), "prstk_aoi21_1", corners),
                      ContainsSubstring("vectors_no_corner.csv: line 2: the header has no column ss_100C_1v60_pw"));
    CHECK_THROWS_WITH(read_sweep_vectors(case_path("vectors_garbled.csv"), "prstk_aoi21_1", corners),
                      ContainsSubstring("vectors_garbled.csv: line 6: ss_100C_1v60_pw \"O.7\" is not a positive number"));
    CHECK_THROWS_WITH(read_sweep_vectors(case_path("vectors_no_awake.csv"), "prstk_aoi21_1", corners),
                      ContainsSubstring("vector 001 of prstk_aoi21_1 lacks its awake row"));
    CHECK_THROWS_WITH(read_sweep_vectors(case_path("vectors_twice.csv"), "prstk_aoi21_1", corners),
                      ContainsSubstring("vectors_twice.csv: line 5: vector 000 awake is given on line 4 too"));
    CHECK_THROWS_WITH(read_sweep_vectors(case_path("vectors.csv"), "prstk_other_2", corners),
                      ContainsSubstring("vectors.csv: no schematic row of prstk_other_2"));
}

TEST_CASE("sizing optimum: the least product wins in either order, and a product within 1% goes to the narrower W", "[datasheet]") {
    const std::vector<SizingPoint> up = {point(0.42, 40, 1), point(0.65, 31, 2), point(1.0, 29, 3)};
    const std::vector<SizingPoint> down = {point(1.0, 29, 3), point(0.65, 31, 2), point(0.42, 40, 1)};
    CHECK(sizing_optimum(up).w_um == 1.0);
    CHECK(sizing_optimum(down).w_um == 1.0);

    // 29.28 lies within 1% of 29, 29.3 one step past it
    const std::vector<SizingPoint> tie_up = {point(0.65, 29.28, 2), point(1.0, 29, 3)};
    const std::vector<SizingPoint> tie_down = {point(1.0, 29, 3), point(0.65, 29.28, 2)};
    CHECK(sizing_optimum(tie_up).w_um == 0.65);
    CHECK(sizing_optimum(tie_down).w_um == 0.65);
    const std::vector<SizingPoint> past = {point(0.65, 29.3, 2), point(1.0, 29, 3)};
    CHECK(sizing_optimum(past).w_um == 1.0);

    CHECK_THROWS_WITH(sizing_optimum({}), ContainsSubstring("no points"));
    CHECK_THROWS_WITH(sizing_optimum({point(0.65, 30, 2), point(0.65, 31, 5)}), ContainsSubstring("W 0.65 um given twice"));
    SizingPoint other = point(1.0, 29, 7);
    other.corner = "ss_100C_1v60";
    CHECK_THROWS_WITH(sizing_optimum({point(0.65, 30, 2), other}), ContainsSubstring("line 7 is not of the group of line 2"));
    CHECK_THROWS_WITH(sizing_optimum({point(0.65, 0, 2)}), ContainsSubstring("line 2"));
}

TEST_CASE("sizing table and plot: the case's optima at both places and corners", "[datasheet]") {
    const std::vector<std::string> corners = {"tt_025C_1v80", "ss_100C_1v60"};
    const SizingPoints p = read_sizing_points(case_path("points.csv"));
    const std::vector<SizingPoint> optima = sizing_optima(p, true, corners);
    REQUIRE(optima.size() == 8);

    const std::string table = sizing_table(optima, corners);
    std::cout << table;
    CHECK_THAT(table, ContainsSubstring("| 1x | 0.650 | 0.650 (30.00) | 1.000 (2820) | 0.420 (25.20) | 0.650 (3430) |"));
    CHECK_THAT(table, ContainsSubstring("| 2x | 1.300 | 1.000 (52.50) | 1.000 (5160) | 0.650 (57.00) | 1.000 (5005) |"));

    const std::string svg = sizing_svg(optima, corners, "prstk_aoi21_1", 0.65, 0.65, "made by the tests");
    CHECK(svg.rfind("<svg ", 0) == 0);
    CHECK_THAT(svg, ContainsSubstring("<desc>generated by made by the tests; do not edit</desc>"));
    auto count = [&](const std::string& what) {
        std::size_t n = 0;
        for (std::size_t at = svg.find(what); at != std::string::npos; at = svg.find(what, at + 1)) ++n;
        return n;
    };
    CHECK(count("<polyline") == 4);
    CHECK(count("class=\"rail\"") == 4);
    CHECK(count("class=\"output\"") == 4);
    CHECK(count("class=\"cell\"") == 2);

    // at 1x and tt the rail end's optimum (0.65 um) lies above the output end's (0.42 um), so its
    // mark is higher on the page
    const std::regex rail(R"re(<circle class="rail" cx="[0-9.]+" cy="([0-9.]+)")re");
    const std::regex output(R"re(<rect class="output" x="[0-9.]+" y="([0-9.]+)")re");
    std::smatch r, o;
    REQUIRE(std::regex_search(svg, r, rail));
    REQUIRE(std::regex_search(svg, o, output));
    CHECK(std::stod(r.str(1)) < std::stod(o.str(1)) + 3.5);

    CHECK_THROWS_WITH(sizing_optima(p, true, {"ss_n40C_1v60"}), ContainsSubstring("no point of gate 1x, rail end, split, at ss_n40C_1v60"));
}

TEST_CASE("comparison: the lower figure's cell in either order, and alike within 1%", "[datasheet]") {
    CHECK(lower_of("prstk_aoi21_1", 228.7, "prstk_aoi21t_1", 279.6) == "prstk_aoi21_1");
    CHECK(lower_of("prstk_aoi21t_1", 279.6, "prstk_aoi21_1", 228.7) == "prstk_aoi21_1");
    CHECK(lower_of("prstk_aoi21_1", 0.2860, "prstk_aoi21t_1", 0.2494) == "prstk_aoi21t_1");
    CHECK(lower_of("prstk_aoi21t_1", 0.2494, "prstk_aoi21_1", 0.2860) == "prstk_aoi21t_1");
    CHECK(lower_of("prstk_aoi21_1", 100.0, "prstk_aoi21t_1", 100.99) == "alike");
    CHECK(lower_of("prstk_aoi21_1", 100.0, "prstk_aoi21t_1", 101.01) == "prstk_aoi21_1");
    CHECK(lower_of("prstk_aoi21_1", 101.01, "prstk_aoi21t_1", 100.0) == "prstk_aoi21t_1");
}

TEST_CASE("commands: the worker counts are left out", "[datasheet]") {
    CHECK(without_jobs("prstk-char measure --cell prstk_aoi21_1 --corner tt_025C_1v80 --jobs 3") ==
          "prstk-char measure --cell prstk_aoi21_1 --corner tt_025C_1v80");
    CHECK(without_jobs("prstk-char size --jobs=8 --place-jobs 2 --out x") == "prstk-char size --out x");
    CHECK(without_jobs("prstk-char liberty --cell prstk_aoi21_1") == "prstk-char liberty --cell prstk_aoi21_1");
}

// The hand check runs the datasheet's kit decks on the kit cell's extracted netlist at tt and sets
// each delay beside the kit's Liberty at the same point. The Liberty comes from another model
// version (design review, row L3) and its B1 arc from a side state that it does not state, so the
// two are not held closer than 30%. At this point the Liberty's rise is twice its fall or more
// (195 against 98 ps for A1), so a swapped edge or a factor of 2 lies outside the band.
TEST_CASE("hand check: the kit cell's delays at the point within 30% of its Liberty, tt", "[datasheet][extracted][ngspice]") {
    const std::string netlist = root + "/build/extracted/sky130_fd_sc_hd__a21oi_1.spice";
    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk);
    const KitTiming liberty =
        read_kit_timing(std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                        "sky130_fd_sc_hd__a21oi_1", "Y");
    Corner tt;
    for (const Corner& c : load_corners(root + "/signoff/prstk.limits.toml"))
        if (c.name == "tt_025C_1v80") tt = c;
    REQUIRE(tt.name == "tt_025C_1v80");

    CharFigures like;
    like.inputs = {"A1", "A2", "B1"};
    like.output = "Y";
    like.function = "!((A1&A2)|B1)";
    KitRun run;
    KitPins pins;
    pins.cell = "sky130_fd_sc_hd__a21oi_1";
    pins.inputs = {"A1", "A2", "B1"};
    pins.output = "Y";
    pins.function = "(!A1&!B1) | (!A2&!B1)";
    pins.outputs = {{pins.output, pins.function}};
    run.bench = kit_bench(pins, netlist, tt, like.inputs, 0);
    run.slew_ns = liberty.slew_ns;
    run.load_pf = liberty.load_pf;
    run.deck = "kit_hand_check";
    auto add = [&](const std::string& name, const std::string& related, int edge, int a1, int a2, int b1) {
        run.arcs.push_back({name, related, edge, {{"A1", a1}, {"A2", a2}, {"B1", b1}}, pins.cell, "Y", {related}});
    };
    add("a1_rise", "A1", 1, 1, 1, 0);
    add("a1_fall", "A1", 0, 0, 1, 0);
    add("a2_rise", "A2", 1, 1, 1, 0);
    add("a2_fall", "A2", 0, 1, 0, 0);
    add("b1_rise", "B1", 1, 1, 0, 1);
    add("b1_fall", "B1", 0, 1, 0, 0);
    std::vector<KitRun> runs_ = {run};
    simulate_kit(runs_, {runs("hand_check"), 1, "ngspice"}, std::cout);

    for (const KitArc& a : run.arcs) {
        const double simulated = runs_[0].results.at(a.id()).delay_ns;
        const double table = liberty.middle_ns.at(a.name);
        std::cout << fmt::format("{}: ngspice {:.1f} ps, Liberty {:.1f} ps, ratio {:.3f}\n", a.id(), simulated * 1000, table * 1000,
                                 simulated / table);
        INFO(a.id());
        CHECK(simulated / table > 0.7);
        CHECK(simulated / table < 1.3);
    }
}

namespace {

// the kit cells of prstk_ha_1 and prstk_pri2_1 as their Liberty gives their pins
const std::string kKitCells =
    "library (case) {\n"
    "  cell (\"sky130_fd_sc_hd__ha_1\") {\n"
    "    pin (\"A\") { direction : \"input\"; }\n    pin (\"B\") { direction : \"input\"; }\n"
    "    pin (\"COUT\") { direction : \"output\"; function : \"(A&B)\"; }\n"
    "    pin (\"SUM\") { direction : \"output\"; function : \"(A&!B) | (!A&B)\"; }\n  }\n"
    "  cell (\"sky130_fd_sc_hd__and2b_1\") {\n"
    "    pin (\"A_N\") { direction : \"input\"; }\n    pin (\"B\") { direction : \"input\"; }\n"
    "    pin (\"X\") { direction : \"output\"; function : \"(!A_N&B)\"; }\n  }\n"
    "  cell (\"sky130_fd_sc_hd__or2_1\") {\n"
    "    pin (\"A\") { direction : \"input\"; }\n    pin (\"B\") { direction : \"input\"; }\n"
    "    pin (\"X\") { direction : \"output\"; function : \"(A) | (B)\"; }\n  }\n"
    "}\n";

std::map<std::string, KitPins> kit_cell_pins() {
    std::map<std::string, KitPins> out;
    for (const char* cell : {"sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__or2_1"})
        out[cell] = parse_kit_outputs(kKitCells, cell, "case.lib");
    return out;
}

KitSide side(const std::vector<std::string>& members) {
    KitSide out;
    for (const std::string& m : members) out.push_back(parse_kit_member(m));
    return out;
}

const std::string kAnd2b = "sky130_fd_sc_hd__and2b_1:A_N=BLKI,B=REQ,X=GNT";
const std::string kOr2 = "sky130_fd_sc_hd__or2_1:A=REQ,B=BLKI,X=BLKO";

std::string changed_case(const std::string& file, const std::string& test, void (*change)(json&)) {
    json j = json::parse(text_of(case_path(file)));
    change(j);
    const std::string path = runs(test) + "/" + file;
    write(path, j.dump(1));
    return path;
}

}  // namespace

TEST_CASE("two outputs: the datasheet gets both outputs' arcs, each on the kit output of its name", "[datasheet]") {
    std::cout << "two outputs: tests/cases/datasheet/ha.json beside a bare sky130_fd_sc_hd__ha_1\n";
    const CharFigures c = read_char_figures(case_path("ha.json"), kSlew, kLoad);
    REQUIRE(c.outputs.size() == 2);
    CHECK(c.outputs[0].name == "COUT");
    CHECK(c.outputs[1].name == "SUM");
    CHECK(c.outputs[1].rest == 0);
    CHECK(c.other_load_pf == 0);
    REQUIRE(c.arcs_of("COUT").size() == 2);
    REQUIRE(c.arcs_of("SUM").size() == 2);
    CHECK(c.arc("a_sum_rise").delay_ns == 0.2653);
    CHECK(c.arc("a_cout_fall").output == "COUT");

    const std::vector<KitOutput> outputs = kit_outputs(c, side({"sky130_fd_sc_hd__ha_1"}), kit_cell_pins());
    REQUIRE(outputs.size() == 2);
    CHECK(outputs[0].pin == "COUT");
    CHECK(outputs[1].pin == "SUM");
    const std::vector<KitArc> arcs = kit_arcs(c, outputs);
    REQUIRE(arcs.size() == 4);
    for (const KitArc& a : arcs) {
        INFO(a.id());
        CHECK(a.kit == "sky130_fd_sc_hd__ha_1");
        CHECK(a.pin == (a.name.find("_cout_") != std::string::npos ? "COUT" : "SUM"));
        CHECK(a.moved == std::vector<std::string>{"A"});
    }
    CHECK(arcs[2].id() == "a_sum_rise 00");
    CHECK(arcs[2].edge == 1);
    CHECK(arcs[3].id() == "a_sum_fall 01");
    CHECK(arcs[3].edge == 0);
}

TEST_CASE("mapped kit side: each output takes its own kit cell through the map, in either order", "[datasheet]") {
    std::cout << "mapped kit side: tests/cases/datasheet/pri2.json beside sky130_fd_sc_hd__and2b_1 and sky130_fd_sc_hd__or2_1\n";
    const CharFigures c = read_char_figures(case_path("pri2.json"), kSlew, kLoad);
    for (const KitSide& given : {side({kAnd2b, kOr2}), side({kOr2, kAnd2b})}) {
        const std::vector<KitOutput> outputs = kit_outputs(c, given, kit_cell_pins());
        REQUIRE(outputs.size() == 2);
        CHECK(outputs[0].output == "BLKO");
        CHECK(outputs[0].kit == "sky130_fd_sc_hd__or2_1");
        CHECK(outputs[1].output == "GNT");
        CHECK(outputs[1].kit == "sky130_fd_sc_hd__and2b_1");
        CHECK(kit_output_of(outputs, "GNT").pin == "X");

        const std::vector<KitArc> arcs = kit_arcs(c, outputs);
        REQUIRE(arcs.size() == 4);
        // BLKI rises from REQ = 1: and2b_1's A_N rises with B at 1, and X falls
        const KitArc& gnt = arcs[3];
        CHECK(gnt.name == "blki_gnt_fall");
        CHECK(gnt.kit == "sky130_fd_sc_hd__and2b_1");
        CHECK(gnt.related == "A_N");
        CHECK(gnt.start == State{{"A_N", 0}, {"B", 1}});
        CHECK(gnt.edge == 0);
        // REQ rises from 00 on or2_1's A
        CHECK(arcs[0].kit == "sky130_fd_sc_hd__or2_1");
        CHECK(arcs[0].related == "A");
        CHECK(arcs[0].edge == 1);
    }
    CHECK_THROWS_WITH(kit_output_of(kit_outputs(c, side({kAnd2b, kOr2}), kit_cell_pins()), "nokit_out"),
                      ContainsSubstring("no kit cell stands for nokit_out"));
}

TEST_CASE("mapped kit side: a missing map entry, a pin off the cell, an output twice or left out, and another function fail",
          "[datasheet]") {
    const CharFigures c = read_char_figures(case_path("pri2.json"), kSlew, kLoad);
    const std::map<std::string, KitPins> pins = kit_cell_pins();
    CHECK_THROWS_WITH(kit_outputs(c, side({"sky130_fd_sc_hd__and2b_1:A_N=BLKI,B=REQ", kOr2}), pins),
                      ContainsSubstring("the map has no entry for pin X of sky130_fd_sc_hd__and2b_1"));
    CHECK_THROWS_WITH(kit_outputs(c, side({"sky130_fd_sc_hd__and2b_1:B=REQ,X=GNT", kOr2}), pins),
                      ContainsSubstring("the map has no entry for pin A_N of sky130_fd_sc_hd__and2b_1"));
    CHECK_THROWS_WITH(kit_outputs(c, side({kAnd2b}), pins), ContainsSubstring("no kit cell's output maps onto BLKO of prstk_pri2_1"));
    CHECK_THROWS_WITH(kit_outputs(c, side({"sky130_fd_sc_hd__and2b_1:A_N=BLKI,B=NOKIT,X=GNT", kOr2}), pins),
                      ContainsSubstring("input B maps onto NOKIT, which is not an input of prstk_pri2_1"));
    CHECK_THROWS_WITH(kit_outputs(c, side({kAnd2b, "sky130_fd_sc_hd__or2_1:A=REQ,B=BLKI,X=GNT"}), pins),
                      ContainsSubstring("GNT of prstk_pri2_1 is taken by sky130_fd_sc_hd__and2b_1 X already"));
    CHECK_THROWS_WITH(kit_outputs(c, side({kAnd2b, "sky130_fd_sc_hd__or2_1:A=REQ,B=BLKI,X=BLKO,C=REQ"}), pins),
                      ContainsSubstring("sky130_fd_sc_hd__or2_1 has no pin C"));
    CHECK_THROWS_WITH(kit_outputs(c, side({"sky130_fd_sc_hd__and2b_1:A_N=REQ,B=BLKI,X=GNT", kOr2}), pins),
                      ContainsSubstring("differs from prstk_pri2_1's GNT = REQ&!BLKI at 01"));
    CHECK_THROWS_WITH(kit_outputs(c, side({"sky130_fd_sc_hd__or2_1", kAnd2b}), pins),
                      ContainsSubstring("sky130_fd_sc_hd__or2_1 has no pin map"));

    // a bare kit cell of two outputs takes each output by name
    const CharFigures ha = read_char_figures(case_path("ha.json"), kSlew, kLoad);
    CHECK_THROWS_WITH(kit_outputs(c, side({"sky130_fd_sc_hd__ha_1"}), pins), ContainsSubstring("has inputs A B, prstk_pri2_1 has REQ BLKI"));
    std::map<std::string, KitPins> renamed = pins;
    renamed.at("sky130_fd_sc_hd__ha_1").outputs[1].first = "S";
    CHECK_THROWS_WITH(kit_outputs(ha, side({"sky130_fd_sc_hd__ha_1"}), renamed), ContainsSubstring("sky130_fd_sc_hd__ha_1 has no output SUM"));
}

TEST_CASE("two outputs: an output missing from the JSON, an arc of an output it lacks and an output twice fail", "[datasheet]") {
    const std::string no_blko = changed_case("pri2.json", "no_blko", [](json& j) { j["pins"]["outputs"].erase(0); });
    CHECK_THROWS_WITH(read_char_figures(no_blko, kSlew, kLoad),
                      ContainsSubstring("arcs[0]: the output BLKO is not among pins.outputs"));
    const std::string no_arcs = changed_case("pri2.json", "no_arcs", [](json& j) {
        j["arcs"].erase(0);
        j["arcs"].erase(0);
    });
    CHECK_THROWS_WITH(read_char_figures(no_arcs, kSlew, kLoad), ContainsSubstring("no awake arc ends at the output BLKO"));
    const std::string twice = changed_case("ha.json", "twice", [](json& j) { j["pins"]["outputs"][1]["name"] = "COUT"; });
    CHECK_THROWS_WITH(read_char_figures(twice, kSlew, kLoad), ContainsSubstring("the output COUT is given twice"));
    const std::string no_output = changed_case("ha.json", "no_output", [](json& j) { j["arcs"][2].erase("output"); });
    CHECK_THROWS_WITH(read_char_figures(no_output, kSlew, kLoad), ContainsSubstring("arcs[2]: no field \"output\""));
    const std::string no_load = changed_case("ha.json", "no_load", [](json& j) { j.erase("other_outputs_load_pf"); });
    CHECK_THROWS_WITH(read_char_figures(no_load, kSlew, kLoad), ContainsSubstring("no field \"other_outputs_load_pf\""));
    const std::string rest = changed_case("ha.json", "rest", [](json& j) { j["pins"]["outputs"][0]["rest"] = 2; });
    CHECK_THROWS_WITH(read_char_figures(rest, kSlew, kLoad), ContainsSubstring("\"rest\" is 2, not 0 or 1"));
}

TEST_CASE("slowest awake arc across two outputs: the greater of two unequal delays wins in either order", "[datasheet]") {
    auto on = [](ArcFigure a, const std::string& output) {
        a.output = output;
        return a;
    };
    const std::vector<ArcFigure> up = {on(arc("a_cout_rise", 0.206), "COUT"), on(arc("a_sum_rise", 0.265), "SUM")};
    const std::vector<ArcFigure> down = {on(arc("a_sum_rise", 0.265), "SUM"), on(arc("a_cout_rise", 0.206), "COUT")};
    CHECK(slowest_awake(up).output == "SUM");
    CHECK(slowest_awake(down).output == "SUM");
    const std::vector<ArcFigure> other = {on(arc("a_cout_rise", 0.301), "COUT"), on(arc("a_sum_rise", 0.265), "SUM")};
    CHECK(slowest_awake(other).output == "COUT");
    CHECK(slowest_awake({other[1], other[0]}).output == "COUT");

    const CharFigures c = read_char_figures(case_path("ha.json"), kSlew, kLoad);
    CHECK(slowest_awake(c.arcs).name == "a_sum_rise");
}

TEST_CASE("standby reader: a log of two mapped kit cells gives both and each one's output, and a role of another cell fails",
          "[datasheet]") {
    const std::string good = text_of(case_path("standby_pri2_tt.txt"));
    const StandbyFigures f = parse_standby_log(good, "case");
    CHECK(f.cell == "prstk_pri2_1");
    CHECK(f.kits == std::vector<std::string>{"sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__or2_1"});
    CHECK(f.vector == "01");
    CHECK(f.roles.at("sky130_fd_sc_hd__and2b_1 X") == "GNT");
    CHECK(f.roles.at("sky130_fd_sc_hd__or2_1 X") == "BLKO");
    CHECK(f.at("leak_kit_and2b_1_01_pw") == 6.7753);
    CHECK(f.kit_least_vector == "00");
    CHECK_THROWS_WITH(parse_standby_log(replaced(good, "as prstk_pri2_1's BLKO", "as nokit_cell's BLKO"), "case"),
                      ContainsSubstring("line 6: a kit output stands for an output of nokit_cell, not of prstk_pri2_1"));

    const StandbyFigures one = parse_standby_log(text_of(case_path("standby_tt.txt")), "case");
    CHECK(one.kits == std::vector<std::string>{"sky130_fd_sc_hd__a21oi_1"});
    CHECK(one.roles.empty());
}

// The same hand check through a pin map: sky130_fd_sc_hd__and2b_1 as prstk_pri2_1's GNT, driven by
// the case's two GNT arcs, REQ on B and BLKI on A_N. A map read the wrong way round would move
// the other pin or leave the output still.
TEST_CASE("hand check: a mapped kit cell's delays at the point within 30% of its Liberty, tt", "[datasheet][extracted][ngspice]") {
    const std::string netlist = root + "/build/extracted/sky130_fd_sc_hd__and2b_1.spice";
    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk);
    const std::string lib = std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    const KitTiming liberty = read_kit_timing(lib, "sky130_fd_sc_hd__and2b_1", "X");
    Corner tt;
    for (const Corner& c : load_corners(root + "/signoff/prstk.limits.toml"))
        if (c.name == "tt_025C_1v80") tt = c;
    REQUIRE(tt.name == "tt_025C_1v80");

    const CharFigures c = read_char_figures(case_path("pri2.json"), kSlew, kLoad);
    const KitPins pins = read_kit_outputs(lib, "sky130_fd_sc_hd__and2b_1");
    std::map<std::string, KitPins> all = kit_cell_pins();
    all["sky130_fd_sc_hd__and2b_1"] = pins;
    KitRun run;
    for (const KitArc& a : kit_arcs(c, kit_outputs(c, side({kAnd2b, kOr2}), all)))
        if (a.kit == "sky130_fd_sc_hd__and2b_1") run.arcs.push_back(a);
    REQUIRE(run.arcs.size() == 2);
    run.bench = kit_bench(pins, netlist, tt, pins.inputs, 0);
    run.slew_ns = liberty.slew_ns;
    run.load_pf = liberty.load_pf;
    run.deck = "kit_mapped_hand_check";
    std::vector<KitRun> runs_ = {run};
    simulate_kit(runs_, {runs("mapped_hand_check"), 1, "ngspice"}, std::cout);

    for (const KitArc& a : run.arcs) {
        const std::string name = lower(a.related) + (a.edge ? "_rise" : "_fall");
        const double simulated = runs_[0].results.at(a.id()).delay_ns;
        const double table = liberty.middle_ns.at(name);
        std::cout << fmt::format("{} as {}: ngspice {:.1f} ps, Liberty {:.1f} ps, ratio {:.3f}\n", a.id(), name, simulated * 1000,
                                 table * 1000, simulated / table);
        INFO(a.id());
        CHECK(simulated / table > 0.7);
        CHECK(simulated / table < 1.3);
    }
}
