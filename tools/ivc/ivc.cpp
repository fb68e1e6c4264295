// prstk-ivc: the standby input vector of a block
#include "ivc/ivc.hpp"

#include "char/junction.hpp"
#include "char/spice.hpp"
#include "char/text.hpp"
#include "char/vector_rule.hpp"
#include "common/error.hpp"
#include "netlist/recipe.hpp"

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <ostream>
#include <regex>
#include <set>
#include <sstream>

namespace prstk {
namespace {

namespace fs = std::filesystem;
using json = nlohmann::ordered_json;

const std::vector<std::string> kSupplyPins = {"VPWR", "VPB", "VGND", "VNB"};

bool is_supply(const std::string& pin) {
    return std::find(kSupplyPins.begin(), kSupplyPins.end(), pin) != kSupplyPins.end();
}

json parse_json(const std::string& text, const std::string& source) {
    try {
        return json::parse(text);
    } catch (const json::exception& e) {
        throw Error(source + ": garbled JSON: " + e.what());
    }
}

std::string bits_of_index(std::uint64_t index, std::size_t count) {
    std::string bits(count, '0');
    for (std::size_t i = 0; i < count; ++i)
        if (index >> (count - 1 - i) & 1) bits[i] = '1';
    return bits;
}

// the groups at the top level of a Liberty group's body: name, argument and body
struct Group {
    std::string name;
    std::string argument;
    std::string body;
};

std::string strip_comments(const std::string& text) {
    std::string out;
    out.reserve(text.size());
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text.compare(i, 2, "/*") == 0) {
            const std::size_t end = text.find("*/", i + 2);
            if (end == std::string::npos) break;
            i = end + 1;
            continue;
        }
        out += text[i];
    }
    return out;
}

// the body between the brace at `open` and its match
std::string braced(const std::string& text, std::size_t open, const std::string& source) {
    int depth = 0;
    for (std::size_t i = open; i < text.size(); ++i) {
        if (text[i] == '{') ++depth;
        if (text[i] == '}' && --depth == 0) return text.substr(open + 1, i - open - 1);
    }
    throw Error(source + ": a group opened at offset " + std::to_string(open) + " is never closed");
}

std::vector<Group> groups_of(const std::string& body, const std::string& source) {
    static const std::regex head(R"re(([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*"?([^")]*)"?\s*\)\s*\{)re");
    std::vector<Group> out;
    std::size_t at = 0;
    int depth = 0;
    while (at < body.size()) {
        if (depth == 0) {
            std::smatch m;
            const std::string rest = body.substr(at);
            const std::size_t brace = rest.find('{');
            if (brace == std::string::npos) break;
            const std::size_t line = rest.rfind(';', brace);
            const std::size_t start = line == std::string::npos ? 0 : line + 1;
            const std::string header = rest.substr(start, brace - start + 1);
            if (std::regex_search(header, m, head) && static_cast<std::size_t>(m.position(0) + m.length(0)) == header.size()) {
                const std::size_t open = at + brace;
                Group g{m[1], m[2], braced(body, open, source)};
                out.push_back(g);
                at = open + g.body.size() + 2;
                continue;
            }
            at += brace + 1;
            ++depth;
            continue;
        }
        if (body[at] == '{') ++depth;
        if (body[at] == '}') --depth;
        ++at;
    }
    return out;
}

// a simple attribute of a group's own level, or "" where it has none
std::string attribute(const std::string& body, const std::string& name) {
    std::string level;
    int depth = 0;
    for (char c : body) {
        if (c == '{') ++depth;
        if (depth == 0) level += c;
        if (c == '}') --depth;
    }
    const std::regex pattern("(^|[;\\s])" + name + R"re(\s*:\s*("([^"]*)"|([^;\s]+))\s*;)re");
    std::smatch m;
    if (!std::regex_search(level, m, pattern)) return {};
    return m[3].matched ? m[3].str() : m[4].str();
}

// the port list of a .subckt in a SPICE file
std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell) {
    const std::string text = read_text(path, "netlist");
    std::istringstream in(text);
    std::string line, header;
    bool open = false;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (open) {
            if (!line.empty() && line[0] == '+') {
                header += " " + line.substr(1);
                continue;
            }
            break;
        }
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (lower(first) == ".subckt" && lower(second) == lower(cell)) {
            header = line;
            open = true;
        }
    }
    if (!open) throw Error(path + " holds no .subckt " + cell);
    std::istringstream words(header);
    std::vector<std::string> ports;
    std::string word;
    words >> word >> word;
    while (words >> word) {
        if (word.find('=') != std::string::npos) break;
        ports.push_back(word);
    }
    return ports;
}

// the X lines of a netlist that name a kit nfet or pfet
int count_transistors(const std::string& path) {
    std::istringstream in(read_text(path, "netlist"));
    std::string line;
    int count = 0;
    while (std::getline(in, line))
        if (!line.empty() && (line[0] == 'X' || line[0] == 'x') && (line.find("fet_") != std::string::npos)) ++count;
    return count;
}

std::string join(const std::vector<std::string>& items, const std::string& with) {
    std::string out;
    for (const std::string& s : items) out += (out.empty() ? "" : with) + s;
    return out;
}

}  // namespace

