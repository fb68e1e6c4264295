// prstk-char size: the sleep device's W against gate size, on placed netlists
#include "char/size.hpp"

#include "char/extracted.hpp"
#include "char/logic.hpp"
#include "char/measure.hpp"
#include "char/sweep.hpp"
#include "char/text.hpp"
#include "char/vector_rule.hpp"
#include "common/error.hpp"
#include "netlist/recipe.hpp"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <charconv>
#include <chrono>
#include <cmath>
#include <exception>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <ostream>
#include <regex>
#include <set>
#include <sstream>
#include <thread>
#include <tuple>

namespace prstk {
namespace {

namespace fs = std::filesystem;
using Clock = std::chrono::steady_clock;

const std::vector<std::string> kProcesses = {"tt", "ss", "ff", "sf", "fs"};

// SLEEP_B's rise, shares of the supply
constexpr double kSlewLower = 0.2;
constexpr double kSlewUpper = 0.8;

bool same_w(double a, double b) { return std::fabs(a - b) < 1e-9; }

// 0.65 -> "0p650", for folder and deck names
std::string w_id(double w_um) {
    std::string s = fmt::format("{:.3f}", w_um);
    std::replace(s.begin(), s.end(), '.', 'p');
    return s;
}

std::string split_name(bool split) { return split ? "split" : "single"; }

std::string place_title(const std::string& place) { return place == "rail" ? "rail end" : "output end"; }

// "A, B and C"
std::string listed(const std::vector<std::string>& words) {
    std::string out;
    for (std::size_t i = 0; i < words.size(); ++i)
        out += (i == 0 ? "" : i + 1 == words.size() ? " and " : ", ") + words[i];
    return out;
}

std::string kit_path(const std::string& tail) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set; the kit's Liberty and models lie under it");
    return std::string(root) + "/sky130A/" + tail;
}

}  // namespace

// corners

Corner parse_corner_name(const std::string& name) {
    static const std::regex pattern(R"(([a-z]{2})_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2}))");
    std::smatch m;
    if (!std::regex_match(name, m, pattern))
        throw Error("corner \"" + name + "\" is not of the form PROCESS_TEMPC_VvHH (tt_025C_1v80, ss_n40C_1v60)");
    Corner c;
    c.name = name;
    c.process = m[1];
    if (std::find(kProcesses.begin(), kProcesses.end(), c.process) == kProcesses.end())
        throw Error("corner \"" + name + "\": " + c.process + " is no section of the kit's combined models");
    const std::string digits = m[3];
    if (m[2].length() > 0 && digits.size() != 2)
        throw Error("corner \"" + name + "\": a temperature below 0 C is n and two digits");
    if (m[2].length() == 0 && digits.size() != 3)
        throw Error("corner \"" + name + "\": a temperature of 0 C or more is three digits");
    c.temp = std::stod(digits) * (m[2].length() > 0 ? -1 : 1);
    c.vdd = std::stod(std::string(m[4])) + std::stod(std::string(m[5])) / 100;
    if (!(c.vdd > 0)) throw Error("corner \"" + name + "\": a supply of 0 V");
    return c;
}

std::vector<Corner> study_corners(const std::vector<std::string>& names, const std::string& limits) {
    if (names.empty()) throw Error("no corner");
    const std::vector<Corner> known = load_corners(limits);
    std::vector<Corner> out;
    std::set<std::string> seen;
    for (const std::string& name : names) {
        if (!seen.insert(name).second) throw Error("corner " + name + " given twice");
        Corner c = parse_corner_name(name);
        for (const Corner& k : known)
            if (k.name == name &&
                (k.process != c.process || std::fabs(k.temp - c.temp) > 1e-9 || std::fabs(k.vdd - c.vdd) > 1e-9))
                throw Error(fmt::format("corner {}: {} gives {} at {} C, {} V; the name says {} at {} C, {} V", name,
                                        limits, k.process, k.temp, k.vdd, c.process, c.temp, c.vdd));
        out.push_back(c);
    }
    return out;
}

// recipes and cores

SleepVariant recipe_driver(const std::string& recipe_text, const std::string& source) {
    const Recipe r = parse_recipe(recipe_text, source);
    SleepVariant v;
    v.place = r.sleep.place;
    v.split = r.sleep.split;
    v.w_um = r.sleep.w_um;
    v.pfet_w_um = r.sleep.pfet_w_um.value_or(0);
    v.driver = r.sleep.driver;
    v.driver_pfet_um = r.sleep.driver_pfet_w();
    return v;
}

std::string variant_recipe(const std::string& recipe_text, const std::string& source, const SleepVariant& v,
                           const std::string& title) {
    if (v.place != "rail" && v.place != "output")
        throw Error(fmt::format("a variant's sleep place \"{}\" is not rail or output", v.place));
    if (v.w_um < kMinW_um - 1e-9)
        throw Error(fmt::format("a sleep W of {} um is under {} um, the least W the kit's models simulate", v.w_um, kMinW_um));
    if (v.pfet_w_um != 0 && v.pfet_w_um < kMinW_um - 1e-9)
        throw Error(fmt::format("a pfet sleep W of {} um is under {} um, the least W the kit's models simulate", v.pfet_w_um, kMinW_um));
    if (std::find(kDriverForms.begin(), kDriverForms.end(), v.driver) == kDriverForms.end())
        throw Error(fmt::format("a variant's SLEEP_B driver \"{}\" is not always_on, inverter or two_switching", v.driver));
    if (title.find('\n') != std::string::npos) throw Error("recipe title \"" + title + "\" holds a line break");
    const SleepVariant held = recipe_driver(recipe_text, source);
    const bool other_driver = v.driver != held.driver || !same_w(v.driver_pfet_um, held.driver_pfet_um);

    // the [sleep] lines of the variant
    std::vector<std::string> sleep_lines = {fmt::format("place = \"{}\"", v.place),
                                            fmt::format("split = {}", v.split ? "true" : "false"),
                                            fmt::format("w = {}", v.w_um)};
    if (v.pfet_w_um > 0) sleep_lines.push_back(fmt::format("pfet_w = {}", v.pfet_w_um));
    if (other_driver) {
        sleep_lines.push_back(fmt::format("driver = \"{}\"", v.driver));
        sleep_lines.push_back(fmt::format("driver_pfet_w = {}", v.driver_pfet_um));
    }

    // the recipe's comments speak of the cell as built, so the variant keeps none of them
    std::vector<std::string> out = {"# " + title};
    std::string table;
    bool sleep_seen = false;
    for (const std::string& raw : lines_of(recipe_text)) {
        const std::string line = trim(raw);
        if (!line.empty() && line[0] == '#') continue;
        if (!line.empty() && line[0] == '[') {
            table = trim(line.substr(1, line.find(']') - 1));
            if (table == "layout") continue;
            out.push_back(raw);
            if (table == "sleep") {
                sleep_seen = true;
                out.insert(out.end(), sleep_lines.begin(), sleep_lines.end());
            }
            continue;
        }
        if (table == "layout") continue;
        if (table == "sleep" && line.find('=') != std::string::npos) {
            const std::string key = trim(line.substr(0, line.find('=')));
            if (key == "place" || key == "split" || key == "w" || key == "pfet_w") continue;
            if (other_driver && (key == "driver" || key == "driver_pfet_w")) continue;
        }
        if (line.empty() && !out.empty() && trim(out.back()).empty()) continue;
        out.push_back(raw);
    }
    if (!sleep_seen) {
        out.push_back("");
        out.push_back("[sleep]");
        out.insert(out.end(), sleep_lines.begin(), sleep_lines.end());
    }
    while (!out.empty() && trim(out.back()).empty()) out.pop_back();
    std::string text;
    for (const std::string& l : out) text += l + "\n";

    // the text must read back as the variant
    const Recipe r = parse_recipe(text, source + " as " + title);
    if (r.sleep.place != v.place || r.sleep.split != v.split || !same_w(r.sleep.w_um, v.w_um) ||
        !same_w(r.sleep.pfet_w_um.value_or(0), v.pfet_w_um) || r.sleep.driver != v.driver ||
        !same_w(r.sleep.driver_pfet_w(), v.driver_pfet_um) || r.min_sites != 0)
        throw Error("the variant recipe of " + source + " (" + title + ") does not read back as the variant");
    return text;
}

Subckt scaled_core(const Subckt& core, int gate) {
    if (gate < 1) throw Error(fmt::format("gate size {}: a size of 1 or more", gate));
    Subckt c = core;
    for (Device& d : c.devices) d.w_um = std::round(d.w_um * gate * 1000) / 1000;
    return c;
}

bool has_pfet_sleep(const Subckt& schematic) {
    for (const Device& d : schematic.devices)
        if (!d.nfet() && lower(d.g) == "sleep" && d.name.rfind("PS_", 0) == 0) return true;
    return false;
}

// the kit's point

std::vector<std::string> study_kits(const std::string& cell, const std::vector<std::string>& kits) {
    if (kits.empty()) {
        if (cell == kDefaultCell) return {kDefaultKit};
        throw Error("no kit cell for " + cell + ": give --kit, the cell's kit cells of KIT_" + cell + " in the Makefile less their maps");
    }
    std::set<std::string> seen;
    for (const std::string& k : kits) {
        if (k.empty() || k.find(':') != std::string::npos || k.find('=') != std::string::npos)
            throw Error("--kit \"" + k + "\": a kit cell's name, without a pin map");
        if (!seen.insert(k).second) throw Error("kit cell " + k + " given twice");
    }
    return kits;
}

