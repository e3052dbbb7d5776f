// Integer geometry in nanometres. Every coordinate of the template is a multiple of 5 nm.
#pragma once
#include <algorithm>
#include <cmath>
#include <map>
#include <string>
#include <vector>

namespace elgen {

using Coord = long;  // nm

inline Coord nm(double um) { return std::lround(um * 1000.0); }

struct Rect {
    Coord x0, y0, x1, y1;
    bool operator<(const Rect& o) const {
        return std::tie(x0, y0, x1, y1) < std::tie(o.x0, o.y0, o.x1, o.y1);
    }
    bool operator==(const Rect& o) const {
        return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
    }
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
};

// A label on a layer: a port of the cell.
struct Label {
    std::string layer;  // drawn layer key: li1, met1, nwell, pwell
    Rect box;
    std::string text;
};

// Shapes per drawn layer key (diff_n, diff_p, tap_n, tap_p, poly, licon_*, li1, mcon, met1,
// nwell, pwell, nsdm, psdm) and, per signal net, the li1 shapes that make its pin.
struct Layout {
    std::string cell;
    Coord width = 0, height = 0;
    std::map<std::string, std::vector<Rect>> layers;
    std::map<std::string, std::vector<Rect>> net_li1;  // li1 by net, for LEF pins and OBS
    std::map<std::string, std::vector<Rect>> net_met1; // met1 inside the cell by net (rails apart)
    std::vector<Label> labels;
    void add(const std::string& layer, Rect r) { layers[layer].push_back(r); }
};

}  // namespace elgen
