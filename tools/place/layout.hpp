// prstk: the drawn and routed cell
#pragma once
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "place/placer.hpp"
#include "place/tech.hpp"

namespace prstk {

enum class Layer { nwell, pwell, nchan, pchan, ndiff, pdiff, ndiffc, pdiffc, poly, polycont, li, mcon, m1 };
constexpr int kLayers = 13;
const char* magic_name(Layer l);  // the kit's Magic layer name (locali for li1, viali for mcon, ...)

struct Rect {
    long x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

struct Shape {
    Layer layer;
    Rect r;
    std::string net;  // "" where no net is meant (wells, channels)
};

struct PinLabel {
    Layer layer;
    Rect r;
    std::string name;
    int port = 0;        // 1-based, in the schematic's port order
    std::string use;     // "signal input", "signal output", "power", "ground"
};

struct Layout {
    std::string cell;
    long width = 0, height = 0;  // nm
    std::vector<Shape> shapes;
    std::vector<PinLabel> labels;
    std::vector<std::pair<std::string, Rect>> hints;  // Magic mask hints: NSDM, PSDM, HVTP, NPC
    int routed_nets = 0;
    std::map<std::string, int> access_points;  // per signal pin: vias to met1 on the track grid
    long li_um = 0, m1_um = 0;   // routed wire length, nm
    int vias = 0;
};

// The router could not connect a net or broke a spacing rule: the placement is refused.
struct RouteError : Error {
    explicit RouteError(const std::string& w, std::vector<std::string> n = {}, int r = -1)
        : Error(w), nets(std::move(n)), row(r) {}
    std::vector<std::string> nets;  // the nets that failed, if the router can name them
    int row = -1;                   // the row that failed, if it is one row's drawing
};

Layout draw_cell(const Subckt& cell, const Tech& tech, const Placement& p);

// The metal that fills the space between two pieces of one net closer than the spacing rule.
// Along a side that the pieces share it spans their overlap. Where that overlap is narrower
// than `width`, it is widened to `width` and reaches `width` into each piece across the gap, so
// that it leaves neither a sliver nor a neck between the pieces' corners; where the pieces face
// each other only corner to corner it reaches `width` into each of them along both sides.
Rect notch_fill(const Rect& a, const Rect& b, long width);

// Access points of a signal pin on a drawn cell: vias from its li1 to met1 on the kit's met1
// track grid whose met1 pad keeps m1.2 from other nets' met1 and the cell's sides and whose mcon
// keeps ct.2 from other mcons, counted so that no two via pads overlap. The cell is a whole
// number of track pitches high, so the count holds in R0 and MX alike.
int count_access_points(const Layout& l, const Tech& tech, const std::string& pin);

// Writes the layout as a Magic .mag file (magscale 1 2) after `header` comment lines.
std::string write_mag(const Layout& l, const std::vector<std::string>& header);

}  // namespace prstk
