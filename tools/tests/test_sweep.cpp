// Tests of prstk-char sweep
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <string>

#include "char/junction.hpp"
#include "char/spice.hpp"
#include "char/sweep.hpp"
#include "char/vector_rule.hpp"
#include "common/error.hpp"
#include "tests/support.hpp"

using namespace prstk;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

const std::string root = PRSTK_ROOT;

std::string case_path(const std::string& file) { return root + "/tests/cases/sweep/" + file; }

std::string text_of(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string runs(const std::string& test) { return std::string(PRSTK_TEST_RUNS) + "/sweep/" + test; }

std::vector<std::string> candidates(const std::vector<VectorCall>& calls) {
    std::vector<std::string> out;
    for (const VectorCall& c : calls)
        if (c.candidate()) out.push_back(c.bits);
    return out;
}

// the footer variant of prstk_aoi21_1 (its committed schematic) as the first pass takes it
SweepNetlist footer_netlist(const std::string& folder) {
    const Subckt cdl = read_cdl(root + "/cells/prstk_aoi21_1/prstk_aoi21_1.cdl", "prstk_aoi21_1");
    return write_schematic_netlist(cdl, folder + "/footer.spice", "prstk_aoi21_1, footer variant, for a test");
}

std::vector<SweepPoint> footer_points(bool awake) {
    std::vector<SweepPoint> points;
    for (const char* bits : {"000", "010", "100"}) {
        points.push_back({bits, Sleep::asleep});
        if (awake) points.push_back({bits, Sleep::awake});
    }
    return points;
}

// ngspice's output for a deck, every print a plausible figure
std::string fake_output(const SweepDeck& deck) {
    std::string out = "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000\n";
    for (const std::string& name : deck.deck.expected) {
        double v = -1e-13;
        if (name.find("_vy") != std::string::npos) v = deck.expected.at(name.substr(1, 3)).at("Y") * deck.corner.vdd;
        out += fmt::format("{} = {:.10e}\n", name, v);
    }
    return out;
}

std::vector<SweepFigure> run_one_deck(const SweepDeck& deck, const std::string& folder) {
    const std::vector<Run> r = run_decks({deck.deck}, {folder, 1}, std::cout);
    return read_sweep(deck, r[0].prints);
}

}  // namespace

TEST_CASE("vector rule: the lower sum wins in either order", "[sweep]") {
    const RankRow a{"010", 0.20, 7.0}, b{"000", 0.19, 7.5};
    CHECK(choose_vector({a, b}).index == 0);
    CHECK(choose_vector({b, a}).index == 1);
    const RuleChoice c = choose_vector({b, a});
    CHECK(c.ties.size() == 1);
    CHECK_THAT(c.why, ContainsSubstring("010 has the least sum"));
}

TEST_CASE("vector rule: a tie within 1% goes to the lower tt figure, then to the lower index", "[sweep]") {
    // sums 7.000 and 7.069, 0.99% apart: the second has the lower tt figure
    const RankRow least{"000", 0.30, 6.70}, near{"100", 0.20, 6.869};
    CHECK(choose_vector({least, near}).index == 1);
    CHECK(choose_vector({near, least}).index == 0);
    CHECK(choose_vector({least, near}).ties.size() == 2);
    CHECK_THAT(choose_vector({least, near}).why, ContainsSubstring("its tt figure is the lowest"));

    // equal tt figures: the lower binary index
    const RankRow low{"010", 0.20, 6.80}, high{"100", 0.20, 6.85};
    CHECK(choose_vector({high, low}).index == 1);
    CHECK(choose_vector({low, high}).index == 0);
    CHECK_THAT(choose_vector({high, low}).why, ContainsSubstring("binary index lower"));
}

TEST_CASE("vector rule: a sum just outside 1% is no tie", "[sweep]") {
    // sums 7.000 and 7.071, 1.01% apart: the least sum wins despite its higher tt figure
    const RankRow least{"000", 0.30, 6.70}, far{"100", 0.20, 6.871};
    CHECK(choose_vector({least, far}).index == 0);
    CHECK(choose_vector({far, least}).index == 1);
    CHECK(choose_vector({far, least}).ties.size() == 1);
}

