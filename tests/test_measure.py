# ==========================================================================
# test_measure.py    known-answer tests of the bench measurements
# ==========================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VDD = 1.2
LO, HI = 0.7, 0.9
LSB = (HI - LO) / 64


# --------------------------------------------------------------------------
# Settling
# --------------------------------------------------------------------------
def overshoot_wave():
    """Rises to 1.010 V at 10 ns, then falls linearly to 1.000 V at 20 ns."""
    time = np.linspace(0, 40e-9, 4001)
    value = np.where(time < 10e-9, 1.010 * time / 10e-9,
                     np.where(time < 20e-9, 1.010 - 0.010 * (time - 10e-9) / 10e-9, 1.0))
    return time, value


def test_settling_is_the_last_exit_not_the_first_entry():
    time, value = overshoot_wave()
    settled = measure.settle_time(time, value, 0, 40e-9, 1.0)
    # Exit through 1.0016 V on the falling ramp: 10 ns + 8.4 ns.
    assert settled == pytest.approx(18.4e-9, abs=0.02e-9)
    # A first-crossing measure would give about 9.9 ns.
    assert settled > 15e-9


def test_settling_of_an_exponential():
    tau = 7e-9
    time = np.linspace(0, 200e-9, 20001)
    value = 0.9 - 0.9 * np.exp(-time / tau)
    settled = measure.settle_time(time, value, 0, 200e-9, 0.9)
    assert settled == pytest.approx(tau * np.log(0.9 / 1.6e-3), rel=2e-3)


def test_settling_from_above_and_below_alike():
    time, value = overshoot_wave()
    mirrored = 2.0 - value
    assert measure.settle_time(time, mirrored, 0, 40e-9, 1.0) == pytest.approx(
        measure.settle_time(time, value, 0, 40e-9, 1.0), abs=1e-12)


def test_never_settled_fails():
    time = np.linspace(0, 100e-9, 101)
    value = 0.5 * time / 100e-9
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0, 100e-9, 1.0)


def test_window_mean_weights_by_time():
    time = np.array([0, 1e-9, 10e-9])
    value = np.array([0.0, 1.0, 1.0])
    assert measure.window_mean(time, value, 0, 10e-9) == pytest.approx(0.95)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, value, 5e-9, 20e-9)


# --------------------------------------------------------------------------
# Ready
# --------------------------------------------------------------------------
def test_ready_rise_not_fall():
    time = np.linspace(0, 100e-9, 1001)
    ready = np.where((time > 20e-9) & (time < 30e-9), VDD, 0.0)
    ready = np.where(time > 60e-9, VDD, ready)
    assert measure.ready_time(time, ready, 0, 100e-9, VDD / 2) == pytest.approx(60e-9, abs=0.2e-9)


def test_ready_that_never_fell_counts_at_the_change():
    time = np.linspace(0, 100e-9, 1001)
    ready = np.full_like(time, VDD)
    assert measure.ready_time(time, ready, 10e-9, 100e-9, VDD / 2) == pytest.approx(10e-9)


def test_missing_ready_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.ready_time(time, np.zeros_like(time), 0, 100e-9, VDD / 2)


