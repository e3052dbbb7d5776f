"""OpenROAD's pin access on one lone cell, written as JSON (run by `openroad -python -exit`).

The cell is placed alone in a small database on rows of its site, with the platform's tracks, in
one orientation. Each signal pin gets its own net to a block port, because pin access skips pins
with no net. Points are written in the cell's own coordinates (um), each with whether it lies on
the block's track grid (an x of the pin layer's tracks, a y of the met1 tracks).

This file runs in OpenROAD's own Python and imports nothing of the project.
"""

import argparse
import json
import sys

import odb
from openroad import Design, Tech

SITES_BESIDE = 6  # empty sites left and right of the cell
POWER = {"POWER", "GROUND"}


def fail(message):
    print(f"openroad_pa: {message}", file=sys.stderr)
    sys.exit(1)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--lef", required=True, action="append")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--site", required=True)
    parser.add_argument("--tracks", required=True, help="the platform's make_tracks.tcl")
    parser.add_argument("--orient", required=True, choices=["R0", "MX"])
    parser.add_argument("--min-access-points", type=int, required=True)
    parser.add_argument("--out", required=True)
    return parser.parse_args()


def find_site(db, name):
    for lib in db.getLibs():
        site = lib.findSite(name)
        if site:
            return site
    fail(f"no SITE {name} in the LEF files")


def main():
    args = arguments()
    tech = Tech()
    tech.readLef(args.tech_lef)
    for lef in args.lef:
        tech.readLef(lef)
    design = Design(tech)
    db = tech.getDB()
    dbu = db.getTech().getDbUnitsPerMicron()
    master = db.findMaster(args.cell)
    if master is None:
        fail(f"no MACRO {args.cell} in {args.lef}")
    site = find_site(db, args.site)

    # FLOORPLAN: two rows, R0 below MX, and the platform's tracks
    chip = odb.dbChip_create(db, db.getTech())
    block = odb.dbBlock_create(chip, "lone")
    sites = master.getWidth() // site.getWidth() + 2 * SITES_BESIDE
    width, height = sites * site.getWidth(), site.getHeight()
    block.setDieArea(odb.Rect(0, 0, width, 2 * height))
    odb.dbRow_create(block, "row0", site, 0, 0, "R0", "HORIZONTAL", sites, site.getWidth())
    odb.dbRow_create(block, "row1", site, 0, height, "MX", "HORIZONTAL", sites, site.getWidth())
    design.evalTclString(f"source {args.tracks}")
    grids = {g.getTechLayer().getName(): g for g in block.getTrackGrids()}
    if "met1" not in grids:
        fail(f"{args.tracks} made no met1 tracks")

    # THE CELL, ALONE
    inst = odb.dbInst_create(block, master, "lone")
    inst.setOrient(args.orient)
    inst.setLocation(SITES_BESIDE * site.getWidth(), 0 if args.orient == "R0" else height)
    inst.setPlacementStatus("PLACED")

    # ONE NET AND ONE PORT PER SIGNAL PIN
    met2 = db.getTech().findLayer("met2")
    pins = {}
    for port, iterm in enumerate(t for t in inst.getITerms() if t.getMTerm().getSigType() not in POWER):
        mterm = iterm.getMTerm()
        net = odb.dbNet_create(block, "net_" + mterm.getName())
        iterm.connect(net)
        bterm = odb.dbBTerm_create(net, "port_" + mterm.getName())
        bterm.setIoType(mterm.getIoType())
        bpin = odb.dbBPin_create(bterm)
        x = (2 * port + 1) * site.getWidth() // 2
        odb.dbBox_create(bpin, met2, x - 70, 0, x + 70, 140)
        bpin.setPlacementStatus("PLACED")
        pins[mterm.getName()] = {"direction": mterm.getIoType(), "points": [], "off_grid": 0}
    if not pins:
        fail(f"{args.cell} has no signal pin")

    design.evalTclString("set_routing_layers -signal met1-met5")
    design.evalTclString(f"pin_access -min_access_points {args.min_access_points} -verbose 1")

    # POINTS BY MASTER PIN, KEPT ON THE TRACK GRID
    # A point is stored from the placed cell's lower left corner, in the placed orientation.
    origin = inst.getLocation()
    top = master.getHeight()
    xs = {name: set(grid.getGridX()) for name, grid in grids.items()}
    ys = set(grids["met1"].getGridY())
    layers = {}
    for ap in block.getAccessPoints():
        mpin = ap.getMPin()
        if mpin is None:
            continue  # a block port's own point
        name = mpin.getMTerm().getName()
        if name not in pins:
            fail(f"an access point on {name}, which has no net")
        x, y = ap.getPoint()
        layer = ap.getLayer().getName()
        layers[layer] = layers.get(layer, 0) + 1
        if x + origin[0] in xs.get(layer, ()) and y + origin[1] in ys:
            own_y = y if args.orient == "R0" else top - y
            pins[name]["points"].append([x / dbu, own_y / dbu])
        else:
            pins[name]["off_grid"] += 1

    for pin in pins.values():
        pin["points"].sort()
    with open(args.out, "w") as out:
        json.dump({"cell": args.cell, "site": args.site, "orient": args.orient,
                   "site_size": [site.getWidth() / dbu, site.getHeight() / dbu],
                   "min_access_points": args.min_access_points, "layers": layers, "pins": pins}, out, indent=1)
    print(f"openroad_pa: {args.cell} {args.orient}: " +
          ", ".join(f"{n} {len(p['points'])}" for n, p in sorted(pins.items())))


main()
