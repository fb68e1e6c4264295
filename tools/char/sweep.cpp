// prstk-char sweep: a cell's standby vector in two passes
#include "char/sweep.hpp"

#include "char/datasheet.hpp"
#include "char/extracted.hpp"
#include "char/junction.hpp"
#include "common/error.hpp"

#include <fmt/format.h>
#include <fmt/ranges.h>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <ostream>
#include <set>
#include <sstream>

namespace prstk {

const std::string kSweepTt = "tt_025C_1v80";
const std::string kSweepSs = "ss_100C_1v60";

namespace {

namespace fs = std::filesystem;
using Clock = std::chrono::steady_clock;

const std::vector<std::string> kSupplies = {"VGND", "VNB", "VPB", "VPWR"};
// an output within this share of VDD of its value
constexpr double kOutputSlack = 0.1;

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
    return std::find(list.begin(), list.end(), item) != list.end();
}

double seconds_since(Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); }

std::string point_id(const SweepPoint& p) {
    return "v" + p.bits + (p.sleep == Sleep::asleep ? "s" : p.sleep == Sleep::awake ? "w" : "");
}

// "Y=1 X=0" -> "Y1_X0", for folder and deck names
std::string variant_id(const std::string& variant) {
    std::string id;
    for (char c : variant) {
        if (c == '=') continue;
        id += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
    }
    return id;
}

// what a variant's sleep devices are, from its rests
std::string variant_devices(const VectorCall& call) {
    std::string text;
    for (const auto& [stage, value] : call.rests)
        text += fmt::format("{}{} {}", text.empty() ? "" : ", ", value ? "nfet footer under" : "pfet header over", stage);
    return text;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(path.string() + ": cannot open for reading");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::error_code ec;
    if (path.has_parent_path()) fs::create_directories(path.parent_path(), ec);
    std::ofstream out(path, std::ios::binary);
    out << text;
    out.close();
    if (!out) throw Error(path.string() + ": cannot write");
}

std::string last_lines(const std::string& text, std::size_t count) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) lines.push_back(line);
    std::string out;
    for (std::size_t i = lines.size() > count ? lines.size() - count : 0; i < lines.size(); ++i) out += "\n  " + lines[i];
    return out;
}

// four significant digits, trailing zeros kept (0.1846, 1.510, 10.23)
std::string pw(double v) {
    if (v == 0 || !std::isfinite(v)) return fmt::format("{}", v);
    const int places = std::max(0, 3 - static_cast<int>(std::floor(std::log10(std::fabs(v)))));
    return fmt::format("{:.{}f}", v, places);
}

const SweepFigure* find_figure(const std::vector<SweepFigure>& figures, const std::string& bits, Sleep sleep) {
    for (const SweepFigure& f : figures)
        if (f.bits == bits && f.sleep == sleep) return &f;
    return nullptr;
}

void markdown(std::ostream& out, const std::vector<std::string>& head, const std::vector<std::vector<std::string>>& rows) {
    out << "|";
    for (const std::string& h : head) out << " " << h << " |";
    out << "\n|";
    for (std::size_t i = 0; i < head.size(); ++i) out << "---|";
    out << "\n";
    for (const auto& row : rows) {
        out << "|";
        for (const std::string& c : row) out << " " << c << " |";
        out << "\n";
    }
}

// one sleep variant of the cell and the vectors it serves
struct Variant {
    std::string name;  // "Y=1"
    std::string id;    // "Y1"
    std::string devices;
    std::vector<std::string> vectors;
    Subckt schematic;
    std::string schematic_path;
    SweepNetlist netlist;
    std::string placed_for;
    SweepNetlist placed;
};

struct DeckRecord {
    std::string pass;
    std::string deck;
    std::size_t instances = 0;
    double seconds = 0;
};

// a pass's figures at both corners
struct PassFigures {
    std::string name;
    std::vector<SweepFigure> tt, ss;
    double seconds = 0;
};

void run_pass_decks(const std::string& pass, const std::vector<SweepDeck>& decks, const fs::path& root,
                    const SweepOptions& o, std::ostream& out, std::vector<DeckRecord>& records, PassFigures& figures) {
    std::vector<Deck> plain;
    for (const SweepDeck& d : decks) plain.push_back(d.deck);
    const std::vector<Run> runs = run_decks(plain, {root.string(), o.jobs, o.ngspice}, out);
    for (std::size_t i = 0; i < decks.size(); ++i) {
        const std::vector<SweepFigure> read = read_sweep(decks[i], runs[i].prints);
        std::vector<SweepFigure>& into = decks[i].corner.name == kSweepTt ? figures.tt : figures.ss;
        into.insert(into.end(), read.begin(), read.end());
        records.push_back({pass, decks[i].deck.name, decks[i].points.size(), runs[i].seconds});
    }
}

const VectorCall& call_of(const std::vector<VectorCall>& calls, const std::string& bits) {
    for (const VectorCall& c : calls)
        if (c.bits == bits) return c;
    throw Error("no vector " + bits);
}