Block parse_block(const std::string& text, const std::string& top, const std::string& sleep, const std::string& source) {
    const json doc = parse_json(text, source);
    if (!doc.contains("modules") || !doc["modules"].is_object())
        throw Error(source + ": no modules; not a Yosys JSON netlist");
    if (!doc["modules"].contains(top)) throw Error(source + ": no module " + top);
    const json& module = doc["modules"][top];
    if (!module.contains("ports") || !module.contains("cells")) throw Error(source + ": module " + top + " has no ports or cells");

    Block block;
    block.top = top;
    block.source = source;
    std::map<long, int> net_of;
    auto net = [&](const json& bit, const std::string& where) -> int {
        if (bit.is_string()) {
            const std::string v = bit.get<std::string>();
            if (v == "0") return kNetLow;
            if (v == "1") return kNetHigh;
            throw Error(fmt::format("{}: {} is {}; a block has no x or z", source, where, v));
        }
        if (!bit.is_number_integer()) throw Error(source + ": " + where + " is neither a net nor a constant");
        const long id = bit.get<long>();
        const auto it = net_of.find(id);
        if (it != net_of.end()) return it->second;
        const int index = static_cast<int>(block.nets.size());
        net_of[id] = index;
        block.nets.push_back(fmt::format("net {}", id));
        return index;
    };

    // name the nets: the port bits first, then the names that Yosys shows
    std::vector<int> driven;
    std::vector<std::pair<std::string, int>> outputs;
    for (const auto& [name, port] : module["ports"].items()) {
        const std::string direction = port.value("direction", "");
        const json& bits = port["bits"];
        for (std::size_t i = 0; i < bits.size(); ++i) {
            const std::string bit_name = bits.size() == 1 ? name : fmt::format("{}[{}]", name, i);
            const int n = net(bits[i], "port " + bit_name);
            if (n >= 0 && block.nets[n].rfind("net ", 0) == 0) block.nets[n] = bit_name;
            if (direction == "input") {
                if (n < 0) throw Error(source + ": input " + bit_name + " is a constant");
                if (name == sleep && bits.size() == 1) {
                    block.sleep_net = n;
                } else {
                    block.inputs.push_back(bit_name);
                    block.input_nets.push_back(n);
                }
                driven.push_back(n);
            } else if (direction == "output") {
                outputs.push_back({bit_name, n});
            } else {
                throw Error(source + ": port " + name + " is " + direction + ", neither input nor output");
            }
        }
    }
    if (block.sleep_net < 0) throw Error(source + ": module " + top + " has no one-bit input " + sleep);
    if (module.contains("netnames")) {
        for (const auto& [name, entry] : module["netnames"].items()) {
            if (entry.value("hide_name", 0) != 0) continue;
            const json& bits = entry["bits"];
            for (std::size_t i = 0; i < bits.size(); ++i) {
                if (!bits[i].is_number_integer()) continue;
                const auto it = net_of.find(bits[i].get<long>());
                if (it == net_of.end() || block.nets[it->second].rfind("net ", 0) != 0) continue;
                block.nets[it->second] = bits.size() == 1 ? name : fmt::format("{}[{}]", name, i);
            }
        }
    }

    // read the cells
    for (const auto& [name, cell] : module["cells"].items()) {
        BlockCell c;
        c.name = name;
        c.type = cell.value("type", "");
        if (c.type.empty()) throw Error(source + ": cell " + name + " has no type");
        if (!cell.contains("port_directions")) throw Error(source + ": cell " + name + " has no port_directions");
        for (const auto& [pin, bits] : cell["connections"].items()) {
            if (is_supply(pin)) continue;
            if (!cell["port_directions"].contains(pin)) throw Error(source + ": cell " + name + " pin " + pin + " has no direction");
            const std::string direction = cell["port_directions"][pin];
            if (bits.size() > 1) throw Error(source + ": cell " + name + " pin " + pin + " is wider than one bit");
            if (bits.empty()) continue;
            const int n = net(bits[0], "cell " + name + " pin " + pin);
            if (direction == "input") {
                c.inputs[pin] = n;
            } else if (direction == "output") {
                if (n < 0) throw Error(source + ": cell " + name + " output " + pin + " drives a constant");
                c.outputs[pin] = n;
                driven.push_back(n);
            } else {
                throw Error(source + ": cell " + name + " pin " + pin + " is " + direction);
            }
        }
        block.cells.push_back(c);
    }

    // every net driven once
    std::vector<int> drivers(block.nets.size(), 0);
    for (int n : driven) ++drivers[n];
    for (std::size_t n = 0; n < drivers.size(); ++n)
        if (drivers[n] > 1) throw Error(source + ": net " + block.nets[n] + " has " + std::to_string(drivers[n]) + " drivers");
    for (const BlockCell& c : block.cells)
        for (const auto& [pin, n] : c.inputs)
            if (n >= 0 && drivers[n] == 0) throw Error(source + ": cell " + c.name + " input " + pin + " on net " + block.nets[n] + " has no driver");
    for (const auto& [name, n] : outputs)
        if (n >= 0 && drivers[n] == 0) throw Error(source + ": output " + name + " has no driver");
    return block;
}

