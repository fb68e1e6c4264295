// prstk: placed diffusion geometry, see geometry.hpp.
#include "place/geometry.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <map>
#include <sstream>

#include "common/error.hpp"

namespace prstk {

std::vector<PlacedDevice> placed_geometry(const Subckt& cell, const Tech& t, const Placement& p) {
    const long gate = t.r("poly.1a"), pitch = t.t("gate_pitch_nm");
    const long end = std::max(t.r("poly.7"), t.r("licon.5a") + t.r("licon.1") + t.r("licon.11"));

    std::vector<PlacedDevice> out(p.fingers.size());
    for (size_t i = 0; i < p.fingers.size(); ++i) {
        const PlacedFinger& f = p.fingers[i];
        out[i].device = &cell.devices.at(f.device);
        out[i].name = out[i].device->name + (f.index ? "." + std::to_string(f.index) : "");
        out[i].w_nm = f.w_nm;
    }

    // a region: its x extent, width, and the device ends on it (finger index, drain?)
    struct Region {
        long x_nm = 0, w_nm = 0;
        std::vector<std::pair<size_t, bool>> ends;
    };
    std::vector<Region> regions;
    for (int r = 0; r < 2; ++r)
        for (bool nfet : {true, false}) {
            std::vector<size_t> row;
            for (size_t i = 0; i < p.fingers.size(); ++i)
                if (p.fingers[i].row == r && p.fingers[i].nfet == nfet) row.push_back(i);
            std::sort(row.begin(), row.end(), [&](size_t a, size_t b) { return p.fingers[a].col < p.fingers[b].col; });
            // the left side of a finger is its drain when flipped
            auto left_is_drain = [&](size_t i) { return p.fingers[i].flip; };
            for (size_t q = 0; q <= row.size(); ++q) {
                const PlacedFinger* L = q > 0 ? &p.fingers[row[q - 1]] : nullptr;
                const PlacedFinger* R = q < row.size() ? &p.fingers[row[q]] : nullptr;
                bool joined = L && R && (R->col == L->col + 1 || (R->col == L->col + 2 && L->right() == R->left()));
                Region g;
                if (joined) {
                    if (L->w_nm != R->w_nm)
                        throw Error("geometry: fingers of two widths share diffusion in " + cell.name);
                    g.x_nm = (R->col - L->col) * pitch - gate;
                    g.w_nm = L->w_nm;
                    g.ends = {{row[q - 1], !left_is_drain(row[q - 1])}, {row[q], left_is_drain(row[q])}};
                    regions.push_back(g);
                    continue;
                }
                // an end of a strip on each side of a gap
                if (L) regions.push_back({end, L->w_nm, {{row[q - 1], !left_is_drain(row[q - 1])}}});
                if (R) regions.push_back({end, R->w_nm, {{row[q], left_is_drain(row[q])}}});
            }
        }
    for (const Region& g : regions) {
        const double area = g.x_nm * g.w_nm / 1e6, perimeter = 2.0 * (g.x_nm + g.w_nm) / 1e3;
        const double share = 1.0 / static_cast<double>(g.ends.size());
        for (auto& [i, drain] : g.ends) {
            (drain ? out[i].ad_um2 : out[i].as_um2) += area * share;
            (drain ? out[i].pd_um : out[i].ps_um) += perimeter * share;
        }
    }
    return out;
}

std::string write_geometry_spice(const Subckt& cell, const std::vector<PlacedDevice>& devices,
                                 const std::vector<std::string>& header) {
    std::ostringstream o;
    for (const std::string& h : header) o << "* " << h << "\n";
    o << ".subckt " << cell.name;
    for (const std::string& port : cell.ports) o << " " << port;
    o << "\n";
    int n = 0;
    for (const PlacedDevice& d : devices) {
        const Device& s = *d.device;
        o << fmt::format("X{} {} {} {} {} sky130_fd_pr__{} ad={:.6g} pd={:.6g} as={:.6g} ps={:.6g} w={:.6g} l={:.6g}\n", n++,
                         s.d, s.g, s.s, s.b, s.model, d.ad_um2, d.pd_um, d.as_um2, d.ps_um, d.w_nm / 1000.0, s.l_um);
    }
    o << ".ends\n";
    return o.str();
}

}  // namespace prstk
