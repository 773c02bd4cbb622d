#!/usr/bin/env python3
# ==========================================================================
# size.py    gm/ID sizing of the follower across corners
# ==========================================================================

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lut  # noqa: E402

# --------------------------------------------------------------------------
# Conditions
# --------------------------------------------------------------------------

I_BIAS = 20e-6
C_LOAD = 50e-15
C_WIRE_OUT = 5e-15        # estimate, out and inn routing
LSB = 0.2 / 64
CODES = 0.7 + LSB * np.arange(64)
V_TOP = CODES[-1]
V_BOTTOM = 0.7
V_MID = 0.8

# Source impedance that the feedback pole sees at and above f_u. The string's
# own capacitance shunts its mid-code resistance there, and the string bench
# gives 18 to 21 kOhm at 50 MHz at code 32; 30 kOhm leaves margin.
R_SOURCE = 30e3

# Drawn output capacitor. It stands above the minimum that the pole limits
# give, so that the mirror doublet sits above 3.5 f_u and its slow tail stays
# small; the stab bench through the real string and tree gave 80 degrees.
C_COMP = 410e-15
A_VT_NMOS = 3.9e-3        # V um
A_VT_PMOS = 2.2e-3
MIN_AREA = 10.0           # um2, pair and mirror
CAP_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}

# Error sources outside the follower, 3 sigma or worst case
STRING_ERROR = 1.5e-3
REFERENCE_DROP = 0.5e-3

NEED_TOP_M4 = 0.10
NEED_TOP_M1 = 0.05
NEED_BOTTOM_M5 = 0.05
NEED_INL = 0.4
NEED_FEEDBACK = 5.0
NEED_DOUBLET = 3.0
NEED_MIDCODE = 30e-3
SETTLE_BAND = 1.6e-3

ITERATIONS = 40

# Published sizing, recomputed here for comparison (Sizing for Basic 5T-OTA)
PUBLISHED = dict(i_tail=4e-6, w12=2.0, l12=5.0, w34=1.5, l34=5.0,
                 w_unit=0.5, l56=5.0, n5=1, n6=5, c_comp=0.0)


@dataclass
class Design:
    i_tail: float
    w12: float
    l12: float
    w34: float
    l34: float
    w_unit: float
    l56: float
    n5: int
    n6: int
    c_comp: float


# --------------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------------

def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def size(tables, i_tail=8e-6, l12=4.0, gm_id_pair=10.5, l34=0.5, gm_id_mirror=22.0,
         l56=3.0, gm_id_tail=14.0, n5=2, n6=5, mirror_area=52.0):
    """Widths from gm/ID targets. The pair is set at tt, the mirror at fs_cold
    (its top margin is the narrowest there) and the tail at ss_cold (bottom
    margin). The output capacitance is then raised until the feedback pole
    and the mirror doublet clear f_u at every corner."""
    half = i_tail / 2
    tt, fs, ss = tables["tt"], tables["fs_cold"], tables["ss_cold"]

    vgs = tt.vgs_for_gm_id("nmos", gm_id_pair, l12, vds=0.35, vsb=0.45)
    w12 = half / tt.value("nmos", "id", l12, vgs, 0.35, 0.45)
    w12 = max(round_up(w12, 0.5), round_up(MIN_AREA / l12, 0.5))

    vsg = fs.vgs_for_gm_id("pmos", gm_id_mirror, l34, vds=0.45)
    w34 = half / fs.value("pmos", "id", l34, vsg, 0.45)
    w34 = max(round_up(w34, 0.5), round_up(mirror_area / l34, 0.5))

    vgs5 = ss.vgs_for_gm_id("nmos", gm_id_tail, l56, vds=0.2)
    w5 = i_tail / ss.value("nmos", "id", l56, vgs5, 0.2)
    w_unit = round_up(w5 / n5, 0.5)

    design = Design(i_tail, w12, l12, w34, l34, w_unit, l56, n5, n6, 0.0)
    need = 0.0
    for corner, table in tables.items():
        c_out_needed = max_c_out_needed(table, corner, design)
        need = max(need, c_out_needed)
    c_comp = max(0.0, need - C_LOAD - output_parasitic(tables["tt"], design, "tt"))
    design.c_comp_min = round_up(c_comp, 10e-15) if c_comp > 0 else 0.0
    design.c_comp = max(C_COMP, design.c_comp_min)
    return design


def max_c_out_needed(table, corner, design):
    """Smallest output capacitance that keeps f_u under both pole limits."""
    vdd = corner_vdd(corner)
    point = operating_point(table, design, vdd, V_MID)
    f_feedback = 1 / (2 * math.pi * R_SOURCE * point["cgs1"] / 2)
    f_mirror = point["gm3"] / (2 * math.pi * point["c_mirror"])
    f_limit = min(f_feedback / NEED_FEEDBACK, f_mirror / NEED_DOUBLET) / 1.05
    return point["gm1"] / (2 * math.pi * f_limit)


