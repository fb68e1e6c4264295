// prstk-char: a BSIM4 device's operating currents and the supply balance
#pragma once
#include <string>
#include <vector>

#include "char/extracted.hpp"
#include "char/spice.hpp"

namespace prstk {

// What ngspice reports of a BSIM4 instance, in its nfet sense (a pfet's values are negated).
// id is the channel current from the effective drain to the effective source, so it does
// not change sign when vds does; ibd, ibs, igidl and igisl belong to the drawn drain and source.
struct Bsim4Op {
    double vds = 0, id = 0, ibd = 0, ibs = 0, isub = 0, igidl = 0, igisl = 0;
    double igs = 0, igd = 0, igb = 0, igcs = 0, igcd = 0;
};

// The names asked of each instance, in Bsim4Op's order.
const std::vector<std::string>& bsim4_quantities();

// The instance path of a device of an extracted cell placed as `instance`:
// m.<instance>.<device>.m<model>, all lower case.
std::string bsim4_instance(const std::string& instance, const ExtractedDevice& device);

// The print name of one quantity of one device: <instance>_<device>_<quantity>.
std::string device_print(const std::string& instance, const ExtractedDevice& device, const std::string& quantity);

// Currents into the device's four terminals, in A, in the circuit's sense.
struct Terminals {
    double d = 0, g = 0, s = 0, b = 0;
};

// The sky130 models carry no gate current (igcmod = igbmod = 0); a nonzero gate current is an
// Error, since the balance has no terminal split for it.
Terminals terminal_currents(const Bsim4Op& op, bool pmos, const std::string& device);

struct DeviceRow {
    ExtractedDevice device;
    Bsim4Op op;
    Terminals terminals;
};

// Every device of `cell` placed as `instance`, from the deck's prints; a device whose
// quantities are missing is an Error naming it.
std::vector<DeviceRow> device_table(const ExtractedCell& cell, const std::string& instance, const Prints& prints);

// The current the devices draw from `net` (into their terminals on it), in A.
double drawn_from(const std::vector<DeviceRow>& rows, const std::string& net);

struct Balance {
    std::string net;
    double source = 0;     // delivered into the net by its source, A
    double devices = 0;    // drawn from the net by the devices, A
    double deviation = 0;  // (devices - source) / |source|; NaN where the source delivers none
    bool floor = false;    // held to the floor, not to the share of the source's current
};

// Holds the devices' sum against the source's current within `limit` of it (0.02 is 2%), or
// within `floor` in A where that is larger; outside it is an Error naming `what`. The floor
// keeps a net that carries almost nothing (a pfet body at its own rail) from being judged on
// round-off.
Balance check_balance(const std::string& what, const std::string& net, double source, double devices,
                      double limit, double floor);

// The currents into the devices from a net that no source feeds sum to zero. The sum is held
// within `limit` of the current through the net (half the sum of the terminal currents'
// magnitudes), or within `floor` in A where that is larger; outside it is an Error naming `what`.
struct NodeSum {
    std::string net;
    double sum = 0;      // A
    double through = 0;  // A
    bool floor = false;  // held to the floor
};

NodeSum node_sum(const std::vector<DeviceRow>& rows, const std::string& net);
NodeSum check_node(const std::string& what, const NodeSum& node, double limit, double floor);

}  // namespace prstk
