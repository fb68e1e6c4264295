// prstk: tests of the CDL reader and writer (tools/netlist/cdl.hpp).
// Inputs: tests/cases/netlist/*.cdl, each with a first line saying what it is for.
#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <iostream>
#include <sstream>
#include <string>

using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string& file) {
    return std::string(PRSTK_ROOT) + "/tests/cases/netlist/" + file;
}

prstk::Subckt read_case(const std::string& file, const std::string& cell) {
    return prstk::read_cdl(case_path(file), cell);
}

void require_same(const prstk::Subckt& a, const prstk::Subckt& b) {
    REQUIRE(a.name == b.name);
    REQUIRE(a.ports == b.ports);
    REQUIRE(a.devices.size() == b.devices.size());
    for (std::size_t i = 0; i < a.devices.size(); ++i) {
        const prstk::Device& x = a.devices[i];
        const prstk::Device& y = b.devices[i];
        INFO("device " << x.name);
        CHECK(x.name == y.name);
        CHECK(x.model == y.model);
        CHECK(x.d == y.d);
        CHECK(x.g == y.g);
        CHECK(x.s == y.s);
        CHECK(x.b == y.b);
        CHECK(x.w_um == y.w_um);
        CHECK(x.l_um == y.l_um);
    }
}

}  // namespace

TEST_CASE("good netlist is read as written", "[netlist]") {
    const prstk::Subckt c = read_case("good.cdl", "aoi21_core");
    REQUIRE(c.name == "aoi21_core");
    REQUIRE(c.ports == std::vector<std::string>{"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"});
    REQUIRE(c.devices.size() == 6);
    const prstk::Device& pa0 = c.devices[0];
    CHECK(pa0.name == "MPA0");
    CHECK(pa0.model == "pfet_01v8_hvt");
    CHECK_FALSE(pa0.nfet());
    CHECK(pa0.d == "pndA");
    CHECK(pa0.g == "A1");
    CHECK(pa0.s == "VPWR");
    CHECK(pa0.b == "VPB");
    CHECK(pa0.w_um == 1.0);
    CHECK(pa0.l_um == 0.15);
    const prstk::Device& na0 = c.devices[3];
    CHECK(na0.name == "MNA0");
    CHECK(na0.nfet());
    CHECK(na0.w_um == 0.65);
    const prstk::Device& nb0 = c.devices[5];  // written "W=0.42u L=0.15u"
    CHECK(nb0.w_um == 0.42);
    CHECK(nb0.l_um == 0.15);
}

TEST_CASE("good netlist round-trips through write_cdl", "[netlist]") {
    const prstk::Subckt c = read_case("good.cdl", "aoi21_core");
    std::ostringstream out;
    prstk::write_cdl(out, c, {"* written by test_netlist", "*"});
    const std::string text = out.str();
    CHECK_THAT(text, ContainsSubstring(".SUBCKT aoi21_core A1 A2 B1 VGND VNB VPB VPWR Y\n"));
    CHECK_THAT(text, ContainsSubstring("MMNA0 Y A1 sndA1 VNB nfet_01v8 w=0.65 l=0.15\n"));
    CHECK_THAT(text, ContainsSubstring("MMPA0 pndA A1 VPWR VPB pfet_01v8_hvt w=1 l=0.15\n"));
    CHECK_THAT(text, ContainsSubstring("MMNB0 Y B1 VGND VNB nfet_01v8 w=0.42 l=0.15\n"));
    CHECK(text.rfind(".ENDS\n") == text.size() - 6);
    CHECK(text.rfind("* written by test_netlist\n*\n.SUBCKT", 0) == 0);
    const prstk::Subckt again = prstk::parse_cdl(text, "aoi21_core", "round-trip");
    require_same(c, again);
}

TEST_CASE("W 0.41 um is refused, naming the device", "[netlist][limit]") {
    REQUIRE_THROWS_AS(read_case("w_0p41.cdl", "w_0p41"), prstk::Error);
    REQUIRE_THROWS_WITH(read_case("w_0p41.cdl", "w_0p41"),
                        ContainsSubstring("MMNA0") && ContainsSubstring("0.41") &&
                            ContainsSubstring("w_0p41.cdl:4:"));
}

