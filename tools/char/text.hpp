// prstk-char: text helpers of the reports and readers
#pragma once
#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

namespace prstk {

std::string trim(const std::string& s);
std::string lower(std::string s);

// A decimal number and nothing else; a missing, garbled or infinite one gives false.
bool plain_number(const std::string& s, double& v);

// The file's text; a missing file is an Error naming it as `what`.
std::string read_text(const std::string& path, const std::string& what);

// Writes through a .part file, so that a failed run leaves no half file.
void write_text(const std::filesystem::path& path, const std::string& text);

// The lines, each without a closing carriage return.
std::vector<std::string> lines_of(const std::string& text);

// Four significant digits, no exponent; a figure that is not finite is an Error.
std::string sig(double v);

// A Markdown table. A row with another count of entries than the head is an Error, and a | in
// an entry is escaped.
void markdown(std::ostream& out, const std::vector<std::string>& head, const std::vector<std::vector<std::string>>& rows);

}  // namespace prstk
