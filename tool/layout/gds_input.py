# ------------------------------------------------------------------------------
# gds_input.py   GDS reading shared by the layout scripts
# ------------------------------------------------------------------------------

import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("this Python has no klayout module; run the layout scripts with $PYTHON_EXE or klayout -b -r",
          file=sys.stderr)
    sys.exit(1)


# Under klayout -b -r, sys.exit with a message exits 0, so every stop goes
# through here with a number.
def stop(script, message):
    print(f"{script}: {message}", file=sys.stderr)
    sys.stderr.flush()
    sys.exit(1)


def read_layout(script, path):
    if not os.path.isfile(path):
        stop(script, f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        stop(script, f"{path} cannot be read: {error}")
    return layout


# The top cell named as the file, or else the only one
def top_cell(script, layout, path):
    tops = list(layout.top_cells())
    stem = os.path.basename(path).split(".")[0]
    named = [cell for cell in tops if cell.name == stem]
    if named:
        return named[0]
    if len(tops) != 1:
        stop(script, f"{path}: {len(tops)} top cells and none named {stem}")
    return tops[0]
