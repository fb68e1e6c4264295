// prstk-char datasheet: one page a cell, and the rail-end against output-end comparison
#include "char/datasheet.hpp"

#include "char/extracted.hpp"
#include "char/liberty.hpp"
#include "char/text.hpp"
#include "common/error.hpp"
#include "netlist/recipe.hpp"

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <ostream>
#include <regex>
#include <set>
#include <sstream>
#include <system_error>

namespace prstk {
namespace {

namespace fs = std::filesystem;
using json = nlohmann::ordered_json;

// a point of the JSON's index and the kit's middle entry agree within this share
constexpr double kPointShare = 0.001;

const std::string kKitLibrary = "sky130_fd_sc_hd";
// the kit cell whose delay tables give prstk-char measure's grid
const std::string kGridCell = "sky130_fd_sc_hd__a21oi_1";

bool identifier(const std::string& s) {
    if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
    return std::all_of(s.begin(), s.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

std::string ps(double ns) { return fmt::format("{:.1f}", ns * 1000); }
std::string fj(double pj) { return sig(pj * 1000); }
std::string ratio(double v) { return fmt::format("{:.3f}", v); }

std::string xml_text(const std::string& text) {
    std::string out;
    for (char c : text) {
        if (c == '&') out += "&amp;";
        else if (c == '<') out += "&lt;";
        else if (c == '>') out += "&gt;";
        else if (c == '"') out += "&quot;";
        else out += c;
    }
    return out;
}

// JSON fields, each failure naming the file and the field
const json& field(const json& j, const std::string& key, const std::string& where) {
    if (!j.is_object() || !j.contains(key)) throw Error(where + ": no field \"" + key + "\"");
    return j.at(key);
}

std::string text_field(const json& j, const std::string& key, const std::string& where) {
    const json& v = field(j, key, where);
    if (!v.is_string()) throw Error(where + ": \"" + key + "\" is " + v.dump() + ", not a string");
    return v.get<std::string>();
}

double number_field(const json& j, const std::string& key, const std::string& where) {
    const json& v = field(j, key, where);
    if (!v.is_number() || !std::isfinite(v.get<double>())) throw Error(where + ": \"" + key + "\" is " + v.dump() + ", not a number");
    return v.get<double>();
}

std::vector<double> numbers_field(const json& j, const std::string& key, const std::string& where) {
    const json& v = field(j, key, where);
    if (!v.is_array() || v.empty()) throw Error(where + ": \"" + key + "\" is not a list of numbers");
    std::vector<double> out;
    for (const json& e : v) {
        if (!e.is_number()) throw Error(where + ": \"" + key + "\" holds " + e.dump() + ", not a number");
        out.push_back(e.get<double>());
    }
    return out;
}

std::vector<std::string> texts_field(const json& j, const std::string& key, const std::string& where) {
    const json& v = field(j, key, where);
    if (!v.is_array() || v.empty()) throw Error(where + ": \"" + key + "\" is not a list of names");
    std::vector<std::string> out;
    for (const json& e : v) {
        if (!e.is_string()) throw Error(where + ": \"" + key + "\" holds " + e.dump() + ", not a name");
        out.push_back(e.get<std::string>());
    }
    return out;
}

double table_entry(const json& j, const std::string& key, std::size_t rows, std::size_t columns, std::size_t row,
                   std::size_t column, const std::string& where) {
    const json& v = field(j, key, where);
    if (!v.is_array() || v.size() != rows) throw Error(fmt::format("{}: \"{}\" has not {} rows, one a slew", where, key, rows));
    for (const json& r : v) {
        if (!r.is_array() || r.size() != columns)
            throw Error(fmt::format("{}: a row of \"{}\" has not {} entries, one a load", where, key, columns));
        for (const json& e : r)
            if (!e.is_number()) throw Error(where + ": \"" + key + "\" holds " + e.dump() + ", not a number");
    }
    return v[row][column].get<double>();
}

std::size_t index_of(const std::vector<double>& index, double value, const std::string& what, const std::string& where) {
    for (std::size_t i = 0; i < index.size(); ++i)
        if (std::fabs(index[i] - value) <= kPointShare * std::fabs(value)) return i;
    throw Error(fmt::format("{}: the index of {} holds no entry within 0.1% of {}", where, what, value));
}

std::string arc_label(const ArcFigure& a, const std::string& output) {
    return a.related + " to " + output + " " + a.edge + (a.wakeup ? ", wake-up" : "");
}

}  // namespace

// the characterisation

const ArcFigure& CharFigures::arc(const std::string& name) const {
    for (const ArcFigure& a : arcs)
        if (a.name == name) return a;
    throw Error(path + ": no arc " + name);
}

const OutputFigure& CharFigures::output_of(const std::string& name) const {
    for (const OutputFigure& o : outputs)
        if (o.name == name) return o;
    throw Error(path + ": no output " + name);
}

std::vector<ArcFigure> CharFigures::arcs_of(const std::string& name) const {
    std::vector<ArcFigure> out;
    for (const ArcFigure& a : arcs)
        if (a.output == name) out.push_back(a);
    return out;
}

CharFigures read_char_figures(const std::string& path, double slew_ns, double load_pf) {
    const json j = read_char(path);
    CharFigures c;
    c.path = path;
    c.made_by = text_field(j, "made_by", path);
    c.cell = text_field(j, "cell", path);
    const json& corner = field(j, "corner", path);
    c.corner = text_field(corner, "name", path + ": corner");
    c.vdd = number_field(corner, "vdd", path + ": corner");
    c.temp = number_field(corner, "temp", path + ": corner");

    const json& pins = field(j, "pins", path);
    c.inputs = texts_field(pins, "inputs", path + ": pins");
    c.sleep = text_field(pins, "sleep", path + ": pins");
    const json& outputs = field(pins, "outputs", path + ": pins");
    if (!outputs.is_array() || outputs.empty()) throw Error(path + ": pins: \"outputs\" is not a list of outputs");
    for (std::size_t k = 0; k < outputs.size(); ++k) {
        const std::string where = fmt::format("{}: pins: outputs[{}]", path, k);
        OutputFigure o;
        o.name = text_field(outputs[k], "name", where);
        o.function = text_field(outputs[k], "function", where);
        const double rest = number_field(outputs[k], "rest", where);
        if (rest != 0 && rest != 1) throw Error(fmt::format("{}: \"rest\" is {}, not 0 or 1", where, rest));
        o.rest = static_cast<int>(rest);
        for (const OutputFigure& other : c.outputs)
            if (other.name == o.name) throw Error(where + ": the output " + o.name + " is given twice");
        c.outputs.push_back(o);
    }
    c.output = c.outputs.front().name;
    c.function = c.outputs.front().function;
    c.standby = text_field(pins, "standby", path + ": pins");
    if (c.standby.size() != c.inputs.size() || c.standby.find_first_not_of("01") != std::string::npos)
        throw Error(path + ": pins: the standby vector \"" + c.standby + "\" does not fit the inputs");
    c.width_um = number_field(j, "width_um", path);
    c.height_um = number_field(j, "height_um", path);
    const json& window = field(j, "window_ns", path);
    c.window = {number_field(window, "edge", path + ": window_ns"), number_field(window, "stop", path + ": window_ns"),
                number_field(window, "step", path + ": window_ns")};

    const json& caps = field(j, "capacitance", path);
    std::vector<std::string> all = c.inputs;
    all.push_back(c.sleep);
    for (const std::string& pin : all) {
        const json& p = field(caps, pin, path + ": capacitance");
        c.capacitance_pf[pin] = {number_field(p, "rise_pf", path + ": capacitance: " + pin),
                                 number_field(p, "fall_pf", path + ": capacitance: " + pin)};
    }

    const json& index = field(j, "index", path);
    const std::vector<double> slews = numbers_field(index, "slew_ns", path + ": index");
    const std::vector<double> loads = numbers_field(index, "load_pf", path + ": index");
    const std::size_t s = index_of(slews, slew_ns, "slew_ns", path), l = index_of(loads, load_pf, "load_pf", path);
    c.slew_ns = slews[s];
    c.load_pf = loads[l];
    c.other_load_pf = number_field(j, "other_outputs_load_pf", path);

    const json& arcs = field(j, "arcs", path);
    if (!arcs.is_array() || arcs.empty()) throw Error(path + ": \"arcs\" is not a list of arcs");
    for (std::size_t k = 0; k < arcs.size(); ++k) {
        const json& a = arcs[k];
        const std::string where = fmt::format("{}: arcs[{}]", path, k);
        ArcFigure f;
        f.name = text_field(a, "name", where);
        f.related = text_field(a, "related", where);
        f.output = text_field(a, "output", where);
        if (std::none_of(c.outputs.begin(), c.outputs.end(), [&](const OutputFigure& o) { return o.name == f.output; }))
            throw Error(where + ": the output " + f.output + " is not among pins.outputs");
        f.edge = text_field(a, "edge", where);
        if (f.edge != "rise" && f.edge != "fall") throw Error(where + ": \"edge\" is \"" + f.edge + "\", not rise or fall");
        const json& wakeup = field(a, "wakeup", where);
        if (!wakeup.is_boolean()) throw Error(where + ": \"wakeup\" is " + wakeup.dump() + ", not true or false");
        f.wakeup = wakeup.get<bool>();
        f.start = text_field(a, "start", where);
        f.when = text_field(a, "when", where);
        f.deck = text_field(a, "deck", where);
        f.delay_ns = table_entry(a, "delay_ns", slews.size(), loads.size(), s, l, where);
        f.transition_ns = table_entry(a, "transition_ns", slews.size(), loads.size(), s, l, where);
        f.energy_pj = table_entry(a, "supply_energy_pj", slews.size(), loads.size(), s, l, where);
        if (!(f.delay_ns > 0)) throw Error(fmt::format("{}: a delay of {} ns at the point", where, f.delay_ns));
        c.arcs.push_back(f);
    }
    for (const OutputFigure& o : c.outputs) {
        const std::vector<ArcFigure> of = c.arcs_of(o.name);
        if (std::none_of(of.begin(), of.end(), [](const ArcFigure& a) { return !a.wakeup; }))
            throw Error(path + ": no awake arc ends at the output " + o.name);
    }
    return c;
}

const ArcFigure& slowest_awake(const std::vector<ArcFigure>& arcs) {
    const ArcFigure* slowest = nullptr;
    for (const ArcFigure& a : arcs)
        if (!a.wakeup && (!slowest || a.delay_ns > slowest->delay_ns)) slowest = &a;
    if (!slowest) throw Error("slowest awake arc: no awake arc");
    return *slowest;
}

// the standby bench

double StandbyFigures::at(const std::string& name) const {
    const auto it = figures.find(name);
    if (it == figures.end()) throw Error(folder + ": no figure " + name);
    return it->second;
}

const std::vector<std::string>& standby_names() {
    static const std::vector<std::string> names = {
        "leak_sleep_pw",   "leak_awake_pw",  "leak_kit_pw",     "leak_kit_mean_pw", "leak_kit_least_pw",     "ratio_awake",
        "ratio_kit_same",  "ratio_kit_mean", "ratio_kit_least", "lib_kit_same_pw",  "lib_kit_cell_leakage_pw"};
    return names;
}

StandbyFigures parse_standby_log(const std::string& text, const std::string& source) {
    static const std::regex head(R"(standby: (\S+) against (\S+(?: \S+)*) at (\S+) in .*)");
    static const std::regex role(R"(standby: (\S+) (\S+) = .*, as (\S+)'s (\S+))");
    static const std::regex vector(R"(standby: vector [A-Za-z0-9_ ]+ = ([01]+))");
    static const std::regex least(R"(\* kit least at ([01]+))");
    StandbyFigures f;
    std::map<std::string, int> first_line;
    std::vector<std::pair<std::string, std::string>> role_cells;  // the cell a role names, and where
    const std::vector<std::string> lines = lines_of(text);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::string line = trim(lines[i]);
        const std::string at = fmt::format("{}: line {}: ", source, i + 1);
        std::smatch m;
        if (line.empty()) continue;
        if (std::regex_match(line, m, head)) {
            f.cell = m[1];
            f.kit = m[2];
            f.corner = m[3];
            std::istringstream names(f.kit);
            f.kits.clear();
            for (std::string k; names >> k;) f.kits.push_back(k);
            continue;
        }
        if (std::regex_match(line, m, role)) {
            role_cells.emplace_back(m.str(3), at);
            f.roles[m.str(1) + " " + m.str(2)] = m.str(4);
            continue;
        }
        if (std::regex_match(line, m, vector)) {
            f.vector = m[1];
            continue;
        }
        if (line.rfind("standby: ", 0) == 0) continue;
        if (std::regex_match(line, m, least)) {
            f.kit_least_vector = m[1];
            continue;
        }
        const std::size_t eq = line.find('=');
        const std::string name = eq == std::string::npos ? "" : trim(line.substr(0, eq));
        if (!identifier(name)) throw Error(at + "unparsed line \"" + line + "\"");
        double value = 0;
        if (!plain_number(trim(line.substr(eq + 1)), value)) throw Error(at + "garbled figure \"" + line + "\"");
        if (first_line.count(name)) throw Error(fmt::format("{}{} given again (first at line {})", at, name, first_line[name]));
        first_line[name] = static_cast<int>(i + 1);
        f.figures[name] = value;
    }
    std::vector<std::string> missing;
    for (const std::string& name : standby_names())
        if (!f.figures.count(name)) missing.push_back(name);
    if (!missing.empty()) {
        std::string list;
        for (const std::string& name : missing) list += (list.empty() ? "" : ", ") + name;
        throw Error(source + ": no figure " + list);
    }
    if (f.cell.empty()) throw Error(source + ": no line \"standby: CELL against KIT at CORNER\"");
    for (const auto& [cell, at] : role_cells)
        if (cell != f.cell) throw Error(at + "a kit output stands for an output of " + cell + ", not of " + f.cell);
    if (f.vector.empty()) throw Error(source + ": no line \"standby: vector ... = BITS\"");
    if (f.kit_least_vector.empty()) throw Error(source + ": no line \"* kit least at VECTOR\"");
    return f;
}

std::string signoff_command(const std::string& folder) {
    static const std::regex sim(R"((^|/)build/signoff/([A-Za-z0-9_-]+)\.sim\.([A-Za-z0-9_]+)/spec/)");
    static const std::regex run(R"((^|/)build/signoff/([A-Za-z0-9_-]+)/spec/)");
    const std::string path = fs::path(folder).generic_string() + "/";
    std::smatch m;
    if (std::regex_search(path, m, sim)) return fmt::format("signoff sim signoff/{}.toml {}", m.str(2), m.str(3));
    if (std::regex_search(path, m, run)) return fmt::format("signoff run signoff/{}.toml", m.str(2));
    throw Error(folder + " is no run folder of signoff run (build/signoff/NAME/spec/...) or signoff sim "
                "(build/signoff/NAME.sim.BENCH/spec/...)");
}

StandbyFigures read_standby(const std::string& folder) {
    const std::string command = signoff_command(folder);
    const std::string log = (fs::path(folder) / "command.log").string();
    std::ifstream in(log, std::ios::binary);
    if (!in) throw Error(log + ": no such file; `" + command + "` writes it");
    std::ostringstream text;
    text << in.rdbuf();
    StandbyFigures f = parse_standby_log(text.str(), log);
    f.folder = folder;
    f.command = command;
    const std::string corner = fs::path(folder).filename().string();
    if (f.corner != corner) throw Error(log + ": the bench ran at " + f.corner + ", the folder is of " + corner);
    return f;
}

std::string standby_bench(const std::string& cell) {
    const std::string prefix = "prstk_";
    if (cell.rfind(prefix, 0) != 0 || cell.size() == prefix.size())
        throw Error(cell + " is no prstk cell, so it has no standby bench");
    return "standby_" + cell.substr(prefix.size());
}

// the kit's Liberty

namespace {

struct LibGroup {
    std::string type;
    std::vector<std::string> args;
    std::map<std::string, std::string> attributes;
    std::map<std::string, std::vector<std::string>> complex;
    std::vector<LibGroup> groups;
};

class LibParser {
public:
    LibParser(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    LibGroup group() {
        LibGroup g;
        g.type = word();
        expect('(');
        g.args = arguments();
        expect('{');
        body(g);
        return g;
    }

private:
    void body(LibGroup& g) {
        for (;;) {
            skip();
            if (at_ >= text_.size()) fail("a group not closed");
            if (text_[at_] == '}') {
                ++at_;
                return;
            }
            const std::string name = word();
            skip();
            if (peek() == ':') {
                ++at_;
                std::string value;
                for (skip(); at_ < text_.size() && text_[at_] != ';'; skip()) value += value.empty() ? token() : " " + token();
                expect(';');
                g.attributes[name] = value;
            } else if (peek() == '(') {
                ++at_;
                std::vector<std::string> args = arguments();
                skip();
                if (peek() == '{') {
                    ++at_;
                    LibGroup child;
                    child.type = name;
                    child.args = args;
                    body(child);
                    g.groups.push_back(std::move(child));
                } else {
                    if (peek() == ';') ++at_;
                    g.complex[name] = args;
                }
            } else {
                fail("unparsed statement after \"" + name + "\"");
            }
        }
    }

    std::vector<std::string> arguments() {
        std::vector<std::string> out;
        for (;;) {
            skip();
            if (at_ >= text_.size()) fail("an argument list not closed");
            if (text_[at_] == ')') {
                ++at_;
                return out;
            }
            if (text_[at_] == ',') {
                ++at_;
                continue;
            }
            out.push_back(token());
        }
    }

    // a quoted string without its quotes, or a word
    std::string token() {
        skip();
        if (peek() == '"') {
            const std::size_t end = text_.find('"', at_ + 1);
            if (end == std::string::npos) fail("a string not closed");
            std::string s = text_.substr(at_ + 1, end - at_ - 1);
            at_ = end + 1;
            return s;
        }
        return word();
    }

    std::string word() {
        skip();
        const std::size_t begin = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
               std::string("(){}:;,\"").find(text_[at_]) == std::string::npos)
            ++at_;
        if (at_ == begin) fail("a name expected");
        return text_.substr(begin, at_ - begin);
    }