std::vector<std::string> candidates_among(const std::vector<VectorCall>& calls, const std::vector<std::string>& vectors) {
    std::vector<std::string> out;
    for (const std::string& v : vectors)
        if (call_of(calls, v).candidate()) out.push_back(v);
    return out;
}

std::string may_take(const VectorCall& c) {
    if (c.candidate()) return "yes";
    if (!c.footer_side) return "no, header-side";
    return "no, a chain cannot hold it";
}

// every figure of a pass, one line a vector
void print_pass(std::ostream& out, const std::string& title, const std::vector<VectorCall>& calls,
                const std::vector<std::string>& vectors, const PassFigures& f, bool sleeps) {
    out << title << ", pW:\n";
    for (const std::string& v : vectors) {
        const VectorCall& c = call_of(calls, v);
        if (!sleeps) {
            const SweepFigure* tt = find_figure(f.tt, v, Sleep::none);
            const SweepFigure* ss = find_figure(f.ss, v, Sleep::none);
            out << fmt::format("  {}  tt {:>9}  ss {:>9}  sum {:>9}\n", v, pw(tt->pw), pw(ss->pw), pw(tt->pw + ss->pw));
            continue;
        }
        const SweepFigure* stt = find_figure(f.tt, v, Sleep::asleep);
        const SweepFigure* sss = find_figure(f.ss, v, Sleep::asleep);
        const SweepFigure* wtt = find_figure(f.tt, v, Sleep::awake);
        const SweepFigure* wss = find_figure(f.ss, v, Sleep::awake);
        out << fmt::format("  {}  {:<6} asleep tt {:>9} ss {:>9} sum {:>9}   awake tt {:>9} ss {:>9}   {}\n", v,
                           c.variant, pw(stt->pw), pw(sss->pw), pw(stt->pw + sss->pw), pw(wtt->pw), pw(wss->pw),
                           may_take(c));
    }
}

std::vector<std::string> figure_row(const PassFigures& f, const std::string& v) {
    const SweepFigure* stt = find_figure(f.tt, v, Sleep::asleep);
    const SweepFigure* sss = find_figure(f.ss, v, Sleep::asleep);
    const SweepFigure* wtt = find_figure(f.tt, v, Sleep::awake);
    const SweepFigure* wss = find_figure(f.ss, v, Sleep::awake);
    return {pw(stt->pw), pw(sss->pw), pw(stt->pw + sss->pw), pw(wtt->pw), pw(wss->pw)};
}

}  // namespace

void run_program(const std::vector<std::string>& args, const std::string& log_file, const std::string& what) {
    const fs::path log(log_file);
    std::error_code ec;
    fs::create_directories(log.parent_path(), ec);
    const std::string log_path = log.string();
    std::vector<std::string> copy = args;
    std::vector<char*> argv;
    for (std::string& a : copy) argv.push_back(a.data());
    argv.push_back(nullptr);

    const pid_t pid = fork();
    if (pid < 0) throw Error(what + ": cannot fork: " + std::strerror(errno));
    if (pid == 0) {
        const int o = open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        const int null = open("/dev/null", O_RDONLY);
        if (o < 0 || null < 0) _exit(126);
        dup2(null, 0);
        dup2(o, 1);
        dup2(o, 2);
        execvp(argv[0], argv.data());
        const char message[] = "prstk-char: cannot run the program\n";
        (void)!write(2, message, sizeof message - 1);
        _exit(127);
    }
    int status = 0;
    while (waitpid(pid, &status, 0) < 0)
        if (errno != EINTR) throw Error(what + ": waitpid: " + std::strerror(errno));
    if (WIFSIGNALED(status)) throw Error(fmt::format("{}: {} ended by signal {} (see {})", what, args[0], WTERMSIG(status), log_path));
    const int code = WEXITSTATUS(status);
    if (code == 127) throw Error(fmt::format("{}: cannot run \"{}\"", what, args[0]));
    if (code != 0)
        throw Error(fmt::format("{}: {} exit status {} (see {}):{}", what, args[0], code, log_path,
                                last_lines(read_text(log), 5)));
}

const char* sleep_name(Sleep s) {
    switch (s) {
        case Sleep::asleep: return "asleep";
        case Sleep::awake: return "awake";
        case Sleep::none: return "-";
    }
    return "";
}

SweepNetlist write_schematic_netlist(const Subckt& cdl, const std::string& path, const std::string& title) {
    if (title.find('\n') != std::string::npos) throw Error("netlist title \"" + title + "\" holds a line break");
    std::ostringstream text;
    text << "* " << title << "\n.subckt " << cdl.name;
    for (const std::string& p : cdl.ports) text << " " << p;
    text << "\n";
    for (const Device& d : cdl.devices)
        text << fmt::format("X{} {} {} {} {} sky130_fd_pr__{} w={} l={}\n", d.name, d.d, d.g, d.s, d.b, d.model, d.w_um,
                            d.l_um);
    text << ".ends " << cdl.name << "\n";
    write_text(path, text.str());
    return {cdl.name, fs::absolute(path).string(), cdl.ports};
}

