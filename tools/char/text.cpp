// prstk-char: text helpers of the reports and readers
#include "char/text.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <ostream>
#include <sstream>
#include <system_error>

#include "common/error.hpp"

namespace prstk {

namespace fs = std::filesystem;

std::string trim(const std::string& s) {
    const char* ws = " \t\r\f\v\n";
    const auto b = s.find_first_not_of(ws);
    if (b == std::string::npos) return {};
    return s.substr(b, s.find_last_not_of(ws) - b + 1);
}

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

bool plain_number(const std::string& s, double& v) {
    if (s.empty()) return false;
    const char* b = s.data();
    const char* e = s.data() + s.size();
    if (*b == '+') ++b;
    const auto r = std::from_chars(b, e, v);
    return r.ec == std::errc() && r.ptr == e && std::isfinite(v);
}

std::string read_text(const std::string& path, const std::string& what) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path + ": no such " + what);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::error_code ec;
    if (path.has_parent_path()) fs::create_directories(path.parent_path(), ec);
    if (ec) throw Error("cannot make " + path.parent_path().string() + ": " + ec.message());
    const fs::path part = path.string() + ".part";
    {
        std::ofstream out(part, std::ios::binary);
        out << text;
        if (!out) throw Error(part.string() + ": cannot write");
    }
    fs::rename(part, path, ec);
    if (ec) throw Error(path.string() + ": cannot write: " + ec.message());
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> out;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        out.push_back(line);
    }
    return out;
}

std::string sig(double v) {
    if (!std::isfinite(v)) throw Error("a figure that is not a number");
    if (v == 0) return "0";
    const int places = std::max(0, 3 - static_cast<int>(std::floor(std::log10(std::fabs(v)))));
    return fmt::format("{:.{}f}", v, places);
}

namespace {

std::string entry(const std::string& text) {
    std::string out;
    for (char c : text) {
        if (c == '|') out += '\\';
        out += c;
    }
    return out;
}

}  // namespace

void markdown(std::ostream& out, const std::vector<std::string>& head, const std::vector<std::vector<std::string>>& rows) {
    out << "|";
    for (const std::string& h : head) out << " " << entry(h) << " |";
    out << "\n|";
    for (std::size_t i = 0; i < head.size(); ++i) out << "---|";
    out << "\n";
    for (const auto& row : rows) {
        if (row.size() != head.size()) throw Error("a table row with another count of entries than its head");
        out << "|";
        for (const std::string& c : row) out << " " << entry(c) << " |";
        out << "\n";
    }
}

}  // namespace prstk
