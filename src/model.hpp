// The grid problem and its z3 solve (architecture section 3).
// The first model places one complementary pair (an inverter: one nfet and one pfet sharing gate
// and drain, sources on the rails) or a tap; the general model grows from it.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cellspec.hpp"
#include "geom.hpp"
#include "netlist.hpp"
#include "rules.hpp"

namespace elgen {

struct Level {
    std::string name;  // width_sites, least_access, sum_access
    long value = 0;
    std::string sense;  // min or max
};

struct AccessPoint {
    Coord x, y;  // nm
};

struct Solution {
    int sites = 0;
    // Complementary pair
    const Device* nfet = nullptr;
    const Device* pfet = nullptr;
    int left_col = 0;   // the left contact column; gate at left_col + 1, right contact at left_col + 2
    bool flip = false;  // false: source left, drain right
    int out_track = 0;  // vertical track of the output strip
    int pc_col = 0;     // column of the poly contact
    Rect in_pin{};      // li1 rectangle of the input pin (nm)
    // Tap
    Coord tap_x0 = 0;
    std::map<std::string, std::vector<AccessPoint>> access;  // per input pin, as the model counted
    std::vector<Level> levels;
    std::string reproof;  // "unsat" when the optimum is proved
    unsigned long rlimit_used = 0, rlimit_reproof = 0, rlimit_given = 0;
    double seconds = 0;
};

struct SolveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Solves the cell; throws SolveError on unknown (effort spent), infeasible or an unproved optimum.
Solution solve(const Rules& R, const CellSpec& C, const Netlist& N);

// Contact rows of a device of width w (nm): bottom y of each licon.
std::vector<Coord> ndiff_contact_rows(const Rules& R, Coord wn);
std::vector<Coord> pdiff_contact_rows(const Rules& R, Coord wp);

}  // namespace elgen
