// prstk-char: a BSIM4 device's operating currents and the supply balance
#include "char/bsim4.hpp"

#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <utility>

namespace prstk {
namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

double* field(Bsim4Op& op, std::size_t i) {
    double* fields[] = {&op.vds, &op.id,  &op.ibd, &op.ibs, &op.isub, &op.igidl,
                        &op.igisl, &op.igs, &op.igd, &op.igb, &op.igcs, &op.igcd};
    return fields[i];
}

}  // namespace

const std::vector<std::string>& bsim4_quantities() {
    static const std::vector<std::string> names = {"vds", "id",  "ibd", "ibs", "isub", "igidl",
                                                   "igisl", "igs", "igd", "igb", "igcs", "igcd"};
    return names;
}

std::string bsim4_instance(const std::string& instance, const ExtractedDevice& device) {
    return lower("m." + instance + "." + device.name + ".m" + device.model);
}

std::string device_print(const std::string& instance, const ExtractedDevice& device, const std::string& quantity) {
    return lower(instance + "_" + device.name + "_" + quantity);
}

Terminals terminal_currents(const Bsim4Op& op, bool pmos, const std::string& device) {
    for (double g : {op.igs, op.igd, op.igb, op.igcs, op.igcd})
        if (g != 0)
            throw Error(fmt::format("device {}: gate current {:g} A; the balance splits no gate current "
                                    "between the terminals",
                                    device, g));
    // in the nfet sense: the channel and impact-ionisation currents leave the effective drain,
    // which is the drawn source when vds < 0
    Terminals n;
    if (op.vds >= 0) {
        n.d = op.id + op.isub + op.igidl - op.ibd;
        n.s = -op.id + op.igisl - op.ibs;
    } else {
        n.d = -op.id + op.igidl - op.ibd;
        n.s = op.id + op.isub + op.igisl - op.ibs;
    }
    n.b = op.ibd + op.ibs - op.isub - op.igidl - op.igisl;
    n.g = 0;
    if (!pmos) return n;
    return {-n.d, 0.0, -n.s, -n.b};
}

std::vector<DeviceRow> device_table(const ExtractedCell& cell, const std::string& instance, const Prints& prints) {
    std::vector<DeviceRow> rows;
    const std::vector<std::string>& names = bsim4_quantities();
    for (const ExtractedDevice& d : cell.devices) {
        DeviceRow row;
        row.device = d;
        for (std::size_t i = 0; i < names.size(); ++i) {
            const auto it = prints.find(device_print(instance, d, names[i]));
            if (it == prints.end())
                throw Error(fmt::format("device {} of {} (instance {}): no {} in the deck's prints", d.name,
                                        cell.name, instance, names[i]));
            *field(row.op, i) = it->second;
        }
        row.terminals = terminal_currents(row.op, d.pmos(), d.name + " of " + cell.name);
        rows.push_back(row);
    }
    return rows;
}

double drawn_from(const std::vector<DeviceRow>& rows, const std::string& net) {
    double sum = 0;
    for (const DeviceRow& r : rows) {
        if (r.device.d == net) sum += r.terminals.d;
        if (r.device.g == net) sum += r.terminals.g;
        if (r.device.s == net) sum += r.terminals.s;
        if (r.device.b == net) sum += r.terminals.b;
    }
    return sum;
}

NodeSum node_sum(const std::vector<DeviceRow>& rows, const std::string& net) {
    NodeSum n;
    n.net = net;
    double magnitude = 0;
    for (const DeviceRow& r : rows)
        for (const auto& [terminal, current] : {std::pair{&r.device.d, r.terminals.d}, std::pair{&r.device.g, r.terminals.g},
                                                std::pair{&r.device.s, r.terminals.s}, std::pair{&r.device.b, r.terminals.b}})
            if (*terminal == net) {
                n.sum += current;
                magnitude += std::fabs(current);
            }
    n.through = magnitude / 2;
    return n;
}

NodeSum check_node(const std::string& what, const NodeSum& node, double limit, double floor) {
    if (!std::isfinite(node.sum) || !std::isfinite(node.through))
        throw Error(fmt::format("{}: net {}: a current is not finite", what, node.net));
    NodeSum n = node;
    n.floor = limit * n.through < floor;
    const double allowed = std::max(limit * n.through, floor);
    if (std::fabs(n.sum) > allowed)
        throw Error(fmt::format("{}: net {}: the device currents into the net sum to {:.6g} pA, with {:.6g} pA "
                                "through it; they may sum to {:.6g} pA ({:.2f}%, or {:.3g} pA at least)",
                                what, n.net, n.sum * 1e12, n.through * 1e12, allowed * 1e12, limit * 100,
                                floor * 1e12));
    return n;
}

Balance check_balance(const std::string& what, const std::string& net, double source, double devices,
                      double limit, double floor) {
    if (!std::isfinite(source) || !std::isfinite(devices))
        throw Error(fmt::format("{}: net {}: a current is not finite", what, net));
    Balance b{net, source, devices, std::nan(""), limit * std::fabs(source) < floor};
    if (source != 0) b.deviation = (devices - source) / std::fabs(source);
    const double allowed = std::max(limit * std::fabs(source), floor);
    if (std::fabs(devices - source) > allowed)
        throw Error(fmt::format("{}: net {}: the devices draw {:.6g} pA, the source delivers {:.6g} pA; "
                                "they may differ by {:.6g} pA ({:.2f}%, or {:.3g} pA at least)",
                                what, net, devices * 1e12, source * 1e12, allowed * 1e12, limit * 100,
                                floor * 1e12));
    return b;
}

}  // namespace prstk
