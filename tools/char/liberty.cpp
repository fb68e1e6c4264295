// prstk-char liberty: the JSON of prstk-char measure as Liberty and a Verilog model
#include "char/liberty.hpp"

#include "char/logic.hpp"
#include "common/error.hpp"

#include <fmt/format.h>

#include <cmath>
#include <filesystem>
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
    const std::string sleep = need_string(pins, "sleep", where), output = need_string(pins, "output", where);
    std::vector<std::string> inputs;
    for (const json& p : need(pins, "inputs", where)) inputs.push_back(p.get<std::string>());
    std::vector<std::string> all = inputs;
    all.push_back(sleep);

    w.open(fmt::format("cell (\"{}\")", name));
    w.attribute("area", number(need_number(cell, "width_um", where) * need_number(cell, "height_um", where)));

    // leakage of every state, each `when` read back to the state it names
    const json& leakage = need(cell, "leakage", where);
    w.attribute("cell_leakage_power", number(need_number(leakage, "mean_pw", where)));
    const json& states = need(leakage, "states", where);
    if (!states.is_array() || states.size() != (std::size_t{1} << all.size()))
        throw Error(fmt::format("{}: {} leakage states, not {}", where, states.size(), std::size_t{1} << all.size()));
    for (const json& s : states) {
        const std::string when = need_string(s, "when", where);
        const std::string bits = need_string(s, "bits", where);
        if (bits_of(parse_when(when, all), all) != bits)
            throw Error(where + ": the leakage state " + bits + " has the when \"" + when + "\"");
        w.open("leakage_power ()");
        w.attribute("value", number(need_number(s, "pw", where)));
        w.quoted("when", when);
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

    // the output
    const json& arcs = need(cell, "arcs", where);
    double slowest_edge = 0;
    for (const json& a : arcs)
        for (const auto& row : need_table(a, "transition_ns", slews.size(), loads.size(), where))
            for (double v : row) slowest_edge = std::max(slowest_edge, v);
    w.open(fmt::format("pin (\"{}\")", output));
    w.quoted("direction", "output");
    w.quoted("function", need_string(pins, "function", where));
    w.attribute("max_capacitance", number(loads.back()));
    w.attribute("max_transition", number(slowest_edge));
    w.quoted("related_power_pin", "VPWR");
    w.quoted("related_ground_pin", "VGND");

    auto find_arc = [&](const std::string& related, const std::string& edge) -> const json* {
        for (const json& a : arcs)
            if (need_string(a, "related", where) == related && need_string(a, "edge", where) == edge) return &a;
        return nullptr;
    };
    for (const std::string& pin : all) {
        const json* rise = find_arc(pin, "rise");
        const json* fall = find_arc(pin, "fall");
        if (!rise && !fall) {
            if (pin != sleep) throw Error(where + ": no arc from " + pin);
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
            throw Error(where + ": the arcs from " + pin + " have two senses");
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
    const std::string sleep = need_string(pins, "sleep", where), output = need_string(pins, "output", where);
    std::vector<std::string> inputs;
    for (const json& p : need(pins, "inputs", where)) inputs.push_back(p.get<std::string>());
    const Expression function(need_string(pins, "function", where), inputs);
    const std::string standby = need_string(pins, "standby", where);
    if (standby.size() != inputs.size()) throw Error(where + ": the standby vector \"" + standby + "\" is not one bit an input");
    State at_rest;
    std::string standby_term;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (standby[i] != '0' && standby[i] != '1') throw Error(where + ": the standby vector \"" + standby + "\" is not binary");
        at_rest[inputs[i]] = standby[i] - '0';
        standby_term += (i ? " & " : "") + std::string(standby[i] == '0' ? "!" : "") + inputs[i];
    }
    const int resting = function.eval(at_rest);

    const json& index = need(cell, "index", where);
    const std::vector<double> slews = need_list(index, "slew_ns", where), loads = need_list(index, "load_pf", where);
    if (slews.size() <= kSpecifySlew || loads.size() <= kSpecifyLoad) throw Error(where + ": the index is too short");

    std::ostringstream v;
    for (const std::string& h : head) v << "// " << h << "\n";
    v << "`timescale 1ns / 1ps\n\n`celldefine\nmodule " << name << " (\n";
    for (const std::string& p : inputs) v << "    input  " << p << ",\n";
    v << "    input  " << sleep << ",\n";
    v << "`ifdef USE_POWER_PINS\n";
    for (const char* p : {"VGND", "VNB", "VPB", "VPWR"}) v << "    inout  " << p << ",\n";
    v << "`endif\n";
    v << "    output " << output << "\n);\n\n";
    v << "    wire awake = " << function.verilog() << ";\n";
    v << "    wire standby = " << standby_term << ";\n";
    v << "    reg model;\n\n";
    v << "    // asleep, the output is x unless the inputs hold the standby vector\n";
    v << "    always @* begin\n";
    v << "        if (" << sleep << " === 1'b0) model = awake;\n";
    v << "        else if (" << sleep << " === 1'b1 && standby === 1'b1) model = 1'b" << resting << ";\n";
    v << "        else model = 1'bx;\n";
    v << "    end\n\n";
    v << "    buf (" << output << ", model);\n\n";
    v << fmt::format("    // from the tables at slew {} ns and load {} pF\n", number(slews[kSpecifySlew]), number(loads[kSpecifyLoad]));
    v << "    specify\n";
    const json& arcs = need(cell, "arcs", where);
    std::vector<std::string> related = inputs;
    related.push_back(sleep);
    for (const std::string& pin : related) {
        double rise = -1, fall = -1;
        for (const json& a : arcs) {
            if (need_string(a, "related", where) != pin) continue;
            const double d = need_table(a, "delay_ns", slews.size(), loads.size(), where)[kSpecifySlew][kSpecifyLoad];
            (need_string(a, "edge", where) == "rise" ? rise : fall) = d;
        }
        if (rise < 0 && fall < 0) continue;
        if (rise < 0) rise = fall;
        if (fall < 0) fall = rise;
        v << fmt::format("        ({} => {}) = ({:.3f}, {:.3f});\n", pin, output, rise, fall);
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
