// prstk-char: the levels of a cell's nets from its switches
#pragma once
#include <map>
#include <string>

#include "char/logic.hpp"
#include "netlist/cdl.hpp"

namespace prstk {

// A net's level: 0, 1, or kFloats where no device joins it to a rail for certain.
constexpr int kFloats = -1;

// The level of every net of `cell` with its ports held at `held`; VPWR and VPB are held at 1,
// VGND and VNB at 0. A net is 1 where devices that conduct for certain join it to VPWR or a port
// held at 1, and no device that may conduct joins it to a rail or port at 0; 0 in the mirror
// case; and it floats otherwise. A gate that floats may conduct. A port of `held` that the cell
// lacks, or a net joined to both levels for certain, is an Error.
std::map<std::string, int> switch_levels(const Subckt& cell, const State& held);

}  // namespace prstk
