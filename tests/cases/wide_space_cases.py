# ==========================================================================
# wide_space_cases.py    test layouts for wide-line spacing
# ==========================================================================
import sys

from kit_layers import Drawing


def pair(drawing, layer, width, length, space, neighbour=0.2, x=0, y=0, run=None):
    """Line of width beside a neighbour at space, the neighbour centred along the line."""
    run = length if run is None else run
    drawing.box(layer, x, y, x + width, y + length)
    start = y + (length - run) / 2
    drawing.box(layer, x + width + space, start, x + width + space + neighbour, start + run)


# --------------------------------------------------------------------------
# Metal1 and Metal2 against 0.22 um and 0.24 um
# --------------------------------------------------------------------------
def m1_pass(drawing):
    pair(drawing, "Metal1", 0.4, 10, 0.23)


def m1_fail(drawing):
    pair(drawing, "Metal1", 0.4, 10, 0.21)


def m2_pass(drawing):
    pair(drawing, "Metal2", 0.5, 10, 0.25)


def m2_fail(drawing):
    pair(drawing, "Metal2", 0.5, 10, 0.23)


def m2_two_wide(drawing):
    pair(drawing, "Metal2", 0.5, 10, 0.23, neighbour=0.5)


def m2_not_wide(drawing):
    pair(drawing, "Metal2", 0.39, 10, 0.22)


def m2_just_wide(drawing):
    pair(drawing, "Metal2", 0.40, 10, 0.22)


def m2_short_run(drawing):
    pair(drawing, "Metal2", 0.5, 10, 0.23, run=0.9)
    drawing.box("Metal2", -0.5, 2, -0.3, 7)


def m2_run_above_1um(drawing):
    pair(drawing, "Metal2", 0.5, 10, 0.23, run=1.1)
    drawing.box("Metal2", -0.5, 2, -0.3, 7)


# --------------------------------------------------------------------------
# Lines above 10 um against 0.6 um, TopMetal2 against 5 um
# --------------------------------------------------------------------------
def ten_pass(drawing):
    pair(drawing, "Metal3", 12, 20, 0.61, neighbour=0.3)


def ten_fail(drawing):
    pair(drawing, "Metal3", 12, 20, 0.59, neighbour=0.3)


def ten_short_run(drawing):
    pair(drawing, "Metal3", 12, 20, 0.59, neighbour=0.3, run=9)


def tm2_pass(drawing):
    pair(drawing, "TopMetal2", 6, 60, 5.05, neighbour=2)


def tm2_fail(drawing):
    pair(drawing, "TopMetal2", 6, 60, 4.95, neighbour=2)


def tm2_short_run(drawing):
    pair(drawing, "TopMetal2", 6, 60, 4.95, neighbour=2, run=49)


# --------------------------------------------------------------------------
# Two unequal spaces, in both orders
# --------------------------------------------------------------------------
def worse_first(drawing):
    pair(drawing, "Metal2", 0.5, 10, 0.25)
    pair(drawing, "Metal2", 0.5, 10, 0.26, x=20)


def worse_second(drawing):
    pair(drawing, "Metal2", 0.5, 10, 0.26)
    pair(drawing, "Metal2", 0.5, 10, 0.25, x=20)


def worse_on_metal1(drawing):
    pair(drawing, "Metal1", 0.4, 10, 0.235)
    pair(drawing, "Metal4", 0.5, 10, 0.26, x=20)


def worse_on_metal4(drawing):
    pair(drawing, "Metal1", 0.4, 10, 0.24)
    pair(drawing, "Metal4", 0.5, 10, 0.255, x=20)


def no_wide(drawing):
    drawing.box("Metal1", 0, 0, 0.2, 10)
    drawing.box("Metal1", 0.4, 0, 0.6, 10)


CASES = {case.__name__: case for case in [
    m1_pass, m1_fail, m2_pass, m2_fail, m2_two_wide, m2_not_wide, m2_just_wide, m2_short_run,
    m2_run_above_1um, ten_pass, ten_fail, ten_short_run, tm2_pass, tm2_fail, tm2_short_run,
    worse_first, worse_second, worse_on_metal1, worse_on_metal4, no_wide,
]}

if __name__ == "__main__":
    name, path = sys.argv[1:3]
    drawing = Drawing()
    CASES[name](drawing)
    drawing.write(path)
