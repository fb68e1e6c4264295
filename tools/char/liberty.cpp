// prstk-char liberty: the JSON of prstk-char measure as Liberty and a Verilog model
#include "char/liberty.hpp"

#include "char/logic.hpp"
#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <fstream>
#include <ostream>
#include <sstream>
#include <system_error>

namespace prstk {
namespace {

namespace fs = std::filesystem;
using json = nlohmann::ordered_json;

// the table entry that gives the Verilog model's delays: 53 ps and 2.6 fF, about one input's load
constexpr std::size_t kSpecifySlew = 1;
constexpr std::size_t kSpecifyLoad = 1;

std::string number(double v) {
    if (!std::isfinite(v)) throw Error("a figure that is not a number");
    const std::string s = fmt::format("{:.7g}", v);
    return s == "-0" ? "0" : s;
}

std::string list(const std::vector<double>& values) {
    std::string out;
    for (double v : values) out += (out.empty() ? "" : ", ") + number(v);
    return out;
}

const json& need(const json& j, const std::string& key, const std::string& where) {
    if (!j.is_object() || !j.contains(key)) throw Error(where + ": no \"" + key + "\"");
    return j.at(key);
}

double need_number(const json& j, const std::string& key, const std::string& where) {
    const json& v = need(j, key, where);
    if (!v.is_number()) throw Error(where + ": \"" + key + "\" is not a number");
    return v.get<double>();
}

std::string need_string(const json& j, const std::string& key, const std::string& where) {
    const json& v = need(j, key, where);
    if (!v.is_string()) throw Error(where + ": \"" + key + "\" is not a string");
    return v.get<std::string>();
}

std::vector<double> need_list(const json& j, const std::string& key, const std::string& where) {
    const json& v = need(j, key, where);
    if (!v.is_array() || v.empty()) throw Error(where + ": \"" + key + "\" is not a list of numbers");
    std::vector<double> out;
    for (const json& e : v) {
        if (!e.is_number()) throw Error(where + ": \"" + key + "\" is not a list of numbers");
        out.push_back(e.get<double>());
    }
    return out;
}

std::vector<std::vector<double>> need_table(const json& j, const std::string& key, std::size_t rows, std::size_t columns,
                                            const std::string& where) {
    const json& v = need(j, key, where);
    if (!v.is_array() || v.size() != rows)
        throw Error(fmt::format("{}: \"{}\" has not {} rows, one a slew", where, key, rows));
    std::vector<std::vector<double>> out;
    for (const json& row : v) {
        if (!row.is_array() || row.size() != columns)
            throw Error(fmt::format("{}: a row of \"{}\" has not {} entries, one a load", where, key, columns));
        out.emplace_back();
        for (const json& e : row) {
            if (!e.is_number()) throw Error(where + ": \"" + key + "\" holds an entry that is not a number");
            out.back().push_back(e.get<double>());
        }
    }
    return out;
}

std::string where_of(const json& cell) {
    return cell.contains("source") ? cell["source"].get<std::string>() : std::string("the characterisation");
}

struct OutputPin {
    std::string name;
    std::string function;
};

std::vector<std::string> input_names(const json& pins, const std::string& where) {
    const json& list = need(pins, "inputs", where);
    if (!list.is_array() || list.empty()) throw Error(where + ": \"inputs\" is not a list of pins");
    std::vector<std::string> out;
    for (const json& p : list) {
        if (!p.is_string()) throw Error(where + ": \"inputs\" is not a list of pins");
        out.push_back(p.get<std::string>());
    }
    return out;
}

std::vector<OutputPin> output_pins(const json& pins, const std::string& where) {
    const json& list = need(pins, "outputs", where);
    if (!list.is_array() || list.empty()) throw Error(where + ": \"outputs\" is not a list of outputs");
    std::vector<OutputPin> out;
    for (const json& o : list) out.push_back({need_string(o, "name", where), need_string(o, "function", where)});
    return out;
}

// the inputs that switch the function in some state
std::vector<std::string> support(const Expression& function, const std::vector<std::string>& inputs) {
    std::vector<std::string> out;
    for (const std::string& pin : inputs)
        for (State s : all_states(inputs)) {
            const int before = function.eval(s);
            s[pin] = 1 - s[pin];
            if (function.eval(s) != before) {
                out.push_back(pin);
                break;
            }
        }
    return out;
}

class Writer {
public:
    explicit Writer(int indent = 0) : indent_(indent) {}
    void line(const std::string& text) { out_ << std::string(indent_ * 4, ' ') << text << "\n"; }
    void open(const std::string& text) {
        line(text + " {");
        ++indent_;
    }
    void close() {
        --indent_;
        line("}");
    }
    void attribute(const std::string& key, const std::string& value) { line(key + " : " + value + ";"); }
    void quoted(const std::string& key, const std::string& value) { line(key + " : \"" + value + "\";"); }
    void table(const std::string& kind, const std::string& templ, const std::vector<std::vector<double>>& values) {
        open(kind + " (\"" + templ + "\")");
        std::string rows;
        for (std::size_t i = 0; i < values.size(); ++i)
            rows += (i ? ", \\\n" + std::string((indent_ + 2) * 4, ' ') : "") + "\"" + list(values[i]) + "\"";
        line("values(" + rows + ");");
        close();
    }
    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
    int indent_ = 0;
};

void pg_pins(Writer& w) {
    const struct {
        const char* name;
        const char* type;
        const char* bias;
    } pins[] = {{"VGND", "primary_ground", "VNB"}, {"VNB", "pwell", nullptr}, {"VPB", "nwell", nullptr},
                {"VPWR", "primary_power", "VPB"}};
    for (const auto& p : pins) {
        w.open(fmt::format("pg_pin (\"{}\")", p.name));
        w.quoted("pg_type", p.type);
        if (p.bias)
            w.quoted("related_bias_pin", p.bias);
        else
            w.quoted("physical_connection", "device_layer");
        w.quoted("voltage_name", p.name);
        w.close();
    }
}

void cell_group(Writer& w, const json& cell) {
    const std::string where = where_of(cell);
    const std::string name = need_string(cell, "cell", where);
    const json& pins = need(cell, "pins", where);
    const json& index = need(cell, "index", where);
    const std::vector<double> slews = need_list(index, "slew_ns", where), loads = need_list(index, "load_pf", where);
    const std::string sleep = need_string(pins, "sleep", where);
    const std::vector<std::string> inputs = input_names(pins, where);
    const std::vector<OutputPin> outputs = output_pins(pins, where);
    std::vector<std::string> all = inputs;
    all.push_back(sleep);

    w.open(fmt::format("cell (\"{}\")", name));
    w.attribute("area", number(need_number(cell, "width_um", where) * need_number(cell, "height_um", where)));

    // leakage of each state measured, each `when` read back to the state it names; with the
    // states left out, every state once, and every state awake and the standby vector asleep measured
    const json& leakage = need(cell, "leakage", where);
    w.attribute("cell_leakage_power", number(need_number(leakage, "mean_pw", where)));
    const json& states = need(leakage, "states", where);
    const json& left_out = need(leakage, "left_out", where);
    if (!states.is_array() || !left_out.is_array()) throw Error(where + ": the leakage states are not lists");
    std::map<std::string, bool> seen;
    for (const json& s : left_out) {
        const std::string bits = need_string(s, "bits", where);
        if (!seen.emplace(bits, false).second) throw Error(where + ": the leakage state " + bits + " is given twice");
    }
    for (const json& s : states) {
        const std::string when = need_string(s, "when", where);
        const std::string bits = need_string(s, "bits", where);
        if (bits_of(parse_when(when, all), all) != bits)
            throw Error(where + ": the leakage state " + bits + " has the when \"" + when + "\"");
        if (!seen.emplace(bits, true).second) throw Error(where + ": the leakage state " + bits + " is given twice");
    }
    const std::string standby = need_string(pins, "standby", where) + "1";
    for (const State& s : all_states(all)) {
        const std::string bits = bits_of(s, all);
        const auto it = seen.find(bits);
        if (it == seen.end()) throw Error(where + ": the leakage state " + bits + " is neither measured nor left out");
        if (!it->second && (s.at(sleep) == 0 || bits == standby))
            throw Error(where + ": the leakage state " + bits + " is left out");
    }
    if (seen.size() != (std::size_t{1} << all.size()))
        throw Error(fmt::format("{}: {} leakage states, not {}", where, seen.size(), std::size_t{1} << all.size()));
    for (const json& s : states) {
        w.open("leakage_power ()");
        w.attribute("value", number(need_number(s, "pw", where)));
        w.quoted("when", need_string(s, "when", where));
        w.quoted("related_pg_pin", "VPWR");
        w.close();
    }
    pg_pins(w);

    // inputs
    const json& caps = need(cell, "capacitance", where);
    for (const std::string& pin : all) {
        const json& c = need(caps, pin, where);
        const double rise = need_number(c, "rise_pf", where), fall = need_number(c, "fall_pf", where);
        w.open(fmt::format("pin (\"{}\")", pin));
        w.quoted("direction", "input");
        w.attribute("capacitance", number((rise + fall) / 2));
        w.attribute("rise_capacitance", number(rise));
        w.attribute("fall_capacitance", number(fall));
        w.quoted("related_power_pin", "VPWR");
        w.quoted("related_ground_pin", "VGND");
        w.attribute("max_transition", number(slews.back()));
        if (pin == sleep) {
            const json& power = need(cell, "sleep_power", where);
            if (need_list(power, "slew_ns", where) != slews) throw Error(where + ": sleep_power has another slew index");
            w.open("internal_power ()");
            w.table("rise_power", "energy_slew", {need_list(power, "rise_pj", where)});
            w.table("fall_power", "energy_slew", {need_list(power, "fall_pj", where)});
            w.close();
        }
        w.close();
    }

    // the outputs, each with its own arcs
    const json& arcs = need(cell, "arcs", where);
    if (!arcs.is_array()) throw Error(where + ": \"arcs\" is not a list");
    for (const json& a : arcs) {
        const std::string output = need_string(a, "output", where);
        if (std::none_of(outputs.begin(), outputs.end(), [&](const OutputPin& o) { return o.name == output; }))
            throw Error(where + ": an arc ends at " + output + ", which is no output");
    }
    for (const OutputPin& output : outputs) {
        double slowest_edge = 0;
        for (const json& a : arcs)
            if (need_string(a, "output", where) == output.name)
                for (const auto& row : need_table(a, "transition_ns", slews.size(), loads.size(), where))
                    for (double v : row) slowest_edge = std::max(slowest_edge, v);
        w.open(fmt::format("pin (\"{}\")", output.name));
        w.quoted("direction", "output");
        w.quoted("function", output.function);
        w.attribute("max_capacitance", number(loads.back()));
        w.attribute("max_transition", number(slowest_edge));
        w.quoted("related_power_pin", "VPWR");
        w.quoted("related_ground_pin", "VGND");

        auto find_arc = [&](const std::string& related, const std::string& edge) -> const json* {
            for (const json& a : arcs)
                if (need_string(a, "output", where) == output.name && need_string(a, "related", where) == related &&
                    need_string(a, "edge", where) == edge)
                    return &a;
            return nullptr;
        };
        const std::vector<std::string> switching = support(Expression(output.function, inputs), inputs);
        for (const std::string& pin : all) {
            const json* rise = find_arc(pin, "rise");
            const json* fall = find_arc(pin, "fall");
            if (!rise && !fall) {
                if (std::find(switching.begin(), switching.end(), pin) != switching.end())
                    throw Error(where + ": no arc from " + pin + " to " + output.name);
                continue;
            }
            // internal energy of the output's edges, where both edges come from this pin
            if (rise && fall) {
                w.open("internal_power ()");
                w.quoted("related_pin", pin);
                w.table("rise_power", "energy_slew_load", need_table(*rise, "internal_energy_pj", slews.size(), loads.size(), where));
                w.table("fall_power", "energy_slew_load", need_table(*fall, "internal_energy_pj", slews.size(), loads.size(), where));
                w.close();
            }
            const json& any = rise ? *rise : *fall;
            const std::string sense = need_string(any, "sense", where);
            if (rise && fall && need_string(*fall, "sense", where) != sense)
                throw Error(where + ": the arcs from " + pin + " to " + output.name + " have two senses");
            w.open("timing ()");
            w.quoted("related_pin", pin);
            w.quoted("timing_sense", sense);
            w.quoted("timing_type", "combinational");
            if (rise) {
                w.table("cell_rise", "delay_slew_load", need_table(*rise, "delay_ns", slews.size(), loads.size(), where));
                w.table("rise_transition", "delay_slew_load", need_table(*rise, "transition_ns", slews.size(), loads.size(), where));
            }
            if (fall) {
                w.table("cell_fall", "delay_slew_load", need_table(*fall, "delay_ns", slews.size(), loads.size(), where));
                w.table("fall_transition", "delay_slew_load", need_table(*fall, "transition_ns", slews.size(), loads.size(), where));
            }
            w.close();
        }
        w.close();
    }
    w.close();
}

void write_file(const fs::path& path, const std::string& text) {
    std::error_code ec;
    fs::create_directories(path.parent_path(), ec);
    if (ec) throw Error("cannot make " + path.parent_path().string() + ": " + ec.message());
    const fs::path part = path.string() + ".part";
    {
        std::ofstream f(part, std::ios::binary);
        f << text;
        if (!f) throw Error("cannot write " + part.string());
    }
    fs::rename(part, path, ec);
    if (ec) throw Error("cannot write " + path.string() + ": " + ec.message());
}

}  // namespace

json read_char(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": no such characterisation file (prstk-char measure writes it)");
    json j;
    try {
        j = json::parse(in);
    } catch (const json::exception& e) {
        throw Error(path + ": not JSON: " + e.what());
    }
    if (!j.is_object()) throw Error(path + ": not a JSON object");
    j["source"] = path;
    return j;
}

