// prstk-char: ngspice decks, their runs and what they print
#include "char/spice.hpp"

#include "common/error.hpp"

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <charconv>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <optional>
#include <ostream>
#include <set>
#include <sstream>
#include <system_error>
#include <thread>

extern char** environ;

namespace prstk {
namespace {

namespace fs = std::filesystem;

// The kit's ngspice settings (libs.tech/ngspice/spinit), one OpenMP thread, and ten digits in
// print. Without ngbehavior=hsa a pfet_01v8_hvt of W 1.00 um takes another model bin.
constexpr const char* kSpiceinit =
    "set ngbehavior=hsa\n"
    "set ng_nomodcheck\n"
    "set num_threads=1\n"
    "set numdgt=10\n";
constexpr const char* kCompatibility = "Compatibility modes selected: hs a";

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

std::string trim(const std::string& s) {
    const char* ws = " \t\r\f\v";
    const auto b = s.find_first_not_of(ws);
    if (b == std::string::npos) return {};
    return s.substr(b, s.find_last_not_of(ws) - b + 1);
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> out;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) out.push_back(line);
    return out;
}

// A plain decimal number as ngspice prints it: [+-]digits[.digits][e[+-]digits], finite.
std::optional<double> number(std::string s) {
    std::size_t i = 0, digits = 0;
    if (i < s.size() && (s[i] == '+' || s[i] == '-')) ++i;
    while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++digits;
    if (i < s.size() && s[i] == '.') {
        ++i;
        while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++digits;
    }
    if (digits == 0) return std::nullopt;
    if (i < s.size() && (s[i] == 'e' || s[i] == 'E')) {
        ++i;
        if (i < s.size() && (s[i] == '+' || s[i] == '-')) ++i;
        std::size_t exponent = 0;
        while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i, ++exponent;
        if (exponent == 0) return std::nullopt;
    }
    if (i != s.size()) return std::nullopt;
    if (s[0] == '+') s.erase(0, 1);
    double v = 0;
    const auto r = std::from_chars(s.data(), s.data() + s.size(), v);
    if (r.ec != std::errc() || r.ptr != s.data() + s.size() || !std::isfinite(v)) return std::nullopt;
    return v;
}

bool identifier(const std::string& s) {
    if (s.empty() || !(std::isalpha(static_cast<unsigned char>(s[0])) || s[0] == '_')) return false;
    return std::all_of(s.begin(), s.end(),
                       [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path.string() + ": cannot open for reading");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out) throw Error(path.string() + ": cannot write");
}

std::vector<std::string> environment_with_one_thread() {
    std::vector<std::string> env;
    for (char** e = environ; *e; ++e)
        if (std::strncmp(*e, "OMP_NUM_THREADS=", 16) != 0) env.emplace_back(*e);
    env.emplace_back("OMP_NUM_THREADS=1");
    return env;
}

// Runs `ngspice -b deck.sp` in `folder`, stdout and stderr to files; returns the exit status.
int spawn_ngspice(const std::string& ngspice, const fs::path& folder, const std::string& deck) {
    // everything the child needs is built before fork
    const std::string dir = folder.string();
    const std::string out = (folder / "ngspice.out").string();
    const std::string err = (folder / "ngspice.err").string();
    std::vector<std::string> env = environment_with_one_thread();
    std::vector<char*> envp;
    for (std::string& e : env) envp.push_back(e.data());
    envp.push_back(nullptr);
    std::string program = ngspice, batch = "-b", file = "deck.sp";
    char* argv[] = {program.data(), batch.data(), file.data(), nullptr};

    const pid_t pid = fork();
    if (pid < 0) throw Error("deck " + deck + ": cannot fork: " + std::strerror(errno));
    if (pid == 0) {
        if (chdir(dir.c_str()) != 0) _exit(126);
        const int o = open(out.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        const int e = open(err.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        const int null = open("/dev/null", O_RDONLY);
        if (o < 0 || e < 0 || null < 0) _exit(126);
        dup2(null, 0);
        dup2(o, 1);
        dup2(e, 2);
        execvpe(argv[0], argv, envp.data());
        const char message[] = "prstk-char: cannot run ngspice\n";
        (void)!write(2, message, sizeof message - 1);
        _exit(127);
    }
    int status = 0;
    while (waitpid(pid, &status, 0) < 0)
        if (errno != EINTR) throw Error("deck " + deck + ": waitpid: " + std::strerror(errno));
    if (WIFSIGNALED(status))
        throw Error(fmt::format("deck {}: ngspice ended by signal {} (see {})", deck, WTERMSIG(status), dir));
    return WEXITSTATUS(status);
}

Run run_one(const Deck& deck, const fs::path& folder, const std::string& ngspice) {
    Run run;
    run.deck = deck.name;
    run.folder = folder.string();
    const auto start = std::chrono::steady_clock::now();
    const int status = spawn_ngspice(ngspice, folder, deck.name);
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    if (status == 126) throw Error("deck " + deck.name + ": cannot set up the run in " + run.folder);
    if (status == 127) throw Error("deck " + deck.name + ": cannot run \"" + ngspice + "\" (is ngspice on PATH?)");
    const std::string out = read_text(folder / "ngspice.out");
    const std::string err = read_text(folder / "ngspice.err");
    check_log(deck.name, out, "ngspice.out");
    check_log(deck.name, err, "ngspice.err");
    if (status != 0)
        throw Error(fmt::format("deck {}: ngspice exit status {} (see {})", deck.name, status, run.folder));
    if (out.find(kCompatibility) == std::string::npos)
        throw Error("deck " + deck.name + ": ngspice did not report \"" + kCompatibility +
                    "\"; the run's .spiceinit was not read");
    check_temperature(deck.name, out, deck.temp);
    run.prints = parse_prints(deck.name, out, deck.expected);
    return run;
}

}  // namespace

std::vector<Corner> load_corners(const std::string& path) {
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw Error("corners: cannot read " + path + ": " + std::string(e.description()));
    }
    const toml::array* list = table["corner"].as_array();
    if (!list || list->empty()) throw Error("corners: " + path + " has no [[corner]] table");
    std::vector<Corner> corners;
    std::set<std::string> names;
    for (std::size_t i = 0; i < list->size(); ++i) {
        const toml::table* t = list->get(i)->as_table();
        const std::string at = fmt::format("corners: {}: corner {}", path, i + 1);
        if (!t) throw Error(at + " is not a table");
        Corner c;
        const auto name = (*t)["name"].value<std::string>();
        const auto process = (*t)["process"].value<std::string>();
        const auto vdd = (*t)["vdd"].value<double>();
        const auto temp = (*t)["temp"].value<double>();
        if (!name) throw Error(at + " has no name");
        if (!process) throw Error(at + " (" + *name + ") has no process");
        if (!vdd) throw Error(at + " (" + *name + ") has no vdd");
        if (!temp) throw Error(at + " (" + *name + ") has no temp");
        if (*vdd <= 0 || *vdd > 2.0) throw Error(fmt::format("{} ({}): vdd = {} V is out of range", at, *name, *vdd));
        if (!identifier(*process)) throw Error(at + " (" + *name + "): process \"" + *process + "\" is no section name");
        if (!names.insert(*name).second) throw Error(at + ": corner " + *name + " given twice");
        corners.push_back({*name, *process, *vdd, *temp});
    }
    return corners;
}

std::string models_path() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set; the models are $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    const std::string path = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    std::error_code ec;
    if (!fs::is_regular_file(path, ec)) throw Error(path + ": no such file");
    return path;
}

