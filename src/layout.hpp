// Shapes of a solved cell, in drawn layers (nm).
#pragma once
#include "cellspec.hpp"
#include "geom.hpp"
#include "model.hpp"
#include "netlist.hpp"
#include "problem.hpp"
#include "rules.hpp"

namespace elgen {

Layout draw(const Rules& R, const CellSpec& C, const Problem& P, const Solution& S);

}  // namespace elgen