    void skip() {
        for (;;) {
            while (at_ < text_.size() && (std::isspace(static_cast<unsigned char>(text_[at_])) || text_[at_] == '\\')) ++at_;
            if (at_ >= text_.size() || text_.compare(at_, 2, "/*") != 0) return;
            const std::size_t end = text_.find("*/", at_ + 2);
            if (end == std::string::npos) fail("a comment not closed");
            at_ = end + 2;
        }
    }

    char peek() const { return at_ < text_.size() ? text_[at_] : '\0'; }

    void expect(char c) {
        skip();
        if (peek() != c) fail(std::string("'") + c + "' expected");
        ++at_;
    }

    [[noreturn]] void fail(const std::string& what) const {
        const std::size_t line = static_cast<std::size_t>(std::count(text_.begin(), text_.begin() + static_cast<long>(std::min(at_, text_.size())), '\n')) + 1;
        throw Error(fmt::format("{}: line {} of the cell's group: {}", source_, line, what));
    }

    std::string text_;
    std::string source_;
    std::size_t at_ = 0;
};

std::vector<double> liberty_numbers(const std::vector<std::string>& strings, const std::string& where) {
    std::vector<double> out;
    for (const std::string& s : strings) {
        std::istringstream items(s);
        std::string item;
        while (std::getline(items, item, ',')) {
            double v = 0;
            if (!plain_number(trim(item), v)) throw Error(where + ": \"" + trim(item) + "\" is not a number");
            out.push_back(v);
        }
    }
    if (out.empty()) throw Error(where + ": no numbers");
    return out;
}

bool same_index(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) return false;
    for (std::size_t i = 0; i < a.size(); ++i)
        if (std::fabs(a[i] - b[i]) > kPointShare * std::max(std::fabs(a[i]), std::fabs(b[i]))) return false;
    return true;
}

// the library's threshold attributes, from the text before its first cell
void check_thresholds(const std::string& text, const std::string& source) {
    const std::size_t end = text.find("cell (");
    const std::string header = text.substr(0, end);
    const std::map<std::string, double> wanted = {
        {"input_threshold_pct_rise", 50},     {"input_threshold_pct_fall", 50},     {"output_threshold_pct_rise", 50},
        {"output_threshold_pct_fall", 50},    {"slew_lower_threshold_pct_rise", 20}, {"slew_lower_threshold_pct_fall", 20},
        {"slew_upper_threshold_pct_rise", 80}, {"slew_upper_threshold_pct_fall", 80}, {"slew_derate_from_library", 1}};
    for (const auto& [name, value] : wanted) {
        const std::regex attribute("\\b" + name + "\\s*:\\s*([-+0-9.eE]+)\\s*;");
        std::smatch m;
        if (!std::regex_search(header, m, attribute)) throw Error(source + ": no " + name);
        double v = 0;
        if (!plain_number(m.str(1), v)) throw Error(source + ": " + name + " is \"" + m.str(1) + "\"");
        if (std::fabs(v - value) > 1e-9)
            throw Error(fmt::format("{}: {} is {}; prstk-char measure's decks take {}", source, name, v, value));
    }
}

}  // namespace

KitTiming parse_kit_timing(const std::string& text, const std::string& cell, const std::string& output,
                           const std::string& source) {
    check_thresholds(text, source);
    std::size_t at = std::string::npos;
    for (const std::string& head : {"cell (\"" + cell + "\")", "cell (" + cell + ")", "cell(\"" + cell + "\")"})
        if ((at = text.find(head)) != std::string::npos) break;
    if (at == std::string::npos) throw Error(source + ": no cell " + cell);
    LibParser parser(text.substr(at), source + ": cell " + cell);
    const LibGroup group = parser.group();

    KitTiming k;
    k.cell = cell;
    k.path = source;
    bool first = true;
    for (const LibGroup& pin : group.groups) {
        if (pin.type != "pin" || pin.args.size() != 1 || pin.args[0] != output) continue;
        for (const LibGroup& timing : pin.groups) {
            if (timing.type != "timing") continue;
            const auto related = timing.attributes.find("related_pin");
            if (related == timing.attributes.end()) throw Error(source + ": a timing group of " + output + " without related_pin");
            for (const LibGroup& table : timing.groups) {
                if (table.type != "cell_rise" && table.type != "cell_fall") continue;
                const std::string where = source + ": " + cell + " " + related->second + " to " + output + " " + table.type;
                for (const char* key : {"index_1", "index_2", "values"})
                    if (!table.complex.count(key)) throw Error(where + ": no " + key);
                const std::vector<double> i1 = liberty_numbers(table.complex.at("index_1"), where + ": index_1");
                const std::vector<double> i2 = liberty_numbers(table.complex.at("index_2"), where + ": index_2");
                const std::vector<double> values = liberty_numbers(table.complex.at("values"), where + ": values");
                if (values.size() != i1.size() * i2.size())
                    throw Error(fmt::format("{}: {} values for a {} x {} table", where, values.size(), i1.size(), i2.size()));
                if (first) {
                    k.index_1 = i1;
                    k.index_2 = i2;
                    first = false;
                } else if (!same_index(i1, k.index_1) || !same_index(i2, k.index_2)) {
                    throw Error(where + ": its index differs from the cell's other delay tables");
                }
                if (i1.size() % 2 == 0 || i2.size() % 2 == 0)
                    throw Error(fmt::format("{}: a {} x {} table has no middle entry", where, i1.size(), i2.size()));
                const std::string name = lower(related->second) + (table.type == "cell_rise" ? "_rise" : "_fall");
                if (k.middle_ns.count(name)) throw Error(where + ": given twice");
                k.middle_ns[name] = values[(i1.size() / 2) * i2.size() + i2.size() / 2];
            }
        }
    }
    if (first) throw Error(source + ": " + cell + " has no cell_rise or cell_fall table to " + output);
    k.slew_ns = k.index_1[k.index_1.size() / 2];
    k.load_pf = k.index_2[k.index_2.size() / 2];
    return k;
}

KitTiming read_kit_timing(const std::string& path, const std::string& cell, const std::string& output) {
    return parse_kit_timing(read_text(path, "Liberty file"), cell, output, path);
}

KitPins parse_kit_outputs(const std::string& text, const std::string& cell, const std::string& source) {
    std::size_t at = std::string::npos;
    for (const std::string& head : {"cell (\"" + cell + "\")", "cell (" + cell + ")", "cell(\"" + cell + "\")"})
        if ((at = text.find(head)) != std::string::npos) break;
    if (at == std::string::npos) throw Error(source + ": no cell " + cell);
    LibParser parser(text.substr(at), source + ": cell " + cell);
    const LibGroup group = parser.group();

    KitPins k;
    k.cell = cell;
    k.path = source;
    for (const LibGroup& pin : group.groups) {
        if (pin.type != "pin") continue;
        if (pin.args.size() != 1) throw Error(source + ": " + cell + " has a pin group without one name");
        const std::string& name = pin.args[0];
        const auto direction = pin.attributes.find("direction");
        if (direction == pin.attributes.end()) throw Error(source + ": pin " + name + " of " + cell + " has no direction");
        if (direction->second == "input") {
            k.inputs.push_back(name);
        } else if (direction->second == "output") {
            const auto function = pin.attributes.find("function");
            if (function == pin.attributes.end()) throw Error(source + ": output " + name + " of " + cell + " has no function");
            k.outputs.emplace_back(name, function->second);
        } else {
            throw Error(source + ": pin " + name + " of " + cell + " is of direction " + direction->second);
        }
    }
    if (k.outputs.empty()) throw Error(source + ": " + cell + " has no output pin");
    if (k.inputs.empty()) throw Error(source + ": " + cell + " has no input pin");
    for (const auto& [name, function] : k.outputs) Expression(function, k.inputs);
    k.output = k.outputs.front().first;
    k.function = k.outputs.front().second;
    return k;
}

KitPins parse_kit_pins(const std::string& text, const std::string& cell, const std::string& source) {
    KitPins k = parse_kit_outputs(text, cell, source);
    if (k.outputs.size() > 1)
        throw Error(source + ": " + cell + " has outputs " + k.outputs[0].first + " and " + k.outputs[1].first + "; one is taken");
    return k;
}

KitPins read_kit_pins(const std::string& path, const std::string& cell) {
    return parse_kit_pins(read_text(path, "Liberty file"), cell, path);
}

KitPins read_kit_outputs(const std::string& path, const std::string& cell) {
    return parse_kit_outputs(read_text(path, "Liberty file"), cell, path);
}

// LEF

namespace {

std::vector<std::vector<std::string>> lef_statements(const std::string& path) {
    const std::string text = read_text(path, "LEF file");
    std::vector<std::vector<std::string>> out;
    for (const std::string& raw : lines_of(text)) {
        const std::string line = trim(raw.substr(0, raw.find('#')));
        std::istringstream words(line);
        std::vector<std::string> statement;
        std::string w;
        while (words >> w) statement.push_back(w);
        if (!statement.empty()) out.push_back(statement);
    }
    return out;
}

double lef_number(const std::string& s, const std::string& where) {
    double v = 0;
    if (!plain_number(s, v)) throw Error(where + ": \"" + s + "\" is not a number");
    return v;
}

}  // namespace

LefMacro read_lef_macro(const std::string& path, const std::string& macro) {
    const auto statements = lef_statements(path);
    LefMacro m;
    bool inside = false, found = false, size = false;
    LefPin* pin = nullptr;
    int port = 0;
    for (const auto& s : statements) {
        if (!inside) {
            if (s[0] == "MACRO" && s.size() > 1 && s[1] == macro) inside = found = true;
            continue;
        }
        const std::string where = path + ": MACRO " + macro;
        if (s[0] == "END") {
            if (s.size() > 1 && s[1] == macro) break;
            if (pin && s.size() > 1 && s[1] == pin->name) pin = nullptr;
            else if (port > 0) --port;
            continue;
        }
        if (pin) {
            if (s[0] == "PORT") ++port;
            else if (s[0] == "DIRECTION" && s.size() > 1) pin->direction = s[1];
            else if (s[0] == "USE" && s.size() > 1) pin->use = s[1];
            else if (s[0] == "LAYER" && s.size() > 1 &&
                     std::find(pin->layers.begin(), pin->layers.end(), s[1]) == pin->layers.end())
                pin->layers.push_back(s[1]);
            continue;
        }
        if (s[0] == "PIN" && s.size() > 1) {
            m.pins.push_back({s[1], "", "", {}});
            pin = &m.pins.back();
        } else if (s[0] == "OBS") {
            ++port;
        } else if (s[0] == "SIZE") {
            if (s.size() < 4 || s[2] != "BY") throw Error(where + ": garbled SIZE");
            m.width_um = lef_number(s[1], where + ": SIZE");
            m.height_um = lef_number(s[3], where + ": SIZE");
            size = true;
        } else if (s[0] == "SITE" && s.size() > 1) {
            m.site = s[1];
        }
    }
    if (!found) throw Error(path + ": no MACRO " + macro);
    if (!size) throw Error(path + ": MACRO " + macro + " has no SIZE");
    if (m.site.empty()) throw Error(path + ": MACRO " + macro + " has no SITE");
    m.name = macro;
    return m;
}

std::pair<double, double> read_lef_site(const std::string& path, const std::string& site) {
    const auto statements = lef_statements(path);
    bool inside = false;
    for (const auto& s : statements) {
        if (!inside) {
            inside = s[0] == "SITE" && s.size() == 2 && s[1] == site;
            continue;
        }
        if (s[0] == "END") break;
        if (s[0] == "SIZE") {
            if (s.size() < 4 || s[2] != "BY") throw Error(path + ": SITE " + site + ": garbled SIZE");
            return {lef_number(s[1], path + ": SITE " + site), lef_number(s[3], path + ": SITE " + site)};
        }
    }
    throw Error(path + ": no SITE " + site + " with a SIZE");
}

// the kit side at the point

std::string KitMember::text() const {
    std::string out = cell;
    for (std::size_t i = 0; i < map.size(); ++i) out += (i == 0 ? ":" : ",") + map[i].first + "=" + map[i].second;
    return out;
}

KitMember parse_kit_member(const std::string& text) {
    static const std::regex name(R"([A-Za-z_][A-Za-z0-9_]*)");
    static const std::regex entry(R"(([A-Za-z_][A-Za-z0-9_]*)=([A-Za-z_][A-Za-z0-9_]*))");
    KitMember m;
    const std::size_t colon = text.find(':');
    m.cell = text.substr(0, colon);
    if (!std::regex_match(m.cell, name)) throw Error("kit cell \"" + text + "\": not KIT or KIT:PIN=NET,...");
    if (colon == std::string::npos) return m;
    const std::string entries = text.substr(colon + 1);
    if (entries.empty()) throw Error("kit cell \"" + text + "\": an empty pin map");
    std::istringstream items(entries);
    std::string item;
    while (std::getline(items, item, ',')) {
        std::smatch e;
        if (!std::regex_match(item, e, entry)) throw Error("kit cell \"" + text + "\": map entry \"" + item + "\" is not PIN=NET");
        for (const auto& [pin, net] : m.map)
            if (pin == e.str(1)) throw Error("kit cell \"" + text + "\": pin " + pin + " is mapped twice");
        m.map.emplace_back(e.str(1), e.str(2));
    }
    if (entries.back() == ',') throw Error("kit cell \"" + text + "\": map entry \"\" is not PIN=NET");
    return m;
}

State KitOutput::kit_state(const State& cell_state) const {
    State out;
    for (const auto& [kit_pin, cell_pin] : inputs) {
        const auto it = cell_state.find(cell_pin);
        if (it == cell_state.end()) throw Error(kit + ": its input " + kit_pin + " lies on " + cell_pin + ", which the state lacks");
        out[kit_pin] = it->second;
    }
    return out;
}

int KitOutput::eval(const State& cell_state) const {
    std::vector<std::string> pins;
    for (const auto& [kit_pin, cell_pin] : inputs) pins.push_back(kit_pin);
    return Expression(function, pins).eval(kit_state(cell_state));
}

std::vector<KitOutput> kit_outputs(const CharFigures& cell, const KitSide& side, const std::map<std::string, KitPins>& pins) {
    if (side.empty()) throw Error(cell.cell + " has no kit cell");
    auto pins_of = [&](const std::string& kit) -> const KitPins& {
        const auto it = pins.find(kit);
        if (it == pins.end()) throw Error("the pins of kit cell " + kit + " are not read");
        return it->second;
    };
    std::vector<KitOutput> found;

    // a bare kit cell takes the cell's inputs by name and stands alone
    if (side.size() == 1 && side.front().bare()) {
        const KitPins& k = pins_of(side.front().cell);
        std::vector<std::string> mine = cell.inputs, theirs = k.inputs;
        std::sort(mine.begin(), mine.end());
        std::sort(theirs.begin(), theirs.end());
        if (mine != theirs)
            throw Error(fmt::format("{} has inputs {}, {} has {}", k.cell, fmt::join(k.inputs, " "), cell.cell, fmt::join(cell.inputs, " ")));
        for (const OutputFigure& o : cell.outputs) {
            KitOutput ko;
            ko.output = o.name;
            ko.kit = k.cell;
            for (const std::string& p : k.inputs) ko.inputs.emplace_back(p, p);
            if (cell.outputs.size() == 1 && k.outputs.size() == 1) {
                ko.pin = k.outputs.front().first;
                ko.function = k.outputs.front().second;
            } else {
                const auto it = std::find_if(k.outputs.begin(), k.outputs.end(), [&](const auto& p) { return p.first == o.name; });
                if (it == k.outputs.end())
                    throw Error(fmt::format("{} has no output {}; a bare kit cell of several outputs stands for each output of {} by name",
                                            k.cell, o.name, cell.cell));
                ko.pin = it->first;
                ko.function = it->second;
            }
            found.push_back(ko);
        }
        return found;
    }

    // mapped kit cells, each pin onto a pin of the cell
    std::set<std::string> kits;
    for (const KitMember& m : side) {
        if (m.bare()) throw Error(m.cell + " has no pin map; with more than one kit cell, map each one's pins");
        if (!kits.insert(m.cell).second) throw Error("kit cell " + m.cell + " is given twice in the kit side of " + cell.cell);
        const KitPins& k = pins_of(m.cell);
        std::vector<std::pair<std::string, std::string>> inputs;
        for (const std::string& p : k.inputs) {
            const auto it = std::find_if(m.map.begin(), m.map.end(), [&](const auto& e) { return e.first == p; });
            if (it == m.map.end()) throw Error(m.text() + ": the map has no entry for pin " + p + " of " + m.cell);
            if (std::find(cell.inputs.begin(), cell.inputs.end(), it->second) == cell.inputs.end())
                throw Error(fmt::format("{}: input {} maps onto {}, which is not an input of {} ({})", m.text(), p, it->second, cell.cell,
                                        fmt::join(cell.inputs, " ")));
            inputs.emplace_back(p, it->second);
        }
        for (const auto& [pin, function] : k.outputs) {
            const auto it = std::find_if(m.map.begin(), m.map.end(), [&](const auto& e) { return e.first == pin; });
            if (it == m.map.end()) throw Error(m.text() + ": the map has no entry for pin " + pin + " of " + m.cell);
            if (std::none_of(cell.outputs.begin(), cell.outputs.end(), [&](const OutputFigure& o) { return o.name == it->second; }))
                throw Error(fmt::format("{}: output {} maps onto {}, which is not an output of {}", m.text(), pin, it->second, cell.cell));
            for (const KitOutput& f : found)
                if (f.output == it->second)
                    throw Error(fmt::format("{}: {} of {} is taken by {} {} already", m.text(), it->second, cell.cell, f.kit, f.pin));
            found.push_back({it->second, m.cell, pin, function, inputs, false});
        }
        for (const auto& [pin, net] : m.map) {
            const bool known = std::find(k.inputs.begin(), k.inputs.end(), pin) != k.inputs.end() ||
                               std::any_of(k.outputs.begin(), k.outputs.end(), [&](const auto& o) { return o.first == pin; });
            if (!known) throw Error(fmt::format("{}: {} has no pin {}", m.text(), m.cell, pin));
        }
    }

    // each output of the cell once, with the kit output's function under the map
    std::vector<KitOutput> out;
    for (const OutputFigure& o : cell.outputs) {
        const auto it = std::find_if(found.begin(), found.end(), [&](const KitOutput& f) { return f.output == o.name; });
        if (it == found.end()) throw Error("no kit cell's output maps onto " + o.name + " of " + cell.cell);
        const Expression mine(o.function, cell.inputs);
        for (const State& st : all_states(cell.inputs))
            if (it->eval(st) != mine.eval(st))
                throw Error(fmt::format("{}'s {} = {} under its map differs from {}'s {} = {} at {}", it->kit, it->pin, it->function,
                                        cell.cell, o.name, o.function, bits_of(st, cell.inputs)));
        out.push_back(*it);
    }
    return out;
}

const KitOutput& kit_output_of(const std::vector<KitOutput>& outputs, const std::string& output) {
    for (const KitOutput& k : outputs)
        if (k.output == output) return k;
    throw Error("no kit cell stands for " + output);
}

std::string KitArc::id() const {
    std::string bits;
    for (const auto& [pin, level] : start) bits += level ? '1' : '0';
    return name + " " + bits;
}

std::vector<KitArc> kit_arcs(const CharFigures& cell, const std::vector<KitOutput>& outputs) {
    std::vector<std::string> pins = cell.inputs;
    pins.push_back(cell.sleep);
    std::vector<KitArc> out;
    for (const ArcFigure& a : cell.arcs) {
        if (a.wakeup) continue;
        const KitOutput& ko = kit_output_of(outputs, a.output);
        State start = parse_when(a.start, pins);
        if (start.at(cell.sleep) != 0) throw Error(cell.path + ": the awake arc " + a.name + " starts asleep");
        start.erase(cell.sleep);
        if (!start.count(a.related)) throw Error(cell.path + ": the awake arc " + a.name + " moves " + a.related + ", not an input");

        KitArc k;
        k.name = a.name;
        k.kit = ko.kit;
        k.pin = ko.pin;
        k.start = ko.kit_state(start);
        for (const auto& [kit_pin, cell_pin] : ko.inputs)
            if (cell_pin == a.related) k.moved.push_back(kit_pin);

        // take the kit cell's own edge
        State end = start;
        end[a.related] = !end[a.related];
        const int before = ko.eval(start);
        k.edge = ko.eval(end);
        if (k.moved.empty() || k.edge == before)
            throw Error(fmt::format("{}: the arc {} from {} does not move the kit cell's output ({} {} = {})", cell.path, a.name,
                                    bits_of(start, cell.inputs), ko.kit, ko.pin, ko.function));
        k.related = k.moved.front();
        out.push_back(k);
    }
    return out;
}

std::vector<KitArc> kit_arcs(const CharFigures& cell, const Expression& kit_function) {
    if (cell.outputs.size() != 1) throw Error(cell.path + ": a kit function of one output for a cell of several");
    KitOutput ko;
    ko.output = cell.output;
    ko.kit = "kit";
    ko.pin = cell.output;
    ko.function = kit_function.text();
    for (const std::string& p : cell.inputs) ko.inputs.emplace_back(p, p);
    return kit_arcs(cell, std::vector<KitOutput>{ko});
}

Bench kit_bench(const KitPins& kit, const std::string& netlist, const Corner& corner, const std::vector<std::string>& inputs,
                double other_load_pf) {
    std::vector<std::string> mine = inputs, theirs = kit.inputs;
    std::sort(mine.begin(), mine.end());
    std::sort(theirs.begin(), theirs.end());
    if (mine != theirs)
        throw Error(fmt::format("{} has inputs {}, its deck drives {}", kit.cell, fmt::join(kit.inputs, " "), fmt::join(inputs, " ")));
    const ExtractedCell extracted = read_extracted(netlist, kit.cell);
    CellSpec spec;
    spec.name = kit.cell;
    spec.inputs = inputs;
    spec.sleep.clear();
    std::vector<std::string> ports = inputs;
    for (const auto& [pin, function] : kit.outputs) {
        spec.outputs.push_back({pin, Expression(function, inputs)});
        ports.push_back(pin);
    }
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"}) ports.push_back(supply);
    require_ports(extracted, ports);
    Bench bench{corner, netlist, extracted.ports, spec, window_of(kit_grid())};
    bench.other_load_pf = other_load_pf;
    return bench;
}

std::map<std::string, std::string> counterparts(const std::vector<Recipe>& recipes) {
    std::map<std::string, std::string> out;
    for (const Recipe& r : recipes) {
        if (out.count(r.cell)) throw Error(r.cell + " is given twice");
        std::string found;
        for (const Recipe& t : recipes)
            if (t.cell != r.cell && t.sleep.place != r.sleep.place && t.inputs == r.inputs && t.function == r.function) {
                if (!found.empty()) throw Error(r.cell + ": " + found + " and " + t.cell + " are both its counterpart at the other end");
                found = t.cell;
            }
        out[r.cell] = found;
    }
    return out;
}

std::map<std::string, KitSide> kits_of(const std::vector<std::string>& cells, const std::vector<std::string>& kits) {
    static const std::regex name(R"([A-Za-z_][A-Za-z0-9_]*)");
    std::map<std::string, KitSide> named;
    std::string bare_text;
    KitSide bare;
    for (const std::string& k : kits) {
        const std::size_t eq = k.find('=');
        const std::size_t colon = k.find(':');
        const bool for_cell = eq != std::string::npos && (colon == std::string::npos || eq < colon);
        const std::string cell = for_cell ? k.substr(0, eq) : "";
        KitMember member;
        try {
            member = parse_kit_member(for_cell ? k.substr(eq + 1) : k);
        } catch (const Error& e) {
            throw Error("--kit " + k + ": not KIT, KIT:PIN=NET,... or CELL= before either (" + e.what() + ")");
        }
        if (for_cell && !std::regex_match(cell, name)) throw Error("--kit " + k + ": not KIT, KIT:PIN=NET,... or CELL= before either");
        if (!for_cell) {
            if (!bare.empty()) throw Error("--kit " + bare_text + " and --kit " + k + ": one bare kit side serves the cells not named");
            bare = {member};
            bare_text = k;
            continue;
        }
        if (std::find(cells.begin(), cells.end(), cell) == cells.end()) throw Error("--kit " + k + ": " + cell + " is not a --cell");
        KitSide& side = named[cell];
        for (const KitMember& m : side) {
            if (m.cell == member.cell) throw Error("--kit names " + member.cell + " twice for " + cell);
            if (m.bare() || member.bare())
                throw Error("--kit names " + cell + " twice, and a bare kit cell stands alone; map each one's pins");
        }
        side.push_back(member);
    }
    std::map<std::string, KitSide> out;
    for (const std::string& c : cells) {
        const auto it = named.find(c);
        if (it != named.end()) out[c] = it->second;
        else if (!bare.empty()) out[c] = bare;
        else throw Error("no --kit for " + c);
    }
    return out;
}

std::vector<std::string> kit_cells(const KitSide& side) {
    std::vector<std::string> out;
    for (const KitMember& m : side) out.push_back(m.cell);
    return out;
}

void simulate_kit(std::vector<KitRun>& runs, const RunOptions& options, std::ostream& progress) {
    std::vector<Deck> decks;
    std::vector<std::vector<Transient>> transients(runs.size());
    std::vector<std::vector<std::string>> expected(runs.size());
    for (std::size_t r = 0; r < runs.size(); ++r) {
        KitRun& run = runs[r];
        std::set<std::string> ids;
        for (const KitArc& a : run.arcs) {
            if (!ids.insert(a.id()).second) throw Error("deck " + run.deck + ": the arc " + a.id() + " is given twice");
            transients[r].push_back({a.start, a.moved, a.related, a.edge, run.slew_ns, run.load_pf, {}, -1, a.pin});
        }
        decks.push_back(transient_deck(run.deck, run.bench, transients[r], expected[r]));
    }
    const std::vector<Run> done = run_decks(decks, options, progress);
    for (std::size_t r = 0; r < runs.size(); ++r) {
        const std::vector<TransientResult> results = read_transients(done[r], runs[r].bench, transients[r], expected[r]);
        for (std::size_t k = 0; k < results.size(); ++k) {
            if (!(results[k].delay_ns > 0))
                throw Error(fmt::format("deck {}: {}: a delay of {} ns", runs[r].deck, runs[r].arcs[k].id(), results[k].delay_ns));
            runs[r].results[runs[r].arcs[k].id()] = results[k];
        }
    }
}

// the sizing study

std::string sizing_cell(const SizingPoints& points) {
    std::istringstream words(points.made_by);
    std::string word;
    while (words >> word) {
        if (word.rfind("--cell=", 0) == 0) word = word.substr(7);
        else if (word != "--cell") continue;
        else if (!(words >> word) || word.rfind("--", 0) == 0) throw Error(points.path + ": its command gives --cell without a name");
        return word;
    }
    return "prstk_aoi21_1";
}

namespace {

// the command of a generated CSV's first line, "# generated by COMMAND; do not edit"
std::string made_by_line(const std::vector<std::string>& lines, const std::string& path) {
    const std::string head = "# generated by ";
    if (lines.empty() || lines[0].rfind(head, 0) != 0) throw Error(path + ": line 1 does not name the command that wrote it");
    std::string made_by = lines[0].substr(head.size());
    const std::size_t tail = made_by.rfind("; do not edit");
    if (tail != std::string::npos) made_by = made_by.substr(0, tail);
    return made_by;
}

// the comma-separated fields of a CSV line, trimmed, a trailing comma giving an empty last field
std::vector<std::string> csv_fields(const std::string& line) {
    std::vector<std::string> out;
    std::string item;
    std::istringstream in(line);
    while (std::getline(in, item, ',')) out.push_back(trim(item));
    if (!line.empty() && line.back() == ',') out.push_back("");
    return out;
}

}  // namespace

SizingPoints read_sizing_points(const std::string& path) {
    const std::string text = read_text(path, "points file of the sizing study (prstk-char size writes it)");
    const std::vector<std::string> lines = lines_of(text);
    SizingPoints p;
    p.path = path;
    p.made_by = made_by_line(lines, path);

    std::vector<std::string> columns;
    std::map<std::string, std::size_t> column;
    for (std::size_t n = 1; n < lines.size(); ++n) {
        const std::string line = trim(lines[n]);
        if (line.empty() || line[0] == '#') continue;
        const std::string at = fmt::format("{}: line {}", path, n + 1);
        if (columns.empty()) {
            columns = csv_fields(line);
            for (std::size_t i = 0; i < columns.size(); ++i) column[columns[i]] = i;
            for (const char* name : {"gate", "gate_w_um", "place", "split", "w_um", "corner", "leak_pw", "worst_ps", "product_pw_ps"})
                if (!column.count(name)) throw Error(at + ": the header has no column " + name);
            continue;
        }
        const std::vector<std::string> c = csv_fields(line);
        if (c.size() != columns.size())
            throw Error(fmt::format("{}: {} fields, the header has {}", at, c.size(), columns.size()));
        auto get = [&](const std::string& name) { return c[column.at(name)]; };
        auto num = [&](const std::string& name) {
            double v = 0;
            if (!plain_number(get(name), v)) throw Error(at + ": " + name + " \"" + get(name) + "\" is not a number");
            return v;
        };
        SizingPoint s;
        const double gate = num("gate");
        if (gate < 1 || gate != std::floor(gate)) throw Error(at + ": gate \"" + get("gate") + "\" is no whole size");
        s.gate = static_cast<int>(gate);
        s.gate_w_um = num("gate_w_um");
        s.place = get("place");
        if (s.place != "rail" && s.place != "output") throw Error(at + ": place \"" + s.place + "\" is not rail or output");
        if (get("split") != "split" && get("split") != "single")
            throw Error(at + ": split \"" + get("split") + "\" is not split or single");
        s.split = get("split") == "split";
        s.w_um = num("w_um");
        s.corner = get("corner");
        if (s.corner.empty()) throw Error(at + ": no corner");
        s.leak_pw = num("leak_pw");
        s.worst_ps = num("worst_ps");
        s.product = num("product_pw_ps");
        s.line = static_cast<int>(n + 1);
        p.points.push_back(s);
    }
    if (columns.empty()) throw Error(path + ": no header");
    if (p.points.empty()) throw Error(path + ": no point");
    return p;
}

// the vector sweep's schematic pass

SweepVectors read_sweep_vectors(const std::string& path, const std::string& cell, const std::vector<std::string>& corners) {
    const std::string text = read_text(path, "figures file of the vector sweep (prstk-char sweep writes it)");
    const std::vector<std::string> lines = lines_of(text);
    SweepVectors f;
    f.path = path;
    f.made_by = made_by_line(lines, path);

    std::vector<std::string> columns;
    std::map<std::string, std::size_t> column;
    std::map<std::string, int> line_of;  // vector and state -> line
    for (std::size_t n = 1; n < lines.size(); ++n) {
        const std::string line = trim(lines[n]);
        if (line.empty() || line[0] == '#') continue;
        const std::string at = fmt::format("{}: line {}", path, n + 1);
        const std::vector<std::string> c = csv_fields(line);
        if (columns.empty()) {
            columns = c;
            for (std::size_t i = 0; i < columns.size(); ++i) column[columns[i]] = i;
            std::vector<std::string> needed = {"pass", "cell", "vector", "variant", "may_take", "state"};
            for (const std::string& corner : corners) needed.push_back(corner + "_pw");
            for (const std::string& name : needed)
                if (!column.count(name)) throw Error(at + ": the header has no column " + name);
            continue;
        }
        if (c.size() != columns.size()) throw Error(fmt::format("{}: {} fields, the header has {}", at, c.size(), columns.size()));
        auto get = [&](const std::string& name) { return c[column.at(name)]; };
        if (get("pass") != "schematic" || get("cell") != cell) continue;
        const std::string bits = get("vector");
        if (bits.empty() || bits.find_first_not_of("01") != std::string::npos)
            throw Error(at + ": vector \"" + bits + "\" is not a string of 0 and 1");
        const std::string state = get("state");
        if (state != "asleep" && state != "awake") throw Error(at + ": state \"" + state + "\" is not asleep or awake");
        if (get("may_take") != "yes" && get("may_take") != "no")
            throw Error(at + ": may_take \"" + get("may_take") + "\" is not yes or no");
        if (line_of.count(bits + " " + state))
            throw Error(fmt::format("{}: vector {} {} is given on line {} too", at, bits, state, line_of.at(bits + " " + state)));
        line_of[bits + " " + state] = static_cast<int>(n + 1);
        auto it = std::find_if(f.vectors.begin(), f.vectors.end(), [&](const SweepVector& v) { return v.bits == bits; });
        if (it == f.vectors.end()) {
            f.vectors.push_back({bits, get("variant"), get("may_take") == "no", {}, {}});
            it = f.vectors.end() - 1;
        } else if (it->variant != get("variant") || it->header != (get("may_take") == "no")) {
            const std::string other = bits + (state == "asleep" ? " awake" : " asleep");
            throw Error(fmt::format("{}: vector {} has another variant or may_take than on line {}", at, bits, line_of.at(other)));
        }
        for (const std::string& corner : corners) {
            double v = 0;
            if (!plain_number(get(corner + "_pw"), v) || !(v > 0))
                throw Error(at + ": " + corner + "_pw \"" + get(corner + "_pw") + "\" is not a positive number");
            (state == "asleep" ? it->asleep_pw : it->awake_pw)[corner] = v;
        }
    }
    if (columns.empty()) throw Error(path + ": no header");
    if (f.vectors.empty()) throw Error(path + ": no schematic row of " + cell);
    for (const SweepVector& v : f.vectors)
        if (v.asleep_pw.empty() || v.awake_pw.empty())
            throw Error(path + ": vector " + v.bits + " of " + cell + " lacks its " + (v.asleep_pw.empty() ? "asleep" : "awake") + " row");
    return f;
}

const SizingPoint& sizing_optimum(const std::vector<SizingPoint>& group) {
    if (group.empty()) throw Error("sizing optimum: no points");
    const SizingPoint& first = group.front();
    for (std::size_t i = 0; i < group.size(); ++i) {
        const SizingPoint& p = group[i];
        if (p.gate != first.gate || p.place != first.place || p.split != first.split || p.corner != first.corner)
            throw Error(fmt::format("sizing optimum: the point of line {} is not of the group of line {}", p.line, first.line));
        if (!(p.product > 0) || !(p.w_um > 0))
            throw Error(fmt::format("sizing optimum: line {}: W {} um and leakage x delay {} pW x ps", p.line, p.w_um, p.product));
        for (std::size_t j = 0; j < i; ++j)
            if (std::fabs(group[j].w_um - p.w_um) < 1e-9)
                throw Error(fmt::format("sizing optimum: W {} um given twice (lines {} and {})", p.w_um, group[j].line, p.line));
    }
    double least = first.product;
    for (const SizingPoint& p : group) least = std::min(least, p.product);
    const SizingPoint* best = nullptr;
    for (const SizingPoint& p : group)
        if (p.product <= least * (1 + kAlikeShare) && (!best || p.w_um < best->w_um)) best = &p;
    return *best;
}

std::vector<SizingPoint> sizing_optima(const SizingPoints& points, bool split, const std::vector<std::string>& corners) {
    std::set<int> gates;
    for (const SizingPoint& p : points.points) gates.insert(p.gate);
    std::vector<SizingPoint> out;
    for (int gate : gates)
        for (const char* place : {"rail", "output"})
            for (const std::string& corner : corners) {
                std::vector<SizingPoint> group;
                for (const SizingPoint& p : points.points)
                    if (p.gate == gate && p.place == place && p.split == split && p.corner == corner) group.push_back(p);
                if (group.empty())
                    throw Error(fmt::format("{}: no point of gate {}x, {} end, {}, at {}", points.path, gate, place,
                                            split ? "split" : "single", corner));
                for (const SizingPoint& p : group)
                    if (std::fabs(p.gate_w_um - group.front().gate_w_um) > 1e-9)
                        throw Error(fmt::format("{}: line {}: gate {}x has gate W {} um, line {} gives {} um", points.path,
                                                p.line, gate, p.gate_w_um, group.front().line, group.front().gate_w_um));
                out.push_back(sizing_optimum(group));
            }
    return out;
}

namespace {

const SizingPoint& optimum_at(const std::vector<SizingPoint>& optima, int gate, const std::string& place,
                              const std::string& corner) {
    for (const SizingPoint& p : optima)
        if (p.gate == gate && p.place == place && p.corner == corner) return p;
    throw Error(fmt::format("no optimum of gate {}x, {} end, at {}", gate, place, corner));
}

std::vector<int> gates_of(const std::vector<SizingPoint>& optima) {
    std::set<int> gates;
    for (const SizingPoint& p : optima) gates.insert(p.gate);
    return {gates.begin(), gates.end()};
}

std::string place_name(const std::string& place) { return place == "rail" ? "rail end" : "output end"; }

}  // namespace

std::string sizing_table(const std::vector<SizingPoint>& optima, const std::vector<std::string>& corners) {
    std::vector<std::string> head = {"gate", "gate nfet W, um"};
    for (const char* place : {"rail", "output"})
        for (const std::string& c : corners) head.push_back(place_name(place) + ", " + c);
    std::vector<std::vector<std::string>> rows;
    for (int gate : gates_of(optima)) {
        std::vector<std::string> row = {fmt::format("{}x", gate), ""};
        for (const char* place : {"rail", "output"})
            for (const std::string& c : corners) {
                const SizingPoint& p = optimum_at(optima, gate, place, c);
                row[1] = fmt::format("{:.3f}", p.gate_w_um);
                row.push_back(fmt::format("{:.3f} ({})", p.w_um, sig(p.product)));
            }
        rows.push_back(row);
    }
    std::ostringstream out;
    markdown(out, head, rows);
    return out.str();
}

std::string sizing_svg(const std::vector<SizingPoint>& optima, const std::vector<std::string>& corners,
                       const std::string& cell, double cell_gate_w_um, double cell_w_um, const std::string& command) {
    if (optima.empty() || corners.empty()) throw Error("sizing plot: no optimum");
    const std::vector<int> gates = gates_of(optima);
    const double panel_w = 280, panel_h = 220, left = 70, top = 40, gap = 50;
    const double width = left + static_cast<double>(corners.size()) * (panel_w + gap), height = top + panel_h + 90;
    double x_max = cell_gate_w_um, y_max = cell_w_um;
    for (const SizingPoint& p : optima) {
        x_max = std::max(x_max, p.gate_w_um);
        y_max = std::max(y_max, p.w_um);
    }
    x_max *= 1.15;
    y_max = std::ceil(y_max * 1.1 * 2) / 2;
    const struct {
        const char* place;
        const char* colour;
    } series[] = {{"rail", "#1f4e9a"}, {"output", "#b8412c"}};

    std::ostringstream s;
    s << fmt::format(R"(<svg xmlns="http://www.w3.org/2000/svg" width="{:.0f}" height="{:.0f}" font-family="DejaVu Sans, sans-serif" font-size="12">)",
                     width, height)
      << "\n<desc>generated by " << xml_text(command) << "; do not edit</desc>\n"
      << fmt::format(R"(<rect width="{:.0f}" height="{:.0f}" fill="white"/>)", width, height) << "\n";
    for (std::size_t c = 0; c < corners.size(); ++c) {
        const double x0 = left + static_cast<double>(c) * (panel_w + gap), y0 = top + panel_h;
        auto px = [&](double x) { return x0 + x / x_max * panel_w; };
        auto py = [&](double y) { return y0 - y / y_max * panel_h; };
        s << fmt::format(R"(<text x="{:.1f}" y="{:.1f}" text-anchor="middle" font-weight="bold">{}</text>)", x0 + panel_w / 2,
                         top - 15, xml_text(corners[c]))
          << "\n";
        s << fmt::format(R"(<rect x="{:.1f}" y="{:.1f}" width="{:.1f}" height="{:.1f}" fill="none" stroke="black"/>)", x0, top,
                         panel_w, panel_h)
          << "\n";
        for (double y = 0; y <= y_max + 1e-9; y += 0.5)
            s << fmt::format(R"(<line x1="{:.1f}" y1="{:.1f}" x2="{:.1f}" y2="{:.1f}" stroke="#ddd"/><text x="{:.1f}" y="{:.1f}" text-anchor="end">{:.1f}</text>)",
                             x0, py(y), x0 + panel_w, py(y), x0 - 5, py(y) + 4, y)
              << "\n";
        for (int g : gates) {
            const double w = optimum_at(optima, g, "rail", corners[c]).gate_w_um;
            s << fmt::format(R"(<line x1="{:.1f}" y1="{:.1f}" x2="{:.1f}" y2="{:.1f}" stroke="#ddd"/><text x="{:.1f}" y="{:.1f}" text-anchor="middle">{:.2f}</text>)",
                             px(w), top, px(w), y0, px(w), y0 + 16, w)
              << "\n";
        }
        s << fmt::format(R"(<text x="{:.1f}" y="{:.1f}" text-anchor="middle">gate nfet W, um</text>)", x0 + panel_w / 2, y0 + 34)
          << "\n";
        if (c == 0)
            s << fmt::format(R"svg(<text x="{:.1f}" y="{:.1f}" text-anchor="middle" transform="rotate(-90 {:.1f} {:.1f})">optimal sleep W, um</text>)svg",
                             x0 - 45, top + panel_h / 2, x0 - 45, top + panel_h / 2)
              << "\n";
        for (std::size_t k = 0; k < 2; ++k) {
            std::string points, marks;
            for (int g : gates) {
                const SizingPoint& p = optimum_at(optima, g, series[k].place, corners[c]);
                // the two places stand side by side where they share a point
                const double x = px(p.gate_w_um) + (k == 0 ? -3.0 : 3.0), y = py(p.w_um);
                points += fmt::format("{:.1f},{:.1f} ", x, y);
                marks += k == 0 ? fmt::format(R"(<circle class="{}" cx="{:.1f}" cy="{:.1f}" r="4" fill="{}"/>)", series[k].place, x, y,
                                              series[k].colour)
                                : fmt::format(R"(<rect class="{}" x="{:.1f}" y="{:.1f}" width="7" height="7" fill="{}"/>)",
                                              series[k].place, x - 3.5, y - 3.5, series[k].colour);
            }
            s << fmt::format(R"(<polyline points="{}" fill="none" stroke="{}" stroke-width="2"/>)", trim(points), series[k].colour)
              << marks << "\n";
        }
        const double cx = px(cell_gate_w_um), cy = py(cell_w_um);
        s << fmt::format(R"(<path class="cell" d="M {:.1f} {:.1f} L {:.1f} {:.1f} L {:.1f} {:.1f} L {:.1f} {:.1f} Z" fill="none" stroke="black" stroke-width="1.5"/>)",
                         cx, cy - 7, cx + 7, cy, cx, cy + 7, cx - 7, cy)
          << "\n";
    }
    const double ly = top + panel_h + 62;
    s << fmt::format(R"(<circle cx="{:.1f}" cy="{:.1f}" r="4" fill="{}"/><text x="{:.1f}" y="{:.1f}">rail end</text>)", left, ly,
                     series[0].colour, left + 10, ly + 4)
      << "\n";
    s << fmt::format(R"(<rect x="{:.1f}" y="{:.1f}" width="7" height="7" fill="{}"/><text x="{:.1f}" y="{:.1f}">output end</text>)",
                     left + 106.5, ly - 3.5, series[1].colour, left + 120, ly + 4)
      << "\n";
    s << fmt::format(R"(<path d="M {:.1f} {:.1f} L {:.1f} {:.1f} L {:.1f} {:.1f} L {:.1f} {:.1f} Z" fill="none" stroke="black" stroke-width="1.5"/><text x="{:.1f}" y="{:.1f}">{}, as built</text>)",
                     left + 230, ly - 7, left + 237, ly, left + 230, ly + 7, left + 223, ly, left + 244, ly + 4, xml_text(cell))
      << "\n";
    s << "</svg>\n";
    return s.str();
}

std::string lower_of(const std::string& a, double a_value, const std::string& b, double b_value) {
    if (!std::isfinite(a_value) || !std::isfinite(b_value)) throw Error("lower of " + a + " and " + b + ": a figure that is not a number");
    const double least = std::min(std::fabs(a_value), std::fabs(b_value));
    if (std::fabs(a_value - b_value) <= kAlikeShare * least) return "alike";
    return a_value < b_value ? a : b;
}

std::string without_jobs(const std::string& command) {
    std::istringstream words(command);
    std::vector<std::string> kept;
    std::string w;
    while (words >> w) {
        const std::size_t eq = w.find('=');
        const std::string option = w.substr(0, eq);
        const bool jobs = option.size() > 2 && option.rfind("--", 0) == 0 && option.size() >= 6 &&
                          option.compare(option.size() - 4, 4, "jobs") == 0;
        if (!jobs) {
            kept.push_back(w);
            continue;
        }
        if (eq == std::string::npos) words >> w;
    }
    std::string out;
    for (const std::string& k : kept) out += (out.empty() ? "" : " ") + k;
    return out;
}

// the pages

namespace {

struct Sheet {
    std::string cell;
    Recipe recipe;
    CellSpec spec;  // with its schematic, for its levels asleep
    std::string schematic_path;
    LefMacro lef;
    std::string lef_path;
    std::map<std::string, CharFigures> chars;       // by corner
    std::map<std::string, StandbyFigures> standby;  // by corner
    std::string standby_folder;                     // the bench's folder, less the corner
    std::string bench;
    KitSide side;                      // its kit cells
    std::vector<KitOutput> kit_outputs;  // the kit cell of each output
    std::string counterpart;  // the same gate with its sleep devices at the other end; none when empty
    bool in_study = false;    // the sizing study's core has this cell's function
    SweepVectors vectors;  // the sweep's schematic pass
    std::vector<std::pair<std::string, int>> rests;  // each stage and its level asleep at the standby vector
    double gate_w_um = 0;  // the core's nfet W where every nfet of the core has the same, else 0
    bool one_output() const { return recipe.outputs.size() == 1; }
    bool one_stage() const { return spec.one_stage; }
    bool one_kit() const { return side.size() == 1; }
    double area_um2() const { return lef.width_um * lef.height_um; }
};

struct Kit {
    std::string cell;
    LefMacro lef;
    std::string lef_path;
    std::pair<double, double> site;
    std::string site_path;
    KitPins pins;
    std::map<std::string, KitRun> runs;       // by corner
    std::string netlist;
    double area_um2() const { return lef.width_um * lef.height_um; }
};

std::string pdk_path(const std::string& tail) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set; the kit's Liberty and LEF lie under it");
    return std::string(root) + "/sky130A/libs.ref/" + kKitLibrary + "/" + tail;
}

// a path under the kit as the page shows it, the same on every machine
std::string pdk_shown(const std::string& path) {
    const char* root = std::getenv("PDK_ROOT");
    const std::string prefix = root ? std::string(root) + "/" : "";
    if (!prefix.empty() && path.rfind(prefix, 0) == 0) return "$PDK_ROOT/" + path.substr(prefix.size());
    return path;
}

std::string vector_words(const Recipe& r, const std::string& bits) {
    std::string pins;
    for (const std::string& p : r.inputs) pins += (pins.empty() ? "" : " ") + p;
    return pins + " = " + bits;
}

// "a", "a and b", "a, b and c"
std::string listed(const std::vector<std::string>& items) {
    std::string out;
    for (std::size_t i = 0; i < items.size(); ++i)
        out += (i == 0 ? "" : i + 1 == items.size() ? " and " : ", ") + items[i];
    return out;
}

const TransientResult& kit_result(const std::map<std::string, Kit>& kits, const std::string& corner, const KitArc& arc) {
    const KitRun& run = kits.at(arc.kit).runs.at(corner);
    const auto it = run.results.find(arc.id());
    if (it == run.results.end()) throw Error("deck " + run.deck + " ran no arc " + arc.id());
    return it->second;
}

// whether the kit output gives the cell output's function at every state
bool same_function(const KitOutput& k, const CharFigures& c) {
    const Expression mine(c.output_of(k.output).function, c.inputs);
    for (const State& st : all_states(c.inputs))
        if (k.eval(st) != mine.eval(st)) return false;
    return true;
}

KitArc kit_arc_of(const Sheet& s, const CharFigures& c, const ArcFigure& a) {
    for (const KitArc& k : kit_arcs(c, s.kit_outputs))
        if (k.name == a.name) return k;
    throw Error(c.path + ": no awake arc " + a.name);
}

double mean_awake_energy(const CharFigures& c) {
    double sum = 0;
    int n = 0;
    for (const ArcFigure& a : c.arcs)
        if (!a.wakeup) {
            sum += a.energy_pj;
            ++n;
        }
    if (n == 0) throw Error(c.path + ": no awake arc");
    return sum / n;
}

const ArcFigure& wakeup_arc(const CharFigures& c) {
    for (const ArcFigure& a : c.arcs)
        if (a.wakeup) return a;
    throw Error(c.path + ": no wake-up arc");
}

// the kit side's arcs with their delays, named by the kit's pins; `related` holds the kit cell
// where the side has several
std::vector<ArcFigure> kit_figures(const Sheet& s, const std::map<std::string, Kit>& kits, const std::string& corner,
                                   const CharFigures& c) {
    std::vector<ArcFigure> arcs;
    for (const KitArc& k : kit_arcs(c, s.kit_outputs)) {
        ArcFigure a;
        a.name = k.name;
        a.related = s.one_kit() ? k.related : k.kit + " " + k.related;
        a.output = k.pin;
        a.edge = k.edge ? "rise" : "fall";
        a.delay_ns = kit_result(kits, corner, k).delay_ns;
        arcs.push_back(a);
    }
    return arcs;
}

std::string sleep_words(const Recipe& r, const std::string& output) {
    const std::string w = fmt::format("W {:.2f} um", r.sleep.w_um);
    if (r.sleep.split) return fmt::format("one sleep nfet of {} at the {} end of each branch", w, r.sleep.place);
    if (r.sleep.place == "rail") return fmt::format("one sleep nfet of {} between the whole pull-down and VGND", w);
    return fmt::format("one sleep nfet of {} between {} and the whole pull-down", w, output);
}

// the stages of a cell of several that rest at `level` asleep
std::vector<std::string> stages_at(const Sheet& s, int level) {
    std::vector<std::string> out;
    for (const auto& [stage, rest] : s.rests)
        if (rest == level) out.push_back(stage);
    return out;
}

// a count in words where it is small
std::string count_words(std::size_t n) {
    static const char* words[] = {"no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine"};
    return n < 10 ? words[n] : std::to_string(n);
}

std::string stage_words(const Sheet& s) {
    const Recipe& r = s.recipe;
    const std::vector<std::string> footed = stages_at(s, 1), headed = stages_at(s, 0);
    std::string out = fmt::format("It has {} stages, {}.", count_words(s.rests.size()), listed(r.stages));
    if (!footed.empty())
        out += fmt::format(" Each stage that rests at 1 asleep at the standby vector ({}) has a sleep nfet of W {:.2f} um at the {} "
                           "end of its pull-down, driven by SLEEP_B, which the cell makes from SLEEP.",
                           listed(footed), r.sleep.w_of(true), r.sleep.place);
    if (!headed.empty())
        out += fmt::format(" Each stage that rests at 0 there ({}) has a sleep pfet of W {:.2f} um at the {} end of its pull-up, "
                           "driven by SLEEP.",
                           listed(headed), r.sleep.w_of(false), r.sleep.place);
    return out;
}

// the kit side as a sentence names it
std::string side_words(const Sheet& s) {
    if (s.one_kit()) return s.side.front().cell;
    std::vector<std::string> parts;
    for (const KitMember& m : s.side) {
        std::vector<std::string> outs;
        for (const KitOutput& k : s.kit_outputs)
            if (k.kit == m.cell) outs.push_back(k.output);
        parts.push_back(m.cell + " for " + listed(outs));
    }
    std::string out;
    for (std::size_t i = 0; i < parts.size(); ++i) out += (i == 0 ? "" : " beside ") + parts[i];
    return out;
}

std::string standby_source(const Sheet& s, const std::vector<std::string>& corners) {
    std::string folders;
    for (const std::string& c : corners) folders += (folders.empty() ? "" : " and ") + s.standby.at(c).folder;
    return fmt::format("`{}`, the command.log of run folders {}", s.standby.at(corners.front()).command, folders);
}

std::string char_source(const CharFigures& c) {
    return fmt::format("{}, made by `{}`", c.path, without_jobs(c.made_by));
}

std::string level_words(int level) { return level == kFloats ? "floats" : std::to_string(level); }

// why a cell of several stages has no wake-up arc, where its levels asleep say
std::string wakeup_words(const Sheet& s) {
    for (State st : all_states(s.spec.inputs)) {
        st[s.spec.sleep] = 1;
        const Levels levels = cell_levels(s.spec, st);
        for (const OutputSpec& o : s.spec.outputs)
            if (levels.outputs.at(o.name) == kFloats && levels.defined()) return "";
    }
    return ", and at every vector where an output of this cell floats asleep a gate inside it floats too (the function table above)";
}

std::string sheet_text(const Sheet& s, const Sheet* other, const std::map<std::string, Kit>& kits, const KitTiming& point,
                       const std::vector<std::string>& corners, const std::vector<SizingPoint>& optima, const SizingPoints& sizing,
                       const std::string& command) {
    const CharFigures& first = s.chars.at(corners.front());
    const Recipe& r = s.recipe;
    const std::string out_fn = r.function.at(first.output);
    const Kit& kit = kits.at(s.side.front().cell);
    const std::string side = side_words(s);
    // a kit side of several cells is no one counterpart of the cell
    const std::string context = s.one_kit() ? "" : " (context)";
    std::vector<std::string> output_names;
    for (const OutputFigure& o : first.outputs) output_names.push_back(o.name);
    std::ostringstream md;
    md << "<!-- generated by " << command << "; do not edit -->\n\n";
    md << "# " << s.cell << "\n\n";
    if (s.one_output()) {
        md << fmt::format("{} gives {} = {}. Its pull-down holds {}, driven by SLEEP_B, which the cell makes from {}. You use it "
                          "in place of {} in a block that idles most of the time. This page gives the cell as built, extracted and "
                          "characterised.\n\n",
                          s.cell, first.output, out_fn, sleep_words(r, first.output), first.sleep, kit.cell);
    } else {
        std::vector<std::string> functions;
        for (const OutputFigure& o : first.outputs) functions.push_back(o.name + " = " + r.function.at(o.name));
        md << fmt::format("{} gives {}. {} You use it in place of {} in a block that idles most of the time. This page gives "
                          "the cell as built, extracted and characterised.\n\n",
                          s.cell, listed(functions), stage_words(s), side);
    }

    // function
    md << "## Function\n\n";
    std::string inputs;
    for (const std::string& p : r.inputs) inputs += (inputs.empty() ? "" : " ") + p;
    if (s.one_output() && s.one_stage()) {
        markdown(md, {first.sleep, inputs, first.output},
                 {{"0", "any", out_fn},
                  {"1", first.standby + ", the standby vector", "1"},
                  {"1", "any other", fmt::format("1 where {} is 1, floating where it is 0", out_fn)}});
        md << fmt::format("\nTo put the cell to sleep, set {} and then raise {}. To wake it, lower {} and then release the inputs. "
                          "The Verilog model gives x asleep at any other vector. The function and the standby vector are those of "
                          "cells/{}/recipe.toml.\n\n",
                          vector_words(r, first.standby), first.sleep, first.sleep, s.cell);
    } else {
        std::vector<std::string> head = {first.sleep, inputs};
        head.insert(head.end(), output_names.begin(), output_names.end());
        head.push_back("gates inside that float");
        std::vector<std::vector<std::string>> rows;
        std::vector<std::string> awake = {"0", "any"};
        for (const OutputFigure& o : first.outputs) awake.push_back(r.function.at(o.name));
        awake.push_back("none");
        rows.push_back(awake);
        std::vector<std::string> pins = first.inputs;
        pins.push_back(first.sleep);
        std::vector<std::string> rest = {"1", first.standby + ", the standby vector"};
        for (const OutputFigure& o : first.outputs) rest.push_back(std::to_string(o.rest));
        rest.push_back("none");
        rows.push_back(rest);
        bool undefined = false;
        for (State st : all_states(first.inputs)) {
            const std::string bits = bits_of(st, first.inputs);
            if (bits == first.standby) continue;
            st[first.sleep] = 1;
            const Levels levels = cell_levels(s.spec, st);
            std::vector<std::string> row = {"1", bits};
            for (const OutputFigure& o : first.outputs) row.push_back(level_words(levels.outputs.at(o.name)));
            row.push_back(levels.defined() ? "none" : listed(levels.floating_gates));
            undefined = undefined || !levels.defined();
            rows.push_back(row);
        }
        markdown(md, head, rows);
        std::vector<std::string> rests;
        for (const OutputFigure& o : first.outputs)
            rests.push_back(fmt::format(rests.empty() ? "{} rests at {}" : "{} at {}", o.name, o.rest));
        md << fmt::format("\nTo put the cell to sleep, set {} and then raise {}. To wake it, lower {} and then release the inputs. "
                          "Asleep at the standby vector each stage is held at its level by the side that its sleep device leaves "
                          "whole, so {}, and a gate that they feed sees a firm level.",
                          vector_words(r, first.standby), first.sleep, first.sleep, listed(rests));
        for (const OutputFigure& o : first.outputs) {
            const auto chained = r.chain.find(o.name);
            if (chained == r.chain.end()) continue;
            md << fmt::format(" In a chain {} drives the next cell's {}, which {} holds at {}, the level of that input in the standby "
                              "vector.",
                              o.name, chained->second, o.name, o.rest);
        }
        md << fmt::format(" At any other vector asleep a stage whose driving side is cut floats{}. The Verilog model gives x on "
                          "every output asleep at any other vector, and the Liberty gives each output's function awake. The "
                          "function and the standby vector are those of cells/{}/recipe.toml, and the levels asleep come from the "
                          "switches of {}.\n\n",
                          undefined ? ", and where it drives a gate inside the cell that gate floats too, so the cell's "
                                      "levels and leakage there are not defined and no figure here covers them"
                                    : "",
                          s.cell, s.schematic_path);
    }

    // pins
    md << "## Pins\n\n";
    {
        std::vector<std::string> head = {"pin", "direction", "use", "layers"};
        for (const std::string& c : corners) head.push_back("capacitance at " + c + ", rise / fall, fF");
        std::vector<std::vector<std::string>> rows;
        for (const LefPin& p : s.lef.pins) {
            std::string direction = "supply";
            if (std::find(first.inputs.begin(), first.inputs.end(), p.name) != first.inputs.end() || p.name == first.sleep)
                direction = "input";
            else if (std::find(output_names.begin(), output_names.end(), p.name) != output_names.end())
                direction = "output";
            if (!p.direction.empty() && lower(p.direction) != direction && direction != "supply")
                throw Error(fmt::format("{}: pin {} is {} in the LEF and {} in {}", s.lef_path, p.name, p.direction, direction, first.path));
            std::string layers;
            for (const std::string& l : p.layers) layers += (layers.empty() ? "" : ", ") + l;
            std::vector<std::string> row = {p.name, direction, lower(p.use), layers};
            for (const std::string& c : corners) {
                const auto cap = s.chars.at(c).capacitance_pf.find(p.name);
                row.push_back(cap == s.chars.at(c).capacitance_pf.end()
                                  ? ""
                                  : fmt::format("{} / {}", sig(cap->second.first * 1000), sig(cap->second.second * 1000)));
            }
            rows.push_back(row);
        }
        for (const std::string& o : output_names)
            if (std::none_of(s.lef.pins.begin(), s.lef.pins.end(), [&](const LefPin& p) { return p.name == o; }))
                throw Error(s.lef_path + ": " + s.cell + " has no pin " + o);
        markdown(md, head, rows);
        md << fmt::format("\nThe pins and layers are those of {}. Each capacitance is the charge that the pin's source delivers "
                          "over its edge, over VDD ({}).\n\n",
                          s.lef_path, char_source(first));
    }

    // size
    md << "## Size\n\n";
    const double cell_sites = s.lef.width_um / kit.site.first;
    if (s.one_kit()) {
        markdown(md, {"", s.cell, kit.cell},
                 {{"width x height, um", fmt::format("{:.2f} x {:.2f}", s.lef.width_um, s.lef.height_um),
                   fmt::format("{:.2f} x {:.2f}", kit.lef.width_um, kit.lef.height_um)},
                  {"sites", fmt::format("{:g} of {}", std::round(cell_sites), s.lef.site),
                   fmt::format("{:g} of {}", std::round(kit.lef.width_um / kit.site.first), kit.lef.site)},
                  {"area, um2", fmt::format("{:.2f}", s.area_um2()), fmt::format("{:.2f}", kit.area_um2())},
                  {"area against the kit cell", ratio(s.area_um2() / kit.area_um2()), "1"}});
        md << fmt::format("\n{} spans two rows of the kit's height. The sizes come from {} and {}, the site of the kit cell from {}.\n\n",
                          s.cell, s.lef_path, pdk_shown(kit.lef_path), pdk_shown(kit.site_path));
    } else {
        std::vector<std::string> head = {"", s.cell};
        std::vector<std::vector<std::string>> rows = {
            {"width x height, um", fmt::format("{:.2f} x {:.2f}", s.lef.width_um, s.lef.height_um)},
            {"sites", fmt::format("{:g} of {}", std::round(cell_sites), s.lef.site)},
            {"area, um2", fmt::format("{:.2f}", s.area_um2())},
            {"area against the kit side", ""}};
        double width = 0, area = 0, sites = 0;
        for (const KitMember& m : s.side) {
            const Kit& k = kits.at(m.cell);
            if (k.lef.site != kit.lef.site || std::fabs(k.lef.height_um - kit.lef.height_um) > 1e-6)
                throw Error(fmt::format("{}: {} and {} are of other sites or heights", pdk_shown(k.lef_path), k.cell, kit.cell));
            head.push_back(k.cell);
            rows[0].push_back(fmt::format("{:.2f} x {:.2f}", k.lef.width_um, k.lef.height_um));
            rows[1].push_back(fmt::format("{:g} of {}", std::round(k.lef.width_um / k.site.first), k.lef.site));
            rows[2].push_back(fmt::format("{:.2f}", k.area_um2()));
            rows[3].push_back("");
            width += k.lef.width_um;
            area += k.area_um2();
            sites += std::round(k.lef.width_um / k.site.first);
        }
        head.push_back("kit side");
        rows[0].push_back(fmt::format("{:.2f} x {:.2f}", width, kit.lef.height_um));
        rows[1].push_back(fmt::format("{:g} of {}", sites, kit.lef.site));
        rows[2].push_back(fmt::format("{:.2f}", area));
        rows[3][1] = ratio(s.area_um2() / area);
        rows[3].push_back("1");
        markdown(md, head, rows);
        md << fmt::format("\n{} spans two rows of the kit's height. The kit side is its {} kit cells side by side in one row, so "
                          "its width, sites and area are their sums. The sizes come from {} and {}, the site of the kit cells from "
                          "{}.\n\n",
                          s.cell, count_words(s.side.size()), s.lef_path, pdk_shown(kit.lef_path), pdk_shown(kit.site_path));
    }

    // standby leakage
    md << "## Standby leakage\n\n";
    if (s.one_kit())
        md << fmt::format("The standby bench holds the inputs at {} and sets the cell asleep ({} at VDD) and awake ({} at 0 V) beside {} "
                          "at every vector, each on its extracted netlist. Each figure is the power that VPWR and VPB deliver.\n\n",
                          first.standby, first.sleep, first.sleep, kit.cell);
    else
        md << fmt::format("The standby bench holds the inputs at {} and sets the cell asleep ({} at VDD) and awake ({} at 0 V) beside "
                          "its kit side, {}, at every vector, each on its extracted netlist. Each kit cell takes the inputs through "
                          "its pin map, and the kit side's figure at a vector is the sum of its cells. Each figure is the power that "
                          "VPWR and VPB deliver.\n\n",
                          first.standby, first.sleep, first.sleep, side);
    {
        const std::string kit_name = s.one_kit() ? kit.cell : "the kit side";
        const std::string kits_name = s.one_kit() ? "kit cell's" : "kit side's";
        const std::string against = s.one_kit() ? "the kit cell" : "the kit side";
        std::vector<std::string> head = {"figure"};
        for (const std::string& c : corners) head.push_back(c);
        std::vector<std::vector<std::string>> rows;
        auto row = [&](const std::string& label, auto value) {
            std::vector<std::string> line = {label};
            for (const std::string& c : corners) line.push_back(value(s.standby.at(c)));
            rows.push_back(line);
        };
        row("asleep, pW", [](const StandbyFigures& f) { return sig(f.at("leak_sleep_pw")); });
        row("awake, pW", [](const StandbyFigures& f) { return sig(f.at("leak_awake_pw")); });
        row(fmt::format("{} at {}, pW", kit_name, first.standby), [](const StandbyFigures& f) { return sig(f.at("leak_kit_pw")); });
        if (!s.one_kit())
            for (const KitMember& m : s.side) {
                const std::string name = fmt::format("leak_kit_{}_{}_pw", m.cell.substr(m.cell.rfind("__") + 2), first.standby);
                row(fmt::format("{} at {}, pW", m.cell, first.standby), [&](const StandbyFigures& f) { return sig(f.at(name)); });
            }
        row(kits_name + " mean over its vectors, pW", [](const StandbyFigures& f) { return sig(f.at("leak_kit_mean_pw")); });
        row(kits_name + " least, pW (its vector)",
            [](const StandbyFigures& f) { return fmt::format("{} ({})", sig(f.at("leak_kit_least_pw")), f.kit_least_vector); });
        row("asleep over awake", [](const StandbyFigures& f) { return ratio(f.at("ratio_awake")); });
        row("asleep over " + against + " at the same vector" + context, [](const StandbyFigures& f) { return ratio(f.at("ratio_kit_same")); });
        row("asleep over " + against + "'s mean" + context, [](const StandbyFigures& f) { return ratio(f.at("ratio_kit_mean")); });
        row("asleep over " + against + "'s least" + context, [](const StandbyFigures& f) { return ratio(f.at("ratio_kit_least")); });
        row(fmt::format("the kit's Liberty at {}, pW (context)", first.standby),
            [](const StandbyFigures& f) { return sig(f.at("lib_kit_same_pw")); });
        row("the kit's Liberty cell_leakage_power, pW (context)", [](const StandbyFigures& f) { return sig(f.at("lib_kit_cell_leakage_pw")); });
        markdown(md, head, rows);
        md << fmt::format("\nFigures from {}. The kit's Liberty comes from another model version than the kit's models, so its "
                          "two rows are context and no ratio uses them.",
                          standby_source(s, corners));
        if (s.one_kit())
            md << "\n\n";
        else
            md << fmt::format(" The kit side is {} kit cells, each for part of the outputs, and not one counterpart of {}, so the "
                              "three ratios against it are context too, and no limit binds them. The Liberty rows are the sums over "
                              "the kit cells.\n\n",
                              count_words(s.side.size()), s.cell);
    }

    // the vectors
    if (s.one_stage()) {
        md << "## Vectors that rest the output at 0\n\n";
        md << fmt::format("A vector that rests {} at 0 calls for a pfet header over the pull-up in place of the footer. This release "
                          "builds footer cells only, so those vectors belong to the header-side cells of the next release. The vector "
                          "sweep gives each vector's variant at schematic level, without diffusion geometry, and the table sets them "
                          "beside this cell's own vector. The figures are not those of the extracted cell above.\n\n",
                          first.output);
        std::vector<std::string> head = {"vector", "sleep device"};
        for (const char* state : {"asleep", "awake"})
            for (const std::string& c : corners) head.push_back(fmt::format("{} at {}, pW", state, c));
        std::vector<std::vector<std::string>> rows;
        auto add_row = [&](const SweepVector& v, const std::string& label) {
            std::vector<std::string> row = {v.bits + label, v.header ? "pfet header" : "nfet footer"};
            for (const auto* figures : {&v.asleep_pw, &v.awake_pw})
                for (const std::string& c : corners) row.push_back(sig(figures->at(c)));
            rows.push_back(row);
        };
        for (const SweepVector& v : s.vectors.vectors)
            if (v.bits == first.standby) add_row(v, ", this cell's");
        for (const SweepVector& v : s.vectors.vectors)
            if (v.header) add_row(v, "");
        markdown(md, head, rows);
        md << fmt::format("\nFigures from the schematic pass of {}, made by `{}`.\n\n", s.vectors.path, without_jobs(s.vectors.made_by));
    } else {
        md << "## Standby vectors\n\n";
        std::string chain;
        for (const auto& [output, input] : r.chain) chain += fmt::format(" {} drives the next cell's {} in a chain, so a vector "
                                                                         "that does not give {} the level of {} cannot be held "
                                                                         "along a chain, and the sweep does not take it.",
                                                                         output, input, output, input);
        md << fmt::format("Each vector rests every stage at its level there, and each stage takes an nfet footer where it rests at 1 "
                          "and a pfet header where it rests at 0. So every vector has a variant of its own, and this cell is the "
                          "variant of {}.{} The vector sweep gives each vector's variant at schematic level, without diffusion "
                          "geometry. The figures are not those of the extracted cell above.\n\n",
                          first.standby, chain);
        std::vector<std::string> head = {"vector", "nfet footers under", "pfet headers over", "may take"};
        for (const char* state : {"asleep", "awake"})
            for (const std::string& c : corners) head.push_back(fmt::format("{} at {}, pW", state, c));
        std::vector<std::vector<std::string>> rows;
        for (const SweepVector& v : s.vectors.vectors) {
            std::vector<std::string> footers, headers;
            std::istringstream items(v.variant);
            for (std::string item; items >> item;) {
                const std::size_t eq = item.find('=');
                if (eq == std::string::npos || (item.substr(eq + 1) != "0" && item.substr(eq + 1) != "1"))
                    throw Error(s.vectors.path + ": vector " + v.bits + ": variant \"" + v.variant + "\" is not STAGE=LEVEL ...");
                (item.substr(eq + 1) == "1" ? footers : headers).push_back(item.substr(0, eq));
            }
            std::vector<std::string> row = {v.bits + (v.bits == first.standby ? ", this cell's" : ""),
                                            footers.empty() ? "none" : listed(footers), headers.empty() ? "none" : listed(headers),
                                            v.header ? "no, a chain cannot hold it" : "yes"};
            for (const auto* figures : {&v.asleep_pw, &v.awake_pw})
                for (const std::string& c : corners) row.push_back(sig(figures->at(c)));
            rows.push_back(row);
        }
        markdown(md, head, rows);
        md << fmt::format("\nFigures from the schematic pass of {}, made by `{}`.\n\n", s.vectors.path, without_jobs(s.vectors.made_by));
    }

    // timing and energy
    md << "## Timing and energy\n\n";
    if (s.one_output() && s.one_kit()) {
        const KitOutput& ko = s.kit_outputs.front();
        md << fmt::format("Each figure is at an input transition of {} ns and a load of {} pF at both corners, the middle entries of the "
                          "delay tables of {} in {}, whose grid prstk-char measure takes. A delay runs from the input's 50% to the "
                          "output's 50%, a transition from 20% to 80%. The energy is what VPWR and VPB deliver over the edge, the load's "
                          "share included. {} is simulated on its extracted netlist, {}, with the same decks, thresholds and start states, "
                          "in the decks of this command. Its Liberty comes from another model version, so its delays are not set beside "
                          "these.{}\n",
                          first.slew_ns, first.load_pf, point.cell, pdk_shown(point.path), kit.cell, kit.netlist,
                          same_function(ko, first)
                              ? ""
                              : fmt::format(" {} gives {} = {}, so it takes the same input edge from the same start and its output "
                                            "moves by its own function.",
                                            kit.cell, ko.pin, ko.function));
    } else {
        std::vector<std::string> netlists;
        for (const KitMember& m : s.side) netlists.push_back(kits.at(m.cell).netlist);
        md << fmt::format("Each figure is at an input transition of {} ns and a load of {} pF at both corners, the middle entries of the "
                          "delay tables of {} in {}, whose grid prstk-char measure takes. The arc's output carries that load and each "
                          "other output {} pF. A delay runs from the input's 50% to the output's 50%, a transition from 20% to 80%. The "
                          "energy is what VPWR and VPB deliver over the edge, the load's share included.",
                          first.slew_ns, first.load_pf, point.cell, pdk_shown(point.path), first.other_load_pf);
        if (s.one_kit())
            md << fmt::format(" {} is simulated on its extracted netlist, {}, with the same decks, thresholds, loads and start states, "
                              "in the decks of this command, and each output of {} is set beside the output of {} of the same name.",
                              kit.cell, kit.netlist, s.cell, kit.cell);
        else
            md << fmt::format(" Each output is set beside the kit cell that stands for it, {}. Each kit cell is simulated on its "
                              "extracted netlist, {}, with the same decks, thresholds and start states, in the decks of this command, "
                              "and takes the cell's input levels through its pin map.",
                              side, listed(netlists));
        md << " The kit's Liberty comes from another model version, so its delays are not set beside these.";
        for (const KitOutput& ko : s.kit_outputs)
            if (!same_function(ko, first))
                md << fmt::format(" {} gives {} = {} for {}, so it takes the same input edge from the same start and its output moves "
                                  "by its own function.",
                                  ko.kit, ko.pin, ko.function, ko.output);
        md << "\n";
    }
    for (const std::string& c : corners) {
        const CharFigures& f = s.chars.at(c);
        for (const OutputFigure& o : f.outputs) {
            md << "\n### " << (s.one_output() ? c : o.name + ", " + c) << "\n\n";
            std::vector<std::vector<std::string>> rows;
            std::vector<std::string> decks;
            for (const ArcFigure& a : f.arcs_of(o.name)) {
                std::vector<std::string> row = {arc_label(a, a.output), a.when, ps(a.delay_ns)};
                if (a.wakeup) {
                    row.insert(row.end(), {"", "", ps(a.transition_ns), fj(a.energy_pj), ""});
                } else {
                    const KitArc ka = kit_arc_of(s, f, a);
                    const TransientResult& k = kit_result(kits, c, ka);
                    const std::string deck = kits.at(ka.kit).runs.at(c).deck;
                    if (std::find(decks.begin(), decks.end(), deck) == decks.end()) decks.push_back(deck);
                    row.insert(row.end(), {ps(k.delay_ns), ratio(a.delay_ns / k.delay_ns), ps(a.transition_ns), fj(a.energy_pj),
                                           fj(k.energy_pj)});
                }
                rows.push_back(row);
            }
            markdown(md, {"arc", "other pins", "delay, ps", "kit delay, ps", "against the kit", "transition, ps", "energy, fJ", "kit energy, fJ"},
                     rows);
            const KitOutput& ko = kit_output_of(s.kit_outputs, o.name);
            if (s.one_output())
                md << fmt::format("\nFigures from {}. The kit cell's come from deck {} of this command.\n", char_source(f), listed(decks));
            else
                md << fmt::format("\nFigures from {}. The kit columns are {}'s {}, from deck {} of this command.\n", char_source(f),
                                  ko.kit, ko.pin, listed(decks));
        }
        if (!s.one_output() && std::none_of(f.arcs.begin(), f.arcs.end(), [](const ArcFigure& a) { return a.wakeup; }))
            md << fmt::format("\n{} has no wake-up arc at {}. prstk-char measure takes a wake-up only from a state asleep where an "
                              "output floats and no gate inside the cell does{}.\n",
                              s.cell, c, wakeup_words(s));
    }
    md << "\n";

    // leakage x delay
    md << "## Leakage x delay\n\n";
    if (s.one_output())
        md << "The product of the leakage asleep and the slowest awake delay at the point above is the figure that the sizing study "
              "minimises. The kit cell's product takes its leakage at the same vector.\n\n";
    else
        md << fmt::format("The product of the leakage asleep and the slowest awake delay at the point above, over every output, is "
                          "the figure that the sizing study minimises. The {} product takes its leakage at the same vector and its "
                          "slowest arc over every output.{}\n\n",
                          s.one_kit() ? "kit cell's" : "kit side's",
                          s.one_kit() ? "" : " Its ratio is context, as the kit side is no one counterpart of the cell.");
    {
        std::vector<std::string> head = {"figure"};
        for (const std::string& c : corners) head.push_back(c);
        std::vector<std::vector<std::string>> rows(5);
        rows[0] = {"slowest awake arc, ps"};
        rows[1] = {"asleep x slowest, pW x ps"};
        rows[2] = {s.one_kit() ? "kit cell's slowest arc, ps" : "kit side's slowest arc, ps"};
        rows[3] = {s.one_kit() ? "kit cell at the same vector x its slowest, pW x ps" : "kit side at the same vector x its slowest, pW x ps"};
        rows[4] = {s.one_kit() ? "against the kit cell" : "against the kit side" + context};
        for (const std::string& c : corners) {
            const CharFigures& f = s.chars.at(c);
            const ArcFigure& slow = slowest_awake(f.arcs);
            const std::vector<ArcFigure> kit_arcs_at = kit_figures(s, kits, c, f);
            const ArcFigure& kit_slow = slowest_awake(kit_arcs_at);
            const double kit_delay = kit_slow.delay_ns;
            const double product = s.standby.at(c).at("leak_sleep_pw") * slow.delay_ns * 1000;
            const double kit_product = s.standby.at(c).at("leak_kit_pw") * kit_delay * 1000;
            rows[0].push_back(fmt::format("{}, {}", arc_label(slow, slow.output), ps(slow.delay_ns)));
            rows[1].push_back(sig(product));
            rows[2].push_back(fmt::format("{}, {}", arc_label(kit_slow, kit_slow.output), ps(kit_delay)));
            rows[3].push_back(sig(kit_product));
            rows[4].push_back(ratio(product / kit_product));
        }
        markdown(md, head, rows);
        md << "\nThe leakage comes from the standby bench and the delays from the tables above.\n\n";
    }

    // rail end against output end
    md << "## Rail end against output end\n\n";
    if (!other && s.one_stage()) {
        md << fmt::format("The library has no cell of this function with its sleep devices at the {} end, so this page sets no "
                          "other cell beside {}.\n\n",
                          r.sleep.place == "rail" ? "output" : "rail", s.cell);
    } else if (!other) {
        md << fmt::format("{} has every sleep device at the {} end of its stage. The library has no cell of these functions with its "
                          "sleep devices at the {} end, so this page sets no other cell beside it and gives no rail-end against "
                          "output-end result for it.\n\n",
                          s.cell, r.sleep.place, r.sleep.place == "rail" ? "output" : "rail");
    } else {
        md << fmt::format("{} is the same gate with {}, where {} has {}. Both are compared after extraction. The lower column "
                          "names the cell of the lower figure, or alike within {:g}%.\n\n",
                          other->cell, sleep_words(other->recipe, first.output), s.cell, sleep_words(r, first.output),
                          kAlikeShare * 100);
        const Sheet& rail = s.recipe.sleep.place == "rail" ? s : *other;
        const Sheet& output = s.recipe.sleep.place == "rail" ? *other : s;
        std::vector<std::vector<std::string>> rows;
        auto add = [&](const std::string& label, const std::string& corner, double a, double b, bool delay) {
            rows.push_back({label, corner, delay ? fmt::format("{:.1f}", a) : sig(a), delay ? fmt::format("{:.1f}", b) : sig(b),
                            lower_of(rail.cell, a, output.cell, b)});
        };
        for (const std::string& c : corners) {
            const CharFigures& fr = rail.chars.at(c);
            const CharFigures& fo = output.chars.at(c);
            add("asleep, pW", c, rail.standby.at(c).at("leak_sleep_pw"), output.standby.at(c).at("leak_sleep_pw"), false);
            add("awake, pW", c, rail.standby.at(c).at("leak_awake_pw"), output.standby.at(c).at("leak_awake_pw"), false);
            add("slowest awake delay, ps", c, slowest_awake(fr.arcs).delay_ns * 1000, slowest_awake(fo.arcs).delay_ns * 1000, true);
            add("wake-up delay, ps", c, wakeup_arc(fr).delay_ns * 1000, wakeup_arc(fo).delay_ns * 1000, true);
            add("mean energy of the awake arcs, fJ", c, mean_awake_energy(fr) * 1000, mean_awake_energy(fo) * 1000, false);
            add("asleep x slowest, pW x ps", c, rail.standby.at(c).at("leak_sleep_pw") * slowest_awake(fr.arcs).delay_ns * 1000,
                output.standby.at(c).at("leak_sleep_pw") * slowest_awake(fo.arcs).delay_ns * 1000, false);
        }
        add("area, um2", "", rail.area_um2(), output.area_um2(), false);
        markdown(md, {"figure", "corner", rail.cell + ", rail end", output.cell + ", output end", "lower"}, rows);
        md << "\nThe figures come from the runs named above for each cell. The rail-end against output-end comparison gives "
              "every arc and says what the figures show.\n\n";
    }

    // sizing
    md << "## Sleep W against gate size\n\n";
    const double gate_w = optimum_at(optima, 1, r.sleep.place, corners.front()).gate_w_um;
    md << fmt::format("![optimal sleep W against gate nfet W]({}.svg)\n\n", s.cell);
    const std::string study_cell = sizing_cell(sizing);
    if (!s.one_stage()) {
        md << fmt::format("The sizing study that this page reads places the core of {}, one stage whose sleep devices are nfets. "
                          "It has no point for a cell of several stages, nor for a pfet header, and no study of this cell's core "
                          "has been run, so {} has no sizing point. Its sleep nfets of W {:.2f} um and pfets of W {:.2f} um are those of "
                          "cells/{}/recipe.toml, whose comment gives the variants tried. ",
                          study_cell, s.cell, r.sleep.w_of(true), r.sleep.w_of(false), s.cell);
        if (std::fabs(s.gate_w_um - gate_w) < 1e-6)
            md << fmt::format("Every nfet of its core has W {:.3f} um, the gate nfet W of the study's 1x gate size.\n\n", s.gate_w_um);
        else
            md << fmt::format("The nfets of its core are not all of W {:.3f} um, the gate nfet W of the study's 1x gate size, so its "
                              "mark at 1x stands for reference only.\n\n",
                              gate_w);
    } else if (!s.in_study) {
        const std::string own = "studies/sizing/" + s.cell + "/README.md";
        if (fs::exists(own))
            md << fmt::format("The sizing study that this page reads places the core of {}, whose function is not this cell's. "
                              "{} has a study of its own, {}, which this page does not read. Its sleep place and W come from "
                              "the comparison of built variants that cells/{}/recipe.toml names. The plot and the tables below set "
                              "the cell's W beside the study's optima of {} for the same place and split.\n\n",
                              study_cell, s.cell, own, s.cell, study_cell);
        else
            md << fmt::format("The sizing study places the core of {}, whose function is not this cell's. So {} is not in the "
                              "study, and its sleep place and W come from the comparison of built variants that "
                              "cells/{}/recipe.toml names. The plot and the tables below set the cell's W beside the study's "
                              "optima of {} for the same place and split.\n\n",
                              study_cell, s.cell, s.cell, study_cell);
    }
    md << fmt::format("The sizing study places and simulates {} at each gate size, every core device's W times the size, with "
                      "{} sleep devices at the rail end and at the output end over a range of W. The optimum is the narrowest W whose "
                      "leakage x slowest awake delay lies within {:g}% of the least. Each entry gives the optimal W in um and its "
                      "product in pW x ps. ",
                      s.in_study ? std::string("the cell") : study_cell, r.sleep.split ? "split" : "single", kAlikeShare * 100);
    if (s.one_stage())
        md << fmt::format("{} is built at the 1x gate size, gate nfet W {:.3f} um, with a sleep W of {:.3f} um, the open diamond of "
                          "the plot.\n\n",
                          s.cell, gate_w, r.sleep.w_um);
    else
        md << "The open diamond of the plot is its sleep nfet W at the 1x gate size.\n\n";
    md << sizing_table(optima, corners);
    md << fmt::format("\nFigures from {}, made by `{}`.\n\n", sizing.path, sizing.made_by);
    if (!s.one_stage()) {
        md << fmt::format("The study's products are those of one stage, so this page sets no product of {} beside them.\n", s.cell);
        return md.str();
    }
    md << "The study places each variant at its least width, without the recipe's [layout] width, and simulates the placed "
          "netlist without wiring. The built cell below is extracted with its wiring, at its own width, so the two products "
          "differ in more than the sleep W.\n\n";
    {
        std::vector<std::vector<std::string>> rows;
        for (const std::string& c : corners) {
            const CharFigures& f = s.chars.at(c);
            const double product = s.standby.at(c).at("leak_sleep_pw") * slowest_awake(f.arcs).delay_ns * 1000;
            const SizingPoint& opt = optimum_at(optima, 1, r.sleep.place, c);
            rows.push_back({c, fmt::format("{:.3f}", r.sleep.w_um), sig(product), fmt::format("{:.3f}", opt.w_um), sig(opt.product),
                            lower_of(s.cell, product, "the study's optimum", opt.product)});
        }
        markdown(md, {"corner", s.cell + " sleep W, um", "its asleep x slowest, pW x ps", "study optimum W, um",
                      "its product, pW x ps", "lower"},
                 rows);
    }
    return md.str();
}

std::string comparison_text(const Sheet& rail, const Sheet& output, const Kit& kit, const std::vector<std::string>& corners,
                            const std::vector<SizingPoint>& optima, const SizingPoints& sizing, const std::string& command) {
    std::ostringstream md;
    md << "<!-- generated by " << command << "; do not edit -->\n\n";
    md << "# Rail end against output end\n\n";
    const CharFigures& first = rail.chars.at(corners.front());
    md << fmt::format("You read here {}, with {}, against {}, with {}. Both give {} = {} from the same core, and both are "
                      "compared on the netlists of `signoff extract`. The delays and energies are at an input transition of {} ns "
                      "and a load of {} pF, the middle of the delay tables of {}.\n\n",
                      rail.cell, sleep_words(rail.recipe, first.output), output.cell, sleep_words(output.recipe, first.output),
                      first.output, rail.recipe.function.at(first.output), first.slew_ns, first.load_pf, kit.cell);
    {
        std::string optimum;
        for (const std::string& c : corners)
            optimum += fmt::format("{}{} um at the rail end and {} um at the output end at {}", optimum.empty() ? "" : ", and ",
                                   fmt::format("{:.3f}", optimum_at(optima, 1, "rail", c).w_um),
                                   fmt::format("{:.3f}", optimum_at(optima, 1, "output", c).w_um), c);
        md << "The sizing study puts the optimal sleep W at the 1x gate size at " << optimum << ".\n\n";
    }

    md << "## Figures\n";
    for (const std::string& c : corners) {
        const CharFigures& fr = rail.chars.at(c);
        const CharFigures& fo = output.chars.at(c);
        md << "\n### " << c << "\n\n";
        std::vector<std::vector<std::string>> rows;
        auto add = [&](const std::string& label, double a, double b, bool delay) {
            rows.push_back({label, delay ? fmt::format("{:.1f}", a) : sig(a), delay ? fmt::format("{:.1f}", b) : sig(b),
                            lower_of(rail.cell, a, output.cell, b)});
        };
        add("asleep at " + fr.standby + ", pW", rail.standby.at(c).at("leak_sleep_pw"), output.standby.at(c).at("leak_sleep_pw"), false);
        add("awake at " + fr.standby + ", pW", rail.standby.at(c).at("leak_awake_pw"), output.standby.at(c).at("leak_awake_pw"), false);
        for (const ArcFigure& a : fr.arcs) add(arc_label(a, fr.output) + ", ps", a.delay_ns * 1000, fo.arc(a.name).delay_ns * 1000, true);
        for (const ArcFigure& a : fr.arcs)
            add(arc_label(a, fr.output) + " energy, fJ", a.energy_pj * 1000, fo.arc(a.name).energy_pj * 1000, false);
        const ArcFigure& sr = slowest_awake(fr.arcs);
        const ArcFigure& so = slowest_awake(fo.arcs);
        add("asleep x slowest awake delay, pW x ps", rail.standby.at(c).at("leak_sleep_pw") * sr.delay_ns * 1000,
            output.standby.at(c).at("leak_sleep_pw") * so.delay_ns * 1000, false);
        add("area, um2", rail.area_um2(), output.area_um2(), false);
        markdown(md, {"figure", rail.cell, output.cell, "lower"}, rows);
        md << fmt::format("\nThe slowest awake arc is {} in {} and {} in {}. The lower column names the cell of the lower figure, or "
                          "alike within {:g}%.\n",
                          arc_label(sr, fr.output), rail.cell, arc_label(so, fo.output), output.cell, kAlikeShare * 100);
    }

    // what the figures show
    md << "\n## What the figures show\n\n";
    std::string asleep;
    bool alike_asleep = true;
    for (const std::string& c : corners)
        if (lower_of(rail.cell, rail.standby.at(c).at("leak_sleep_pw"), output.cell, output.standby.at(c).at("leak_sleep_pw")) != "alike")
            alike_asleep = false;
    const std::string last = corners.back();
    if (alike_asleep) {
        md << fmt::format("Asleep at {} the two cells leak alike at every corner, {} against {} pW at {}. In both, every branch of "
                          "the pull-down is then a stack of off nfets in series with their gates at 0 V, the branch's sleep nfet among "
                          "them, so moving the sleep nfet along the stack changes little. ",
                          first.standby, sig(rail.standby.at(last).at("leak_sleep_pw")),
                          sig(output.standby.at(last).at("leak_sleep_pw")), last);
    } else {
        for (const std::string& c : corners) {
            const double a = rail.standby.at(c).at("leak_sleep_pw"), b = output.standby.at(c).at("leak_sleep_pw");
            const std::string l = lower_of(rail.cell, a, output.cell, b);
            md << fmt::format("Asleep at {} and {}, {}. ", first.standby, c,
                              l == "alike" ? fmt::format("the two cells leak alike, {} against {} pW", sig(a), sig(b))
                                           : fmt::format("{} leaks less, {} against {} pW", l, sig(std::min(a, b)), sig(std::max(a, b))));
        }
    }
    md << "Awake the sleep nfets conduct, and the node between a branch's sleep nfet and its gate nfets sits next to VGND in "
       << rail.cell << " and next to " << first.output << " in " << output.cell << ". ";
    for (const std::string& c : corners) {
        const double a = rail.standby.at(c).at("leak_awake_pw"), b = output.standby.at(c).at("leak_awake_pw");
        const std::string l = lower_of(rail.cell, a, output.cell, b);
        md << (l == "alike" ? fmt::format("Awake at {} they leak alike, {} against {} pW. ", c, sig(a), sig(b))
                            : fmt::format("Awake at {}, {} leaks less, {} against {} pW. ", c, l, sig(std::min(a, b)), sig(std::max(a, b))));
    }
    {
        const CharFigures& fr = rail.chars.at(last);
        const CharFigures& fo = output.chars.at(last);
        int rail_faster = 0, output_faster = 0, alike = 0, output_dearer = 0, arcs = 0;
        double least_share = 0, greatest_share = 0;
        for (const ArcFigure& a : fr.arcs) {
            if (a.wakeup) continue;
            const double d = fo.arc(a.name).delay_ns;
            const std::string l = lower_of(rail.cell, a.delay_ns, output.cell, d);
            if (l == rail.cell) ++rail_faster;
            else if (l == output.cell) ++output_faster;
            else ++alike;
            if (fo.arc(a.name).energy_pj > a.energy_pj) ++output_dearer;
            const double share = std::fabs(d - a.delay_ns) / std::min(d, a.delay_ns);
            least_share = arcs == 0 ? share : std::min(least_share, share);
            greatest_share = std::max(greatest_share, share);
            ++arcs;
        }
        const bool output_slower = rail_faster == arcs, rail_slower = output_faster == arcs;
        if (output_slower || rail_slower) {
            const Sheet& slower = output_slower ? output : rail;
            md << fmt::format("Every awake arc at {} takes {:.0f}% to {:.0f}% longer in {}{}.", last, least_share * 100,
                              greatest_share * 100, slower.cell,
                              output_slower && output_dearer == arcs ? " and draws more energy" : "");
            if (output_slower)
                md << fmt::format(" There the conducting sleep nfets join the diffusion below them to {}, so each edge of {} moves "
                                  "more charge.",
                                  fr.output, fr.output);
        } else {
            md << fmt::format("Of the {} awake arcs at {}, {} is faster on {}, {} on {}, and {} are alike.", arcs, last, rail.cell,
                              rail_faster, output.cell, output_faster, alike);
        }
        const double wr = wakeup_arc(fr).delay_ns * 1000, wo = wakeup_arc(fo).delay_ns * 1000;
        const std::string wl = lower_of(rail.cell, wr, output.cell, wo);
        md << fmt::format(" The wake-up {}, {:.1f} ps in {} and {:.1f} ps in {}.",
                          wl == "alike" ? "is alike" : "is faster in " + wl, wr, rail.cell, wo, output.cell);
        const double pr = rail.standby.at(last).at("leak_sleep_pw") * slowest_awake(fr.arcs).delay_ns;
        const double po = output.standby.at(last).at("leak_sleep_pw") * slowest_awake(fo.arcs).delay_ns;
        const std::string l = lower_of(rail.cell, pr, output.cell, po);
        md << (l == "alike" ? fmt::format(" Their leakage x delay at {} is alike.\n", last)
                            : fmt::format(" {} has the lower leakage x delay at {}.\n", l, last));
    }

    md << "\n## Runs\n\n";
    std::vector<std::vector<std::string>> rows;
    for (const Sheet* s : {&rail, &output}) {
        for (const std::string& c : corners) {
            const CharFigures& f = s->chars.at(c);
            rows.push_back({s->cell + " timing and energy, " + c, f.path, "`" + without_jobs(f.made_by) + "`"});
        }
        for (const std::string& c : corners) {
            const StandbyFigures& f = s->standby.at(c);
            rows.push_back({s->cell + " leakage, " + c, f.folder + "/command.log", "`" + f.command + "`"});
        }
        rows.push_back({s->cell + " area", s->lef_path, "`make`"});
    }
    for (const std::string& c : corners)
        rows.push_back({kit.cell + " at the same point, " + c, kit.runs.at(c).deck, "`" + command + "`"});
    rows.push_back({"optimal sleep W", sizing.path, "`" + sizing.made_by + "`"});
    markdown(md, {"figures", "file or folder", "made by"}, rows);
    return md.str();
}

}  // namespace

