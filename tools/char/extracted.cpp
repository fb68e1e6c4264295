// prstk-char: the netlist that `signoff extract` writes for one cell
#include "char/extracted.hpp"

#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <system_error>

namespace prstk {
namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

std::vector<std::string> words(const std::string& s) {
    std::vector<std::string> out;
    std::istringstream in(s);
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

// Magic writes plain decimals (0.1113, 4.914e-17); nothing else is taken.
bool plain_number(const std::string& s, double& v) {
    if (s.empty()) return false;
    const char* b = s.data();
    const char* e = s.data() + s.size();
    if (*b == '+') ++b;
    const auto r = std::from_chars(b, e, v);
    return r.ec == std::errc() && r.ptr == e && std::isfinite(v);
}

struct Line {
    int number = 0;
    std::string text;
};

}  // namespace

bool ExtractedDevice::pmos() const { return model.find("pfet") != std::string::npos; }

ExtractedCell read_extracted(const std::string& path, const std::string& cell) {
    std::error_code ec;
    if (!std::filesystem::is_regular_file(path, ec)) throw Error(path + ": no such netlist file");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": cannot open for reading");

    // join "+" continuations, drop comments and blank lines
    std::vector<Line> lines;
    std::string raw;
    for (int n = 1; std::getline(in, raw); ++n) {
        const auto first = raw.find_first_not_of(" \t\r");
        if (first == std::string::npos || raw[first] == '*') continue;
        if (raw[first] == '+') {
            if (lines.empty()) throw Error(fmt::format("{}:{}: \"+\" with no line before it", path, n));
            lines.back().text += " " + raw.substr(first + 1);
            continue;
        }
        lines.push_back({n, raw});
    }

    ExtractedCell c;
    c.name = cell;
    c.path = path;
    bool inside = false, target = false, found = false;
    std::set<std::string> names, nets;
    auto net = [&](const std::string& n) {
        if (nets.insert(n).second) c.nets.push_back(n);
    };
    for (const Line& line : lines) {
        const std::vector<std::string> w = words(line.text);
        const std::string at = fmt::format("{}:{}: ", path, line.number);
        const std::string kind = lower(w[0]);
        if (kind == ".subckt") {
            if (inside) throw Error(at + ".subckt inside another subckt");
            if (w.size() < 2) throw Error(at + ".subckt with no name");
            inside = true;
            target = w[1] == cell;
            if (!target) continue;
            if (found) throw Error(at + "subckt " + cell + " given twice");
            found = true;
            for (std::size_t i = 2; i < w.size(); ++i) {
                if (w[i].find('=') != std::string::npos) throw Error(at + "parameter " + w[i] + " on the .subckt line");
                if (!nets.insert(w[i]).second) throw Error(at + "port " + w[i] + " listed twice");
                c.ports.push_back(w[i]);
                c.nets.push_back(w[i]);
            }
            continue;
        }
        if (kind == ".ends") {
            if (!inside) throw Error(at + ".ends with no .subckt");
            inside = false;
            target = false;
            continue;
        }
        if (!inside) throw Error(at + "\"" + line.text + "\" outside any subckt");
        if (!target) continue;
        if (kind[0] == 'c') {
            double farad = 0;
            if (w.size() != 4 || !plain_number(w[3], farad))
                throw Error(at + "garbled capacitor line \"" + line.text + "\"");
            net(w[1]);
            net(w[2]);
            continue;
        }
        if (kind[0] != 'x') throw Error(at + "unknown line \"" + line.text + "\" (X devices and C capacitors only)");
        if (w.size() < 6) throw Error(at + "device line \"" + line.text + "\" has fewer than four nets and a model");
        ExtractedDevice d;
        d.name = w[0];
        d.d = w[1];
        d.g = w[2];
        d.s = w[3];
        d.b = w[4];
        d.model = lower(w[5]);
        if (d.model != "sky130_fd_pr__nfet_01v8" && d.model != "sky130_fd_pr__pfet_01v8_hvt")
            throw Error(at + "device " + d.name + ": model " + w[5] +
                        " (prstk-char reads sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt)");
        for (std::size_t i = 6; i < w.size(); ++i) {
            const auto eq = w[i].find('=');
            double v = 0;
            if (eq == std::string::npos || !plain_number(w[i].substr(eq + 1), v))
                throw Error(at + "device " + d.name + ": garbled parameter \"" + w[i] + "\"");
            if (!d.params.emplace(lower(w[i].substr(0, eq)), v).second)
                throw Error(at + "device " + d.name + ": parameter " + w[i].substr(0, eq) + " given twice");
        }
        for (const char* key : {"w", "l"})
            if (!d.params.count(key)) throw Error(at + "device " + d.name + " has no " + key + "=");
        if (!names.insert(lower(d.name)).second) throw Error(at + "device " + d.name + " given twice");
        for (const std::string* n : {&d.d, &d.g, &d.s, &d.b}) net(*n);
        c.devices.push_back(std::move(d));
    }
    if (inside) throw Error(path + ": a subckt has no .ends");
    if (!found) throw Error(path + ": no subckt " + cell);
    if (c.devices.empty()) throw Error(path + ": subckt " + cell + " has no devices");
    return c;
}

void require_ports(const ExtractedCell& cell, const std::vector<std::string>& ports) {
    std::vector<std::string> have = cell.ports, want = ports;
    std::sort(have.begin(), have.end());
    std::sort(want.begin(), want.end());
    if (have != want) {
        std::string h, p;
        for (const std::string& s : cell.ports) h += " " + s;
        for (const std::string& s : ports) p += " " + s;
        throw Error(cell.path + ": subckt " + cell.name + " has ports" + h + "; the study drives" + p);
    }
}

}  // namespace prstk
