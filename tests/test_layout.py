# ==========================================================================
# test_layout.py    drawn string placement under linear gradients
# ==========================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "ondac_string.py"
GDS = ROOT / "build" / "gds" / "ondac_string.gds"
POLY_RES = (128, 0)
GRADIENT = 1e-3


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("ondac_string_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bodies():
    """Centres of every rhigh body drawn in the GDS, dummies included."""
    import klayout.db as db

    assert GDS.is_file(), f"{GDS} is missing; run 'make layout'"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("ondac_string")
    assert top is not None, "no cell ondac_string in the GDS"
    layer = layout.find_layer(*POLY_RES)
    assert layer is not None, "no rhigh body (PolyRes) in the GDS"
    found = []
    for shape in top.begin_shapes_rec(layer).each():
        box = shape.shape().dbbox().transformed(shape.dtrans())
        found.append((box.center().x, box.center().y))
    return np.array(found)


@pytest.fixture(scope="module")
def centres(script, bodies):
    """Unit centres from the script's placement, each found in the GDS."""
    placed = np.array(script.placement())
    for x, y in placed:
        assert np.min(np.hypot(bodies[:, 0] - x, bodies[:, 1] - y)) < 1e-3, f"no unit drawn at ({x}, {y})"
    return placed


def endpoint_inl(values):
    """Largest |INL| in LSB of a string of unit values, fit through both ends."""
    taps = np.concatenate([[0.0], np.cumsum(values)])
    taps *= len(values) / taps[-1]
    return np.max(np.abs(taps - np.arange(len(taps))))


def in_row_order(centres):
    """The same units taken row after row from the bottom, each row as drawn."""
    return centres[np.lexsort((np.arange(len(centres)), centres[:, 1]))]


def gradient(centres, script, gx, gy):
    x = (centres[:, 0] - centres[:, 0].mean()) / script.PITCH_X
    y = (centres[:, 1] - centres[:, 1].mean()) / script.PITCH_Y
    return 1 + gx * x + gy * y


# --------------------------------------------------------------------------
# Placement against the drawn layout
# --------------------------------------------------------------------------
def test_every_unit_is_drawn_once(centres, bodies):
    assert len(centres) == 64
    assert len(bodies) == 80
    assert len({(round(x, 3), round(y, 3)) for x, y in centres}) == 64


def test_dummies_close_every_row(centres, bodies):
    drawn = {(round(x, 3), round(y, 3)) for x, y in bodies}
    units = {(round(x, 3), round(y, 3)) for x, y in centres}
    dummies = np.array(sorted(drawn - units))
    assert len(dummies) == 16
    rows = np.unique(np.round(centres[:, 1], 3))
    for y in rows:
        ends = dummies[np.isclose(dummies[:, 1], y)]
        assert len(ends) == 2
        row = centres[np.isclose(centres[:, 1], y)]
        assert ends[:, 0].min() < row[:, 0].min() and ends[:, 0].max() > row[:, 0].max()


def test_rows_follow_the_plan(script, centres):
    rows = np.round(centres[:, 1] / script.PITCH_Y - 0.75 / script.PITCH_Y).astype(int)
    for index, row in enumerate([2, 7, 0, 6, 1, 5, 3, 4]):
        block = centres[8 * index: 8 * index + 8]
        assert set(rows[8 * index: 8 * index + 8]) == {row}
        steps = np.diff(block[:, 0])
        assert np.all(steps > 0) if index % 2 == 0 else np.all(steps < 0)


# --------------------------------------------------------------------------
# Linear gradients
# --------------------------------------------------------------------------
def test_folding_cancels_a_gradient_in_y(script, centres):
    folded = endpoint_inl(gradient(centres, script, 0, GRADIENT))
    ordered = endpoint_inl(gradient(in_row_order(centres), script, 0, GRADIENT))
    assert folded < ordered
    assert folded <= 16 * GRADIENT * (1 + 1e-6)
    assert ordered == pytest.approx(64 * GRADIENT, rel=1e-3)


def test_gradient_in_x_stays_within_a_row(script, centres):
    folded = endpoint_inl(gradient(centres, script, GRADIENT, 0))
    ordered = endpoint_inl(gradient(in_row_order(centres), script, GRADIENT, 0))
    assert folded <= 8 * GRADIENT * (1 + 1e-6)
    assert folded <= ordered * (1 + 1e-6)


def test_folding_wins_in_any_direction(script, centres):
    for angle in np.linspace(0, np.pi, 7)[1:-1]:
        gx, gy = GRADIENT * np.cos(angle), GRADIENT * np.sin(angle)
        folded = endpoint_inl(gradient(centres, script, gx, gy))
        ordered = endpoint_inl(gradient(in_row_order(centres), script, gx, gy))
        assert folded < ordered
