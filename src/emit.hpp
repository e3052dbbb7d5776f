// Writers of a solved cell's views. Each returns the file's text (or bytes); main writes them.
#pragma once
#include <string>

#include "cellspec.hpp"
#include "geom.hpp"
#include "model.hpp"
#include "netlist.hpp"
#include "problem.hpp"
#include "rules.hpp"

namespace elgen {

std::string emit_mag(const Rules& R, const CellSpec& C, const Netlist& N, const Layout& L);
std::string emit_gds(const Rules& R, const Layout& L);
std::string emit_lef(const Rules& R, const CellSpec& C, const Netlist& N, const Layout& L);
std::string emit_site_lef(const Rules& R);
std::string emit_spice(const CellSpec& C, const Netlist& N, const Problem& P, const Solution& S);
// The solve's or the fixed assignment's report; L is null when the assignment was infeasible.
std::string emit_report(const CellSpec& C, const Problem& P, const Solution& S, const Layout* L);

std::string fmt_um(Coord c);  // 0.005 um resolution, fixed form

}  // namespace elgen
