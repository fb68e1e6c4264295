// prstk-char loaded: one output's arcs with another output loaded, against the Liberty
#include "char/loaded.hpp"

#include "char/extracted.hpp"
#include "char/measure.hpp"
#include "char/spice.hpp"
#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>
#include <system_error>

namespace prstk {
namespace {

namespace fs = std::filesystem;

constexpr double kAllowedShare = 0.05;
constexpr double kAllowed_ns = 0.002;

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

bool number_of(const std::string& text, double& v) {
    std::size_t b = text.find_first_not_of(" \t\r\n");
    if (b == std::string::npos) return false;
    std::size_t e = text.find_last_not_of(" \t\r\n") + 1;
    const char* first = text.data() + b;
    const char* last = text.data() + e;
    if (*first == '+') ++first;
    const auto r = std::from_chars(first, last, v);
    return r.ec == std::errc() && r.ptr == last && std::isfinite(v);
}

std::vector<double> numbers_of(const std::string& list, const std::string& where) {
    std::vector<double> out;
    std::stringstream in(list);
    std::string item;
    while (std::getline(in, item, ',')) {
        double v = 0;
        if (!number_of(item, v)) {
            const std::size_t b = item.find_first_not_of(" \t\r\n");
            const std::size_t e = item.find_last_not_of(" \t\r\n");
            const std::string word = b == std::string::npos ? std::string() : item.substr(b, e - b + 1);
            throw Error(fmt::format("{}: \"{}\" is not a number", where, word));
        }
        out.push_back(v);
    }
    if (out.empty()) throw Error(where + ": an empty list");
    return out;
}

// tokens of Liberty text: words, quoted strings and the marks ( ) { } : ; ,
struct Token {
    enum Kind { word, string, mark, end } kind = end;
    std::string text;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Token next() {
        skip();
        Token t;
        t.line = line_;
        if (at_ >= text_.size()) return t;
        const char c = text_[at_];
        if (std::string("(){}:;,").find(c) != std::string::npos) {
            ++at_;
            t.kind = Token::mark;
            t.text = std::string(1, c);
            return t;
        }
        if (c == '"') {
            const std::size_t close = text_.find('"', at_ + 1);
            if (close == std::string::npos) throw Error(fmt::format("{}: line {}: a string without its end", source_, line_));
            t.kind = Token::string;
            t.text = text_.substr(at_ + 1, close - at_ - 1);
            // a value list may run over continued lines inside its string
            std::string joined;
            for (std::size_t i = 0; i < t.text.size(); ++i) {
                if (t.text[i] == '\n') ++line_;
                if (t.text[i] == '\\' && i + 1 < t.text.size() && (t.text[i + 1] == '\n' || t.text[i + 1] == '\r')) continue;
                joined += t.text[i];
            }
            t.text = joined;
            at_ = close + 1;
            return t;
        }
        const std::size_t stop = text_.find_first_of(" \t\r\n(){}:;,\"", at_);
        t.kind = Token::word;
        t.text = text_.substr(at_, (stop == std::string::npos ? text_.size() : stop) - at_);
        at_ += t.text.size();
        return t;
    }

    const std::string& source() const { return source_; }

private:
    void skip() {
        while (at_ < text_.size()) {
            const char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (c == ' ' || c == '\t' || c == '\r') {
                ++at_;
            } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                ++at_;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                const std::size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos) throw Error(fmt::format("{}: line {}: a comment without its end", source_, line_));
                line_ += static_cast<int>(std::count(text_.begin() + static_cast<long>(at_), text_.begin() + static_cast<long>(close), '\n'));
                at_ = close + 2;
            } else {
                return;
            }
        }
    }

