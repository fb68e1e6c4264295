// prstk-char: the project's characteriser
#include <CLI/CLI.hpp>

#include <algorithm>
#include <iostream>
#include <string>
#include <thread>

#include "char/junction.hpp"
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

    CLI11_PARSE(app, argc, argv);
    try {
        if (j->parsed()) {
            junction.command = "prstk-char";
            for (int i = 1; i < argc; ++i) junction.command += std::string(" ") + argv[i];
            prstk::run_junction(junction, std::cout);
        }
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
}