Corner corner_named(const std::string& path, const std::string& name) {
    for (const Corner& c : load_corners(path))
        if (c.name == name) return c;
    throw Error("corner " + name + " is not in " + path);
}

std::string deck_head(const std::string& title, const Corner& corner) {
    if (title.find('\n') != std::string::npos) throw Error("deck title \"" + title + "\" holds a line break");
    return fmt::format("* {}\n.lib {} {}\n.option gmin=1e-15\n.temp {}\n", title, models_path(),
                       corner.process, corner.temp);
}

Prints parse_prints(const std::string& deck, const std::string& output,
                    const std::vector<std::string>& expected) {
    std::set<std::string> wanted;
    for (const std::string& name : expected) {
        if (!identifier(name)) throw Error("deck " + deck + ": \"" + name + "\" is no print name");
        if (!wanted.insert(lower(name)).second) throw Error("deck " + deck + ": " + name + " expected twice");
    }
    Prints prints;
    std::map<std::string, int> first_line;
    const std::vector<std::string> lines = lines_of(output);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::string line = trim(lines[i]);
        const std::string at = fmt::format("deck {}: line {}: ", deck, i + 1);

        // the first word, up to a space or '='
        const std::size_t end = line.find_first_of(" \t=");
        const std::string head = lower(line.substr(0, end));
        const std::size_t after = end == std::string::npos ? line.size() : line.find_first_not_of(" \t", end);
        const bool assignment = identifier(head) && after < line.size() && line[after] == '=';
        if (!wanted.count(head) && !assignment) continue;

        if (!wanted.count(head)) throw Error(at + "unexpected print line \"" + line + "\"");
        const std::string rest = after < line.size() && line[after] == '=' ? trim(line.substr(after + 1)) : "";
        const auto value = number(rest);
        if (!assignment || !value) throw Error(at + "garbled print line \"" + line + "\"");
        if (first_line.count(head))
            throw Error(fmt::format("{}{} printed again (first at line {})", at, head, first_line[head]));
        first_line[head] = static_cast<int>(i + 1);
        prints[head] = *value;
    }
    std::vector<std::string> missing;
    for (const std::string& name : expected)
        if (!prints.count(lower(name))) missing.push_back(name);
    if (!missing.empty()) {
        std::string list;
        for (std::size_t i = 0; i < missing.size() && i < 5; ++i) list += (i ? ", " : "") + missing[i];
        if (missing.size() > 5) list += fmt::format(" and {} more", missing.size() - 5);
        throw Error(fmt::format("deck {}: {} expected name{} not printed: {}", deck, missing.size(),
                                missing.size() == 1 ? "" : "s", list));
    }
    return prints;
}