std::string liberty_text(const std::string& library, const std::vector<json>& cells, const std::vector<std::string>& head) {
    if (cells.empty()) throw Error("library " + library + " has no cell");
    const json& first = cells.front();
    const std::string where = where_of(first);
    const json& corner = need(first, "corner", where);
    const double vdd = need_number(corner, "vdd", where), temp = need_number(corner, "temp", where);
    const std::string corner_name = need_string(corner, "name", where);
    const json& index = need(first, "index", where);
    const std::vector<double> slews = need_list(index, "slew_ns", where), loads = need_list(index, "load_pf", where);
    const json& thresholds = need(first, "thresholds_pct", where);
    for (const json& c : cells) {
        if (need(c, "corner", where_of(c)) != corner) throw Error(where_of(c) + " is of another corner than " + where);
        if (need(c, "index", where_of(c)) != index) throw Error(where_of(c) + " has another index than " + where);
        if (need(c, "thresholds_pct", where_of(c)) != thresholds) throw Error(where_of(c) + " has other thresholds than " + where);
    }

    Writer w;
    for (const std::string& h : head) w.line("/* " + h + " */");
    w.open(fmt::format("library (\"{}\")", library));
    w.line("technology (\"cmos\");");
    w.quoted("delay_model", "table_lookup");
    w.quoted("time_unit", "1ns");
    w.quoted("voltage_unit", "1V");
    w.quoted("current_unit", "1mA");
    w.quoted("leakage_power_unit", "1pW");
    w.quoted("pulling_resistance_unit", "1kohm");
    w.line("capacitive_load_unit (1, \"pf\");");
    w.attribute("default_cell_leakage_power", "0");
    w.attribute("default_fanout_load", "1");
    w.attribute("default_inout_pin_cap", "0");
    w.attribute("default_input_pin_cap", "0");
    w.attribute("default_output_pin_cap", "0");
    w.attribute("default_leakage_power_density", "0");
    w.attribute("default_max_transition", number(slews.back()));
    w.quoted("default_operating_conditions", corner_name);
    w.attribute("nom_process", "1");
    w.attribute("nom_temperature", number(temp));
    w.attribute("nom_voltage", number(vdd));
    w.open(fmt::format("operating_conditions (\"{}\")", corner_name));
    w.attribute("process", "1");
    w.attribute("temperature", number(temp));
    w.attribute("voltage", number(vdd));
    w.quoted("tree_type", "balanced_tree");
    w.close();
    for (const char* edge : {"fall", "rise"}) {
        w.attribute(fmt::format("input_threshold_pct_{}", edge), number(need_number(thresholds, "input", where)));
        w.attribute(fmt::format("output_threshold_pct_{}", edge), number(need_number(thresholds, "output", where)));
        w.attribute(fmt::format("slew_lower_threshold_pct_{}", edge), number(need_number(thresholds, "slew_lower", where)));
        w.attribute(fmt::format("slew_upper_threshold_pct_{}", edge), number(need_number(thresholds, "slew_upper", where)));
    }
    w.attribute("slew_derate_from_library", "1");
    w.line(fmt::format("voltage_map (\"VPWR\", {});", number(vdd)));
    w.line("voltage_map (\"VGND\", 0);");
    w.line(fmt::format("voltage_map (\"VPB\", {});", number(vdd)));
    w.line("voltage_map (\"VNB\", 0);");
    w.open("lu_table_template (\"delay_slew_load\")");
    w.quoted("variable_1", "input_net_transition");
    w.quoted("variable_2", "total_output_net_capacitance");
    w.line("index_1 (\"" + list(slews) + "\");");
    w.line("index_2 (\"" + list(loads) + "\");");
    w.close();
    w.open("power_lut_template (\"energy_slew_load\")");
    w.quoted("variable_1", "input_transition_time");
    w.quoted("variable_2", "total_output_net_capacitance");
    w.line("index_1 (\"" + list(slews) + "\");");
    w.line("index_2 (\"" + list(loads) + "\");");
    w.close();
    w.open("power_lut_template (\"energy_slew\")");
    w.quoted("variable_1", "input_transition_time");
    w.line("index_1 (\"" + list(slews) + "\");");
    w.close();
    std::string text = w.text();
    for (const json& c : cells) {
        Writer cw(1);
        cell_group(cw, c);
        text += cw.text();
    }
    text += "}\n";
    return text;
}

