// Tests of the SLEEP_B driver bench, benches/driver
#include <catch2/catch_test_macros.hpp>
#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "char/spice.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"
#include "stack/stack.hpp"

using namespace prstk;

namespace {

const std::string root = PRSTK_ROOT;

std::string bench_text(const std::string& form) {
    std::ifstream in(root + "/benches/driver/" + form + ".spice", std::ios::binary);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// the deck's device lines, and the driver that prstk-stack gives the AOI21 in the same form,
// written as prstk-char writes a schematic netlist
std::set<std::string> deck_devices(const std::string& text) {
    std::set<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        if (!line.empty() && line[0] == 'X') lines.insert(line);
    return lines;
}

std::set<std::string> stack_driver(const std::string& form) {
    Recipe r = read_recipe(root + "/cells/prstk_aoi21_1/recipe.toml");
    r.sleep.driver = form;
    const Subckt core = read_cdl(root + "/cells/prstk_aoi21_1/core.cdl", "prstk_aoi21_1");
    const Stacked s = insert_sleep(core, r);
    std::set<std::string> core_names, lines;
    for (const Device& d : core.devices) core_names.insert(d.name);
    for (const Device& d : s.cell.devices)
        if (!core_names.count(d.name) && d.g != "SLEEP_B")
            lines.insert(fmt::format("X{} {} {} {} {} sky130_fd_pr__{} w={} l={}", d.name, d.d, d.g, d.s, d.b, d.model,
                                     d.w_um, d.l_um));
    return lines;
}

}  // namespace

TEST_CASE("driver bench: each deck holds the driver as prstk-stack writes it", "[driver]") {
    for (const std::string form : {"inverter", "always_on", "two_switching"}) {
        std::cout << "driver bench: benches/driver/" << form << ".spice against prstk-stack\n";
        INFO("driver form " << form);
        CHECK(deck_devices(bench_text(form)) == stack_driver(form));
    }
}

// Section 1 of the architecture gives the driver alone asleep at tt, every W 0.42 um: 4.07 pW as
// a plain inverter and 0.20 pW with the always-on pfet. With two switching pfets sb_mid follows
// VPWR, so the lower pfet sees the plain inverter's gate-to-drain voltage and leaks as much.
TEST_CASE("ngspice: the driver forms asleep at tt within a factor of 1.5 of section 1's figures", "[driver][ngspice]") {
    struct Form {
        std::string name;
        double expected_pw;
        double mid_low, mid_high;  // where sb_mid must rest, V
    };
    const std::vector<Form> forms = {{"inverter", 4.07, 0, 0}, {"always_on", 0.20, 0.3, 0.6}, {"two_switching", 4.07, 1.7, 1.8}};
    std::vector<Deck> decks;
    for (const Form& f : forms) {
        Deck d;
        d.name = f.name;
        d.text = bench_text(f.name);
        d.expected = {"leak_pw", "sunk_pw", "v_sleep_b"};
        if (f.mid_high > 0) d.expected.push_back("v_sb_mid");
        d.temp = 25;
        decks.push_back(d);
    }
    const std::string folder = std::string(PRSTK_TEST_RUNS) + "/driver";
    std::filesystem::remove_all(folder);
    std::cout << "ngspice: benches/driver, one deck a form\n";
    const std::vector<Run> runs = run_decks(decks, {folder, 1}, std::cout);

    for (std::size_t i = 0; i < forms.size(); ++i) {
        const Form& f = forms[i];
        const Prints& p = runs[i].prints;
        const double leak = p.at("leak_pw");
        std::cout << fmt::format("{}: {:.4g} pW from VPWR and VPB, {:.4g} pW into VGND and VNB, section 1 {:.3g} pW, ratio {:.3f}",
                                 f.name, leak, p.at("sunk_pw"), f.expected_pw, leak / f.expected_pw);
        if (p.count("v_sb_mid")) std::cout << fmt::format(", sb_mid {:.3f} V", p.at("v_sb_mid"));
        std::cout << "\n";
        INFO("driver form " << f.name);
        CHECK(leak > f.expected_pw / 1.5);
        CHECK(leak < f.expected_pw * 1.5);
        CHECK(std::fabs(p.at("sunk_pw") / leak - 1) < 0.01);
        CHECK(std::fabs(p.at("v_sleep_b")) < 0.01);
        if (p.count("v_sb_mid")) {
            CHECK(p.at("v_sb_mid") > f.mid_low);
            CHECK(p.at("v_sb_mid") < f.mid_high);
        }
    }
}
