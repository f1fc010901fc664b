# ------------------------------------------------------------------------------
# rings.py   guard ring of every tile in a monitor's GDS
# ------------------------------------------------------------------------------
# Usage: klayout -b -r tool/layout/rings.py -rd gds=GDS
#    or: $PYTHON_EXE tool/layout/rings.py GDS
#
# A tile is a cell below the top that holds other cells. tool/layout/tile.tcl
# draws its guard ring as one instance of the cell TILE_ring, which must be a
# closed loop of contacted Activ with every other Activ of the tile inside it.
# A tile without any Activ, such as one of MIM capacitors alone, has no device
# to guard and needs no ring.
# The kit's latch-up rules cannot stand in for this check, because a tile
# without its ring can still be within reach of the ties beside it.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gds_input

import klayout.db as db

ACTIV = (1, 0)
CONT  = (6, 0)


def fail(message):
    gds_input.stop("rings.py", message)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def argument():
    names = globals()
    if "gds" in names:
        return names["gds"]
    if len(sys.argv) == 2:
        return sys.argv[1]
    fail("usage: rings.py GDS")


def read_top(path):
    layout = gds_input.read_layout("rings.py", path)
    return layout, gds_input.top_cell("rings.py", layout, path)


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

# Shapes of one layer in the tile's coordinates, from the ring cell alone or
# from everything but the ring cell.
def shapes(layout, tile, layer, ring, of_ring):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    walk = tile.begin_shapes_rec(index)
    if of_ring:
        walk.unselect_all_cells()
        walk.select_cells([ring])
    else:
        walk.unselect_cells([ring])
    return db.Region(walk).merged()


def holds_activ(layout, tile):
    index = layout.find_layer(*ACTIV)
    if index is None:
        return False
    return not db.Region(tile.begin_shapes_rec(index)).is_empty()


def tiles_below(layout, top):
    cells = [layout.cell(index) for index in top.called_cells()]
    return sorted((cell for cell in cells if cell.child_cells() > 0 and not cell.name.endswith("_ring")),
                  key=lambda cell: cell.name)


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

# What is wrong with the tile's ring ("" for nothing), and the number of
# Activ polygons inside it.
def judge(layout, tile):
    ring_name = f"{tile.name}_ring"
    ring = layout.cell(ring_name)
    uses = 0
    if ring is not None:
        uses = sum(instance.size() for instance in tile.each_inst()
                   if instance.cell_index == ring.cell_index())
    if uses == 0:
        return f"{tile.name} has no guard ring ({ring_name})", 0
    if uses > 1:
        return f"{tile.name} holds {uses} instances of {ring_name}", 0

    loop = shapes(layout, tile, ACTIV, ring.cell_index(), True)
    if loop.count() != 1 or sum(polygon.holes() for polygon in loop.each()) != 1:
        return f"the guard ring of {tile.name} is not one closed loop of Activ", 0
    if (shapes(layout, tile, CONT, ring.cell_index(), True) & loop).is_empty():
        return f"the guard ring of {tile.name} has no contact on its Activ", 0

    inner = shapes(layout, tile, ACTIV, ring.cell_index(), False)
    if inner.is_empty():
        return f"{tile.name} has no Activ inside its guard ring", 0
    outside = inner - loop.holes()
    if not outside.is_empty():
        box = outside.bbox()
        return (f"{tile.name} has Activ outside its guard ring, within "
                f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f}) to "
                f"({box.right * layout.dbu:.2f}, {box.top * layout.dbu:.2f})"), 0
    return "", inner.count()


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    path = argument()
    layout, top = read_top(path)
    below = tiles_below(layout, top)
    tiles = [tile for tile in below if holds_activ(layout, tile)]
    bare = [tile for tile in below if not holds_activ(layout, tile)]
    if not tiles:
        fail(f"{path}: {top.name} holds no tile")

    for tile in bare:
        print(f"rings: {tile.name:<14} holds no Activ and needs no ring")
    faults = 0
    for tile in tiles:
        fault, inside = judge(layout, tile)
        if fault:
            print(f"rings: FAILED: {fault}")
            faults += 1
        else:
            print(f"rings: {tile.name:<14} ring closed around Activ polygons: {inside}")
    if faults:
        print(f"rings: {faults} of {len(tiles)} tiles of {top.name} failed")
        sys.stdout.flush()
        sys.exit(1)
    print(f"rings: {len(tiles)} tiles of {top.name}, each inside its closed guard ring")


main()
