#!/usr/bin/env bash
# elgen is built against the z3-solver wheel's headers and runs with its library, never Debian's.
. "$(dirname "$0")/lib.sh"
[[ -s ${Z3_DEPFILE:-} ]] || { fail "no depfile ${Z3_DEPFILE:-unset}"; finish; }
grep -q "$Z3_PREFIX/include/z3++.h" "$Z3_DEPFILE" && ok "z3++.h from the wheel" || fail "z3++.h not from $Z3_PREFIX"
grep -qE '/usr(/local)?/include/z3' "$Z3_DEPFILE" && fail "a system z3 header was read: $(grep -oE '/usr[^ ]*z3[^ ]*' "$Z3_DEPFILE" | head -3)" || ok "no system z3 header"
lib=$(ldd "$ELGEN" | awk '/libz3/ {print $3}')
[[ $lib == "$Z3_PREFIX"/lib/* ]] && ok "libz3 from the wheel ($lib)" || fail "libz3 is $lib"
finish
