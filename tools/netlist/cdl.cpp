// prstk: the CDL reader and writer declared in cdl.hpp.
//
// The text is cut into logical lines first: blank lines and "*" comment lines are dropped,
// and a "+" line is joined to the statement before it (comment lines between them do not
// break the join). A logical line keeps the number of its first physical line.
// Outside the asked-for cell only the .SUBCKT / .ENDS structure is checked; inside it,
// every line is a device line or .ENDS, or it is an Error.
#include "netlist/cdl.hpp"

#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <ostream>
#include <set>
#include <sstream>
#include <system_error>

namespace prstk {
namespace {

// W and L are compared to their limits with this slack, in um (a thousandth of the 0.005 um grid).
constexpr double kEps_um = 5e-6;
constexpr const char* kModelPrefix = "sky130_fd_pr__";

struct Line {
    int no = 0;        // number of the first physical line
    std::string text;  // joined text, continuation "+" removed
};

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

std::string trim(const std::string& s) {
    const char* ws = " \t\r\f\v";
    const auto b = s.find_first_not_of(ws);
    if (b == std::string::npos) return {};
    const auto e = s.find_last_not_of(ws);
    return s.substr(b, e - b + 1);
}

std::vector<std::string> split_ws(const std::string& s) {
    std::vector<std::string> out;
    std::istringstream in(s);
    std::string t;
    while (in >> t) out.push_back(t);
    return out;
}

bool has_space(const std::string& s) {
    return std::any_of(s.begin(), s.end(), [](unsigned char c) { return std::isspace(c) != 0; });
}

std::string where(const std::string& source, int line) {
    return source + ":" + std::to_string(line) + ": ";
}

std::vector<Line> logical_lines(const std::string& text, const std::string& source) {
    std::vector<Line> lines;
    std::istringstream in(text);
    std::string raw;
    int no = 0;
    while (std::getline(in, raw)) {
        ++no;
        const std::string t = trim(raw);
        if (t.empty() || t[0] == '*') continue;
        if (t[0] == '+') {
            if (lines.empty())
                throw Error(where(source, no) + "continuation line \"+\" with no statement before it");
            lines.back().text += " " + t.substr(1);
            continue;
        }
        lines.push_back({no, t});
    }
    return lines;
}

// A plain decimal number: [+-] digits [. digits] [e[+-]digits]; no inf, nan or hex.
std::optional<double> parse_number(std::string s) {
    if (s.empty()) return std::nullopt;
    std::size_t i = 0;
    if (s[i] == '+' || s[i] == '-') ++i;
    std::size_t digits = 0;
    while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++digits;
    if (i < s.size() && s[i] == '.') {
        ++i;
        while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++digits;
    }
    if (digits == 0) return std::nullopt;
    if (i < s.size() && (s[i] == 'e' || s[i] == 'E')) {
        ++i;
        if (i < s.size() && (s[i] == '+' || s[i] == '-')) ++i;
        std::size_t exp_digits = 0;
        while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++exp_digits;
        if (exp_digits == 0) return std::nullopt;
    }
    if (i != s.size()) return std::nullopt;
    if (s[0] == '+') s.erase(0, 1);  // from_chars takes no leading '+'
    double v = 0;
    const auto r = std::from_chars(s.data(), s.data() + s.size(), v);
    if (r.ec != std::errc() || r.ptr != s.data() + s.size() || !std::isfinite(v)) return std::nullopt;
    return v;
}

// A length in um; one trailing "u" (or "U") is accepted and means um.
std::optional<double> parse_um(std::string s) {
    if (!s.empty() && (s.back() == 'u' || s.back() == 'U')) s.pop_back();
    return parse_number(s);
}

// The kit's model name of a device line, with the prefix sky130_fd_pr__ dropped;
// std::nullopt when it is not one of the two models prstk builds with.
std::optional<std::string> canonical_model(const std::string& token) {
    std::string m = lower(token);
    const std::string prefix = kModelPrefix;
    if (m.compare(0, prefix.size(), prefix) == 0) m.erase(0, prefix.size());
    if (m == "nfet_01v8" || m == "pfet_01v8_hvt") return m;
    return std::nullopt;
}

// Empty when W and L are within prstk's rules; otherwise the reason, naming the device.
std::string w_l_fault(const std::string& device, double w_um, double l_um) {
    if (w_um < kMinW_um - kEps_um)
        return fmt::format("device {}: W = {} um is under {} um, the least W the kit's models "
                           "simulate at L = {} um",
                           device, w_um, kMinW_um, kL_um);
    if (std::fabs(l_um - kL_um) > kEps_um)
        return fmt::format("device {}: L = {} um; every prstk device has L = {} um", device, l_um,
                           kL_um);
    return {};
}

Device parse_device(const Line& line, const std::vector<std::string>& tok, const std::string& source,
                    const std::string& cell) {
    const std::string at = where(source, line.no);
    const std::string& full = tok[0];  // e.g. "MMNA0": the device "MNA0"
    if (full.size() < 2) throw Error(at + "device line \"" + line.text + "\" has no device name after M");

    std::vector<std::string> positional;
    std::map<std::string, std::string> params;
    for (std::size_t i = 1; i < tok.size(); ++i) {
        const std::string& t = tok[i];
        const auto eq = t.find('=');
        if (eq == std::string::npos) {
            if (!params.empty())
                throw Error(at + "device " + full + ": \"" + t + "\" after its key=value parameters");
            positional.push_back(t);
            continue;
        }
        const std::string key = lower(t.substr(0, eq));
        const std::string value = t.substr(eq + 1);
        if (key.empty() || value.empty() || value.find('=') != std::string::npos)
            throw Error(at + "device " + full + ": garbled parameter \"" + t + "\"");
        if (!params.emplace(key, value).second)
            throw Error(at + "device " + full + ": parameter " + key + " given twice");
    }
    if (positional.size() != 5)
        throw Error(at + "device " + full + ": " + std::to_string(positional.size()) +
                    " fields before the parameters; a MOS device has four ports (drain gate source "
                    "body) and a model, in \"" + line.text + "\"");

    Device d;
    d.name = full.substr(1);
    d.d = positional[0];
    d.g = positional[1];
    d.s = positional[2];
    d.b = positional[3];
    const auto model = canonical_model(positional[4]);
    if (!model)
        throw Error(at + "device " + full + ": unknown model \"" + positional[4] +
                    "\" (prstk builds with nfet_01v8 and pfet_01v8_hvt only)");
    d.model = *model;

    for (const char* key : {"w", "l"}) {
        const auto it = params.find(key);
        if (it == params.end()) throw Error(at + "device " + full + ": no " + key + "=");
        const auto v = parse_um(it->second);
        if (!v)
            throw Error(at + "device " + full + ": " + key + "=" + it->second +
                        " is not a length in um");
        (std::string(key) == "w" ? d.w_um : d.l_um) = *v;
    }
    for (const char* key : {"m", "mult"}) {
        const auto it = params.find(key);
        if (it == params.end()) continue;
        const auto v = parse_number(it->second);
        if (!v) throw Error(at + "device " + full + ": " + key + "=" + it->second + " is not a number");
        if (*v != 1.0)
            throw Error(at + "device " + full + ": " + key + "=" + it->second +
                        "; prstk takes only " + key + "=1 (one device a line)");
    }
    const std::string fault = w_l_fault(full, d.w_um, d.l_um);
    if (!fault.empty()) throw Error(at + fault + " (cell " + cell + ")");
    return d;
}

// "0.65", "1", "0.42": up to 3 decimals, no trailing zeros. A value off the 0.001 um grid
// is an Error, so that writing never changes a device silently.
std::string format_um(double v, const std::string& what) {
    const double k = std::round(v * 1000.0);
    if (!std::isfinite(v) || std::fabs(v * 1000.0 - k) > 1e-6)
        throw Error("write_cdl: " + what + " = " + fmt::format("{}", v) +
                    " um is not on the 0.001 um grid that the CDL is written on");
    std::string s = fmt::format("{:.3f}", k / 1000.0);
    while (!s.empty() && s.back() == '0') s.pop_back();
    if (!s.empty() && s.back() == '.') s.pop_back();
    if (s == "-0") s = "0";
    return s;
}

void check_name(const std::string& name, const std::string& what) {
    if (name.empty() || has_space(name) || name.find('=') != std::string::npos)
        throw Error("write_cdl: " + what + " \"" + name + "\" is empty or holds a space or '='");
}

}  // namespace

Subckt parse_cdl(const std::string& text, const std::string& cell, const std::string& source) {
    const std::vector<Line> lines = logical_lines(text, source);

    std::optional<Subckt> found;
    int found_line = 0;
    bool inside = false;
    bool target = false;
    std::string open_name;
    int open_line = 0;
    std::set<std::string> device_names;

    for (const Line& line : lines) {
        const std::vector<std::string> tok = split_ws(line.text);
        const std::string kw = lower(tok[0]);
        const std::string at = where(source, line.no);

        if (kw == ".subckt") {
            if (inside)
                throw Error(at + ".SUBCKT inside subckt " + open_name + " (opened at line " +
                            std::to_string(open_line) + ", no .ENDS before this line)");
            if (tok.size() < 2) throw Error(at + ".SUBCKT with no name");
            inside = true;
            open_name = tok[1];
            open_line = line.no;
            target = (open_name == cell);
            if (!target) continue;
            if (found)
                throw Error(at + "subckt " + cell + " defined again (first at line " +
                            std::to_string(found_line) + ")");
            Subckt c;
            c.name = cell;
            std::set<std::string> seen;
            for (std::size_t i = 2; i < tok.size(); ++i) {
                if (tok[i].find('=') != std::string::npos)
                    throw Error(at + "subckt " + cell + ": parameter \"" + tok[i] +
                                "\" on the .SUBCKT line (only ports are read)");
                if (!seen.insert(tok[i]).second)
                    throw Error(at + "subckt " + cell + ": port " + tok[i] + " listed twice");
                c.ports.push_back(tok[i]);
            }
            if (c.ports.empty()) throw Error(at + "subckt " + cell + " has no ports");
            found = std::move(c);
            found_line = line.no;
            device_names.clear();
            continue;
        }

        if (kw == ".ends") {
            if (!inside) throw Error(at + ".ENDS with no .SUBCKT open");
            if (tok.size() > 2 || (tok.size() == 2 && tok[1] != open_name))
                throw Error(at + "\"" + line.text + "\" does not close subckt " + open_name +
                            " (opened at line " + std::to_string(open_line) + ")");
            inside = false;
            target = false;
            continue;
        }

        if (!inside || !target) continue;  // other cells' bodies and top-level lines are not read

        if (kw[0] != 'm')
            throw Error(at + "subckt " + cell + ": unknown line kind \"" + line.text +
                        "\" (only M device lines and .ENDS are read)");
        Device d = parse_device(line, tok, source, cell);
        if (!device_names.insert(lower(d.name)).second)
            throw Error(at + "subckt " + cell + ": device M" + d.name + " defined twice");
        found->devices.push_back(std::move(d));
    }

    if (inside)
        throw Error(where(source, open_line) + "subckt " + open_name + " has no .ENDS");
    if (!found) throw Error(source + ": no subckt named " + cell);
    return *found;
}

Subckt read_cdl(const std::string& path, const std::string& cell) {
    std::error_code ec;
    if (!std::filesystem::is_regular_file(path, ec))
        throw Error(path + ": no such file (or not a regular file)");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open for reading");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw Error(path + ": read error");
    return parse_cdl(text.str(), cell, path);
}

void write_cdl(std::ostream& out, const Subckt& c, const std::vector<std::string>& header) {
    // Everything is checked before the first character is written.
    for (const std::string& h : header)
        if (h.empty() || h[0] != '*' || h.find('\n') != std::string::npos ||
            h.find('\r') != std::string::npos)
            throw Error("write_cdl: header line \"" + h + "\" is not one comment line starting with *");
    check_name(c.name, "cell name");
    if (c.ports.empty()) throw Error("write_cdl: subckt " + c.name + " has no ports");
    for (const std::string& p : c.ports) check_name(p, "port of " + c.name);

    std::ostringstream body;
    body << ".SUBCKT " << c.name;
    for (const std::string& p : c.ports) body << ' ' << p;
    body << '\n';
    std::set<std::string> names;
    for (const Device& d : c.devices) {
        const std::string full = "M" + d.name;
        check_name(d.name, "device name in " + c.name);
        if (!names.insert(lower(d.name)).second)
            throw Error("write_cdl: subckt " + c.name + ": device " + full + " given twice");
        for (const std::string* n : {&d.d, &d.g, &d.s, &d.b}) check_name(*n, "node of device " + full);
        const auto model = canonical_model(d.model);
        if (!model || *model != d.model)
            throw Error("write_cdl: device " + full + ": model \"" + d.model +
                        "\" is not nfet_01v8 or pfet_01v8_hvt");
        const std::string fault = w_l_fault(full, d.w_um, d.l_um);
        if (!fault.empty()) throw Error("write_cdl: " + fault);
        body << full << ' ' << d.d << ' ' << d.g << ' ' << d.s << ' ' << d.b << ' ' << d.model
             << " w=" << format_um(d.w_um, "W of " + full) << " l=" << format_um(d.l_um, "L of " + full)
             << '\n';
    }
    body << ".ENDS\n";

    for (const std::string& h : header) out << h << '\n';
    out << body.str();
    if (!out) throw Error("write_cdl: write error for subckt " + c.name);
}

}  // namespace prstk