StudyPoint study_point(const std::vector<std::string>& kits) {
    if (kits.empty()) throw Error("the study's point: no kit cell");
    const std::string lib = kit_path("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    StudyPoint point;
    bool first = true;
    for (const std::string& kit : kits)
        for (const auto& [output, function] : read_kit_outputs(lib, kit).outputs) {
            const KitTiming t = read_kit_timing(lib, kit, output);
            if (first) {
                point.timing = t;
                point.output = output;
                first = false;
            } else if (std::fabs(t.slew_ns / point.timing.slew_ns - 1) > 1e-3 || std::fabs(t.load_pf / point.timing.load_pf - 1) > 1e-3) {
                point.agree = false;
            }
        }
    return point;
}

namespace {

// "the middle of the delay tables of KIT"
std::string point_source(const std::vector<std::string>& kits, const StudyPoint& point) {
    if (point.agree) return "the middle of the delay tables of " + listed(kits);
    return fmt::format("the middle of the delay tables of {}'s {}, the first of the kit cells {}, whose other tables have "
                       "another middle",
                       point.timing.cell, point.output, listed(kits));
}

// "SLEEP falling to Y, the slowest side state where Y floats asleep, ..."
std::string wake_described(const CellSpec& cell) {
    if (cell.outputs.size() == 1) {
        const std::string& y = cell.outputs.front().name;
        return fmt::format("SLEEP falling to {}, the slowest side state where {} floats asleep, as prstk-char measure takes it", y, y);
    }
    std::string names;
    const std::vector<std::string> outputs = cell.output_names();
    for (std::size_t i = 0; i < outputs.size(); ++i) names += (i == 0 ? "" : i + 1 == outputs.size() ? " or " : ", ") + outputs[i];
    return "SLEEP falling to " + names + ", the slowest state where that output floats asleep, as prstk-char measure takes it";
}

// "ten"
std::string count_word(std::size_t n) {
    static const std::vector<std::string> words = {"no",    "one",  "two", "three",  "four",  "five", "six",
                                                   "seven", "eight", "nine", "ten", "eleven", "twelve"};
    return n < words.size() ? words[n] : std::to_string(n);
}

}  // namespace

// width bins

std::vector<WidthBin> parse_width_bins(const std::string& text, const std::string& source, const std::string& model,
                                       double l_um) {
    const std::vector<std::string> lines = lines_of(text);
    std::vector<WidthBin> bins;
    const std::string head = ".model " + lower(model) + ".";
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (lower(trim(lines[i])).rfind(head, 0) != 0) continue;
        // the card's continuation lines
        std::map<std::string, double> values;
        for (std::size_t j = i + 1; j < lines.size(); ++j) {
            const std::string line = trim(lines[j]);
            if (line.empty() || line[0] != '+') break;
            std::istringstream words(line.substr(1));
            std::vector<std::string> w;
            for (std::string word; words >> word;) w.push_back(word);
            for (std::size_t k = 0; k + 2 < w.size(); ++k) {
                if (w[k + 1] != "=") continue;
                const std::string key = lower(w[k]);
                if (key != "lmin" && key != "lmax" && key != "wmin" && key != "wmax") continue;
                double v = 0;
                std::string number = w[k + 2];
                std::transform(number.begin(), number.end(), number.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
                if (!plain_number(number, v))
                    throw Error(fmt::format("{}: line {}: {} \"{}\" is not a number", source, j + 1, key, w[k + 2]));
                values[key] = v * 1e6;
            }
            if (values.size() == 4) break;
        }
        for (const char* key : {"lmin", "lmax", "wmin", "wmax"})
            if (!values.count(key))
                throw Error(fmt::format("{}: line {}: the card {} gives no {}", source, i + 1, trim(lines[i]), key));
        if (l_um >= values["lmin"] - 1e-9 && l_um < values["lmax"] - 1e-9) bins.push_back({values["wmin"], values["wmax"]});
    }
    if (bins.empty()) throw Error(fmt::format("{}: no bin of {} at L {} um", source, model, l_um));
    std::sort(bins.begin(), bins.end(), [](const WidthBin& a, const WidthBin& b) { return a.min_um < b.min_um; });
    for (std::size_t i = 1; i < bins.size(); ++i)
        if (bins[i].min_um < bins[i - 1].max_um - 1e-9)
            throw Error(fmt::format("{}: bins {}-{} and {}-{} um of {} overlap", source, bins[i - 1].min_um,
                                    bins[i - 1].max_um, bins[i].min_um, bins[i].max_um, model));
    return bins;
}

std::vector<WidthBin> read_nfet_bins() {
    const std::string path = kit_path("libs.tech/combined/continuous/models_fet.spice");
    return parse_width_bins(read_text(path, "models file"), path, "nshort_model", kL_um);
}

std::string bin_name(const std::vector<WidthBin>& bins, double w_um) {
    for (const WidthBin& b : bins)
        if (w_um >= b.min_um - 1e-9 && w_um < b.max_um - 1e-9) return fmt::format("{:g}-{:g}", b.min_um, b.max_um);
    throw Error(fmt::format("W {} um lies in no bin of nfet_01v8", w_um));
}

// arcs and rows

const ArcDelay& worst_arc(const std::vector<ArcDelay>& arcs) {
    if (arcs.empty()) throw Error("worst arc: no arcs");
    const ArcDelay* worst = &arcs.front();
    for (const ArcDelay& a : arcs) {
        if (!(a.ps > 0)) throw Error(fmt::format("worst arc: {} has a delay of {} ps", a.column, a.ps));
        if (a.ps > worst->ps) worst = &a;
    }
    return *worst;
}

const ArcDelay& slowest_fall(const std::vector<ArcDelay>& arcs) {
    std::vector<ArcDelay> falls;
    for (const ArcDelay& a : arcs)
        if (a.column.size() > 5 && a.column.compare(a.column.size() - 5, 5, "_fall") == 0) falls.push_back(a);
    if (falls.empty()) throw Error("slowest fall: no falling arc");
    const ArcDelay& worst = worst_arc(falls);
    for (const ArcDelay& a : arcs)
        if (a.column == worst.column) return a;
    throw Error("slowest fall: " + worst.column + " lost");
}

std::string arc_title(const std::string& column) {
    std::string t = column;
    std::replace(t.begin(), t.end(), '_', ' ');
    return t;
}

namespace {

std::string bits_without(const State& s, const std::vector<std::string>& inputs, const std::string& pin) {
    std::string bits;
    for (const std::string& p : inputs)
        if (p != pin) bits += static_cast<char>('0' + s.at(p));
    return bits;
}

// the sort key of a column: output, input, side state, fall first
struct ArcKey {
    std::size_t output, input;
    std::string side;
    int edge;
    bool operator<(const ArcKey& o) const { return std::tie(output, input, side, edge) < std::tie(o.output, o.input, o.side, o.edge); }
};

ArcKey arc_key(const CellSpec& cell, const AwakeArc& a) {
    const auto& outs = cell.outputs;
    const std::size_t output = std::find_if(outs.begin(), outs.end(), [&](const OutputSpec& o) { return o.name == a.plan.output; }) - outs.begin();
    const std::size_t input = std::find(cell.inputs.begin(), cell.inputs.end(), a.plan.related) - cell.inputs.begin();
    return {output, input, bits_without(a.start, cell.inputs, a.plan.related), a.plan.edge};
}

const std::vector<std::string> kHead = {"gate",   "gate_w_um", "place",         "split",       "w_um",    "driver",  "driver_pfet_um",
                                        "corner", "sites",     "sleep_fingers", "finger_bins", "leak_pw", "awake_pw"};
const std::vector<std::string> kTail = {"worst_ps", "worst_arc", "product_pw_ps", "wake_ps", "sleep_b_ps"};

std::vector<std::string> size_columns(const std::vector<std::string>& arcs) {
    std::vector<std::string> columns = kHead;
    for (const std::string& c : arcs) columns.push_back(c + "_ps");
    columns.insert(columns.end(), kTail.begin(), kTail.end());
    return columns;
}

}  // namespace

std::vector<AwakeArc> awake_arcs(const CellSpec& cell) {
    std::vector<AwakeArc> out;
    for (const ArcPlan& p : plan_arcs(cell)) {
        if (p.wakeup) continue;
        for (const State& s : p.starts) {
            const std::string side = p.starts.size() > 1 ? "_" + bits_without(s, cell.inputs, p.related) : "";
            const std::string output = cell.outputs.size() > 1 ? "_" + lower(p.output) : "";
            out.push_back({lower(p.related) + output + side + (p.edge ? "_rise" : "_fall"), p, s});
        }
    }
    if (out.empty()) throw Error(cell.name + ": no input switches an output, so the study has no awake arc");
    std::set<std::string> seen;
    for (const AwakeArc& a : out)
        if (!seen.insert(a.column).second) throw Error(cell.name + ": two awake arcs take the column " + a.column);
    return out;
}

std::vector<std::string> arc_columns(const CellSpec& cell, const std::vector<AwakeArc>& arcs) {
    if (arcs.empty()) throw Error(cell.name + ": no awake arc, so points.csv has no arc column");
    std::vector<std::pair<ArcKey, std::string>> keyed;
    for (const AwakeArc& a : arcs) keyed.push_back({arc_key(cell, a), a.column});
    std::sort(keyed.begin(), keyed.end(), [](const auto& x, const auto& y) { return x.first < y.first; });
    std::vector<std::string> out;
    for (const auto& k : keyed) out.push_back(k.second);
    return out;
}

std::string arcs_described(const CellSpec& cell, const std::vector<AwakeArc>& arcs) {
    std::vector<std::string> sides;
    for (const std::string& pin : cell.inputs) {
        std::vector<std::string> bits;
        for (const AwakeArc& a : arcs) {
            if (a.plan.related != pin || a.plan.starts.size() < 2) continue;
            const std::string b = bits_without(a.start, cell.inputs, pin);
            if (std::find(bits.begin(), bits.end(), b) == bits.end()) bits.push_back(b);
        }
        if (bits.empty()) continue;
        std::sort(bits.begin(), bits.end());
        std::vector<std::string> others;
        for (const std::string& p : cell.inputs)
            if (p != pin) others.push_back(p);
        std::string names;
        for (const std::string& o : others) names += (names.empty() ? "" : " ") + o;
        sides.push_back(pin + " at " + names + " = " + listed(bits));
    }
    std::string text = listed(cell.inputs);
    if (cell.outputs.size() > 1) text += " to " + listed(cell.output_names());
    if (!sides.empty()) {
        text += " (";
        for (std::size_t i = 0; i < sides.size(); ++i) text += (i ? ", " : "") + sides[i];
        text += ")";
    }
    return text;
}

namespace {

// "0.42,0.55" -> the widths, rising; `what` names the list in errors
std::vector<double> parse_widths(const std::string& list, const std::string& what) {
    std::vector<double> widths;
    std::istringstream in(list);
    for (std::string word; std::getline(in, word, ',');) {
        double w = 0;
        if (!plain_number(trim(word), w)) throw Error("\"" + what + "\": width \"" + word + "\" is not a number");
        if (w < kMinW_um - 1e-9) throw Error(fmt::format("\"{}\": a width of {} um is under {} um", what, w, kMinW_um));
        for (double seen : widths)
            if (same_w(seen, w)) throw Error(fmt::format("\"{}\": width {} um given twice", what, w));
        widths.push_back(w);
    }
    if (widths.empty()) throw Error("\"" + what + "\" gives no width");
    std::sort(widths.begin(), widths.end());
    return widths;
}

}  // namespace

std::string points_csv(const std::vector<SizeRow>& rows, const std::vector<std::string>& arcs, const std::string& command) {
    if (arcs.empty()) throw Error("points.csv: no arc column");
    std::ostringstream csv;
    csv << "# generated by " << without_jobs(command) << "; do not edit\n";
    const std::vector<std::string> columns = size_columns(arcs);
    for (std::size_t i = 0; i < columns.size(); ++i) csv << (i ? "," : "") << columns[i];
    csv << "\n";
    for (const SizeRow& r : rows) {
        if (r.arcs.size() != arcs.size())
            throw Error(fmt::format("points.csv: the row of gate {}x, W {} um at {} has {} arcs, not {}", r.gate,
                                    r.variant.w_um, r.corner, r.arcs.size(), arcs.size()));
        csv << fmt::format("{},{:.3f},{},{},{:.3f},{},{:.3f},{},{},{},{},{:.6g},{:.6g}", r.gate, r.gate_w_um, r.variant.place,
                           split_name(r.variant.split), r.variant.w_um, r.variant.driver, r.variant.driver_pfet_um, r.corner,
                           r.sites, r.sleep_fingers, r.finger_bins, r.leak_pw, r.awake_pw);
        for (std::size_t i = 0; i < r.arcs.size(); ++i) {
            if (r.arcs[i].column != arcs[i])
                throw Error(fmt::format("points.csv: arc {} where the column is {}", r.arcs[i].column, arcs[i]));
            csv << fmt::format(",{:.6g}", r.arcs[i].ps);
        }
        csv << fmt::format(",{:.6g},{},{:.6g},{:.6g},{:.6g}\n", r.worst_ps, r.worst_arc, r.product, r.wake_ps, r.sleep_b_ps);
    }
    return csv.str();
}

namespace {

// Fails unless `keys` hold each point of `planned` once and no other; `sweep` names the sweep.
void require_each_once(const std::set<std::string>& planned, const std::vector<std::string>& keys, const std::string& sweep) {
    std::map<std::string, int> count;
    for (const std::string& k : keys) {
        if (!planned.count(k)) throw Error(sweep + " holds a point the plan lacks: " + k);
        if (++count[k] > 1) throw Error(sweep + " holds a point twice: " + k);
    }
    std::vector<std::string> missing;
    for (const std::string& k : planned)
        if (!count.count(k)) missing.push_back(k);
    if (!missing.empty()) {
        std::string list;
        for (std::size_t i = 0; i < missing.size() && i < 5; ++i) list += (i ? "; " : "") + missing[i];
        if (missing.size() > 5) list += fmt::format(" and {} more", missing.size() - 5);
        throw Error(fmt::format("{} lacks {} point{}: {}", sweep, missing.size(), missing.size() == 1 ? "" : "s", list));
    }
}

}  // namespace

void require_complete(const std::vector<SizeRow>& rows, const SizePlan& plan) {
    auto key = [](int gate, const std::string& place, bool split, double w, const std::string& corner) {
        return fmt::format("gate {}x, {}, {}, W {:.3f} um, {}", gate, place_title(place), split_name(split), w, corner);
    };
    std::set<std::string> planned;
    for (int gate : plan.gates) {
        const auto widths = plan.widths.find(gate);
        if (widths == plan.widths.end() || widths->second.empty()) throw Error(fmt::format("the plan gives gate {}x no width", gate));
        for (const std::string& place : plan.places)
            for (bool split : plan.splits)
                for (double w : widths->second)
                    for (const std::string& corner : plan.corners) planned.insert(key(gate, place, split, w, corner));
    }
    std::vector<std::string> keys;
    for (const SizeRow& r : rows) keys.push_back(key(r.gate, r.variant.place, r.variant.split, r.variant.w_um, r.corner));
    require_each_once(planned, keys, "the sweep");
}

std::vector<bool> parse_splits(const std::string& text) {
    std::vector<bool> out;
    std::istringstream in(text);
    for (std::string word; std::getline(in, word, ',');) {
        word = trim(word);
        if (word != "split" && word != "single") throw Error("--splits \"" + text + "\": \"" + word + "\" is not split or single");
        const bool split = word == "split";
        if (std::find(out.begin(), out.end(), split) != out.end()) throw Error("--splits \"" + text + "\" gives " + word + " twice");
        out.push_back(split);
    }
    if (out.empty()) throw Error("--splits gives neither split nor single");
    std::sort(out.begin(), out.end(), std::greater<bool>());
    return out;
}

std::pair<int, std::vector<double>> parse_gate_widths(const std::string& text) {
    const std::size_t eq = text.find('=');
    if (eq == std::string::npos) throw Error("\"" + text + "\" is not GATE=W,W,...");
    double gate = 0;
    if (!plain_number(trim(text.substr(0, eq)), gate) || gate < 1 || gate != std::floor(gate))
        throw Error("\"" + text + "\": the gate size is no whole number of 1 or more");
    const std::string list = text.substr(eq + 1);
    if (trim(list).empty()) throw Error("\"" + text + "\" gives no width");
    return {static_cast<int>(gate), parse_widths(list, text)};
}

std::vector<double> parse_pfet_widths(const std::string& text) {
    if (trim(text).empty()) throw Error("the driver's pfet widths: none given");
    return parse_widths(text, text);
}

void require_drivers_complete(const std::vector<SizeRow>& rows, const DriverPlan& plan) {
    if (plan.forms.empty() || plan.pfet_widths.empty() || plan.corners.empty())
        throw Error("the driver plan gives no form, no pfet W or no corner");
    auto key = [](const std::string& form, double pfet_um, const std::string& corner) {
        return fmt::format("{}, pfet W {:.3f} um, {}", form, pfet_um, corner);
    };
    std::set<std::string> planned;
    for (const std::string& form : plan.forms)
        for (double w : plan.pfet_widths)
            for (const std::string& corner : plan.corners) planned.insert(key(form, w, corner));
    std::vector<std::string> keys;
    for (const SizeRow& r : rows) {
        const std::string k = key(r.variant.driver, r.variant.driver_pfet_um, r.corner);
        if (r.gate != plan.gate || r.variant.place != plan.sleep.place || r.variant.split != plan.sleep.split ||
            !same_w(r.variant.w_um, plan.sleep.w_um))
            throw Error(fmt::format("the driver sweep holds a point of gate {}x, {}, {}, W {:.3f} um ({}); the plan holds gate {}x, "
                                    "{}, {}, W {:.3f} um",
                                    r.gate, place_title(r.variant.place), split_name(r.variant.split), r.variant.w_um, k, plan.gate,
                                    place_title(plan.sleep.place), split_name(plan.sleep.split), plan.sleep.w_um));
        keys.push_back(k);
    }
    require_each_once(planned, keys, "the driver sweep");
}

const SizeRow& least_leakage(const std::vector<SizeRow>& rows, const std::string& corner) {
    const SizeRow* least = nullptr;
    for (const SizeRow& r : rows) {
        if (r.corner != corner) continue;
        if (!(r.leak_pw > 0))
            throw Error(fmt::format("least leakage: {} with pfet W {} um at {} leaks {} pW asleep", r.variant.driver,
                                    r.variant.driver_pfet_um, corner, r.leak_pw));
        if (!least || r.leak_pw < least->leak_pw) least = &r;
    }
    if (!least) throw Error("least leakage: no row at " + corner);
    return *least;
}

SizeRows parse_size_rows(const std::string& text, const std::string& source) {
    const std::vector<std::string> lines = lines_of(text);
    SizeRows out;
    const std::string head = "# generated by ";
    if (lines.empty() || lines[0].rfind(head, 0) != 0) throw Error(source + ": line 1 does not name the command that wrote it");
    out.made_by = lines[0].substr(head.size());
    const std::size_t tail = out.made_by.rfind("; do not edit");
    if (tail != std::string::npos) out.made_by = out.made_by.substr(0, tail);

    std::vector<std::string> columns;
    bool header = false;
    for (std::size_t n = 1; n < lines.size(); ++n) {
        const std::string line = trim(lines[n]);
        if (line.empty()) continue;
        const std::string at = fmt::format("{}: line {}", source, n + 1);
        std::vector<std::string> c;
        {
            std::istringstream in(line);
            for (std::string cell; std::getline(in, cell, ',');) c.push_back(trim(cell));
            if (line.back() == ',') c.push_back("");
        }
        if (!header) {
            // the arc columns lie between the head and the tail
            const bool framed = c.size() > kHead.size() + kTail.size() && std::equal(kHead.begin(), kHead.end(), c.begin()) &&
                                std::equal(kTail.begin(), kTail.end(), c.end() - static_cast<long>(kTail.size()));
            if (!framed) throw Error(at + ": the header is not that of prstk-char size");
            for (std::size_t k = kHead.size(); k + kTail.size() < c.size(); ++k) {
                const std::string& arc = c[k];
                if (arc.size() < 4 || arc.compare(arc.size() - 3, 3, "_ps") != 0 || arc == "_ps")
                    throw Error(at + ": the header's column \"" + arc + "\" is no arc's delay (NAME_ps)");
                out.arcs.push_back(arc.substr(0, arc.size() - 3));
            }
            if (std::set<std::string>(out.arcs.begin(), out.arcs.end()).size() != out.arcs.size())
                throw Error(at + ": the header names an arc twice");
            columns = c;
            header = true;
            continue;
        }
        if (c.size() != columns.size()) throw Error(fmt::format("{}: {} fields, the header has {}", at, c.size(), columns.size()));
        std::size_t i = 0;
        auto text_field = [&](bool may_be_empty = false) {
            const std::string& v = c[i];
            if (v.empty() && !may_be_empty) throw Error(at + ": " + columns[i] + " is empty");
            ++i;
            return v;
        };
        auto number = [&] {
            double v = 0;
            if (!plain_number(c[i], v)) throw Error(at + ": " + columns[i] + " \"" + c[i] + "\" is not a number");
            ++i;
            return v;
        };
        auto whole = [&] {
            const std::string name = columns[i], field = c[i];
            const double v = number();
            if (v < 1 || v != std::floor(v)) throw Error(at + ": " + name + " \"" + field + "\" is not a whole count of 1 or more");
            return static_cast<int>(v);
        };
        SizeRow r;
        r.gate = whole();
        r.gate_w_um = number();
        r.variant.place = text_field();
        if (r.variant.place != "rail" && r.variant.place != "output")
            throw Error(at + ": place \"" + r.variant.place + "\" is not rail or output");
        const std::string split = text_field();
        if (split != "split" && split != "single") throw Error(at + ": split \"" + split + "\" is not split or single");
        r.variant.split = split == "split";
        r.variant.w_um = number();
        r.variant.driver = text_field();
        if (std::find(kDriverForms.begin(), kDriverForms.end(), r.variant.driver) == kDriverForms.end())
            throw Error(at + ": driver \"" + r.variant.driver + "\" is not always_on, inverter or two_switching");
        r.variant.driver_pfet_um = number();
        r.corner = text_field();
        r.sites = whole();
        r.sleep_fingers = text_field();
        r.finger_bins = text_field();
        r.leak_pw = number();
        r.awake_pw = number();
        for (const std::string& arc : out.arcs) r.arcs.push_back({arc, number()});
        r.worst_ps = number();
        r.worst_arc = text_field();
        r.product = number();
        r.wake_ps = number();
        r.sleep_b_ps = number();
        out.rows.push_back(std::move(r));
    }
    if (!header) throw Error(source + ": no header");
    if (out.rows.empty()) throw Error(source + ": no row");
    return out;
}

SizeRows read_size_rows(const std::string& path) {
    return parse_size_rows(read_text(path, "figures file of prstk-char size"), path);
}

namespace {

std::size_t index_of(const std::vector<double>& coarse, double optimum_um) {
    for (std::size_t i = 0; i < coarse.size(); ++i)
        if (same_w(coarse[i], optimum_um)) return i;
    throw Error(fmt::format("the optimum W {} um is not a width of the coarse sweep", optimum_um));
}

}  // namespace

long max_nfet_finger_nm(const std::string& tech) {
    toml::table t;
    try {
        t = toml::parse_file(tech);
    } catch (const toml::parse_error& e) {
        throw Error("cannot read " + tech + ": " + std::string(e.description()));
    }
    const auto nwell = t["template"]["nwell_from_vgnd_nm"].value<long>();
    const auto rail = t["template"]["ndiff_from_rail_nm"].value<long>();
    const auto spacing = t["rule"]["difftap.9"]["nm"].value<long>();
    if (!nwell || !rail || !spacing)
        throw Error(tech + ": template.nwell_from_vgnd_nm, template.ndiff_from_rail_nm or rule \"difftap.9\" is missing");
    return *nwell - *spacing - *rail;
}

bool folds_exactly(double w_um, long max_finger_nm) {
    if (max_finger_nm < 420) throw Error(fmt::format("a widest finger of {} nm", max_finger_nm));
    const long w = std::lround(w_um * 1000);
    if (w % 5 != 0 || w < 420) return false;
    const long least = (w + max_finger_nm - 1) / max_finger_nm;
    int options = 0;
    for (long k = least; k <= least + 1; ++k) {
        const long finger = std::lround(static_cast<double>(w) / k / 5.0) * 5;
        if (finger < 420) break;
        if (finger * k == w) ++options;
    }
    return options > 0;
}

std::vector<double> fine_widths(const std::vector<double>& coarse, double optimum_um, int count, long max_finger_nm) {
    if (coarse.size() < 2) throw Error("a fine sweep needs a coarse sweep of two widths or more");
    if (count < 1) throw Error("a fine sweep of no width");
    const std::size_t i = index_of(coarse, optimum_um);
    const double lo = i == 0 ? coarse[i] : coarse[i - 1];
    const double hi = i + 1 == coarse.size() ? coarse[i] : coarse[i + 1];

    // the widths strictly inside that prstk-place draws as they are
    std::vector<double> grid;
    for (long n = std::lround(lo * 100) + 1; n < std::lround(hi * 100); ++n)
        if (folds_exactly(n / 100.0, max_finger_nm)) grid.push_back(n / 100.0);
    std::vector<double> out;
    for (int k = 1; k <= count; ++k) {
        const double target = lo + (hi - lo) * k / (count + 1);
        const double* best = nullptr;
        for (const double& w : grid)
            if (std::none_of(out.begin(), out.end(), [&](double x) { return same_w(x, w); }) &&
                (!best || std::fabs(w - target) < std::fabs(*best - target) - 1e-12))
                best = &w;
        if (!best)
            throw Error(fmt::format("the fine sweep between {} and {} um has {} widths on the 0.01 um grid that prstk-place can fold, "
                                    "fewer than {}",
                                    lo, hi, grid.size(), count));
        out.push_back(*best);
    }
    std::sort(out.begin(), out.end());
    return out;
}

double coarse_step(const std::vector<double>& coarse, double optimum_um) {
    if (coarse.size() < 2) throw Error("a coarse step needs two widths or more");
    const std::size_t i = index_of(coarse, optimum_um);
    if (i == 0) return coarse[1] - coarse[0];
    if (i + 1 == coarse.size()) return coarse[i] - coarse[i - 1];
    return std::min(coarse[i] - coarse[i - 1], coarse[i + 1] - coarse[i]);
}

std::pair<int, unsigned long> parse_gate_count(const std::string& text, const std::string& what) {
    const std::size_t eq = text.find('=');
    double gate = 0, count = 0;
    if (eq == std::string::npos || !plain_number(trim(text.substr(0, eq)), gate) || !plain_number(trim(text.substr(eq + 1)), count) ||
        gate < 1 || gate != std::floor(gate) || count < 1 || count != std::floor(count) || count > 1e18)
        throw Error(what + " \"" + text + "\" is not GATE=COUNT, each a whole number of 1 or more");
    return {static_cast<int>(gate), static_cast<unsigned long>(count)};
}

bool fine_within(const std::vector<double>& coarse, double coarse_um, double fine_um) {
    return std::fabs(fine_um - coarse_um) <= coarse_step(coarse, coarse_um) + 1e-9;
}

std::vector<double> read_sleep_b(const Run& run, const std::vector<std::string>& expected, std::size_t count) {
    const fs::path file = fs::path(run.folder) / "meas.txt";
    std::error_code ec;
    if (!fs::is_regular_file(file, ec)) throw Error("deck " + run.deck + ": ngspice wrote no meas.txt in " + run.folder);
    const Measures m = parse_measures(run.deck, read_text(file, "meas file"), expected);
    std::vector<double> out;
    for (std::size_t k = 0; k < count; ++k) {
        const auto it = m.find(fmt::format("sb_{}", k));
        if (it == m.end()) throw Error(fmt::format("deck {}: no SLEEP_B rise sb_{}", run.deck, k));
        const double ps = it->second * 1e12;
        if (!(ps > 0)) throw Error(fmt::format("deck {}: SLEEP_B rises in {} ps", run.deck, ps));
        out.push_back(ps);
    }
    return out;
}

// the run

namespace {

struct Variant {
    std::string id;
    int gate = 1;
    SleepVariant sleep;
    std::string fine_corner;  // a fine check's variant runs at its group's corner alone
    fs::path folder;
    std::string recipe_path;
    std::string core_path;
    std::string stack_path;
    std::string placed_path;
    int sites = 0;
    double seconds = 0;
    std::string sleep_fingers;
    std::string finger_bins;
};

struct PointWork {
    const Variant* variant = nullptr;
    Corner corner;
    Bench bench;
    SweepDeck leakage;
    std::vector<Transient> awake;
    std::vector<std::string> awake_columns;  // in the deck's order
    std::vector<std::string> columns;        // in points.csv's order
    std::vector<std::string> awake_expected;
    std::vector<Transient> wake;
    std::vector<std::string> wake_expected;
    std::string awake_deck, wake_deck;
};

// the placed width from prstk-place's log: "prstk-place: CELL: N sites (...): placed, not routed"
int placed_sites(const std::string& log_text, const std::string& log_path) {
    static const std::regex line(R"(: ([0-9]+) sites \([^)]*\): placed)");
    int sites = 0;
    for (const std::string& l : lines_of(log_text)) {
        std::smatch m;
        if (std::regex_search(l, m, line)) sites = std::stoi(m[1]);
    }
    if (sites == 0) throw Error(log_path + ": prstk-place reports no placed width");
    return sites;
}

// each sleep device's fingers in the placed netlist, and their bins
void sleep_fingers(Variant& v, const std::string& cell, const std::vector<WidthBin>& bins) {
    const Subckt schematic = read_cdl(v.stack_path, cell);
    std::size_t devices = 0;
    for (const Device& d : schematic.devices)
        if (d.nfet() && lower(d.g) == "sleep_b") ++devices;
    if (devices == 0) throw Error(v.stack_path + ": no sleep nfet gated by SLEEP_B");
    const ExtractedCell placed = read_extracted(v.placed_path, cell);
    std::map<std::string, std::size_t> widths;
    std::set<std::string> bin_set;
    for (const ExtractedDevice& d : placed.devices) {
        if (d.pmos() || lower(d.g) != "sleep_b") continue;
        const double w = d.params.at("w");
        ++widths[fmt::format("{:.3f}", w)];
        bin_set.insert(bin_name(bins, w));
    }
    std::string text;
    for (const auto& [w, n] : widths) {
        if (n % devices != 0)
            throw Error(fmt::format("{}: {} fingers of W {} um among {} sleep devices", v.placed_path, n, w, devices));
        text += fmt::format("{}{} x {}", text.empty() ? "" : " + ", n / devices, w);
    }
    std::string joined;
    for (const std::string& b : bin_set) joined += (joined.empty() ? "" : " ") + b;
    v.sleep_fingers = text;
    v.finger_bins = joined;
}

// prstk-place's settings by gate size
struct PlaceSettings {
    std::map<int, unsigned long> min_sites;
    std::map<int, unsigned long> rlimit;
    std::map<int, unsigned long> width_rlimit;
    unsigned long rlimit_of(int gate) const {
        const auto it = rlimit.find(gate);
        return it == rlimit.end() ? kPlaceRlimit : it->second;
    }
};

// Places every variant, `jobs` at a time: prstk-stack, then prstk-place without routing.
void place_variants(std::vector<Variant>& variants, const SizeOptions& o, const std::string& cell,
                    const PlaceSettings& settings, const std::vector<WidthBin>& bins, std::ostream& out) {
    std::atomic<std::size_t> next{0};
    std::mutex print;
    std::vector<std::exception_ptr> failures(variants.size());
    auto worker = [&] {
        for (std::size_t i = next++; i < variants.size(); i = next++) {
            Variant& v = variants[i];
            try {
                const auto start = Clock::now();
                run_program({o.stack, "--core", v.core_path, "--recipe", v.recipe_path, "--cell", cell, "--out", v.stack_path},
                            (v.folder / "stack.log").string(), "prstk-stack of " + v.id);
                std::vector<std::string> args = {o.place, "--cdl", v.stack_path, "--cell", cell, "--recipe", v.recipe_path,
                                                 "--tech", o.tech, "--no-route", "--spice", v.placed_path,
                                                 "--rlimit", std::to_string(settings.rlimit_of(v.gate))};
                if (const auto it = settings.width_rlimit.find(v.gate); it != settings.width_rlimit.end()) {
                    args.push_back("--width-rlimit");
                    args.push_back(std::to_string(it->second));
                }
                if (const auto it = settings.min_sites.find(v.gate); it != settings.min_sites.end()) {
                    args.push_back("--min-sites");
                    args.push_back(std::to_string(it->second));
                }
                const std::string log = (v.folder / "place.log").string();
                run_program(args, log, "prstk-place of " + v.id);
                require_same_devices(read_cdl(v.stack_path, cell), v.stack_path, v.placed_path, cell);
                v.sites = placed_sites(read_text(log, "placement log"), log);
                sleep_fingers(v, cell, bins);
                v.seconds = std::chrono::duration<double>(Clock::now() - start).count();
                std::lock_guard<std::mutex> lock(print);
                out << fmt::format("placed {}: {} sites, sleep fingers {}, {:.1f} s\n", v.id, v.sites, v.sleep_fingers,
                                   v.seconds)
                    << std::flush;
            } catch (...) {
                failures[i] = std::current_exception();
                std::lock_guard<std::mutex> lock(print);
                out << "placement of " << v.id << " failed\n" << std::flush;
            }
        }
    };
    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(o.jobs), variants.size());
    std::vector<std::thread> workers;
    for (std::size_t w = 0; w < count; ++w) workers.emplace_back(worker);
    for (std::thread& t : workers) t.join();
    for (const std::exception_ptr& f : failures)
        if (f) std::rethrow_exception(f);
}

Variant make_variant(const std::string& prefix, int gate, const SleepVariant& sleep, const fs::path& root,
                     const std::string& recipe_text, const std::string& recipe_path, const Subckt& core, const std::string& cell) {
    Variant v;
    v.gate = gate;
    v.sleep = sleep;
    v.id = fmt::format("{}g{}_{}_{}_w{}", prefix, gate, sleep.place, split_name(sleep.split), w_id(sleep.w_um));
    v.folder = fs::absolute(root / v.id);
    std::error_code ec;
    fs::remove_all(v.folder, ec);
    fs::create_directories(v.folder, ec);
    if (ec) throw Error("cannot make " + v.folder.string() + ": " + ec.message());
    v.recipe_path = (v.folder / "recipe.toml").string();
    v.core_path = (v.folder / "core.cdl").string();
    v.stack_path = (v.folder / (cell + ".cdl")).string();
    v.placed_path = (v.folder / (cell + ".spice")).string();
    write_text(v.recipe_path,
               variant_recipe(recipe_text, recipe_path, sleep,
                              fmt::format("{}: gate {}x, sleep nfets at the {}, {}, W {} um, SLEEP_B driver {} with pfet W {} um; "
                                          "written by prstk-char size from {}",
                                          cell, gate, place_title(sleep.place), split_name(sleep.split), sleep.w_um, sleep.driver,
                                          sleep.driver_pfet_um, recipe_path)));
    std::ostringstream cdl;
    write_cdl(cdl, scaled_core(core, gate),
              {fmt::format("* {} core at gate {}x, every W times {}; written by prstk-char size", cell, gate, gate)});
    write_text(v.core_path, cdl.str());
    return v;
}

}  // namespace

