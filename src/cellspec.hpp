// What the schematic cannot say (cells/CELL/CELL.toml): kind, pins, function, solver effort.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace elgen {

struct CellSpec {
    std::string file, name, kind;  // kind: logic or tap
    std::vector<std::string> inputs, outputs;
    std::map<std::string, std::string> function;
    unsigned long rlimit = 0;
    int max_sites = 0;
};

CellSpec read_cellspec(const std::string& path, int template_max_sites);

}  // namespace elgen
