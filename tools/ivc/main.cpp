// prstk-ivc: the standby input vector of a block
#include <CLI/CLI.hpp>

#include <iostream>

#include "common/error.hpp"
#include "ivc/ivc.hpp"

int main(int argc, char** argv) {
    CLI::App app{"prstk-ivc: the block input vector of least standby leakage"};
    app.require_subcommand(1);

    prstk::IvcOptions vector;
    vector.corners = {"tt_025C_1v80", "ss_100C_1v60"};
    CLI::App* v = app.add_subcommand("vector", "the least valid vector of a block, or one vector with --at");
    v->add_option("--netlist", vector.netlist, "the block's Yosys JSON netlist")->required();
    v->add_option("--top", vector.top, "the top module");
    v->add_option("--sleep", vector.sleep, "the block's sleep pin, high asleep");
    v->add_option("--recipes", vector.recipes, "folder of CELL/recipe.toml: the prstk cells");
    v->add_option("--tables", vector.tables, "folders of CORNER/CELL.json leakage tables, searched in order")->required();
    v->add_option("--liberty", vector.liberty, "the Liberty file of the kit cells' functions");
    v->add_option("--corner", vector.corners, "two corners, the tie-breaking one first");
    v->add_option("--at", vector.at, "judge this vector, one bit a primary input, instead of searching");
    v->add_option("--report", vector.report, "the JSON report");

    prstk::LeakageOptions leakage;
    CLI::App* l = app.add_subcommand("leakage", "a kit cell's leakage at every input state, by ngspice");
    l->add_option("--cell", leakage.cell, "the kit cell")->required();
    l->add_option("--netlist", leakage.netlist, "its netlist from signoff extract")->required();
    l->add_option("--liberty", leakage.liberty, "the Liberty file of its pins and functions")->required();
    l->add_option("--corner", leakage.corners, "a corner of the limits file")->required();
    l->add_option("--limits", leakage.limits, "the limits file whose [[corner]] tables name the corners");
    l->add_option("--out", leakage.out, "folder of CORNER/CELL.json");
    l->add_option("--runs", leakage.runs, "folder of the ngspice run folders");
    l->add_option("--jobs", leakage.jobs, "ngspice workers");

    CLI11_PARSE(app, argc, argv);
    try {
        if (*v) prstk::run_vector(vector, std::cout);
        if (*l) prstk::run_leakage(leakage, std::cout);
    } catch (const prstk::Error& e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
