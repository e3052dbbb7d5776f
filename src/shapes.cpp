#include "shapes.hpp"

#include <algorithm>

namespace elgen {

namespace bp = boost::polygon;

ShapeSet to_set(const std::vector<Rect>& rects) {
    ShapeSet s(bp::HORIZONTAL);
    for (auto& r : rects) s.insert(bp::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
    s.clean();
    return s;
}

ShapeSet to_set(const Layout& L, const std::vector<std::string>& layers) {
    std::vector<Rect> all;
    for (auto& k : layers) {
        auto it = L.layers.find(k);
        if (it != L.layers.end()) all.insert(all.end(), it->second.begin(), it->second.end());
    }
    return to_set(all);
}

std::vector<Rect> rects_of(const ShapeSet& s) {
    std::vector<bp::rectangle_data<Coord>> out;
    s.get_rectangles(out);
    std::vector<Rect> r;
    for (auto& b : out) r.push_back({bp::xl(b), bp::yl(b), bp::xh(b), bp::yh(b)});
    std::sort(r.begin(), r.end());
    return r;
}

ShapeSet grown(const ShapeSet& s, Coord by) {
    ShapeSet g(s);
    g.bloat(by, by, by, by);
    g.clean();
    return g;
}

}  // namespace elgen