TEST_CASE("W 0.42 um is accepted", "[netlist][limit]") {
    const prstk::Subckt c = read_case("w_0p42.cdl", "w_0p42");
    REQUIRE(c.devices.size() == 2);
    CHECK(c.devices[1].name == "MNA0");
    CHECK(c.devices[1].w_um == prstk::kMinW_um);
}

TEST_CASE("L 0.16 um is refused", "[netlist][limit]") {
    REQUIRE_THROWS_WITH(read_case("l_0p16.cdl", "l_0p16"),
                        ContainsSubstring("MMN0") && ContainsSubstring("L = 0.16"));
}

TEST_CASE("garbled device lines fail", "[netlist][garbled]") {
    REQUIRE_THROWS_WITH(read_case("garbled_ports.cdl", "garbled_ports"),
                        ContainsSubstring("MX1") && ContainsSubstring("garbled_ports.cdl:3:"));
    REQUIRE_THROWS_WITH(read_case("five_ports.cdl", "five_ports"),
                        ContainsSubstring("MX1") && ContainsSubstring("four ports"));
    REQUIRE_THROWS_WITH(read_case("garbled_w.cdl", "garbled_w"),
                        ContainsSubstring("MMN0") && ContainsSubstring("w=abc"));
    REQUIRE_THROWS_WITH(read_case("no_w.cdl", "no_w"),
                        ContainsSubstring("MMN0") && ContainsSubstring("no w="));
}

TEST_CASE("garbled text given to parse_cdl fails", "[netlist][garbled]") {
    const std::string head = ".SUBCKT t A Y VGND VNB\n";
    const std::string end = ".ENDS\n";
    const auto parse = [&](const std::string& body) { return prstk::parse_cdl(head + body + end, "t", "inline"); };
    REQUIRE_NOTHROW(parse("MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15\n"));
    REQUIRE_THROWS_AS(parse("MN0 Y A VGND VNB nfet_01v8 w=0.42e l=0.15\n"), prstk::Error);
    REQUIRE_THROWS_AS(parse("MN0 Y A VGND VNB nfet_01v8 w=inf l=0.15\n"), prstk::Error);
    REQUIRE_THROWS_AS(parse("MN0 Y A VGND VNB nfet_01v8 w=0.42n l=0.15\n"), prstk::Error);
    REQUIRE_THROWS_AS(parse("MN0 Y A VGND VNB nfet_01v8 w = 0.42 l=0.15\n"), prstk::Error);
    REQUIRE_THROWS_AS(parse("MN0 Y A VGND VNB nfet_01v8 w=0.42 w=0.5 l=0.15\n"), prstk::Error);
    REQUIRE_THROWS_AS(parse("MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 junk\n"), prstk::Error);
    REQUIRE_THROWS_AS(parse("MN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15\nMN0 Y A VGND VNB nfet_01v8 w=0.42 l=0.15\n"),
                      prstk::Error);
    REQUIRE_THROWS_AS(parse("C1 Y VGND 1f\n"), prstk::Error);
    REQUIRE_THROWS_AS(parse(".param x=1\n"), prstk::Error);
    REQUIRE_THROWS_AS(prstk::parse_cdl("+ w=0.42\n" + head + end, "t", "inline"), prstk::Error);
    REQUIRE_THROWS_AS(prstk::parse_cdl(head + ".SUBCKT u A\n" + end + end, "t", "inline"), prstk::Error);
    REQUIRE_THROWS_AS(prstk::parse_cdl(head + ".ENDS other\n", "t", "inline"), prstk::Error);
}

TEST_CASE("an X line in the cell's body fails", "[netlist][garbled]") {
    REQUIRE_THROWS_WITH(read_case("x_line.cdl", "x_line"),
                        ContainsSubstring("unknown line kind") && ContainsSubstring("x_line.cdl:4:"));
}

TEST_CASE("a missing file fails", "[netlist][missing]") {
    REQUIRE_THROWS_WITH(read_case("does_not_exist.cdl", "any"), ContainsSubstring("does_not_exist.cdl"));
    REQUIRE_THROWS_AS(prstk::read_cdl(case_path(""), "any"), prstk::Error);  // a folder, not a file
}

