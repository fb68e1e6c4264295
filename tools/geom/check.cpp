// prstk: geometry comparison of check.hpp.
#include "geom/check.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>

#include "common/error.hpp"

namespace prstk {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

double param(const ExtractedDevice& d, const char* key, const std::string& where) {
    auto it = d.params.find(key);
    if (it == d.params.end()) throw Error("geometry: " + where + " device " + d.name + " has no " + key);
    return it->second;
}

// net -> (area, perimeter less W)
std::map<std::string, std::pair<double, double>> sums(const ExtractedCell& c) {
    std::map<std::string, std::pair<double, double>> out;
    for (const ExtractedDevice& d : c.devices) {
        const double w = param(d, "w", c.path);
        const double pd = param(d, "pd", c.path), ps = param(d, "ps", c.path);
        for (auto [p, side] : {std::pair<double, const char*>{pd, "pd"}, {ps, "ps"}})
            if (p < w - 1e-9)
                throw Error("geometry: " + c.path + " device " + d.name + " has " + side + " " + std::to_string(p) +
                            " um, under its W of " + std::to_string(w) + " um");
        auto& dn = out[lower(d.d)];
        dn.first += param(d, "ad", c.path);
        dn.second += pd - w;
        auto& sn = out[lower(d.s)];
        sn.first += param(d, "as", c.path);
        sn.second += ps - w;
    }
    return out;
}

bool close(double a, double b, double tolerance) {
    double scale = std::max(std::fabs(a), std::fabs(b));
    return scale == 0 || std::fabs(a - b) <= tolerance * scale;
}

}  // namespace

std::vector<NetGeometry> compare_geometry(const ExtractedCell& placed, const ExtractedCell& extracted,
                                          double tolerance) {
    if (placed.devices.size() != extracted.devices.size())
        throw Error("geometry: " + placed.path + " has " + std::to_string(placed.devices.size()) + " devices, " +
                    extracted.path + " " + std::to_string(extracted.devices.size()));
    auto a = sums(placed), b = sums(extracted);
    std::vector<NetGeometry> out;
    for (auto& [net, ab] : a) {
        auto it = b.find(net);
        if (it == b.end()) throw Error("geometry: net " + net + " has diffusion in " + placed.path + " only");
        NetGeometry g{net, ab.first, it->second.first, ab.second, it->second.second, true};
        g.within = close(g.placed_area, g.extracted_area, tolerance) && close(g.placed_edge, g.extracted_edge, tolerance);
        out.push_back(g);
    }
    for (auto& [net, ab] : b)
        if (!a.count(net)) throw Error("geometry: net " + net + " has diffusion in " + extracted.path + " only");
    return out;
}

}  // namespace prstk
