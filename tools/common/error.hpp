// prstk: the one error type of the project's programs.
// A program that meets a missing, garbled or out-of-rule input throws it;
// main() prints "error: <what>" and exits 1. Nothing is skipped silently.
#pragma once
#include <stdexcept>
#include <string>

namespace prstk {

struct Error : std::runtime_error {
    explicit Error(const std::string& what) : std::runtime_error(what) {}
};

}  // namespace prstk
