// prstk-char: the project's characteriser
#include <CLI/CLI.hpp>

#include <algorithm>
#include <iostream>
#include <string>
#include <thread>

#include "char/junction.hpp"
#include "char/sweep.hpp"
#include "common/error.hpp"

int main(int argc, char** argv) {
    CLI::App app{"prstk-char: ngspice studies and characterisation of the prstk cells"};
    app.require_subcommand(1);

    prstk::JunctionOptions junction;
    junction.jobs = static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    CLI::App* j = app.add_subcommand(
        "junction", "footer vectors of prstk_aoi21_1 against sky130_fd_sc_hd__a21oi_1, extracted, every corner");
    j->add_option("--extracted", junction.extracted, "folder of the extracted netlists (signoff extract)");
    j->add_option("--limits", junction.limits, "the limits file whose [[corner]] tables name the corners");
    j->add_option("--out", junction.out, "folder for the CSV files, tables.md and the run folders");
    j->add_option("--jobs", junction.jobs, "ngspice workers");
    j->add_option("--ngspice", junction.ngspice, "the ngspice program");

    prstk::SweepOptions sweep;
    sweep.jobs = junction.jobs;
    CLI::App* s = app.add_subcommand("sweep", "the standby vector of a cell: schematic, placed and extracted netlists");
    s->add_option("--cell", sweep.cell, "the cell")->required();
    s->add_option("--recipe", sweep.recipe, "the cell's recipe.toml")->required();
    s->add_option("--core", sweep.core, "the cell's core.cdl, the gate without sleep devices")->required();
    s->add_option("--stack", sweep.stack, "the prstk-stack program");
    s->add_option("--place", sweep.place, "the prstk-place program");
    s->add_option("--extracted", sweep.extracted, "folder of the extracted netlists (signoff extract)");
    s->add_option("--kit", sweep.kit, "a kit cell swept beside, from its extracted netlist");
    s->add_option("--limits", sweep.limits, "the limits file whose [[corner]] tables name the corners");
    s->add_option("--out", sweep.out, "folder for CELL.csv, CELL.md and the run folders");
    s->add_flag("--write-recipe", sweep.write_recipe, "write the chosen vector into the recipe's [standby] table");
    s->add_flag("--check-recipe", sweep.check_recipe, "fail when the recipe's [standby] vector is not the chosen one");
    s->add_option("--jobs", sweep.jobs, "ngspice workers");
    s->add_option("--ngspice", sweep.ngspice, "the ngspice program");

    CLI11_PARSE(app, argc, argv);
    std::string command = "prstk-char";
    for (int i = 1; i < argc; ++i) command += std::string(" ") + argv[i];
    try {
        if (s->parsed()) {
            sweep.command = command;
            prstk::run_sweep(sweep, std::cout);
        }
        if (j->parsed()) {
            junction.command = command;
            prstk::run_junction(junction, std::cout);
        }
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
}
