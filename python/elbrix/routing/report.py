from __future__ import annotations

import json
import math
import textwrap
from pathlib import Path

from .bench import RESULTS_FORMAT
from .calls import BY_KEY, ENCODINGS, RESULTS
from .master import RoutingError

QUICK = 10.0  # seconds that count as deciding in seconds
WRAP = 100


def load(path: Path) -> dict:
    try:
        results = json.loads(Path(path).read_text())
    except OSError as error:
        raise RoutingError(f"{path}: cannot be read ({error.strerror or error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RoutingError(f"{path}: not JSON ({error})") from None
    check(results, str(path))
    return results


def check(results, where: str = "results"):
    if not isinstance(results, dict) or results.get("format") != RESULTS_FORMAT:
        raise RoutingError(f"{where}: not of format {RESULTS_FORMAT}")
    for key in ("cell", "width", "rlimit", "max_deterministic_time", "master", "placements", "calls", "failures"):
        if key not in results:
            raise RoutingError(f"{where}: {key} missing")
    if results["failures"]:
        raise RoutingError(f"{where}: {len(results['failures'])} calls failed, first {results['failures'][0]}")
    seen = set()
    for i, call in enumerate(results["calls"]):
        at = f"{where}: calls[{i}]"
        if not isinstance(call, dict):
            raise RoutingError(f"{at} is not an object")
        if call.get("placement") not in results["placements"] or call.get("encoding") not in BY_KEY:
            raise RoutingError(f"{at} names placement {call.get('placement')!r} and encoding {call.get('encoding')!r}")
        if call.get("result") not in RESULTS:
            raise RoutingError(f"{at}: result {call.get('result')!r} is none of {', '.join(RESULTS)}")
        for key in ("seconds", "effort", "cuts", "rounds"):
            value = call.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise RoutingError(f"{at}: {key} {value!r} is not a count")
        pair = (call["placement"], call["encoding"])
        if pair in seen:
            raise RoutingError(f"{at}: {pair[0]}, {pair[1]} is given twice")
        seen.add(pair)
    for placement in results["placements"]:
        for encoding in ENCODINGS:
            if (placement, encoding.key) not in seen:
                raise RoutingError(f"{where}: no call of {placement}, {encoding.key}")


def wrap(text: str) -> str:
    return textwrap.fill(text, WRAP, break_long_words=False, break_on_hyphens=False)


def median(calls: list[dict]) -> str:
    # Undecided calls rank above every decided one, so a median that falls on one is undecided.
    times = sorted(math.inf if call["result"] == "undecided" else call["seconds"] for call in calls)
    middle = len(times) // 2
    value = times[middle] if len(times) % 2 else (times[middle - 1] + times[middle]) / 2
    return "undecided" if math.isinf(value) else f"{value:.2f}"


def effort(call: dict) -> str:
    if BY_KEY[call["encoding"]].solver == "elgen":
        return f"{int(call['effort']):,}"
    return f"{call['effort']:.3g}"


def disagreements(results: dict) -> list[str]:
    lines = []
    for placement in results["placements"]:
        decided = {call["encoding"]: call["result"] for call in results["calls"]
                   if call["placement"] == placement and call["result"] != "undecided"}
        if len(set(decided.values())) > 1:
            lines.append(f"- {placement}: " + ", ".join(f"{BY_KEY[key].title} {result}"
                                                      for key, result in decided.items()))
    return lines


def verdict(results: dict, placement: str) -> str:
    decided = {call["result"] for call in results["calls"]
               if call["placement"] == placement and call["result"] != "undecided"}
    return decided.pop() if len(decided) == 1 else "undecided" if not decided else "disputed"


def write(results: dict, run: str) -> str:
    check(results)
    cell, width, master = results["cell"], results["width"], results["master"]
    found = {(call["placement"], call["encoding"]): call for call in results["calls"]}
    calls = (f"Each placement of {cell} was decided by four routing calls: elgen (z3) with lazy connectivity "
             "cuts and with ranks, and the CP-SAT peer with lazy cuts and with a single-commodity flow. A routing "
             "call fixes the width and the placement and decides whether a layout exists (*The grid problem*, "
             "section Fixed assignments). Every call ran on one thread and was bounded by count, not by time: an "
             f"rlimit count of {results['rlimit']:,} for z3 and a deterministic time of "
             f"{results['max_deterministic_time']:g} for CP-SAT. A call that spent its bound is undecided. The "
             "seconds are each solver's own count of its solve, and for an undecided elgen call, which prints "
             "none, the wall time of the process.")
    chooser = (f"The master placements are those of the device-level master (CP-SAT, one worker, seed 0) at "
               f"{width} sites, in the order it found them. It holds every rule that the placement alone decides: "
               "the rows' forbidden gate distances, one net on touching poly columns, a licon in every run of used "
               "poly columns with no two licons one or two columns apart, the nets that shared contacts force, and "
               "every clause of the problem over these shapes. Interchangeable devices take rising columns. It "
               f"took a deterministic time of {master['deterministic_time']:.3g} for its {master['found']} "
               "placements.")
    if master["found"] < results["count"]:
        chooser += f" It has no more than {master['found']} placements at this width."
    if master.get("known"):
        chooser += (f" The known placement ({results['known']}, {master['known_width']} sites) is "
                    f"{master['known']} by the master.")
    lines = [f"<!-- Generated by python -m elbrix.routing bench ({run}); edit the generator, not this file. -->",
             f"# Routing calls on {cell}", "", wrap(calls), "", wrap(chooser)]
    lines += ["", "## Calls", ""]

    head = ["placement"]
    for encoding in ENCODINGS:
        head += [encoding.title, "s", encoding.effort, "cuts / rounds"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for placement in results["placements"]:
        cells = [placement]
        for encoding in ENCODINGS:
            call = found[(placement, encoding.key)]
            cells += [call["result"], f"{call['seconds']:.2f}", effort(call), f"{call['cuts']} / {call['rounds']}"]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Summary", "",
              f"| encoding | routed | unroutable | undecided | decided within {QUICK:g} s | median s |",
              "|---|---|---|---|---|---|"]
    for encoding in ENCODINGS:
        mine = [call for call in results["calls"] if call["encoding"] == encoding.key]
        counts = [sum(call["result"] == result for call in mine) for result in RESULTS]
        quick = sum(call["result"] != "undecided" and call["seconds"] <= QUICK for call in mine)
        lines.append(f"| {encoding.title} | {' | '.join(map(str, counts))} | {quick} of {len(mine)} | {median(mine)} |")
    differ = disagreements(results)
    verdicts = [verdict(results, placement) for placement in results["placements"] if placement != "known"]
    tally = (f"By the calls that decided them, {verdicts.count('routed')} of the {len(verdicts)} master placements "
             f"are routed, {verdicts.count('unroutable')} are unroutable"
             + (f", {verdicts.count('disputed')} are disputed" if "disputed" in verdicts else "")
             + f" and {verdicts.count('undecided')} are decided by no call.")
    if differ:
        lines += ["", wrap(tally), "",
                  "The decided results differ on these placements, so at least one solver is wrong:", ""] + differ
    else:
        lines += ["", wrap(tally + " Where two or more calls decided a placement, they agree.")]
    return "\n".join(lines) + "\n"
