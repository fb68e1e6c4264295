// prstk-char: ngspice decks, their runs and what they print
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

namespace prstk {

struct Corner {
    std::string name;     // tt_025C_1v80
    std::string process;  // the section of the kit's combined models: tt, ss
    double vdd = 0;       // V
    double temp = 0;      // C
};

// The [[corner]] tables of a sign-off limits file (signoff/prstk.limits.toml).
std::vector<Corner> load_corners(const std::string& path);

// The corner of that name in a limits file; a name the file lacks is an Error naming both.
Corner corner_named(const std::string& path, const std::string& name);

// The models file of the kit under $PDK_ROOT; an unset PDK_ROOT or a missing file is an Error.
std::string models_path();

// The first lines of every deck: title, models at the corner's section, gmin, temperature.
std::string deck_head(const std::string& title, const Corner& corner);

struct Deck {
    std::string name;                   // its run folder, and how errors name it
    std::string text;
    std::vector<std::string> expected;  // the names it prints as "name = number"
    double temp = 0;                    // the temperature ngspice must report, C
};

using Prints = std::map<std::string, double>;

// The "name = number" lines of ngspice's output. Every expected name must appear exactly once.
// A line that starts with an expected name and is not "name = number", a line of that form
// with a name not expected, and a missing name are Errors naming the deck and the line.
Prints parse_prints(const std::string& deck, const std::string& output,
                    const std::vector<std::string>& expected);

// Fails on any line of ngspice's output that reports an error, a warning or a failed step
// (a failed gmin or source stepping ends in a transient op that can print nonsense).
void check_log(const std::string& deck, const std::string& output, const std::string& stream);

// Fails unless ngspice reports the analysis at `temp` (and at no other temperature).
void check_temperature(const std::string& deck, const std::string& output, double temp);

struct RunOptions {
    std::string root;               // one folder a deck under it
    int jobs = 1;                   // workers, one ngspice each
    std::string ngspice = "ngspice";
};

struct Run {
    std::string deck;
    std::string folder;
    Prints prints;
    double seconds = 0;
};

// Runs every deck, `jobs` at a time, each as `ngspice -b deck.sp` in its own folder with
// OMP_NUM_THREADS=1 and the kit's ngspice settings in .spiceinit. Returns the runs in the
// order of `decks`; the first failed deck (in that order) is thrown after all have ended.
std::vector<Run> run_decks(const std::vector<Deck>& decks, const RunOptions& options,
                           std::ostream& progress);

}  // namespace prstk
