// Tests of prstk-ivc
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <nlohmann/json.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "ivc/ivc.hpp"

using Catch::Matchers::ContainsSubstring;

namespace {

const std::string root = PRSTK_ROOT;
const std::vector<std::string> kCorners = {"tt_025C_1v80", "ss_100C_1v60"};

// a cell instance of a block: pin -> net number or "0"/"1", and each pin's direction
struct Pin {
    std::string name;
    nlohmann::json bit;
    bool output = false;
};

// a Yosys JSON netlist of module top: inputs and outputs by net number, then the cells
std::string netlist(const std::vector<std::pair<std::string, int>>& inputs, const std::vector<std::pair<std::string, int>>& outputs,
                    const std::vector<std::pair<std::string, std::pair<std::string, std::vector<Pin>>>>& cells) {
    nlohmann::json module;
    for (const auto& [name, bit] : inputs) module["ports"][name] = {{"direction", "input"}, {"bits", {bit}}};
    for (const auto& [name, bit] : outputs) module["ports"][name] = {{"direction", "output"}, {"bits", {bit}}};
    module["cells"] = nlohmann::json::object();
    for (const auto& [name, cell] : cells) {
        nlohmann::json c = {{"type", cell.first}};
        for (const Pin& p : cell.second) {
            c["port_directions"][p.name] = p.output ? "output" : "input";
            c["connections"][p.name] = {p.bit};
        }
        module["cells"][name] = c;
    }
    return nlohmann::json{{"modules", {{"top", module}}}}.dump();
}

// a model with a table at both corners: figures by state bits
prstk::CellModel model(const std::string& name, std::vector<std::string> inputs, std::map<std::string, std::string> functions,
                       const std::map<std::string, double>& tt, const std::map<std::string, double>& ss, bool sleep,
                       const std::string& standby = "") {
    prstk::CellModel m;
    m.name = name;
    m.inputs = inputs;
    m.functions = functions;
    m.prstk = !standby.empty();
    m.standby = standby;
    prstk::tabulate(m);
    std::vector<std::string> pins = inputs;
    if (sleep) pins.push_back("SLEEP");
    m.leakage[kCorners[0]] = tt;
    m.leakage[kCorners[1]] = ss;
    m.table_pins[kCorners[0]] = pins;
    m.table_pins[kCorners[1]] = pins;
    return m;
}

// every state of a table at one figure
std::map<std::string, double> flat(std::size_t bits, double pw) {
    std::map<std::string, double> t;
    for (std::size_t i = 0; i < (std::size_t{1} << bits); ++i) {
        std::string s(bits, '0');
        for (std::size_t k = 0; k < bits; ++k)
            if (i >> (bits - 1 - k) & 1) s[k] = '1';
        t[s] = pw;
    }
    return t;
}

prstk::CellModel aoi21() {
    std::map<std::string, double> tt = flat(4, 5.0), ss = flat(4, 50.0);
    tt["0001"] = 0.19;
    ss["0001"] = 6.97;
    return model("prstk_aoi21_1", {"A1", "A2", "B1"}, {{"Y", "!((A1&A2)|B1)"}}, tt, ss, true, "000");
}

prstk::CellModel inverter(double tt_low, double tt_high) {
    return model("sky130_fd_sc_hd__inv_1", {"A"}, {{"Y", "!A"}}, {{"0", tt_low}, {"1", tt_high}}, {{"0", 3.0}, {"1", 3.0}}, false);
}

// the block of the S2 case: prstk_aoi21_1 on three primary inputs, and an inverter on a fourth
std::string aoi_block() {
    return netlist({{"A1", 2}, {"A2", 3}, {"B1", 4}, {"X", 5}, {"SLEEP", 6}}, {{"Y", 7}, {"XN", 8}},
                   {{"aoi", {"prstk_aoi21_1", {{"A1", 2}, {"A2", 3}, {"B1", 4}, {"SLEEP", 6}, {"Y", 7, true}}}},
                    {"inv", {"sky130_fd_sc_hd__inv_1", {{"A", 5}, {"Y", 8, true}}}}});
}

prstk::Ivc ivc_of(const std::string& text, std::map<std::string, prstk::CellModel> models) {
    return prstk::Ivc(prstk::parse_block(text, "top", "SLEEP", "test"), std::move(models), kCorners);
}

}  // namespace