Block read_block(const std::string& path, const std::string& top, const std::string& sleep) {
    return parse_block(read_text(path, "netlist"), top, sleep, path);
}

CellModel parse_liberty_cell(const std::string& text, const std::string& cell, const std::string& source) {
    const std::regex head("cell\\s*\\(\\s*\"?" + cell + "\"?\\s*\\)\\s*\\{");
    std::smatch m;
    if (!std::regex_search(text, m, head)) throw Error(source + ": no cell " + cell);
    const std::size_t open = static_cast<std::size_t>(m.position(0) + m.length(0)) - 1;
    const std::string body = strip_comments(braced(text, open, source));

    CellModel model;
    model.name = cell;
    std::vector<std::pair<std::string, std::string>> outputs;
    for (const Group& g : groups_of(body, source)) {
        if (g.name != "pin") continue;
        const std::string direction = attribute(g.body, "direction");
        if (direction == "input") {
            model.inputs.push_back(g.argument);
        } else if (direction == "output") {
            const std::string function = attribute(g.body, "function");
            if (function.empty()) throw Error(source + ": " + cell + " output " + g.argument + " has no function");
            outputs.push_back({g.argument, function});
        } else {
            throw Error(source + ": " + cell + " pin " + g.argument + " has direction \"" + direction + "\"");
        }
    }
    if (outputs.empty()) throw Error(source + ": " + cell + " has no output");
    for (const auto& [pin, function] : outputs) model.functions[pin] = function;
    tabulate(model);
    return model;
}

void tabulate(CellModel& model) {
    model.truth.clear();
    const std::size_t count = model.inputs.size();
    if (count > 16) throw Error(fmt::format("{} has {} inputs", model.name, count));
    for (std::size_t index = 0; index < (std::size_t{1} << count); ++index) {
        std::map<std::string, int> levels;
        for (std::size_t i = 0; i < count; ++i) levels[model.inputs[i]] = index >> (count - 1 - i) & 1;
        std::vector<int> row;
        for (const auto& [pin, function] : model.functions) {
            try {
                row.push_back(evaluate_expression(function, levels) ? 1 : 0);
            } catch (const Error& e) {
                throw Error(fmt::format("{} output {}: {}", model.name, pin, e.what()));
            }
        }
        model.truth.push_back(row);
    }
}

