// prstk-char sweep: what each vector calls for, and the rules that choose one
#include "char/vector_rule.hpp"

#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <set>

namespace prstk {
namespace {

class Expression {
public:
    Expression(const std::string& text, const std::map<std::string, int>& inputs) : text_(text), inputs_(inputs) {}

    bool value() {
        const bool v = any();
        skip();
        if (at_ < text_.size()) fail(fmt::format("\"{}\" left over", text_.substr(at_)));
        return v;
    }

private:
    const std::string& text_;
    const std::map<std::string, int>& inputs_;
    std::size_t at_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw Error(fmt::format("expression \"{}\": {}", text_, what));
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
    bool any() {
        bool v = exclusive();
        while (take('|')) v = exclusive() || v;
        return v;
    }
    bool exclusive() {
        bool v = both();
        while (take('^')) v = both() != v;
        return v;
    }
    bool both() {
        bool v = single();
        while (take('&')) v = single() && v;
        return v;
    }
    bool single() {
        if (take('!')) return !single();
        if (take('(')) {
            const bool v = any();
            if (!take(')')) fail(fmt::format("no \")\" at character {}", at_ + 1));
            return v;
        }
        skip();
        const std::size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        const std::string word = text_.substr(start, at_ - start);
        if (word.empty()) fail(at_ < text_.size() ? fmt::format("\"{}\" where a name belongs", text_[at_]) : "ends early");
        if (word == "0" || word == "1") return word == "1";
        const auto it = inputs_.find(word);
        if (it == inputs_.end()) fail("no input named " + word);
        return it->second != 0;
    }
};

std::string figures(const RankRow& r) {
    return fmt::format("{:.4g} pW (tt {:.4g} + ss {:.4g})", r.sum(), r.tt_pw, r.ss_pw);
}

}  // namespace

bool evaluate_expression(const std::string& expression, const std::map<std::string, int>& inputs) {
    return Expression(expression, inputs).value();
}

std::vector<std::string> every_vector(std::size_t count) {
    if (count == 0 || count > 16) throw Error(fmt::format("{} inputs: the sweep takes 1 to 16", count));
    std::vector<std::string> out;
    for (std::size_t i = 0; i < (std::size_t{1} << count); ++i) {
        std::string bits;
        for (std::size_t b = count; b-- > 0;) bits += ((i >> b) & 1) ? '1' : '0';
        out.push_back(bits);
    }
    return out;
}

std::map<std::string, int> vector_levels(const Recipe& recipe, const std::string& bits) {
    if (bits.size() != recipe.inputs.size())
        throw Error(fmt::format("vector \"{}\" has {} bits for the {} inputs of {}", bits, bits.size(),
                                recipe.inputs.size(), recipe.cell));
    std::map<std::string, int> levels;
    for (std::size_t i = 0; i < bits.size(); ++i) {
        if (bits[i] != '0' && bits[i] != '1') throw Error("vector \"" + bits + "\" is not binary");
        levels[recipe.inputs[i]] = bits[i] - '0';
    }
    return levels;
}

std::vector<VectorCall> vector_calls(const Recipe& recipe, const Subckt* core) {
    const std::vector<std::string> stages = recipe.stages.empty() ? recipe.outputs : recipe.stages;
    std::vector<VectorCall> calls;
    for (const std::string& bits : every_vector(recipe.inputs.size())) {
        VectorCall call;
        call.bits = bits;
        const std::map<std::string, int> levels = vector_levels(recipe, bits);

        // settle the core at this vector
        std::map<std::string, Rest> switched;
        if (core) {
            Recipe at = recipe;
            at.vector = levels;
            switched = resting_values(*core, at);
        }
        auto rest_of = [&](const std::string& net) {
            const auto fn = recipe.function.find(net);
            const auto sw = switched.find(net);
            if (core && sw == switched.end())
                throw Error(fmt::format("{}: the core {} has no net {}", recipe.cell, core->name, net));
            int core_value = -1;
            if (core) {
                if (sw->second == Rest::floating)
                    throw Error(fmt::format("{} at {}: {} floats in the core", recipe.cell, bits, net));
                core_value = sw->second == Rest::high ? 1 : 0;
            }
            if (fn == recipe.function.end()) {
                if (!core) throw Error(fmt::format("{}: {} has no function and no core gives it", recipe.cell, net));
                return core_value;
            }
            const int value = evaluate_expression(fn->second, levels) ? 1 : 0;
            if (core && core_value != value)
                throw Error(fmt::format("{} at {}: the core rests {} at {}, the recipe's function at {}", recipe.cell,
                                        bits, net, core_value, value));
            return value;
        };

        for (const std::string& out : recipe.outputs) call.outputs[out] = rest_of(out);
        for (const std::string& stage : stages) {
            const auto known = call.outputs.find(stage);
            call.rests.emplace_back(stage, known != call.outputs.end() ? known->second : rest_of(stage));
            call.variant += fmt::format("{}{}={}", call.variant.empty() ? "" : " ", stage, call.rests.back().second);
        }
        call.footer_side = stages.size() > 1 || call.rests.front().second == 1;
        for (const auto& [out, in] : recipe.chain)
            if (call.outputs.at(out) != levels.at(in)) call.holds = false;
        calls.push_back(std::move(call));
    }
    if (std::none_of(calls.begin(), calls.end(), [](const VectorCall& c) { return c.candidate(); }))
        throw Error(recipe.cell + ": no vector is footer-side and holdable by a chain of the cell");
    return calls;
}

RuleChoice choose_vector(const std::vector<RankRow>& rows) {
    if (rows.empty()) throw Error("vector rule: no vectors to choose from");
    std::set<std::string> seen;
    for (const RankRow& r : rows) {
        if (!seen.insert(r.bits).second) throw Error("vector rule: vector " + r.bits + " given twice");
        if (!(r.tt_pw > 0) || !(r.ss_pw > 0) || !std::isfinite(r.sum()))
            throw Error(fmt::format("vector rule: vector {} has the figures tt {} and ss {} pW", r.bits, r.tt_pw, r.ss_pw));
    }

    double least = rows.front().sum();
    for (const RankRow& r : rows) least = std::min(least, r.sum());
    RuleChoice c;
    for (std::size_t i = 0; i < rows.size(); ++i)
        if (rows[i].sum() - least <= kVectorTieShare * least) c.ties.push_back(i);
    c.index = c.ties.front();
    for (std::size_t i : c.ties) {
        const RankRow& r = rows[i];
        const RankRow& best = rows[c.index];
        if (r.tt_pw < best.tt_pw || (r.tt_pw == best.tt_pw && r.bits < best.bits)) c.index = i;
    }

    const RankRow& chosen = rows[c.index];
    if (c.ties.size() == 1) {
        c.why = fmt::format("{} has the least sum, {}, and no other vector lies within 1% of it", chosen.bits,
                            figures(chosen));
        return c;
    }
    std::string others;
    bool equal_tt = false;
    for (std::size_t i : c.ties) {
        if (i == c.index) continue;
        others += fmt::format("{}{} at {}", others.empty() ? "" : ", ", rows[i].bits, figures(rows[i]));
        if (rows[i].tt_pw == chosen.tt_pw) equal_tt = true;
    }
    c.why = fmt::format("{} at {} ties with {} within 1% of the least sum; {}", chosen.bits, figures(chosen), others,
                        equal_tt ? "its tt figure is as low and its binary index lower"
                                 : "its tt figure is the lowest of them");
    return c;
}

std::vector<VariantPlacement> variants_to_place(const std::vector<VectorCall>& calls, const std::vector<RankRow>& rows) {
    const RuleChoice lead = choose_vector(rows);
    std::map<std::string, std::vector<RankRow>> by_variant;
    double least = rows.front().sum();
    for (const RankRow& r : rows) {
        const auto c = std::find_if(calls.begin(), calls.end(), [&](const VectorCall& v) { return v.bits == r.bits; });
        if (c == calls.end() || !c->candidate())
            throw Error("placement: vector " + r.bits + " is not one the cell may take");
        by_variant[c->variant].push_back(r);
        least = std::min(least, r.sum());
    }
    const std::string leading =
        std::find_if(calls.begin(), calls.end(), [&](const VectorCall& v) { return v.bits == rows[lead.index].bits; })->variant;

    std::vector<VariantPlacement> out;
    std::set<std::string> done;
    for (const VectorCall& c : calls) {
        if (!by_variant.count(c.variant) || !done.insert(c.variant).second) continue;
        const std::vector<RankRow>& own = by_variant.at(c.variant);
        VariantPlacement p;
        p.variant = c.variant;
        p.leading = c.variant == leading;
        p.least_sum = own.front().sum();
        for (const RankRow& r : own) p.least_sum = std::min(p.least_sum, r.sum());
        if (!p.leading && p.least_sum - least > kPlaceShare * least) continue;
        p.vector = own[choose_vector(own).index].bits;
        out.push_back(p);
    }
    return out;
}

std::string confirm_extracted(const std::string& chosen, double placed_ss_pw, const std::vector<RankRow>& extracted) {
    const auto it = std::find_if(extracted.begin(), extracted.end(), [&](const RankRow& r) { return r.bits == chosen; });
    if (it == extracted.end()) throw Error("confirmation: the extracted netlist has no figure at the chosen vector " + chosen);
    if (!(placed_ss_pw > 0)) throw Error(fmt::format("confirmation: the placed figure at {} is {} pW", chosen, placed_ss_pw));
    const double off = it->ss_pw / placed_ss_pw - 1;
    if (std::fabs(off) > kConfirmShare)
        throw Error(fmt::format("confirmation: at {} the extracted netlist leaks {:.4g} pW at ss, the placed one {:.4g} pW "
                                "({:+.1f}%, more than 15% apart)",
                                chosen, it->ss_pw, placed_ss_pw, off * 100));
    for (const RankRow& r : extracted) {
        const double lower = 1 - r.sum() / it->sum();
        if (lower > kConfirmShare)
            throw Error(fmt::format("confirmation: on the extracted netlist {} sums {}, lower than the chosen {} at {} "
                                    "by {:.1f}%, more than 15%",
                                    r.bits, figures(r), chosen, figures(*it), lower * 100));
    }
    return fmt::format("at {} the extracted netlist leaks {:.4g} pW at ss against {:.4g} pW placed ({:+.1f}%), and no "
                       "vector of the built variant sums more than 15% lower",
                       chosen, it->ss_pw, placed_ss_pw, off * 100);
}

std::string replace_recipe_vector(const std::string& text, const std::string& bits, const std::string& source) {
    static const std::regex table(R"(^\s*\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?\r?$)");
    static const std::regex vector(R"(^(\s*vector\s*=\s*")([01]*)("\s*(#.*)?\r?)$)");
    std::string out, current;
    int found = 0;
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find('\n', start);
        const bool newline = end != std::string::npos;
        if (!newline) end = text.size();
        std::string line = text.substr(start, end - start);
        std::smatch m;
        if (std::regex_match(line, m, table)) current = m[1];
        else if (current == "standby" && std::regex_match(line, m, vector)) {
            line = m.str(1) + bits + m.str(3);
            ++found;
        }
        out += line;
        if (newline) out += '\n';
        start = end + 1;
    }
    if (found != 1)
        throw Error(fmt::format("recipe {}: {} lines of the form vector = \"...\" in [standby], not one", source, found));
    const Recipe r = parse_recipe(out, source);
    std::string back;
    for (const std::string& in : r.inputs) back += static_cast<char>('0' + r.vector.at(in));
    if (back != bits) throw Error("recipe " + source + ": the vector reads back as " + back + ", not " + bits);
    return out;
}

}  // namespace prstk
