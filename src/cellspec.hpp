// What the schematic cannot say (cells/CELL/CELL.toml): kind, pins, function, solver effort.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace elgen {

// A cluster of a cell above six devices: its n and p devices in the order they keep, left to right
// when the cluster is not flipped (architecture section 3, src/problem-format.md).
struct ClusterSpec {
    std::string name;
    std::vector<std::string> n, p;
    int line = 0;
};

struct CellSpec {
    std::string file, name, kind;  // kind: logic or tap
    std::vector<std::string> inputs, outputs;
    std::map<std::string, std::string> function;
    unsigned long rlimit = 0;
    int max_sites = 0;
    std::vector<ClusterSpec> clusters;
};

CellSpec read_cellspec(const std::string& path, int template_max_sites);

}  // namespace elgen
