#!/usr/bin/env python3
# ==========================================================================
# measure.py    settling and linearity figures from bench data
# ==========================================================================
"""Reads the tables that the top, wake, code, inl and step decks write with
wrdata and prints their figures as 'name = value' lines. Any missing or unreadable input, or a
waveform that never does what is measured, raises MeasureError."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BAND = 1.6e-3            # settling band, half an LSB
FINAL_WINDOW = 50e-9     # final value: mean of the window's last 50 ns
WAKE_AFTER_READY = 500e-9   # for one wake-up at code 63
STEP_AFTER_READY = 100e-9   # for any other window
GLITCH = 5e-9            # code bits that move within this are one change
PULSE = 50e-9            # code bench: a pulse this short and its return are one change
SETTLED = 100e-9         # the step bench holds each level this long before it is read
EDGE = 0.2e-9            # a window ends this long before the pin change that ends it
RISE = 50e-3             # vout has left the pull-down's level once above this
CODES = 64
PULL_DN = "v(xdut.pull_dn)"


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Input
# --------------------------------------------------------------------------
def read_table(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {name: rows[:, column] for column, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def parameter(name, default=None):
    word = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if word is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"SIGNOFF_{name.upper()} = {word!r} is not a number") from None


# --------------------------------------------------------------------------
# Waveform primitives
# --------------------------------------------------------------------------
def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for i in index:
        span = value[i + 1] - value[i]
        share = (level - value[i]) / span if span else 0.0
        found.append(time[i] + share * (time[i + 1] - time[i]))
    return found


def level_at(time, value, when):
    return float(np.interp(when, time, value))


def window_mean(time, value, start, stop):
    """Time-weighted mean over [start, stop], with the end points interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([level_at(time, value, start)], value[inside], [level_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settle_time(time, value, start, stop, final, band=BAND):
    """Last exit from final +- band within [start, stop]; start if never outside.
    A waveform still outside the band at stop has not settled."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if len(t) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    error = np.abs(v - final)
    if error[-1] > band:
        raise MeasureError(f"never settles within {band * 1e3:.2g} mV of {final:.5g} V before {stop:.4g} s")
    outside = np.nonzero(error > band)[0]
    if not len(outside):
        return float(t[0])
    i = outside[-1]
    edge = final + band if v[i] > final else final - band
    span = v[i + 1] - v[i]
    share = (edge - v[i]) / span if span else 0.0
    return float(t[i] + share * (t[i + 1] - t[i]))


def ready_time(time, ready, start, stop, threshold):
    """The time from which ready stays high to the end of the window. A ready
    that never falls after a change counts as rising at the change itself."""
    inside = (time >= start) & (time <= stop)
    t, r = time[inside], ready[inside]
    if len(t) < 2 or r[-1] < threshold:
        raise MeasureError(f"ready is not high at {stop:.4g} s")
    rises = crossings(t, r, threshold, rising=True)
    if not rises:
        return float(start)
    falls = crossings(t, r, threshold, rising=False)
    if falls and falls[-1] > rises[-1]:
        raise MeasureError(f"ready falls at {falls[-1]:.4g} s and does not rise again")
    return float(rises[-1])


def held_level(time, vout, pull_dn, start, stop, threshold):
    """Largest |vout| from pd release at start until the pull-down lets go."""
    releases = [t for t in crossings(time, pull_dn, threshold, rising=False) if start <= t <= stop]
    if not releases and level_at(time, pull_dn, start) > threshold:
        raise MeasureError(f"the pull-down is never released after {start:.4g} s")
    release = releases[0] if releases else start
    inside = (time >= start) & (time < release)
    return max([abs(level_at(time, vout, start))] + list(np.abs(vout[inside])))


def release_figures(time, vout, pull_dn, threshold, rise=RISE):
    """Lowest vout and time to rise above rise, from each fall of pull_dn,
    as the worst (lowest, longest) over the releases. The search for the
    rise ends where the pull-down takes vout again."""
    releases = crossings(time, pull_dn, threshold, rising=False)
    holds = crossings(time, pull_dn, threshold, rising=True)
    if not releases:
        raise MeasureError("the pull-down is never released")
    lows, waits = [], []
    for release in releases:
        stop = min([t for t in holds if t > release], default=time[-1])
        inside = (time > release) & (time < stop)
        t = np.concatenate(([release], time[inside]))
        v = np.concatenate(([level_at(time, vout, release)], vout[inside]))
        above = np.nonzero(v > rise)[0]
        if not len(above):
            raise MeasureError(f"vout never rises above {rise * 1e3:.0f} mV after the release at {release:.4g} s")
        i = above[0]
        if i == 0:
            risen = release
        else:
            share = (rise - v[i - 1]) / (v[i] - v[i - 1])
            risen = t[i - 1] + share * (t[i] - t[i - 1])
        lows.append(min(v[:max(i, 1)]))
        waits.append(risen - release)
    return float(min(lows)), float(max(waits))


# --------------------------------------------------------------------------
# Whole-circuit run: wake-ups, code steps and power-down
# --------------------------------------------------------------------------
def decode(time, bits, threshold):
    codes = np.zeros(len(time), dtype=int)
    for weight, bit in enumerate(bits):
        codes += (bit > threshold).astype(int) << weight
    return codes


def events(time, pd, codes, threshold, glitch=GLITCH):
    """(time, kind) with kind 'wake', 'sleep' or 'code', in order."""
    found = [(t, "wake") for t in crossings(time, pd, threshold, rising=False)]
    found += [(t, "sleep") for t in crossings(time, pd, threshold, rising=True)]
    changes = np.nonzero(np.diff(codes))[0]
    last = -math.inf
    for i in changes:
        if time[i + 1] - last > glitch:
            found.append((float(time[i + 1]), "code"))
        last = time[i + 1]
    return sorted(found)


def ready_hold(time, vout, at_ready, stop, final):
    """Largest |vout - final| from the last rise of ready to the window's end.
    Samples before ready falls at a change are left out, as the change has
    not reached it yet."""
    inside = (time >= at_ready) & (time <= stop)
    return max([abs(level_at(time, vout, at_ready) - final)] + list(np.abs(vout[inside] - final)))


def top_figures(table, vdd, vref_lo, vref_hi, glitch=GLITCH):
    time, vout, ready, pd = table["time"], table["v(vout)"], table["v(ready)"], table["v(pd)"]
    threshold = vdd / 2
    codes = decode(time, [table[f"v(d{bit})"] for bit in range(6)], threshold)
    lsb = (vref_hi - vref_lo) / CODES
    found = events(time, pd, codes, threshold, glitch)
    if not any(kind == "wake" for _, kind in found):
        raise MeasureError("pd is never released")
    release_low, release_rise = release_figures(time, vout, table[PULL_DN], threshold)

    # A code change in power-down starts no window of its own.
    asleep = level_at(time, pd, time[0]) > threshold
    bounds = [(float(time[0]), "sleep" if asleep else "code")]
    for when, kind in found:
        if kind == "code" and asleep:
            continue
        asleep = {"wake": False, "sleep": True}.get(kind, asleep)
        bounds.append((when, kind))
    bounds.append((float(time[-1]), "end"))

    # A window is judged up to the start of the pin edge that ends it, so a
    # tree that follows the pins at once shows in the next window's figures.
    errors, windows = [], []
    for (start, kind), (stop, following) in zip(bounds[:-1], bounds[1:]):
        if following != "end":
            stop -= EDGE
        if kind == "sleep":
            floor = window_mean(time, vout, stop - FINAL_WINDOW, stop)
            errors.append(abs(floor))
            continue
        code = int(codes[np.searchsorted(time, stop) - 1])
        at_ready = ready_time(time, ready, start, stop, threshold)
        if stop - at_ready < STEP_AFTER_READY:
            raise MeasureError(f"the window at {start:.4g} s ends {(stop - at_ready) * 1e9:.0f} ns after ready, "
                               f"less than {STEP_AFTER_READY * 1e9:.0f} ns")
        windows.append((start, stop, kind, code, at_ready))

    # Every wake-up at code 63 settles to the level of the first one that
    # lasts WAKE_AFTER_READY after ready, so a slow tail cannot pass.
    full_scale = [w for w in windows if w[2] == "wake" and w[3] == CODES - 1]
    if full_scale:
        long = [(start, stop) for start, stop, _, _, at_ready in full_scale if stop - at_ready >= WAKE_AFTER_READY]
        if not long:
            raise MeasureError(f"no wake-up at code {CODES - 1} lasts {WAKE_AFTER_READY * 1e9:.0f} ns after ready")
        full_scale_level = window_mean(time, vout, long[0][1] - FINAL_WINDOW, long[0][1])

    wakeups, leads, settles, held, holds = [], [], [], [], []
    for start, stop, kind, code, at_ready in windows:
        tail = window_mean(time, vout, stop - FINAL_WINDOW, stop)
        final = full_scale_level if kind == "wake" and code == CODES - 1 else tail
        settled = settle_time(time, vout, start, stop, final)
        leads.append(at_ready - settled)
        holds.append(ready_hold(time, vout, at_ready, stop, final))
        errors.append(abs(tail - (vref_lo + code * lsb)))
        if kind == "wake":
            wakeups.append(max(settled, at_ready) - start)
            settles.append(settled - start)
            held.append(held_level(time, vout, table[PULL_DN], start, stop, threshold))
    if not leads:
        raise MeasureError("no window with the macro awake")
    return {
        "wakeup_ns": max(wakeups) * 1e9,
        "settle_ns": max(settles) * 1e9,
        "ready_lead_ns": min(leads) * 1e9,
        "err_mv": max(errors) * 1e3,
        "held_mv": max(held) * 1e3,
        "ready_hold_mv": max(holds) * 1e3,
        "release_low_mv": release_low * 1e3,
        "release_rise_ns": release_rise * 1e9,
        "windows": len(leads),
    }


# --------------------------------------------------------------------------
# Static linearity over the 64 codes
# --------------------------------------------------------------------------
def linearity(levels, vref_lo, vref_hi):
    """Endpoint-fit INL and DNL in LSB of (vref_hi - vref_lo) / 64."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"need {CODES} finite levels, got {levels.shape}")
    lsb = (vref_hi - vref_lo) / CODES
    fitted_step = (levels[-1] - levels[0]) / (CODES - 1)
    line = levels[0] + fitted_step * np.arange(CODES)
    steps = np.diff(levels)
    inl = (levels - line) / lsb
    dnl = (steps - fitted_step) / lsb
    middle = vref_lo + CODES // 2 * lsb
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "min_step_lsb": float(np.min(steps) / lsb),
        "mid_err_mv": float((levels[CODES // 2] - middle) * 1e3),
        "gain_err_pct": float((fitted_step / lsb - 1) * 100),
        "offset_mv": float((levels[0] - vref_lo) * 1e3),
    }


def inl_levels(table):
    code, vout = table["code"], table["level"]
    order = np.argsort(code)
    if not np.array_equal(code[order], np.arange(CODES)):
        raise MeasureError(f"codes are not exactly 0 to {CODES - 1}")
    return vout[order]


# --------------------------------------------------------------------------
# Follower step
# --------------------------------------------------------------------------
def first_crossing(time, value, level, after):
    later = time >= after
    found = crossings(time[later], value[later], level, rising=True)
    if not found:
        raise MeasureError(f"vout never rises through {level:.4g} V after {after:.4g} s")
    return found[0]


def step_parameters(folder, vdd):
    """Slew (20 to 80 %) and delay (to the 50 % point, less the slew's share)
    from the follower's wake-up, pole from its small step (10 to 90 %)."""
    table = read_table(folder / "step.dat", ["time", "v(vout)", "v(vin)", "v(pull_dn)"])
    time, vout, vin = table["time"], table["v(vout)"], table["v(vin)"]
    released = crossings(time, table["v(pull_dn)"], vdd / 2, rising=False)
    stepped = crossings(time, vin, float(vin[0] + vin[-1]) / 2, rising=True)
    if len(released) != 1 or len(stepped) != 1:
        raise MeasureError("step.dat: no single release or input step")
    released, stepped = released[0], stepped[0]

    low = window_mean(time, vout, stepped - SETTLED, stepped)
    high = window_mean(time, vout, time[-1] - SETTLED / 2, time[-1])
    rise = {share: first_crossing(time, vout, share * low, released) for share in (0.2, 0.5, 0.8)}
    slew = 0.6 * low / (rise[0.8] - rise[0.2])
    delay = rise[0.5] - 0.5 * low / slew - released

    span = high - low
    edge = [first_crossing(time, vout, low + share * span, stepped) for share in (0.1, 0.9)]
    tau = (edge[1] - edge[0]) / math.log(9)
    return slew, tau, delay


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2 or argv[1] not in ("top", "wake", "code", "inl", "step"):
        raise MeasureError("usage: measure.py top|wake|code|inl|step (reads $SIGNOFF_DIR)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref_lo, vref_hi = parameter("vref_lo"), parameter("vref_hi")
    if argv[1] in ("top", "wake", "code"):
        table = read_table(folder / f"{argv[1]}.dat", ["time", "v(vout)", "v(ready)", "v(pd)", PULL_DN] + [f"v(d{bit})" for bit in range(6)])
        glitch = PULSE if argv[1] == "code" else GLITCH
        figures = top_figures(table, parameter("vdd"), vref_lo, vref_hi, glitch)
    elif argv[1] == "step":
        slew, tau, _ = step_parameters(folder, parameter("vdd"))
        figures = {"slew_v_per_us": slew * 1e-6, "tau_ns": tau * 1e9}
    else:
        table = read_table(folder / "inl.dat", ["code", "level"])
        figures = linearity(inl_levels(table), vref_lo, vref_hi)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
