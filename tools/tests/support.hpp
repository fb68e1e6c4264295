// Helpers shared by the characterisation tests
#pragma once
#include <catch2/catch_test_macros.hpp>

#include <string>

#include "char/spice.hpp"

namespace prstk {

// one corner of signoff/prstk.limits.toml
inline Corner corner(const std::string& name) {
    for (const Corner& c : load_corners(std::string(PRSTK_ROOT) + "/signoff/prstk.limits.toml"))
        if (c.name == name) return c;
    FAIL("no corner " << name << " in signoff/prstk.limits.toml");
    return {};
}

}  // namespace prstk
