// Boolean operations on rectilinear shape sets (Boost.Polygon).
#pragma once
#include <boost/polygon/polygon.hpp>
#include <vector>

#include "geom.hpp"

namespace elgen {

using ShapeSet = boost::polygon::polygon_90_set_data<Coord>;

ShapeSet to_set(const std::vector<Rect>& rects);
ShapeSet to_set(const Layout& L, const std::vector<std::string>& layers);
// Non-overlapping rectangles covering the set, sorted, in one fixed slicing.
std::vector<Rect> rects_of(const ShapeSet& s);
ShapeSet grown(const ShapeSet& s, Coord by);

}  // namespace elgen
