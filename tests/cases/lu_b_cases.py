# ==========================================================================
# lu_b_cases.py    test layouts for LU.b
# ==========================================================================
import sys

from kit_layers import Drawing


def bar(drawing, x1, x2, cell=None):
    drawing.box("Activ", x1, 0, x2, 2, cell)


# --------------------------------------------------------------------------
# One N+ bar beside a tie at x 0 to 2
# --------------------------------------------------------------------------
def near(drawing):
    drawing.tie(0, 0)
    bar(drawing, 2.5, 21.5)


def far(drawing):
    drawing.tie(0, 0)
    bar(drawing, 2.5, 22.5)


def diagonal(drawing):
    drawing.tie(0, 0)
    drawing.box("Activ", 10, 10, 15, 15)


def oblique(drawing):
    drawing.tie(0, 0)
    drawing.box("Activ", 10, 3, 19.5, 9.5)


def between(drawing):
    drawing.tie(0, 0)
    drawing.tie(40, 0)
    bar(drawing, 2.5, 39.5)


# --------------------------------------------------------------------------
# What is not N+ outside a well, or not a tie
# --------------------------------------------------------------------------
def in_nwell(drawing):
    drawing.tie(0, 0)
    bar(drawing, 30, 60)
    drawing.box("NWell", 29, -1, 61, 3)


def no_n_plus(drawing):
    drawing.tie(0, 0)
    drawing.box("Metal2", 0, 0, 50, 1)


def uncontacted_tie(drawing):
    drawing.box("Activ", 0, 0, 2, 2)
    drawing.box("pSD", -0.1, -0.1, 2.1, 2.1)
    bar(drawing, 2.5, 5)


def tie_in_nwell(drawing):
    drawing.tie(0, 0)
    drawing.box("NWell", -1, -1, 3, 3)
    bar(drawing, 4, 6)


# --------------------------------------------------------------------------
# Two bars, 19.5 um and 16 um from one tie, in both orders
# --------------------------------------------------------------------------
def worse_right(drawing):
    drawing.tie(0, 0)
    bar(drawing, 2.5, 21.5)
    bar(drawing, -16, -0.5)


def worse_left(drawing):
    drawing.tie(0, 0)
    bar(drawing, -19.5, -0.5)
    bar(drawing, 2.5, 18)


# --------------------------------------------------------------------------
# Hierarchy: the near case in a rotated and shifted child
# --------------------------------------------------------------------------
def nested(drawing):
    import klayout.db as db

    child = drawing.layout.create_cell("STRING")
    drawing.tie(0, 0, child)
    bar(drawing, 2.5, 21.5, child)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, 90, False, 100, 50)))


def two_tops(drawing):
    near(drawing)
    other = drawing.layout.create_cell("OTHER")
    drawing.tie(0, 0, other)


CASES = {case.__name__: case for case in [
    near, far, diagonal, oblique, between, in_nwell, no_n_plus, uncontacted_tie, tie_in_nwell,
    worse_right, worse_left, nested, two_tops,
]}

if __name__ == "__main__":
    name, path = sys.argv[1:3]
    drawing = Drawing()
    CASES[name](drawing)
    drawing.write(path)