Deck with_leakage(Deck deck, const SweepDeck& leakage) {
    const std::string& s = leakage.deck.text;
    const std::size_t include = s.find(".include ");
    const std::size_t control = s.find("\n.control\nop\n");
    const std::size_t end = s.find(".endc\n");
    if (include == std::string::npos || control == std::string::npos || end == std::string::npos)
        throw Error("deck " + leakage.deck.name + ": not of sweep_deck's form");
    const std::size_t body = s.find('\n', include) + 1;
    const std::string instances = s.substr(body, control - body);
    const std::size_t prints = control + std::string("\n.control\nop\n").size();
    const std::string op = "op\n" + s.substr(prints, end - prints);
    const std::size_t at = deck.text.find("\n.control\n");
    if (at == std::string::npos) throw Error("deck " + deck.name + ": no control section");
    deck.text.insert(at + std::string("\n.control\n").size(), op);
    deck.text.insert(at, "\n* the leakage instances" + instances);
    deck.expected = leakage.deck.expected;
    return deck;
}

Deck with_sleep_b(Deck deck, std::size_t count, double vdd, std::vector<std::string>& expected) {
    std::vector<std::string> lines = lines_of(deck.text);
    std::string text;
    std::size_t k = 0;
    bool control = false;
    for (const std::string& l : lines) {
        text += l + "\n";
        if (l == ".control") control = true;
        if (control && l.rfind("tran ", 0) == 0) {
            const std::string name = fmt::format("sb_{}", k++);
            text += fmt::format("meas tran {} trig v(xcell.sleep_b) val={:.6g} rise=1 targ v(xcell.sleep_b) val={:.6g} rise=1 >> meas.txt\n",
                                name, kSlewLower * vdd, kSlewUpper * vdd);
            expected.push_back(name);
        }
    }
    if (k != count) throw Error(fmt::format("deck {}: {} transients, {} tran lines", deck.name, count, k));
    deck.text = text;
    return deck;
}

