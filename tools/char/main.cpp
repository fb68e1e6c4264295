// prstk-char: the project's characteriser
#include <CLI/CLI.hpp>

#include <algorithm>
#include <iostream>
#include <string>
#include <thread>

#include "char/datasheet.hpp"
#include "char/junction.hpp"
#include "char/liberty.hpp"
#include "char/loaded.hpp"
#include "char/measure.hpp"
#include "char/size.hpp"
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
    s->add_option("--kit-liberty", sweep.kit_liberty, "the Liberty that gives the kit cell's pins and function");
    s->add_option("--limits", sweep.limits, "the limits file whose [[corner]] tables name the corners");
    s->add_option("--out", sweep.out, "folder for CELL.csv, CELL.md and the run folders");
    s->add_flag("--write-recipe", sweep.write_recipe, "write the chosen vector into the recipe's [standby] table");
    s->add_flag("--check-recipe", sweep.check_recipe, "fail when the recipe's [standby] vector is not the chosen one");
    s->add_option("--jobs", sweep.jobs, "ngspice workers");
    s->add_option("--ngspice", sweep.ngspice, "the ngspice program");
    prstk::MeasureOptions measure;
    measure.jobs = junction.jobs;
    CLI::App* m = app.add_subcommand("measure", "characterise a cell on its extracted netlist -> OUT/CORNER/CELL.json");
    m->add_option("--cell", measure.cell, "the cell")->required();
    m->add_option("--corner", measure.corners, "a corner of the limits file; repeat for more")->required();
    m->add_option("--recipe", measure.recipe, "the cell's recipe (default cells/CELL/recipe.toml)");
    m->add_option("--schematic", measure.schematic, "the cell's schematic with its sleep devices (default build/cdl/CELL.cdl)");
    m->add_option("--netlist", measure.netlist, "the netlist of signoff extract (default build/extracted/CELL.spice)");
    m->add_option("--lef", measure.lef, "the cell's LEF, for its width (default build/lef/CELL.lef)");
    m->add_option("--limits", measure.limits, "the limits file whose [[corner]] tables name the corners");
    m->add_option("--out", measure.out, "folder of the JSON files and the run folders");
    m->add_option("--jobs", measure.jobs, "ngspice workers");
    m->add_option("--ngspice", measure.ngspice, "the ngspice program");

    prstk::LibertyOptions liberty;
    CLI::App* l = app.add_subcommand("liberty", "format the JSON of prstk-char measure as Liberty and Verilog");
    l->add_option("--cell", liberty.cells, "a cell; repeat for more")->required();
    l->add_option("--corner", liberty.corners, "a corner; repeat for more")->required();
    l->add_option("--char", liberty.char_dir, "folder of the JSON files (CORNER/CELL.json)");
    l->add_option("--lib", liberty.lib_dir, "folder for prstk_CORNER.lib");
    l->add_option("--verilog", liberty.verilog_dir, "folder for CELL.v");
    l->add_option("--verilog-corner", liberty.verilog_corner, "the corner whose tables give the specify delays");

    prstk::LoadedOptions loaded;
    CLI::App* o = app.add_subcommand("loaded", "one output's arcs with the other output loaded, against the Liberty's tables");
    o->add_option("--cell", loaded.cell, "the cell")->required();
    o->add_option("--output", loaded.output, "the output whose arcs are timed")->required();
    o->add_option("--loaded", loaded.loaded, "the other output, which carries the loads")->required();
    o->add_option("--corner", loaded.corner, "a corner of the limits file")->required();
    o->add_option("--netlist", loaded.netlist, "the netlist of signoff extract")->required();
    o->add_option("--liberty", loaded.liberty, "the Liberty of the corner")->required();
    o->add_option("--header", loaded.header, "a models file that each deck includes in place of the kit's");
    o->add_option("--recipe", loaded.recipe, "the cell's recipe (default cells/CELL/recipe.toml)");
    o->add_option("--schematic", loaded.schematic, "the cell's schematic with its sleep devices (default build/cdl/CELL.cdl)");
    o->add_option("--limits", loaded.limits, "the limits file whose [[corner]] tables name the corners");
    o->add_option("--load", loaded.loads_pf, "a further load on the other output, in pF; repeat for more");
    o->add_option("--out", loaded.out, "folder of the run folders");
    o->add_option("--jobs", loaded.jobs, "ngspice workers");
    o->add_option("--ngspice", loaded.ngspice, "the ngspice program");

    prstk::SidesOptions sides;
    CLI::App* e = app.add_subcommand("sides", "table points in every side state of their arcs, against the Liberty's tables");
    e->add_option("--points", sides.points, "the points file: CELL RELATED OUTPUT rise|fall SLEW_NS LOAD_PF a line")->required();
    e->add_option("--corner", sides.corner, "a corner of the limits file")->required();
    e->add_option("--netlist", sides.netlist, "the netlists of signoff extract, every cell of the points")->required();
    e->add_option("--liberty", sides.liberty, "the Liberty of the corner")->required();
    e->add_option("--header", sides.header, "a models file that each deck includes in place of the kit's");
    e->add_option("--cells", sides.cells, "folder of CELL/recipe.toml (default cells)");
    e->add_option("--schematics", sides.schematics, "folder of CELL.cdl, the schematics with sleep devices (default build/cdl)");
    e->add_option("--limits", sides.limits, "the limits file whose [[corner]] tables name the corners");
    e->add_option("--out", sides.out, "folder of the run folders");
    e->add_option("--jobs", sides.jobs, "ngspice workers");
    e->add_option("--ngspice", sides.ngspice, "the ngspice program");

    prstk::DatasheetOptions datasheet;
    CLI::App* d = app.add_subcommand("datasheet", "one page a cell and the rail-end against output-end comparison, from other runs' figures");
    d->add_option("--cell", datasheet.cells, "a cell; repeat for more")->required();
    d->add_option("--corner", datasheet.corners, "a corner of the limits file; repeat for more")->required();
    d->add_option("--char", datasheet.char_dir, "folder of the JSON of prstk-char measure (CORNER/CELL.json)");
    d->add_option("--lef", datasheet.lef_dir, "folder of the cells' LEF files");
    d->add_option("--site-lef", datasheet.site_lef, "the LEF that defines the cells' site");
    d->add_option("--standby", datasheet.standby, "signoff's run folder of the standby bench, {bench} standing for its name");
    d->add_option("--kit", datasheet.kits,
                  "CELL=KIT, the kit cell set beside a cell, CELL=KIT:PIN=NET,... one of its mapped kit cells, or KIT for every "
                  "cell not named; repeat for more");
    d->add_option("--cdl", datasheet.cdl_dir, "folder of the cells' schematics with their sleep devices, CELL.cdl");
    d->add_option("--kit-netlists", datasheet.kit_netlists, "folder of the kit cells' extracted netlists, KIT.spice");
    d->add_option("--sizing", datasheet.sizing, "the sizing study's points file");
    d->add_option("--vectors", datasheet.vectors, "folder of the vector sweep's CELL.csv files");
    d->add_option("--limits", datasheet.limits, "the limits file whose [[corner]] tables name the corners");
    d->add_option("--out", datasheet.out, "folder for CELL.md, CELL.svg and the kit cell's run folders");
    d->add_option("--rail-output", datasheet.rail_output, "the rail-end against output-end comparison to write");
    d->add_option("--jobs", datasheet.jobs, "ngspice workers");
    d->add_option("--ngspice", datasheet.ngspice, "the ngspice program");

    prstk::SizeOptions size;
    size.jobs = junction.jobs;
    CLI::App* z = app.add_subcommand("size", "the sleep nfet's W against gate size, placed, at each place, split and corner");
    z->add_option("--cell", size.cell, "the cell");
    z->add_option("--recipe", size.recipe, "the cell's recipe (default cells/CELL/recipe.toml)");
    z->add_option("--core", size.core, "the cell's core (default cells/CELL/core.cdl)");
    z->add_option("--gate", size.gate_widths, "GATE=W,W,...: a gate size and its sleep widths in um; repeat for more");
    z->add_option("--kit", size.kits, "a kit cell whose delay tables give the point, without its pin map; repeat for more "
                  "(default sky130_fd_sc_hd__a21oi_1 for prstk_aoi21_1)");
    z->add_option("--splits", size.splits, "split, single or split,single: the sleep devices swept (default split,single)");
    z->add_flag("--drivers", size.drivers, "sweep the SLEEP_B driver's form and pfet W at gate 1x and the recipe's sleep nfets");
    z->add_option("--driver-pfet", size.driver_pfet_widths, "W,W,...: the driver's pfet widths in um for --drivers");
    z->add_option("--corner", size.corners, "a corner, PROCESS_TEMPC_VvHH; repeat for more");
    z->add_option("--min-sites", size.min_sites, "GATE=SITES: prstk-place's first width tried at that gate size");
    z->add_option("--rlimit", size.rlimits, "GATE=COUNT: prstk-place's z3 count for each variant of that gate size");
    z->add_option("--width-rlimit", size.width_rlimits, "GATE=COUNT: of it, the most one width may use");
    z->add_option("--fine", size.fine_count, "widths of the fine check between the coarse optimum's neighbours");
    z->add_option("--note", size.notes, "a paragraph for README.md on what was left out, or for drivers.md; repeat for more");
    z->add_option("--stack", size.stack, "the prstk-stack program");
    z->add_option("--place", size.place, "the prstk-place program");
    z->add_option("--tech", size.tech, "prstk-place's rules");
    z->add_option("--limits", size.limits, "the limits file, whose corners must agree with their names");
    z->add_option("--out", size.out, "folder for points.csv, README.md, sizing.svg (or drivers.csv and drivers.md), the variants and the run folders");
    z->add_option("--jobs", size.jobs, "workers, prstk-place or ngspice");
    z->add_option("--ngspice", size.ngspice, "the ngspice program");

    CLI11_PARSE(app, argc, argv);
    std::string command = "prstk-char";
    // an argument with a space or a quote is quoted as a shell reads it back
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg.find_first_of(" \t'\"$`\\;&|<>()*?") != std::string::npos) {
            std::string quoted = "'";
            for (char c : arg) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
            arg = quoted + "'";
        }
        command += " " + arg;
    }
    try {
        if (s->parsed()) {
            sweep.command = command;
            prstk::run_sweep(sweep, std::cout);
        }
        if (j->parsed()) {
            junction.command = command;
            prstk::run_junction(junction, std::cout);
        }
        if (m->parsed()) {
            measure.command = command;
            prstk::run_measure(measure, std::cout);
        }
        if (l->parsed()) {
            liberty.command = command;
            prstk::run_liberty(liberty, std::cout);
        }
        if (o->parsed()) prstk::run_loaded(loaded, std::cout);
        if (e->parsed()) prstk::run_sides(sides, std::cout);
        if (z->parsed()) {
            size.command = command;
            prstk::run_size(size, std::cout);
        }
        if (d->parsed()) {
            datasheet.command = command;
            prstk::run_datasheet(datasheet, std::cout);
        }
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
}
