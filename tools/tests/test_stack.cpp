// Tests of prstk-stack and of the recipe fields it reads.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <tuple>

#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"
#include "stack/stack.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string root = PRSTK_ROOT;
const std::string cases = root + "/tests/cases/stack/";
const std::string aoi21_core = root + "/cells/prstk_aoi21_1/core.cdl";

Recipe recipe(const std::string& file) { return read_recipe(cases + file); }

Subckt stacked(const std::string& core, const std::string& cell, const Recipe& r) {
    return insert_sleep(read_cdl(core, cell), r).cell;
}

// Compares two schematics device for device: name, model, W, L and the four terminals, in
// name order, and the ports in their order.
void require_same_devices(const Subckt& got, const std::string& expected_file) {
    std::cout << "stack: comparing with " << expected_file << "\n";
    Subckt want = read_cdl(cases + expected_file, got.name);
    CHECK(got.ports == want.ports);
    auto key = [](const Device& d) { return std::tie(d.name, d.model, d.w_um, d.l_um, d.d, d.g, d.s, d.b); };
    auto by_name = [](const Device& a, const Device& b) { return a.name < b.name; };
    std::vector<Device> a = got.devices, b = want.devices;
    std::sort(a.begin(), a.end(), by_name);
    std::sort(b.begin(), b.end(), by_name);
    REQUIRE(a.size() == b.size());
    for (std::size_t i = 0; i < a.size(); ++i) {
        INFO("generated M" << a[i].name << " " << a[i].d << " " << a[i].g << " " << a[i].s << " " << a[i].b << " "
                           << a[i].model << " w=" << a[i].w_um << ", expected M" << b[i].name << " " << b[i].d << " "
                           << b[i].g << " " << b[i].s << " " << b[i].b << " " << b[i].model << " w=" << b[i].w_um);
        CHECK(key(a[i]) == key(b[i]));
    }
}

Device device(const Subckt& c, const std::string& name) {
    auto it = std::find_if(c.devices.begin(), c.devices.end(), [&](const Device& d) { return d.name == name; });
    REQUIRE(it != c.devices.end());
    return *it;
}

void require_refused(const std::string& core, const std::string& cell, const Recipe& r, const std::string& text) {
    std::cout << "stack: " << cell << " from " << core << " must be refused for \"" << text << "\"\n";
    REQUIRE_THROWS_WITH(stacked(cases + core, cell, r), ContainsSubstring(text));
}

}  // namespace

TEST_CASE("stack: the AOI21 core gives each of its four schematics", "[stack]") {
    for (const std::string variant : {"rail", "rail_split", "output", "output_split"})
        require_same_devices(stacked(aoi21_core, "prstk_aoi21_1", recipe("aoi21_" + variant + ".toml")),
                             "prstk_aoi21_1_" + variant + ".cdl");
}

TEST_CASE("stack: the cell's own recipe gives the schematic of the split footer at the rail", "[stack]") {
    Recipe r = read_recipe(root + "/cells/prstk_aoi21_1/recipe.toml");
    require_same_devices(stacked(aoi21_core, "prstk_aoi21_1", r), "prstk_aoi21_1_rail_split.cdl");
}

TEST_CASE("stack: the AOI21 core's stage and its resting values", "[stack]") {
    Subckt core = read_cdl(aoi21_core, "prstk_aoi21_1");
    auto stages = find_stages(core, recipe("aoi21_rail.toml"));
    REQUIRE(stages.size() == 1);
    CHECK(stages[0].output == "Y");
    CHECK(stages[0].nfets.size() == 3);
    CHECK(stages[0].pfets.size() == 3);
    // by hand: B1 = 1 pulls Y to 0, and so do A1 = A2 = 1; any other vector leaves Y at 1
    for (const std::string bits : {"000", "001", "010", "011", "100", "101", "110", "111"}) {
        bool low = bits[2] == '1' || (bits[0] == '1' && bits[1] == '1');
        INFO("vector " << bits);
        CHECK(find_stages(core, with_vector(recipe("aoi21_rail.toml"), bits))[0].rest == (low ? Rest::low : Rest::high));
    }
}

