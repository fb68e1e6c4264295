// prstk: the placed devices with their diffusion geometry, in Magic's convention.
#pragma once
#include <string>
#include <vector>

#include "netlist/cdl.hpp"
#include "place/placer.hpp"
#include "place/tech.hpp"

namespace prstk {

// One finger as Magic extracts it: each diffusion region's area and perimeter split equally
// among the device ends on it, the perimeter with the gate edges in it.
struct PlacedDevice {
    std::string name;  // the schematic device's name, with ".N" for a finger after the first
    const Device* device = nullptr;
    long w_nm = 0;
    double ad_um2 = 0, as_um2 = 0, pd_um = 0, ps_um = 0;
};

std::vector<PlacedDevice> placed_geometry(const Subckt& cell, const Tech& tech, const Placement& p);

// The placed devices as a SPICE subckt of X lines in the form `signoff extract` writes, after
// `header` comment lines.
std::string write_geometry_spice(const Subckt& cell, const std::vector<PlacedDevice>& devices,
                                 const std::vector<std::string>& header);

}  // namespace prstk