TEST_CASE("ivc: the least block vector follows the kit cell's figures, in both orders") {
    std::cout << "ivc: the inverter's input free, its figures swapped\n";
    const prstk::Ivc low_zero = ivc_of(aoi_block(), {{"prstk_aoi21_1", aoi21()}, {"sky130_fd_sc_hd__inv_1", inverter(0.2, 2.7)}});
    CHECK(low_zero.least().bits == "0000");
    const prstk::Ivc low_one = ivc_of(aoi_block(), {{"prstk_aoi21_1", aoi21()}, {"sky130_fd_sc_hd__inv_1", inverter(2.7, 0.2)}});
    const prstk::VectorResult r = low_one.least();
    CHECK(r.bits == "0001");
    CHECK(r.total_pw[0] == 0.19 + 0.2);
    CHECK(r.total_pw[1] == 6.97 + 3.0);
    CHECK(r.prstk_pw[0] == 0.19);
}

TEST_CASE("ivc: prstk_aoi21_1 held at 010 asleep is refused, and at 000 accepted") {
    const prstk::Ivc ivc = ivc_of(aoi_block(), {{"prstk_aoi21_1", aoi21()}, {"sky130_fd_sc_hd__inv_1", inverter(0.2, 2.7)}});
    const prstk::VectorResult off = ivc.judge("0100");
    CHECK_FALSE(off.valid);
    CHECK_FALSE(off.cells[0].holds);
    CHECK(off.cells[0].bits == "0101");
    const prstk::VectorResult on = ivc.judge("0000");
    CHECK(on.valid);
    CHECK(on.cells[0].holds);
    CHECK(on.cells[0].pw[0] == 0.19);
}

TEST_CASE("ivc: a block with no valid vector fails, naming the cells and the inputs to force") {
    // X drives one AOI21's A1 and, through an inverter, the other's: one of them is always off
    const std::string text =
        netlist({{"X", 2}, {"SLEEP", 6}}, {{"Y1", 7}, {"Y2", 8}},
                {{"first", {"prstk_aoi21_1", {{"A1", 2}, {"A2", "0"}, {"B1", "0"}, {"SLEEP", 6}, {"Y", 7, true}}}},
                 {"flip", {"sky130_fd_sc_hd__inv_1", {{"A", 2}, {"Y", 9, true}}}},
                 {"second", {"prstk_aoi21_1", {{"A1", 9}, {"A2", "0"}, {"B1", "0"}, {"SLEEP", 6}, {"Y", 8, true}}}}});
    const prstk::Ivc ivc = ivc_of(text, {{"prstk_aoi21_1", aoi21()}, {"sky130_fd_sc_hd__inv_1", inverter(0.2, 2.7)}});
    CHECK_THROWS_WITH(ivc.least(), ContainsSubstring("no valid standby vector") && ContainsSubstring("the cells in conflict are second") &&
                                        ContainsSubstring("(first)") && ContainsSubstring("second.A1 on net 9 to 0"));
}

TEST_CASE("ivc: a block of 24 inputs is taken and one of 25 refused") {
    for (const int count : {24, 25}) {
        std::vector<std::pair<std::string, int>> inputs;
        std::vector<std::pair<std::string, std::pair<std::string, std::vector<Pin>>>> cells;
        std::vector<std::pair<std::string, int>> outputs;
        for (int i = 0; i < count; ++i) {
            inputs.push_back({"I" + std::to_string(i), 10 + i});
            outputs.push_back({"O" + std::to_string(i), 100 + i});
            cells.push_back({"inv" + std::to_string(i), {"sky130_fd_sc_hd__inv_1", {{"A", 10 + i}, {"Y", 100 + i, true}}}});
        }
        inputs.push_back({"SLEEP", 2});
        const prstk::Ivc ivc = ivc_of(netlist(inputs, outputs, cells), {{"sky130_fd_sc_hd__inv_1", inverter(0.2, 2.7)}});
        if (count == 25) {
            CHECK_THROWS_WITH(ivc.least(), ContainsSubstring("25 primary inputs") && ContainsSubstring("at most 24"));
        } else {
            // 2^24 vectors take about a minute, so the block is only read here
            CHECK(ivc.block().inputs.size() == 24);
        }
    }
}