std::string verilog_text(const json& cell, const std::vector<std::string>& head) {
    const std::string where = where_of(cell);
    const std::string name = need_string(cell, "cell", where);
    const json& pins = need(cell, "pins", where);
    const std::string sleep = need_string(pins, "sleep", where);
    const std::vector<std::string> inputs = input_names(pins, where);
    const std::vector<OutputPin> outputs = output_pins(pins, where);
    const std::string standby = need_string(pins, "standby", where);
    if (standby.size() != inputs.size()) throw Error(where + ": the standby vector \"" + standby + "\" is not one bit an input");
    State at_rest;
    std::string standby_term;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (standby[i] != '0' && standby[i] != '1') throw Error(where + ": the standby vector \"" + standby + "\" is not binary");
        at_rest[inputs[i]] = standby[i] - '0';
        standby_term += (i ? " & " : "") + std::string(standby[i] == '0' ? "!" : "") + inputs[i];
    }

    const json& index = need(cell, "index", where);
    const std::vector<double> slews = need_list(index, "slew_ns", where), loads = need_list(index, "load_pf", where);
    if (slews.size() <= kSpecifySlew || loads.size() <= kSpecifyLoad) throw Error(where + ": the index is too short");

    // a cell of one output keeps the plain names awake and model
    const bool several = outputs.size() > 1;
    auto suffix = [&](const OutputPin& o) { return several ? "_" + o.name : std::string(); };

    std::ostringstream v;
    for (const std::string& h : head) v << "// " << h << "\n";
    v << "`timescale 1ns / 1ps\n\n`celldefine\nmodule " << name << " (\n";
    for (const std::string& p : inputs) v << "    input  " << p << ",\n";
    v << "    input  " << sleep << ",\n";
    v << "`ifdef USE_POWER_PINS\n";
    for (const char* p : {"VGND", "VNB", "VPB", "VPWR"}) v << "    inout  " << p << ",\n";
    v << "`endif\n";
    for (std::size_t i = 0; i < outputs.size(); ++i)
        v << "    output " << outputs[i].name << (i + 1 < outputs.size() ? "," : "") << "\n";
    v << ");\n\n";
    for (const OutputPin& o : outputs) v << "    wire awake" << suffix(o) << " = " << Expression(o.function, inputs).verilog() << ";\n";
    v << "    wire standby = " << standby_term << ";\n";
    for (const OutputPin& o : outputs) v << "    reg model" << suffix(o) << ";\n";
    v << "\n    // asleep, " << (several ? "each output" : "the output") << " is x unless the inputs hold the standby vector\n";
    for (const OutputPin& o : outputs) {
        const std::string model = "model" + suffix(o);
        v << "    always @* begin\n";
        v << "        if (" << sleep << " === 1'b0) " << model << " = awake" << suffix(o) << ";\n";
        v << "        else if (" << sleep << " === 1'b1 && standby === 1'b1) " << model << " = 1'b"
          << Expression(o.function, inputs).eval(at_rest) << ";\n";
        v << "        else " << model << " = 1'bx;\n";
        v << "    end\n\n";
    }
    for (const OutputPin& o : outputs) v << "    buf (" << o.name << ", model" << suffix(o) << ");\n";
    v << "\n";
    v << fmt::format("    // from the tables at slew {} ns and load {} pF\n", number(slews[kSpecifySlew]), number(loads[kSpecifyLoad]));
    v << "    specify\n";
    const json& arcs = need(cell, "arcs", where);
    std::vector<std::string> related = inputs;
    related.push_back(sleep);
    for (const OutputPin& o : outputs)
        for (const std::string& pin : related) {
            double rise = -1, fall = -1;
            for (const json& a : arcs) {
                if (need_string(a, "related", where) != pin || need_string(a, "output", where) != o.name) continue;
                const double d = need_table(a, "delay_ns", slews.size(), loads.size(), where)[kSpecifySlew][kSpecifyLoad];
                (need_string(a, "edge", where) == "rise" ? rise : fall) = d;
            }
            if (rise < 0 && fall < 0) continue;
            if (rise < 0) rise = fall;
            if (fall < 0) fall = rise;
            v << fmt::format("        ({} => {}) = ({:.3f}, {:.3f});\n", pin, o.name, rise, fall);
        }
    v << "    endspecify\nendmodule\n`endcelldefine\n";
    return v.str();
}