void read_leakage_table(CellModel& model, const std::string& corner, const std::string& path) {
    const json doc = parse_json(read_text(path, "leakage table"), path);
    if (!doc.contains("leakage") || !doc["leakage"].contains("pins") || !doc["leakage"].contains("states"))
        throw Error(path + ": no leakage pins and states");
    if (doc.contains("cell") && doc["cell"] != model.name)
        throw Error(path + ": the table of " + doc["cell"].get<std::string>() + ", not " + model.name);
    std::vector<std::string> pins = doc["leakage"]["pins"].get<std::vector<std::string>>();
    std::vector<std::string> want = model.inputs;
    if (pins != want) {
        want.push_back("SLEEP");
        if (pins != want)
            throw Error(path + ": pins " + join(pins, " ") + "; " + model.name + " has the inputs " + join(model.inputs, " "));
    }
    std::map<std::string, double> table;
    for (const json& s : doc["leakage"]["states"]) {
        if (!s.contains("bits") || !s.contains("pw") || !s["bits"].is_string() || !s["pw"].is_number())
            throw Error(path + ": a state without bits or pw");
        const std::string bits = s["bits"];
        const double pw = s["pw"];
        if (bits.size() != pins.size() || bits.find_first_not_of("01") != std::string::npos)
            throw Error(path + ": state " + bits + " is not " + std::to_string(pins.size()) + " bits");
        const bool no_transistor = doc.contains("transistors") && doc["transistors"] == 0;
        if (!std::isfinite(pw) || pw < 0 || (pw == 0 && !no_transistor))
            throw Error(fmt::format("{}: state {} has {} pW", path, bits, pw));
        if (!table.emplace(bits, pw).second) throw Error(path + ": state " + bits + " given twice");
    }
    // states asleep off the cell's vector, where a gate inside it floats, may be left out
    std::size_t left_out = 0;
    if (doc["leakage"].contains("left_out")) {
        for (const json& s : doc["leakage"]["left_out"]) {
            if (!s.contains("bits") || !s["bits"].is_string()) throw Error(path + ": a state left out without bits");
            const std::string bits = s["bits"];
            if (bits.size() != pins.size() || pins.back() != "SLEEP" || bits.back() != '1' || bits == model.standby + "1")
                throw Error(path + ": state " + bits + " is left out, and only states asleep off the standby vector may be");
            if (table.count(bits)) throw Error(path + ": state " + bits + " is given and left out");
            ++left_out;
        }
    }
    if (table.size() + left_out != (std::size_t{1} << pins.size()))
        throw Error(fmt::format("{}: {} states of the {} that {} pins have", path, table.size() + left_out,
                                std::size_t{1} << pins.size(), pins.size()));
    model.leakage[corner] = table;
    model.table_pins[corner] = pins;
}

Ivc::Ivc(Block block, std::map<std::string, CellModel> models, std::vector<std::string> corners)
    : block_(std::move(block)), models_(std::move(models)), corners_(std::move(corners)) {
    if (corners_.size() != 2) throw Error("prstk-ivc takes two corners, the tie-breaking one first");
    for (const BlockCell& c : block_.cells) {
        const auto it = models_.find(c.type);
        if (it == models_.end()) throw Error("cell " + c.name + ": no model of " + c.type);
        const CellModel& m = it->second;
        for (const std::string& pin : m.inputs)
            if (!c.inputs.count(pin)) throw Error("cell " + c.name + " (" + c.type + "): input " + pin + " is not connected");
        for (const auto& [pin, net] : c.inputs)
            if (pin != "SLEEP" && std::find(m.inputs.begin(), m.inputs.end(), pin) == m.inputs.end())
                throw Error("cell " + c.name + " (" + c.type + "): " + pin + " is no input of its model");
        for (const auto& [pin, net] : c.outputs)
            if (!m.functions.count(pin)) throw Error("cell " + c.name + " (" + c.type + "): output " + pin + " has no function");
        for (const std::string& corner : corners_) {
            if (!m.leakage.count(corner)) throw Error("cell " + c.name + " (" + c.type + "): no leakage table at " + corner);
            const bool table_sleep = m.table_pins.at(corner).size() > m.inputs.size();
            if (table_sleep != (c.inputs.count("SLEEP") > 0))
                throw Error(fmt::format("cell {} ({}): the table at {} {} SLEEP and the cell {}", c.name, c.type, corner,
                                        table_sleep ? "has" : "lacks", table_sleep ? "lacks it" : "has it"));
        }
        model_of_.push_back(&m);
    }

    // order the cells from the inputs on; a loop leaves some out
    std::vector<bool> known(block_.nets.size(), false);
    for (int n : block_.input_nets) known[n] = true;
    known[block_.sleep_net] = true;
    std::vector<bool> done(block_.cells.size(), false);
    bool moved = true;
    while (moved) {
        moved = false;
        for (std::size_t i = 0; i < block_.cells.size(); ++i) {
            if (done[i]) continue;
            bool ready = true;
            for (const auto& [pin, n] : block_.cells[i].inputs)
                if (n >= 0 && !known[n]) ready = false;
            if (!ready) continue;
            done[i] = moved = true;
            order_.push_back(i);
            for (const auto& [pin, n] : block_.cells[i].outputs) known[n] = true;
        }
    }
    if (order_.size() != block_.cells.size()) {
        std::vector<std::string> left;
        for (std::size_t i = 0; i < block_.cells.size(); ++i)
            if (!done[i]) left.push_back(block_.cells[i].name);
        throw Error(block_.source + ": a loop through the cells " + join(left, ", "));
    }
}