namespace {

PointWork point_work(const Variant& v, const Corner& corner, const std::string& cell_name, const KitTiming& kit,
                     const std::string& prefix) {
    PointWork w;
    w.variant = &v;
    w.corner = corner;
    const Recipe recipe = read_recipe(v.recipe_path);
    const Subckt core = read_cdl(v.core_path, cell_name);
    const CellSpec cell = cell_spec(recipe, read_cdl(v.stack_path, cell_name));
    const std::vector<VectorCall> calls = vector_calls(recipe, &core);
    const SweepNetlist netlist = read_geometry_netlist(v.placed_path, cell_name);
    std::string bits;
    for (const std::string& in : recipe.inputs) bits += static_cast<char>('0' + recipe.vector.at(in));
    const std::string id = prefix + v.id + "_" + corner.name;
    w.leakage = sweep_deck(id + "_leakage", corner, netlist, recipe, calls, {{bits, Sleep::asleep}, {bits, Sleep::awake}});
    // the outputs that an arc does not measure carry the lightest load of the grid, as in prstk-char measure
    w.bench = {corner, v.placed_path, netlist.ports, cell, window_of(kit_grid()), kit_grid().loads_pf.front()};

    // the transient of a cell of one output names none, as the AOI21 study's decks did
    const bool several = cell.outputs.size() > 1;
    const std::vector<AwakeArc> arcs = awake_arcs(cell);
    for (const AwakeArc& a : arcs) {
        w.awake.push_back({a.start, a.plan.moved, a.plan.related, a.plan.edge, kit.slew_ns, kit.load_pf, {}, -1,
                           several ? a.plan.output : ""});
        w.awake_columns.push_back(a.column);
    }
    w.columns = arc_columns(cell, arcs);
    for (const ArcPlan& p : plan_arcs(cell)) {
        if (!p.wakeup) continue;
        for (const State& s : p.starts)
            w.wake.push_back({s, p.moved, p.related, p.edge, kit.slew_ns, kit.load_pf, {}, p.initial_output, several ? p.output : ""});
    }
    if (w.wake.empty()) throw Error(cell_name + ": no wake-up arc");
    w.awake_deck = id + "_awake";
    w.wake_deck = id + "_wake";
    return w;
}

SizeRow read_point(PointWork& w, const Run& awake, const Run& wake) {
    const Variant& v = *w.variant;
    SizeRow r;
    r.gate = v.gate;
    r.variant = v.sleep;
    r.corner = w.corner.name;
    r.sites = v.sites;
    r.sleep_fingers = v.sleep_fingers;
    r.finger_bins = v.finger_bins;

    const std::vector<SweepFigure> leak = read_sweep(w.leakage, awake.prints);
    for (const SweepFigure& f : leak) (f.sleep == Sleep::asleep ? r.leak_pw : r.awake_pw) = f.pw;
    if (!(r.leak_pw > 0) || !(r.awake_pw > 0)) throw Error("deck " + awake.deck + ": a leakage of 0 pW");

    const std::vector<TransientResult> a = read_transients(awake, w.bench, w.awake, w.awake_expected);
    std::map<std::string, double> by_column;
    for (std::size_t k = 0; k < a.size(); ++k) by_column[w.awake_columns[k]] = a[k].delay_ns * 1000;
    for (const std::string& c : w.columns) r.arcs.push_back({c, by_column.at(c)});
    const ArcDelay& worst = worst_arc(r.arcs);
    r.worst_ps = worst.ps;
    r.worst_arc = arc_title(worst.column);
    r.product = r.leak_pw * r.worst_ps;

    const std::vector<TransientResult> k = read_transients(wake, w.bench, w.wake, w.wake_expected);
    const std::vector<double> sb = read_sleep_b(wake, w.wake_expected, w.wake.size());
    std::size_t slowest = 0;
    for (std::size_t i = 0; i < k.size(); ++i) {
        if (!(k[i].delay_ns > 0)) throw Error(fmt::format("deck {}: a wake-up delay of {} ns", wake.deck, k[i].delay_ns));
        if (k[i].delay_ns > k[slowest].delay_ns) slowest = i;
    }
    r.wake_ps = k[slowest].delay_ns * 1000;
    r.sleep_b_ps = sb[slowest];
    return r;
}

// Builds the decks of every point, runs them and reads the rows.
std::vector<SizeRow> simulate(const std::vector<std::pair<const Variant*, Corner>>& points, const std::string& cell,
                              const KitTiming& kit, const std::string& prefix, const SizeOptions& o, const fs::path& runs_dir,
                              std::ostream& out, double& seconds, std::size_t& deck_count) {
    const auto start = Clock::now();
    std::vector<PointWork> work;
    std::vector<Deck> decks;
    for (const auto& [variant, corner] : points) {
        PointWork w = point_work(*variant, corner, cell, kit, prefix);
        Deck awake = transient_deck(w.awake_deck, w.bench, w.awake, w.awake_expected);
        decks.push_back(with_leakage(awake, w.leakage));
        std::vector<std::string> expected;
        Deck wake = transient_deck(w.wake_deck, w.bench, w.wake, expected);
        wake = with_sleep_b(wake, w.wake.size(), corner.vdd, expected);
        w.wake_expected = expected;
        decks.push_back(wake);
        work.push_back(std::move(w));
    }
    out << fmt::format("prstk-char size: {} decks of {} points, {} worker{}\n", decks.size(), work.size(), o.jobs,
                       o.jobs == 1 ? "" : "s")
        << std::flush;
    const std::vector<Run> runs = run_decks(decks, {runs_dir.string(), o.jobs, o.ngspice}, out);
    std::vector<SizeRow> rows;
    for (std::size_t i = 0; i < work.size(); ++i) {
        SizeRow r = read_point(work[i], runs[2 * i], runs[2 * i + 1]);
        out << fmt::format("  {} {}: asleep {} pW, awake {} pW, worst {} ps ({}), product {} pW x ps, wake-up {} ps, SLEEP_B {} ps\n",
                           work[i].variant->id, r.corner, sig(r.leak_pw), sig(r.awake_pw), sig(r.worst_ps), r.worst_arc,
                           sig(r.product), sig(r.wake_ps), sig(r.sleep_b_ps));
        rows.push_back(std::move(r));
    }
    seconds = std::chrono::duration<double>(Clock::now() - start).count();
    deck_count = decks.size();
    return rows;
}

SizingPoint as_point(const SizeRow& r, int line) {
    SizingPoint p;
    p.gate = r.gate;
    p.gate_w_um = r.gate_w_um;
    p.place = r.variant.place;
    p.split = r.variant.split;
    p.w_um = r.variant.w_um;
    p.corner = r.corner;
    p.leak_pw = r.leak_pw;
    p.worst_ps = r.worst_ps;
    p.product = r.product;
    p.line = line;
    return p;
}

const SizeRow& row_at(const std::vector<SizeRow>& rows, const SizingPoint& p) {
    for (const SizeRow& r : rows)
        if (r.gate == p.gate && r.variant.place == p.place && r.variant.split == p.split && same_w(r.variant.w_um, p.w_um) &&
            r.corner == p.corner)
            return r;
    throw Error(fmt::format("no row of gate {}x, W {} um at {}", p.gate, p.w_um, p.corner));
}

struct FineResult {
    std::string place;
    bool split = true;
    std::string corner;
    double coarse_um = 0;
    double coarse_product = 0;
    std::vector<double> widths;
    double fine_um = 0;
    double fine_product = 0;
    double step_um = 0;
    bool within = false;
};


// prstk-place's settings of the options, for the gates swept
PlaceSettings place_settings(const SizeOptions& o, const std::set<int>& gates) {
    PlaceSettings settings;
    for (const auto& [list, into, what] : {std::make_tuple(&o.min_sites, &settings.min_sites, "--min-sites"),
                                           std::make_tuple(&o.rlimits, &settings.rlimit, "--rlimit"),
                                           std::make_tuple(&o.width_rlimits, &settings.width_rlimit, "--width-rlimit")})
        for (const std::string& text : *list) {
            const auto [gate, count] = parse_gate_count(text, what);
            if (!gates.count(gate)) throw Error(fmt::format("{} {}: gate {}x is not swept", what, text, gate));
            if (!into->emplace(gate, count).second) throw Error(fmt::format("{} gives gate {}x twice", what, gate));
        }
    return settings;
}

// the cell as run_size reads it
struct CellInputs {
    std::string recipe_path;
    std::string core_path;
    std::string recipe_text;
    Recipe recipe;
    Subckt core;
    SleepVariant held;
    double gate_nfet_um = 0;
};

// the cell as a placed variant's recipe and schematic give it
CellSpec variant_spec(const Variant& v, const std::string& cell) {
    return cell_spec(read_recipe(v.recipe_path), read_cdl(v.stack_path, cell));
}

// the arc columns of the rows, which must all share them
std::vector<std::string> arc_names(const std::vector<SizeRow>& rows) {
    if (rows.empty()) throw Error("the sweep gives no row");
    std::vector<std::string> names;
    for (const ArcDelay& a : rows.front().arcs) names.push_back(a.column);
    return names;
}

// the pfet sleep devices' W at a gate size: the recipe's pfet_w times the gate size
double scaled_pfet_w(const SleepVariant& held, int gate) {
    return held.pfet_w_um > 0 ? std::round(held.pfet_w_um * gate * 1000) / 1000 : 0;
}

bool has_headers(const Variant& v, const std::string& cell) { return has_pfet_sleep(read_cdl(v.stack_path, cell)); }

bool same_driver(const SizeRow& r, const SleepVariant& v) {
    return r.variant.driver == v.driver && same_w(r.variant.driver_pfet_um, v.driver_pfet_um);
}

// "+12.3" or "-4.1"
std::string signed_ps(double ps) { return fmt::format("{}{:.1f}", ps < 0 ? "-" : "+", std::fabs(ps)); }

std::string percent_over(double value, double least) { return fmt::format("{:+.1f}%", (value / least - 1) * 100); }

// "59.1 ps sooner" or "18.3 ps later"
std::string sooner_or_later(double ps) { return fmt::format("{:.1f} ps {}", std::fabs(ps), ps < 0 ? "sooner" : "later"); }

// the driver sweep: each form at each pfet W, the sleep nfets as the recipe gives them, gate 1x
void run_drivers(const SizeOptions& o, const CellInputs& cell, Clock::time_point start, std::ostream& out) {
    if (!o.gate_widths.empty()) throw Error("--drivers takes no --gate: the driver sweep runs at gate 1x with the recipe's sleep W");
    DriverPlan plan;
    plan.gate = 1;
    plan.sleep = cell.held;
    plan.forms = kDriverForms;
    plan.pfet_widths = parse_pfet_widths(o.driver_pfet_widths);
    if (std::none_of(plan.pfet_widths.begin(), plan.pfet_widths.end(), [&](double w) { return same_w(w, cell.held.driver_pfet_um); }))
        throw Error(fmt::format("the driver's pfet widths {} lack the recipe's {} um, against which the wake-up cost is taken",
                                o.driver_pfet_widths, cell.held.driver_pfet_um));
    const PlaceSettings settings = place_settings(o, {plan.gate});
    const std::vector<Corner> corners = study_corners(o.corners, o.limits);
    for (const Corner& c : corners) plan.corners.push_back(c.name);
    if (!folds_exactly(cell.held.w_um, max_nfet_finger_nm(o.tech)))
        throw Error(fmt::format("the recipe's sleep W {} um: prstk-place cannot fold it", cell.held.w_um));
    const std::vector<std::string> kits = study_kits(o.cell, o.kits);
    const StudyPoint point = study_point(kits);
    const KitTiming& kit = point.timing;
    const std::vector<WidthBin> bins = read_nfet_bins();

    const fs::path dir(o.out);
    const fs::path work = dir / "drivers";
    std::error_code ec;
    fs::remove_all(work, ec);
    for (const char* old : {"drivers.csv", "drivers.md"}) fs::remove(dir / old, ec);
    fs::create_directories(work, ec);
    if (ec) throw Error("cannot make " + work.string() + ": " + ec.message());
    out << fmt::format("prstk-char size --drivers: {}, gate 1x, sleep nfets at the {}, {}, W {} um; {} forms at {} pfet widths, {} "
                       "corners: {} points\n",
                       o.cell, place_title(plan.sleep.place), split_name(plan.sleep.split), plan.sleep.w_um, plan.forms.size(),
                       plan.pfet_widths.size(), corners.size(), plan.forms.size() * plan.pfet_widths.size() * corners.size());

    // place every variant
    std::vector<Variant> variants;
    for (const std::string& form : plan.forms)
        for (double w : plan.pfet_widths) {
            SleepVariant s = plan.sleep;
            s.driver = form;
            s.driver_pfet_um = w;
            variants.push_back(make_variant(fmt::format("{}_p{}_", form, w_id(w)), plan.gate, s, work / "variants", cell.recipe_text,
                                            cell.recipe_path, cell.core, o.cell));
        }
    const auto place_start = Clock::now();
    out << fmt::format("prstk-char size --drivers: placing {} variants, {} at a time, rlimit {} each\n", variants.size(), o.jobs, settings.rlimit_of(plan.gate))
        << std::flush;
    place_variants(variants, o, o.cell, settings, bins, out);
    const double place_seconds = std::chrono::duration<double>(Clock::now() - place_start).count();
    const CellSpec spec = variant_spec(variants.front(), o.cell);

    // simulate every point
    std::vector<std::pair<const Variant*, Corner>> points;
    for (const Variant& v : variants)
        for (const Corner& c : corners) points.push_back({&v, c});
    double sim_seconds = 0;
    std::size_t sim_decks = 0;
    std::vector<SizeRow> rows = simulate(points, o.cell, kit, "", o, work / "runs", out, sim_seconds, sim_decks);
    for (SizeRow& r : rows) r.gate_w_um = cell.gate_nfet_um * r.gate;

    // sort: form as listed, pfet W, corner as given
    auto rank = [](const std::vector<std::string>& list, const std::string& name) {
        return std::find(list.begin(), list.end(), name) - list.begin();
    };
    std::sort(rows.begin(), rows.end(), [&](const SizeRow& a, const SizeRow& b) {
        return std::make_tuple(rank(plan.forms, a.variant.driver), a.variant.driver_pfet_um, rank(plan.corners, a.corner)) <
               std::make_tuple(rank(plan.forms, b.variant.driver), b.variant.driver_pfet_um, rank(plan.corners, b.corner));
    });
    require_drivers_complete(rows, plan);

    // drivers.csv, and the report from its figures as read back
    const std::vector<std::string> columns = arc_names(rows);
    write_text(dir / "drivers.csv", points_csv(rows, columns, o.command));
    const SizeRows read_back = read_size_rows((dir / "drivers.csv").string());
    if (read_back.rows.size() != rows.size()) throw Error("drivers.csv does not read back with every row");
    require_drivers_complete(read_back.rows, plan);
    const std::vector<SizeRow>& figures = read_back.rows;

    // the least leakage asleep at each corner, against the recipe's driver
    struct Least {
        const SizeRow* least;
        const SizeRow* held;
        const SizeRow* next;  // the least of the others, where the recipe's driver is the least
    };
    std::vector<Least> leasts;
    for (const std::string& c : plan.corners) {
        Least l{&least_leakage(figures, c), nullptr, nullptr};
        for (const SizeRow& r : figures)
            if (r.corner == c && same_driver(r, cell.held)) l.held = &r;
        if (!l.held) throw Error("drivers.csv: no row of the recipe's driver at " + c);
        if (l.least == l.held) {
            std::vector<SizeRow> others;
            for (const SizeRow& r : figures)
                if (&r != l.held) others.push_back(r);
            const SizeRow& next = least_leakage(others, c);
            for (const SizeRow& r : figures)
                if (r.corner == c && same_driver(r, next.variant)) l.next = &r;
        }
        leasts.push_back(l);
        out << fmt::format("least leakage asleep at {}: {} with pfet W {:.2f} um, {} pW, wake-up {} ps; the recipe's {} with pfet W "
                           "{:.2f} um, {} pW ({}), wake-up {} ps\n",
                           c, l.least->variant.driver, l.least->variant.driver_pfet_um, sig(l.least->leak_pw), sig(l.least->wake_ps),
                           cell.held.driver, cell.held.driver_pfet_um, sig(l.held->leak_pw),
                           percent_over(l.held->leak_pw, l.least->leak_pw), sig(l.held->wake_ps));
    }

    // drivers.md
    const std::string command = without_jobs(o.command);
    const double total = std::chrono::duration<double>(Clock::now() - start).count();
    const std::string held_name = fmt::format("{} with pfet W {:.2f} um", cell.held.driver, cell.held.driver_pfet_um);
    std::ostringstream md;
    md << "<!-- generated by " << command << "; do not edit -->\n\n";
    const auto start_sites = settings.min_sites.find(plan.gate);
    md << "# SLEEP_B driver study of " << o.cell;
    if (start_sites != settings.min_sites.end()) md << ", placed from " << start_sites->second << " sites";
    md << "\n\n";
    md << fmt::format("This page is generated by `prstk-char size --drivers`. It compares the forms of the SLEEP_B driver at "
                      "several pfet widths on {} with its sleep nfets as the recipe gives them, and finds the form and W that "
                      "leak least asleep at each corner. The recipe's own driver is {}.\n\n",
                      o.cell, held_name);
    md << "## What was swept\n\n";
    {
        std::string widths;
        for (double w : plan.pfet_widths) widths += (widths.empty() ? "" : " ") + fmt::format("{:g}", w);
        const std::map<std::string, std::string> pull_up = {{"always_on", "MPSW over MPON, whose gate is tied to VGND"},
                                                            {"inverter", "MPSW"},
                                                            {"two_switching", "MPSW over MPSW2, both gated by SLEEP"}};
        std::vector<std::vector<std::string>> table;
        for (const std::string& form : plan.forms)
            table.push_back({form, pull_up.count(form) ? pull_up.at(form) : "", widths});
        markdown(md, {"driver", "pull-up of SLEEP_B", "pfet W, um"}, table);
    }
    md << fmt::format("\nEvery form pulls SLEEP_B down through MNDRV, which keeps the recipe's driver_w of {} um. The sleep nfets sit "
                      "at the {}, {}, W {} um, and the core is the gate 1x core of {}. Each variant's recipe is {} with [sleep] "
                      "driver and driver_pfet_w set and [layout] dropped. prstk-stack inserts the sleep devices and the driver, and "
                      "prstk-place places the variant without routing (rlimit {} a variant), {}. ngspice simulates the placed "
                      "netlist, which carries each device's ad, as, pd and ps.\n\n",
                      cell.recipe.sleep.driver_w_um, place_title(plan.sleep.place), split_name(plan.sleep.split), plan.sleep.w_um,
                      cell.core_path, cell.recipe_path, settings.rlimit_of(plan.gate),
                      start_sites != settings.min_sites.end()
                          ? fmt::format("from {} sites up (--min-sites {}={}), where the recipe's [layout] min_sites is {}",
                                        start_sites->second, plan.gate, start_sites->second, cell.recipe.min_sites)
                          : fmt::format("from the narrowest width up as in the sizing study, and not from the recipe's [layout] "
                                        "min_sites of {}",
                                        cell.recipe.min_sites));
    {
        const auto narrower = std::count_if(variants.begin(), variants.end(), [&](const Variant& v) { return v.sites < cell.recipe.min_sites; });
        if (narrower > 0)
            md << fmt::format("{} of the {} variants took fewer than the recipe's {} sites. Run with --min-sites {}={} to place them "
                              "from the width of the cell as built.\n\n",
                              narrower, variants.size(), cell.recipe.min_sites, plan.gate, cell.recipe.min_sites);
    }
    md << "At each point you get these figures:\n\n";
    markdown(md, {"figure", "how"},
             {{"leakage asleep and awake", "an operating point at the recipe's vector, the current from VPWR and VPB"},
              {"worst delay", fmt::format("the greatest delay of the {} awake arcs of {} at a slew of {} ns and a load of "
                                          "{} pF, {}",
                                          count_word(columns.size()), listed(spec.inputs), kit.slew_ns, kit.load_pf,
                                          point_source(kits, point))},
              {"wake-up delay", wake_described(spec)},
              {"SLEEP_B rise", "20% to 80% of the supply, in the wake-up transient of the slowest side state"}});
    md << "\nCorners:\n\n";
    {
        std::vector<std::vector<std::string>> table;
        for (const Corner& c : corners) table.push_back({c.name, c.process, fmt::format("{:g}", c.temp), fmt::format("{:.2f}", c.vdd)});
        markdown(md, {"corner", "models", "temperature, C", "supply, V"}, table);
    }
    if (!o.notes.empty()) {
        md << "\n## Notes\n\n";
        for (const std::string& n : o.notes) md << n << "\n\n";
    } else {
        md << "\n";
    }

    md << "## Least leakage asleep\n\n";
    md << fmt::format("The table gives the driver of least leakage asleep at each corner, and the recipe's driver ({}) beside it. "
                      "The ratio is the recipe's driver's leakage asleep over the least. The wake-up cost is the least driver's wake-up "
                      "delay less that of the recipe's driver.\n\n",
                      held_name);
    {
        std::vector<std::vector<std::string>> table;
        for (std::size_t i = 0; i < leasts.size(); ++i) {
            const Least& l = leasts[i];
            table.push_back({plan.corners[i], l.least->variant.driver, fmt::format("{:.2f}", l.least->variant.driver_pfet_um),
                             sig(l.least->leak_pw), sig(l.least->wake_ps), sig(l.held->leak_pw),
                             sig(l.held->leak_pw / l.least->leak_pw), sig(l.held->wake_ps),
                             signed_ps(l.least->wake_ps - l.held->wake_ps)});
        }
        markdown(md, {"corner", "least driver", "pfet W, um", "asleep, pW", "wake-up, ps", "recipe's driver asleep, pW",
                      "ratio", "recipe's driver wake-up, ps", "wake-up cost, ps"},
                 table);
    }
    md << "\n";
    for (std::size_t i = 0; i < leasts.size(); ++i) {
        const Least& l = leasts[i];
        if (l.least == l.held)
            md << fmt::format("At {} the recipe's driver, {}, leaks least asleep, {} pW. The next, {} with pfet W {:.2f} um, leaks "
                              "{} pW, {:.1f}% more.\n\n",
                              plan.corners[i], held_name, sig(l.held->leak_pw), l.next->variant.driver, l.next->variant.driver_pfet_um,
                              sig(l.next->leak_pw), (l.next->leak_pw / l.held->leak_pw - 1) * 100);
        else
            md << fmt::format("At {} the recipe's driver, {}, is not the least. The least is {} with pfet W {:.2f} um at {} pW "
                              "asleep, and the recipe's driver leaks {} pW, {:.1f}% more. The least wakes up in {} ps, {} than the "
                              "recipe's driver.\n\n",
                              plan.corners[i], held_name, l.least->variant.driver, l.least->variant.driver_pfet_um,
                              sig(l.least->leak_pw), sig(l.held->leak_pw), (l.held->leak_pw / l.least->leak_pw - 1) * 100,
                              sig(l.least->wake_ps), sooner_or_later(l.least->wake_ps - l.held->wake_ps));
    }

    md << "## Figures at each corner\n\n";
    md << "The ratio is each driver's leakage asleep over the least at that corner. Sites is the width prstk-place placed the "
          "variant at.\n\n";
    for (std::size_t i = 0; i < plan.corners.size(); ++i) {
        md << "### " << plan.corners[i] << "\n\n";
        std::vector<std::vector<std::string>> table;
        for (const SizeRow& r : figures) {
            if (r.corner != plan.corners[i]) continue;
            table.push_back({r.variant.driver, fmt::format("{:.2f}", r.variant.driver_pfet_um), std::to_string(r.sites), sig(r.leak_pw),
                             sig(r.leak_pw / leasts[i].least->leak_pw), sig(r.awake_pw), sig(r.worst_ps), r.worst_arc,
                             sig(r.wake_ps), sig(r.sleep_b_ps)});
        }
        markdown(md, {"driver", "pfet W, um", "sites", "asleep, pW", "ratio", "awake, pW", "worst delay, ps", "worst arc",
                      "wake-up, ps", "SLEEP_B rise, ps"},
                 table);
        md << "\n";
    }

    md << "## The run\n\n";
    markdown(md, {"item", "value"},
             {{"command", "`" + command + "`"},
              {"points", fmt::format("{} in drivers.csv", figures.size())},
              {"placement", fmt::format("{} variants, {:.0f} s", variants.size(), place_seconds)},
              {"simulation", fmt::format("{} decks, {:.0f} s", sim_decks, sim_seconds)},
              {"in all", fmt::format("{:.0f} s ({:.1f} minutes) on {} worker{}", total, total / 60, o.jobs, o.jobs == 1 ? "" : "s")}});
    md << "\nEach point's " << count_word(columns.size()) << " arc delays, its sleep fingers and their nfet_01v8 model bins stand in drivers.csv.\n";
    write_text(dir / "drivers.md", md.str());
    out << fmt::format("prstk-char size --drivers: wrote {} and {} in {:.1f} minutes\n", (dir / "drivers.csv").string(),
                       (dir / "drivers.md").string(), total / 60);
}

}  // namespace

