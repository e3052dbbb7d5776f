import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT / "python") not in sys.path:
    sys.path.insert(0, str(ROOT / "python"))

from elbrix.peer.problem import load  # noqa: E402


def sites_of(half_column: int) -> int:
    return (half_column + 1) // 4 + 1


# A row pair in elgen's names and numbers, without routing: gate column g of a cell of S sites lies in
# 2 .. 2S - 3 and needs g // 2 + 2 sites, its contacts are li1:R:(2g - 1) and li1:R:(2g + 3), poly:K
# touches poly:K+1, and licon:K joins poly:K to li1:1:(2K + 1). Licons one or two columns apart clash.
def write_line(folder: Path, devices, max_sites: int, licons=None, name: str = "line") -> Path:
    nets = []
    for _, _, *terminals in devices:
        nets += [net for net in terminals if net not in nets]
    net_id = {net: n for n, net in enumerate(nets, 1)}
    nodes, index = [], {}

    def node(label: str, layer: str, sites: int) -> int:
        if label not in index:
            index[label] = len(nodes)
            nodes.append({"name": label, "layer": layer, "x": 0.0, "y": 0.0, "min_sites": sites, "net": 0})
        return index[label]

    columns = range(1, 2 * max_sites - 1)
    licons = set(columns) if licons is None else set(licons)
    for k in columns:
        node(f"poly:{k}", "poly", (k + 1) // 2 + 1)
    edges = [{"name": f"licon:{k}", "a": index[f"poly:{k}"],
              "b": node(f"li1:1:{2 * k + 1}", "li1", sites_of(2 * k + 1)), "min_sites": (k + 1) // 2 + 1}
             for k in sorted(licons)]
    licon_edge = {k: e for e, k in enumerate(sorted(licons))}
    clauses = [[["on", licon_edge[k], 0], ["on", licon_edge[k + d], 0]]
               for k in sorted(licons) for d in (1, 2) if k + d in licons]
    records = []
    for label, row, gate, source, drain in devices:
        level = 0 if row == "n" else 4
        places = [{"gate_column": g, "min_sites": g // 2 + 2, "gate_node": index[f"poly:{g}"],
                   "left_node": node(f"li1:{level}:{2 * g - 1}", "li1", sites_of(2 * g - 1)),
                   "right_node": node(f"li1:{level}:{2 * g + 3}", "li1", sites_of(2 * g + 3)), "requires": []}
                  for g in range(2, 2 * max_sites - 2)]
        records.append({"name": label, "row": row, "gate": net_id[gate], "source": net_id[source],
                        "drain": net_id[drain], "places": places})
    problem = {"format": "elbrix-grid-problem/3", "generated_by": "tests/routing", "cell": name,
               "max_sites": max_sites, "nets": nets, "inputs": [], "nodes": nodes, "edges": edges, "flags": [],
               "touch": [[index[f"poly:{k}"], index[f"poly:{k + 1}"]] for k in columns if k + 1 in columns],
               "clauses": clauses, "devices": records,
               "rows": {"n": {"forbidden_gate_distances": [0, 1, 3, 4]},
                        "p": {"forbidden_gate_distances": [0, 1, 3, 4]}},
               "access": [], "pins": [], "clusters": []}
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    path.write_text(json.dumps(problem, indent=1) + "\n")
    return path


@pytest.fixture
def line(tmp_path):
    def make(devices, max_sites, licons=None, name="line"):
        return load(write_line(tmp_path / "problem", devices, max_sites, licons, name))
    return make
