import json

import pytest

from elbrix.peer import bench
from elbrix.peer.problem import PeerError

# Lines in the form elgen --trace writes them (src/model.cpp); the figures are made up for the test.
TRACE = """\
elgen: the master has no placement left at 1 sites, rlimit count 5012136, 5.2 s
elgen: the master has no placement left at 2 sites, rlimit count 5054740, 5.3 s
elgen: master call 1 at 3 sites, after 5.4 s, places MN@2 MP@2f
elgen: master call 1 at 3 sites (master 0.04 s): unroutable, cut names 2 devices, 48 connectivity cuts, rlimit count 116999453, 148.9 s
elgen: master call 2 at 3 sites, after 150 s, places MN@3 MP@3
elgen: master call 2 at 3 sites routes, 151 s
elgen: master call 2 at 3 sites (master 8.6 s): no better access, cut names 1 devices and the width, 107 connectivity cuts, rlimit count 460389342, 478.3 s
elgen: cellx: z3 ended unknown (sat.canceled) in a routing call after rlimit count 4000000000 of 4000000000; nothing written
"""


def test_trace_record():
    record = bench.trace_record(TRACE)
    assert record["master_calls"] == 2 and record["width"] == 3 and record["width_bound"] == 3
    assert record["placement_cuts"] == 2
    # The last call's figures stand, not the first's or the greatest of any kind.
    assert (record["connectivity_cuts"], record["rlimit_count"], record["seconds"]) == (107, 460389342, 478.3)
    assert record["widths_refuted"] == [1, 2]
    assert record["stopped"].startswith("cellx: z3 ended unknown")


def test_trace_in_the_other_order():
    # The second call's cut first: the record still takes the line that comes last.
    lines = TRACE.splitlines()
    swapped = "\n".join(lines[:3] + [lines[6], lines[4], lines[5], lines[3]])
    record = bench.trace_record(swapped)
    assert (record["connectivity_cuts"], record["rlimit_count"]) == (48, 116999453)


def test_unparsed_trace_line_fails():
    with pytest.raises(PeerError, match="unparsed line"):
        bench.trace_record(TRACE + "elgen: master call 3 at 3 sites did something else\n")


def _folder(tmp_path, report=None, peer=None, trace=TRACE):
    folder = tmp_path / "cellx"
    folder.mkdir()
    (folder / "problem.json").write_text(json.dumps({"devices": [{}, {}], "clusters": [{}]}))
    (folder / "elgen.txt").write_text(trace)
    if peer is not None:
        (folder / "peer.json").write_text(json.dumps(peer))
    if report is not None:
        (folder / "elgen" / "report").mkdir(parents=True)
        (folder / "elgen" / "report" / "cellx.json").write_text(json.dumps(report))
    return folder


LEVELS = [{"name": "width_sites", "value": 3, "proved": True}, {"name": "least_access", "value": 6, "proved": True},
          {"name": "sum_access", "value": 7, "proved": True}]
REPORT = {"levels": LEVELS, "width_bound": 3, "master_calls": 2, "routing_calls": 4,
          "placement_cuts": {"unroutable": 1, "no_better_access": 1}, "cuts": 107, "rlimit_count_solve": 1000,
          "rlimit_count_reproof": 20, "seconds": 1.25}
PEER = {"status": "optimal", "levels": [{"value": 3}, {"value": 6}, {"value": 7}], "master_calls": 5, "seconds": 2.5}


def test_row_of_a_proved_cell(tmp_path):
    row = bench.row(_folder(tmp_path, REPORT, PEER))
    assert row == ("| cellx | 2 | 1 | 3 | 3/6/7 (proved) | 2 | 4 | 1 + 1 | 107 | 1,000 + 20 | 1.2 | "
                   "3/6/7 (optimal), 5 master calls, 2.5 s | yes |")


def test_row_where_the_peer_differs(tmp_path):
    peer = {**PEER, "levels": [{"value": 3}, {"value": 6}, {"value": 6}]}
    assert bench.row(_folder(tmp_path, REPORT, peer)).endswith("| no |")


def test_row_of_a_stopped_cell(tmp_path):
    row = bench.row(_folder(tmp_path, None, None))
    assert row.startswith("| cellx | 2 | 1 | 3 | stopped at 3 sites (cellx: z3 ended unknown")
    assert row.endswith("| - (no record), - master calls, 0.0 s | no |")


def test_missing_and_garbled_records_fail(tmp_path):
    folder = _folder(tmp_path, REPORT, PEER)
    (folder / "peer.json").write_text("{ garbled")
    with pytest.raises(PeerError):
        bench.row(folder)
    (folder / "elgen.txt").unlink()
    with pytest.raises(OSError):
        bench.row(folder)


def test_width_bound_is_the_first_placement():
    # Calls at 3 sites, then 3 refuted, then a call at 4: the bound stays 3 and the width reached is 4.
    lines = TRACE.splitlines()
    wider = "\n".join(lines[:7] + ["elgen: the master has no placement left at 3 sites, rlimit count 5, 480 s",
                                   "elgen: master call 3 at 4 sites, after 481 s, places MN@2 MP@2"])
    record = bench.trace_record(wider)
    assert (record["width_bound"], record["width"], record["widths_refuted"]) == (3, 4, [1, 2, 3])


def test_note_of_a_stopped_cell(tmp_path):
    folder = _folder(tmp_path, None, None)
    (folder / "peer.flow.json").write_text(json.dumps({**PEER, "status": "unproven", "connectivity": "flow"}))
    text = bench.note(folder)
    assert text.startswith("cellx: below 3 sites the master has no placement; then 2 placements at 3 sites")
    assert "when the run stopped" in text and "The peer with flow (peer.flow.json): unproven" in text
    (tmp_path / "proved").mkdir()
    assert bench.note(_folder(tmp_path / "proved", REPORT, PEER)) == ""