    const std::string& text_;
    std::string source_;
    std::size_t at_ = 0;
    int line_ = 1;
};

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : lex_(text, source) { advance(); }

    LibertyGroup top() {
        const Token name = expect_word();
        LibertyGroup g = group(name);
        if (here_.kind != Token::end) fail("text after the library's group");
        return g;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw Error(fmt::format("{}: line {}: {}", lex_.source(), here_.line, what));
    }

    void advance() { here_ = lex_.next(); }

    bool is(const char* mark) const { return here_.kind == Token::mark && here_.text == mark; }

    void expect(const char* mark) {
        if (!is(mark)) fail(fmt::format("\"{}\" expected, \"{}\" found", mark, here_.text));
        advance();
    }

    Token expect_word() {
        if (here_.kind != Token::word) fail(fmt::format("a name expected, \"{}\" found", here_.text));
        Token t = here_;
        advance();
        return t;
    }

    std::vector<std::string> arguments() {
        expect("(");
        std::vector<std::string> args;
        while (!is(")")) {
            if (here_.kind != Token::word && here_.kind != Token::string) fail(fmt::format("an argument expected, \"{}\" found", here_.text));
            args.push_back(here_.text);
            advance();
            if (is(",")) {
                advance();
                if (is(")")) fail("an argument expected after \",\"");
            } else if (!is(")")) {
                fail(fmt::format("\",\" or \")\" expected, \"{}\" found", here_.text));
            }
        }
        advance();
        return args;
    }

    LibertyGroup group(const Token& name) {
        LibertyGroup g;
        g.kind = name.text;
        g.args = arguments();
        body(g);
        return g;
    }

    // the statements between a group's brackets
    void body(LibertyGroup& g) {
        expect("{");
        while (!is("}")) {
            if (here_.kind == Token::end) fail("the group " + g.kind + " has no closing \"}\"");
            const Token head = expect_word();
            if (is(":")) {
                advance();
                if (here_.kind != Token::word && here_.kind != Token::string) fail("a value expected after " + head.text);
                g.simple.emplace_back(head.text, here_.text);
                advance();
                expect(";");
                continue;
            }
            if (!is("(")) fail(fmt::format("\":\" or \"(\" expected after {}", head.text));
            std::vector<std::string> args = arguments();
            if (is(";")) {
                advance();
                g.complex.emplace_back(head.text, std::move(args));
            } else if (is("{")) {
                LibertyGroup inner;
                inner.kind = head.text;
                inner.args = std::move(args);
                body(inner);
                g.groups.push_back(std::move(inner));
            } else {
                fail("\";\" or \"{\" expected after " + head.text + " (...)");
            }
        }
        advance();
    }

    Lexer lex_;
    Token here_;
};

const LibertyGroup& only_group(const LibertyGroup& parent, const std::string& kind, const std::string& arg,
                               const std::string& where) {
    const LibertyGroup* found = nullptr;
    for (const LibertyGroup& g : parent.groups)
        if (g.kind == kind && !g.args.empty() && g.args.front() == arg) {
            if (found) throw Error(fmt::format("{}: two groups {} (\"{}\")", where, kind, arg));
            found = &g;
        }
    if (!found) throw Error(fmt::format("{}: no group {} (\"{}\")", where, kind, arg));
    return *found;
}

const std::vector<std::string>* complex_of(const LibertyGroup& g, const std::string& name) {
    const std::vector<std::string>* found = nullptr;
    for (const auto& [n, args] : g.complex)
        if (n == name) {
            if (found) return nullptr;
            found = &args;
        }
    return found;
}

std::vector<double> index_of(const LibertyGroup& table, const LibertyGroup& templ, const std::string& name,
                             const std::string& where) {
    for (const LibertyGroup* g : {&table, &templ}) {
        int count = 0;
        for (const auto& [n, args] : g->complex) count += n == name;
        if (count > 1) throw Error(fmt::format("{}: {} given twice", where, name));
        if (const auto* args = complex_of(*g, name)) {
            if (args->size() != 1) throw Error(fmt::format("{}: {} is not one quoted list", where, name));
            return numbers_of(args->front(), where + ": " + name);
        }
    }
    throw Error(fmt::format("{}: no {}, in the table or its template", where, name));
}

bool close_to(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b)); }

std::size_t point_of(const std::vector<double>& index, double v, const char* what) {
    for (std::size_t i = 0; i < index.size(); ++i)
        if (close_to(index[i], v)) return i;
    throw Error(fmt::format("{} {} is not a point of the table's index", what, v));
}

}  // namespace