std::vector<int> Ivc::levels(const std::string& bits) const {
    if (bits.size() != block_.inputs.size() || bits.find_first_not_of("01") != std::string::npos)
        throw Error(fmt::format("vector \"{}\": the block has {} inputs ({})", bits, block_.inputs.size(), join(block_.inputs, " ")));
    std::vector<int> level(block_.nets.size(), 0);
    for (std::size_t i = 0; i < bits.size(); ++i) level[block_.input_nets[i]] = bits[i] == '1';
    level[block_.sleep_net] = 1;
    auto at = [&](int n) { return n == kNetLow ? 0 : n == kNetHigh ? 1 : level[n]; };
    for (std::size_t i : order_) {
        const BlockCell& c = block_.cells[i];
        const CellModel& m = *model_of_[i];
        std::size_t index = 0;
        for (const std::string& pin : m.inputs) index = index * 2 + at(c.inputs.at(pin));
        std::size_t k = 0;
        for (const auto& [pin, function] : m.functions) {
            const auto out = c.outputs.find(pin);
            if (out != c.outputs.end()) level[out->second] = m.truth[index][k];
            ++k;
        }
    }
    return level;
}

VectorResult Ivc::judge(const std::string& bits) const {
    const std::vector<int> level = levels(bits);
    auto at = [&](int n) { return n == kNetLow ? 0 : n == kNetHigh ? 1 : level[n]; };
    VectorResult r;
    r.bits = bits;
    r.total_pw.assign(corners_.size(), 0);
    r.prstk_pw.assign(corners_.size(), 0);
    r.kit_pw.assign(corners_.size(), 0);
    for (std::size_t i = 0; i < block_.cells.size(); ++i) {
        const BlockCell& c = block_.cells[i];
        const CellModel& m = *model_of_[i];
        CellState s;
        s.cell = c.name;
        s.type = c.type;
        s.prstk = m.prstk;
        std::string inputs;
        for (const std::string& pin : m.inputs) inputs += at(c.inputs.at(pin)) ? '1' : '0';
        s.bits = inputs;
        const auto sleep = c.inputs.find("SLEEP");
        if (sleep != c.inputs.end()) {
            if (at(sleep->second) != 1)
                throw Error("cell " + c.name + ": its SLEEP pin on net " +
                            (sleep->second >= 0 ? block_.nets[sleep->second] : std::string("low")) +
                            " is low with the block's sleep pin high");
            s.bits += '1';
            s.sleep_device = m.prstk;
        }
        if (s.sleep_device) s.holds = inputs == m.standby;
        if (!s.holds) r.valid = false;
        for (std::size_t k = 0; k < corners_.size(); ++k) {
            // a state left out of the table lies off the cell's vector, so the block's vector is
            // not valid and its totals are not used
            const std::map<std::string, double>& table = m.leakage.at(corners_[k]);
            const auto it = table.find(s.bits);
            if (it == table.end() && s.holds)
                throw Error("cell " + c.name + " (" + c.type + "): no leakage figure at " + s.bits + " at " + corners_[k]);
            const double pw = it == table.end() ? std::numeric_limits<double>::quiet_NaN() : it->second;
            s.pw.push_back(pw);
            r.total_pw[k] += pw;
            (m.prstk ? r.prstk_pw : r.kit_pw)[k] += pw;
        }
        r.cells.push_back(s);
    }
    return r;
}

