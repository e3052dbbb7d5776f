// The cell's schematic (cells/CELL/CELL.cdl), written as a netlist and never derived from layout: one .SUBCKT of MOS devices.
#pragma once
#include <string>
#include <vector>

#include "geom.hpp"

namespace elgen {

struct Device {
    std::string name, drain, gate, source, body, model;
    Coord w = 0, l = 0;  // nm
    long line = 0;
};

struct Netlist {
    std::string file, name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

// Throws InputError naming file and line for anything it cannot read.
Netlist read_cdl(const std::string& path);

}  // namespace elgen