void run_size(const SizeOptions& o, std::ostream& out) {
    const auto start = Clock::now();
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    if (o.fine_count < 1) throw Error("--fine 0: the fine check needs a width");
    const std::string recipe_path = o.recipe.empty() ? "cells/" + o.cell + "/recipe.toml" : o.recipe;
    const std::string core_path = o.core.empty() ? "cells/" + o.cell + "/core.cdl" : o.core;
    const std::string recipe_text = read_text(recipe_path, "recipe");
    const Recipe recipe = parse_recipe(recipe_text, recipe_path);
    if (recipe.cell != o.cell) throw Error(recipe_path + " is the recipe of " + recipe.cell + ", not " + o.cell);
    const Subckt core = read_cdl(core_path, o.cell);
    const SleepVariant held = recipe_driver(recipe_text, recipe_path);
    double gate_nfet_um = 0;
    for (const Device& d : core.devices)
        if (d.nfet()) gate_nfet_um = std::max(gate_nfet_um, d.w_um);
    if (gate_nfet_um == 0) throw Error(core_path + ": the core has no nfet");
    if (o.drivers) {
        run_drivers(o, {recipe_path, core_path, recipe_text, recipe, core, held, gate_nfet_um}, start, out);
        return;
    }

    // the plan
    SizePlan plan;
    for (const std::string& text : o.gate_widths) {
        const auto [gate, widths] = parse_gate_widths(text);
        if (plan.widths.count(gate)) throw Error(fmt::format("gate {}x given twice", gate));
        plan.gates.push_back(gate);
        plan.widths[gate] = widths;
    }
    if (plan.gates.empty()) throw Error("no gate size: give --gate GATE=W,W,...");
    std::sort(plan.gates.begin(), plan.gates.end());
    plan.splits = parse_splits(o.splits);
    std::set<int> gates(plan.gates.begin(), plan.gates.end());
    const PlaceSettings settings = place_settings(o, gates);
    const std::vector<Corner> corners = study_corners(o.corners, o.limits);
    for (const Corner& c : corners) plan.corners.push_back(c.name);
    const long max_finger = max_nfet_finger_nm(o.tech);
    for (int g : plan.gates)
        for (double w : plan.widths.at(g))
            if (!folds_exactly(w, max_finger))
                throw Error(fmt::format("sleep W {} um: prstk-place cannot fold it into fingers of 5 nm steps, {} to {} nm "
                                        "wide, that add up to it",
                                        w, 420, max_finger));
    const std::vector<std::string> kits = study_kits(o.cell, o.kits);
    const StudyPoint point = study_point(kits);
    const KitTiming& kit = point.timing;
    const std::vector<WidthBin> bins = read_nfet_bins();

    const fs::path dir(o.out);
    std::error_code ec;
    for (const char* old : {"variants", "runs"}) fs::remove_all(dir / old, ec);
    for (const char* old : {"points.csv", "README.md", "sizing.svg", "fine_check.md"}) fs::remove(dir / old, ec);
    fs::create_directories(dir, ec);
    if (ec) throw Error("cannot make " + dir.string() + ": " + ec.message());

    std::size_t point_count = 0;
    for (int g : plan.gates) point_count += plan.widths.at(g).size() * plan.places.size() * plan.splits.size() * corners.size();
    out << fmt::format("prstk-char size: {}, gates", o.cell);
    for (int g : plan.gates) out << fmt::format(" {}x ({} widths)", g, plan.widths.at(g).size());
    out << fmt::format(", rail and output end, {}, {} corners: {} points; the point slew {} ns, load {} pF from {}\n",
                       plan.splits.size() == 2 ? "split and single" : split_name(plan.splits.front()), corners.size(), point_count,
                       kit.slew_ns, kit.load_pf, kit.path);

    // place every variant, the widest gates first
    std::vector<Variant> variants;
    for (auto g = plan.gates.rbegin(); g != plan.gates.rend(); ++g)
        for (const std::string& place : plan.places)
            for (bool split : plan.splits)
                for (double w : plan.widths.at(*g)) {
                    SleepVariant s = held;
                    s.place = place;
                    s.split = split;
                    s.w_um = w;
                    s.pfet_w_um = scaled_pfet_w(held, *g);
                    variants.push_back(make_variant("", *g, s, dir / "variants", recipe_text, recipe_path, core, o.cell));
                }
    const auto place_start = Clock::now();
    out << fmt::format("prstk-char size: placing {} variants, {} at a time\n", variants.size(), o.jobs) << std::flush;
    place_variants(variants, o, o.cell, settings, bins, out);
    const double place_seconds = std::chrono::duration<double>(Clock::now() - place_start).count();
    const CellSpec spec = variant_spec(variants.front(), o.cell);
    const std::vector<AwakeArc> arcs = awake_arcs(spec);
    const bool headers = has_headers(variants.front(), o.cell);

    // simulate every point
    std::vector<std::pair<const Variant*, Corner>> points;
    for (const Variant& v : variants)
        for (const Corner& c : corners) points.push_back({&v, c});
    double sim_seconds = 0;
    std::size_t sim_decks = 0;
    std::vector<SizeRow> rows = simulate(points, o.cell, kit, "", o, dir / "runs", out, sim_seconds, sim_decks);
    for (SizeRow& r : rows) r.gate_w_um = gate_nfet_um * r.gate;

    // sort: gate, place (rail first), split first, corner as given, W
    auto corner_rank = [&](const std::string& name) {
        return std::find(plan.corners.begin(), plan.corners.end(), name) - plan.corners.begin();
    };
    std::sort(rows.begin(), rows.end(), [&](const SizeRow& a, const SizeRow& b) {
        const auto ka = std::make_tuple(a.gate, a.variant.place != "rail", !a.variant.split, corner_rank(a.corner), a.variant.w_um);
        const auto kb = std::make_tuple(b.gate, b.variant.place != "rail", !b.variant.split, corner_rank(b.corner), b.variant.w_um);
        return ka < kb;
    });
    require_complete(rows, plan);

    // the optimum of each group
    struct Group {
        int gate;
        std::string place;
        bool split;
        std::string corner;
        SizingPoint optimum;
    };
    std::vector<Group> groups;
    for (int g : plan.gates)
        for (bool split : plan.splits)
            for (const std::string& place : plan.places)
                for (const std::string& corner : plan.corners) {
                    std::vector<SizingPoint> group;
                    for (std::size_t i = 0; i < rows.size(); ++i)
                        if (rows[i].gate == g && rows[i].variant.place == place && rows[i].variant.split == split &&
                            rows[i].corner == corner)
                            group.push_back(as_point(rows[i], static_cast<int>(i) + 3));
                    groups.push_back({g, place, split, corner, sizing_optimum(group)});
                }
    out << "optima (least leakage asleep x worst awake delay; the narrowest W within 1% of the least):\n";
    for (const Group& g : groups) {
        const SizeRow& r = row_at(rows, g.optimum);
        out << fmt::format("  gate {}x {:<10} {:<6} {:<13} W {:.3f} um: {} pW x {} ps = {} pW x ps\n", g.gate, place_title(g.place),
                           split_name(g.split), g.corner, g.optimum.w_um, sig(r.leak_pw), sig(r.worst_ps), sig(r.product));
    }

    // the fine check at the smallest gate
    const int fine_gate = plan.gates.front();
    std::vector<FineResult> fine;
    std::vector<Variant> fine_variants;
    std::vector<std::pair<std::size_t, std::string>> fine_points;  // variant index, corner
    std::map<std::string, std::size_t> fine_index;
    for (const Group& g : groups) {
        if (g.gate != fine_gate) continue;
        FineResult f;
        f.place = g.place;
        f.split = g.split;
        f.corner = g.corner;
        f.coarse_um = g.optimum.w_um;
        f.coarse_product = g.optimum.product;
        f.widths = fine_widths(plan.widths.at(fine_gate), g.optimum.w_um, o.fine_count, max_finger);
        f.step_um = coarse_step(plan.widths.at(fine_gate), g.optimum.w_um);
        for (double w : f.widths) {
            SleepVariant s = held;
            s.place = g.place;
            s.split = g.split;
            s.w_um = w;
            s.pfet_w_um = scaled_pfet_w(held, fine_gate);
            const std::string key = fmt::format("{}_{}_{}", g.place, g.split, w_id(w));
            if (!fine_index.count(key)) {
                fine_index[key] = fine_variants.size();
                fine_variants.push_back(make_variant("fine_", fine_gate, s, dir / "variants", recipe_text, recipe_path, core, o.cell));
            }
            fine_points.push_back({fine_index.at(key), g.corner});
        }
        fine.push_back(f);
    }
    out << fmt::format("fine check: placing {} variants\n", fine_variants.size()) << std::flush;
    place_variants(fine_variants, o, o.cell, settings, bins, out);
    std::vector<std::pair<const Variant*, Corner>> fine_work;
    for (const auto& [index, corner] : fine_points)
        fine_work.push_back({&fine_variants[index], *std::find_if(corners.begin(), corners.end(),
                                                                  [&](const Corner& c) { return c.name == corner; })});
    double fine_seconds = 0;
    std::size_t fine_decks = 0;
    std::vector<SizeRow> fine_rows = simulate(fine_work, o.cell, kit, "", o, dir / "runs", out, fine_seconds, fine_decks);
    for (SizeRow& r : fine_rows) r.gate_w_um = gate_nfet_um * r.gate;
    bool fine_ok = true;
    for (FineResult& f : fine) {
        std::vector<SizingPoint> group;
        for (std::size_t i = 0; i < fine_rows.size(); ++i)
            if (fine_rows[i].variant.place == f.place && fine_rows[i].variant.split == f.split && fine_rows[i].corner == f.corner)
                group.push_back(as_point(fine_rows[i], static_cast<int>(i) + 1));
        if (group.size() != f.widths.size())
            throw Error(fmt::format("fine check, {} {} at {}: {} points, not {}", place_title(f.place), split_name(f.split), f.corner,
                                    group.size(), f.widths.size()));
        const SizingPoint& best = sizing_optimum(group);
        f.fine_um = best.w_um;
        f.fine_product = best.product;
        f.within = fine_within(plan.widths.at(fine_gate), f.coarse_um, f.fine_um);
        fine_ok = fine_ok && f.within;
        out << fmt::format("fine check, gate {}x {} {} at {}: coarse optimum W {:.3f} um ({} pW x ps), fine optimum W {:.3f} um ({} pW x ps) "
                           "of {:.2f} to {:.2f} um, coarse step {:.3f} um: {}\n",
                           fine_gate, place_title(f.place), split_name(f.split), f.corner, f.coarse_um, sig(f.coarse_product),
                           f.fine_um, sig(f.fine_product), f.widths.front(), f.widths.back(), f.step_um,
                           f.within ? "within one step" : "NOT within one step");
    }

    // the fine check's table, for README.md or, on a failure, alone
    std::ostringstream fine_md;
    {
        std::vector<std::vector<std::string>> table;
        for (const FineResult& f : fine) {
            std::string widths;
            for (double w : f.widths) widths += (widths.empty() ? "" : " ") + fmt::format("{:.2f}", w);
            table.push_back({place_title(f.place), split_name(f.split), f.corner, fmt::format("{:.3f} ({})", f.coarse_um, sig(f.coarse_product)),
                             widths, fmt::format("{:.3f} ({})", f.fine_um, sig(f.fine_product)),
                             fmt::format("{:.2f}", f.fine_product / f.coarse_product), fmt::format("{:.3f}", f.step_um),
                             f.within ? "yes" : "no"});
        }
        markdown(fine_md, {"place", "sleep devices", "corner", "coarse optimum W, um (pW x ps)", "fine widths, um",
                           "fine optimum W, um (pW x ps)", "fine / coarse product", "coarse step, um", "within one step"},
                 table);
    }
    const std::string command = without_jobs(o.command);
    if (!fine_ok) {
        write_text(dir / "fine_check.md", "<!-- generated by " + command + "; do not edit -->\n\n# Fine check of the sizing study\n\n" +
                                               fine_md.str());
        throw Error("the fine check fails: a fine optimum lies more than one coarse step from the coarse one (see " +
                    (dir / "fine_check.md").string() + ")");
    }

    // points.csv
    write_text(dir / "points.csv", points_csv(rows, arc_columns(spec, arcs), o.command));
    const SizingPoints read_back = read_sizing_points((dir / "points.csv").string());
    if (read_back.points.size() != rows.size()) throw Error("points.csv does not read back with every row");

    // sizing.svg: the split optima, or the single ones where split is not swept, with the cell as built
    const bool plotted = plan.splits.front();
    const std::vector<SizingPoint> plotted_optima = sizing_optima(read_back, plotted, plan.corners);
    write_text(dir / "sizing.svg", sizing_svg(plotted_optima, plan.corners, o.cell, gate_nfet_um, recipe.sleep.w_um, command));

    // README.md
    const double total = std::chrono::duration<double>(Clock::now() - start).count();
    std::ostringstream md;
    md << "<!-- generated by " << command << "; do not edit -->\n\n";
    md << "# Sizing study of " << o.cell << "\n\n";
    const bool one_stage = recipe.stages.size() <= 1 && recipe.outputs.size() == 1;
    const std::string pull_down = one_stage ? "the pull-down" : "each stage's pull-down";
    const std::string split_text = one_stage ? "one sleep nfet a branch (split)" : "one sleep nfet a branch of each stage (split)";
    const std::string single_text = one_stage ? "one for the whole pull-down (single)" : "one a stage (single)";
    md << "This page is generated by `prstk-char size`. It gives the sleep nfet's W that minimises the leakage asleep times the "
          "slowest awake delay, at each gate size, at the rail end and the output end of "
       << pull_down << ", with "
       << (plan.splits.size() == 2 ? split_text + " and " + single_text
                                   : plan.splits.front() ? split_text : (one_stage ? "one sleep nfet for the whole pull-down (single)"
                                                                                   : "one sleep nfet a stage (single)"))
       << ".\n\n";
    md << "## What was swept\n\n";
    {
        std::vector<std::vector<std::string>> table;
        for (int g : plan.gates) {
            std::string widths;
            for (double w : plan.widths.at(g)) widths += (widths.empty() ? "" : " ") + fmt::format("{:g}", w);
            table.push_back({fmt::format("{}x", g), fmt::format("{:.3f}", gate_nfet_um * g), widths});
        }
        markdown(md, {"gate", "gate nfet W, um", "sleep W, um"}, table);
    }
    md << fmt::format("\nEvery core device's W of {} is multiplied by the gate size. Each variant's recipe is {} with [sleep] place, "
                      "split and w changed and [layout] dropped, and the SLEEP_B driver kept ({}, pfet W {} um). prstk-stack "
                      "inserts the sleep devices and prstk-place places the variant without routing, with the settings below. "
                      "ngspice simulates the placed netlist, which carries each device's ad, as, pd and ps.\n\n",
                      core_path, recipe_path, held.driver, held.driver_pfet_um);
    if (headers)
        md << (held.pfet_w_um > 0
                   ? fmt::format("The pfet sleep devices take the recipe's pfet_w of {} um times the gate size at every sleep W, so "
                                 "only the nfet sleep devices are swept.\n\n",
                                 held.pfet_w_um)
                   : std::string("The recipe gives no pfet_w, so the pfet sleep devices take the swept W with the nfet ones.\n\n"));
    if (!one_stage)
        md << fmt::format("An awake arc that measures one output loads each other output with {} pF, the lightest load of the "
                          "grid, as prstk-char measure does.\n\n",
                          kit_grid().loads_pf.front());
    {
        std::vector<std::vector<std::string>> table;
        for (int g : plan.gates) {
            const auto min = settings.min_sites.find(g);
            const auto width = settings.width_rlimit.find(g);
            table.push_back({fmt::format("{}x", g), min == settings.min_sites.end() ? "prstk-place's bound" : fmt::format("{}", min->second),
                             fmt::format("{}", settings.rlimit_of(g)),
                             width == settings.width_rlimit.end() ? "prstk-place's share" : fmt::format("{}", width->second)});
        }
        markdown(md, {"gate", "first width tried, sites", "rlimit a variant", "rlimit a width"}, table);
        md << "\n";
    }
    md << "At each point you get these figures:\n\n";
    markdown(md, {"figure", "how"},
             {{"leakage asleep and awake", "an operating point at the recipe's vector, the current from VPWR and VPB"},
              {"awake delay", fmt::format("each arc of {} at a slew of {} ns and a load of {} pF, {}", arcs_described(spec, arcs),
                                          kit.slew_ns, kit.load_pf, point_source(kits, point))},
              {"worst delay", "the greatest of the awake delays"},
              {"wake-up delay", wake_described(spec)},
              {"SLEEP_B rise", "20% to 80% of the supply, in the wake-up transient of the slowest side state"},
              {"product", "leakage asleep x worst delay, pW x ps"}});
    md << "\nThe optimum of a group is the narrowest W whose product lies within 1% of the group's least.\n\n";
    md << "Corners:\n\n";
    {
        std::vector<std::vector<std::string>> table;
        for (const Corner& c : corners) table.push_back({c.name, c.process, fmt::format("{:g}", c.temp), fmt::format("{:.2f}", c.vdd)});
        markdown(md, {"corner", "models", "temperature, C", "supply, V"}, table);
    }
    if (!o.notes.empty()) {
        md << "\n## What was left out\n\n";
        for (const std::string& n : o.notes) md << n << "\n\n";
    }
    md << "\n## Optima\n\n";
    md << "Each cell gives the optimal sleep W in um, with the leakage asleep in pW, the worst delay in ps, their product "
          "in pW x ps and the width prstk-place placed that variant at.\n\n";
    for (bool split : plan.splits) {
        md << "### " << (split ? "One sleep nfet a branch (split)" : "One sleep nfet (single)") << "\n\n";
        std::vector<std::string> head = {"gate", "gate nfet W, um"};
        for (const std::string& place : plan.places)
            for (const std::string& c : plan.corners) head.push_back(place_title(place) + ", " + c);
        std::vector<std::vector<std::string>> table;
        for (int g : plan.gates) {
            std::vector<std::string> row = {fmt::format("{}x", g), fmt::format("{:.3f}", gate_nfet_um * g)};
            for (const std::string& place : plan.places)
                for (const std::string& c : plan.corners)
                    for (const Group& gr : groups)
                        if (gr.gate == g && gr.place == place && gr.split == split && gr.corner == c) {
                            const SizeRow& r = row_at(rows, gr.optimum);
                            row.push_back(fmt::format("{:.3f} ({} pW, {} ps, {}; {} sites)", gr.optimum.w_um, sig(r.leak_pw),
                                                      sig(r.worst_ps), sig(r.product), r.sites));
                        }
            table.push_back(row);
        }
        markdown(md, head, table);
        md << "\n";
    }
    md << "## The cell as built\n\n";
    {
        const bool swept = gates.count(1) && std::find(plan.splits.begin(), plan.splits.end(), held.split) != plan.splits.end() &&
                           std::find(plan.places.begin(), plan.places.end(), held.place) != plan.places.end();
        md << fmt::format("{} is built at gate 1x with its sleep nfets at the {}, {}, W {} um. ", o.cell, place_title(held.place),
                          split_name(held.split), held.w_um);
        if (!swept) {
            md << "The study sweeps no group of that gate size, place and split, so this page sets no optimum against it.\n\n";
        } else {
            md << "The table gives the study's optimum of that group at each corner, the product at the built W where the sweep "
                  "holds it, and that product over the optimum's.\n\n";
            std::vector<std::vector<std::string>> table;
            for (const Group& gr : groups) {
                if (gr.gate != 1 || gr.place != held.place || gr.split != held.split) continue;
                const SizeRow& best = row_at(rows, gr.optimum);
                const SizeRow* built = nullptr;
                for (const SizeRow& r : rows)
                    if (r.gate == 1 && r.variant.place == held.place && r.variant.split == held.split && r.corner == gr.corner &&
                        same_w(r.variant.w_um, held.w_um))
                        built = &r;
                table.push_back({gr.corner, fmt::format("{:.3f}", gr.optimum.w_um), sig(best.product),
                                 built ? sig(built->product) : "not swept",
                                 built ? fmt::format("{:.3f}", built->product / best.product) : "",
                                 same_w(gr.optimum.w_um, held.w_um) ? "yes" : "no"});
            }
            markdown(md, {"corner", "optimum W, um", "optimum's product, pW x ps", "built W's product, pW x ps",
                          "built / optimum", "built W is the optimum"},
                     table);
            md << "\n";
        }
    }
    md << "## Optimal sleep W against gate W\n\n";
    md << "sizing.svg plots the " << (plotted ? "split" : "single") << " optima against the gate's nfet W at each corner, with " << o.cell << " as built (W "
       << recipe.sleep.w_um << " um). The ratio below is the optimal sleep W over the gate's nfet W.\n\n";
    for (bool split : plan.splits) {
        std::vector<std::string> head = {"gate nfet W, um"};
        for (const std::string& place : plan.places)
            for (const std::string& c : plan.corners) head.push_back(place_title(place) + ", " + c);
        std::vector<std::vector<std::string>> table;
        for (int g : plan.gates) {
            std::vector<std::string> row = {fmt::format("{:.3f}", gate_nfet_um * g)};
            for (const std::string& place : plan.places)
                for (const std::string& c : plan.corners)
                    for (const Group& gr : groups)
                        if (gr.gate == g && gr.place == place && gr.split == split && gr.corner == c)
                            row.push_back(fmt::format("{:.3f} ({:.2f})", gr.optimum.w_um, gr.optimum.w_um / (gate_nfet_um * g)));
            table.push_back(row);
        }
        md << "### " << (split ? "Split" : "Single") << "\n\n";
        markdown(md, head, table);
        md << "\n";
    }
    // the slowest fall: a footer of one stage slows the output's falling arcs alone
    std::size_t rising = 0;
    for (const Group& g : groups) {
        const std::string& arc = row_at(rows, g.optimum).worst_arc;
        if (arc.size() > 5 && arc.compare(arc.size() - 5, 5, " rise") == 0) ++rising;
    }
    md << "## Optima by the slowest fall\n\n";
    if (!one_stage) {
        md << "This section is left out for a cell of several stages: a sleep nfet under an inner stage slows that stage's fall, "
              "which reaches an output as a rise, so the output's slowest fall is not the delay the sleep nfets add.\n\n";
    } else {
        std::string worst_text;
        if (rising == groups.size())
            worst_text = "In this gate the worst awake arc is a rise through the pull-up, which the footer leaves alone, so the "
                         "product above follows the leakage.";
        else if (rising == 0)
            worst_text = "In this gate the worst awake arc of every optimum above is a fall, which the footer slows.";
        else
            worst_text = fmt::format("In this gate the worst awake arc of {} of the {} optima above is a rise through the pull-up, "
                                     "which the footer leaves alone, and of the others a fall.",
                                     rising, groups.size());
        md << "A footer sits in the pull-down, so it slows the falling arcs only. " << worst_text
           << " The table below "
              "takes the slowest falling arc in place of the worst arc, the delay that the trade of the reference paper "
              "\"Design Guidelines for Leakage Control Transistor\" (section V) weighs, and picks the optimum the same way. Each "
              "cell gives the optimal W in um and the ratio to the gate's nfet W, then the leakage asleep in pW, the slowest "
              "fall in ps and their product in pW x ps.\n\n";
        for (bool split : plan.splits) {
            std::vector<std::string> head = {"gate nfet W, um"};
            for (const std::string& place : plan.places)
                for (const std::string& c : plan.corners) head.push_back(place_title(place) + ", " + c);
            std::vector<std::vector<std::string>> table;
            for (int g : plan.gates) {
                std::vector<std::string> row = {fmt::format("{:.3f}", gate_nfet_um * g)};
                for (const std::string& place : plan.places)
                    for (const std::string& c : plan.corners) {
                        std::vector<SizingPoint> group;
                        for (std::size_t i = 0; i < rows.size(); ++i) {
                            const SizeRow& r = rows[i];
                            if (r.gate != g || r.variant.place != place || r.variant.split != split || r.corner != c) continue;
                            SizingPoint p = as_point(r, static_cast<int>(i) + 3);
                            p.worst_ps = slowest_fall(r.arcs).ps;
                            p.product = r.leak_pw * p.worst_ps;
                            group.push_back(p);
                        }
                        const SizingPoint& best = sizing_optimum(group);
                        row.push_back(fmt::format("{:.3f} ({:.2f}; {} pW, {} ps, {})", best.w_um, best.w_um / (gate_nfet_um * g),
                                                  sig(best.leak_pw), sig(best.worst_ps), sig(best.product)));
                    }
                table.push_back(row);
            }
            md << "### " << (split ? "Split" : "Single") << "\n\n";
            markdown(md, head, table);
            md << "\n";
        }
    }
    md << "## Fine check\n\n";
    md << fmt::format("For each group of the {}x gate the study places and simulates {} more widths evenly between the coarse "
                      "optimum's neighbours and picks the fine optimum the same way. The run fails unless the fine optimum lies "
                      "within one coarse step of the coarse one, the step being the smaller distance from the coarse optimum to "
                      "a neighbour.\n\n",
                      fine_gate, o.fine_count);
    md << "Each variant is placed on its own at its least width, so two widths 0.01 um apart can differ in sites and in the "
          "diffusion their nets share. The column fine / coarse product shows how far the fine sweep's least product lies from "
          "the coarse optimum's.\n\n";
    md << fine_md.str();
    md << "\n## The run\n\n";
    markdown(md, {"item", "value"},
             {{"command", "`" + command + "`"},
              {"points", fmt::format("{} in points.csv", rows.size())},
              {"placement", fmt::format("{} variants, {:.0f} s", variants.size(), place_seconds)},
              {"simulation", fmt::format("{} decks, {:.0f} s", sim_decks, sim_seconds)},
              {"fine check", fmt::format("{} variants, {} decks, {:.0f} s", fine_variants.size(), fine_decks, fine_seconds)},
              {"in all", fmt::format("{:.0f} s ({:.1f} minutes) on {} worker{}", total, total / 60, o.jobs, o.jobs == 1 ? "" : "s")}});
    md << "\nThe placement widths, each sleep device's fingers and their nfet_01v8 model bins stand in points.csv.\n";
    write_text(dir / "README.md", md.str());
    out << fmt::format("prstk-char size: wrote {}, {} and {} in {:.1f} minutes\n", (dir / "points.csv").string(),
                       (dir / "README.md").string(), (dir / "sizing.svg").string(), total / 60);
}

}  // namespace prstk
