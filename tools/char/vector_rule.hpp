// prstk-char sweep: what each vector calls for, and the rules that choose one
#pragma once
#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"

namespace prstk {

// Sums within this share of the least are ties.
constexpr double kVectorTieShare = 0.01;
// Variants whose best vector lies within this share of the least are placed in the second pass.
constexpr double kPlaceShare = 0.15;
// The extracted netlist against the placed one, and the vectors of the built variant among themselves.
constexpr double kConfirmShare = 0.15;

// The value of a recipe's Boolean expression, such as "!((A1&A2)|B1)". It takes input names,
// 0 and 1, and the operators ! & ^ | (binding in that order) with parentheses. A name that
// `inputs` lacks or a garbled expression is an Error.
bool evaluate_expression(const std::string& expression, const std::map<std::string, int>& inputs);

// Every vector of `count` inputs in binary order, the first input the most significant bit.
std::vector<std::string> every_vector(std::size_t count);

// The recipe's vector map for `bits`, one '0' or '1' an input in the recipe's order.
std::map<std::string, int> vector_levels(const Recipe& recipe, const std::string& bits);

struct VectorCall {
    std::string bits;
    std::map<std::string, int> outputs;             // each output's function value
    std::vector<std::pair<std::string, int>> rests;  // each stage output and the value it rests at
    std::string variant;                            // the rests as text, "Y=1"; it names the sleep variant
    bool footer_side = false;                       // this release may take the vector
    bool holds = true;                              // a chain of the cell can hold the vector
    bool candidate() const { return footer_side && holds; }
};

// What each vector calls for. The outputs rest at the recipe's [function]; a stage output that
// is not an output rests where the core's switch-level values put it, and an output with no
// function does too. Where both exist they must agree. A single-stage cell is footer-side: it
// may take only the vectors that rest its output at 1. A multi-stage cell may take any vector.
// With [chain] pins, a vector holds where each chained output equals the vector's value of the
// input it drives in the next cell. `core` may be null when every stage is an output with a
// function. A cell with no vector to take is an Error.
std::vector<VectorCall> vector_calls(const Recipe& recipe, const Subckt* core);

// A vector's standby figures, asleep, in pW.
struct RankRow {
    std::string bits;
    double tt_pw = 0;
    double ss_pw = 0;
    double sum() const { return tt_pw + ss_pw; }
};

struct RuleChoice {
    std::size_t index = 0;           // into the rows given
    std::vector<std::size_t> ties;   // rows within 1% of the least sum, the chosen one included
    std::string why;
};

// The vector rule: the least sum of the tt and ss figures. Rows whose sum lies within 1% of the
// least are ties; a tie goes to the lower tt figure, and an equal tt figure to the lower binary
// index. No rows, a vector given twice or a figure that is not positive is an Error.
RuleChoice choose_vector(const std::vector<RankRow>& rows);

struct VariantPlacement {
    std::string variant;
    std::string vector;     // the variant's first vector by the rule, which it is placed for
    bool leading = false;   // the variant of the first pass's choice
    double least_sum = 0;   // the least sum among the variant's vectors, pW
};

// The variants that the second pass places, from the first pass's rows of the vectors the cell
// may take: the leading variant, and any other whose least sum lies within 15% of the least of
// all. A row of a vector that `calls` lacks or may not take is an Error.
std::vector<VariantPlacement> variants_to_place(const std::vector<VectorCall>& calls, const std::vector<RankRow>& rows);

// The confirmation on the built cell's extracted netlist. The chosen vector's ss figure there
// must lie within 15% of its placed ss figure, and no vector of the built variant may have a sum
// lower than the chosen vector's by more than 15%. A failure, or a missing chosen vector, is an
// Error; the text returned says what held.
std::string confirm_extracted(const std::string& chosen, double placed_ss_pw, const std::vector<RankRow>& extracted);

// `text`, a recipe, with the vector of its [standby] table set to `bits`; every other byte stays.
// A recipe without exactly one such line, or whose result does not read back, is an Error.
std::string replace_recipe_vector(const std::string& text, const std::string& bits, const std::string& source);

}  // namespace prstk