# --------------------------------------------------------------------------
# Whole-circuit run
# --------------------------------------------------------------------------
def synthetic_run(wakes, awake_ns=None, offsets_mv=None):
    """wakes: (code, settle_ns, ready_ns) for each pd release, 1 us apart;
    each awake for awake_ns (default 900 ns) and settling offset by offsets_mv."""
    awake_ns = awake_ns or [900] * len(wakes)
    offsets_mv = offsets_mv or [0] * len(wakes)
    time = np.arange(0, (len(wakes) + 1) * 1000e-9, 0.1e-9)
    pd = np.full_like(time, VDD)
    ready = np.zeros_like(time)
    vout = np.zeros_like(time)
    pull_dn = np.full_like(time, VDD)
    bits = [np.zeros_like(time) for _ in range(6)]
    for n, (code, settle, at_ready) in enumerate(wakes):
        start = (n + 0.1) * 1000e-9
        stop = (n + 0.1 + awake_ns[n] / 1000) * 1000e-9
        awake = (time >= start) & (time < stop)
        pd[awake] = 0.0
        target = LO + code * LSB + offsets_mv[n] * 1e-3
        # Linear rise that reaches the target at settle_ns, pulled down 5 ns after pd.
        driven = (time >= start) & (time < stop + 5e-9)
        since = time[driven] - start
        vout[driven] = np.where(since < settle * 1e-9, target * since / (settle * 1e-9), target)
        ready[awake & (time >= start + at_ready * 1e-9)] = VDD
        pull_dn[awake] = 0.0
        for bit in range(6):
            bits[bit][(time >= n * 1000e-9) & (time < stop)] = VDD * ((code >> bit) & 1)
    table = {"time": time, "v(vout)": vout, "v(ready)": ready, "v(pd)": pd, measure.PULL_DN: pull_dn}
    table |= {f"v(d{bit})": bits[bit] for bit in range(6)}
    return table


def test_top_figures_known():
    table = synthetic_run([(63, 200, 250)])
    figures = measure.top_figures(table, VDD, LO, HI)
    # The ramp leaves the band 1.6 mV below target at (1 - 1.6m/target) of 200 ns.
    settle = 200 * (1 - 1.6e-3 / (LO + 63 * LSB))
    assert figures["settle_ns"] == pytest.approx(settle, abs=0.3)
    assert figures["wakeup_ns"] == pytest.approx(250, abs=0.3)
    assert figures["ready_lead_ns"] == pytest.approx(250 - settle, abs=0.3)
    assert figures["err_mv"] < 0.01