SweepNetlist read_geometry_netlist(const std::string& path, const std::string& cell) {
    const ExtractedCell c = read_extracted(path, cell);
    return {cell, fs::absolute(path).string(), c.ports};
}

void require_same_devices(const Subckt& schematic, const std::string& schematic_path, const std::string& netlist_path,
                          const std::string& cell) {
    const ExtractedCell netlist = read_extracted(netlist_path, cell);
    std::map<std::string, std::pair<double, double>> widths;  // model and gate -> W there, W here
    for (const Device& d : schematic.devices) widths[d.model + " gated by " + lower(d.g)].first += d.w_um;
    for (const ExtractedDevice& d : netlist.devices) {
        const std::string model = d.model.substr(d.model.rfind("__") + 2);
        widths[model + " gated by " + lower(d.g)].second += d.params.at("w");
    }
    std::string differences;
    for (const auto& [key, w] : widths)
        if (std::fabs(w.first - w.second) > 1e-6)
            differences += fmt::format("; {}: {} um in the schematic, {} um here", key, w.first, w.second);
    if (!differences.empty())
        throw Error(netlist_path + ": not the variant of " + schematic_path + differences);
}

Recipe kit_recipe(const Recipe& recipe, const std::string& kit, const std::vector<std::string>& kit_inputs,
                  const std::vector<std::pair<std::string, std::string>>& outputs) {
    std::vector<std::string> mine = recipe.inputs, theirs = kit_inputs;
    std::sort(mine.begin(), mine.end());
    std::sort(theirs.begin(), theirs.end());
    if (mine != theirs)
        throw Error(fmt::format("{} has inputs {}, {} has {}; the sweep sets the same vector on both", kit,
                                fmt::join(kit_inputs, " "), recipe.cell, fmt::join(recipe.inputs, " ")));
    Recipe k;
    k.cell = kit;
    k.inputs = recipe.inputs;
    if (outputs.empty()) throw Error(kit + ": no output");
    for (const auto& [output, function] : outputs) {
        if (k.function.count(output)) throw Error(fmt::format("{}: output {} given twice", kit, output));
        k.outputs.push_back(output);
        k.function[output] = function;
    }
    k.stages = k.outputs;
    k.vector = recipe.vector;
    return k;
}

SweepDeck sweep_deck(const std::string& name, const Corner& corner, const SweepNetlist& netlist, const Recipe& recipe,
                     const std::vector<VectorCall>& calls, const std::vector<SweepPoint>& points) {
    const bool has_sleep = contains(netlist.ports, "SLEEP");
    for (const std::string& port : netlist.ports)
        if (!contains(recipe.inputs, port) && !contains(recipe.outputs, port) && !contains(kSupplies, port) &&
            port != "SLEEP")
            throw Error(fmt::format("{}: port {} of {} is not a pin of the recipe", netlist.path, port, netlist.cell));
    for (const std::vector<std::string>* list : {&recipe.inputs, &recipe.outputs, &kSupplies})
        for (const std::string& pin : *list)
            if (!contains(netlist.ports, pin))
                throw Error(fmt::format("{}: {} has no port {}", netlist.path, netlist.cell, pin));

    SweepDeck s;
    s.corner = corner;
    s.netlist = netlist;
    s.points = points;
    s.deck.name = name;
    s.deck.temp = corner.temp;
    std::ostringstream text, control;
    text << deck_head(fmt::format("prstk-char sweep: {} at {}", netlist.cell, corner.name), corner);
    text << ".include " << netlist.path << "\n";
    control << "\n.control\nop\n";
    auto print = [&](const std::string& id, const std::string& expression) {
        control << "let " << id << " = " << expression << "\nprint " << id << "\n";
        s.deck.expected.push_back(id);
    };

    std::set<std::string> ids;
    for (const SweepPoint& p : points) {
        if ((p.sleep == Sleep::none) == has_sleep)
            throw Error(fmt::format("deck {}: {} {} SLEEP port, so it takes no {} point", name, netlist.cell,
                                    has_sleep ? "has a" : "has no", p.sleep == Sleep::none ? "plain" : sleep_name(p.sleep)));
        const std::string id = point_id(p);
        if (!ids.insert(id).second) throw Error(fmt::format("deck {}: point {} {} given twice", name, p.bits, sleep_name(p.sleep)));
        const std::map<std::string, int> levels = vector_levels(recipe, p.bits);
        s.expected[p.bits] = call_of(calls, p.bits).outputs;

        text << fmt::format("\n* {} at {} = {}{}\n", netlist.cell, fmt::join(recipe.inputs, " "), p.bits,
                            p.sleep == Sleep::none ? "" : std::string(", ") + sleep_name(p.sleep));
        std::string nets;
        for (const std::string& port : netlist.ports) {
            const std::string net = lower(id + "_" + port);
            nets += " " + net;
            if (contains(recipe.outputs, port)) continue;
            bool high = port == "VPWR" || port == "VPB";
            if (levels.count(port)) high = levels.at(port) == 1;
            if (port == "SLEEP") high = p.sleep == Sleep::asleep;
            text << fmt::format("v{} {} 0 {}\n", net, net, high ? corner.vdd : 0.0);
        }
        text << "x" << id << nets << " " << netlist.cell << "\n";
        print(id + "_ivpwr", lower("i(v" + id + "_VPWR)"));
        print(id + "_ivpb", lower("i(v" + id + "_VPB)"));
        for (const std::string& output : recipe.outputs) print(lower(id + "_v" + output), lower("v(" + id + "_" + output + ")"));
    }
    control << ".endc\n.end\n";
    s.deck.text = text.str() + control.str();
    return s;
}