VectorResult Ivc::least() const {
    const std::size_t count = block_.inputs.size();
    if (count > kIvcMaxInputs)
        throw Error(fmt::format("{} primary inputs; prstk-ivc searches at most {} exhaustively", count, kIvcMaxInputs));
    std::vector<RankRow> rows;
    std::size_t most_held = 0;
    std::string most_bits;
    for (std::uint64_t index = 0; index < (std::uint64_t{1} << count); ++index) {
        const std::string bits = bits_of_index(index, count);
        const VectorResult r = judge(bits);
        if (r.valid) {
            rows.push_back({bits, r.total_pw[0], r.total_pw[1]});
            continue;
        }
        std::size_t held = 0;
        for (const CellState& s : r.cells) held += s.sleep_device && s.holds;
        if (most_bits.empty() || held > most_held) {
            most_held = held;
            most_bits = bits;
        }
    }
    if (rows.empty()) {
        // name each cell off its vector at the vector that holds the most, and its inputs there
        const VectorResult r = judge(most_bits);
        std::vector<std::string> held, off, pins;
        for (std::size_t i = 0; i < r.cells.size(); ++i) {
            const CellState& s = r.cells[i];
            if (!s.sleep_device) continue;
            if (s.holds) {
                held.push_back(s.cell);
                continue;
            }
            off.push_back(s.cell);
            const CellModel& m = *model_of_[i];
            for (std::size_t k = 0; k < m.inputs.size(); ++k) {
                if (s.bits[k] == m.standby[k]) continue;
                const int n = block_.cells[i].inputs.at(m.inputs[k]);
                pins.push_back(fmt::format("{}.{} on {} to {}", s.cell, m.inputs[k],
                                           n >= 0 ? block_.nets[n] : std::string(n == kNetLow ? "a tie low" : "a tie high"),
                                           m.standby[k]));
            }
        }
        throw Error(fmt::format("no valid standby vector: the cells in conflict are {}, off their vectors at {} = {}, "
                                "which holds the most cells with a sleep device at theirs ({}); a forcing gate would "
                                "have to set {}",
                                join(off, ", "), join(block_.inputs, " "), most_bits, held.empty() ? "none" : join(held, ", "),
                                join(pins, ", ")));
    }
    const RuleChoice choice = choose_vector(rows);
    return judge(rows[choice.index].bits);
}

std::map<std::string, CellModel> load_models(const Block& block, const IvcOptions& options) {
    std::set<std::string> types;
    for (const BlockCell& c : block.cells) types.insert(c.type);
    std::map<std::string, CellModel> models;
    std::string liberty_text;
    for (const std::string& type : types) {
        CellModel m;
        const fs::path recipe_path = fs::path(options.recipes) / type / "recipe.toml";
        if (fs::exists(recipe_path)) {
            const Recipe recipe = read_recipe(recipe_path.string());
            if (recipe.cell != type) throw Error(recipe_path.string() + " is the recipe of " + recipe.cell + ", not " + type);
            m.name = type;
            m.prstk = true;
            m.inputs = recipe.inputs;
            for (const std::string& output : recipe.outputs) {
                const auto f = recipe.function.find(output);
                if (f == recipe.function.end()) throw Error(recipe_path.string() + ": output " + output + " has no function");
                m.functions[output] = f->second;
            }
            for (const std::string& input : recipe.inputs) m.standby += recipe.vector.at(input) ? '1' : '0';
            tabulate(m);
        } else {
            if (options.liberty.empty()) throw Error(type + " has no recipe under " + options.recipes + " and no --liberty is given");
            if (liberty_text.empty()) liberty_text = read_text(options.liberty, "Liberty file");
            m = parse_liberty_cell(liberty_text, type, options.liberty);
        }
        for (const std::string& corner : options.corners) {
            std::string found;
            for (const std::string& folder : options.tables) {
                const fs::path path = fs::path(folder) / corner / (type + ".json");
                if (fs::exists(path)) {
                    found = path.string();
                    break;
                }
            }
            if (found.empty())
                throw Error(fmt::format("no leakage table of {} at {} in {}", type, corner, join(options.tables, ", ")));
            read_leakage_table(m, corner, found);
        }
        models[type] = m;
    }
    return models;
}

