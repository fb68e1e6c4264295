// Tests of prstk-char's deck runner, its print parser and the junction study's checks.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "char/bsim4.hpp"
#include "char/extracted.hpp"
#include "char/junction.hpp"
#include "char/spice.hpp"
#include "common/error.hpp"
#include "tests/support.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string root = PRSTK_ROOT;
const std::vector<std::string> two = {"p000s_ivpwr", "p000s_vy"};

std::string case_path(const std::string& file) { return root + "/tests/cases/junction/" + file; }

std::string case_text(const std::string& file) {
    std::ifstream in(case_path(file));
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string runs(const std::string& test) { return std::string(PRSTK_TEST_RUNS) + "/" + test; }

// a deck with no models: one resistor, loaded in milliseconds
Deck resistor_deck(const std::string& name, const std::string& control) {
    Deck d;
    d.name = name;
    d.temp = 27;
    d.text = "* " + name + "\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + control + ".endc\n.end\n";
    return d;
}

}  // namespace

TEST_CASE("prints: every expected name, once, is read", "[char]") {
    const Prints p = parse_prints("case", case_text("good.out"), two);
    CHECK(p.at("p000s_ivpwr") == -4.705254415e-12);
    CHECK(p.at("p000s_vy") == 1.6);
}

TEST_CASE("prints: a garbled print line fails, naming the deck and the line", "[char]") {
    CHECK_THROWS_WITH(parse_prints("case", case_text("garbled.out"), two),
                      ContainsSubstring("deck case: line 6: garbled print line") &&
                          ContainsSubstring("p000s_vy = 1.6000000000e+"));
}

TEST_CASE("prints: a missing expected name fails", "[char]") {
    CHECK_THROWS_WITH(parse_prints("case", case_text("missing_name.out"), two),
                      ContainsSubstring("deck case: 1 expected name not printed: p000s_vy"));
}

TEST_CASE("prints: a name printed twice fails", "[char]") {
    CHECK_THROWS_WITH(parse_prints("case", case_text("twice.out"), two),
                      ContainsSubstring("line 7: p000s_ivpwr printed again (first at line 5)"));
}

TEST_CASE("prints: a print line with a name not expected fails", "[char]") {
    CHECK_THROWS_WITH(parse_prints("case", case_text("unexpected.out"), two),
                      ContainsSubstring("line 6: unexpected print line \"p000s_ivpw"));
}

TEST_CASE("log: an operating point after failed gmin stepping fails", "[char]") {
    CHECK_NOTHROW(check_log("case", case_text("good.out"), "ngspice.out"));
    CHECK_THROWS_WITH(check_log("case", case_text("stepping_failed.out"), "ngspice.out"),
                      ContainsSubstring("ngspice.out line 3") &&
                          ContainsSubstring("Warning: Dynamic gmin stepping failed"));
}

TEST_CASE("log: a run at another temperature than the corner's fails", "[char]") {
    CHECK_NOTHROW(check_temperature("case", case_text("good.out"), 100));
    CHECK_THROWS_WITH(check_temperature("case", case_text("good.out"), 25),
                      ContainsSubstring("the deck's corner is at 25 C"));
    CHECK_THROWS_WITH(check_temperature("case", "p000s_vy = 1.6\n", 25),
                      ContainsSubstring("no analysis temperature"));
}

