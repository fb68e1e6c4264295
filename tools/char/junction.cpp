// prstk-char junction: footer vectors of prstk_aoi21_1 against sky130_fd_sc_hd__a21oi_1
#include "char/junction.hpp"

#include "char/bsim4.hpp"
#include "char/extracted.hpp"
#include "char/spice.hpp"
#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>

namespace prstk {
namespace {

namespace fs = std::filesystem;

const std::string kCell = "prstk_aoi21_1";
const std::string kKit = "sky130_fd_sc_hd__a21oi_1";
const std::vector<std::string> kCellPorts = {"A1", "A2", "B1", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "Y"};
const std::vector<std::string> kKitPorts = {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};
const std::vector<std::string> kSupplies = {"VPWR", "VPB", "VGND", "VNB"};
const std::string kTableCorner = "ss_100C_1v60";
const std::string kTableVector = "000";
constexpr double kBalanceLimit = 0.02;
// a net that carries under this share of the cell's supply current is held to it instead
constexpr double kBalanceFloor = 1e-5;
// Y within this share of VDD of the value the vector rests it at
constexpr double kOutputSlack = 0.1;

enum class State { asleep, awake, kit };

const char* state_name(State s) {
    switch (s) {
        case State::asleep: return "asleep";
        case State::awake: return "awake";
        case State::kit: return "-";
    }
    return "";
}

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

bool aoi21(const std::string& v) { return !((v[0] == '1' && v[1] == '1') || v[2] == '1'); }

std::vector<std::string> all_vectors() {
    std::vector<std::string> out;
    for (int i = 0; i < 8; ++i) out.push_back(fmt::format("{}{}{}", (i >> 2) & 1, (i >> 1) & 1, i & 1));
    return out;
}

// a footer cell serves the vectors that rest Y at 1
std::vector<std::string> footer_vectors() {
    std::vector<std::string> out;
    for (const std::string& v : all_vectors())
        if (aoi21(v)) out.push_back(v);
    return out;
}

struct Instance {
    std::string id;  // p000s, p000w, k000
    const ExtractedCell* cell = nullptr;
    std::string vector;
    State state = State::kit;
    bool table = false;
};

struct Result {
    const Instance* instance = nullptr;
    double pw = 0;
    double vy = 0;
    std::map<std::string, double> delivered;  // per supply, A
};

struct CornerRun {
    Corner corner;
    std::vector<Instance> instances;
    std::vector<Result> results;
    double seconds = 0;
    std::map<std::string, std::vector<DeviceRow>> tables;           // per instance id
    std::map<std::string, std::vector<Balance>> balances;           // per instance id
    std::map<std::string, std::vector<NodeSum>> node_sums;          // per instance id
    std::map<std::string, std::vector<std::pair<std::string, double>>> nodes;  // per instance id
};

std::string node_print(const std::string& id, const std::string& net) { return lower(id + "_v_" + net); }

std::string port_value(const std::string& port, const Instance& in, double vdd) {
    const auto level = [&](bool high) { return fmt::format("{}", high ? vdd : 0.0); };
    if (port == "A1") return level(in.vector[0] == '1');
    if (port == "A2") return level(in.vector[1] == '1');
    if (port == "B1") return level(in.vector[2] == '1');
    if (port == "SLEEP") return level(in.state == State::asleep);
    if (port == "VPB" || port == "VPWR") return level(true);
    return level(false);
}

Deck junction_deck(const Corner& corner, const std::vector<Instance>& instances, const ExtractedCell& cell,
                   const ExtractedCell& kit) {
    Deck deck;
    deck.name = corner.name;
    deck.temp = corner.temp;
    std::ostringstream text, control;
    text << deck_head("prstk-char junction at " + corner.name, corner);
    text << ".include " << fs::absolute(cell.path).string() << "\n";
    text << ".include " << fs::absolute(kit.path).string() << "\n";

    control << "\n.control\nop\n";
    auto print = [&](const std::string& name, const std::string& expression) {
        control << "let " << name << " = " << expression << "\nprint " << name << "\n";
        deck.expected.push_back(name);
    };
    for (const Instance& in : instances) {
        text << fmt::format("\n* {} at A1 A2 B1 = {}{}\n", in.cell->name, in.vector,
                            in.state == State::kit ? "" : fmt::format(", {}", state_name(in.state)));
        std::string nets;
        for (const std::string& port : in.cell->ports) {
            const std::string net = lower(in.id + "_" + port);
            nets += " " + net;
            if (port != "Y") text << fmt::format("v{} {} 0 {}\n", net, net, port_value(port, in, corner.vdd));
        }
        text << "x" << in.id << nets << " " << in.cell->name << "\n";

        for (const std::string& supply : kSupplies)
            print(lower(in.id + "_i" + supply), lower("i(v" + in.id + "_" + supply + ")"));
        print(in.id + "_vy", "v(" + in.id + "_y)");
        if (!in.table) continue;
        for (const ExtractedDevice& d : in.cell->devices)
            for (const std::string& q : bsim4_quantities())
                print(device_print(in.id, d, q), "@" + bsim4_instance("x" + in.id, d) + "[" + q + "]");
        for (const std::string& net : in.cell->nets) {
            const bool port = std::find(in.cell->ports.begin(), in.cell->ports.end(), net) != in.cell->ports.end();
            print(node_print(in.id, net), lower(port ? "v(" + in.id + "_" + net + ")" : "v(x" + in.id + "." + net + ")"));
        }
    }
    control << ".endc\n.end\n";
    deck.text = text.str() + control.str();
    return deck;
}

std::vector<Instance> corner_instances(const Corner& corner, const ExtractedCell& cell, const ExtractedCell& kit) {
    std::vector<Instance> out;
    const bool tables = corner.name == kTableCorner;
    for (const std::string& v : footer_vectors()) {
        out.push_back({"p" + v + "s", &cell, v, State::asleep, tables && v == kTableVector});
        out.push_back({"p" + v + "w", &cell, v, State::awake, false});
    }
    for (const std::string& v : all_vectors()) out.push_back({"k" + v, &kit, v, State::kit, tables && v == kTableVector});
    return out;
}

double value(const Prints& prints, const std::string& name) {
    const auto it = prints.find(lower(name));
    if (it == prints.end()) throw Error("no print named " + name);
    return it->second;
}

std::string what(const CornerRun& run, const Instance& in) {
    return fmt::format("{} {} at {}{}", run.corner.name, in.cell->name, in.vector,
                       in.state == State::kit ? "" : fmt::format(" {}", state_name(in.state)));
}

void read_results(CornerRun& run, const Prints& prints) {
    const double vdd = run.corner.vdd;
    for (const Instance& in : run.instances) {
        Result r;
        r.instance = &in;
        for (const std::string& supply : kSupplies) r.delivered[supply] = -value(prints, in.id + "_i" + supply);
        r.pw = leakage_pw(what(run, in), vdd, -r.delivered["VPWR"], -r.delivered["VPB"]);
        r.vy = value(prints, in.id + "_vy");
        const bool high = in.state == State::asleep || aoi21(in.vector);
        if (std::fabs(r.vy - (high ? vdd : 0.0)) > kOutputSlack * vdd)
            throw Error(fmt::format("{}: Y rests at {:.4f} V, the vector calls for {}", what(run, in), r.vy,
                                    high ? "VDD" : "0 V"));
        if (in.table) {
            std::vector<DeviceRow> rows = device_table(*in.cell, in.id, prints);
            for (const std::string& supply : kSupplies)
                run.balances[in.id].push_back(check_balance(what(run, in), supply, r.delivered[supply],
                                                            drawn_from(rows, supply), kBalanceLimit,
                                                            kBalanceFloor * r.pw * 1e-12 / vdd));
            // every port but Y has its own source
            for (const std::string& net : in.cell->nets) {
                const bool fed = net != "Y" && std::find(in.cell->ports.begin(), in.cell->ports.end(), net) != in.cell->ports.end();
                if (!fed)
                    run.node_sums[in.id].push_back(check_node(what(run, in), node_sum(rows, net), kBalanceLimit,
                                                              kBalanceFloor * r.pw * 1e-12 / vdd));
                run.nodes[in.id].emplace_back(net, value(prints, node_print(in.id, net)));
            }
            run.tables[in.id] = std::move(rows);
        }
        run.results.push_back(r);
    }
}

const Result& find(const CornerRun& run, const ExtractedCell* cell, const std::string& vector, State state) {
    for (const Result& r : run.results)
        if (r.instance->cell == cell && r.instance->vector == vector && r.instance->state == state) return r;
    throw Error(fmt::format("{}: no figure of {} at {}", run.corner.name, cell->name, vector));
}

// four significant digits, trailing zeros kept (0.1846, 1.510, 10.23)
std::string pw(double v) {
    if (v == 0 || !std::isfinite(v)) return fmt::format("{}", v);
    const int places = std::max(0, 3 - static_cast<int>(std::floor(std::log10(std::fabs(v)))));
    return fmt::format("{:.{}f}", v, places);
}

std::string ratio(double v) { return fmt::format("{:.3f}", v); }
// four decimals, with no "-0.0000" for a current under a tenth of a fA
std::string fixed4(double v) {
    const std::string s = fmt::format("{:.4f}", v);
    return s == "-0.0000" ? "0.0000" : s;
}
std::string pa(double amps) { return fixed4(amps * 1e12); }
std::string held(const std::string& text, bool floor) { return floor ? text + " (held to the floor)" : text; }
std::string deviation(const Balance& b) {
    return held(std::isnan(b.deviation) ? "-" : fmt::format("{:+.3f}%", b.deviation * 100), b.floor);
}
double share(const NodeSum& n) { return n.through > 0 ? n.sum / n.through : 0.0; }
std::string short_model(const std::string& model) { return model.substr(model.rfind("__") + 2); }

struct Summary {
    std::string vector;
    double asleep, awake, kit_same, kit_mean;
    VectorFigure kit_least;
};

Summary summarise(const CornerRun& run, const ExtractedCell* cell, const ExtractedCell* kit, const std::string& v) {
    std::vector<VectorFigure> kit_figures;
    double sum = 0;
    for (const std::string& k : all_vectors()) {
        const double p = find(run, kit, k, State::kit).pw;
        kit_figures.push_back({k, p});
        sum += p;
    }
    return {v,
            find(run, cell, v, State::asleep).pw,
            find(run, cell, v, State::awake).pw,
            find(run, kit, v, State::kit).pw,
            sum / static_cast<double>(kit_figures.size()),
            least_of(kit_figures)};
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

class Csv {
public:
    Csv(const fs::path& path, const std::string& command, const std::string& head) : path_(path), out_(path) {
        out_ << "# generated by " << command << "; do not edit\n" << head << "\n";
    }
    void row(const std::vector<std::string>& cells) {
        for (std::size_t i = 0; i < cells.size(); ++i) out_ << (i ? "," : "") << cells[i];
        out_ << "\n";
    }
    void close() {
        out_.close();
        if (!out_) throw Error("cannot write " + path_.string());
    }

private:
    fs::path path_;
    std::ofstream out_;
};

void write_outputs(const JunctionOptions& o, const std::vector<CornerRun>& runs, const ExtractedCell& cell,
                   const ExtractedCell& kit) {
    const fs::path dir(o.out);

    Csv leakage(dir / "leakage.csv", o.command, "corner,cell,vector,state,leakage_pw,y_v");
    for (const CornerRun& run : runs)
        for (const Result& r : run.results)
            leakage.row({run.corner.name, r.instance->cell->name, r.instance->vector, state_name(r.instance->state),
                         fmt::format("{:.6g}", r.pw), fmt::format("{:.6g}", r.vy)});
    leakage.close();

    Csv summary(dir / "summary.csv", o.command,
                "corner,vector,asleep_pw,awake_pw,kit_same_pw,kit_mean_pw,kit_least_pw,kit_least_vector,"
                "ratio_awake,ratio_kit_same,ratio_kit_mean,ratio_kit_least");
    for (const CornerRun& run : runs)
        for (const std::string& v : footer_vectors()) {
            const Summary s = summarise(run, &cell, &kit, v);
            summary.row({run.corner.name, v, fmt::format("{:.6g}", s.asleep), fmt::format("{:.6g}", s.awake),
                         fmt::format("{:.6g}", s.kit_same), fmt::format("{:.6g}", s.kit_mean),
                         fmt::format("{:.6g}", s.kit_least.pw), s.kit_least.vector,
                         fmt::format("{:.6g}", s.asleep / s.awake), fmt::format("{:.6g}", s.asleep / s.kit_same),
                         fmt::format("{:.6g}", s.asleep / s.kit_mean), fmt::format("{:.6g}", s.asleep / s.kit_least.pw)});
        }
    summary.close();

    Csv devices(dir / "devices.csv", o.command,
                "corner,cell,vector,state,device,model,w_um,d,g,s,b,vds_v,id_a,ibd_a,ibs_a,isub_a,igidl_a,igisl_a,"
                "igs_a,igd_a,igb_a,igcs_a,igcd_a,into_d_a,into_g_a,into_s_a,into_b_a");
    Csv balance(dir / "balance.csv", o.command, "corner,cell,vector,state,net,source_a,devices_a,deviation");
    Csv nodes(dir / "nodes.csv", o.command, "corner,cell,vector,state,net,v");
    for (const CornerRun& run : runs)
        for (const Instance& in : run.instances) {
            if (!in.table) continue;
            const std::vector<std::string> key = {run.corner.name, in.cell->name, in.vector, state_name(in.state)};
            auto with = [&](std::vector<std::string> rest) {
                std::vector<std::string> row = key;
                row.insert(row.end(), rest.begin(), rest.end());
                return row;
            };
            for (const DeviceRow& r : run.tables.at(in.id)) {
                const Bsim4Op& op = r.op;
                std::vector<std::string> rest = {r.device.name, short_model(r.device.model),
                                                 fmt::format("{}", r.device.params.at("w")), r.device.d, r.device.g,
                                                 r.device.s, r.device.b};
                for (double v : {op.vds, op.id, op.ibd, op.ibs, op.isub, op.igidl, op.igisl, op.igs, op.igd, op.igb,
                                 op.igcs, op.igcd, r.terminals.d, r.terminals.g, r.terminals.s, r.terminals.b})
                    rest.push_back(fmt::format("{:.6g}", v));
                devices.row(with(rest));
            }
            for (const Balance& b : run.balances.at(in.id))
                balance.row(with({b.net, fmt::format("{:.6g}", b.source), fmt::format("{:.6g}", b.devices),
                                  fmt::format("{:.6g}", b.deviation)}));
            for (const NodeSum& n : run.node_sums.at(in.id))
                balance.row(with({n.net, "none", fmt::format("{:.6g}", n.sum), fmt::format("{:.6g}", share(n))}));
            for (const auto& [net, v] : run.nodes.at(in.id)) nodes.row(with({net, fmt::format("{:.6g}", v)}));
        }
    devices.close();
    balance.close();
    nodes.close();

    // tables.md: the tables of the study's report, at the standby vector
    std::ofstream md(dir / "tables.md");
    md << "<!-- generated by " << o.command << "; do not edit -->\n\n";
    std::vector<std::string> head = {"figure, pW"};
    for (const CornerRun& run : runs) head.push_back(run.corner.name);
    const std::string& v = kTableVector;
    std::vector<std::vector<std::string>> rows(5), ratios(4);
    rows[0] = {fmt::format("{} asleep at {}", kCell, v)};
    rows[1] = {fmt::format("{} awake at {}", kCell, v)};
    rows[2] = {fmt::format("{} at {}", kKit, v)};
    rows[3] = {fmt::format("{} mean over vectors", kKit)};
    rows[4] = {fmt::format("{} least (vector)", kKit)};
    ratios[0] = {"ratio_awake (asleep / awake)"};
    ratios[1] = {"ratio_kit_same (asleep / kit at the same vector)"};
    ratios[2] = {"ratio_kit_mean (asleep / kit mean)"};
    ratios[3] = {"ratio_kit_least (asleep / kit least)"};
    for (const CornerRun& run : runs) {
        const Summary s = summarise(run, &cell, &kit, v);
        rows[0].push_back(pw(s.asleep));
        rows[1].push_back(pw(s.awake));
        rows[2].push_back(pw(s.kit_same));
        rows[3].push_back(pw(s.kit_mean));
        rows[4].push_back(pw(s.kit_least.pw) + " (" + s.kit_least.vector + ")");
        ratios[0].push_back(ratio(s.asleep / s.awake));
        ratios[1].push_back(ratio(s.asleep / s.kit_same));
        ratios[2].push_back(ratio(s.asleep / s.kit_mean));
        ratios[3].push_back(ratio(s.asleep / s.kit_least.pw));
    }
    md << "### Leakage at A1 A2 B1 = " << v << "\n\n";
    markdown(md, head, rows);
    md << "\n### Ratios at A1 A2 B1 = " << v << "\n\n";
    std::vector<std::string> rhead = head;
    rhead[0] = "ratio";
    markdown(md, rhead, ratios);
    md << "\n";

    md << "### Every vector, pW\n\n";
    std::vector<std::vector<std::string>> every;
    for (const Instance& in : runs.front().instances) {
        std::vector<std::string> row = {in.cell->name, in.vector, state_name(in.state)};
        for (const CornerRun& run : runs) row.push_back(pw(find(run, in.cell, in.vector, in.state).pw));
        every.push_back(row);
    }
    std::vector<std::string> ehead = {"cell", "A1 A2 B1", "state"};
    for (const CornerRun& run : runs) ehead.push_back(run.corner.name);
    markdown(md, ehead, every);
    md << "\n";

    for (const CornerRun& run : runs)
        for (const Instance& in : run.instances) {
            if (!in.table) continue;
            md << "### Devices of " << in.cell->name << " at " << in.vector
               << (in.state == State::kit ? "" : std::string(" ") + state_name(in.state)) << ", " << run.corner.name
               << " (pA, ngspice's nfet sense)\n\n";
            std::vector<std::vector<std::string>> rows;
            for (const DeviceRow& r : run.tables.at(in.id))
                rows.push_back({r.device.name, short_model(r.device.model), fmt::format("{}", r.device.params.at("w")),
                                r.device.d, r.device.g, r.device.s, r.device.b, fixed4(r.op.vds),
                                pa(r.op.id), pa(r.op.ibd), pa(r.op.ibs), pa(r.op.igidl), pa(r.op.igisl),
                                pa(r.op.isub)});
            markdown(md, {"device", "model", "W um", "d", "g", "s", "b", "vds V", "id", "ibd", "ibs", "igidl", "igisl", "isub"},
                     rows);
            md << "\n";
            std::vector<std::vector<std::string>> brows;
            for (const Balance& b : run.balances.at(in.id))
                brows.push_back({b.net, pa(b.source), pa(b.devices), deviation(b)});
            md << "#### Supply balance\n\n";
            markdown(md, {"supply", "source delivers, pA", "devices draw, pA", "deviation"}, brows);
            md << "\n#### Nets without a source\n\n";
            std::vector<std::vector<std::string>> krows;
            for (const NodeSum& n : run.node_sums.at(in.id))
                krows.push_back({n.net, pa(n.through), pa(n.sum), held(fmt::format("{:+.3f}%", share(n) * 100), n.floor)});
            markdown(md, {"net", "through it, pA", "into the devices, pA", "share"}, krows);
            md << "\n#### Node voltages\n\n";
            std::vector<std::vector<std::string>> nrows;
            for (const auto& [net, v] : run.nodes.at(in.id)) nrows.push_back({net, fixed4(v)});
            markdown(md, {"net", "V"}, nrows);
            md << "\n";
        }

    md << "### Decks\n\n";
    std::vector<std::vector<std::string>> drows;
    for (const CornerRun& run : runs)
        drows.push_back({run.corner.name, fmt::format("{}", run.instances.size()), fmt::format("{:.1f}", run.seconds)});
    markdown(md, {"deck", "instances", "seconds"}, drows);
    md.close();
    if (!md) throw Error("cannot write " + (dir / "tables.md").string());
}

void print_run(std::ostream& out, const CornerRun& run) {
    for (const Result& r : run.results)
        out << fmt::format("{:<13} {:<25} {} {:<7} {:>9} pW  Y {:.3f} V\n", run.corner.name, r.instance->cell->name,
                           r.instance->vector, state_name(r.instance->state), pw(r.pw), r.vy);
    for (const Instance& in : run.instances) {
        if (!in.table) continue;
        out << fmt::format("{} {} at {} {}: device currents, pA (ngspice's nfet sense)\n", run.corner.name,
                           in.cell->name, in.vector, state_name(in.state));
        out << fmt::format("  {:<4} {:<14} {:>5} {:>8} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}\n", "dev", "model", "W", "vds",
                           "id", "ibd", "ibs", "igidl", "igisl", "isub");
        for (const DeviceRow& r : run.tables.at(in.id))
            out << fmt::format("  {:<4} {:<14} {:>5} {:>8} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}\n", r.device.name,
                               short_model(r.device.model), fmt::format("{}", r.device.params.at("w")), fixed4(r.op.vds),
                               pa(r.op.id), pa(r.op.ibd), pa(r.op.ibs), pa(r.op.igidl), pa(r.op.igisl), pa(r.op.isub));
        for (const Balance& b : run.balances.at(in.id))
            out << fmt::format("  balance {:<8} source {:>9} pA, devices {:>9} pA, {}\n", b.net, pa(b.source),
                               pa(b.devices), deviation(b));
        for (const NodeSum& n : run.node_sums.at(in.id))
            out << fmt::format("  balance {:<8} no source, {:>9} pA through it, {:>9} pA into the devices, {}\n",
                               n.net, pa(n.through), pa(n.sum), held(fmt::format("{:+.3f}%", share(n) * 100), n.floor));
    }
}

}  // namespace

VectorFigure least_of(const std::vector<VectorFigure>& figures) {
    if (figures.empty()) throw Error("least_of: no figures");
    VectorFigure least = figures.front();
    for (const VectorFigure& f : figures)
        if (f.pw < least.pw || (f.pw == least.pw && f.vector < least.vector)) least = f;
    return least;
}

double leakage_pw(const std::string& what, double vdd, double i_vpwr, double i_vpb) {
    const double p = -vdd * (i_vpwr + i_vpb) * 1e12;
    if (!std::isfinite(p) || p <= 0)
        throw Error(fmt::format("{}: the supplies deliver {:.6g} pW; leakage is drawn, so this run is wrong", what, p));
    return p;
}

void run_junction(const JunctionOptions& o, std::ostream& out) {
    if (o.jobs < 1) throw Error(fmt::format("--jobs {}: at least one worker", o.jobs));
    const std::vector<Corner> corners = load_corners(o.limits);
    const ExtractedCell cell = read_extracted((fs::path(o.extracted) / (kCell + ".spice")).string(), kCell);
    const ExtractedCell kit = read_extracted((fs::path(o.extracted) / (kKit + ".spice")).string(), kKit);
    require_ports(cell, kCellPorts);
    require_ports(kit, kKitPorts);
    if (std::none_of(corners.begin(), corners.end(), [](const Corner& c) { return c.name == kTableCorner; }))
        throw Error(o.limits + " has no corner " + kTableCorner + ", where the device table is taken");

    std::vector<CornerRun> runs;
    for (const Corner& c : corners) runs.push_back({c, corner_instances(c, cell, kit), {}, 0, {}, {}, {}});
    std::vector<Deck> decks;
    for (const CornerRun& run : runs) decks.push_back(junction_deck(run.corner, run.instances, cell, kit));

    std::error_code ec;
    fs::create_directories(o.out, ec);
    if (ec) throw Error("cannot make " + o.out + ": " + ec.message());
    out << fmt::format("prstk-char junction: {} decks, {} and {} from {}, {} worker{}\n", decks.size(), kCell, kKit,
                       o.extracted, o.jobs, o.jobs == 1 ? "" : "s");
    const std::vector<Run> done = run_decks(decks, {(fs::path(o.out) / "runs").string(), o.jobs, o.ngspice}, out);

    for (std::size_t i = 0; i < runs.size(); ++i) {
        runs[i].seconds = done[i].seconds;
        read_results(runs[i], done[i].prints);
        print_run(out, runs[i]);
    }
    for (const CornerRun& run : runs)
        for (const std::string& v : footer_vectors()) {
            const Summary s = summarise(run, &cell, &kit, v);
            out << fmt::format(
                "{} at {}: asleep {} pW, awake {}, kit {}, kit mean {}, kit least {} ({}); ratios awake {}, kit same {}, "
                "kit mean {}, kit least {}\n",
                run.corner.name, v, pw(s.asleep), pw(s.awake), pw(s.kit_same), pw(s.kit_mean), pw(s.kit_least.pw),
                s.kit_least.vector, ratio(s.asleep / s.awake), ratio(s.asleep / s.kit_same),
                ratio(s.asleep / s.kit_mean), ratio(s.asleep / s.kit_least.pw));
        }
    write_outputs(o, runs, cell, kit);
    out << "prstk-char junction: wrote leakage.csv, summary.csv, devices.csv, balance.csv, nodes.csv and tables.md in "
        << o.out << "\n";
}

}  // namespace prstk