void run_vector(const IvcOptions& o, std::ostream& out) {
    if (o.netlist.empty()) throw Error("no --netlist");
    if (o.tables.empty()) throw Error("no --tables");
    Block block = read_block(o.netlist, o.top, o.sleep);
    out << fmt::format("prstk-ivc: {} from {}: {} cells, {} primary inputs and {}\n", o.top, o.netlist, block.cells.size(),
                       block.inputs.size(), o.sleep);
    std::map<std::string, CellModel> models = load_models(block, o);
    const Ivc ivc(std::move(block), std::move(models), o.corners);
    const Block& b = ivc.block();

    VectorResult r;
    if (o.at.empty()) {
        out << fmt::format("prstk-ivc: searching {} vectors\n", std::uint64_t{1} << std::min(b.inputs.size(), kIvcMaxInputs + 1));
        r = ivc.least();
    } else {
        r = ivc.judge(o.at);
        if (!r.valid) {
            std::vector<std::string> off;
            for (const CellState& s : r.cells)
                if (!s.holds) off.push_back(s.cell + " at " + s.bits.substr(0, s.bits.size() - 1));
            throw Error("vector " + o.at + " is not valid: off their standby vectors asleep: " + join(off, ", "));
        }
    }

    // print the cells and the sums
    out << fmt::format("prstk-ivc: vector {} = {}\n", join(b.inputs, " "), r.bits);
    out << fmt::format("{:<24} {:<28} {:<8} {:>14} {:>14}\n", "cell", "type", "state", o.corners[0] + " pW", o.corners[1] + " pW");
    for (const CellState& s : r.cells)
        out << fmt::format("{:<24} {:<28} {:<8} {:>14.6g} {:>14.6g}\n", s.cell, s.type, s.bits, s.pw[0], s.pw[1]);
    for (std::size_t k = 0; k < o.corners.size(); ++k)
        out << fmt::format("prstk-ivc: {}: total {:.6g} pW, prstk cells {:.6g} pW, kit cells {:.6g} pW\n", o.corners[k],
                           r.total_pw[k], r.prstk_pw[k], r.kit_pw[k]);

    if (!o.report.empty()) {
        json report;
        report["made_by"] = "prstk-ivc vector";
        report["netlist"] = o.netlist;
        report["top"] = o.top;
        report["sleep"] = o.sleep;
        report["search"] = o.at.empty() ? "least" : "given";
        report["inputs"] = b.inputs;
        report["vector"] = r.bits;
        json levels = json::object();
        for (std::size_t i = 0; i < b.inputs.size(); ++i) levels[b.inputs[i]] = r.bits[i] == '1' ? 1 : 0;
        report["levels"] = levels;
        json totals = json::object();
        for (std::size_t k = 0; k < o.corners.size(); ++k)
            totals[o.corners[k]] = {{"total_pw", r.total_pw[k]}, {"prstk_pw", r.prstk_pw[k]}, {"kit_pw", r.kit_pw[k]}};
        report["corners"] = totals;
        json cells = json::array();
        for (const CellState& s : r.cells) {
            json c = {{"cell", s.cell}, {"type", s.type}, {"bits", s.bits}, {"prstk", s.prstk}, {"sleep_device", s.sleep_device}};
            for (std::size_t k = 0; k < o.corners.size(); ++k) c[o.corners[k] + "_pw"] = s.pw[k];
            cells.push_back(c);
        }
        report["cells"] = cells;
        fs::create_directories(fs::absolute(o.report).parent_path());
        std::ofstream file(o.report);
        file << report.dump(1) << "\n";
        if (!file) throw Error("cannot write " + o.report);
        out << "prstk-ivc: wrote " << o.report << "\n";
    }
}