void run_datasheet(const DatasheetOptions& o, std::ostream& out) {
    if (o.cells.empty()) throw Error("no --cell");
    if (o.corners.empty()) throw Error("no --corner");
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    if (o.standby.find("{bench}") == std::string::npos) throw Error("--standby " + o.standby + " holds no {bench}");

    std::vector<Corner> corners;
    const std::vector<Corner> known = load_corners(o.limits);
    for (const std::string& name : o.corners) {
        const auto it = std::find_if(known.begin(), known.end(), [&](const Corner& c) { return c.name == name; });
        if (it == known.end()) throw Error("corner " + name + " is not in " + o.limits);
        corners.push_back(*it);
    }

    // the sizing study's points, read first so that a missing file stops the run at once
    const SizingPoints sizing = read_sizing_points(o.sizing);
    out << fmt::format("prstk-char datasheet: {} points of the sizing study from {}\n", sizing.points.size(), o.sizing);

    // the recipes and schematics, each cell's kit side, and the Liberty that gives the point
    const std::map<std::string, KitSide> side_of = kits_of(o.cells, o.kits);
    std::vector<Sheet> sheets;
    for (const std::string& cell : o.cells) {
        Sheet s;
        s.cell = cell;
        s.recipe = read_recipe("cells/" + cell + "/recipe.toml");
        if (s.recipe.cell != cell) throw Error("cells/" + cell + "/recipe.toml is the recipe of " + s.recipe.cell);
        s.schematic_path = (fs::path(o.cdl_dir) / (cell + ".cdl")).string();
        s.spec = cell_spec(s.recipe, read_cdl(s.schematic_path, cell));
        s.side = side_of.at(cell);
        const Subckt core = read_cdl("cells/" + cell + "/core.cdl", cell);
        for (const Device& d : core.devices)
            if (d.nfet()) s.gate_w_um = s.gate_w_um == 0 || std::fabs(s.gate_w_um - d.w_um) < 1e-9 ? d.w_um : -1;
        if (s.gate_w_um < 0) s.gate_w_um = 0;
        sheets.push_back(std::move(s));
    }
    const std::string kit_liberty = pdk_path("lib/" + kKitLibrary + "__" + corners.front().name + ".lib");
    std::map<std::string, Kit> kits;
    for (const auto& [cell, side] : side_of)
        for (const KitMember& m : side) {
            const std::string& name = m.cell;
            if (kits.count(name)) continue;
            Kit kit;
            kit.cell = name;
            kit.netlist = (fs::path(o.kit_netlists) / (name + ".spice")).string();
            kit.lef_path = pdk_path("lef/" + kKitLibrary + ".lef");
            kit.lef = read_lef_macro(kit.lef_path, name);
            kit.site_path = pdk_path("techlef/" + kKitLibrary + "__nom.tlef");
            kit.site = read_lef_site(kit.site_path, kit.lef.site);
            kit.pins = read_kit_outputs(kit_liberty, name);
            std::vector<std::string> outs;
            for (const auto& [pin, function] : kit.pins.outputs) outs.push_back(pin + " = " + function);
            out << fmt::format("prstk-char datasheet: {}: {}, from {}\n", name, listed(outs), kit_liberty);
            kits[name] = kit;
        }
    std::map<std::string, KitPins> kit_pins;
    for (const auto& [name, kit] : kits) kit_pins[name] = kit.pins;
    // prstk-char measure takes the grid of sky130_fd_sc_hd__a21oi_1's Liberty at tt_025C_1v80 at every
    // corner, and the Liberty at ss_100C_1v60 has other indices, so the first corner's tables of that
    // cell give the point, whichever kit cell a sheet sets beside
    const KitTiming point = read_kit_timing(kit_liberty, kGridCell, "Y");
    out << fmt::format("prstk-char datasheet: the point: slew {} ns, load {} pF, the middle of the {} x {} delay tables of {} in {}\n",
                       point.slew_ns, point.load_pf, point.index_1.size(), point.index_2.size(), kGridCell, point.path);

    // each cell's figures
    for (Sheet& s : sheets) {
        s.lef_path = (fs::path(o.lef_dir) / (s.cell + ".lef")).string();
        s.lef = read_lef_macro(s.lef_path, s.cell);
        const std::pair<double, double> site = read_lef_site(o.site_lef, s.lef.site);
        const double sites = s.lef.width_um / site.first;
        if (std::fabs(sites - std::round(sites)) > 1e-6 || std::fabs(s.lef.height_um - site.second) > 1e-6)
            throw Error(fmt::format("{}: {} is {} x {} um, not a whole count of {} sites", s.lef_path, s.cell, s.lef.width_um,
                                    s.lef.height_um, s.lef.site));
        s.bench = standby_bench(s.cell);
        s.standby_folder = std::regex_replace(o.standby, std::regex("\\{bench\\}"), s.bench);
        std::string bits;
        for (const std::string& p : s.recipe.inputs) bits += s.recipe.vector.at(p) ? '1' : '0';
        for (const Corner& c : corners) {
            const std::string path = (fs::path(o.char_dir) / c.name / (s.cell + ".json")).string();
            CharFigures f = read_char_figures(path, point.slew_ns, point.load_pf);
            if (f.cell != s.cell) throw Error(path + " characterises " + f.cell + ", not " + s.cell);
            if (f.corner != c.name || std::fabs(f.vdd - c.vdd) > 1e-9 || std::fabs(f.temp - c.temp) > 1e-9)
                throw Error(fmt::format("{} is of {} at {} V and {} C, not of {} in {}", path, f.corner, f.vdd, f.temp, c.name, o.limits));
            if (f.inputs != s.recipe.inputs || f.standby != bits)
                throw Error(path + ": its pins or standby vector differ from cells/" + s.cell + "/recipe.toml");
            for (const std::string& output : s.recipe.outputs)
                if (std::none_of(f.outputs.begin(), f.outputs.end(), [&](const OutputFigure& x) { return x.name == output; }))
                    throw Error(path + ": the output " + output + " of cells/" + s.cell + "/recipe.toml is not among pins.outputs");
            if (f.outputs.size() != s.recipe.outputs.size())
                throw Error(fmt::format("{}: {} outputs, cells/{}/recipe.toml has {}", path, f.outputs.size(), s.cell, s.recipe.outputs.size()));
            State asleep;
            for (const std::string& p : f.inputs) asleep[p] = s.recipe.vector.at(p);
            for (const OutputFigure& x : f.outputs) {
                const Expression mine(s.recipe.function.at(x.name), s.recipe.inputs), theirs(x.function, f.inputs);
                for (const State& st : all_states(f.inputs))
                    if (mine.eval(st) != theirs.eval(st))
                        throw Error(path + ": the function " + x.function + " of " + x.name + " differs from the recipe's at " +
                                    bits_of(st, f.inputs));
                if (x.rest != mine.eval(asleep))
                    throw Error(fmt::format("{}: {} rests at {}, its function gives {} at {}", path, x.name, x.rest, mine.eval(asleep), bits));
            }
            if (std::fabs(f.width_um - s.lef.width_um) > 1e-6)
                throw Error(fmt::format("{}: width {} um, {} gives {} um", path, f.width_um, s.lef_path, s.lef.width_um));
            const Window w = window_of(kit_grid());
            if (std::fabs(f.window.edge_ns - w.edge_ns) > 1e-9 || std::fabs(f.window.stop_ns - w.stop_ns) > 1e-9 ||
                std::fabs(f.window.step_ns - w.step_ns) > 1e-9)
                throw Error(path + ": its transient window is not that of this prstk-char measure");
            s.chars[c.name] = f;

            const std::string folder = s.standby_folder + "/" + c.name;
            StandbyFigures b = read_standby(folder);
            if (b.cell != s.cell || b.kits != kit_cells(s.side) || b.vector != bits)
                throw Error(fmt::format("{}/command.log: the bench ran {} against {} at {}, the datasheet needs {} against {} at {}",
                                        folder, b.cell, b.kit, b.vector, s.cell, fmt::join(kit_cells(s.side), " "), bits));
            s.standby[c.name] = b;
        }
        s.kit_outputs = kit_outputs(s.chars.at(corners.front().name), s.side, kit_pins);
        for (const KitOutput& k : s.kit_outputs) {
            if (k.bare) continue;
            const std::string folder = s.standby_folder + "/" + corners.front().name;
            const auto role = s.standby.at(corners.front().name).roles.find(k.kit + " " + k.pin);
            if (role == s.standby.at(corners.front().name).roles.end() || role->second != k.output)
                throw Error(fmt::format("{}/command.log: the bench does not take {}'s {} as {}'s {}", folder, k.kit, k.pin, s.cell, k.output));
            out << fmt::format("prstk-char datasheet: {}: {}'s {} stands for {}\n", s.cell, k.kit, k.pin, k.output);
        }
        const std::string sweep = (fs::path(o.vectors) / (s.cell + ".csv")).string();
        s.vectors = read_sweep_vectors(sweep, s.cell, o.corners);
        const auto own = std::find_if(s.vectors.vectors.begin(), s.vectors.vectors.end(),
                                      [&](const SweepVector& v) { return v.bits == bits; });
        if (own == s.vectors.vectors.end() || own->header)
            throw Error(fmt::format("{}: the standby vector {} of {} is not a vector it may take there", sweep, bits, s.cell));
        if (!s.one_stage()) {
            std::istringstream items(own->variant);
            for (std::string item; items >> item;) {
                const std::size_t eq = item.find('=');
                const std::string level = eq == std::string::npos ? "" : item.substr(eq + 1);
                if (level != "0" && level != "1")
                    throw Error(sweep + ": vector " + bits + ": variant \"" + own->variant + "\" is not STAGE=LEVEL ...");
                s.rests.emplace_back(item.substr(0, eq), level == "1");
            }
            std::vector<std::string> stages;
            for (const auto& [stage, level] : s.rests) stages.push_back(stage);
            if (stages != s.recipe.stages)
                throw Error(fmt::format("{}: vector {}: variant \"{}\" does not name the stages of cells/{}/recipe.toml, {}", sweep, bits,
                                        own->variant, s.cell, fmt::join(s.recipe.stages, " ")));
        }
        out << fmt::format("prstk-char datasheet: {}: {}, {} and {}\n", s.cell, o.char_dir, s.standby_folder, sweep);
    }

    // each cell's counterpart at the other end, where the library has one
    std::vector<Recipe> recipes;
    for (const Sheet& s : sheets) recipes.push_back(s.recipe);
    const std::map<std::string, std::string> other_end = counterparts(recipes);
    for (Sheet& s : sheets) {
        s.counterpart = other_end.at(s.cell);
        out << fmt::format("prstk-char datasheet: {}: {}\n", s.cell,
                           s.counterpart.empty() ? std::string("no counterpart at the other end") : "counterpart " + s.counterpart);
    }

    // the cells whose function the sizing study's core has
    {
        const std::string study = sizing_cell(sizing);
        const Recipe studied = read_recipe("cells/" + study + "/recipe.toml");
        for (Sheet& s : sheets) s.in_study = s.recipe.inputs == studied.inputs && s.recipe.function == studied.function;
    }

    // each kit cell at the point, at each start state that its cells' arcs take
    std::vector<KitRun> runs;
    for (auto& [name, kit] : kits) {
        for (const Corner& c : corners) {
            KitRun run;
            run.deck = fmt::format("kit_{}_{}", name, c.name);
            std::set<std::string> ids;
            std::vector<std::string> inputs;
            const CharFigures* like = nullptr;
            for (const Sheet& s : sheets) {
                const auto member = std::find_if(s.side.begin(), s.side.end(), [&](const KitMember& m) { return m.cell == name; });
                if (member == s.side.end()) continue;
                const CharFigures& f = s.chars.at(c.name);
                // a bare kit cell's deck drives its inputs in the cell's order
                const std::vector<std::string> order = member->bare() ? f.inputs : kit.pins.inputs;
                if (!like) {
                    like = &f;
                    inputs = order;
                } else if (order != inputs || f.other_load_pf != like->other_load_pf || f.slew_ns != like->slew_ns ||
                           f.load_pf != like->load_pf) {
                    throw Error(fmt::format("{} and {} drive kit cell {} in other orders or at other loads", like->cell, f.cell, name));
                }
                for (const KitArc& a : kit_arcs(f, s.kit_outputs))
                    if (a.kit == name && ids.insert(a.id()).second) run.arcs.push_back(a);
            }
            run.bench = kit_bench(kit.pins, kit.netlist, c, inputs, like->other_load_pf);
            run.slew_ns = like->slew_ns;
            run.load_pf = like->load_pf;
            runs.push_back(run);
        }
    }
    const fs::path run_root = fs::path(o.out) / "runs";
    simulate_kit(runs, {run_root.string(), o.jobs, o.ngspice}, out);
    for (KitRun& run : runs) {
        run.deck = (run_root / run.deck).string();
        kits.at(run.bench.cell.name).runs[run.bench.corner.name] = run;
    }

    // the pages
    const std::string command = without_jobs(o.command);
    std::map<bool, std::vector<SizingPoint>> optima;
    for (const Sheet& s : sheets)
        if (!optima.count(s.recipe.sleep.split)) optima[s.recipe.sleep.split] = sizing_optima(sizing, s.recipe.sleep.split, o.corners);
    auto sheet_of = [&](const std::string& cell) -> const Sheet* {
        const auto it = std::find_if(sheets.begin(), sheets.end(), [&](const Sheet& t) { return t.cell == cell; });
        return it == sheets.end() ? nullptr : &*it;
    };
    for (const Sheet& s : sheets) {
        const std::vector<SizingPoint>& opt = optima.at(s.recipe.sleep.split);
        const fs::path md = fs::path(o.out) / (s.cell + ".md");
        const fs::path svg = fs::path(o.out) / (s.cell + ".svg");
        write_text(md, sheet_text(s, sheet_of(s.counterpart), kits, point, o.corners, opt, sizing, command));
        const double gate_w = optimum_at(opt, 1, s.recipe.sleep.place, o.corners.front()).gate_w_um;
        write_text(svg, sizing_svg(opt, o.corners, s.cell, gate_w, s.recipe.sleep.w_of(true), command));
        out << "prstk-char datasheet: wrote " << md.string() << " and " << svg.string() << "\n";
    }

    // the rail-end against output-end comparison, of the first rail-end cell with a counterpart
    const auto rail = std::find_if(sheets.begin(), sheets.end(),
                                   [](const Sheet& s) { return s.recipe.sleep.place == "rail" && !s.counterpart.empty(); });
    if (rail == sheets.end()) {
        write_text(o.rail_output,
                   fmt::format("<!-- generated by {}; do not edit -->\n\n# Rail end against output end\n\nNo cell of this run "
                               "has a counterpart of the same function with its sleep devices at the other end, so there is "
                               "nothing to compare.\n",
                               command));
    } else {
        write_text(o.rail_output, comparison_text(*rail, *sheet_of(rail->counterpart), kits.at(rail->side.front().cell), o.corners,
                                                  optima.at(rail->recipe.sleep.split), sizing, command));
    }
    out << "prstk-char datasheet: wrote " << o.rail_output << "\n";
}

}  // namespace prstk