const std::string& LibertyGroup::value(const std::string& name, const std::string& where) const {
    const std::string* found = nullptr;
    for (const auto& [n, v] : simple)
        if (n == name) {
            if (found) throw Error(fmt::format("{}: {} given twice", where, name));
            found = &v;
        }
    if (!found) throw Error(fmt::format("{}: no {}", where, name));
    return *found;
}

LibertyGroup parse_liberty(const std::string& text, const std::string& source) {
    Parser p(text, source);
    LibertyGroup top = p.top();
    if (top.kind != "library") throw Error(source + ": the top group is " + top.kind + ", not library");
    return top;
}

LibertyGroup read_liberty(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": no such Liberty file");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_liberty(text.str(), path);
}

double LibertyTable::at(double slew_ns, double load_pf) const {
    return values.at(point_of(slews_ns, slew_ns, "slew")).at(point_of(loads_pf, load_pf, "load"));
}

LibertyTable liberty_table(const LibertyGroup& library, const std::string& cell, const std::string& output,
                           const std::string& related, const std::string& kind) {
    const std::string where = fmt::format("Liberty {}: cell {} pin {}", library.args.empty() ? "" : library.args.front(), cell, output);
    const LibertyGroup& c = only_group(library, "cell", cell, "Liberty");
    const LibertyGroup& pin = only_group(c, "pin", output, "cell " + cell);
    const LibertyGroup* timing = nullptr;
    for (const LibertyGroup& g : pin.groups) {
        if (g.kind != "timing") continue;
        if (g.value("related_pin", where + " timing") != related) continue;
        if (timing) throw Error(fmt::format("{}: two timing groups related to {}", where, related));
        timing = &g;
    }
    if (!timing) throw Error(fmt::format("{}: no timing group related to {}", where, related));
    const std::string at = fmt::format("{} related to {}: {}", where, related, kind);
    const LibertyGroup* table = nullptr;
    for (const LibertyGroup& g : timing->groups)
        if (g.kind == kind) {
            if (table) throw Error(at + " given twice");
            table = &g;
        }
    if (!table) throw Error(at + ": no such table");
    if (table->args.size() != 1) throw Error(at + ": no template named");
    const LibertyGroup* templ = nullptr;
    for (const LibertyGroup& g : library.groups)
        if (g.kind == "lu_table_template" && !g.args.empty() && g.args.front() == table->args.front()) templ = &g;
    if (!templ) throw Error(at + ": no lu_table_template " + table->args.front());

    LibertyTable out;
    out.slews_ns = index_of(*table, *templ, "index_1", at);
    out.loads_pf = index_of(*table, *templ, "index_2", at);
    const auto* rows = complex_of(*table, "values");
    if (!rows) throw Error(at + ": no values, or values given twice");
    for (const std::string& row : *rows) out.values.push_back(numbers_of(row, at + ": values"));
    if (out.values.size() != out.slews_ns.size())
        throw Error(fmt::format("{}: {} rows of values for {} slews", at, out.values.size(), out.slews_ns.size()));
    for (const auto& row : out.values)
        if (row.size() != out.loads_pf.size())
            throw Error(fmt::format("{}: a row of {} values for {} loads", at, row.size(), out.loads_pf.size()));
    return out;
}

double liberty_pin_number(const LibertyGroup& library, const std::string& cell, const std::string& pin,
                          const std::string& attribute) {
    const LibertyGroup& c = only_group(library, "cell", cell, "Liberty");
    const LibertyGroup& p = only_group(c, "pin", pin, "cell " + cell);
    const std::string where = fmt::format("Liberty: cell {} pin {}", cell, pin);
    const std::string& text = p.value(attribute, where);
    double v = 0;
    if (!number_of(text, v)) throw Error(fmt::format("{}: {} \"{}\" is not a number", where, attribute, text));
    return v;
}

double error_share(double simulated_ns, double table_ns) {
    if (!std::isfinite(simulated_ns) || !std::isfinite(table_ns) || !(table_ns > 0))
        throw Error(fmt::format("error_share: a simulated {} ns against a table entry of {} ns", simulated_ns, table_ns));
    return std::fabs(simulated_ns - table_ns) / std::max(kAllowedShare * table_ns, kAllowed_ns);
}

