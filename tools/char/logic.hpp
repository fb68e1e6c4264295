// prstk-char: Boolean functions and pin states of a cell
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace prstk {

// A level for each pin, 0 or 1.
using State = std::map<std::string, int>;

// A Boolean expression in Liberty's notation: pin names, 0, 1, ! (or a trailing '), & (or *
// or a blank), | (or +), ^ and parentheses.
class Expression {
public:
    Expression() = default;
    // Reads `text`; a name not among `pins`, an unbalanced parenthesis or a stray character
    // is an Error naming the text.
    Expression(const std::string& text, const std::vector<std::string>& pins);
    int eval(const State& state) const;
    const std::string& text() const { return text_; }
    // The same function in Verilog's notation, fully parenthesised.
    std::string verilog() const;

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

// Every state of `pins`, the first pin the most significant bit.
std::vector<State> all_states(const std::vector<std::string>& pins);

// "A1 A2 B1 SLEEP = 0 1 0 1" as bits in the order of `pins`: "0101".
std::string bits_of(const State& state, const std::vector<std::string>& pins);

// A Liberty `when` naming every pin once, in the order of `pins`: "!A1&A2&!B1&SLEEP".
std::string when_of(const State& state, const std::vector<std::string>& pins);

// The state a `when` of that form names. A pin missing, named twice or not among `pins`, or
// any other form is an Error.
State parse_when(const std::string& when, const std::vector<std::string>& pins);

}  // namespace prstk
