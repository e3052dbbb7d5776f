// The z3 solve of a grid problem: lexicographic optimum with lazy connectivity cuts, re-proved in a
// fresh solver; and the check of a fixed assignment (a routing call or a known layout).
#pragma once
#include <map>
#include <optional>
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

// A connectivity cut (src/problem-format.md): net(u) != net or net(v) != net or an arc leaving
// `inside` carries the net.
struct Cut {
    int net = 0, u = 0, v = 0;
    std::vector<int> inside, edges, outside;  // ascending
};

enum class Connectivity { cuts, ranks };
// master: placement first, routing per placement (architecture section 3); whole: one model, kept to
// measure the two against each other.
enum class Scheme { master, whole };

// A placement cut: some device named here is elsewhere, or the width is above `width` (when it is not
// 0), or the access is not above (least, sum) (when least is not -1).
struct PlacementCut {
    struct At {
        int device = 0, place = 0;
        bool flip = false;
    };
    std::vector<At> devices;
    int width = 0;
    long least = -1, sum = -1;
};

// A fixed assignment read from its TOML file: the placement, and optionally every other variable.
struct Fixed {
    std::string file;
    int width = 0;
    std::vector<int> place;  // per device: index into its places
    std::vector<bool> flip;
    bool routing = false;    // every variable fixed
    std::vector<int> net;    // per node, when routing
    std::vector<bool> on, flag;
};

// A cut file: connectivity cuts, each checked by its form, and placement cuts, each checked by its
// form on reading and by its condition in the re-proof.
struct CutPool {
    std::vector<Cut> cuts;
    std::vector<PlacementCut> placement;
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
    std::string result;   // a fixed assignment's: routed, unroutable, accepted or refused
    unsigned long rlimit_used = 0, rlimit_reproof = 0, rlimit_given = 0;
    int rounds = 0;       // checks that ended in a net in pieces
    std::vector<Cut> cuts;  // the pool at the end
    std::vector<std::string> core;  // an infeasible fixed assignment's unsat core: device names, width, routing
    Connectivity connectivity = Connectivity::cuts;
    Scheme scheme = Scheme::master;
    int master_calls = 0, routing_calls = 0;
    std::vector<PlacementCut> placement_cuts;
    int width_bound = 0;  // the least width at which the master has a placement before any placement cut
    double seconds = 0;
    bool feasible() const { return !net.empty(); }
};

struct SolveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct SolveOptions {
    Connectivity connectivity = Connectivity::cuts;
    Scheme scheme = Scheme::master;
    std::vector<Cut> pool;          // cuts to start from, each checked by its form
    std::vector<PlacementCut> placement_pool;  // placement cuts to start from, re-proved with the optimum
    const Fixed* fixed = nullptr;   // a fixed assignment to decide instead of the optimum
    bool trace = false;             // a line on stderr for each master call
};

// Throws SolveError on unknown (effort spent), infeasible or an unproved optimum. With a fixed
// assignment it decides feasibility instead, and an infeasible one is a result, not an error.
Solution solve(const Problem& P, const CellSpec& C, const SolveOptions& options = {});

// Cut files and fixed assignments, each refused with an InputError naming the file when it does not
// have the form of src/problem-format.md.
void check_cut(const Problem& P, const Cut& cut, const std::string& where);
CutPool read_cuts(const Problem& P, const std::string& path);
std::string cuts_json(const Problem& P, const std::vector<Cut>& cuts, const std::vector<PlacementCut>& placement);
Fixed read_fixed(const Problem& P, const std::string& path);
// A solution as a fixed assignment of every variable, under a first line of the caller's.
std::string fixed_toml(const Problem& P, const Solution& S, const std::string& first_line);

}  // namespace elgen
