"""The views check (architecture, section 7): Magic reads each committed .mag and writes GDS; its
drawn layers must equal those of the generator's GDS. Implants and npc are left out: Magic derives
them from the diffusions and its mask hints, elgen draws them; the drawn layers are what a
difference between the two writers would show in.

    python -m elbrix.views.drawn_equal CELL [CELL ...]     (from the project's root)
Exit 0 when every cell is equal, 1 on a difference, 2 when an input is missing or unreadable.
"""
import os
import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db

# Drawn layers (GDS layer, datatype) of the kit, by name.
DRAWN = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
         "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}


class InputMissing(Exception):
    pass


def regions(gds_path, cell):
    path = pathlib.Path(gds_path)
    if not path.is_file() or path.stat().st_size == 0:
        raise InputMissing(f"{path}: missing or empty")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise InputMissing(f"{path}: unreadable ({e})")
    top = ly.cell(cell)
    if top is None:
        raise InputMissing(f"{path}: has no cell {cell}")
    out = {}
    for name, (layer, dtype) in DRAWN.items():
        li = ly.find_layer(layer, dtype)
        r = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
        r.merge()
        out[name] = r
    return out


def differences(a, b):
    """Layer names whose merged shapes differ, with the area of the difference in um^2."""
    diffs = []
    for name in DRAWN:
        x = a[name] ^ b[name]
        if not x.is_empty():
            diffs.append((name, x.area() / 1e6))
    return diffs


def magic_gds(mag_dir, cells, out_dir):
    """Magic reads each .mag and writes its GDS."""
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for c in cells:
        if not (pathlib.Path(mag_dir) / f"{c}.mag").is_file():
            raise InputMissing(f"{mag_dir}/{c}.mag: missing")
    script = out_dir / "write.tcl"
    lines = [f"addpath {pathlib.Path(mag_dir).resolve()}"]
    for c in cells:
        lines += [f"load {c}", f"gds write {(out_dir / c).resolve()}.gds"]
    lines.append("quit -noprompt")
    script.write_text("\n".join(lines) + "\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script.resolve())], cwd=out_dir,
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=False)
    return {c: out_dir / f"{c}.gds" for c in cells}


def main(argv):
    cells = argv[1:]
    if not cells:
        print(__doc__)
        return 2
    status = 0
    with tempfile.TemporaryDirectory(dir="build") as tmp:
        try:
            written = magic_gds("views/mag", cells, tmp)
            for c in cells:
                d = differences(regions(written[c], c), regions(f"build/gds/{c}.gds", c))
                if d:
                    status = max(status, 1)
                    print(f"views: {c}: Magic's GDS of views/mag differs from elgen's on " +
                          ", ".join(f"{n} ({a:.4f} um2)" for n, a in d))
                else:
                    print(f"views: {c}: drawn layers equal")
        except InputMissing as e:
            print(f"views: {e}")
            return 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