TEST_CASE("a cell not in the file fails", "[netlist][missing]") {
    REQUIRE_THROWS_WITH(read_case("good.cdl", "not_there"),
                        ContainsSubstring("good.cdl") && ContainsSubstring("not_there"));
}

TEST_CASE("a missing .ENDS fails", "[netlist][garbled]") {
    REQUIRE_THROWS_WITH(read_case("no_ends.cdl", "no_ends"),
                        ContainsSubstring(".ENDS") && ContainsSubstring("no_ends.cdl:2:"));
}

TEST_CASE("an unknown model fails", "[netlist]") {
    REQUIRE_THROWS_WITH(read_case("unknown_model.cdl", "unknown_model"),
                        ContainsSubstring("MMP0") && ContainsSubstring("pfet_01v8"));
}

TEST_CASE("the prefix sky130_fd_pr__ is dropped from model names", "[netlist]") {
    const prstk::Subckt c = read_case("prefixed_model.cdl", "prefixed_model");
    REQUIRE(c.devices.size() == 2);
    CHECK(c.devices[0].model == "pfet_01v8_hvt");
    CHECK(c.devices[1].model == "nfet_01v8");
    CHECK(c.devices[1].nfet());
}

TEST_CASE("m and mult other than 1 fail", "[netlist][limit]") {
    REQUIRE_NOTHROW(read_case("mult.cdl", "m1"));
    REQUIRE_THROWS_WITH(read_case("mult.cdl", "m2"), ContainsSubstring("m=2"));
    REQUIRE_THROWS_WITH(read_case("mult.cdl", "mult2"), ContainsSubstring("mult=2"));
}

TEST_CASE("write_cdl refuses what it cannot write back exactly", "[netlist][write]") {
    prstk::Subckt c = read_case("w_0p42.cdl", "w_0p42");
    std::ostringstream out;
    REQUIRE_THROWS_AS(prstk::write_cdl(out, c, {"not a comment"}), prstk::Error);

    prstk::Subckt off_grid = c;
    off_grid.devices[1].w_um = 0.4225;
    REQUIRE_THROWS_WITH(prstk::write_cdl(out, off_grid, {}), ContainsSubstring("MMNA0"));

    prstk::Subckt narrow = c;
    narrow.devices[1].w_um = 0.41;
    REQUIRE_THROWS_WITH(prstk::write_cdl(out, narrow, {}), ContainsSubstring("MMNA0"));

    prstk::Subckt bad_model = c;
    bad_model.devices[1].model = "sky130_fd_pr__nfet_01v8";
    REQUIRE_THROWS_AS(prstk::write_cdl(out, bad_model, {}), prstk::Error);

    REQUIRE(out.str().empty());  // nothing is written when a check fails
}

TEST_CASE("resting values of SLEEP_B and sb_mid asleep in each driver form", "[recipe][driver]") {
    // by hand, SLEEP = 1: MNDRV conducts and MPSW is off in every form, so SLEEP_B rests low.
    // MPON (gate VGND) conducts and joins sb_mid to SLEEP_B. MPSW2 is off, which leaves sb_mid
    // joined to neither rail.
    const std::string stack = std::string(PRSTK_ROOT) + "/tests/cases/stack/";
    const prstk::Recipe recipe = prstk::read_recipe(std::string(PRSTK_ROOT) + "/tests/cases/recipe/good.toml");
    struct Form {
        const char* name;
        bool has_mid;
        prstk::Rest mid;
    };
    for (const Form& form : {Form{"inverter", false, prstk::Rest::floating}, Form{"always_on", true, prstk::Rest::low},
                             Form{"two_switching", true, prstk::Rest::floating}}) {
        std::cout << "resting values: driver form " << form.name << "\n";
        INFO("driver form " << form.name);
        const prstk::Subckt c = prstk::read_cdl(stack + "prstk_aoi21_1_driver_" + form.name + ".cdl", "prstk_aoi21_1");
        const auto rest = prstk::resting_values(c, recipe);
        CHECK(rest.at("SLEEP_B") == prstk::Rest::low);
        CHECK(rest.at("Y") == prstk::Rest::high);
        CHECK(rest.count("sb_mid") == (form.has_mid ? 1u : 0u));
        if (form.has_mid) CHECK(rest.at("sb_mid") == form.mid);
    }
}
