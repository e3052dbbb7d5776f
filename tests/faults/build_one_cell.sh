#!/usr/bin/env bash
# Rebuilds elgen from this tree's src/ and writes one cell's layout into views/mag, for a planted
# fault in the generator. Runs in signoff's copy of the project, so every path is relative; the z3
# wheel is the one the project's own build was configured with.
set -euo pipefail
cell=$1
z3=$(sed -n 's/^Z3_PREFIX:[A-Z]*=//p' build/elgen/CMakeCache.txt)
[[ -n $z3 ]] || { echo "build_one_cell: no Z3_PREFIX in build/elgen/CMakeCache.txt" >&2; exit 1; }
cmake -S src -B build/fault/elgen -DZ3_PREFIX="$z3" -Wno-dev > /dev/null
cmake --build build/fault/elgen -j "$(nproc)" > /dev/null
build/fault/elgen/elgen --rules tech/elsite.toml --cell "cells/$cell" --out build/fault
cp "build/fault/mag/$cell.mag" views/mag/
