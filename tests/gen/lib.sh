# Shared by the generator's tests: $1 is the elgen binary, $2 the repository.
set -u
ELGEN=$1
REPO=$2
RULES=$REPO/tech/elsite.toml
CASES=$REPO/tests/cases/gen
WORK=$(mktemp -d "${TMPDIR:-/tmp}/elgen-test.XXXXXX")
trap 'rm -rf "$WORK"' EXIT
fails=0
fail() { echo "FAIL: $*"; fails=$((fails + 1)); }
ok() { echo "ok: $*"; }
# expect_error WHAT PATTERN -- elgen args...: elgen must exit 1 and print PATTERN on stderr.
expect_error() {
  local what=$1 pattern=$2; shift 3
  local err rc
  err=$("$ELGEN" "$@" 2>&1 >/dev/null); rc=$?
  if [[ $rc -eq 1 ]] && grep -qE -- "$pattern" <<<"$err"; then ok "$what: $err"; else fail "$what: rc=$rc, said: $err"; fi
}
# A cell folder in $WORK from a CDL and a TOML of the cases (or of the library).
make_cell() { # name cdl toml
  mkdir -p "$WORK/cells/$1"
  cp "$2" "$WORK/cells/$1/$1.cdl"
  cp "$3" "$WORK/cells/$1/$1.toml"
}
finish() { [[ $fails -eq 0 ]] && echo "all passed" || { echo "$fails failed"; exit 1; }; }
