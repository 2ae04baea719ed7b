# ============================================================================
# gds_input.py  GDS loading and layer access for rule scripts
# ============================================================================

import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("error: the klayout module is missing, run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)


class InputError(Exception):
    pass


def open_top_cell(path, top_name=None):
    if not os.path.isfile(path):
        raise InputError(f"{path} does not exist")
    if os.path.getsize(path) == 0:
        raise InputError(f"{path} is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0]
        raise InputError(f"{path} can't be read ({reason})")
    if layout.cells() == 0:
        raise InputError(f"{path} holds no cells")

    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"{path} has no cell named {top_name}")
        cell = layout.cell(top_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise InputError(f"{path} has {len(tops)} top cells, name the one to check")
        cell = layout.cell(tops[0])

    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def region(layout, cell, gds_layer):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def box_text(layout, box):
    return (f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
            f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")


def run(check, usage):
    """Call check(layout, cell), turning bad input or a crash into exit 2."""
    arguments = sys.argv[1:]
    if len(arguments) not in (1, 2) or arguments[0] in ("-h", "--help"):
        print(usage, file=sys.stderr)
        sys.exit(2)

    try:
        layout, cell = open_top_cell(*arguments)
        violations = check(layout, cell)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"error: check stopped on {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)

    sys.exit(1 if violations else 0)