void check_log(const std::string& deck, const std::string& output, const std::string& stream) {
    static const char* const marks[] = {"error",   "warning",   "failed",    "aborted",
                                        "could not", "singular", "not found", "no such",
                                        "too small", "unknown",  "cannot",    "fatal"};
    const std::vector<std::string> lines = lines_of(output);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::string l = lower(lines[i]);
        for (const char* mark : marks)
            if (l.find(mark) != std::string::npos)
                throw Error(fmt::format("deck {}: {} line {}: ngspice reports \"{}\"", deck, stream, i + 1,
                                        trim(lines[i])));
    }
}

void check_temperature(const std::string& deck, const std::string& output, double temp) {
    const std::string mark = "Doing analysis at TEMP = ";
    const std::vector<std::string> lines = lines_of(output);
    int seen = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::size_t at = lines[i].find(mark);
        if (at == std::string::npos) continue;
        std::string word;
        std::istringstream(lines[i].substr(at + mark.size())) >> word;
        const auto t = number(word);
        if (!t || std::fabs(*t - temp) > 1e-6)
            throw Error(fmt::format("deck {}: line {}: ngspice ran at \"{}\", the deck's corner is at {} C", deck,
                                    i + 1, trim(lines[i]), temp));
        ++seen;
    }
    if (seen == 0) throw Error(fmt::format("deck {}: ngspice reported no analysis temperature", deck));
}

std::vector<Run> run_decks(const std::vector<Deck>& decks, const RunOptions& options,
                           std::ostream& progress) {
    if (options.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", options.jobs));
    if (options.root.empty()) throw Error("run_decks: no run folder");
    std::set<std::string> names;
    for (const Deck& d : decks) {
        if (!identifier(d.name)) throw Error("deck name \"" + d.name + "\" is no plain name");
        if (!names.insert(d.name).second) throw Error("deck " + d.name + " given twice");
    }

    // fresh folders, each with its deck and .spiceinit
    std::vector<fs::path> folders;
    for (const Deck& d : decks) {
        const fs::path folder = fs::absolute(fs::path(options.root) / d.name);
        std::error_code ec;
        fs::remove_all(folder, ec);
        fs::create_directories(folder, ec);
        if (ec) throw Error("deck " + d.name + ": cannot make " + folder.string() + ": " + ec.message());
        write_text(folder / "deck.sp", d.text);
        write_text(folder / ".spiceinit", kSpiceinit);
        folders.push_back(folder);
    }

    std::vector<Run> runs(decks.size());
    std::vector<std::exception_ptr> failures(decks.size());
    std::atomic<std::size_t> next{0};
    std::mutex print;
    auto worker = [&] {
        for (std::size_t i = next++; i < decks.size(); i = next++) {
            {
                std::lock_guard<std::mutex> lock(print);
                progress << "deck " << decks[i].name << ": ngspice started in " << folders[i].string() << "\n"
                         << std::flush;
            }
            try {
                runs[i] = run_one(decks[i], folders[i], options.ngspice);
                std::lock_guard<std::mutex> lock(print);
                progress << fmt::format("deck {}: {} names printed, {:.1f} s\n", decks[i].name,
                                        runs[i].prints.size(), runs[i].seconds)
                         << std::flush;
            } catch (...) {
                failures[i] = std::current_exception();
                std::lock_guard<std::mutex> lock(print);
                progress << "deck " << decks[i].name << ": failed\n" << std::flush;
            }
        }
    };
    const std::size_t count = std::min<std::size_t>(static_cast<std::size_t>(options.jobs), decks.size());
    std::vector<std::thread> workers;
    for (std::size_t w = 0; w < count; ++w) workers.emplace_back(worker);
    for (std::thread& t : workers) t.join();
    for (const std::exception_ptr& f : failures)
        if (f) std::rethrow_exception(f);
    return runs;
}

}  // namespace prstk
