// prstk-geomcheck: the placer's geometry netlist against `signoff extract`
#include <CLI/CLI.hpp>

#include <cstdio>
#include <iostream>

#include "common/error.hpp"
#include "geom/check.hpp"

int main(int argc, char** argv) {
    CLI::App app{"prstk-geomcheck: per net, the placed diffusion area and perimeter against the extracted cell's"};
    std::string placed, extracted, cell;
    double tolerance = 0.05;
    app.add_option("--placed", placed, "prstk-place's --spice netlist")->required();
    app.add_option("--extracted", extracted, "signoff extract's netlist of the same cell")->required();
    app.add_option("--cell", cell, "the cell")->required();
    app.add_option("--tolerance", tolerance, "the share a net's area or perimeter may differ by");
    CLI11_PARSE(app, argc, argv);
    try {
        auto nets = prstk::compare_geometry(prstk::read_extracted(placed, cell), prstk::read_extracted(extracted, cell),
                                            tolerance);
        int bad = 0;
        std::printf("%-12s %10s %10s %10s %10s\n", "net", "area", "extracted", "edge", "extracted");
        for (const prstk::NetGeometry& g : nets) {
            std::printf("%-12s %10.5f %10.5f %10.4f %10.4f %s\n", g.net.c_str(), g.placed_area, g.extracted_area,
                        g.placed_edge, g.extracted_edge, g.within ? "" : "off");
            bad += !g.within;
        }
        if (bad) throw prstk::Error(std::to_string(bad) + " net(s) of " + cell + " lie more than " +
                                    std::to_string(tolerance * 100) + "% off the extracted geometry");
        std::printf("prstk-geomcheck: %s: %zu nets within %.0f%%\n", cell.c_str(), nets.size(), tolerance * 100);
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
}