TEST_CASE("ivc: a missing or garbled netlist or table fails") {
    CHECK_THROWS_WITH(prstk::read_block(root + "/tests/cases/ivc/no_such.json", "central", "SLEEP"), ContainsSubstring("no_such.json"));
    CHECK_THROWS_WITH(prstk::read_block(root + "/tests/cases/ivc/garbled.json", "central", "SLEEP"), ContainsSubstring("garbled JSON"));
    prstk::CellModel inv = inverter(0.2, 2.7);
    CHECK_THROWS_WITH(prstk::read_leakage_table(inv, "tt_025C_1v80", root + "/tests/cases/ivc/no_such_table.json"),
                      ContainsSubstring("no_such_table.json"));
    CHECK_THROWS_WITH(prstk::read_leakage_table(inv, "tt_025C_1v80", root + "/tests/cases/ivc/table_short.json"),
                      ContainsSubstring("1 states of the 2"));
    CHECK_THROWS_WITH(prstk::parse_block(aoi_block(), "top", "NOKIT_SLEEP", "test"), ContainsSubstring("no one-bit input NOKIT_SLEEP"));
}

TEST_CASE("ivc: a kit cell's pins and functions from its Liberty") {
    const std::string text =
        "library (nokit) {\n cell (\"nokit_ha\") {\n  pg_pin (\"VPWR\") { pg_type : \"primary_power\"; }\n"
        "  pin (\"A\") { direction : \"input\"; capacitance : 0.001; }\n  pin (\"B\") { direction : \"input\"; }\n"
        "  pin (\"COUT\") { direction : \"output\"; function : \"(A&B)\"; timing () { related_pin : \"A\"; } }\n"
        "  pin (\"SUM\") { direction : \"output\"; function : \"(A&!B) | (!A&B)\"; }\n }\n}\n";
    const prstk::CellModel m = prstk::parse_liberty_cell(text, "nokit_ha", "test");
    CHECK(m.inputs == std::vector<std::string>{"A", "B"});
    CHECK(m.functions.at("SUM") == "(A&!B) | (!A&B)");
    CHECK(m.truth[2] == std::vector<int>{0, 1});
    CHECK(m.truth[3] == std::vector<int>{1, 0});
    CHECK_THROWS_WITH(prstk::parse_liberty_cell(text, "nokit_cell", "test"), ContainsSubstring("no cell nokit_cell"));
}

TEST_CASE("ivc: a table may leave out states asleep off the cell's vector, and a vector that needs one is not valid") {
    prstk::CellModel ha = model("prstk_ha_1", {"A", "B"}, {{"COUT", "A&B"}, {"SUM", "A^B"}}, {}, {}, true, "00");
    const std::string path = root + "/tests/cases/ivc/table_left_out.json";
    prstk::read_leakage_table(ha, kCorners[0], path);
    prstk::read_leakage_table(ha, kCorners[1], path);
    CHECK(ha.leakage.at(kCorners[0]).size() == 5);

    const std::string text = netlist({{"A", 2}, {"B", 3}, {"SLEEP", 6}}, {{"COUT", 7}, {"SUM", 8}},
                                     {{"ha", {"prstk_ha_1", {{"A", 2}, {"B", 3}, {"SLEEP", 6}, {"COUT", 7, true}, {"SUM", 8, true}}}}});
    const prstk::Ivc ivc = ivc_of(text, {{"prstk_ha_1", ha}});
    const prstk::VectorResult off = ivc.judge("11");
    CHECK_FALSE(off.valid);
    const prstk::VectorResult on = ivc.judge("00");
    CHECK(on.valid);
    CHECK(on.total_pw[0] == 8.44);
    CHECK(ivc.least().bits == "00");

    // the standby vector asleep may not be left out, and every state is given or left out
    nlohmann::json doc = nlohmann::json::parse(std::ifstream(path));
    doc["leakage"]["left_out"].push_back({{"bits", "001"}});
    doc["leakage"]["states"].erase(1);
    const std::string standby = std::string(PRSTK_TEST_RUNS) + "/ivc_left_out_standby.json";
    std::filesystem::create_directories(PRSTK_TEST_RUNS);
    std::ofstream(standby) << doc.dump();
    CHECK_THROWS_WITH(prstk::read_leakage_table(ha, kCorners[0], standby),
                      ContainsSubstring("state 001 is left out, and only states asleep off the standby vector may be"));
    doc = nlohmann::json::parse(std::ifstream(path));
    doc["leakage"]["left_out"].erase(2);
    const std::string short_by_one = std::string(PRSTK_TEST_RUNS) + "/ivc_left_out_short.json";
    std::ofstream(short_by_one) << doc.dump();
    CHECK_THROWS_WITH(prstk::read_leakage_table(ha, kCorners[0], short_by_one), ContainsSubstring("7 states of the 8"));
}
