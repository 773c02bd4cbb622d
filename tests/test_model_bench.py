# ==========================================================================
# test_model_bench.py    parameter extraction of the model bench
# ==========================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.2
VREF_LO, VREF_HI = 0.7, 0.9
LSB = (VREF_HI - VREF_LO) / 64
V_TOP = VREF_LO + 63 * LSB
V_LOW = V_TOP - 4 * LSB
T_RELEASE = 60e-9
T_STEP = 700e-9


def write(path, names, columns):
    rows = np.column_stack(columns)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows)
    path.write_text(text + "\n")


# --------------------------------------------------------------------------
# Follower step with a known slew, delay and pole
# --------------------------------------------------------------------------
def step_table(folder, slew, delay, tau, released=True):
    time = np.arange(0, 1000e-9, 0.02e-9)
    start = T_RELEASE + delay
    vout = np.clip((time - start) * slew, 0, V_LOW)
    after = time >= T_STEP
    vout[after] = V_TOP - (V_TOP - V_LOW) * np.exp(-(time[after] - T_STEP) / tau)
    vin = np.where(time < T_STEP, V_LOW, V_TOP)
    pull_dn = np.where(time < T_RELEASE, VDD, 0.0) if released else np.full_like(time, VDD)
    write(folder / "step.dat", ["time", "v(vout)", "v(vin)", "v(pull_dn)"], [time, vout, vin, pull_dn])


@pytest.mark.parametrize("slew, delay, tau", [(30e6, 25e-9, 10e-9), (15e6, 12e-9, 20e-9)])
def test_step_gives_slew_delay_and_pole(tmp_path, slew, delay, tau):
    step_table(tmp_path, slew, delay, tau)
    found_slew, found_tau, found_delay = bench.step_parameters(tmp_path, VDD)
    assert found_slew == pytest.approx(slew, rel=0.01)
    assert found_tau == pytest.approx(tau, rel=0.01)
    assert found_delay == pytest.approx(delay, abs=0.2e-9)


def test_step_without_release_fails(tmp_path):
    step_table(tmp_path, 30e6, 25e-9, 10e-9, released=False)
    with pytest.raises(bench.MeasureError):
        bench.step_parameters(tmp_path, VDD)


def test_step_missing_file_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.step_parameters(tmp_path, VDD)


def test_step_garbled_file_fails(tmp_path):
    (tmp_path / "step.dat").write_text("time v(vout) v(vin) v(pull_dn)\n0 0 0.8 1.2\n1e-9 x 0.8 1.2\n")
    with pytest.raises(bench.MeasureError):
        bench.step_parameters(tmp_path, VDD)


# --------------------------------------------------------------------------
# Gain error and offset of the static transfer
# --------------------------------------------------------------------------
@pytest.mark.parametrize("gain_error, offset", [(-0.05, 4e-3), (0.02, -3e-3)])
def test_line_gives_gain_error_and_offset(tmp_path, gain_error, offset):
    code = np.arange(64)
    level = VREF_LO + offset + code * LSB * (1 + gain_error)
    write(tmp_path / "inl.dat", ["code", "level"], [code, level])
    found_gain, found_offset = bench.gain_and_offset(tmp_path, VREF_LO, VREF_HI)
    assert found_gain == pytest.approx(gain_error, abs=1e-6)
    assert found_offset == pytest.approx(offset, abs=1e-7)


def test_line_with_a_code_missing_fails(tmp_path):
    code = np.arange(63)
    write(tmp_path / "inl.dat", ["code", "level"], [code, VREF_LO + code * LSB])
    with pytest.raises(bench.MeasureError):
        bench.gain_and_offset(tmp_path, VREF_LO, VREF_HI)


# --------------------------------------------------------------------------
# Trim step of the follower
# --------------------------------------------------------------------------
def gray(index):
    return index ^ (index >> 1)


@pytest.mark.parametrize("step, offset", [(0.6e-3, 4e-3), (-0.4e-3, -2e-3)])
def test_trim_line_gives_step(tmp_path, step, offset):
    """Codes in the deck's Gray order."""
    code = np.array([gray(index) for index in range(64)])
    level = VREF_LO + 32 * LSB + offset + (code - 32) * step
    write(tmp_path / "trim.dat", ["trim", "level"], [code, level])
    assert bench.trim_step(tmp_path) == pytest.approx(step, rel=1e-3)


def test_trim_with_a_code_missing_fails(tmp_path):
    code = np.delete(np.arange(64), 32)
    write(tmp_path / "trim.dat", ["trim", "level"], [code, VREF_LO + code * 0.6e-3])
    with pytest.raises(bench.MeasureError):
        bench.trim_step(tmp_path)


def test_trim_missing_file_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.trim_step(tmp_path)


def test_trim_garbled_file_fails(tmp_path):
    (tmp_path / "trim.dat").write_text("trim level\n0 0.78\n1 nan\n2 0.7812\n")
    with pytest.raises(bench.MeasureError):
        bench.trim_step(tmp_path)
