// The rule table (tech/elsite.toml): kit rules as the template uses them, the template, its rows,
// devices and layer maps. Reading it checks every rule against the kit's limit and every template
// number against the window that the rules give.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "geom.hpp"

namespace elgen {

// A via that pin access tries, with its met1 pad and li1 landing centred on the point.
struct AccessVia {
    std::string name;
    Coord pad_width = 0, pad_height = 0;          // nm
    Coord landing_width = 0, landing_height = 0;  // nm, inside a li1 node
};

struct Rules {
    std::string file;
    std::map<std::string, Coord> r;       // [rules] lengths in nm
    double li_min_area = 0, met1_min_area = 0, met1_min_hole = 0;  // um^2
    std::map<std::string, Coord> t;       // [template] and [rows] lengths in nm
    std::string site_name;
    int max_sites = 0;
    std::vector<Coord> access_rows;       // nm
    std::vector<AccessVia> access_vias;
    int stub_widths = 0;                  // stub reach in met1 widths, plus half a width
    std::string stub_directions;          // letters of E, W, N, S
    std::string nfet, pfet, pfet_hvt;
    Coord min_w = 0, min_l = 0;
    std::map<std::string, std::pair<int, int>> gds;  // key -> layer, datatype
    std::map<std::string, std::string> magic;        // key -> Magic type

    Coord rule(const std::string& k) const;
    Coord tmpl(const std::string& k) const;
};

// Reads and checks the table; throws InputError naming file and line.
Rules read_rules(const std::string& path);

// The checked [access] definition as JSON in um, the access scorer's only reading of it.
std::string access_json(const Rules& R);

}  // namespace elgen
