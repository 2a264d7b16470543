# Guard-ring presence check

import os
import re
import sys
import xml.etree.ElementTree as tree

import klayout.db as db

LAYER_NAMES = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing"]


class CheckError(Exception):
    pass


# Take the kit's layer file unless DIGLAP_LAYERS names another
def layer_file():
    kit = os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", "ihp-sg13g2")
    return os.environ.get("DIGLAP_LAYERS") or os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp")


# Read layer and datatype by name from the layer properties
def read_layers(path):
    if not os.path.isfile(path):
        raise CheckError(f"layer file {path} not found")
    try:
        entries = tree.parse(path).getroot().iter("properties")
    except tree.ParseError as error:
        raise CheckError(f"cannot read layer file {path}: {error}")
    sources = {entry.findtext("name", "").strip(): entry.findtext("source", "").strip() for entry in entries}
    layers = {}
    for name in LAYER_NAMES:
        match = re.match(r"(\d+)/(\d+)(@\d+)?$", sources.get(name, ""))
        if not match:
            raise CheckError(f"layer file {path} has no layer number for {name}")
        layers[name.split(".")[0]] = (int(match.group(1)), int(match.group(2)))
    return layers


# Read the layout and find its top cell
def read_top(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"GDS file {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as GDS: {error}")
    if not layout.has_cell(top_name):
        raise CheckError(f"top cell {top_name} is not in {path}")
    return layout, layout.cell(top_name)


# Keep the holes of closed rings that carry contacts
def ring_holes(rings, contacts):
    holes = db.Region()
    for ring in rings.merged().interacting(contacts).each():
        for hole in range(ring.holes()):
            holes.insert(db.Polygon(list(ring.each_point_hole(hole))))
    return holes


# List each GatPoly shape in top coordinates with its cell path
def gate_poly_paths(layout, top, layer):
    shapes = []
    iterator = top.begin_shapes_rec(layer)
    while not iterator.at_end():
        names = [top.name] + [layout.cell(element.cell_inst().cell_index).name for element in iterator.path()]
        if not iterator.shape().is_text():
            shapes.append((iterator.shape().polygon.transformed(iterator.trans()), "/".join(names)))
        iterator.next()
    return shapes


def micron(value, dbu):
    return f"{value * dbu:.4f}".rstrip("0").rstrip(".")


def check(gds, top_name):
    layers = read_layers(layer_file())
    layout, top = read_top(gds, top_name)
    index = {name: layout.layer(*number) for name, number in layers.items()}
    region = {name: db.Region(top.begin_shapes_rec(layer)) for name, layer in index.items()}
    dbu = layout.dbu

    # Find the gates and both ring types
    gates = (region["GatPoly"] & region["Activ"]).merged()
    p_rings = (region["Activ"] & region["pSD"]) - region["NWell"]
    n_rings = (region["Activ"] - region["pSD"]) & region["NWell"]
    p_holes = ring_holes(p_rings, region["Cont"])
    n_holes = ring_holes(n_rings, region["Cont"])
    poly_paths = gate_poly_paths(layout, top, index["GatPoly"])

    counts = {"NMOS": 0, "PMOS": 0}
    misses = []
    for gate in gates.each():
        single = db.Region(gate)
        box = gate.bbox()
        path = next((name for poly, name in poly_paths
                     if poly.bbox().overlaps(box) and not (db.Region(poly) & single).is_empty()))
        place = (f"{micron(box.width(), dbu)} x {micron(box.height(), dbu)} um at "
                 f"({micron(box.center().x, dbu)}, {micron(box.center().y, dbu)}) um in {path}")

        # Classify by the n-well, and refuse a gate that crosses its edge
        if not single.inside(region["NWell"]).is_empty():
            kind, holes, ring = "PMOS", n_holes, "a closed N+ ring in n-well tied by contacts"
        elif single.interacting(region["NWell"]).is_empty():
            kind, holes, ring = "NMOS", p_holes, "a closed P+ substrate ring tied by contacts"
        else:
            misses.append(f"rings: gate {place} crosses the n-well edge")
            continue
        counts[kind] += 1
        if single.inside(holes).is_empty():
            misses.append(f"rings: {kind} {place} is not enclosed by {ring}")

    total = gates.count()
    if misses:
        print("\n".join(misses))
        raise CheckError(f"{top_name}: {len(misses)} of {total} transistors not enclosed")
    if total == 0:
        return f"{top_name}: no transistors"
    noun = "transistor" if total == 1 else "transistors"
    return f"{top_name}: {total} {noun} ({counts['NMOS']} NMOS, {counts['PMOS']} PMOS), all enclosed"


def main():
    if len(sys.argv) != 3:
        print("rings: usage: guard_rings.py GDS TOPCELL")
        return 2
    try:
        print("rings: " + check(sys.argv[1], sys.argv[2]))
        return 0
    except CheckError as error:
        print(f"rings: {error}".splitlines()[0])
        return 1
    except Exception as error:
        print(f"rings: check failed with {type(error).__name__}: {error}".splitlines()[0])
        return 1


if __name__ == "__main__":
    sys.exit(main())
