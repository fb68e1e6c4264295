// prstk: the generator's rule numbers, read from tech/sky130.toml.
#pragma once
#include <map>
#include <string>

namespace prstk {

struct Tech {
    std::map<std::string, long> rule;      // rule name in the kit's design rule manual -> nm (or nm2)
    std::map<std::string, long> tmpl;      // template numbers -> nm
    std::map<std::string, double> coef;    // junction leakage coefficients
    long r(const std::string& name) const; // a rule; a missing one is an Error
    long t(const std::string& name) const; // a template number; a missing one is an Error
    double junction(const std::string& name) const;  // a junction coefficient; a missing one is an Error
};

Tech load_tech(const std::string& path);

}  // namespace prstk