double greatest(const std::vector<double>& figures, const std::string& what) {
    if (figures.empty()) throw Error(what + ": no figure");
    double out = figures.front();
    for (double f : figures) {
        if (!std::isfinite(f)) throw Error(what + ": a figure that is not a number");
        out = std::max(out, f);
    }
    return out;
}

void run_loaded(const LoadedOptions& o, std::ostream& out) {
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    const std::string recipe_path = o.recipe.empty() ? "cells/" + o.cell + "/recipe.toml" : o.recipe;
    const std::string schematic = o.schematic.empty() ? "build/cdl/" + o.cell + ".cdl" : o.schematic;
    if (!o.header.empty() && !fs::is_regular_file(o.header)) throw Error(o.header + ": no such models file");
    const Recipe recipe = read_recipe(recipe_path);
    if (recipe.cell != o.cell) throw Error(recipe_path + " is the recipe of " + recipe.cell + ", not " + o.cell);
    const CellSpec cell = cell_spec(recipe, read_cdl(schematic, o.cell));
    cell.output(o.output);
    cell.output(o.loaded);
    if (o.output == o.loaded) throw Error("--output and --loaded name the same output " + o.output);
    if (cell.outputs.size() != 2) throw Error(fmt::format("{} has {} outputs; loaded takes a cell of two", o.cell, cell.outputs.size()));
    const auto chained = recipe.chain.find(o.loaded);
    if (chained == recipe.chain.end())
        throw Error(fmt::format("{}: [chain] feeds {} to no input of the next cell", recipe_path, o.loaded));

    const ExtractedCell extracted = read_extracted(o.netlist, o.cell);
    require_ports(extracted, cell.ports());
    const Corner corner = corner_named(o.limits, o.corner);

    // the loads and the tables, from the Liberty
    const LibertyGroup library = read_liberty(o.liberty);
    std::vector<std::pair<std::string, double>> loads = {
        {"pin", liberty_pin_number(library, o.cell, chained->second, "capacitance")},
        {"max", liberty_pin_number(library, o.cell, o.loaded, "max_capacitance")}};
    for (std::size_t i = 0; i < o.loads_pf.size(); ++i) {
        if (!(o.loads_pf[i] >= 0)) throw Error(fmt::format("--load {}: a load of 0 pF or more", o.loads_pf[i]));
        loads.emplace_back(fmt::format("given{}", i + 1), o.loads_pf[i]);
    }

    std::vector<ArcPlan> arcs;
    for (const ArcPlan& p : plan_arcs(cell))
        if (p.output == o.output && !p.wakeup) arcs.push_back(p);
    if (arcs.empty()) throw Error(o.output + " of " + o.cell + " has no awake arc");
    struct Entry {
        double delay_ns = 0;
        double transition_ns = 0;
    };
    std::vector<Entry> table;
    Grid grid;
    for (const ArcPlan& a : arcs) {
        const LibertyTable delay = liberty_table(library, o.cell, o.output, a.related, a.edge ? "cell_rise" : "cell_fall");
        const LibertyTable slope = liberty_table(library, o.cell, o.output, a.related, a.edge ? "rise_transition" : "fall_transition");
        if (grid.slews_ns.empty()) grid = {delay.slews_ns, delay.loads_pf};
        const double slew = grid.slews_ns[grid.slews_ns.size() / 2], load = grid.loads_pf[grid.loads_pf.size() / 2];
        table.push_back({delay.at(slew, load), slope.at(slew, load)});
    }
    const double slew = grid.slews_ns[grid.slews_ns.size() / 2], load = grid.loads_pf[grid.loads_pf.size() / 2];
    out << fmt::format("* loaded: {} {} at {}, slew {} ns, load {} pF, {} arcs, {} carrying {}\n", o.cell, o.output, o.corner,
                       slew, load, arcs.size(), o.loaded, fmt::format("{} loads", loads.size()));

    // one deck a load on the other output, every side state of every arc in it
    const Bench base{corner, o.netlist, extracted.ports, cell, window_of(grid), 0, o.header};
    std::vector<Bench> benches;
    std::vector<Deck> decks;
    std::vector<std::vector<Transient>> transients;
    std::vector<std::vector<std::string>> expected(loads.size());
    for (std::size_t l = 0; l < loads.size(); ++l) {
        Bench b = base;
        b.other_load_pf = loads[l].second;
        std::vector<Transient> ts;
        for (const ArcPlan& a : arcs)
            for (const State& s : a.starts) ts.push_back({s, a.moved, a.related, a.edge, slew, load, {}, a.initial_output, a.output});
        decks.push_back(transient_deck(fmt::format("{}_{}_{}", o.corner, lower(o.output), loads[l].first), b, ts, expected[l]));
        benches.push_back(b);
        transients.push_back(ts);
    }
    std::error_code ec;
    fs::create_directories(o.out, ec);
    if (ec) throw Error("cannot make " + o.out + ": " + ec.message());
    std::ostringstream progress;
    const std::vector<Run> runs = run_decks(decks, {o.out, o.jobs, o.ngspice}, progress);

    // the slowest side state of each arc, delay and transition apart
    out << fmt::format("{}_slew_ps = {:.6g}\n{}_load_pf = {:.6g}\n", lower(o.output), slew * 1e3, lower(o.output), load);
    for (std::size_t a = 0; a < arcs.size(); ++a)
        out << fmt::format("{}_table_delay_ps = {:.6g}\n{}_table_transition_ps = {:.6g}\n", arcs[a].name(), table[a].delay_ns * 1e3,
                           arcs[a].name(), table[a].transition_ns * 1e3);
    for (std::size_t l = 0; l < loads.size(); ++l) {
        const std::string& label = loads[l].first;
        const std::vector<TransientResult> r = read_transients(runs[l], benches[l], transients[l], expected[l]);
        out << fmt::format("{}_{}_pf = {:.6g}\n", lower(o.loaded), label, loads[l].second);
        std::vector<double> shares;
        std::size_t k = 0;
        for (std::size_t a = 0; a < arcs.size(); ++a) {
            std::vector<double> delays, slopes;
            for (std::size_t s = 0; s < arcs[a].starts.size(); ++s, ++k) {
                delays.push_back(r[k].delay_ns);
                slopes.push_back(r[k].transition_ns);
            }
            const std::string name = arcs[a].name() + "_" + label;
            const double delay = greatest(delays, runs[l].deck + ": " + name + " delay");
            const double slope = greatest(slopes, runs[l].deck + ": " + name + " transition");
            const double delay_share = error_share(delay, table[a].delay_ns);
            const double slope_share = error_share(slope, table[a].transition_ns);
            shares.push_back(delay_share);
            shares.push_back(slope_share);
            out << fmt::format("{}_delay_ps = {:.6g}\n{}_delay_error = {:.6g}\n{}_transition_ps = {:.6g}\n{}_transition_error = {:.6g}\n",
                               name, delay * 1e3, name, delay_share, name, slope * 1e3, name, slope_share);
        }
        out << fmt::format("error_{} = {:.6g}\n", label, greatest(shares, "the error shares at " + label));
    }
}

