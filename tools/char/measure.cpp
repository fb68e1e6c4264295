// prstk-char measure: timing, power, capacitance and leakage of one cell from its extracted netlist
#include "char/measure.hpp"

#include "char/extracted.hpp"
#include "char/junction.hpp"
#include "common/error.hpp"
#include "netlist/recipe.hpp"

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <charconv>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <ostream>
#include <set>
#include <sstream>
#include <system_error>
#include <tuple>

namespace prstk {
namespace {

namespace fs = std::filesystem;
using json = nlohmann::ordered_json;

// the library's thresholds, shares of the swing
constexpr double kInputMid = 0.5;
constexpr double kOutputMid = 0.5;
constexpr double kSlewLower = 0.2;
constexpr double kSlewUpper = 0.8;

// Counts of the largest slew: the input edge lies at one, the transient ends at eight, and no
// time step is longer than a 200th of it. The slowest edge of prstk_aoi21_1, A2 to Y rising at
// ss_100C_1v60, passes its 80% point 4.7 ns after the input's; the window leaves 10.5 ns.
constexpr double kEdgeCount = 1;
constexpr double kStopCount = 8;
constexpr double kStepCount = 200;

// an output ends within this share of the supply of the rail it switches to
constexpr double kRailSlack = 0.1;

// a table entry and the search deck's figure at the same point agree within the larger of these
constexpr double kAgreeShare = 0.05;
constexpr double kAgree_ns = 0.002;

constexpr double kHeight_um = 5.44;
const std::vector<std::string> kPowerPorts = {"VPWR", "VPB"};
const std::vector<std::string> kGroundPorts = {"VGND", "VNB"};

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

std::string trim(const std::string& s) {
    const char* ws = " \t\r\f\v";
    const auto b = s.find_first_not_of(ws);
    if (b == std::string::npos) return {};
    return s.substr(b, s.find_last_not_of(ws) - b + 1);
}

bool identifier(const std::string& s) {
    if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
    return std::all_of(s.begin(), s.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

bool plain_number(const std::string& s, double& v) {
    if (s.empty()) return false;
    const char* b = s.data();
    const char* e = s.data() + s.size();
    if (*b == '+') ++b;
    const auto r = std::from_chars(b, e, v);
    return r.ec == std::errc() && r.ptr == e && std::isfinite(v);
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path.string() + ": cannot open for reading");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

const char* edge_name(int edge) { return edge ? "rise" : "fall"; }

double supply_volts(const std::string& port, double vdd) {
    if (std::find(kPowerPorts.begin(), kPowerPorts.end(), port) != kPowerPorts.end()) return vdd;
    if (std::find(kGroundPorts.begin(), kGroundPorts.end(), port) != kGroundPorts.end()) return 0;
    throw Error("port " + port + " is no supply that prstk-char knows");
}

bool is_supply(const std::string& port) {
    return std::find(kPowerPorts.begin(), kPowerPorts.end(), port) != kPowerPorts.end() ||
           std::find(kGroundPorts.begin(), kGroundPorts.end(), port) != kGroundPorts.end();
}

State flipped(State s, const std::vector<std::string>& pins) {
    for (const std::string& p : pins) s[p] = 1 - s.at(p);
    return s;
}

// a straight ramp whose 20% to 80% lasts the slew
double ramp_ns(double slew_ns) { return slew_ns / (kSlewUpper - kSlewLower); }

std::string source_of(const std::string& pin) { return "vin_" + lower(pin); }

std::string pwl(const Transient& t, const std::string& pin, double vdd, const Window& w) {
    const double before = t.start.at(pin) * vdd;
    if (std::find(t.moved.begin(), t.moved.end(), pin) == t.moved.end())
        return fmt::format("0 {} {:.6g} {}", before, w.stop_ns * 2e-9, before);
    const double after = vdd - before;
    const double half = ramp_ns(t.slew_ns) / 2;
    return fmt::format("0 {} {:.6g} {} {:.6g} {} {:.6g} {}", before, (w.edge_ns - half) * 1e-9, before,
                       (w.edge_ns + half) * 1e-9, after, w.stop_ns * 2e-9, after);
}

std::string meas_name(const std::string& stem, std::size_t k) { return fmt::format("{}_{}", stem, k); }

void check_transient(const Bench& bench, const Transient& t) {
    for (const std::string& p : bench.cell.pins())
        if (!t.start.count(p)) throw Error("a transient gives no start level for " + p);
    if (t.moved.empty()) throw Error("a transient moves no pin");
    if (std::find(t.moved.begin(), t.moved.end(), t.trigger) == t.moved.end())
        throw Error("a transient's delay starts at " + t.trigger + ", which does not move");
    if (!(t.slew_ns > 0) || !(t.load_pf >= 0)) throw Error("a transient needs a slew above 0 and a load of 0 or more");
    if (ramp_ns(t.slew_ns) / 2 > bench.window.edge_ns)
        throw Error(fmt::format("a slew of {} ns starts before the transient does", t.slew_ns));
    // an output that the cell lacks is an Error
    if (!t.output.empty()) bench.cell.output(t.output);
    if (t.output.empty() && bench.cell.outputs.size() != 1 && (t.edge >= 0 || t.initial_output >= 0))
        throw Error("a transient of " + bench.cell.name + " measures a delay and names no output");
}

// the output a transient measures: the one it names, or the cell's only one
const std::string& measured_output(const CellSpec& cell, const Transient& t) {
    return t.output.empty() ? cell.outputs.front().name : t.output;
}

double load_of(const Bench& bench, const Transient& t, const std::string& output) {
    return t.output.empty() || t.output == output ? t.load_pf : bench.other_load_pf;
}

}  // namespace

Grid kit_grid() {
    return {{0.01, 0.0531329, 0.1224745, 0.2823108, 1.5}, {0.0005, 0.0026468, 0.0060897, 0.0140109, 0.0741677}};
}

Window window_of(const Grid& grid) {
    if (grid.slews_ns.empty() || grid.loads_pf.empty()) throw Error("a grid with no slew or no load");
    for (std::size_t i = 1; i < grid.slews_ns.size(); ++i)
        if (!(grid.slews_ns[i] > grid.slews_ns[i - 1])) throw Error("the grid's slews do not rise");
    for (std::size_t i = 1; i < grid.loads_pf.size(); ++i)
        if (!(grid.loads_pf[i] > grid.loads_pf[i - 1])) throw Error("the grid's loads do not rise");
    if (!(grid.slews_ns.front() > 0) || grid.loads_pf.front() < 0) throw Error("a grid slew of 0 or a negative load");
    const double largest = grid.slews_ns.back();
    return {kEdgeCount * largest, kStopCount * largest, largest / kStepCount};
}

std::vector<std::string> CellSpec::pins() const {
    std::vector<std::string> out = inputs;
    if (!sleep.empty()) out.push_back(sleep);
    return out;
}

std::vector<std::string> CellSpec::ports() const {
    std::vector<std::string> out = pins();
    for (const OutputSpec& o : outputs) out.push_back(o.name);
    for (const std::string& s : kGroundPorts) out.push_back(s);
    for (const std::string& s : kPowerPorts) out.push_back(s);
    return out;
}

std::vector<std::string> CellSpec::output_names() const {
    std::vector<std::string> out;
    for (const OutputSpec& o : outputs) out.push_back(o.name);
    return out;
}

const OutputSpec& CellSpec::output(const std::string& name) const {
    for (const OutputSpec& o : outputs)
        if (o.name == name) return o;
    throw Error(this->name + " has no output " + name);
}

CellSpec cell_spec(const Recipe& recipe) {
    CellSpec c;
    c.name = recipe.cell;
    c.inputs = recipe.inputs;
    if (recipe.outputs.empty()) throw Error(recipe.cell + ": the recipe names no output");
    for (const std::string& name : recipe.outputs) {
        const auto fn = recipe.function.find(name);
        if (fn == recipe.function.end()) throw Error(recipe.cell + ": the recipe gives no function of " + name);
        c.outputs.push_back({name, Expression(fn->second, c.inputs)});
    }
    for (const std::string& p : c.inputs) {
        const auto v = recipe.vector.find(p);
        if (v == recipe.vector.end()) throw Error(recipe.cell + ": the standby vector gives no level for " + p);
        c.standby[p] = v->second;
    }
    if (std::find(c.inputs.begin(), c.inputs.end(), c.sleep) != c.inputs.end())
        throw Error(recipe.cell + ": " + c.sleep + " is listed among the inputs");
    c.one_stage = recipe.stages.size() <= 1 && c.outputs.size() == 1;
    return c;
}

CellSpec cell_spec(const Recipe& recipe, const Subckt& schematic) {
    CellSpec c = cell_spec(recipe);
    if (schematic.name != c.name) throw Error("the schematic " + schematic.name + " is not of " + c.name);
    for (const std::string& port : c.pins())
        if (std::find(schematic.ports.begin(), schematic.ports.end(), port) == schematic.ports.end())
            throw Error("the schematic of " + c.name + " has no port " + port);
    for (const OutputSpec& o : c.outputs)
        if (std::find(schematic.ports.begin(), schematic.ports.end(), o.name) == schematic.ports.end())
            throw Error("the schematic of " + c.name + " has no port " + o.name);
    c.schematic = schematic;

    // the schematic against the functions, awake and asleep at the standby vector
    const std::vector<std::string> pins = c.pins();
    for (State s : all_states(c.inputs)) {
        s[c.sleep] = 0;
        const std::map<std::string, int> levels = switch_levels(schematic, s);
        for (const OutputSpec& o : c.outputs)
            if (levels.at(o.name) != o.function.eval(s))
                throw Error(fmt::format("the schematic of {} at {} puts {} at {}, and its function gives {}", c.name,
                                        when_of(s, pins), o.name, levels.at(o.name), o.function.eval(s)));
    }
    State asleep = c.standby;
    asleep[c.sleep] = 1;
    const Levels rest = cell_levels(c, asleep);
    if (!rest.defined())
        throw Error(fmt::format("the schematic of {} at its standby vector asleep leaves {} floating at a gate", c.name,
                                fmt::join(rest.floating_gates, ", ")));
    for (const OutputSpec& o : c.outputs)
        if (rest.outputs.at(o.name) != o.function.eval(asleep))
            throw Error(fmt::format("the schematic of {} at its standby vector asleep does not drive {} to {}", c.name, o.name,
                                    o.function.eval(asleep)));
    return c;
}

Levels cell_levels(const CellSpec& cell, const State& state) {
    Levels out;
    const bool asleep = !cell.sleep.empty() && state.at(cell.sleep) == 1;
    if (!asleep) {
        for (const OutputSpec& o : cell.outputs) out.outputs[o.name] = o.function.eval(state);
        return out;
    }
    if (cell.schematic) {
        State held;
        for (const std::string& p : cell.pins()) held[p] = state.at(p);
        const std::map<std::string, int> levels = switch_levels(*cell.schematic, held);
        for (const OutputSpec& o : cell.outputs) out.outputs[o.name] = levels.at(o.name);
        std::set<std::string> floating;
        for (const Device& d : cell.schematic->devices)
            if (levels.at(d.g) == kFloats) floating.insert(d.g);
        out.floating_gates.assign(floating.begin(), floating.end());
        return out;
    }
    if (!cell.one_stage) throw Error(cell.name + ": a cell of several stages needs its schematic for its levels asleep");
    for (const OutputSpec& o : cell.outputs) {
        const int rest = o.function.eval(cell.standby);
        out.outputs[o.name] = o.function.eval(state) == rest ? rest : kFloats;
    }
    return out;
}

int output_level(const CellSpec& cell, const State& state) {
    if (cell.outputs.size() != 1)
        throw Error(fmt::format("{} has {} outputs; output_level takes a cell of one", cell.name, cell.outputs.size()));
    return cell_levels(cell, state).outputs.at(cell.outputs.front().name);
}

std::string ArcPlan::name() const {
    return lower(related) + "_" + (output_in_name ? lower(output) + "_" : std::string()) + edge_name(edge);
}

std::vector<ArcPlan> plan_arcs(const CellSpec& cell) {
    std::vector<ArcPlan> arcs;
    const bool several = cell.outputs.size() > 1;
    for (const OutputSpec& output : cell.outputs)
        for (const std::string& pin : cell.inputs)
            for (int edge : {1, 0}) {
                ArcPlan arc;
                arc.related = pin;
                arc.output = output.name;
                arc.output_in_name = several;
                arc.edge = edge;
                arc.moved = {pin};
                std::set<int> senses;
                for (State s : all_states(cell.inputs)) {
                    if (!cell.sleep.empty()) s[cell.sleep] = 0;
                    const State after = flipped(s, {pin});
                    if (output.function.eval(s) != 1 - edge || output.function.eval(after) != edge) continue;
                    arc.starts.push_back(s);
                    senses.insert(after.at(pin) == edge);
                }
                if (arc.starts.empty()) continue;
                arc.sense = senses.size() == 2 ? "non_unate" : *senses.begin() ? "positive_unate" : "negative_unate";
                arcs.push_back(arc);
            }

    // the wake-up: SLEEP falls where the output floats asleep and nothing inside floats
    if (cell.sleep.empty()) return arcs;
    for (const OutputSpec& output : cell.outputs)
        for (int edge : {1, 0}) {
            ArcPlan arc;
            arc.related = cell.sleep;
            arc.output = output.name;
            arc.output_in_name = several;
            arc.edge = edge;
            arc.wakeup = true;
            arc.moved = {cell.sleep};
            arc.initial_output = 1 - edge;
            arc.sense = edge == 0 ? "positive_unate" : "negative_unate";
            for (State s : all_states(cell.inputs)) {
                s[cell.sleep] = 1;
                const Levels asleep = cell_levels(cell, s);
                if (asleep.defined() && asleep.outputs.at(output.name) == kFloats && output.function.eval(s) == edge)
                    arc.starts.push_back(s);
            }
            if (!arc.starts.empty()) arcs.push_back(arc);
        }
    return arcs;
}

std::vector<State> leakage_states(const CellSpec& cell) {
    std::vector<State> out;
    for (const State& s : all_states(cell.pins()))
        if (cell.sleep.empty() || s.at(cell.sleep) == 0 || cell_levels(cell, s).defined()) out.push_back(s);
    return out;
}

std::size_t slowest_of(const std::vector<double>& figures) {
    if (figures.empty()) throw Error("slowest_of: no figure");
    std::size_t slowest = 0;
    for (std::size_t i = 0; i < figures.size(); ++i) {
        if (!std::isfinite(figures[i])) throw Error(fmt::format("slowest_of: side state {} has no figure", i));
        if (figures[i] > figures[slowest]) slowest = i;
    }
    return slowest;
}

const StateLeakage& worst_leakage(const std::vector<StateLeakage>& states, const std::vector<std::string>& pins) {
    if (states.empty()) throw Error("worst_leakage: no states");
    const StateLeakage* worst = &states.front();
    for (const StateLeakage& s : states) {
        if (!std::isfinite(s.pw)) throw Error("worst_leakage: the state " + s.when + " has no figure");
        if (s.pw > worst->pw || (s.pw == worst->pw && bits_of(s.state, pins) < bits_of(worst->state, pins)))
            worst = &s;
    }
    return *worst;
}

namespace {

std::string instance_of(const State& s, const std::vector<std::string>& pins) { return "s" + bits_of(s, pins); }

}  // namespace

std::vector<StateLeakage> read_leakage(const CellSpec& cell, const Corner& corner, const Run& run,
                                       const std::vector<State>& states) {
    const std::vector<std::string> pins = cell.pins();
    auto print = [&](const std::string& name, const std::string& when) {
        const auto it = run.prints.find(lower(name));
        if (it == run.prints.end()) throw Error("deck " + run.deck + ": no print " + lower(name) + " of the state " + when);
        return it->second;
    };
    std::vector<StateLeakage> out;
    for (const State& s : states) {
        const std::string id = instance_of(s, pins);
        StateLeakage l;
        l.state = s;
        l.when = when_of(s, pins);
        l.deck = run.deck;
        l.instance = "x" + id;
        const double i_vpwr = print(id + "_ivpwr", l.when);
        const double i_vpb = print(id + "_ivpb", l.when);
        l.pw = leakage_pw("deck " + run.deck + ": " + l.when, corner.vdd, i_vpwr, i_vpb);
        const Levels levels = cell_levels(cell, s);
        for (const OutputSpec& o : cell.outputs) {
            const double v = print(id + "_v" + o.name, l.when);
            l.outputs_v[o.name] = v;
            const int level = levels.outputs.at(o.name);
            if (level != kFloats && std::fabs(v - level * corner.vdd) > kRailSlack * corner.vdd)
                throw Error(fmt::format("deck {}: at {} {} rests at {:.4f} V, the state calls for {} V", run.deck, l.when,
                                        o.name, v, level * corner.vdd));
        }
        out.push_back(l);
    }
    return out;
}

Measures parse_measures(const std::string& deck, const std::string& text, const std::vector<std::string>& expected) {
    std::set<std::string> wanted;
    for (const std::string& name : expected) {
        if (!identifier(name)) throw Error("deck " + deck + ": \"" + name + "\" is no meas name");
        if (!wanted.insert(lower(name)).second) throw Error("deck " + deck + ": meas " + name + " expected twice");
    }
    static const std::set<std::string> trailing = {"targ", "trig", "from", "to", "at"};
    Measures found;
    std::map<std::string, int> first_line;
    std::istringstream in(text);
    std::string raw;
    for (int n = 1; std::getline(in, raw); ++n) {
        const std::string line = trim(raw);
        if (line.empty()) continue;
        const std::string at = fmt::format("deck {}: meas.txt line {}: ", deck, n);
        const std::size_t eq = line.find('=');
        if (eq == std::string::npos) throw Error(at + "garbled meas line \"" + line + "\"");
        const std::string name = lower(trim(line.substr(0, eq)));
        if (!wanted.count(name)) throw Error(at + "a meas not expected, \"" + line + "\"");

        // the value, then key= value pairs
        std::istringstream words(line.substr(eq + 1));
        std::string word;
        double value = 0;
        if (!(words >> word) || !plain_number(word, value)) throw Error(at + "garbled meas line \"" + line + "\"");
        while (words >> word) {
            double extra = 0;
            std::string number;
            if (word.size() < 2 || word.back() != '=' || !trailing.count(word.substr(0, word.size() - 1)) ||
                !(words >> number) || !plain_number(number, extra))
                throw Error(at + "garbled meas line \"" + line + "\"");
        }
        if (first_line.count(name))
            throw Error(fmt::format("{}{} measured again (first at line {})", at, name, first_line[name]));
        first_line[name] = n;
        found[name] = value;
    }
    std::vector<std::string> missing;
    for (const std::string& name : expected)
        if (!found.count(lower(name))) missing.push_back(name);
    if (!missing.empty()) {
        std::string list;
        for (std::size_t i = 0; i < missing.size() && i < 5; ++i) list += (i ? ", " : "") + missing[i];
        if (missing.size() > 5) list += fmt::format(" and {} more", missing.size() - 5);
        throw Error(fmt::format("deck {}: {} expected meas{} missing: {}", deck, missing.size(),
                                missing.size() == 1 ? "" : "es", list));
    }
    return found;
}

Deck transient_deck(const std::string& name, const Bench& bench, const std::vector<Transient>& transients,
                    std::vector<std::string>& expected) {
    if (transients.empty()) throw Error("deck " + name + " has no transient");
    const double vdd = bench.corner.vdd;
    const Window& w = bench.window;
    const CellSpec& cell = bench.cell;
    for (const Transient& t : transients) check_transient(bench, t);

    std::set<std::string> known;
    for (const std::string& p : cell.pins()) known.insert(p);
    for (const OutputSpec& o : cell.outputs) known.insert(o.name);
    for (const std::string& port : bench.ports)
        if (!known.count(port) && !is_supply(port)) throw Error(bench.netlist + ": port " + port + " is no pin or supply of " + cell.name);

    Deck deck;
    deck.name = name;
    deck.temp = bench.corner.temp;
    std::ostringstream text;
    if (bench.header.empty())
        text << deck_head("prstk-char measure " + cell.name + ", " + name, bench.corner);
    else
        text << "* prstk-char measure " << cell.name << ", " << name << "\n.include " << fs::absolute(bench.header).string()
             << "\n";
    text << ".include " << fs::absolute(bench.netlist).string() << "\n";
    std::string nets;
    for (const std::string& port : bench.ports) nets += " " + lower(port);
    text << "xcell" << nets << " " << cell.name << "\n";
    for (const std::string& port : bench.ports)
        if (is_supply(port)) text << fmt::format("v{} {} 0 {}\n", lower(port), lower(port), supply_volts(port, vdd));
    const Transient& first = transients.front();
    for (const std::string& pin : cell.pins())
        text << fmt::format("{} {} 0 pwl({})\n", source_of(pin), lower(pin), pwl(first, pin, vdd, w));
    for (const OutputSpec& o : cell.outputs)
        text << fmt::format("cload_{} {} 0 {:.6g}\n", lower(o.name), lower(o.name), load_of(bench, first, o.name) * 1e-12);
    // a floating output starts where it was left: held there for the operating point only
    const std::string& held = measured_output(cell, first);
    for (const Transient& t : transients)
        if (t.initial_output != first.initial_output || (t.initial_output >= 0 && measured_output(cell, t) != held))
            throw Error("deck " + name + ": its transients start the outputs at different levels");
    if (first.initial_output >= 0) text << fmt::format(".ic v({})={}\n", lower(held), first.initial_output * vdd);
    text << ".option method=gear\n";

    const double stop = w.stop_ns * 1e-9;
    text << "\n.control\n";
    expected.clear();
    for (std::size_t k = 0; k < transients.size(); ++k) {
        const Transient& t = transients[k];
        if (k > 0) {
            for (const std::string& pin : cell.pins())
                text << fmt::format("alter @{}[pwl] = [ {} ]\n", source_of(pin), pwl(t, pin, vdd, w));
            for (const OutputSpec& o : cell.outputs)
                text << fmt::format("alter cload_{} = {:.6g}\n", lower(o.name), load_of(bench, t, o.name) * 1e-12);
        }
        text << fmt::format("tran {:.6g} {:.6g} 0 {:.6g}\n", w.step_ns * 1e-10, stop, w.step_ns * 1e-9);
        auto meas = [&](const std::string& stem, const std::string& what) {
            const std::string m = meas_name(stem, k);
            text << "meas tran " << m << " " << what << " >> meas.txt\n";
            expected.push_back(m);
        };
        if (t.edge >= 0) {
            const std::string y = "v(" + lower(measured_output(cell, t)) + ")";
            const char* in = t.start.at(t.trigger) ? "fall" : "rise";
            const char* out = edge_name(t.edge);
            meas("d", fmt::format("trig v({}) val={:.6g} {}=1 targ {} val={:.6g} {}=1", lower(t.trigger), kInputMid * vdd, in,
                                  y, kOutputMid * vdd, out));
            const double from = (t.edge ? kSlewLower : kSlewUpper) * vdd;
            const double to = (t.edge ? kSlewUpper : kSlewLower) * vdd;
            meas("t", fmt::format("trig {} val={:.6g} {}=1 targ {} val={:.6g} {}=1", y, from, out, y, to, out));
        }
        for (const OutputSpec& o : cell.outputs) meas("v" + lower(o.name), fmt::format("find v({}) at={:.6g}", lower(o.name), stop));
        for (const std::string& port : kPowerPorts) {
            meas("q" + lower(port), fmt::format("integ i(v{}) from=0 to={:.6g}", lower(port), stop));
            meas("i" + lower(port), fmt::format("find i(v{}) at={:.6g}", lower(port), stop));
        }
        for (const std::string& pin : t.charges) {
            meas("qin_" + lower(pin), fmt::format("integ i({}) from=0 to={:.6g}", source_of(pin), stop));
            meas("iin_" + lower(pin), fmt::format("find i({}) at={:.6g}", source_of(pin), stop));
        }
        text << "destroy all\n";
    }
    text << ".endc\n.end\n";
    deck.text = text.str();
    return deck;
}

std::vector<TransientResult> read_transients(const Run& run, const Bench& bench, const std::vector<Transient>& transients,
                                             const std::vector<std::string>& expected) {
    const fs::path file = fs::path(run.folder) / "meas.txt";
    std::error_code ec;
    if (!fs::is_regular_file(file, ec)) throw Error("deck " + run.deck + ": ngspice wrote no meas.txt in " + run.folder);
    const Measures m = parse_measures(run.deck, read_text(file), expected);
    const double vdd = bench.corner.vdd;
    const double stop = bench.window.stop_ns * 1e-9;
    std::vector<TransientResult> out;
    for (std::size_t k = 0; k < transients.size(); ++k) {
        const Transient& t = transients[k];
        auto get = [&](const std::string& stem) { return m.at(lower(meas_name(stem, k))); };
        TransientResult r;
        const std::string& measured = measured_output(bench.cell, t);
        const Levels end = cell_levels(bench.cell, flipped(t.start, t.moved));
        for (const OutputSpec& o : bench.cell.outputs) {
            const double v = get("v" + lower(o.name));
            r.outputs_v[o.name] = v;
            const int level = t.edge >= 0 && o.name == measured ? t.edge : end.outputs.at(o.name);
            if (level != kFloats && std::fabs(v - level * vdd) > kRailSlack * vdd)
                throw Error(fmt::format("deck {}: transient {}: {} ends at {:.4f} V, not at {} V; the window is too short or "
                                        "the cell does not switch",
                                        run.deck, k, o.name, v, level * vdd));
        }
        r.vy_end = r.outputs_v.at(measured);
        if (t.edge >= 0) {
            r.delay_ns = get("d") * 1e9;
            r.transition_ns = get("t") * 1e9;
            if (!(r.transition_ns > 0))
                throw Error(fmt::format("deck {}: transient {}: a transition of {} ns", run.deck, k, r.transition_ns));
        }
        double joules = 0;
        for (const std::string& port : kPowerPorts)
            joules += -supply_volts(port, vdd) * (get("q" + lower(port)) - get("i" + lower(port)) * stop);
        r.energy_pj = joules * 1e12;
        for (const std::string& pin : t.charges)
            r.charge_pc[pin] = -(get("qin_" + lower(pin)) - get("iin_" + lower(pin)) * stop) * 1e12;
        out.push_back(r);
    }
    return out;
}

std::vector<TransientResult> run_transients(const std::string& name, const Bench& bench,
                                            const std::vector<Transient>& transients, const RunOptions& options,
                                            std::ostream& progress) {
    std::vector<std::string> expected;
    const Deck deck = transient_deck(name, bench, transients, expected);
    const std::vector<Run> runs = run_decks({deck}, options, progress);
    return read_transients(runs.front(), bench, transients, expected);
}

double lef_width_um(const std::string& path, const std::string& cell) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": no such LEF file");
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "MACRO") {
            std::string name;
            words >> name;
            inside = name == cell;
        } else if (inside && first == "SIZE") {
            std::string w, by, h;
            words >> w >> by >> h;
            double width = 0, height = 0;
            if (by != "BY" || !plain_number(w, width) || !plain_number(h, height))
                throw Error(path + ": garbled SIZE line \"" + trim(line) + "\"");
            if (std::fabs(height - kHeight_um) > 1e-6)
                throw Error(fmt::format("{}: {} is {} um high, not {} um", path, cell, height, kHeight_um));
            return width;
        } else if (inside && first == "END") {
            std::string name;
            words >> name;
            if (name == cell) break;
        }
    }
    throw Error(path + ": no MACRO " + cell + " with a SIZE");
}