void run_liberty(const LibertyOptions& o, std::ostream& out) {
    if (o.cells.empty()) throw Error("no --cell");
    if (o.corners.empty()) throw Error("no --corner");
    bool verilog_corner = false;
    for (const std::string& corner : o.corners) {
        std::vector<json> cells;
        for (const std::string& cell : o.cells) {
            const std::string path = (fs::path(o.char_dir) / corner / (cell + ".json")).string();
            json j = read_char(path);
            if (need_string(j, "cell", path) != cell) throw Error(path + " characterises " + j["cell"].dump() + ", not " + cell);
            if (need_string(need(j, "corner", path), "name", path) != corner) throw Error(path + " is not of corner " + corner);
            cells.push_back(std::move(j));
        }
        const std::string library = "prstk_" + corner;
        const fs::path lib = fs::path(o.lib_dir) / (library + ".lib");
        std::vector<std::string> head = {library + ": made by " + o.command,
                                         "formatted from the JSON of prstk-char measure under " + o.char_dir + "; do not edit"};
        write_file(lib, liberty_text(library, cells, head));
        out << "prstk-char liberty: wrote " << lib.string() << "\n";

        if (corner != o.verilog_corner) continue;
        verilog_corner = true;
        for (const json& c : cells) {
            const std::string name = c["cell"].get<std::string>();
            const fs::path v = fs::path(o.verilog_dir) / (name + ".v");
            write_file(v, verilog_text(c, {name + ": made by " + o.command,
                                           "delays from " + c["source"].get<std::string>() + "; do not edit"}));
            out << "prstk-char liberty: wrote " << v.string() << "\n";
        }
    }
    if (!verilog_corner) throw Error("--verilog-corner " + o.verilog_corner + " is not among the corners");
}

}  // namespace prstk
