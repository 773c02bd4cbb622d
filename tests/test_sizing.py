# ==========================================================================
# test_sizing.py    table extraction and INL checks for the sizing
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import lut   # noqa: E402
import size  # noqa: E402

# Square-law device with known parameters
KP, VTO, LAMBDA = 200e-6, 0.4, 0.05
WIDTH, LENGTHS = 5.0, np.array([1.0, 2.0])
VGS = np.round(np.arange(0.0, 1.2001, 0.01), 4)
VDS = np.round(np.arange(0.0, 1.2001, 0.05), 4)
VSB = np.array([0.0, 0.3])

SQUARE = lut.DeviceKind(
    "nmos", +1, "m{i} d g 0 {bulk} nsq w={w}u l={l}u",
    "@m{i}[{p}]", {"id": "id", "gm": "gm", "gds": "gds"},
    header=f".model nsq nmos level=1 kp={KP} vto={VTO} lambda={LAMBDA} gamma=0")


def hand_gm(vgs, vds, length):
    return KP * WIDTH / length * (vgs - VTO) * (1 + LAMBDA * vds)


def within(value, expected, tolerance=0.01):
    return abs(value / expected - 1) <= tolerance


def sweep(tmp_path, kinds=(SQUARE,)):
    deck = lut.sweep_deck(list(kinds), [], 27, "sweep.raw", vgs=VGS, vds=VDS,
                          vsb=VSB, lengths=LENGTHS, width=WIDTH)
    lut.run_ngspice(deck, tmp_path)
    return tmp_path / "sweep.raw"


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    run = tmp_path_factory.mktemp("square")
    vectors = lut.read_raw(sweep(run))
    cubes = lut.extract(vectors, [SQUARE], vgs=VGS, vds=VDS, vsb=VSB,
                        lengths=LENGTHS, width=WIDTH)
    np.savez(run / "square.npz", vgs=VGS, vds=VDS, vsb=VSB, l=LENGTHS, temp=27,
             **cubes)
    return lut.Table(run / "square.npz")


# --------------------------------------------------------------------------
# Extraction against the hand value
# --------------------------------------------------------------------------

@pytest.mark.parametrize("vgs, vds, length", [(0.8, 0.6, 2.0), (0.9, 1.0, 1.0),
                                              (0.805, 0.6, 2.0)])
def test_gm_matches_square_law(table, vgs, vds, length):
    gm = WIDTH * table.value("nmos", "gm", length, vgs, vds)
    assert within(gm, hand_gm(vgs, vds, length))


def test_current_and_gm_over_id(table):
    vgs, vds, length = 0.8, 0.6, 2.0
    current = KP / 2 * WIDTH / length * (vgs - VTO) ** 2 * (1 + LAMBDA * vds)
    assert within(WIDTH * table.value("nmos", "id", length, vgs, vds), current)
    assert within(table.gm_id("nmos", length, vgs, vds), 2 / (vgs - VTO))


def test_factor_of_two_is_caught(table):
    gm = WIDTH * table.value("nmos", "gm", 2.0, 0.8, 0.6)
    assert not within(2 * gm, hand_gm(0.8, 0.6, 2.0))
    assert not within(gm / 2, hand_gm(0.8, 0.6, 2.0))


def test_inverse_lookups(table):
    vgs = table.vgs_for_gm_id("nmos", 4.0, 2.0, vds=0.6)
    assert abs(vgs - (VTO + 0.5)) < 0.01
    density = table.value("nmos", "id", 2.0, 0.7, 0.6)
    assert abs(table.vgs_for_density("nmos", density, 2.0, vds=0.6) - 0.7) < 1e-3


# --------------------------------------------------------------------------
# Missing or garbled output
# --------------------------------------------------------------------------

def test_missing_raw_raises(tmp_path):
    with pytest.raises(lut.SweepError):
        lut.read_raw(tmp_path / "absent.raw")


def test_truncated_raw_raises(tmp_path):
    raw = sweep(tmp_path)
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-100])
    with pytest.raises(lut.SweepError):
        lut.read_raw(cut)


def test_garbled_header_raises(tmp_path):
    raw = sweep(tmp_path)
    data = raw.read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(lut.SweepError):
        lut.read_raw(bad)


def test_wrong_grid_raises(tmp_path):
    vectors = lut.read_raw(sweep(tmp_path))
    with pytest.raises(lut.SweepError):
        lut.extract(vectors, [SQUARE], vgs=VGS + 0.01, vds=VDS, vsb=VSB,
                    lengths=LENGTHS, width=WIDTH)


def test_missing_vector_raises(tmp_path):
    vectors = lut.read_raw(sweep(tmp_path))
    del vectors["@m0[gm]"]
    with pytest.raises(lut.SweepError):
        lut.extract(vectors, [SQUARE], vgs=VGS, vds=VDS, vsb=VSB,
                    lengths=LENGTHS, width=WIDTH)


def test_failed_simulation_raises(tmp_path):
    broken = lut.DeviceKind("nmos", +1, "m{i} d g 0 {bulk} nomodel w={w}u l={l}u",
                            "@m{i}[{p}]", {"gm": "gm"})
    with pytest.raises(lut.SweepError):
        sweep(tmp_path, kinds=(broken,))


# --------------------------------------------------------------------------
# Endpoint-fit INL
# --------------------------------------------------------------------------

def test_inl_of_a_parabola():
    k = np.arange(64)
    error = 1e-6 * k ** 2
    expected = 1e-6 * 63 ** 2 / 4
    assert abs(size.endpoint_inl(error) - expected) < 1e-3 * expected
    assert abs(size.endpoint_inl(error[::-1]) - expected) < 1e-3 * expected
    assert size.endpoint_inl(3e-3 + 2e-5 * k) < 1e-12


def test_inl_rejects_bad_input():
    with pytest.raises(ValueError):
        size.endpoint_inl([1.0, np.nan, 2.0, 3.0])
    with pytest.raises(ValueError):
        size.endpoint_inl([1.0, 2.0])