std::vector<TablePoint> parse_points(const std::string& text, const std::string& source) {
    std::vector<TablePoint> out;
    std::istringstream in(text);
    std::string raw;
    for (int n = 1; std::getline(in, raw); ++n) {
        const std::string line = raw.substr(0, raw.find('#'));
        std::istringstream words(line);
        std::vector<std::string> w;
        for (std::string word; words >> word;) w.push_back(word);
        if (w.empty()) continue;
        const std::string at = fmt::format("{}: line {}: ", source, n);
        if (w.size() != 6) throw Error(at + "not \"CELL RELATED OUTPUT rise|fall SLEW_NS LOAD_PF\"");
        TablePoint p;
        p.cell = w[0];
        p.related = w[1];
        p.output = w[2];
        p.line = n;
        if (w[3] != "rise" && w[3] != "fall") throw Error(at + "edge \"" + w[3] + "\" is not rise or fall");
        p.edge = w[3] == "rise";
        p.every_slew = w[4] == "*";
        p.every_load = w[5] == "*";
        if (!p.every_slew && (!number_of(w[4], p.slew_ns) || !(p.slew_ns > 0)))
            throw Error(at + "slew \"" + w[4] + "\" is not a number above 0 or *");
        if (!p.every_load && (!number_of(w[5], p.load_pf) || p.load_pf < 0))
            throw Error(at + "load \"" + w[5] + "\" is not a number of 0 or more or *");
        out.push_back(p);
    }
    if (out.empty()) throw Error(source + ": no point");
    return out;
}

