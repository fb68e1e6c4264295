// prstk-char: Boolean functions and pin states of a cell
#include "char/logic.hpp"

#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <set>

namespace prstk {

struct Expression::Node {
    enum Kind { pin, constant, negate, both, either, differ } kind = constant;
    std::string name;
    int value = 0;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Expression::Node>;

NodePtr make(Expression::Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto n = std::make_shared<Expression::Node>();
    n->kind = kind;
    n->left = std::move(left);
    n->right = std::move(right);
    return n;
}

class Reader {
public:
    Reader(const std::string& text, const std::vector<std::string>& pins) : text_(text), pins_(pins.begin(), pins.end()) {}

    NodePtr whole() {
        NodePtr n = either();
        skip();
        if (at_ < text_.size()) fail(fmt::format("unexpected '{}' at character {}", text_[at_], at_ + 1));
        return n;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw Error("expression \"" + text_ + "\": " + what);
    }

    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool take(char c) {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    bool starts_operand() {
        skip();
        if (at_ >= text_.size()) return false;
        const unsigned char c = static_cast<unsigned char>(text_[at_]);
        return std::isalnum(c) || c == '_' || c == '(' || c == '!';
    }

    NodePtr either() {
        NodePtr n = differ();
        while (take('|') || take('+')) n = make(Expression::Node::either, n, differ());
        return n;
    }

    NodePtr differ() {
        NodePtr n = both();
        while (take('^')) n = make(Expression::Node::differ, n, both());
        return n;
    }

    NodePtr both() {
        NodePtr n = unary();
        for (;;) {
            if (take('&') || take('*')) {
                n = make(Expression::Node::both, n, unary());
                continue;
            }
            // a blank between two operands is an AND in Liberty
            if (starts_operand()) {
                n = make(Expression::Node::both, n, unary());
                continue;
            }
            return n;
        }
    }

    NodePtr unary() {
        if (take('!')) return make(Expression::Node::negate, unary());
        NodePtr n = primary();
        while (take('\'')) n = make(Expression::Node::negate, n);
        return n;
    }

    NodePtr primary() {
        if (take('(')) {
            NodePtr n = either();
            if (!take(')')) fail("a '(' is not closed");
            return n;
        }
        skip();
        const std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        const std::string word = text_.substr(start, at_ - start);
        if (word.empty()) fail(at_ < text_.size() ? fmt::format("unexpected '{}' at character {}", text_[at_], at_ + 1)
                                                  : std::string("it ends where an operand is due"));
        auto n = std::make_shared<Expression::Node>();
        if (word == "0" || word == "1") {
            n->kind = Expression::Node::constant;
            n->value = word == "1";
            return n;
        }
        if (!pins_.count(word)) fail("\"" + word + "\" is no pin of the cell");
        n->kind = Expression::Node::pin;
        n->name = word;
        return n;
    }

    const std::string& text_;
    std::set<std::string> pins_;
    std::size_t at_ = 0;
};

int evaluate(const Expression::Node& n, const State& state) {
    switch (n.kind) {
        case Expression::Node::constant: return n.value;
        case Expression::Node::pin: {
            const auto it = state.find(n.name);
            if (it == state.end()) throw Error("the state gives no level for " + n.name);
            return it->second ? 1 : 0;
        }
        case Expression::Node::negate: return 1 - evaluate(*n.left, state);
        case Expression::Node::both: return evaluate(*n.left, state) & evaluate(*n.right, state);
        case Expression::Node::either: return evaluate(*n.left, state) | evaluate(*n.right, state);
        case Expression::Node::differ: return evaluate(*n.left, state) ^ evaluate(*n.right, state);
    }
    return 0;
}

std::string verilog_of(const Expression::Node& n) {
    switch (n.kind) {
        case Expression::Node::constant: return n.value ? "1'b1" : "1'b0";
        case Expression::Node::pin: return n.name;
        case Expression::Node::negate: return "!" + verilog_of(*n.left);
        case Expression::Node::both: return "(" + verilog_of(*n.left) + " & " + verilog_of(*n.right) + ")";
        case Expression::Node::either: return "(" + verilog_of(*n.left) + " | " + verilog_of(*n.right) + ")";
        case Expression::Node::differ: return "(" + verilog_of(*n.left) + " ^ " + verilog_of(*n.right) + ")";
    }
    return "";
}

}  // namespace

std::string Expression::verilog() const {
    if (!root_) throw Error("an empty expression has no Verilog form");
    return verilog_of(*root_);
}

Expression::Expression(const std::string& text, const std::vector<std::string>& pins)
    : text_(text), root_(Reader(text, pins).whole()) {}

int Expression::eval(const State& state) const {
    if (!root_) throw Error("an empty expression has no value");
    return evaluate(*root_, state);
}

std::vector<State> all_states(const std::vector<std::string>& pins) {
    if (pins.size() > 16) throw Error(fmt::format("{} pins: too many for every state", pins.size()));
    std::vector<State> out;
    const std::size_t count = std::size_t{1} << pins.size();
    for (std::size_t i = 0; i < count; ++i) {
        State s;
        for (std::size_t k = 0; k < pins.size(); ++k) s[pins[k]] = static_cast<int>((i >> (pins.size() - 1 - k)) & 1);
        out.push_back(s);
    }
    return out;
}

std::string bits_of(const State& state, const std::vector<std::string>& pins) {
    std::string out;
    for (const std::string& p : pins) {
        const auto it = state.find(p);
        if (it == state.end()) throw Error("the state gives no level for " + p);
        out += it->second ? '1' : '0';
    }
    return out;
}

std::string when_of(const State& state, const std::vector<std::string>& pins) {
    std::string out;
    for (const std::string& p : pins) {
        const auto it = state.find(p);
        if (it == state.end()) throw Error("the state gives no level for " + p);
        out += (out.empty() ? "" : "&") + std::string(it->second ? "" : "!") + p;
    }
    return out;
}

State parse_when(const std::string& when, const std::vector<std::string>& pins) {
    const std::set<std::string> known(pins.begin(), pins.end());
    State state;
    std::size_t start = 0;
    for (;;) {
        const std::size_t end = when.find('&', start);
        std::string literal = when.substr(start, end == std::string::npos ? std::string::npos : end - start);
        literal.erase(0, literal.find_first_not_of(" \t"));
        literal.erase(literal.find_last_not_of(" \t") + 1);
        int level = 1;
        if (!literal.empty() && literal[0] == '!') {
            level = 0;
            literal.erase(0, 1);
        }
        if (!known.count(literal))
            throw Error("when \"" + when + "\": \"" + literal + "\" is no pin of the cell, or not a plain pin");
        if (!state.emplace(literal, level).second) throw Error("when \"" + when + "\": " + literal + " is named twice");
        if (end == std::string::npos) break;
        start = end + 1;
    }
    for (const std::string& p : pins)
        if (!state.count(p)) throw Error("when \"" + when + "\": " + p + " is missing");
    return state;
}

}  // namespace prstk