void run_leakage(const LeakageOptions& o, std::ostream& out) {
    if (o.cell.empty() || o.netlist.empty() || o.liberty.empty()) throw Error("leakage needs --cell, --netlist and --liberty");
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    if (o.corners.empty()) throw Error("no --corner");
    const CellModel model = parse_liberty_cell(read_text(o.liberty, "Liberty file"), o.cell, o.liberty);
    const std::vector<std::string> ports = subckt_ports(o.netlist, o.cell);
    for (const std::string& port : ports) {
        const bool known = is_supply(port) || model.functions.count(port) ||
                           std::find(model.inputs.begin(), model.inputs.end(), port) != model.inputs.end();
        if (!known) throw Error(o.netlist + ": " + o.cell + " port " + port + " is no pin of its Liberty cell");
    }
    for (const std::string& pin : model.inputs)
        if (std::find(ports.begin(), ports.end(), pin) == ports.end()) throw Error(o.netlist + ": " + o.cell + " lacks the input " + pin);

    const int transistors = count_transistors(o.netlist);
    const std::vector<Corner> known = load_corners(o.limits);
    std::vector<Corner> corners;
    std::vector<Deck> decks;
    std::vector<std::vector<std::string>> expected;
    const std::size_t count = model.inputs.size();
    for (const std::string& name : o.corners) {
        const auto it = std::find_if(known.begin(), known.end(), [&](const Corner& c) { return c.name == name; });
        if (it == known.end()) throw Error("corner " + name + " is not in " + o.limits);
        corners.push_back(*it);
        Deck deck;
        deck.name = name + "_" + o.cell;
        deck.temp = it->temp;
        std::ostringstream text, control;
        text << deck_head("prstk-ivc leakage " + o.cell + ", every input state", *it);
        text << ".include " << fs::absolute(o.netlist).string() << "\n";
        control << "\n.control\nop\n";
        for (std::size_t index = 0; index < (std::size_t{1} << count); ++index) {
            const std::string bits = bits_of_index(index, count);
            const std::string id = "s" + bits;
            std::string nets;
            for (const std::string& port : ports) {
                const std::string net = lower(id + "_" + port);
                nets += " " + net;
                if (model.functions.count(port)) continue;
                double volts = 0;
                if (port == "VPWR" || port == "VPB") {
                    volts = it->vdd;
                } else if (!is_supply(port)) {
                    const std::size_t k = std::find(model.inputs.begin(), model.inputs.end(), port) - model.inputs.begin();
                    volts = bits[k] == '1' ? it->vdd : 0;
                }
                text << fmt::format("v{} {} 0 {}\n", net, net, volts);
            }
            text << "x" << id << nets << " " << o.cell << "\n";
            for (const char* supply : {"VPWR", "VPB"}) {
                const std::string name = lower(id + "_i" + supply);
                control << "let " << name << " = i(v" << lower(id + "_" + supply) << ")\nprint " << name << "\n";
                deck.expected.push_back(name);
            }
            for (const auto& [pin, function] : model.functions) {
                const std::string name = lower(id + "_v" + pin);
                control << "let " << name << " = v(" << lower(id + "_" + pin) << ")\nprint " << name << "\n";
                deck.expected.push_back(name);
            }
        }
        control << ".endc\n.end\n";
        deck.text = text.str() + control.str();
        decks.push_back(deck);
    }

    RunOptions run;
    run.root = o.runs;
    run.jobs = o.jobs;
    const std::vector<Run> runs = run_decks(decks, run, out);
    for (std::size_t c = 0; c < corners.size(); ++c) {
        const Corner& corner = corners[c];
        const Run& r = runs[c];
        auto print = [&](const std::string& name) {
            const auto it = r.prints.find(lower(name));
            if (it == r.prints.end()) throw Error("deck " + r.deck + ": no print " + lower(name));
            return it->second;
        };
        json states = json::array();
        for (std::size_t index = 0; index < (std::size_t{1} << count); ++index) {
            const std::string bits = bits_of_index(index, count);
            const std::string id = "s" + bits;
            // a cell of resistors alone (sky130_fd_sc_hd__conb_1) draws nothing
            const double i_vpwr = print(id + "_iVPWR"), i_vpb = print(id + "_iVPB");
            const double pw = transistors == 0 && i_vpwr == 0 && i_vpb == 0
                                  ? 0
                                  : leakage_pw("deck " + r.deck + ": " + bits, corner.vdd, i_vpwr, i_vpb);
            std::size_t k = 0;
            for (const auto& [pin, function] : model.functions) {
                const double v = print(id + "_v" + pin);
                const int want = model.truth[index][k++];
                if (std::fabs(v - want * corner.vdd) > 0.1 * corner.vdd)
                    throw Error(fmt::format("deck {}: {} at {} rests at {:.4f} V, its function gives {}", r.deck, pin, bits, v, want));
            }
            std::string when;
            for (std::size_t i = 0; i < count; ++i) when += (i ? "&" : "") + std::string(bits[i] == '1' ? "" : "!") + model.inputs[i];
            states.push_back({{"when", when}, {"bits", bits}, {"pw", std::stod(fmt::format("{:.6g}", pw))}});
        }
        json doc;
        doc["made_by"] = "prstk-ivc leakage --cell " + o.cell;
        doc["cell"] = o.cell;
        doc["corner"] = corner.name;
        doc["netlist"] = o.netlist;
        doc["transistors"] = transistors;
        doc["leakage"] = {{"pins", model.inputs}, {"states", states}};
        const fs::path path = fs::path(o.out) / corner.name / (o.cell + ".json");
        fs::create_directories(path.parent_path());
        std::ofstream file(path);
        file << doc.dump(1) << "\n";
        if (!file) throw Error("cannot write " + path.string());
        out << "prstk-ivc: wrote " << path.string() << "\n";
    }
}

}  // namespace prstk