std::vector<TablePoint> read_points(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": no such points file");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_points(text.str(), path);
}

void run_sides(const SidesOptions& o, std::ostream& out) {
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    if (!o.header.empty() && !fs::is_regular_file(o.header)) throw Error(o.header + ": no such models file");
    const std::vector<TablePoint> listed = read_points(o.points);
    const Corner corner = corner_named(o.limits, o.corner);
    const LibertyGroup library = read_liberty(o.liberty);

    // each point's arc, its side states and its table entries
    struct Checked {
        ArcPlan arc;
        std::vector<std::string> states;  // the other pins' levels, one a side state
        double table_delay_ns = 0;
        double table_transition_ns = 0;
        std::size_t deck = 0;
        std::size_t first = 0;  // the deck's transient of its first side state
    };
    std::map<std::string, CellSpec> cells;
    std::map<std::string, std::vector<std::string>> ports;
    std::vector<Checked> checked;
    std::vector<TablePoint> points;
    std::vector<std::string> deck_keys;
    std::vector<Bench> benches;
    std::vector<std::vector<Transient>> transients;
    for (const TablePoint& given : listed) {
        // a point of "*" stands for every entry of its table's index
        std::vector<TablePoint> expanded = {given};
        if (given.every_slew || given.every_load) {
            const LibertyTable t = liberty_table(library, given.cell, given.output, given.related, given.edge ? "cell_rise" : "cell_fall");
            expanded.clear();
            for (double slew : given.every_slew ? t.slews_ns : std::vector<double>{given.slew_ns})
                for (double load : given.every_load ? t.loads_pf : std::vector<double>{given.load_pf}) {
                    TablePoint p = given;
                    p.slew_ns = slew;
                    p.load_pf = load;
                    p.every_slew = p.every_load = false;
                    expanded.push_back(p);
                }
        }
        for (const TablePoint& p : expanded) {
            const std::string at = fmt::format("{}: line {}: ", o.points, p.line);
            if (!cells.count(p.cell)) {
                const std::string recipe_path = o.cells + "/" + p.cell + "/recipe.toml";
                const Recipe recipe = read_recipe(recipe_path);
                if (recipe.cell != p.cell) throw Error(recipe_path + " is the recipe of " + recipe.cell + ", not " + p.cell);
                cells.emplace(p.cell, cell_spec(recipe, read_cdl(o.schematics + "/" + p.cell + ".cdl", p.cell)));
                const CellSpec& spec = cells.at(p.cell);
                const ExtractedCell extracted = read_extracted(o.netlist, p.cell);
                require_ports(extracted, spec.ports());
                ports[p.cell] = extracted.ports;
            }
            const CellSpec& spec = cells.at(p.cell);
            const std::vector<ArcPlan> arcs = plan_arcs(spec);
            const auto arc = std::find_if(arcs.begin(), arcs.end(), [&](const ArcPlan& a) {
                return a.related == p.related && a.output == p.output && a.edge == p.edge;
            });
            if (arc == arcs.end())
                throw Error(fmt::format("{}{} has no arc from {} to {} {}", at, p.cell, p.related, p.output, p.edge ? "rise" : "fall"));
            const char* delay_kind = p.edge ? "cell_rise" : "cell_fall";
            const char* slope_kind = p.edge ? "rise_transition" : "fall_transition";
            const LibertyTable delay = liberty_table(library, p.cell, p.output, p.related, delay_kind);
            const LibertyTable slope = liberty_table(library, p.cell, p.output, p.related, slope_kind);
            Checked c;
            c.arc = *arc;
            c.table_delay_ns = delay.at(p.slew_ns, p.load_pf);
            c.table_transition_ns = slope.at(p.slew_ns, p.load_pf);
            std::vector<std::string> others;
            for (const std::string& pin : spec.pins())
                if (pin != p.related) others.push_back(pin);
            for (const State& start : arc->starts) c.states.push_back(when_of(start, others));

            // one deck a cell and start level of the measured output, since a deck starts every
            // floating output alike
            const std::string key = arc->initial_output < 0 ? p.cell : fmt::format("{}_{}{}", p.cell, lower(p.output), arc->initial_output);
            auto found = std::find(deck_keys.begin(), deck_keys.end(), key);
            if (found == deck_keys.end()) {
                deck_keys.push_back(key);
                benches.push_back({corner, o.netlist, ports.at(p.cell), spec, window_of({delay.slews_ns, delay.loads_pf}),
                                   delay.loads_pf.front(), o.header});
                transients.emplace_back();
                found = deck_keys.end() - 1;
            }
            c.deck = static_cast<std::size_t>(found - deck_keys.begin());
            c.first = transients[c.deck].size();
            for (const State& start : arc->starts)
                transients[c.deck].push_back({start, arc->moved, arc->related, arc->edge, p.slew_ns, p.load_pf, {}, arc->initial_output, arc->output});
            checked.push_back(c);
            points.push_back(p);
        }
    }

    std::vector<Deck> decks;
    std::vector<std::vector<std::string>> expected(deck_keys.size());
    for (std::size_t d = 0; d < deck_keys.size(); ++d)
        decks.push_back(transient_deck(o.corner + "_" + deck_keys[d], benches[d], transients[d], expected[d]));
    std::error_code ec;
    fs::create_directories(o.out, ec);
    if (ec) throw Error("cannot make " + o.out + ": " + ec.message());
    std::ostringstream progress;
    const std::vector<Run> runs = run_decks(decks, {o.out, o.jobs, o.ngspice}, progress);
    std::vector<std::vector<TransientResult>> results;
    for (std::size_t d = 0; d < decks.size(); ++d) results.push_back(read_transients(runs[d], benches[d], transients[d], expected[d]));

    // the slowest side state of each point, delay and transition apart
    std::vector<double> shares;
    for (std::size_t i = 0; i < checked.size(); ++i) {
        const Checked& c = checked[i];
        const TablePoint& p = points[i];
        const std::string name = fmt::format("p{}", i + 1);
        out << fmt::format("* {}: {} {} to {} {}, slew {} ns, load {} pF, {} side state{}\n", name, p.cell, p.related, p.output,
                           p.edge ? "rise" : "fall", p.slew_ns, p.load_pf, c.states.size(), c.states.size() == 1 ? "" : "s");
        std::vector<double> delays, slopes;
        for (std::size_t k = 0; k < c.states.size(); ++k) {
            const TransientResult& r = results[c.deck][c.first + k];
            delays.push_back(r.delay_ns);
            slopes.push_back(r.transition_ns);
            out << fmt::format("* {}_s{}: {}\n{}_s{}_delay_ps = {:.6g}\n{}_s{}_transition_ps = {:.6g}\n", name, k + 1, c.states[k], name,
                               k + 1, r.delay_ns * 1e3, name, k + 1, r.transition_ns * 1e3);
        }
        const double delay = greatest(delays, runs[c.deck].deck + ": " + name + " delay");
        const double slope = greatest(slopes, runs[c.deck].deck + ": " + name + " transition");
        const double delay_share = error_share(delay, c.table_delay_ns);
        const double slope_share = error_share(slope, c.table_transition_ns);
        shares.push_back(delay_share);
        shares.push_back(slope_share);
        out << fmt::format("{}_delay_ps = {:.6g}\n{}_table_delay_ps = {:.6g}\n{}_delay_error = {:.6g}\n", name, delay * 1e3, name,
                           c.table_delay_ns * 1e3, name, delay_share);
        out << fmt::format("{}_transition_ps = {:.6g}\n{}_table_transition_ps = {:.6g}\n{}_transition_error = {:.6g}\n", name,
                           slope * 1e3, name, c.table_transition_ns * 1e3, name, slope_share);
    }
    out << fmt::format("error = {:.6g}\n", greatest(shares, "the error shares of the points"));
}

}  // namespace prstk