# --------------------------------------------------------------------------
# Operating point
# --------------------------------------------------------------------------

def corner_vdd(corner):
    return {**lut.CORNERS, **lut.CROSSINGS}[corner][2]


def corner_cap(corner):
    return CAP_AREA[{**lut.CORNERS, **lut.CROSSINGS}[corner][3]] / CAP_AREA["typ"]


def diode_vgs(table, kind, current, width, length):
    vgs = 0.4
    for _ in range(ITERATIONS):
        new = table.vgs_for_density(kind, current / width, length, vds=vgs)
        if abs(new - vgs) < 1e-6:
            break
        vgs = new
    return vgs


def operating_point(table, design, vdd, vin):
    """Follower at rest with vout = vin, solved from the tables."""
    d = design
    w5, w6 = d.n5 * d.w_unit, d.n6 * d.w_unit
    vgs6 = diode_vgs(table, "nmos", I_BIAS, w6, d.l56)

    def pair_surplus(vs):
        i_tail = w5 * table.value("nmos", "id", d.l56, vgs6, vs)
        vsg3 = diode_vgs(table, "pmos", i_tail / 2, d.w34, d.l34)
        vds1 = max(vdd - vsg3 - vs, 0.0)
        i1 = d.w12 * table.value("nmos", "id", d.l12, vin - vs, vds1, vs)
        return i1 - i_tail / 2, i_tail, vsg3, vds1

    # The pair's current falls and the tail's rises with the source voltage
    low, high = 0.0, vin
    for _ in range(ITERATIONS):
        vs = 0.5 * (low + high)
        surplus, i_tail, vsg3, vds1 = pair_surplus(vs)
        if surplus > 0:
            low = vs
        else:
            high = vs
    half = i_tail / 2
    vgs1 = vin - vs

    vds2 = vin - vs
    vsd4 = vdd - vin
    n = dict(length=d.l12, vgs=vgs1, vsb=vs)
    gm1 = d.w12 * table.value("nmos", "gm", vds=vds1, **n)
    gm2 = d.w12 * table.value("nmos", "gm", vds=vds2, **n)
    gds2 = d.w12 * table.value("nmos", "gds", vds=vds2, **n)
    gm3 = d.w34 * table.value("pmos", "gm", d.l34, vsg3, vsg3)
    gds4 = d.w34 * table.value("pmos", "gds", d.l34, vsg3, vsd4)

    c_mirror = d.w34 * (2 * table.value("pmos", "cgg", d.l34, vsg3, vsg3)
                        + table.value("pmos", "cjd", d.l34, vsg3, vsg3)) \
        + d.w12 * (table.value("nmos", "cgd", vds=vds1, **n)
                   + table.value("nmos", "cjd", vds=vds1, **n))

    return dict(
        vs=vs, vgs1=vgs1, vsg3=vsg3, vgs6=vgs6, vds1=vds1, vds2=vds2, vsd4=vsd4,
        i_tail=i_tail, gm1=gm1, gm2=gm2, gds2=gds2, gm3=gm3, gds4=gds4,
        gm_id1=gm1 / half, gm_id3=gm3 / half,
        gm_id5=table.gm_id("nmos", d.l56, vgs6, max(vs, 0.0)),
        vdsat1=table.value("nmos", "vdsat", vds=vds1, **n),
        vdsat4=table.value("pmos", "vdsat", d.l34, vsg3, vsd4),
        vdsat5=table.value("nmos", "vdsat", d.l56, vgs6, max(vs, 0.0)),
        cgs1=d.w12 * table.value("nmos", "cgs", vds=vds1, **n),
        c_mirror=c_mirror,
        a0=gm2 / (gds2 + gds4),
    )


def output_parasitic(table, design, corner):
    d = design
    point = operating_point(table, d, corner_vdd(corner), V_MID)
    n = dict(length=d.l12, vgs=point["vgs1"], vds=point["vds2"], vsb=point["vs"])
    c2 = d.w12 * (table.value("nmos", "cdd", **n) + table.value("nmos", "cjd", **n))
    c4 = d.w34 * (table.value("pmos", "cdd", d.l34, point["vsg3"], point["vsd4"])
                  + table.value("pmos", "cjd", d.l34, point["vsg3"], point["vsd4"]))
    return c2 + c4 + C_WIRE_OUT


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def offset_sigma(design, point):
    pair = A_VT_NMOS / math.sqrt(design.w12 * design.l12)
    mirror = A_VT_PMOS / math.sqrt(design.w34 * design.l34) * point["gm3"] / point["gm1"]
    return math.sqrt(2 * pair ** 2 + 2 * mirror ** 2)