TEST_CASE("netlist: the extracted cell is read with its devices and nets", "[char]") {
    const ExtractedCell c = read_extracted(case_path("tiny.spice"), "tiny");
    CHECK(c.ports == std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"});
    REQUIRE(c.devices.size() == 2);
    CHECK(c.devices[1].name == "X1");
    CHECK(c.devices[1].pmos());
    CHECK_FALSE(c.devices[0].pmos());
    CHECK(c.devices[0].params.at("ad") == 0.1113);
    CHECK(bsim4_instance("xk000", c.devices[1]) == "m.xk000.x1.msky130_fd_pr__pfet_01v8_hvt");
}

TEST_CASE("netlist: a missing netlist file fails", "[char]") {
    CHECK_THROWS_WITH(read_extracted(case_path("no_such.spice"), "tiny"),
                      ContainsSubstring("no_such.spice: no such netlist file"));
}

TEST_CASE("netlist: a resistor line, a missing cell and other ports fail", "[char]") {
    CHECK_THROWS_WITH(read_extracted(case_path("unknown_line.spice"), "tiny"),
                      ContainsSubstring("unknown_line.spice:5: unknown line \"R0 A Y 100\""));
    CHECK_THROWS_WITH(read_extracted(case_path("tiny.spice"), "nokit_inv"), ContainsSubstring("no subckt nokit_inv"));
    const ExtractedCell c = read_extracted(case_path("tiny.spice"), "tiny");
    CHECK_NOTHROW(require_ports(c, {"Y", "A", "VGND", "VNB", "VPB", "VPWR"}));
    CHECK_THROWS_WITH(require_ports(c, {"A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"}),
                      ContainsSubstring("the study drives A SLEEP"));
}

TEST_CASE("device table: a device missing from the prints fails, naming it", "[char]") {
    const ExtractedCell c = read_extracted(case_path("tiny.spice"), "tiny");
    Prints p;
    for (const std::string& q : bsim4_quantities()) p[device_print("k000", c.devices[0], q)] = 0;
    CHECK_THROWS_WITH(device_table(c, "k000", p),
                      ContainsSubstring("device X1 of tiny (instance k000): no vds in the deck's prints"));
    for (const std::string& q : bsim4_quantities()) p[device_print("k000", c.devices[1], q)] = 0;
    CHECK(device_table(c, "k000", p).size() == 2);
}

// Figures from one ngspice 45 run at tt, 25 C, every terminal on its own source: the BSIM4
// quantities of each device, and the source currents they must give (into the device).
TEST_CASE("terminals: an nfet in reverse and a pfet forward give ngspice's source currents", "[char]") {
    Bsim4Op reverse_nfet;  // drawn drain at 0 V, source at 1.8 V, gate and body at 0 V
    reverse_nfet.vds = -1.8;
    reverse_nfet.id = 3.01902e-14;
    reverse_nfet.ibd = -1.00059e-25;
    reverse_nfet.ibs = -2.27159e-15;
    reverse_nfet.isub = 2.17819e-17;
    const Terminals n = terminal_currents(reverse_nfet, false, "nfet");
    CHECK(std::fabs(n.d - -3.019024e-14) < 1e-19);
    CHECK(std::fabs(n.s - 3.24827e-14) < 1e-18);
    CHECK(std::fabs(n.b - -2.293368e-15) < 1e-19);

    Bsim4Op forward_pfet;  // drawn source at 1.8 V, drain at 0 V, gate and body at 1.8 V
    forward_pfet.vds = 1.8;
    forward_pfet.id = 2.36052e-15;
    forward_pfet.ibd = -2.21298e-15;
    forward_pfet.ibs = 3.62635e-25;
    forward_pfet.isub = 1.35679e-20;
    forward_pfet.igidl = 2.24862e-12;
    const Terminals p = terminal_currents(forward_pfet, true, "pfet");
    CHECK(std::fabs(p.d - -2.253191e-12) < 1e-17);
    CHECK(std::fabs(p.s - 2.36052e-15) < 1e-20);
    CHECK(std::fabs(p.b - 2.25083e-12) < 1e-17);
    CHECK(std::fabs(n.d + n.g + n.s + n.b) < 1e-25);
}

TEST_CASE("terminals: a gate current fails, since the balance cannot split it", "[char]") {
    Bsim4Op op;
    op.igd = 1e-15;
    CHECK_THROWS_WITH(terminal_currents(op, false, "X4"), ContainsSubstring("device X4: gate current"));
}

TEST_CASE("balance: just inside 2% passes, just past it fails, both ways", "[char]") {
    CHECK_NOTHROW(check_balance("case", "VPWR", 1e-12, 1.0199e-12, 0.02, 0));
    CHECK_NOTHROW(check_balance("case", "VPWR", 1e-12, 0.9801e-12, 0.02, 0));
    CHECK_THROWS_WITH(check_balance("case", "VPWR", 1e-12, 1.0201e-12, 0.02, 0),
                      ContainsSubstring("case: net VPWR: the devices draw 1.0201 pA, the source delivers 1 pA"));
    CHECK_THROWS(check_balance("case", "VPWR", 1e-12, 0.9799e-12, 0.02, 0));
    CHECK_THROWS(check_balance("case", "VGND", -1e-12, -1.0201e-12, 0.02, 0));
    CHECK_NOTHROW(check_balance("case", "VGND", -1e-12, -1.0199e-12, 0.02, 0));
}

TEST_CASE("balance: a net under the floor is held to the floor", "[char]") {
    const Balance b = check_balance("case", "VPB", 0, 0.99e-17, 0.02, 1e-17);
    CHECK(b.floor);
    CHECK_THROWS(check_balance("case", "VPB", 0, 1.01e-17, 0.02, 1e-17));
    CHECK_THROWS(check_balance("case", "VPB", 0, 1e-18, 0.02, 0));
}

TEST_CASE("nets without a source: a sum just inside 2% of the current through passes, just past fails", "[char]") {
    // 1 pA into X0's drain from n1 and x pA into X1's source: the sum is 1 + x, the current
    // through n1 (1 + |x|) / 2
    ExtractedDevice a, b;
    a.name = "X0";
    a.d = "n1";
    a.g = a.s = a.b = "VGND";
    b.name = "X1";
    b.s = "n1";
    b.d = b.g = b.b = "VPWR";
    std::vector<DeviceRow> rows = {{a, {}, {1e-12, 0, -1e-12, 0}}, {b, {}, {0, 0, 0, 0}}};
    auto with = [&](double x) {
        rows[1].terminals.s = x * 1e-12;
        return node_sum(rows, "n1");
    };
    CHECK(std::fabs(with(-0.9802).through - 0.9901e-12) < 1e-20);
    CHECK_NOTHROW(check_node("case", with(-0.9802), 0.02, 0));  // 1.9998% of the current through
    CHECK_THROWS_WITH(check_node("case", with(-0.9798), 0.02, 0),  // 2.0406%
                      ContainsSubstring("case: net n1: the device currents into the net sum to 0.0202 pA"));
    CHECK_NOTHROW(check_node("case", with(-1.0202), 0.02, 0));  // -1.9998%
    CHECK_THROWS(check_node("case", with(-1.0204), 0.02, 0));   // -2.0194%
    CHECK(check_node("case", with(-1.0), 0.02, 0).sum == 0);
}

TEST_CASE("least: the lower figure wins in either order; an equal one goes to the lower vector", "[char]") {
    CHECK(least_of({{"110", 0.2273}, {"000", 0.2279}}).vector == "110");
    CHECK(least_of({{"000", 0.2279}, {"110", 0.2273}}).vector == "110");
    CHECK(least_of({{"111", 3.0}, {"011", 3.0}}).vector == "011");
    CHECK(least_of({{"011", 3.0}, {"111", 3.0}}).vector == "011");
    CHECK_THROWS(least_of({}));
}

TEST_CASE("leakage: supplies that take power back fail", "[char]") {
    CHECK(leakage_pw("case", 1.6, -4.705254415e-12, -1.691445595e-12) > 10.23);
    CHECK_THROWS_WITH(leakage_pw("case", 1.6, 2.1e-8, 0), ContainsSubstring("case: the supplies deliver"));
}

TEST_CASE("corners: read from the limits file; a corner without vdd fails", "[char]") {
    const std::vector<Corner> c = load_corners(case_path("corners.toml"));
    REQUIRE(c.size() == 2);
    CHECK(c[1].name == "ss_100C_1v60");
    CHECK(c[1].process == "ss");
    CHECK(c[1].vdd == 1.6);
    CHECK(c[1].temp == 100);
    CHECK_THROWS_WITH(load_corners(case_path("corner_no_vdd.toml")), ContainsSubstring("(tt_025C_1v80) has no vdd"));
    CHECK_THROWS_WITH(load_corners(case_path("no_such.toml")), ContainsSubstring("cannot read"));
}

TEST_CASE("runs: decks run in their folders; an error, an exit status or no ngspice fails", "[char][ngspice]") {
    std::ostringstream log;
    RunOptions o{runs("pool"), 2};
    Deck good = resistor_deck("good", "let x = i(v1)\nprint x\n");
    good.expected = {"x"};
    const std::vector<Run> r = run_decks({good, resistor_deck("quiet", "")}, o, log);
    CHECK(r[0].prints.at("x") == -1e-3);
    CHECK(std::filesystem::exists(runs("pool") + "/quiet/ngspice.out"));

    CHECK_THROWS_WITH(run_decks({resistor_deck("bad", "let x = @r9[i]\nprint x\n")}, o, log),
                      ContainsSubstring("deck bad: ngspice.err line 1: ngspice reports \"Error: no such device"));
    CHECK_THROWS_WITH(run_decks({resistor_deck("status", "quit 3\n")}, o, log),
                      ContainsSubstring("deck status: ngspice exit status 3"));
    o.ngspice = "no_such_ngspice";
    CHECK_THROWS_WITH(run_decks({good}, o, log), ContainsSubstring("deck good: cannot run \"no_such_ngspice\""));
    o.jobs = 0;
    CHECK_THROWS_WITH(run_decks({good}, o, log), ContainsSubstring("at least one worker"));
}

// The architecture, section 1, gives 0.125 pA for nfet_01v8 of W 0.65 um off at tt; a factor of
// 2 either way falls outside [0.08, 0.20] pA. It gives no figure at W 0.42 um, whose model bin
// leaks less than in proportion to W: 0.0420 pA in this study's first run (ngspice 45). Its band
// [0.025, 0.07] pA is that figure within a factor of 1.6 either way.
TEST_CASE("ngspice: nfet_01v8 off at tt leaks in the architecture's band", "[char][ngspice]") {
    const Corner tt = corner("tt_025C_1v80");
    Deck d;
    d.name = "nfet_off";
    d.temp = tt.temp;
    d.text = deck_head("nfet_01v8 off at tt, W 0.42 and 0.65", tt) +
             fmt::format("vd042 d042 0 {}\n", tt.vdd) +
             "x042 d042 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" +
             fmt::format("vd065 d065 0 {}\n", tt.vdd) +
             "x065 d065 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
             ".control\nop\n"
             "let off_042 = -i(vd042)\nprint off_042\n"
             "let off_065 = -i(vd065)\nprint off_065\n"
             ".endc\n.end\n";
    d.expected = {"off_042", "off_065"};
    std::cout << "ngspice: nfet_01v8 W 0.42 and 0.65 um off at tt\n";
    const std::vector<Run> r = run_decks({d}, {runs("nfet_off"), 1}, std::cout);
    const double w042 = r[0].prints.at("off_042") * 1e12, w065 = r[0].prints.at("off_065") * 1e12;
    std::cout << "off current: W 0.42 " << w042 << " pA, W 0.65 " << w065 << " pA\n";
    CHECK(w065 > 0.08);
    CHECK(w065 < 0.20);
    CHECK(w042 > 0.025);
    CHECK(w042 < 0.07);
}