namespace {

struct ArcRun {
    ArcPlan plan;
    State start;             // the side state slowest in delay at the middle of the grid
    std::size_t start_index = 0;
    json search;
    double search_delay_ns = 0;       // the slowest side state's, in the search deck
    double search_transition_ns = 0;  // the slowest transition of any side state there
    std::string deck;
    std::vector<Transient> transients;
    std::vector<std::string> expected;
};

struct CornerWork {
    Bench bench;
    Grid grid;
    std::vector<ArcRun> arcs;
    std::vector<std::string> leakage_names;
    std::vector<State> leakage_states;
    std::vector<Transient> pin_transients;
    std::vector<std::string> pin_expected;
    std::vector<std::size_t> search_of;  // arc index of each search deck
    std::vector<std::vector<Transient>> search_transients;
    std::vector<std::vector<std::string>> search_expected;
};


Deck leakage_deck(const CornerWork& w, std::vector<std::string>& expected) {
    const Bench& b = w.bench;
    const std::vector<std::string> pins = b.cell.pins();
    const std::vector<std::string> outputs = b.cell.output_names();
    Deck deck;
    deck.name = b.corner.name + "_leakage";
    deck.temp = b.corner.temp;
    std::ostringstream text, control;
    text << deck_head("prstk-char measure " + b.cell.name + ", leakage of every state", b.corner);
    text << ".include " << fs::absolute(b.netlist).string() << "\n";
    control << "\n.control\nop\n";
    auto print = [&](const std::string& name, const std::string& what) {
        control << "let " << name << " = " << what << "\nprint " << name << "\n";
        expected.push_back(name);
    };
    for (const State& s : w.leakage_states) {
        const std::string id = instance_of(s, pins);
        text << "\n* " << when_of(s, pins) << "\n";
        std::string nets;
        for (const std::string& port : b.ports) {
            const std::string net = lower(id + "_" + port);
            nets += " " + net;
            if (std::find(outputs.begin(), outputs.end(), port) != outputs.end()) continue;
            const double volts = is_supply(port) ? supply_volts(port, b.corner.vdd) : s.at(port) * b.corner.vdd;
            text << fmt::format("v{} {} 0 {}\n", net, net, volts);
        }
        text << "x" << id << nets << " " << b.cell.name << "\n";
        for (const std::string& port : kPowerPorts) print(lower(id + "_i" + port), lower("i(v" + id + "_" + port + ")"));
        for (const std::string& o : outputs) print(lower(id + "_v" + o), lower("v(" + id + "_" + o + ")"));
    }
    control << ".endc\n.end\n";
    deck.text = text.str() + control.str();
    return deck;
}

json matrix(const std::vector<std::vector<double>>& m) {
    json out = json::array();
    for (const auto& row : m) out.push_back(row);
    return out;
}

double round6(double v) { return v == 0 ? 0 : std::stod(fmt::format("{:.6g}", v)); }

std::string other_pins_when(const CellSpec& cell, const State& after, const std::string& related) {
    std::vector<std::string> others;
    for (const std::string& p : cell.pins())
        if (p != related) others.push_back(p);
    return when_of(after, others);
}

}  // namespace