def endpoint_inl(error):
    """Largest deviation of error[k] from the line through its end codes."""
    error = np.asarray(error, dtype=float)
    if error.size < 3 or not np.all(np.isfinite(error)):
        raise ValueError("INL needs at least three finite points")
    k = np.arange(error.size)
    line = error[0] + (error[-1] - error[0]) * k / (error.size - 1)
    return float(np.max(np.abs(error - line)))


def evaluate(table, design, corner, c_vsel=0.0):
    d = design
    vdd = corner_vdd(corner)
    top = operating_point(table, d, vdd, V_TOP)
    bottom = operating_point(table, d, vdd, V_BOTTOM)
    mid = operating_point(table, d, vdd, V_MID)
    three_sigma = 3 * offset_sigma(d, mid)

    # Headroom window
    margin_m4 = top["vsd4"] - three_sigma - top["vdsat4"]
    margin_m1 = top["vds1"] - three_sigma - top["vdsat1"]
    margin_m5 = bottom["vs"] - three_sigma - bottom["vdsat5"]

    # Gain and linearity
    points = [operating_point(table, d, vdd, v) for v in CODES]
    a0 = np.array([p["a0"] for p in points])
    balance = np.array([vdd - p["vsg3"] for p in points])
    # Below Vbal, M4 and M2 see more drain voltage than M3 and M1, so vout sits high
    error = (balance - CODES) / a0
    inl = endpoint_inl(error) / LSB
    error_mid = float(np.interp(V_MID, CODES, error))

    # Endpoint line of the error: its slope is the gain error, its value at
    # mid-scale the systematic offset
    gain_error = (error[-1] - error[0]) / (V_TOP - V_BOTTOM)
    offset = error[0] + gain_error * (V_MID - V_BOTTOM)
    midcode = abs(error_mid) + three_sigma + STRING_ERROR + REFERENCE_DROP

    # Poles
    c_comp = d.c_comp * corner_cap(corner)
    c_out = C_LOAD + c_comp + output_parasitic(table, d, corner)
    f_u = mid["gm1"] / (2 * math.pi * c_out)
    f_feedback = 1 / (2 * math.pi * R_SOURCE * (c_vsel + mid["cgs1"] / 2))
    f_mirror = mid["gm3"] / (2 * math.pi * mid["c_mirror"])

    # Wake-up
    t_mirror = mid["c_mirror"] * 0.5 / mid["i_tail"]
    t_slew = c_out * V_TOP / top["i_tail"]
    linear = top["i_tail"] / top["gm1"]
    t_settle = math.log(max(linear / SETTLE_BAND, 1.0)) / (2 * math.pi * f_u)

    return dict(
        corner=corner, vdd=vdd, i_tail=mid["i_tail"],
        gm_id1=top["gm_id1"], gm_id3=top["gm_id3"], gm_id5=bottom["gm_id5"],
        vgs1=top["vgs1"], vsg3=top["vsg3"],
        vdsat4=top["vdsat4"], vdsat1=top["vdsat1"], vdsat5=bottom["vdsat5"],
        margin_m4=margin_m4, margin_m1=margin_m1, margin_m5=margin_m5,
        a0_min=20 * math.log10(a0.min()), a0_max=20 * math.log10(a0.max()),
        gain_error=gain_error, offset=offset,
        inl=inl, error_mid=error_mid, three_sigma=three_sigma, midcode=midcode,
        c_out=c_out, f_u=f_u, feedback=f_feedback / f_u, doublet=f_mirror / f_u,
        t_mirror=t_mirror, t_slew=t_slew, t_settle=t_settle,
        t_wake=t_mirror + t_slew + t_settle,
    )


def failures(row):
    checks = [
        (row["margin_m4"] >= NEED_TOP_M4, "top M4"),
        (row["margin_m1"] >= NEED_TOP_M1, "top M1"),
        (row["margin_m5"] >= NEED_BOTTOM_M5, "bottom M5"),
        (row["inl"] <= NEED_INL, "INL"),
        (row["midcode"] <= NEED_MIDCODE, "mid-code"),
        (row["feedback"] >= NEED_FEEDBACK, "feedback pole"),
        (row["doublet"] >= NEED_DOUBLET, "doublet"),
    ]
    return [name for ok, name in checks if not ok]


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

