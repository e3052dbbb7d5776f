// The kit's own limits for each [rules] entry of the rule table: a table value past its limit is
// refused. Each limit is the value of the rule named beside it in the kit's KLayout deck
// (sky130A_mr.drc) or Magic's sky130A tech file.
#pragma once
#include <map>
#include <string>

namespace elgen {

struct KitLimit {
    const char* rule;  // kit rule name
    double least;      // the table's value must be at least this (um, or um^2 for areas)
    bool exact = false;  // a cut size: the value must equal the limit
};

const std::map<std::string, KitLimit>& kit_limits();

}  // namespace elgen