std::vector<SweepFigure> read_sweep(const SweepDeck& deck, const Prints& prints) {
    auto value = [&](const std::string& name) {
        const auto it = prints.find(lower(name));
        if (it == prints.end()) throw Error("deck " + deck.deck.name + ": no print named " + name);
        return it->second;
    };
    const double vdd = deck.corner.vdd;
    std::vector<SweepFigure> out;
    for (const SweepPoint& p : deck.points) {
        const std::string id = point_id(p);
        const std::string what = fmt::format("{} {} at {}{}", deck.corner.name, deck.netlist.cell, p.bits,
                                             p.sleep == Sleep::none ? "" : std::string(" ") + sleep_name(p.sleep));
        SweepFigure f;
        f.bits = p.bits;
        f.sleep = p.sleep;
        f.pw = leakage_pw(what, vdd, value(id + "_ivpwr"), value(id + "_ivpb"));
        for (const auto& [output, level] : deck.expected.at(p.bits)) {
            const double v = value(id + "_v" + output);
            if (std::fabs(v - level * vdd) > kOutputSlack * vdd)
                throw Error(fmt::format("{}: {} rests at {:.4f} V, the vector calls for {}", what, output, v,
                                        level ? "VDD" : "0 V"));
            f.outputs_v[output] = v;
        }
        out.push_back(std::move(f));
    }
    return out;
}

std::vector<RankRow> rank_rows(const std::vector<std::string>& vectors, Sleep sleep,
                               const std::vector<SweepFigure>& tt, const std::vector<SweepFigure>& ss) {
    auto one = [&](const std::vector<SweepFigure>& figures, const std::string& bits, const std::string& corner) {
        const SweepFigure* found = nullptr;
        for (const SweepFigure& f : figures) {
            if (f.bits != bits || f.sleep != sleep) continue;
            if (found) throw Error(fmt::format("vector {} has two {} figures at {}", bits, sleep_name(sleep), corner));
            found = &f;
        }
        if (!found) throw Error(fmt::format("vector {} has no {} figure at {}", bits, sleep_name(sleep), corner));
        return found->pw;
    };
    std::vector<RankRow> rows;
    for (const std::string& v : vectors) rows.push_back({v, one(tt, v, kSweepTt), one(ss, v, kSweepSs)});
    return rows;
}