COLUMNS = [
    ("corner", "{:<10s}", "corner"),
    ("vdd", "{:5.2f}", "vdd"),
    ("Itail", "{:5.2f}", "i_tail", 1e6),
    ("gmid1", "{:5.1f}", "gm_id1"),
    ("gmid3", "{:5.1f}", "gm_id3"),
    ("gmid5", "{:5.1f}", "gm_id5"),
    ("VGS1", "{:5.3f}", "vgs1"),
    ("VSG3", "{:5.3f}", "vsg3"),
    ("Vds4", "{:5.3f}", "vdsat4"),
    ("topM4", "{:6.3f}", "margin_m4"),
    ("topM1", "{:6.3f}", "margin_m1"),
    ("botM5", "{:6.3f}", "margin_m5"),
    ("A0min", "{:5.1f}", "a0_min"),
    ("A0max", "{:5.1f}", "a0_max"),
    ("gerr", "{:5.2f}", "gain_error", 1e2),
    ("offs", "{:5.2f}", "offset", 1e3),
    ("INL", "{:5.2f}", "inl"),
    ("e_mid", "{:6.2f}", "error_mid", 1e3),
    ("3sig", "{:5.2f}", "three_sigma", 1e3),
    ("mid", "{:5.1f}", "midcode", 1e3),
    ("fu", "{:5.1f}", "f_u", 1e-6),
    ("fb/fu", "{:5.1f}", "feedback"),
    ("fm/fu", "{:5.1f}", "doublet"),
    ("tmir", "{:5.1f}", "t_mirror", 1e9),
    ("tslew", "{:5.1f}", "t_slew", 1e9),
    ("tset", "{:5.1f}", "t_settle", 1e9),
]


def format_row(row):
    cells = []
    for column in COLUMNS:
        title, fmt, key = column[:3]
        scale = column[3] if len(column) > 3 else 1
        value = row[key] * scale if not isinstance(row[key], str) else row[key]
        cells.append(fmt.format(value).rjust(max(len(title), 5)))
    return " ".join(cells)


def header():
    return " ".join(c[0].rjust(max(len(c[0]), 5)) if c[0] != "corner" else c[0].ljust(10)
                    for c in COLUMNS)


def describe(design):
    d = design
    return "\n".join([
        f"M1/M2   W {d.w12:5.1f} um  L {d.l12:4.1f} um",
        f"M3/M4   W {d.w34:5.1f} um  L {d.l34:4.1f} um",
        f"M5      {d.n5} x W {d.w_unit:4.1f} um  L {d.l56:4.1f} um",
        f"M6      {d.n6} x W {d.w_unit:4.1f} um  L {d.l56:4.1f} um",
        f"C_comp  {d.c_comp * 1e15:5.0f} fF on out"
        + (f" (pole limits need {d.c_comp_min * 1e15:.0f} fF)" if hasattr(d, "c_comp_min") else ""),
        f"I_tail  {d.i_tail * 1e6:5.1f} uA  (active {I_BIAS * 1e6 + d.i_tail * 1e6:4.1f} uA"
        " plus logic)",
    ])


def report(tables, design, c_vsel, title):
    print(title)
    print(describe(design))
    print()
    print(header())
    bad = {}
    rows = []
    for corner, table in tables.items():
        row = evaluate(table, design, corner, c_vsel)
        rows.append(row)
        print(format_row(row))
        missed = failures(row)
        if missed:
            bad[corner] = missed
    print()

    # Gain summary
    low = min(rows, key=lambda row: row["a0_min"])
    gain = max(rows, key=lambda row: abs(row["gain_error"]))
    shift = max(rows, key=lambda row: abs(row["offset"]))
    print(f"  lowest A0 {low['a0_min']:.1f} dB ({low['corner']}), "
          f"gain error down to {gain['gain_error'] * 100:.2f} % ({gain['corner']}), "
          f"offset up to {shift['offset'] * 1e3:+.2f} mV ({shift['corner']})")
    for corner, missed in bad.items():
        print(f"  {corner}: misses {', '.join(missed)}")
    if not bad:
        print("  every corner meets every sizing limit")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the follower from the tables")
    parser.add_argument("--c-vsel", type=float, default=0.0, help="capacitance on inp, F")
    parser.add_argument("--published", action="store_true",
                        help="also evaluate the published sizing")
    parser.add_argument("--ci", action="store_true", help="locked corners only")
    args = parser.parse_args(argv)

    names = list(lut.CORNERS) + ([] if args.ci else list(lut.CROSSINGS))
    tables = {name: lut.load(name) for name in names}

    if args.published:
        report(tables, Design(**PUBLISHED), args.c_vsel,
               "Published sizing at this supply")
        print()
    design = size(tables)
    bad = report(tables, design, args.c_vsel, "Follower sizing")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
