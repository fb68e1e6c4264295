// prstk-stack: a core's sleep variant, the cell's LVS schematic.
#include <CLI/CLI.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>

#include "common/error.hpp"
#include "netlist/cdl.hpp"
#include "netlist/recipe.hpp"
#include "stack/stack.hpp"

int main(int argc, char** argv) {
    CLI::App app{"prstk-stack: inserts the sleep devices and the SLEEP_B driver into a cell's core"};
    std::string core_path, recipe_path, cellname, out_path, bits;
    app.add_option("--core", core_path, "the core schematic, without sleep devices")->required();
    app.add_option("--recipe", recipe_path, "the cell's recipe")->required();
    app.add_option("--cell", cellname, "the cell's name")->required();
    app.add_option("--out", out_path, "the CDL to write")->required();
    app.add_option("--vector", bits, "standby vector, one bit an input in the recipe's order, in place of the recipe's");
    bool unsplit = false;
    app.add_flag("--unsplit", unsplit, "one sleep device a stage, whatever the recipe's [sleep] split says");
    CLI11_PARSE(app, argc, argv);
    try {
        prstk::Recipe recipe = prstk::read_recipe(recipe_path);
        if (recipe.cell != cellname) throw prstk::Error("recipe " + recipe_path + " is for " + recipe.cell + ", not " + cellname);
        if (unsplit) recipe.sleep.split = false;
        const bool vector_given = app.count("--vector") > 0;
        if (vector_given) recipe = prstk::with_vector(recipe, bits);
        prstk::Subckt core = prstk::read_cdl(core_path, cellname);
        prstk::Stacked stacked = prstk::insert_sleep(core, recipe);

        const std::string text = prstk::stacked_cdl(stacked, recipe, core_path, recipe_path, vector_given, unsplit);

        std::filesystem::path p(out_path);
        if (p.has_parent_path()) std::filesystem::create_directories(p.parent_path());
        std::ofstream f(out_path);
        f << text;
        if (!f) throw prstk::Error("cannot write " + out_path);
        for (const std::string& line : stacked.summary) std::cerr << "prstk-stack: " << cellname << ": " << line << "\n";
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "error: " << e.what() << "\n";
        return 1;
    }
}