TEST_CASE("vector rule: no rows, a vector given twice or a figure that is not positive fails", "[sweep]") {
    CHECK_THROWS_WITH(choose_vector({}), ContainsSubstring("no vectors"));
    CHECK_THROWS_WITH(choose_vector({{"000", 1, 1}, {"000", 2, 2}}), ContainsSubstring("000 given twice"));
    CHECK_THROWS_WITH(choose_vector({{"000", 0, 1}}), ContainsSubstring("vector 000 has the figures"));
    CHECK_THROWS(choose_vector({{"000", 1, NAN}}));
}

TEST_CASE("footer side: a single-stage cell takes only the vectors that rest its output at 1", "[sweep]") {
    const Recipe recipe = read_recipe(case_path("aoi21.toml"));
    const Subckt core = read_cdl(case_path("aoi21_core.cdl"), "prstk_aoi21_1");
    const std::vector<VectorCall> calls = vector_calls(recipe, &core);
    REQUIRE(calls.size() == 8);
    CHECK(candidates(calls) == std::vector<std::string>{"000", "010", "100"});
    CHECK(calls[0].variant == "Y=1");
    CHECK(calls[7].variant == "Y=0");
    CHECK_FALSE(calls[7].footer_side);

    // 111 leaks least of all, but only the footer vectors are ranked
    std::vector<RankRow> rows;
    for (const VectorCall& c : calls)
        if (c.candidate()) rows.push_back({c.bits, 0.2 + 0.01 * (c.bits[0] - '0'), 7.0 + (c.bits[1] - '0')});
    CHECK(rows[choose_vector(rows).index].bits == "000");
}

TEST_CASE("footer side: a multi-stage cell may take every vector", "[sweep]") {
    Recipe recipe = read_recipe(case_path("chain.toml"));
    recipe.chain.clear();
    const std::vector<VectorCall> calls = vector_calls(recipe, nullptr);
    CHECK(candidates(calls) == std::vector<std::string>{"00", "01", "10", "11"});
    CHECK(calls[2].variant == "GNT=1 BLKO=1");
}

TEST_CASE("vector rule: a two-output cell ranks all its vectors, the least sum in either order", "[sweep]") {
    Recipe recipe = read_recipe(case_path("chain.toml"));
    recipe.chain.clear();
    const std::vector<VectorCall> calls = vector_calls(recipe, nullptr);
    std::vector<RankRow> rows;
    for (const VectorCall& c : calls) {
        REQUIRE(c.candidate());
        rows.push_back({c.bits, 0.3, 8.0});
    }
    REQUIRE(rows.size() == 4);

    // 10 rests GNT and BLKO at 1, a footer on each stage; 01 rests GNT at 0 and BLKO at 1
    rows[2].ss_pw = 5.0;
    rows[1].ss_pw = 6.0;
    std::cout << "vector rule, two outputs: 10 at 5.3 pW and 01 at 6.3 pW, in both orders\n";
    CHECK(rows[choose_vector(rows).index].bits == "10");
    std::vector<RankRow> reversed(rows.rbegin(), rows.rend());
    CHECK(reversed[choose_vector(reversed).index].bits == "10");

    // swapped leakages move the choice
    rows[2].ss_pw = 6.0;
    rows[1].ss_pw = 5.0;
    CHECK(rows[choose_vector(rows).index].bits == "01");
    reversed.assign(rows.rbegin(), rows.rend());
    CHECK(reversed[choose_vector(reversed).index].bits == "01");
}

