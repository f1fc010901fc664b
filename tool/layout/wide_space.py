# ------------------------------------------------------------------------------
# wide_space.py   metal space beside wide lines, without shielding
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE tool/layout/wide_space.py GDS [CELL ...]
#    or: klayout -b -r tool/layout/wide_space.py -rd gds=GDS [-rd cells="CELL ..."]
#
# The kit's deck checks M1.e, M1.f, Mn.e and Mn.f as a space from each metal
# to its own wide part, with shielding on. Under KLayout 0.30.8 that misses
# a short space between two lines that are both wide, as between the tracks
# of a routing channel. Here the kit's rule values are checked with shielding
# off. Without CELL, the cell named as the file or the only top cell is
# checked, with everything below it.

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_input

import klayout.db as db

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Layer, then the rule names of the kit's file
METALS = [
    ("M1", (8, 0),  "M1"),
    ("M2", (10, 0), "Mn"),
    ("M3", (30, 0), "Mn"),
    ("M4", (50, 0), "Mn"),
    ("M5", (67, 0), "Mn"),
]
SUFFIXES = ["e", "f"]
SHOWN = 3


def fail(message):
    gds_input.stop("wide_space.py", message)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def arguments():
    names = globals()
    if "gds" in names:
        cells = names.get("cells", "")
        return names["gds"], cells.split()
    if len(sys.argv) >= 2:
        return sys.argv[1], sys.argv[2:]
    fail("usage: wide_space.py GDS [CELL ...]")


def rule_values():
    root = os.environ.get("PDK_ROOT", "")
    if root == "":
        fail("PDK_ROOT is not set")
    path = os.path.join(root, RULE_FILE)
    if not os.path.isfile(path):
        fail(f"{path} not found")
    try:
        with open(path) as channel:
            values = json.load(channel)["drc_rules"]
    except (ValueError, KeyError) as error:
        fail(f"{path} cannot be read: {error}")

    rules = []
    for metal, layer, prefix in METALS:
        for suffix in SUFFIXES:
            key = f"{prefix}_{suffix}"
            try:
                space, width, run = (float(values[key + tail]) for tail in ("", "_w", "_cr"))
            except (KeyError, ValueError):
                fail(f"{path} has no usable {key}, {key}_w and {key}_cr")
            rules.append(dict(name=f"{metal}.{suffix}", layer=layer, space=space, width=width, run=run))
    return rules


def chosen_cells(layout, path, names):
    if names:
        cells = []
        for name in names:
            cell = layout.cell(name)
            if cell is None:
                fail(f"{path} has no cell {name}")
            cells.append(cell)
        return cells
    return [gds_input.top_cell("wide_space.py", layout, path)]


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def metal(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# A pair found from both of its lines is one place.
def places(pairs):
    seen = {}
    for pair in pairs.each():
        ends = []
        for edge in (pair.first, pair.second):
            a, b = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
            ends.append(min(a, b) + max(a, b))
        key = tuple(sorted(ends))
        if key not in seen:
            seen[key] = pair
    return sorted(seen.values(), key=lambda pair: (pair.bbox().center().y, pair.bbox().center().x))


def check(layout, cell, rule):
    dbu = layout.dbu
    lines = metal(layout, cell, rule["layer"])
    half = round(rule["width"] / 2.0 / dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = lines.separation_check(wide, round(rule["space"] / dbu), False, db.Region.Euclidian,
                                   None, round(rule["run"] / dbu) + 1, None, False)
    return places(pairs)


def describe(rule, count):
    noun = "space" if count == 1 else "spaces"
    return (f"{noun} under {rule['space']:g} um beside a line wider than {rule['width']:g} um, "
            f"over a run of more than {rule['run']:g} um")


def main():
    path, names = arguments()
    rules = rule_values()
    layout = gds_input.read_layout("wide_space.py", path)
    cells = chosen_cells(layout, path, names)

    failures = 0
    for cell in cells:
        if all(metal(layout, cell, layer).is_empty() for _, layer, _ in METALS):
            fail(f"{cell.name} holds no Metal1 to Metal5")
        for rule in rules:
            found = check(layout, cell, rule)
            if not found:
                continue
            failures += 1
            least = min(pair.distance() for pair in found) * layout.dbu
            centres = [pair.bbox().to_dtype(layout.dbu).center() for pair in found[:SHOWN]]
            shown = ", ".join(f"({centre.x:g}, {centre.y:g})" for centre in centres)
            more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
            print(f"FAILED: {cell.name}/{rule['name']}: {len(found)} {describe(rule, len(found))}, "
                  f"least {least:.3f} um, at {shown}{more}")

    checked = " ".join(cell.name for cell in cells)
    if failures:
        noun = "rule" if failures == 1 else "rules"
        print(f"wide_space: {failures} {noun} failed in {checked}")
        sys.stdout.flush()
        sys.exit(1)
    print(f"wide_space: {checked}: M1.e to M5.e and M1.f to M5.f met")


main()