void run_sweep(const SweepOptions& o, std::ostream& out) {
    const auto start = Clock::now();
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    const Recipe recipe = read_recipe(o.recipe);
    if (recipe.cell != o.cell) throw Error("recipe " + o.recipe + " is for " + recipe.cell + ", not " + o.cell);
    const Subckt core = read_cdl(o.core, o.cell);
    const std::vector<VectorCall> calls = vector_calls(recipe, &core);
    Corner tt, ss;
    {
        const std::vector<Corner> corners = load_corners(o.limits);
        auto pick = [&](const std::string& name) {
            for (const Corner& c : corners)
                if (c.name == name) return c;
            throw Error(o.limits + " has no corner " + name + ", which the vector rule needs");
        };
        tt = pick(kSweepTt);
        ss = pick(kSweepSs);
    }
    std::string recipe_bits;
    for (const std::string& in : recipe.inputs) recipe_bits += static_cast<char>('0' + recipe.vector.at(in));

    // clear the work folder and old reports
    const fs::path dir(o.out);
    const fs::path work = dir / o.cell;
    std::error_code ec;
    fs::remove_all(work, ec);
    fs::remove(dir / (o.cell + ".csv"), ec);
    fs::remove(dir / (o.cell + ".md"), ec);
    fs::create_directories(work, ec);
    if (ec) throw Error("cannot make " + work.string() + ": " + ec.message());

    const std::string inputs = fmt::format("{}", fmt::join(recipe.inputs, " "));
    out << fmt::format("prstk-char sweep: {}, {} vectors of {}, {} worker{}\n", o.cell, calls.size(), inputs, o.jobs,
                       o.jobs == 1 ? "" : "s");
    out << "what each vector calls for:\n";
    for (const VectorCall& c : calls)
        out << fmt::format("  {}  {:<6} {:<24} {}\n", c.bits, c.variant, variant_devices(c), may_take(c));

    std::vector<DeckRecord> records;
    std::vector<std::string> port_order = recipe.inputs;
    for (const char* p : {"SLEEP", "VGND", "VNB", "VPB", "VPWR"}) port_order.push_back(p);
    port_order.insert(port_order.end(), recipe.outputs.begin(), recipe.outputs.end());

    // rank the schematics (pass 1)
    PassFigures pass1{"schematic"};
    std::vector<Variant> variants;
    const auto pass1_start = Clock::now();
    out << "pass 1: prstk-stack for every vector\n";
    for (const VectorCall& c : calls) {
        const fs::path cdl = work / "pass1" / "stack" / (c.bits + ".cdl");
        const fs::path log = work / "pass1" / "stack" / (c.bits + ".log");
        std::vector<std::string> args = {o.stack, "--core", o.core, "--recipe", o.recipe, "--cell", o.cell,
                                         "--vector", c.bits, "--out", cdl.string()};
        try {
            run_program(args, log, "prstk-stack at " + c.bits);
        } catch (const Error&) {
            // A split that the vector's polarity cannot take (the AOI21's pull-up shares B1's
            // pfet between its branches) is a variant of the other side: one device a stage.
            std::ifstream l(log);
            std::stringstream text;
            text << l.rdbuf();
            if (!recipe.sleep.split || text.str().find("sleep.split:") == std::string::npos) throw;
            args.push_back("--unsplit");
            run_program(args, log, "prstk-stack --unsplit at " + c.bits);
            out << fmt::format("  {}: the recipe's split does not fit this variant; one sleep device a stage\n", c.bits);
        }
        const Subckt stacked = read_cdl(cdl.string(), o.cell);
        if (stacked.ports != port_order)
            throw Error(fmt::format("{}: ports {}, not {}", cdl.string(), fmt::join(stacked.ports, " "),
                                    fmt::join(port_order, " ")));
        Recipe at = recipe;
        at.vector = vector_levels(recipe, c.bits);
        const std::map<std::string, Rest> rests = resting_values(stacked, at);
        for (const auto& [output, level] : c.outputs) {
            const auto rest = rests.find(output);
            if (rest == rests.end()) throw Error(fmt::format("{}: no device on the output {}", cdl.string(), output));
            if (rest->second != (level ? Rest::high : Rest::low))
                throw Error(fmt::format("{}: asleep at {}, {} rests {}, the vector calls for {}", cdl.string(), c.bits,
                                        output, rest_name(rest->second), level ? "high" : "low"));
        }

        auto same = std::find_if(variants.begin(), variants.end(), [&](const Variant& v) { return v.name == c.variant; });
        if (same == variants.end()) {
            Variant v;
            v.name = c.variant;
            v.id = variant_id(c.variant);
            v.devices = variant_devices(c);
            v.schematic = stacked;
            v.schematic_path = cdl.string();
            variants.push_back(std::move(v));
            same = variants.end() - 1;
        } else {
            std::ostringstream a, b;
            write_cdl(a, same->schematic, {});
            write_cdl(b, stacked, {});
            if (a.str() != b.str())
                throw Error(fmt::format("prstk-stack wrote other devices at {} than at {}, which call for the same "
                                        "variant {} ({} and {})",
                                        c.bits, same->vectors.front(), c.variant, cdl.string(), same->schematic_path));
        }
        same->vectors.push_back(c.bits);
        out << fmt::format("  {}: {} -> {}\n", c.bits, c.variant, cdl.string());
    }
    std::vector<SweepDeck> decks;
    for (Variant& v : variants) {
        v.netlist = write_schematic_netlist(v.schematic, (work / "pass1" / (v.id + ".spice")).string(),
                                            fmt::format("{}, variant {}, from {} (prstk-char sweep)", o.cell, v.name,
                                                        v.schematic_path));
        std::vector<SweepPoint> points;
        for (const std::string& bits : v.vectors)
            for (Sleep s : {Sleep::asleep, Sleep::awake}) points.push_back({bits, s});
        for (const Corner* c : {&tt, &ss})
            decks.push_back(sweep_deck("schematic_" + v.id + "_" + c->name, *c, v.netlist, recipe, calls, points));
    }
    run_pass_decks("schematic", decks, work / "pass1" / "runs", o, out, records, pass1);
    pass1.seconds = seconds_since(pass1_start);
    print_pass(out, "pass 1, schematic netlists without geometry", calls, every_vector(recipe.inputs.size()), pass1, true);

    // pick the variants to place
    std::vector<std::string> pass1_candidates;
    for (const VectorCall& c : calls)
        if (c.candidate()) pass1_candidates.push_back(c.bits);
    const std::vector<RankRow> pass1_rows = rank_rows(pass1_candidates, Sleep::asleep, pass1.tt, pass1.ss);
    const RuleChoice lead = choose_vector(pass1_rows);
    double least = pass1_rows.front().sum();
    for (const RankRow& r : pass1_rows) least = std::min(least, r.sum());
    out << "pass 1 leads with " << lead.why << "\n";
    std::vector<Variant*> placed;
    std::map<std::string, std::string> placed_why;
    for (const VariantPlacement& p : variants_to_place(calls, pass1_rows)) {
        Variant& v = *std::find_if(variants.begin(), variants.end(), [&](const Variant& x) { return x.name == p.variant; });
        v.placed_for = p.vector;
        placed_why[v.name] = p.leading ? "the leading variant"
                                       : fmt::format("its least sum {} pW lies within 15% of the least, {} pW",
                                                     pw(p.least_sum), pw(least));
        placed.push_back(&v);
    }

    // rank the placed variants (pass 2)
    PassFigures pass2{"placed"};
    const auto pass2_start = Clock::now();
    decks.clear();
    std::vector<std::string> pass2_vectors;
    for (Variant* v : placed) {
        const fs::path folder = work / "pass2" / v->id;
        const fs::path spice = folder / (o.cell + ".spice");
        out << fmt::format("pass 2: prstk-place, variant {} ({}) placed for {}\n", v->name, placed_why[v->name],
                           v->placed_for);
        run_program({o.place, "--cdl", v->schematic_path, "--cell", o.cell, "--recipe", o.recipe, "--vector",
                     v->placed_for, "--spice", spice.string(), "--no-route"},
                    folder / "place.log", "prstk-place of variant " + v->name);
        require_same_devices(v->schematic, v->schematic_path, spice.string(), o.cell);
        v->placed = read_geometry_netlist(spice.string(), o.cell);
        std::vector<SweepPoint> points;
        for (const std::string& bits : v->vectors)
            for (Sleep s : {Sleep::asleep, Sleep::awake}) points.push_back({bits, s});
        for (const Corner* c : {&tt, &ss})
            decks.push_back(sweep_deck("placed_" + v->id + "_" + c->name, *c, v->placed, recipe, calls, points));
        pass2_vectors.insert(pass2_vectors.end(), v->vectors.begin(), v->vectors.end());
    }
    std::sort(pass2_vectors.begin(), pass2_vectors.end());
    run_pass_decks("placed", decks, work / "pass2" / "runs", o, out, records, pass2);
    pass2.seconds = seconds_since(pass2_start);
    print_pass(out, "pass 2, placed netlists", calls, pass2_vectors, pass2, true);

    const std::vector<std::string> pass2_candidates = candidates_among(calls, pass2_vectors);
    const std::vector<RankRow> pass2_rows = rank_rows(pass2_candidates, Sleep::asleep, pass2.tt, pass2.ss);
    const RuleChoice choice = choose_vector(pass2_rows);
    const RankRow chosen = pass2_rows[choice.index];
    const VectorCall& chosen_call = call_of(calls, chosen.bits);
    const Variant& built = *std::find_if(variants.begin(), variants.end(),
                                         [&](const Variant& v) { return v.name == chosen_call.variant; });
    out << "pass 2 chooses " << choice.why << "\n";

    // confirm on the extracted netlist
    PassFigures extracted{"extracted"}, kit{"kit"};
    const auto extracted_start = Clock::now();
    const fs::path extracted_path = fs::path(o.extracted) / (o.cell + ".spice");
    out << "confirmation on " << extracted_path.string() << "\n";
    require_same_devices(built.schematic, built.schematic_path, extracted_path.string(), o.cell);
    const SweepNetlist extracted_netlist = read_geometry_netlist(extracted_path.string(), o.cell);
    decks.clear();
    {
        std::vector<SweepPoint> points;
        for (const std::string& bits : built.vectors)
            for (Sleep s : {Sleep::asleep, Sleep::awake}) points.push_back({bits, s});
        for (const Corner* c : {&tt, &ss})
            decks.push_back(sweep_deck("extracted_" + c->name, *c, extracted_netlist, recipe, calls, points));
    }
    std::vector<SweepDeck> kit_decks;
    std::vector<std::string> all = every_vector(recipe.inputs.size());
    if (!o.kit.empty()) {
        const fs::path kit_path = fs::path(o.extracted) / (o.kit + ".spice");
        const SweepNetlist kit_netlist = read_geometry_netlist(kit_path.string(), o.kit);
        if (contains(kit_netlist.ports, "SLEEP")) throw Error(kit_path.string() + ": the kit cell has a SLEEP port");
        std::string liberty = o.kit_liberty;
        if (liberty.empty()) {
            const char* root = std::getenv("PDK_ROOT");
            if (!root || !*root) throw Error("PDK_ROOT is not set; the kit's Liberty gives the kit cell's pins");
            liberty = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + kSweepTt + ".lib";
        }
        const KitPins pins = read_kit_outputs(liberty, o.kit);
        const Recipe kit_cell = kit_recipe(recipe, o.kit, pins.inputs, pins.outputs);
        const std::vector<VectorCall> kit_calls = vector_calls(kit_cell, nullptr);
        for (const auto& [output, function] : pins.outputs)
            out << fmt::format("{} beside: output {} = {}, from {}\n", o.kit, output, function, liberty);
        std::vector<SweepPoint> points;
        for (const std::string& bits : all) points.push_back({bits, Sleep::none});
        for (const Corner* c : {&tt, &ss})
            kit_decks.push_back(sweep_deck("kit_" + c->name, *c, kit_netlist, kit_cell, kit_calls, points));
    }
    {
        std::vector<SweepDeck> both = decks;
        both.insert(both.end(), kit_decks.begin(), kit_decks.end());
        std::vector<DeckRecord> local;
        PassFigures joined;
        run_pass_decks("extracted", both, work / "extracted" / "runs", o, out, local, joined);
        for (DeckRecord& r : local) {
            if (r.deck.rfind("kit_", 0) == 0) r.pass = "kit";
            records.push_back(r);
        }
        for (const SweepFigure& f : joined.tt) (f.sleep == Sleep::none ? kit.tt : extracted.tt).push_back(f);
        for (const SweepFigure& f : joined.ss) (f.sleep == Sleep::none ? kit.ss : extracted.ss).push_back(f);
    }
    extracted.seconds = seconds_since(extracted_start);
    print_pass(out, "extracted netlist of the built cell", calls, built.vectors, extracted, true);
    if (!o.kit.empty()) print_pass(out, o.kit + ", extracted", calls, all, kit, false);

    const std::vector<RankRow> extracted_rows =
        rank_rows(candidates_among(calls, built.vectors), Sleep::asleep, extracted.tt, extracted.ss);
    const std::string confirmation = confirm_extracted(chosen.bits, chosen.ss_pw, extracted_rows);
    out << "confirmed: " << confirmation << "\n";

    // write CELL.csv
    const std::string csv_path = (dir / (o.cell + ".csv")).string();
    std::ostringstream csv;
    csv << "# generated by " << o.command << "; do not edit\n";
    csv << "pass,cell,vector,variant,may_take,state," << kSweepTt << "_pw," << kSweepSs << "_pw,sum_pw,chosen\n";
    auto csv_rows = [&](const PassFigures& f, const std::string& cell, const std::vector<std::string>& vectors,
                        std::vector<Sleep> states) {
        for (const std::string& v : vectors)
            for (Sleep s : states) {
                const SweepFigure* a = find_figure(f.tt, v, s);
                const SweepFigure* b = find_figure(f.ss, v, s);
                const VectorCall& c = call_of(calls, v);
                const bool sleeps = s != Sleep::none;
                csv << fmt::format("{},{},{},{},{},{},{:.6g},{:.6g},{:.6g},{}\n", f.name, cell, v,
                                   sleeps ? c.variant : "-", sleeps ? (c.candidate() ? "yes" : "no") : "-",
                                   sleep_name(s), a->pw, b->pw, a->pw + b->pw,
                                   sleeps && f.name == "placed" && v == chosen.bits && s == Sleep::asleep ? "yes" : "no");
            }
    };
    csv_rows(pass1, o.cell, all, {Sleep::asleep, Sleep::awake});
    csv_rows(pass2, o.cell, pass2_vectors, {Sleep::asleep, Sleep::awake});
    csv_rows(extracted, o.cell, built.vectors, {Sleep::asleep, Sleep::awake});
    if (!o.kit.empty()) csv_rows(kit, o.kit, all, {Sleep::none});

    // write CELL.md
    std::ostringstream md;
    md << "<!-- generated by " << o.command << "; do not edit -->\n\n";
    md << "# Standby vector of " << o.cell << "\n\n";
    md << "## What each vector calls for\n\n";
    {
        std::vector<std::vector<std::string>> rows;
        for (const VectorCall& c : calls) {
            std::string outs;
            for (const auto& [name, level] : c.outputs) outs += fmt::format("{}{}={}", outs.empty() ? "" : " ", name, level);
            const auto p = std::find_if(placed.begin(), placed.end(), [&](const Variant* v) { return v->name == c.variant; });
            rows.push_back({c.bits, outs, c.variant, variant_devices(c), may_take(c),
                            p == placed.end() ? "no" : "yes, placed for " + (*p)->placed_for});
        }
        markdown(md, {inputs, "outputs", "variant", "sleep devices", "may take", "pass 2"}, rows);
    }
    const std::vector<std::string> head = {inputs,        "variant",       "asleep tt, pW", "asleep ss, pW",
                                           "asleep sum, pW", "awake tt, pW", "awake ss, pW"};
    auto figure_table = [&](const PassFigures& f, const std::vector<std::string>& vectors) {
        std::vector<std::vector<std::string>> rows;
        for (const std::string& v : vectors) {
            std::vector<std::string> row = {v, call_of(calls, v).variant};
            for (const std::string& cell : figure_row(f, v)) row.push_back(cell);
            rows.push_back(row);
        }
        markdown(md, head, rows);
    };
    md << "\n## Pass 1, schematic netlists\n\n";
    md << "Each variant is prstk-stack's schematic, with no diffusion geometry. tt is " << kSweepTt << " and ss is "
       << kSweepSs << ".\n\n";
    figure_table(pass1, all);
    md << "\nThe lead: " << lead.why << ".\n";
    md << "\n## Pass 2, placed netlists\n\n";
    for (const Variant* v : placed)
        md << fmt::format("Variant {} ({}) was placed by prstk-place for {}.\n", v->name, placed_why.at(v->name),
                          v->placed_for);
    md << "\n";
    figure_table(pass2, pass2_vectors);
    md << "\n## Extracted netlist of the built cell\n\n";
    md << "The netlist is " << extracted_path.string() << ", of variant " << built.name << ".\n\n";
    figure_table(extracted, built.vectors);
    if (!o.kit.empty()) {
        md << "\n## " << o.kit << " beside\n\n";
        md << "The kit cell's extracted netlist has no sleep input.\n\n";
        std::vector<std::vector<std::string>> rows;
        double sum_tt = 0, sum_ss = 0;
        std::vector<RankRow> kit_rows = rank_rows(all, Sleep::none, kit.tt, kit.ss);
        for (const RankRow& r : kit_rows) {
            rows.push_back({r.bits, pw(r.tt_pw), pw(r.ss_pw), pw(r.sum())});
            sum_tt += r.tt_pw;
            sum_ss += r.ss_pw;
        }
        const double n = static_cast<double>(kit_rows.size());
        rows.push_back({"mean", pw(sum_tt / n), pw(sum_ss / n), pw((sum_tt + sum_ss) / n)});
        markdown(md, {inputs, "tt, pW", "ss, pW", "sum, pW"}, rows);
    }
    md << "\n## Chosen vector\n\n";
    markdown(md, {"item", "value"},
             {{"vector", chosen.bits},
              {"variant", built.name + ", " + built.devices},
              {"why", choice.why},
              {"confirmation", confirmation},
              {"recipe", recipe_bits == chosen.bits ? "holds " + recipe_bits
                         : o.write_recipe       ? "held " + recipe_bits + ", now " + chosen.bits
                                                : "holds " + recipe_bits + "; run with --write-recipe to write " + chosen.bits}});
    md << "\n## Runs\n\n";
    {
        std::vector<std::vector<std::string>> rows;
        for (const DeckRecord& r : records)
            rows.push_back({r.pass, r.deck, fmt::format("{}", r.instances), fmt::format("{:.1f}", r.seconds)});
        markdown(md, {"pass", "deck", "instances", "seconds"}, rows);
        md << "\n";
        markdown(md, {"pass", "seconds, with prstk-stack or prstk-place"},
                 {{"pass 1", fmt::format("{:.1f}", pass1.seconds)},
                  {"pass 2", fmt::format("{:.1f}", pass2.seconds)},
                  {"extracted and kit", fmt::format("{:.1f}", extracted.seconds)}});
    }

    write_text(csv_path, csv.str());
    write_text(dir / (o.cell + ".md"), md.str());
    out << fmt::format("prstk-char sweep: {} chosen; wrote {} and {}\n", chosen.bits, csv_path,
                       (dir / (o.cell + ".md")).string());

    if (o.write_recipe) {
        const std::string text = read_text(o.recipe);
        write_text(o.recipe, replace_recipe_vector(text, chosen.bits, o.recipe));
        out << fmt::format("prstk-char sweep: {} now holds vector = \"{}\" (it held {})\n", o.recipe, chosen.bits,
                           recipe_bits);
    } else if (recipe_bits != chosen.bits) {
        if (o.check_recipe) require_recipe_vector(o.recipe, recipe_bits, chosen.bits);
        out << fmt::format("prstk-char sweep: {} holds {}, the sweep chooses {}; --write-recipe writes it\n", o.recipe,
                           recipe_bits, chosen.bits);
    }
    out << fmt::format("prstk-char sweep: pass 1 {:.1f} s, pass 2 {:.1f} s, extracted {:.1f} s, in all {:.1f} s\n",
                       pass1.seconds, pass2.seconds, extracted.seconds, seconds_since(start));
}

void require_recipe_vector(const std::string& recipe, const std::string& held, const std::string& chosen) {
    if (held != chosen)
        throw Error(fmt::format("{} holds the vector {}, the sweep chooses {}; run the sweep with --write-recipe", recipe,
                                held, chosen));
}

}  // namespace prstk