TEST_CASE("chain: a vector holds where the chained output rests at the chained input's value", "[sweep]") {
    const std::vector<VectorCall> calls = vector_calls(read_recipe(case_path("chain.toml")), nullptr);
    REQUIRE(calls.size() == 4);
    CHECK(calls[0].holds);       // 00: BLKO 0 into BLKI 0
    CHECK_FALSE(calls[2].holds);  // 10: BLKO 1 into BLKI 0
    CHECK(calls[3].holds);       // 11: BLKO 1 into BLKI 1
    CHECK(candidates(calls) == std::vector<std::string>{"00", "01", "11"});

    // 10 leaks least, but a chain cannot hold it
    std::vector<RankRow> rows;
    for (const VectorCall& c : calls)
        if (c.candidate()) rows.push_back({c.bits, 1.0, c.bits == "01" ? 2.0 : 3.0});
    CHECK(rows[choose_vector(rows).index].bits == "01");
}

TEST_CASE("placement: the leading variant and any within 15% of the least are placed", "[sweep]") {
    Recipe recipe = read_recipe(case_path("chain.toml"));
    recipe.chain.clear();
    const std::vector<VectorCall> calls = vector_calls(recipe, nullptr);
    // variants: 00 alone, 01 with 11, 10 alone; least sum 10 at 00
    const std::vector<RankRow> rows = {{"00", 1.0, 9.0}, {"01", 1.0, 10.49}, {"10", 1.0, 10.51}, {"11", 1.0, 11.0}};
    for (bool reversed : {false, true}) {
        std::vector<RankRow> given = rows;
        if (reversed) std::reverse(given.begin(), given.end());
        const std::vector<VariantPlacement> p = variants_to_place(calls, given);
        REQUIRE(p.size() == 2);
        CHECK(p[0].variant == "GNT=0 BLKO=0");
        CHECK(p[0].vector == "00");
        CHECK(p[0].leading);
        CHECK(p[1].variant == "GNT=0 BLKO=1");  // 11.49 pW, 14.9% over the least
        CHECK(p[1].vector == "01");
        CHECK_FALSE(p[1].leading);
    }
    CHECK_THROWS_WITH(variants_to_place(vector_calls(read_recipe(case_path("aoi21.toml")), nullptr), {{"111", 1, 1}}),
                      ContainsSubstring("vector 111 is not one the cell may take"));
}

TEST_CASE("chain: a cell no chain of which holds any vector fails", "[sweep]") {
    CHECK_THROWS_WITH(vector_calls(read_recipe(case_path("chain_never.toml")), nullptr),
                      ContainsSubstring("chain_inverter: no vector is footer-side and holdable"));
}

TEST_CASE("calls: a core that disagrees with the recipe's function fails", "[sweep]") {
    const Subckt core = read_cdl(case_path("aoi21_core.cdl"), "prstk_aoi21_1");
    CHECK_THROWS_WITH(vector_calls(read_recipe(case_path("disagree.toml")), &core),
                      ContainsSubstring("prstk_aoi21_1 at 001: the core rests Y at 0, the recipe's function at 1"));
}

TEST_CASE("expression: ! binds before &, & before ^, ^ before |; a garbled one fails", "[sweep]") {
    const std::map<std::string, int> in = {{"A", 1}, {"B", 0}, {"C", 1}};
    CHECK(evaluate_expression("!((A&B)|C)", in) == false);
    CHECK(evaluate_expression("!A&B | C", in) == true);
    CHECK(evaluate_expression("A^C&B", in) == true);
    CHECK(evaluate_expression("A^C|1", in) == true);
    CHECK(evaluate_expression("!B", in) == true);
    CHECK_THROWS_WITH(evaluate_expression("A&D", in), ContainsSubstring("no input named D"));
    CHECK_THROWS_WITH(evaluate_expression("(A|B", in), ContainsSubstring("no \")\""));
    CHECK_THROWS_WITH(evaluate_expression("A B", in), ContainsSubstring("\"B\" left over"));
    CHECK_THROWS(evaluate_expression("A&", in));
}