TEST_CASE("stack: at a vector resting Y at 0 the AOI21 core gets a pfet header and no SLEEP_B driver", "[stack]") {
    // B1 = 1: the pull-up, B1's pfet in series with A1 || A2, gets MPS between it and VPWR
    Subckt c = stacked(aoi21_core, "prstk_aoi21_1", with_vector(recipe("aoi21_rail.toml"), "001"));
    CHECK(c.devices.size() == 7);
    Device mps = device(c, "PS");
    CHECK(mps.model == "pfet_01v8_hvt");
    CHECK(std::tie(mps.d, mps.g, mps.s, mps.b) == std::make_tuple("sleep_p", "SLEEP", "VPWR", "VPB"));
    CHECK(device(c, "PB1").s == "sleep_p");
    CHECK(device(c, "NB1").s == "VGND");
    for (const Device& d : c.devices) CHECK(d.g != "SLEEP_B");
}

TEST_CASE("stack: a two-stage core gets a footer on one stage and a header on the other", "[stack]") {
    const std::string core = cases + "inv_nand2.cdl";
    SECTION("at 11 the inverter rests at 0 and the NAND2 at 1") {
        require_same_devices(stacked(core, "inv_nand2", recipe("inv_nand2.toml")), "inv_nand2_11.cdl");
    }
    SECTION("at 01 the inverter rests at 1 and the NAND2 at 0") {
        require_same_devices(stacked(core, "inv_nand2", with_vector(recipe("inv_nand2.toml"), "01")), "inv_nand2_01.cdl");
    }
    SECTION("at 01, at the output end and split, the NAND2's parallel pull-up gets a header a branch") {
        require_same_devices(stacked(core, "inv_nand2", recipe("inv_nand2_output_split.toml")),
                             "inv_nand2_01_output_split.cdl");
    }
}

TEST_CASE("stack: pfet_w sizes the header and w the footer", "[stack]") {
    const std::string core = cases + "inv_nand2.cdl";
    const Recipe r = recipe("inv_nand2_pfet_w.toml");
    SECTION("at 11 the NAND2's footer takes w and the inverter's header pfet_w") {
        const Subckt c = stacked(core, "inv_nand2", r);
        CHECK(device(c, "NS_Y").w_um == 0.65);
        CHECK(device(c, "PS_an").w_um == 1.0);
    }
    SECTION("at 01 the inverter's footer takes w and the NAND2's header pfet_w") {
        const Subckt c = stacked(core, "inv_nand2", with_vector(r, "01"));
        CHECK(device(c, "NS_an").w_um == 0.65);
        CHECK(device(c, "PS_Y").w_um == 1.0);
    }
    SECTION("without pfet_w the header takes w") {
        CHECK(device(stacked(core, "inv_nand2", recipe("inv_nand2.toml")), "PS_an").w_um == 0.65);
    }
}

