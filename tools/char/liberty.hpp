// prstk-char liberty: the JSON of prstk-char measure as Liberty and a Verilog model
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace prstk {

struct LibertyOptions {
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    std::string char_dir = "build/char";
    std::string lib_dir = "build/lib";
    std::string verilog_dir = "build/verilog";
    std::string verilog_corner = "tt_025C_1v80";
    std::string command;
};

// Reads CHAR/CORNER/CELL.json; a missing file, a key missing or of the wrong kind, or a table
// whose shape is not that of its index is an Error naming the file.
nlohmann::ordered_json read_char(const std::string& path);

// The library of one corner: its header and every cell's group, after `head` comment lines.
std::string liberty_text(const std::string& library, const std::vector<nlohmann::ordered_json>& cells,
                         const std::vector<std::string>& head);

// The cell's behavioural model, with specify delays from its tables.
std::string verilog_text(const nlohmann::ordered_json& cell, const std::vector<std::string>& head);

// Writes LIB/prstk_CORNER.lib for each corner and VERILOG/CELL.v for each cell.
void run_liberty(const LibertyOptions& options, std::ostream& out);

}  // namespace prstk