void run_measure(const MeasureOptions& o, std::ostream& out) {
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    if (o.cell.empty()) throw Error("no --cell");
    if (o.corners.empty()) throw Error("no --corner");
    const auto start = std::chrono::steady_clock::now();
    const std::string recipe_path = o.recipe.empty() ? "cells/" + o.cell + "/recipe.toml" : o.recipe;
    const std::string schematic = o.schematic.empty() ? "build/cdl/" + o.cell + ".cdl" : o.schematic;
    const std::string netlist = o.netlist.empty() ? "build/extracted/" + o.cell + ".spice" : o.netlist;
    const std::string lef = o.lef.empty() ? "build/lef/" + o.cell + ".lef" : o.lef;
    const Recipe recipe = read_recipe(recipe_path);
    if (recipe.cell != o.cell) throw Error(recipe_path + " is the recipe of " + recipe.cell + ", not " + o.cell);
    const CellSpec cell = cell_spec(recipe, read_cdl(schematic, o.cell));
    const ExtractedCell extracted = read_extracted(netlist, o.cell);
    require_ports(extracted, cell.ports());
    const double width = lef_width_um(lef, o.cell);

    std::vector<Corner> corners;
    for (const std::string& name : o.corners) corners.push_back(corner_named(o.limits, name));

    const Grid grid = kit_grid();
    const Window window = window_of(grid);
    const std::vector<ArcPlan> plans = plan_arcs(cell);
    const std::vector<std::string> pins = cell.pins();
    // the side states are searched at the middle of the grid
    const std::size_t search_slew = grid.slews_ns.size() / 2, search_load = grid.loads_pf.size() / 2;
    // capacitance at the second slew (50 ps) and the lightest load
    const std::size_t pin_slew = std::min<std::size_t>(1, grid.slews_ns.size() - 1);

    std::vector<CornerWork> work;
    for (const Corner& c : corners) {
        CornerWork w;
        w.bench = {c, netlist, extracted.ports, cell, window, grid.loads_pf.front()};
        w.grid = grid;
        for (const ArcPlan& p : plans) w.arcs.push_back({p, p.starts.front(), 0, json(), 0, 0, "", {}, {}});
        w.leakage_states = leakage_states(cell);

        // pins: each input's edges in its first arc's side state, and SLEEP at the standby
        // vector at every slew, for its internal power
        for (const std::string& pin : cell.inputs) {
            const auto arc = std::find_if(plans.begin(), plans.end(), [&](const ArcPlan& p) { return p.related == pin && !p.wakeup; });
            if (arc == plans.end()) throw Error(cell.name + ": " + pin + " switches no output in any state");
            State s = arc->starts.front();
            for (int level : {0, 1}) {
                s[pin] = level;
                w.pin_transients.push_back({s, {pin}, pin, -1, grid.slews_ns[pin_slew], grid.loads_pf.front(), {pin}});
            }
        }
        State asleep = cell.standby;
        asleep[cell.sleep] = 1;
        for (double slew : grid.slews_ns)
            for (int level : {0, 1}) {
                State s = asleep;
                s[cell.sleep] = level;
                w.pin_transients.push_back({s, {cell.sleep}, cell.sleep, -1, slew, grid.loads_pf.front(), {cell.sleep}});
            }

        for (std::size_t a = 0; a < w.arcs.size(); ++a) {
            const ArcPlan& p = w.arcs[a].plan;
            if (p.starts.size() < 2) continue;
            std::vector<Transient> ts;
            for (const State& s : p.starts)
                ts.push_back({s, p.moved, p.related, p.edge, grid.slews_ns[search_slew], grid.loads_pf[search_load], {},
                              p.initial_output, p.output});
            w.search_of.push_back(a);
            w.search_transients.push_back(ts);
            w.search_expected.emplace_back();
        }
        work.push_back(std::move(w));
    }

    std::error_code ec;
    const fs::path root = fs::path(o.out) / "runs";
    fs::create_directories(root, ec);
    if (ec) throw Error("cannot make " + root.string() + ": " + ec.message());
    const RunOptions run_options{root.string(), o.jobs, o.ngspice};
    out << fmt::format("prstk-char measure: {} at {} corner{}, {} arcs, {} x {} grid, {} worker{}\n", o.cell, corners.size(),
                       corners.size() == 1 ? "" : "s", plans.size(), grid.slews_ns.size(), grid.loads_pf.size(), o.jobs,
                       o.jobs == 1 ? "" : "s");

    // first pass: leakage, pins and the side-state searches
    std::vector<Deck> first;
    std::vector<std::vector<std::string>> leakage_expected(work.size());
    for (std::size_t i = 0; i < work.size(); ++i) {
        CornerWork& w = work[i];
        Deck leak = leakage_deck(w, leakage_expected[i]);
        leak.expected = leakage_expected[i];
        first.push_back(leak);
        first.push_back(transient_deck(w.bench.corner.name + "_pins", w.bench, w.pin_transients, w.pin_expected));
        for (std::size_t s = 0; s < w.search_of.size(); ++s)
            first.push_back(transient_deck(w.bench.corner.name + "_search_" + w.arcs[w.search_of[s]].plan.name(), w.bench,
                                           w.search_transients[s], w.search_expected[s]));
    }
    const std::vector<Run> first_runs = run_decks(first, run_options, out);

    std::vector<json> docs(work.size());
    std::size_t at = 0;
    for (std::size_t i = 0; i < work.size(); ++i) {
        CornerWork& w = work[i];
        const Corner& c = w.bench.corner;
        json& doc = docs[i];
        doc["made_by"] = o.command;
        doc["cell"] = o.cell;
        doc["corner"] = {{"name", c.name}, {"process", c.process}, {"vdd", c.vdd}, {"temp", c.temp}};
        doc["netlist"] = netlist;
        doc["lef"] = lef;
        doc["width_um"] = width;
        doc["height_um"] = kHeight_um;
        json outputs = json::array();
        for (const OutputSpec& output : cell.outputs) {
            const int rest = output.function.eval(cell.standby);
            outputs.push_back({{"name", output.name},
                               {"function", output.function.text()},
                               {"rest", rest},
                               {"cut", rest ? "pull-down" : "pull-up"}});
        }
        doc["pins"] = {{"inputs", cell.inputs}, {"sleep", cell.sleep}, {"outputs", outputs}};
        if (cell.outputs.size() == 1) {
            doc["pins"]["output"] = cell.outputs.front().name;
            doc["pins"]["function"] = cell.outputs.front().function.text();
        }
        doc["pins"]["standby"] = bits_of(cell.standby, cell.inputs);
        doc["other_outputs_load_pf"] = w.bench.other_load_pf;
        doc["thresholds_pct"] = {{"input", kInputMid * 100}, {"output", kOutputMid * 100},
                                 {"slew_lower", kSlewLower * 100}, {"slew_upper", kSlewUpper * 100}};
        doc["window_ns"] = {{"edge", window.edge_ns}, {"stop", window.stop_ns}, {"step", window.step_ns}};
        doc["index"] = {{"slew_ns", grid.slews_ns}, {"load_pf", grid.loads_pf}};

        // leakage of every state awake and of the states asleep where nothing inside floats
        const std::vector<StateLeakage> leaks = read_leakage(cell, c, first_runs[at++], w.leakage_states);
        double sum = 0;
        json states = json::array();
        for (const StateLeakage& l : leaks) {
            sum += l.pw;
            json volts;
            for (const auto& [name, v] : l.outputs_v) volts[name] = round6(v);
            states.push_back({{"when", l.when}, {"bits", bits_of(l.state, pins)}, {"pw", round6(l.pw)}, {"outputs_v", volts},
                              {"deck", l.deck}, {"instance", l.instance}});
        }
        json left_out = json::array();
        for (const State& s : all_states(pins))
            if (std::find(w.leakage_states.begin(), w.leakage_states.end(), s) == w.leakage_states.end())
                left_out.push_back({{"when", when_of(s, pins)},
                                    {"bits", bits_of(s, pins)},
                                    {"floating_gates", cell_levels(cell, s).floating_gates}});
        const StateLeakage& worst = worst_leakage(leaks, pins);
        doc["leakage"] = {{"pins", pins},
                          {"states", states},
                          {"left_out", left_out},
                          {"left_out_why", "asleep off the standby vector a gate inside the cell floats, and the block's "
                                           "protocol never holds the cell there"},
                          {"mean_pw", round6(sum / static_cast<double>(leaks.size()))},
                          {"worst", {{"when", worst.when}, {"pw", round6(worst.pw)}}}};

        // pin capacitance and SLEEP's internal energy
        const Run& pin_run = first_runs[at++];
        const std::vector<TransientResult> pr = read_transients(pin_run, w.bench, w.pin_transients, w.pin_expected);
        json caps;
        std::size_t k = 0;
        for (const std::string& pin : cell.inputs) {
            const double rise = std::fabs(pr[k].charge_pc.at(pin)) / c.vdd, fall = std::fabs(pr[k + 1].charge_pc.at(pin)) / c.vdd;
            caps[pin] = {{"rise_pf", round6(rise)}, {"fall_pf", round6(fall)}, {"when", other_pins_when(cell, w.pin_transients[k].start, pin)},
                         {"slew_ns", grid.slews_ns[pin_slew]}, {"load_pf", grid.loads_pf.front()}, {"deck", pin_run.deck},
                         {"transients", {k, k + 1}}};
            k += 2;
        }
        std::vector<double> sleep_rise, sleep_fall;
        double sleep_cap_rise = 0, sleep_cap_fall = 0;
        for (std::size_t s = 0; s < grid.slews_ns.size(); ++s, k += 2) {
            sleep_rise.push_back(round6(pr[k].energy_pj));
            sleep_fall.push_back(round6(pr[k + 1].energy_pj));
            if (s == pin_slew) {
                sleep_cap_rise = std::fabs(pr[k].charge_pc.at(cell.sleep)) / c.vdd;
                sleep_cap_fall = std::fabs(pr[k + 1].charge_pc.at(cell.sleep)) / c.vdd;
                caps[cell.sleep] = {{"rise_pf", round6(sleep_cap_rise)}, {"fall_pf", round6(sleep_cap_fall)},
                                    {"when", other_pins_when(cell, w.pin_transients[k].start, cell.sleep)},
                                    {"slew_ns", grid.slews_ns[pin_slew]}, {"load_pf", grid.loads_pf.front()},
                                    {"deck", pin_run.deck}, {"transients", {k, k + 1}}};
            }
        }
        doc["capacitance"] = caps;
        doc["sleep_power"] = {{"pin", cell.sleep},
                              {"when", bits_of(cell.standby, cell.inputs)},
                              {"slew_ns", grid.slews_ns},
                              {"rise_pj", sleep_rise},
                              {"fall_pj", sleep_fall},
                              {"deck", pin_run.deck}};

        // the slowest side state of each arc with more than one
        for (std::size_t s = 0; s < w.search_of.size(); ++s) {
            ArcRun& arc = w.arcs[w.search_of[s]];
            const Run& run = first_runs[at++];
            const std::vector<TransientResult> r = read_transients(run, w.bench, w.search_transients[s], w.search_expected[s]);
            std::vector<double> delays, transitions;
            json tried = json::array();
            for (std::size_t t = 0; t < r.size(); ++t) {
                delays.push_back(r[t].delay_ns);
                transitions.push_back(r[t].transition_ns);
                tried.push_back({{"when", other_pins_when(cell, flipped(arc.plan.starts[t], arc.plan.moved), arc.plan.related)},
                                 {"delay_ns", round6(r[t].delay_ns)},
                                 {"transition_ns", round6(r[t].transition_ns)}});
            }
            const std::size_t slowest = slowest_of(delays);
            arc.start = arc.plan.starts[slowest];
            arc.start_index = slowest;
            arc.search_delay_ns = delays[slowest];
            arc.search_transition_ns = transitions[slowest_of(transitions)];
            arc.search = {{"deck", run.deck}, {"slew_ns", grid.slews_ns[search_slew]}, {"load_pf", grid.loads_pf[search_load]},
                          {"states", tried}, {"slowest", slowest}};
            out << fmt::format("{} {}: slowest side state {} of {}\n", c.name, arc.plan.name(),
                               other_pins_when(cell, flipped(arc.start, arc.plan.moved), arc.plan.related), r.size());
        }
    }

    // second pass: one deck an arc, every side state over the whole grid
    std::vector<Deck> second;
    for (CornerWork& w : work)
        for (ArcRun& arc : w.arcs) {
            for (const State& start : arc.plan.starts)
                for (double slew : grid.slews_ns)
                    for (double load : grid.loads_pf)
                        arc.transients.push_back({start, arc.plan.moved, arc.plan.related, arc.plan.edge, slew, load, {},
                                                  arc.plan.initial_output, arc.plan.output});
            arc.deck = w.bench.corner.name + "_" + arc.plan.name();
            second.push_back(transient_deck(arc.deck, w.bench, arc.transients, arc.expected));
        }
    const std::vector<Run> second_runs = run_decks(second, run_options, out);

    at = 0;
    for (std::size_t i = 0; i < work.size(); ++i) {
        CornerWork& w = work[i];
        const Corner& c = w.bench.corner;
        json arcs = json::array();
        for (ArcRun& arc : w.arcs) {
            const Run& run = second_runs[at++];
            const std::vector<TransientResult> r = read_transients(run, w.bench, arc.transients, arc.expected);
            // each delay and each transition the slowest of the side states, taken apart; the
            // energy that of the side state slowest in delay at the middle of the grid
            const std::size_t per_state = grid.slews_ns.size() * grid.loads_pf.size();
            std::vector<std::vector<double>> delay, transition, energy, internal;
            std::vector<std::vector<std::size_t>> delay_state, transition_state;
            for (std::size_t s = 0; s < grid.slews_ns.size(); ++s) {
                delay.emplace_back();
                transition.emplace_back();
                energy.emplace_back();
                internal.emplace_back();
                delay_state.emplace_back();
                transition_state.emplace_back();
                for (std::size_t l = 0; l < grid.loads_pf.size(); ++l) {
                    const std::size_t at_point = s * grid.loads_pf.size() + l;
                    std::vector<double> delays, transitions;
                    for (std::size_t k = 0; k < arc.plan.starts.size(); ++k) {
                        const TransientResult& t = r[k * per_state + at_point];
                        if (!(t.delay_ns > 0))
                            throw Error(fmt::format("deck {}: transient {}: a delay of {} ns", run.deck, k * per_state + at_point,
                                                    t.delay_ns));
                        delays.push_back(t.delay_ns);
                        transitions.push_back(t.transition_ns);
                    }
                    const std::size_t d = slowest_of(delays), v = slowest_of(transitions);
                    const TransientResult& e = r[arc.start_index * per_state + at_point];
                    delay.back().push_back(round6(delays[d]));
                    transition.back().push_back(round6(transitions[v]));
                    delay_state.back().push_back(d);
                    transition_state.back().push_back(v);
                    energy.back().push_back(round6(e.energy_pj));
                    internal.back().push_back(round6(e.energy_pj - grid.loads_pf[l] * c.vdd * c.vdd / 2));
                }
            }
            const State after = flipped(arc.start, arc.plan.moved);
            json a = {{"name", arc.plan.name()},
                      {"related", arc.plan.related},
                      {"output", arc.plan.output},
                      {"edge", edge_name(arc.plan.edge)},
                      {"sense", arc.plan.sense},
                      {"wakeup", arc.plan.wakeup},
                      {"moved", arc.plan.moved},
                      {"start", when_of(arc.start, pins)},
                      {"initial_output", arc.plan.initial_output},
                      {"when", other_pins_when(cell, after, arc.plan.related)},
                      {"side_states", arc.plan.starts.size()}};
            if (!arc.search.is_null()) {
                // the search deck ran every side state at one grid point: a second simulation of
                // that entry's slowest delay and slowest transition
                const double table = delay[search_slew][search_load];
                const double table_transition = transition[search_slew][search_load];
                for (const auto& [what, entry, searched] : {std::tuple<const char*, double, double>{"delay", table, arc.search_delay_ns},
                                                            {"transition", table_transition, arc.search_transition_ns}}) {
                    const double allowed = std::max(kAgreeShare * searched, kAgree_ns);
                    if (std::fabs(entry - searched) > allowed)
                        throw Error(fmt::format("deck {}: the slowest {} at slew {} ns, load {} pF is {:.6g} ns, and deck {} gave "
                                                "{:.6g} ns over the same side states (allowed {:.3g} ns)",
                                                run.deck, what, grid.slews_ns[search_slew], grid.loads_pf[search_load], entry,
                                                arc.search["deck"].get<std::string>(), searched, allowed));
                }
                arc.search["table_delay_ns"] = table;
                arc.search["table_transition_ns"] = table_transition;
                a["search"] = arc.search;
            }
            json whens = json::array();
            for (const State& start : arc.plan.starts)
                whens.push_back(other_pins_when(cell, flipped(start, arc.plan.moved), arc.plan.related));
            a["side_state_whens"] = whens;
            a["energy_side_state"] = arc.start_index;
            a["delay_side_state"] = delay_state;
            a["transition_side_state"] = transition_state;
            a["deck"] = run.deck;
            a["transients"] = "one a table entry and side state: side state by side state, slew by slew, each over the loads";
            a["delay_ns"] = matrix(delay);
            a["transition_ns"] = matrix(transition);
            a["supply_energy_pj"] = matrix(energy);
            a["internal_energy_pj"] = matrix(internal);
            arcs.push_back(a);
        }
        docs[i]["arcs"] = arcs;

        const fs::path dir = fs::path(o.out) / c.name;
        fs::create_directories(dir, ec);
        if (ec) throw Error("cannot make " + dir.string() + ": " + ec.message());
        const fs::path path = dir / (o.cell + ".json");
        const fs::path part = dir / (o.cell + ".json.part");
        {
            std::ofstream f(part);
            f << docs[i].dump(1) << "\n";
            if (!f) throw Error("cannot write " + part.string());
        }
        fs::rename(part, path, ec);
        if (ec) throw Error("cannot write " + path.string() + ": " + ec.message());
        out << "prstk-char measure: wrote " << path.string() << "\n";
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    out << fmt::format("prstk-char measure: {} decks in {:.1f} s ({:.2f} minutes) on {} worker{}\n", first.size() + second.size(),
                       seconds, seconds / 60, o.jobs, o.jobs == 1 ? "" : "s");
}

}  // namespace prstk