def test_short_full_scale_wake_is_held_to_the_long_one():
    # The second wake-up ends 150 ns after ready and settles 1 mV off the
    # first one's level: it passes, with 1 mV more error and hold.
    table = synthetic_run([(63, 200, 250), (63, 200, 250)], awake_ns=[900, 400], offsets_mv=[0, 1])
    figures = measure.top_figures(table, VDD, LO, HI)
    assert figures["err_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["ready_hold_mv"] == pytest.approx(1.0, abs=0.01)


def test_short_full_scale_wake_off_the_long_level_fails():
    table = synthetic_run([(63, 200, 250), (63, 200, 250)], awake_ns=[900, 400], offsets_mv=[0, 2])
    with pytest.raises(measure.MeasureError):
        measure.top_figures(table, VDD, LO, HI)


@pytest.mark.parametrize("order", [1, -1])
def test_full_scale_wakes_all_short_fail(order):
    table = synthetic_run([(63, 200, 250), (63, 200, 250)], awake_ns=[700, 400][::order])
    with pytest.raises(measure.MeasureError, match="lasts 500 ns"):
        measure.top_figures(table, VDD, LO, HI)


@pytest.mark.parametrize("order", [1, -1])
def test_top_figures_pick_the_worst_in_either_order(order):
    wakes = [(63, 100, 250), (32, 300, 280)][::order]
    figures = measure.top_figures(synthetic_run(wakes), VDD, LO, HI)
    assert figures["wakeup_ns"] == pytest.approx(300 * (1 - 1.6e-3 / (LO + 32 * LSB)), abs=0.5)
    assert figures["ready_lead_ns"] < 0


def test_early_ready_is_negative_lead():
    figures = measure.top_figures(synthetic_run([(63, 260, 200)]), VDD, LO, HI)
    assert figures["ready_lead_ns"] == pytest.approx(200 - 260 * (1 - 1.6e-3 / (LO + 63 * LSB)), abs=0.3)


def test_output_error_has_its_sign_removed_and_scale():
    table = synthetic_run([(21, 100, 200)])
    table["v(vout)"] = np.where(table["v(vout)"] > 0.1, table["v(vout)"] - 4e-3, table["v(vout)"])
    assert measure.top_figures(table, VDD, LO, HI)["err_mv"] == pytest.approx(4.0, abs=0.01)


def held_run(spike_at_ns, release_ns):
    """One wake-up at code 63 whose pull-down lets go release_ns after pd,
    with a 0.7 V spike of 2 ns at spike_at_ns while it holds."""
    table = synthetic_run([(63, 100, 250)])
    time = table["time"]
    start = 100e-9
    since = time - start
    late = since >= release_ns * 1e-9
    table[measure.PULL_DN] = np.where((since >= 0) & ~late & (since < 900e-9), VDD, table[measure.PULL_DN])
    table[measure.PULL_DN][(since >= release_ns * 1e-9) & (since < 900e-9)] = 0.0
    vout = table["v(vout)"]
    table["v(vout)"] = np.where(since < release_ns * 1e-9, np.where(since < 0, vout, 0.0), vout)
    spike = (since >= spike_at_ns * 1e-9) & (since < (spike_at_ns + 2) * 1e-9)
    table["v(vout)"][spike] = 0.7
    return table


def test_output_held_until_release():
    figures = measure.top_figures(held_run(spike_at_ns=120, release_ns=60), VDD, LO, HI)
    assert figures["held_mv"] < 1


def test_spike_before_release_is_caught():
    figures = measure.top_figures(held_run(spike_at_ns=30, release_ns=60), VDD, LO, HI)
    assert figures["held_mv"] == pytest.approx(700, abs=1)


def test_pull_down_never_released_fails():
    table = synthetic_run([(63, 100, 250)])
    table[measure.PULL_DN][:] = VDD
    with pytest.raises(measure.MeasureError):
        measure.top_figures(table, VDD, LO, HI)


def test_ready_missing_in_a_window_fails():
    table = synthetic_run([(63, 100, 250)])
    table["v(ready)"][:] = 0
    with pytest.raises(measure.MeasureError):
        measure.top_figures(table, VDD, LO, HI)


def release_run(releases):
    """Wake-ups at code 63, 1 us apart, one for each (dip_mv, wait_ns): the
    pull-down lets go 60 ns after pd, vout dips to dip_mv 5 ns later and is
    back at 0 V after 10 ns, then stays there until wait_ns after the release
    and rises at 10 mV/ns to the code's level."""
    table = synthetic_run([(63, 300, 350)] * len(releases))
    time, vout = table["time"], table["v(vout)"]
    target = LO + 63 * LSB
    for n, (dip_mv, wait_ns) in enumerate(releases):
        start = (n + 0.1) * 1000e-9
        release = start + 60e-9
        awake = (time >= start) & (time < start + 900e-9)
        table[measure.PULL_DN][awake & (time < release)] = VDD
        knots = np.array([0, 5, 10, wait_ns, wait_ns + target / 10e-3]) * 1e-9 + release
        levels = [0, dip_mv * 1e-3, 0, 0, target]
        shaped = np.interp(time, knots, levels)
        vout[awake] = shaped[awake]
    return table


def test_release_figures_known():
    figures = measure.top_figures(release_run([(-30, 20)]), VDD, LO, HI)
    # 50 mV at 10 mV/ns is reached 5 ns after the wait.
    assert figures["release_low_mv"] == pytest.approx(-30, abs=0.05)
    assert figures["release_rise_ns"] == pytest.approx(25, abs=0.1)


def test_release_counts_from_the_pull_down_not_pd():
    table = release_run([(-30, 20)])
    low, rise = measure.release_figures(table["time"], table["v(vout)"], table[measure.PULL_DN], VDD / 2)
    assert rise == pytest.approx(25e-9, abs=0.1e-9)
    # Measured from pd, the same rise would be 85 ns.
    held = table[measure.PULL_DN].copy()
    held[:] = np.where(table["v(pd)"] < VDD / 2, 0.0, VDD)
    assert measure.release_figures(table["time"], table["v(vout)"], held, VDD / 2)[1] == pytest.approx(85e-9, abs=0.1e-9)


def test_release_rising_at_once_takes_no_time():
    table = release_run([(-30, 20)])
    table["v(vout)"] += 0.1
    low, rise = measure.release_figures(table["time"], table["v(vout)"], table[measure.PULL_DN], VDD / 2)
    assert rise == 0 and low == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_release_figures_take_the_worst_of_each(order):
    # The deeper dip and the longer wait come from different wake-ups.
    table = release_run([(-30, 20), (-12, 40)][::order])
    figures = measure.top_figures(table, VDD, LO, HI)
    assert figures["release_low_mv"] == pytest.approx(-30, abs=0.05)
    assert figures["release_rise_ns"] == pytest.approx(45, abs=0.1)


def test_release_without_a_rise_fails():
    table = release_run([(-30, 20), (-12, 40)])
    time = table["time"]
    # The second wake-up's vout stays below 50 mV until pd is asserted again.
    second = (time >= 1100e-9) & (time < 2005e-9)
    table["v(vout)"][second] = np.minimum(table["v(vout)"][second], 40e-3)
    with pytest.raises(measure.MeasureError, match="never rises above 50 mV"):
        measure.top_figures(table, VDD, LO, HI)


def pulse_run(moves_mv):
    """One wake-up at code 21 settled by 250 ns, then a 10 ns pulse of the
    pins to code 63 at 600 ns while ready is high. ready falls 1 ns after the pulse
    and rises again 100 ns later; vout is moved by moves_mv for 20 ns at 640 ns."""
    table = synthetic_run([(21, 200, 250)])
    time = table["time"]
    pulse = (time >= 600e-9) & (time < 610e-9)
    for bit in range(6):
        table[f"v(d{bit})"][pulse] = VDD
    table["v(ready)"][(time >= 601e-9) & (time < 700e-9)] = 0.0
    table["v(vout)"][(time >= 640e-9) & (time < 660e-9)] += moves_mv * 1e-3
    return table


def test_pulse_is_one_window_of_the_code_bench():
    figures = measure.top_figures(pulse_run(0), VDD, LO, HI, glitch=measure.PULSE)
    assert figures["windows"] == 2
    assert figures["ready_hold_mv"] < 0.01
    # Taken as two changes, the 10 ns window has no ready of its own.
    with pytest.raises(measure.MeasureError):
        measure.top_figures(pulse_run(0), VDD, LO, HI)


def test_move_while_ready_low_is_not_held_against_it():
    figures = measure.top_figures(pulse_run(5), VDD, LO, HI, glitch=measure.PULSE)
    assert figures["ready_hold_mv"] < 0.01


@pytest.mark.parametrize("at_ns", [620, 750])
def test_move_while_ready_high_is_caught(at_ns):
    table = pulse_run(0)
    time = table["time"]
    table["v(ready)"][(time >= 601e-9) & (time < 700e-9)] = VDD if at_ns < 700 else 0.0
    table["v(vout)"][(time >= at_ns * 1e-9) & (time < (at_ns + 5) * 1e-9)] += 3e-3
    figures = measure.top_figures(table, VDD, LO, HI, glitch=measure.PULSE)
    assert figures["ready_hold_mv"] == pytest.approx(3.0, abs=0.05)


def test_move_with_the_pin_edge_belongs_to_the_next_window():
    # The tree following the pins at once moves vout 0.1 ns before the edge
    # crosses mid-rail; the window that the edge ends is judged without it.
    table = pulse_run(0)
    time = table["time"]
    table["v(vout)"][(time >= 599.9e-9) & (time < 630e-9)] += 3e-3
    figures = measure.top_figures(table, VDD, LO, HI, glitch=measure.PULSE)
    assert figures["windows"] == 2


def test_move_before_the_pin_edge_is_not_settled():
    table = pulse_run(0)
    time = table["time"]
    table["v(vout)"][(time >= 599.0e-9) & (time < 630e-9)] += 3e-3
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.top_figures(table, VDD, LO, HI, glitch=measure.PULSE)


# --------------------------------------------------------------------------
# Linearity
# --------------------------------------------------------------------------
def ideal_levels():
    return LO + LSB * np.arange(64)


def test_linearity_of_a_bump():
    levels = ideal_levels()
    levels[20] += 0.5 * LSB
    figures = measure.linearity(levels, LO, HI)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(0.5, abs=1e-9)


def test_linearity_ignores_gain_and_offset():
    levels = 0.705 + 1.02 * LSB * np.arange(64)
    figures = measure.linearity(levels, LO, HI)
    assert figures["inl_lsb"] < 1e-9
    assert figures["gain_err_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(5.0, abs=1e-6)


def test_non_monotonic_step_is_negative():
    levels = ideal_levels()
    levels[40] -= 1.5 * LSB
    assert measure.linearity(levels, LO, HI)["min_step_lsb"] == pytest.approx(-0.5, abs=1e-9)


def test_mid_code_error_sign():
    levels = ideal_levels() + 2e-3
    assert measure.linearity(levels, LO, HI)["mid_err_mv"] == pytest.approx(2.0, abs=1e-9)
    levels = ideal_levels() - 3e-3
    assert measure.linearity(levels, LO, HI)["mid_err_mv"] == pytest.approx(-3.0, abs=1e-9)


def test_wrong_number_of_levels_fails():
    with pytest.raises(measure.MeasureError):
        measure.linearity(ideal_levels()[:63], LO, HI)


# --------------------------------------------------------------------------
# Input files and the command line
# --------------------------------------------------------------------------
def write_inl(folder, lines):
    (folder / "inl.dat").write_text("\n".join(lines) + "\n")


def run_main(folder, bench="inl"):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VREF_LO": "0.7", "SIGNOFF_VREF_HI": "0.9", "SIGNOFF_VDD": "1.2"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), bench],
                          env=environment, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_inl(tmp_path, ["code level"] + [f"{code} {LO + code * LSB:.9f}" for code in range(64)])
    done = run_main(tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["inl_lsb"]) < 1e-9 and float(figures["min_step_lsb"]) == pytest.approx(1.0)


def test_missing_file_fails(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    write_inl(tmp_path, ["code level"] + [f"{code} 0.7x" for code in range(64)])
    assert run_main(tmp_path).returncode != 0


def test_missing_code_fails(tmp_path):
    write_inl(tmp_path, ["code level"] + [f"{code} {LO + code * LSB:.9f}" for code in range(63)])
    assert run_main(tmp_path).returncode != 0


def write_wake(folder, table):
    names = ["time", "v(vout)", "v(ready)", "v(pd)", measure.PULL_DN] + [f"v(d{bit})" for bit in range(6)]
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "wake.dat", rows, fmt="%.9e", header=" ".join(names), comments="")


def test_wake_command_prints_release_figures(tmp_path):
    write_wake(tmp_path, release_run([(-30, 20)]))
    done = run_main(tmp_path, "wake")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["release_low_mv"]) == pytest.approx(-30, abs=0.05)
    assert float(figures["release_rise_ns"]) == pytest.approx(25, abs=0.1)


def test_wake_command_without_its_file_fails(tmp_path):
    (tmp_path / "top.dat").write_text("time v(vout)\n0 0\n")
    done = run_main(tmp_path, "wake")
    assert done.returncode != 0 and "wake.dat: no such file" in done.stderr


def test_wake_command_on_a_garbled_file_fails(tmp_path):
    write_wake(tmp_path, release_run([(-30, 20)]))
    lines = (tmp_path / "wake.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    done = run_main(tmp_path, "wake")
    assert done.returncode != 0 and "unreadable number" in done.stderr


def test_wake_command_without_the_pull_down_fails(tmp_path):
    write_wake(tmp_path, release_run([(-30, 20)]))
    text = (tmp_path / "wake.dat").read_text().replace(measure.PULL_DN, "v(xdut.pull_up)", 1)
    (tmp_path / "wake.dat").write_text(text)
    done = run_main(tmp_path, "wake")
    assert done.returncode != 0 and "no column" in done.stderr


def test_missing_column_fails(tmp_path):
    (tmp_path / "top.dat").write_text("time v(vout)\n0 0\n1e-9 0\n2e-9 0\n")
    assert run_main(tmp_path, "top").returncode != 0
