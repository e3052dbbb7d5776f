// The z3 solve of a grid problem: lexicographic optimum, re-proved in a fresh solver.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "cellspec.hpp"
#include "geom.hpp"
#include "problem.hpp"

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
    std::vector<int> net;       // per node
    std::vector<bool> on;       // per edge
    std::vector<bool> flag;     // per flag
    std::vector<int> place;     // per device: index into its places
    std::vector<bool> flip;     // per device
    std::map<std::string, std::vector<AccessPoint>> access;  // per input pin
    std::vector<Level> levels;
    std::string reproof;  // "unsat" when the optimum is proved
    unsigned long rlimit_used = 0, rlimit_reproof = 0, rlimit_given = 0;
    double seconds = 0;
};

struct SolveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Throws SolveError on unknown (effort spent), infeasible or an unproved optimum.
Solution solve(const Problem& P, const CellSpec& C);

}  // namespace elgen