TEST_CASE("reader: a sweep fed a garbled print line or a missing vector fails", "[sweep]") {
    const Recipe recipe = read_recipe(case_path("aoi21.toml"));
    const Subckt core = read_cdl(case_path("aoi21_core.cdl"), "prstk_aoi21_1");
    const std::vector<VectorCall> calls = vector_calls(recipe, &core);
    const SweepNetlist netlist{"prstk_aoi21_1", "/nowhere/footer.spice",
                               {"A1", "A2", "B1", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    const SweepDeck deck = sweep_deck("reader", corner(kSweepTt), netlist, recipe, calls, footer_points(false));
    const std::string good = fake_output(deck);
    const std::vector<SweepFigure> figures = read_sweep(deck, parse_prints("reader", good, deck.deck.expected));
    REQUIRE(figures.size() == 3);
    CHECK(std::fabs(figures[0].pw - 0.36) < 1e-9);

    // a garbled line
    const std::string garbled = std::regex_replace(good, std::regex("v010s_ivpb = -1.0000000000e-13"), "v010s_ivpb = -1.0000000000e-");
    CHECK_THROWS_WITH(parse_prints("reader", garbled, deck.deck.expected),
                      ContainsSubstring("garbled print line \"v010s_ivpb = -1.0000000000e-\""));

    // a vector's lines missing
    const std::string missing = std::regex_replace(good, std::regex("v100s_[a-z]+ = [^\n]*\n"), "");
    CHECK_THROWS_WITH(parse_prints("reader", missing, deck.deck.expected),
                      ContainsSubstring("3 expected names not printed: v100s_ivpwr, v100s_ivpb, v100s_vy"));

    // a vector missing from the figures of one corner
    const std::vector<SweepFigure> two(figures.begin(), figures.begin() + 2);
    CHECK_THROWS_WITH(rank_rows({"000", "010", "100"}, Sleep::asleep, figures, two),
                      ContainsSubstring("vector 100 has no asleep figure at ss_100C_1v60"));
    CHECK(rank_rows({"000", "010", "100"}, Sleep::asleep, figures, figures).size() == 3);

    // an output away from its value
    const std::string floating = std::regex_replace(good, std::regex("v000s_vy = [^\n]*"), "v000s_vy = 0.9");
    CHECK_THROWS_WITH(read_sweep(deck, parse_prints("reader", floating, deck.deck.expected)),
                      ContainsSubstring("prstk_aoi21_1 at 000 asleep: Y rests at 0.9000 V, the vector calls for VDD"));
}

TEST_CASE("deck: a point given twice, a port the recipe lacks or an awake point without SLEEP fails", "[sweep]") {
    const Recipe recipe = read_recipe(case_path("aoi21.toml"));
    const std::vector<VectorCall> calls = vector_calls(recipe, nullptr);
    const Corner tt = corner(kSweepTt);
    const SweepNetlist cell{"prstk_aoi21_1", "/nowhere/a.spice", {"A1", "A2", "B1", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    CHECK_THROWS_WITH(sweep_deck("d", tt, cell, recipe, calls, {{"000", Sleep::asleep}, {"000", Sleep::asleep}}),
                      ContainsSubstring("point 000 asleep given twice"));
    SweepNetlist extra = cell;
    extra.ports.push_back("SLEEP_B");
    CHECK_THROWS_WITH(sweep_deck("d", tt, extra, recipe, calls, {{"000", Sleep::asleep}}),
                      ContainsSubstring("port SLEEP_B of prstk_aoi21_1 is not a pin"));
    const SweepNetlist kit{"nokit_a21oi", "/nowhere/k.spice", {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"}};
    CHECK_THROWS_WITH(sweep_deck("d", tt, kit, recipe, calls, {{"000", Sleep::awake}}),
                      ContainsSubstring("nokit_a21oi has no SLEEP port, so it takes no awake point"));
    CHECK_NOTHROW(sweep_deck("d", tt, kit, recipe, calls, {{"000", Sleep::none}}));
}

TEST_CASE("confirmation: 15% between placed and extracted, and 15% among the built variant's vectors", "[sweep]") {
    const std::vector<RankRow> rows = {{"000", 0.2, 7.0}, {"010", 0.2, 7.6}};
    CHECK_NOTHROW(confirm_extracted("000", 7.0 / 1.149, rows));
    CHECK_NOTHROW(confirm_extracted("000", 7.0 / 0.851, rows));
    CHECK_THROWS_WITH(confirm_extracted("000", 7.0 / 1.151, rows), ContainsSubstring("more than 15% apart"));
    CHECK_THROWS_WITH(confirm_extracted("000", 7.0 / 0.849, rows), ContainsSubstring("more than 15% apart"));
    CHECK_THROWS_WITH(confirm_extracted("100", 7.0, rows), ContainsSubstring("no figure at the chosen vector 100"));

    // the chosen vector sums 7.2 pW; 010 sums 14.9% and then 15.1% lower
    CHECK_NOTHROW(confirm_extracted("000", 7.0, {{"000", 0.2, 7.0}, {"010", 0.2, 7.2 * 0.851 - 0.2}}));
    CHECK_THROWS_WITH(confirm_extracted("000", 7.0, {{"000", 0.2, 7.0}, {"010", 0.2, 7.2 * 0.849 - 0.2}}),
                      ContainsSubstring("010 sums") && ContainsSubstring("by 15.1%, more than 15%"));
}

TEST_CASE("recipe: the [standby] vector is written and every other byte kept", "[sweep]") {
    const std::string before = text_of(case_path("rewrite.toml"));
    const std::string after = replace_recipe_vector(before, "010", "rewrite.toml");
    CHECK(after == std::regex_replace(before, std::regex("\"000\""), "\"010\""));
    CHECK_THAT(after, ContainsSubstring("  vector  =  \"010\"   # the footer vector of least leakage\n"));
    CHECK_THAT(after, ContainsSubstring("# vector = \"111\" in this comment is not the line."));
    CHECK(replace_recipe_vector(after, "000", "rewrite.toml") == before);

    CHECK_THROWS_WITH(replace_recipe_vector(before, "01", "rewrite.toml"), ContainsSubstring("has 2 bits for 3 inputs"));
    CHECK_THROWS_WITH(replace_recipe_vector(text_of(case_path("inline_standby.toml")), "010", "inline_standby.toml"),
                      ContainsSubstring("0 lines of the form vector = \"...\" in [standby], not one"));
}

TEST_CASE("variant: the placed netlist must hold the schematic's devices", "[sweep]") {
    const std::string folder = runs("variant");
    fs::create_directories(folder);
    const Subckt footer = read_cdl(root + "/cells/prstk_aoi21_1/prstk_aoi21_1.cdl", "prstk_aoi21_1");
    const Subckt header = read_cdl(case_path("prstk_aoi21_1_header.cdl"), "prstk_aoi21_1");
    const SweepNetlist written = footer_netlist(folder);
    CHECK_NOTHROW(require_same_devices(footer, "footer.cdl", written.path, "prstk_aoi21_1"));
    CHECK_THROWS_WITH(require_same_devices(header, "header.cdl", written.path, "prstk_aoi21_1"),
                      ContainsSubstring("not the variant of header.cdl") &&
                          ContainsSubstring("nfet_01v8 gated by sleep_b: 0 um in the schematic, 1.3 um here"));
}

// gmin 1e-12 S adds 1.8 pA across a reverse-biased junction at 1.8 V; at gmin 1e-15 every figure
// must lie within 1% of its value at gmin 1e-16.
// A listed miss: at tt_025C_1v80 the figures move by 1.7% to 4.8% (signoff/pending, prstk-plan:test:gmin_1pct).
TEST_CASE("ngspice: every figure of the footer variant moves under 1% from gmin 1e-15 to 1e-16", "[sweep][ngspice][miss]") {
    const std::string folder = runs("gmin");
    fs::create_directories(folder);
    const Recipe recipe = read_recipe(case_path("aoi21.toml"));
    const std::vector<VectorCall> calls = vector_calls(recipe, nullptr);
    const SweepNetlist netlist = footer_netlist(folder);
    std::vector<SweepDeck> decks;
    for (const std::string& name : {kSweepTt, kSweepSs}) {
        SweepDeck d15 = sweep_deck("gmin15_" + name, corner(name), netlist, recipe, calls, footer_points(true));
        SweepDeck d16 = d15;
        d16.deck.name = "gmin16_" + name;
        const std::string line = ".option gmin=1e-15\n";
        REQUIRE(d16.deck.text.find(line) != std::string::npos);
        d16.deck.text.replace(d16.deck.text.find(line), line.size(), ".option gmin=1e-16\n");
        decks.push_back(d15);
        decks.push_back(d16);
    }
    std::vector<Deck> plain;
    for (const SweepDeck& d : decks) plain.push_back(d.deck);
    std::cout << "ngspice: the footer variant at gmin 1e-15 and 1e-16, both corners\n";
    const std::vector<Run> r = run_decks(plain, {folder + "/runs", 2}, std::cout);
    for (std::size_t i = 0; i < decks.size(); i += 2) {
        const std::vector<SweepFigure> a = read_sweep(decks[i], r[i].prints);
        const std::vector<SweepFigure> b = read_sweep(decks[i + 1], r[i + 1].prints);
        REQUIRE(a.size() == 6);
        for (std::size_t k = 0; k < a.size(); ++k) {
            const double change = b[k].pw / a[k].pw - 1;
            std::cout << fmt::format("{} {} {}: {:.5g} pW at 1e-15, {:.5g} pW at 1e-16 ({:+.3f}%)\n",
                                     decks[i].corner.name, a[k].bits, sleep_name(a[k].sleep), a[k].pw, b[k].pw,
                                     change * 100);
            CHECK(std::fabs(change) < 0.01);
        }
    }
}

// The sweep's figure comes from the VPWR and VPB sources of one instance among several; the
// direct deck holds that vector alone and takes the current that VGND and VNB sink instead.
TEST_CASE("ngspice: the sweep's least against a direct .op at that vector", "[sweep][ngspice]") {
    const std::string folder = runs("direct");
    fs::create_directories(folder);
    const Recipe recipe = read_recipe(case_path("aoi21.toml"));
    const std::vector<VectorCall> calls = vector_calls(recipe, nullptr);
    const SweepNetlist netlist = footer_netlist(folder);
    const SweepDeck tt = sweep_deck("sweep_tt", corner(kSweepTt), netlist, recipe, calls, footer_points(true));
    const SweepDeck ss = sweep_deck("sweep_ss", corner(kSweepSs), netlist, recipe, calls, footer_points(true));
    std::cout << "ngspice: the footer variant swept at both corners\n";
    const std::vector<Run> swept = run_decks({tt.deck, ss.deck}, {folder + "/sweep", 2}, std::cout);
    const std::vector<SweepFigure> ftt = read_sweep(tt, swept[0].prints), fss = read_sweep(ss, swept[1].prints);
    const std::vector<RankRow> rows = rank_rows({"000", "010", "100"}, Sleep::asleep, ftt, fss);
    const RankRow least = rows[choose_vector(rows).index];
    std::cout << "the sweep's least: " << least.bits << "\n";

    std::vector<Deck> direct;
    for (const Corner& c : {corner(kSweepTt), corner(kSweepSs)}) {
        Deck d;
        d.name = "direct_" + c.name;
        d.temp = c.temp;
        const auto level = [&](char bit) { return bit == '1' ? c.vdd : 0.0; };
        d.text = fmt::format(
            "* direct .op of prstk_aoi21_1 at A1 A2 B1 = {}, asleep\n.lib {} {}\n.option gmin=1e-15\n.temp {}\n"
            ".include {}\n"
            "va1 a1 0 {}\nva2 a2 0 {}\nvb1 b1 0 {}\nvsleep sleep 0 {}\n"
            "vvgnd vgnd 0 0\nvvnb vnb 0 0\nvvpb vpb 0 {}\nvvpwr vpwr 0 {}\n"
            "x1 a1 a2 b1 sleep vgnd vnb vpb vpwr y prstk_aoi21_1\n"
            ".control\nop\nlet sunk = i(vvgnd) + i(vvnb)\nprint sunk\n.endc\n.end\n",
            least.bits, models_path(), c.process, c.temp, netlist.path, level(least.bits[0]), level(least.bits[1]),
            level(least.bits[2]), c.vdd, c.vdd, c.vdd);
        d.expected = {"sunk"};
        direct.push_back(d);
    }
    const std::vector<Run> r = run_decks(direct, {folder + "/direct", 2}, std::cout);
    const double direct_tt = corner(kSweepTt).vdd * r[0].prints.at("sunk") * 1e12;
    const double direct_ss = corner(kSweepSs).vdd * r[1].prints.at("sunk") * 1e12;
    std::cout << fmt::format("{}: sweep tt {:.5g} pW, direct {:.5g} pW; sweep ss {:.5g} pW, direct {:.5g} pW\n",
                             least.bits, least.tt_pw, direct_tt, least.ss_pw, direct_ss);
    CHECK(std::fabs(direct_tt / least.tt_pw - 1) < 0.01);
    CHECK(std::fabs(direct_ss / least.ss_pw - 1) < 0.01);
}

// The kit's Liberty comes from another model release than the kit's ngspice models. In this
// test's first run the sweep's figure on the kit cell's extracted netlist at 000 was 0.665 of
// the Liberty's; the band [0.47, 0.94] is that ratio within a factor of 1.41 either way, which
// a figure off by a factor of 2 leaves.
TEST_CASE("ngspice: sky130_fd_sc_hd__a21oi_1 at 000 by the sweep against its Liberty at tt", "[sweep][ngspice]") {
    const std::string folder = runs("liberty");
    fs::remove_all(folder);
    fs::create_directories(folder);
    const std::string kit = "sky130_fd_sc_hd__a21oi_1";
    std::cout << "signoff extract " << kit << "\n";
    const std::string extract = fmt::format("cd {} && signoff extract signoff/prstk.toml {} --to {}/extracted --out {}/signoff > {}/extract.log 2>&1",
                                            root, kit, folder, folder, folder);
    REQUIRE(std::system(extract.c_str()) == 0);

    const char* pdk = std::getenv("PDK_ROOT");
    REQUIRE(pdk);
    const std::string lib = text_of(std::string(pdk) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    REQUIRE(lib.find("leakage_power_unit : \"1nW\";") != std::string::npos);
    const std::size_t cell = lib.find("cell (\"" + kit + "\")");
    REQUIRE(cell != std::string::npos);
    const std::size_t when = lib.find("when : \"!A1&!A2&!B1\";", cell);
    const std::size_t value = lib.rfind("value : ", when);
    REQUIRE(when != std::string::npos);
    REQUIRE(value > cell);
    const double liberty_pw = std::stod(lib.substr(value + 8)) * 1e3;
    CHECK(std::fabs(liberty_pw - 0.3427) < 1e-9);

    const Recipe recipe = read_recipe(case_path("aoi21.toml"));
    const std::vector<VectorCall> calls = vector_calls(recipe, nullptr);
    const SweepNetlist netlist = read_geometry_netlist(folder + "/extracted/" + kit + ".spice", kit);
    const SweepDeck deck = sweep_deck("kit_tt", corner(kSweepTt), netlist, recipe, calls, {{"000", Sleep::none}});
    const std::vector<SweepFigure> f = run_one_deck(deck, folder + "/runs");
    const double ratio = f[0].pw / liberty_pw;
    std::cout << fmt::format("{} at 000, tt: sweep {:.4g} pW, Liberty {:.4g} pW, ratio {:.3f}\n", kit, f[0].pw,
                             liberty_pw, ratio);
    CHECK(ratio > 0.47);
    CHECK(ratio < 0.94);
}

TEST_CASE("sweep: a recipe that holds another vector than the chosen one fails the check", "[sweep]") {
    CHECK_NOTHROW(require_recipe_vector("recipe.toml", "000", "000"));
    CHECK_THROWS_AS(require_recipe_vector("recipe.toml", "000", "010"), Error);
    CHECK_THROWS_AS(require_recipe_vector("recipe.toml", "010", "000"), Error);
}

TEST_CASE("kit recipe: the kit cell's own output and function on the cell's inputs in the cell's order", "[sweep]") {
    Recipe cell;
    cell.cell = "prstk_maj3b_1";
    cell.inputs = {"A", "B", "C"};
    cell.outputs = {"Y"};
    cell.function = {{"Y", "!((A&B)|(A&C)|(B&C))"}};
    cell.vector = {{"A", 0}, {"B", 0}, {"C", 0}};
    const Recipe kit = kit_recipe(cell, "sky130_fd_sc_hd__maj3_1", {"C", "B", "A"}, {{"X", "(A&B) | (A&C) | (B&C)"}});
    CHECK(kit.cell == "sky130_fd_sc_hd__maj3_1");
    CHECK(kit.inputs == cell.inputs);
    CHECK(kit.outputs == std::vector<std::string>{"X"});
    CHECK(kit.function.at("X") == "(A&B) | (A&C) | (B&C)");
    const std::vector<VectorCall> calls = vector_calls(kit, nullptr);
    REQUIRE(calls.size() == 8);
    CHECK(calls[0].outputs.at("X") == 0);
    CHECK(calls[3].outputs.at("X") == 1);
    CHECK_THROWS_WITH(kit_recipe(cell, "sky130_fd_sc_hd__a21oi_1", {"A1", "A2", "B1"}, {{"Y", "(!A1&!B1) | (!A2&!B1)"}}),
                      ContainsSubstring("sets the same vector on both"));
    CHECK_THROWS_WITH(kit_recipe(cell, "nokit_cell", {"A", "B"}, {{"X", "A&B"}}), ContainsSubstring("sets the same vector on both"));
    CHECK_THROWS_WITH(kit_recipe(cell, "nokit_cell", {"A", "B", "C"}, {}), ContainsSubstring("no output"));
}

TEST_CASE("kit recipe: a kit cell of two outputs rests each at its own function", "[sweep]") {
    Recipe cell;
    cell.cell = "prstk_ha_1";
    cell.inputs = {"A", "B"};
    cell.outputs = {"COUT", "SUM"};
    cell.function = {{"COUT", "A&B"}, {"SUM", "A^B"}};
    cell.vector = {{"A", 0}, {"B", 0}};
    const Recipe kit = kit_recipe(cell, "sky130_fd_sc_hd__ha_1", {"A", "B"}, {{"COUT", "(A&B)"}, {"SUM", "(A&!B) | (!A&B)"}});
    CHECK(kit.outputs == std::vector<std::string>{"COUT", "SUM"});
    CHECK(kit.stages == kit.outputs);
    const std::vector<VectorCall> calls = vector_calls(kit, nullptr);
    REQUIRE(calls.size() == 4);
    CHECK(calls[0].outputs.at("COUT") == 0);
    CHECK(calls[0].outputs.at("SUM") == 0);
    CHECK(calls[1].outputs.at("SUM") == 1);
    CHECK(calls[2].outputs.at("SUM") == 1);
    CHECK(calls[3].outputs.at("COUT") == 1);
    CHECK(calls[3].outputs.at("SUM") == 0);
    CHECK_THROWS_WITH(kit_recipe(cell, "nokit_cell", {"A", "B"}, {{"X", "A&B"}, {"X", "A|B"}}),
                      ContainsSubstring("output X given twice"));
}
