// The ground grid problem of a cell (src/problem-format.md): nodes, edges, flags, touching pairs,
// clauses, device places and access points, with the geometry each stands for.
#pragma once
#include <string>
#include <vector>

#include "cellspec.hpp"
#include "geom.hpp"
#include "netlist.hpp"
#include "rules.hpp"

namespace elgen {

enum class Layer { li1, met1, poly, rail, tap };

struct Node {
    std::string name;
    Layer layer;
    Coord x = 0, y = 0;  // nm, centre
    int min_sites = 1;
    int net = 0;          // fixed net id, 0 when free
    int level = -1;       // access row index (li1, met1)
    int pos = -1;         // li1: half-column index m (x = m * half pitch); poly: column; met1, tap: track
};

struct Edge {
    std::string name;
    int a = 0, b = 0;
    int min_sites = 1;
};

struct Flag {
    std::string name;
    int min_sites = 1;
    int node = -1;     // the contact node it covers
    bool wide = true;  // a wide contact cover (along x), else a tall one (along y)
};

struct Lit {
    enum Kind { used, on, flag } kind;
    int index;
    bool sign;
};
using Clause = std::vector<Lit>;

struct Place {
    int gate_column = 0, min_sites = 1;
    int gate_node = 0, left_node = 0, right_node = 0;
    std::vector<Clause> requires;
};

struct PDevice {
    const Device* device = nullptr;
    char row = 'n';
    int gate = 0, source = 0, drain = 0;
    std::vector<Place> places;
};

// A cluster (src/problem-format.md, constraint 9): devices by index, in the order they keep.
struct Cluster {
    std::string name;
    std::vector<int> n, p;
};

struct Access {
    int net = 0;
    Coord x = 0, y = 0;
    int node = 0, met1 = 0;
    std::vector<std::vector<int>> pads;   // per via left: the edges whose met1 comes within m1.2 of its pad
    std::vector<std::vector<int>> stubs;  // per stub direction left: the same for the stub
};

// Shapes that an edge or flag stands for, kept by kind for the renderer.
struct EdgeKinds {
    std::vector<int> vertical, tie, licon, via, met1, rise;  // met1: wires along a row; rise: met1 up to the next row
};

// Template lengths (nm) that the problem was built from, for the renderer.
struct Geometry {
    Coord half = 0, hn = 0, he = 0;
    Coord n_licon0 = 0, n_licon1 = 0, p_licon0 = 0, p_licon1 = 0;
    Coord pc_li0 = 0, pc_li1 = 0, poly0 = 0, poly1 = 0;
    std::vector<Coord> rows;
};

struct Problem {
    std::string cell, kind;
    Geometry geo;
    int max_sites = 0;
    std::vector<std::string> nets;  // id = index + 1
    std::vector<int> inputs;
    std::vector<Node> nodes;
    std::vector<Edge> edges;
    std::vector<Flag> flags;
    std::vector<std::pair<int, int>> touch;
    std::vector<Clause> clauses;
    std::vector<PDevice> devices;
    std::vector<int> forbidden_n, forbidden_p;
    std::vector<Access> access;
    std::vector<int> pins;  // signal ports' nets: each needs an access point
    std::vector<Cluster> clusters;
    EdgeKinds kinds;

    int net_id(const std::string& name) const;  // 0 when the net is not in the problem
};

// Builds the problem; throws InputError for a netlist the model cannot place, naming file and line.
Problem build_problem(const Rules& R, const CellSpec& C, const Netlist& N);

std::string problem_json(const Problem& P);

}  // namespace elgen
