"""Running one ngspice deck in its own folder, and reading the result lines it echoes.

A deck reports each case as one line, '@TAG k=N name=value ...'. A run fails (CharError) when
ngspice exits non-zero, when its log shows an error, or when a case's line is missing, holds a
field that is no number, or a measure that ngspice never wrote (the deck's FAILED value).
"""

from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .deck import FAILED
from .errors import CharError

# A measure that failed in an earlier pass of a case is redone by the deck; its value in the
# case's last line is what counts. Any other error line fails the run.
_RETRIED_MEASURE = re.compile(r"^\s*(Error: measure\s|meas\s.*\sfailed!\s*$)")
_FATAL = re.compile(r"error|fatal|abort|interrupted|too small|singular|could not|not found|"
                    r"no such|unknown", re.I)


@dataclass
class Run:
    name: str
    folder: Path
    log: str
    seconds: float
    cases: int


def run_deck(deck: str, folder: Path, name: str, cases: int) -> Run:
    """Write deck.sp into folder, run `ngspice -b` there on one thread, check the log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    log_path = folder / "ngspice.log"
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CharError("ngspice is not on PATH") from None
    seconds = time.monotonic() - start
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise CharError(f"{name}: ngspice exited with {done.returncode}; see {log_path}:\n"
                        + _tail(text))
    errors = [line for line in text.splitlines()
              if _FATAL.search(line) and not _RETRIED_MEASURE.search(line)]
    if errors:
        raise CharError(f"{name}: ngspice reported errors; see {log_path}:\n" + "\n".join(errors[:10]))
    return Run(name, folder, text, seconds, cases)


def _tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.strip().splitlines()[-lines:])


def records(run: Run, tag: str, count: int) -> list[dict[str, float]]:
    """The last '@TAG k=...' line of each case 0..count-1, as numbers."""
    found: dict[int, dict[str, float]] = {}
    for line in run.log.splitlines():
        if not line.startswith(f"@{tag} "):
            continue
        fields = {}
        for word in line.split()[1:]:
            key, _, value = word.partition("=")
            try:
                fields[key] = float(value)
            except ValueError:
                raise CharError(f"{run.name}: unparsed measure {key}={value!r} in {run.folder}/"
                                f"ngspice.log: {line}") from None
        found[int(fields.pop("k"))] = fields
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise CharError(f"{run.name}: no result for case(s) {missing[:10]} in {run.folder}/ngspice.log")
    extra = sorted(set(found) - set(range(count)))
    if extra:
        raise CharError(f"{run.name}: results for unknown case(s) {extra[:10]}")
    result = []
    for k in range(count):
        failed = [key for key, value in found[k].items() if abs(value) >= FAILED / 1e9]
        if failed:
            raise CharError(f"{run.name}: measure {', '.join(failed)} failed in case {k} "
                            f"(see {run.folder}/deck.sp, ngspice.log)")
        result.append(found[k])
    return result