TEST_CASE("stack: the result's ports are the inputs, SLEEP, the supplies and the outputs", "[stack]") {
    Subckt c = stacked(cases + "inv_nand2.cdl", "inv_nand2", recipe("inv_nand2.toml"));
    CHECK(c.ports == std::vector<std::string>{"A", "B", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"});
}

TEST_CASE("stack: the NAND2 base of the refused cores is taken", "[stack]") {
    // at 11 Y rests at 0: one header, no SLEEP_B driver; at 00 at 1: one footer and the driver
    CHECK(stacked(cases + "nand2.cdl", "nand2", recipe("nand2.toml")).devices.size() == 5);
    CHECK(stacked(cases + "nand2.cdl", "nand2", with_vector(recipe("nand2.toml"), "00")).devices.size() == 8);
}

TEST_CASE("stack: a floating gate is refused", "[stack][refused]") {
    require_refused("floating_gate.cdl", "nand2", recipe("nand2.toml"), "the gate net x of MNB");
    require_refused("floating_gate.cdl", "nand2", recipe("nand2.toml"), "floating gate");
}

TEST_CASE("stack: a stage with no path to a rail is refused", "[stack][refused]") {
    require_refused("no_rail.cdl", "nand2", recipe("nand2.toml"), "stage Y has no path from Y to VGND through nfets");
}

TEST_CASE("stack: a stage whose output cannot be found is refused", "[stack][refused]") {
    require_refused("two_outputs.cdl", "nand2", recipe("nand2.toml"), "several nets that drive a gate or an output (Y, n1)");
}

TEST_CASE("stack: a [stages] list that disagrees with the core is refused, either way", "[stack][refused]") {
    require_refused("nand2.cdl", "nand2", recipe("nand2_extra_stage.toml"), "names n1, which no stage");
    require_refused("inv_nand2.cdl", "inv_nand2", recipe("inv_nand2_one_stage.toml"), "a stage driving an, which [stages]");
    require_refused("nand2.cdl", "nand2", recipe("nand2_no_stages.toml"), "no [stages] outputs");
}

TEST_CASE("stack: split on a stack whose branches share the rail device is refused", "[stack][refused]") {
    require_refused("shared_rail.cdl", "shared_rail", recipe("shared_rail.toml"), "MNC of stage Y");
    // one footer a stage is the same stack's remedy
    Subckt c = stacked(cases + "shared_rail.cdl", "shared_rail", recipe("shared_rail_unsplit.toml"));
    CHECK(device(c, "NC").s == "sleep_n");
}

TEST_CASE("stack: split on the AOI21 pull-up, whose branches share B1's pfet, is refused", "[stack][refused]") {
    REQUIRE_THROWS_WITH(stacked(aoi21_core, "prstk_aoi21_1", with_vector(recipe("aoi21_rail_split.toml"), "001")),
                        ContainsSubstring("MPB1 of stage Y in prstk_aoi21_1 lies on more than one branch from Y to VPWR"));
}

TEST_CASE("stack: branches whose gate nets share no letter are lettered in the core's order", "[stack]") {
    Subckt c = stacked(cases + "aoi22.cdl", "aoi22", recipe("aoi22_split.toml"));
    CHECK(device(c, "NSA").d == "sleep_na");
    CHECK(device(c, "NSA").s == "VGND");
    CHECK(device(c, "NSB").d == "sleep_nb");
    CHECK(device(c, "NSB").s == "VGND");
    CHECK(device(c, "NB").s == "sleep_na");
    CHECK(device(c, "ND").s == "sleep_nb");
}

TEST_CASE("stack: an input of the recipe missing from the core is refused", "[stack][refused]") {
    REQUIRE_THROWS_WITH(stacked(aoi21_core, "prstk_aoi21_1", recipe("prstk_aoi21_1_input_missing.toml")),
                        ContainsSubstring("input C of the recipe is not a port of the core"));
}

TEST_CASE("stack: a core already holding a name that prstk-stack adds is refused", "[stack][refused]") {
    require_refused("taken_name.cdl", "nand2", with_vector(recipe("nand2.toml"), "00"), "already has a net sleep_n");
}

TEST_CASE("stack: a vector of the wrong length or not binary is refused", "[stack][refused]") {
    Recipe r = recipe("aoi21_rail.toml");
    CHECK_THROWS_WITH(with_vector(r, "00"), ContainsSubstring("2 bits for the 3 inputs"));
    CHECK_THROWS_WITH(with_vector(r, "0000"), ContainsSubstring("4 bits for the 3 inputs"));
    CHECK_THROWS_WITH(with_vector(r, "0x0"), ContainsSubstring("not binary"));
    CHECK(vector_bits(with_vector(r, "101")) == "101");
}

TEST_CASE("recipe: every table is read", "[recipe]") {
    Recipe r = read_recipe(root + "/tests/cases/recipe/full.toml");
    CHECK(r.function.at("GNT") == "REQ&!BLKI");
    CHECK(r.stages == std::vector<std::string>{"GNT", "BLKO", "gnt_b", "blko_b"});
    CHECK(r.sleep.place == "output");
    CHECK(r.sleep.split);
    CHECK(r.sleep.w_um == 0.5);
    CHECK(r.sleep.driver_w_um == 0.45);
    CHECK(r.chain.at("BLKO") == "BLKI");
    CHECK(r.min_sites == 6);
    CHECK(r.seed == 5u);
}

TEST_CASE("recipe: a [layout] seed of 2147483647 is taken, and -1 and 2147483648 refused", "[recipe][limit]") {
    const std::string dir = root + "/tests/cases/recipe/";
    CHECK(read_recipe(dir + "layout_seed_largest.toml").seed == 2147483647u);
    CHECK_FALSE(read_recipe(dir + "good.toml").seed.has_value());
    CHECK_THROWS_WITH(read_recipe(dir + "layout_seed_negative.toml"), ContainsSubstring("layout.seed is not a seed"));
    CHECK_THROWS_WITH(read_recipe(dir + "layout_seed_past.toml"), ContainsSubstring("layout.seed is not a seed"));
}

TEST_CASE("recipe: a sleep W of 0.42 um is taken and 0.41 um refused", "[recipe][limit]") {
    Recipe r = read_recipe(root + "/tests/cases/recipe/sleep_w_0p42.toml");
    CHECK(r.sleep.w_um == 0.42);
    CHECK(r.sleep.driver_w_um == 0.42);
    CHECK_THROWS_WITH(read_recipe(root + "/tests/cases/recipe/sleep_w_0p41.toml"), ContainsSubstring("sleep.w"));
    CHECK_THROWS_WITH(read_recipe(root + "/tests/cases/recipe/driver_w_0p41.toml"), ContainsSubstring("sleep.driver_w"));
    CHECK_THROWS_WITH(read_recipe(root + "/tests/cases/recipe/pfet_w_0p41.toml"), ContainsSubstring("sleep.pfet_w"));
}

TEST_CASE("recipe: a wrong sleep place, a chain to a missing pin and an unknown [sleep] key are refused", "[recipe]") {
    const std::string dir = root + "/tests/cases/recipe/";
    CHECK_THROWS_WITH(read_recipe(dir + "sleep_place_middle.toml"), ContainsSubstring("not rail or output"));
    CHECK_THROWS_WITH(read_recipe(dir + "chain_no_pin.toml"), ContainsSubstring("chain Y"));
    CHECK_THROWS_WITH(read_recipe(dir + "sleep_unknown_key.toml"), ContainsSubstring("unknown key sleep.length"));
}

TEST_CASE("stack: each SLEEP_B driver form gives its devices, nets and summary", "[stack][driver]") {
    // by hand: the devices and nets each form adds to the split-footer AOI21
    struct Form {
        std::string name, recipe, expected, summary;
        std::set<std::string> nets;
    };
    const std::vector<Form> forms = {
        {"inverter", "aoi21_driver_inverter.toml", "prstk_aoi21_1_driver_inverter.cdl",
         "SLEEP_B driver MPSW MNDRV, W 0.42 um", {"SLEEP", "SLEEP_B", "sleep_na", "sleep_nb"}},
        {"always_on", "aoi21_driver_always_on.toml", "prstk_aoi21_1_driver_always_on.cdl",
         "SLEEP_B driver MPSW MPON MNDRV, pfet W 0.84 um, nfet W 0.42 um", {"SLEEP", "SLEEP_B", "sb_mid", "sleep_na", "sleep_nb"}},
        {"two_switching", "aoi21_driver_two_switching.toml", "prstk_aoi21_1_driver_two_switching.cdl",
         "SLEEP_B driver MPSW MPSW2 MNDRV, W 0.42 um", {"SLEEP", "SLEEP_B", "sb_mid", "sleep_na", "sleep_nb"}},
    };
    const Subckt core = read_cdl(aoi21_core, "prstk_aoi21_1");
    std::set<std::string> core_nets;
    for (const Device& d : core.devices)
        for (const std::string* n : {&d.d, &d.g, &d.s, &d.b}) core_nets.insert(*n);
    for (const Form& form : forms) {
        std::cout << "stack: driver form " << form.name << "\n";
        const Recipe r = recipe(form.recipe);
        CHECK(r.sleep.driver == form.name);
        const Stacked s = insert_sleep(core, r);
        require_same_devices(s.cell, form.expected);
        std::set<std::string> added;
        for (const Device& d : s.cell.devices)
            for (const std::string* n : {&d.d, &d.g, &d.s, &d.b})
                if (!core_nets.count(*n)) added.insert(*n);
        CHECK(added == form.nets);
        CHECK(s.summary.back() == form.summary);
    }
}

TEST_CASE("stack: the default driver gives the committed prstk_aoi21_1.cdl byte for byte", "[stack][driver]") {
    // the paths as the Makefile gives them, which the header names
    const std::string core_path = "cells/prstk_aoi21_1/core.cdl", recipe_path = "cells/prstk_aoi21_1/recipe.toml";
    const Recipe r = read_recipe(root + "/" + recipe_path);
    CHECK(r.sleep.driver == "always_on");
    CHECK_FALSE(r.sleep.driver_pfet_w_um);
    std::ifstream in(root + "/cells/prstk_aoi21_1/prstk_aoi21_1.cdl", std::ios::binary);
    REQUIRE(in);
    std::ostringstream committed;
    committed << in.rdbuf();
    std::cout << "stack: prstk_aoi21_1 with the default driver against cells/prstk_aoi21_1/prstk_aoi21_1.cdl\n";
    const Stacked s = insert_sleep(read_cdl(aoi21_core, "prstk_aoi21_1"), r);
    CHECK(stacked_cdl(s, r, core_path, recipe_path, false, false) == committed.str());

    // naming the form and a pfet W equal to driver_w changes nothing
    Recipe named = r;
    named.sleep.driver = "always_on";
    named.sleep.driver_pfet_w_um = 0.42;
    CHECK(stacked_cdl(insert_sleep(read_cdl(aoi21_core, "prstk_aoi21_1"), named), named, core_path, recipe_path, false,
                      false) == committed.str());
}

TEST_CASE("stack: a driver form that prstk-stack does not draw is refused", "[stack][driver][refused]") {
    Recipe r = recipe("aoi21_driver_inverter.toml");
    r.sleep.driver = "three_switching";
    CHECK_THROWS_WITH(stacked(aoi21_core, "prstk_aoi21_1", r), ContainsSubstring("sleep.driver \"three_switching\""));
}

TEST_CASE("stack: driver_pfet_w without an nfet sleep device is refused", "[stack][driver][refused]") {
    // at 001 Y rests at 0: a pfet header and no SLEEP_B driver for driver_pfet_w to size
    const Recipe r = with_vector(recipe("aoi21_driver_always_on.toml"), "001");
    Recipe unsplit = r;
    unsplit.sleep.split = false;
    CHECK_THROWS_WITH(stacked(aoi21_core, "prstk_aoi21_1", unsplit), ContainsSubstring("sleep.driver_pfet_w is given"));
    unsplit.sleep.driver_pfet_w_um.reset();
    CHECK(stacked(aoi21_core, "prstk_aoi21_1", unsplit).devices.size() == 7);
}

TEST_CASE("recipe: an unknown driver form and a driver pfet W of 0.41 um are refused, 0.42 um taken", "[recipe][limit]") {
    const std::string dir = root + "/tests/cases/recipe/";
    CHECK_THROWS_WITH(read_recipe(dir + "driver_unknown.toml"), ContainsSubstring("sleep.driver is \"three_switching\""));
    CHECK_THROWS_WITH(read_recipe(dir + "driver_not_a_name.toml"), ContainsSubstring("sleep.driver is not a name"));
    CHECK_THROWS_WITH(read_recipe(dir + "driver_pfet_w_0p41.toml"), ContainsSubstring("sleep.driver_pfet_w"));
    const Recipe r = read_recipe(dir + "driver_pfet_w_0p42.toml");
    CHECK(r.sleep.driver == "inverter");
    CHECK(r.sleep.driver_w_um == 0.5);
    REQUIRE(r.sleep.driver_pfet_w_um);
    CHECK(*r.sleep.driver_pfet_w_um == 0.42);
    CHECK(r.sleep.driver_pfet_w() == 0.42);

    // without driver_pfet_w the pfets take driver_w
    const Recipe plain = read_recipe(dir + "full.toml");
    CHECK(plain.sleep.driver == "always_on");
    CHECK_FALSE(plain.sleep.driver_pfet_w_um);
    CHECK(plain.sleep.driver_pfet_w() == 0.45);
}
