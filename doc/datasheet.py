#!/usr/bin/env python3
# ==========================================================================
# datasheet.py    datasheet tables and plots from a sign-off run
# ==========================================================================
"""Reads the folder that 'signoff run signoff/ondac.toml' leaves
(build/signoff/ondac/spec) and the pd_blocks bench's folder, and writes the
generated tables in doc/tables/ and the PNG plots in doc/figures/. Any
missing input stops it."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "fs_cold", "ff_hot"]
MODEL_FIGURES = [("gain_err_pct", "gain error", "%"), ("offset_mv", "offset", "mV"),
                 ("slew_v_per_us", "slew", "V/us"), ("tau_ns", "pole time constant", "ns"),
                 ("delay_ns", "delay after the pull-down", "ns"),
                 ("trim_step_mv", "trim step", "mV"),
                 ("settle_ns", "settling, transistors", "ns"),
                 ("model_settle_ns", "settling, model", "ns"), ("wakeup_err_pct", "model error", "%")]
SOURCES = {
    "top": "schematic blocks, extracted string",
    "code": "schematic blocks, extracted string",
    "inl": "schematic blocks, extracted string",
    "stab": "schematic blocks, extracted string",
    "power": "schematic blocks, extracted string",
    "pdown": "schematic blocks, extracted string",
    "pgate": "schematic blocks, extracted string",
    "trim": "schematic blocks, extracted string",
    "wake": "schematic blocks, extracted string",
    "trim_sweep": "schematic blocks, extracted string",
    "step": "schematic follower and bias block",
    "noise": "schematic blocks, extracted string, .noise",
    "model": "model against schematic blocks, extracted string",
    "seq": "logic, RTL and gate netlist in Icarus",
    "flow": "routed sequencer layout (ORFS)",
}
POWERDOWN = [("seq_na", "sequencer on its rail, held at vss"),
             ("gate_na", "power gate: header into the rail discharge, always-on gates"),
             ("pin_na", "pd, clk and d pins"), ("string_na", "string, S_top and its inverter"),
             ("tree_na", "tree"), ("ota_na", "follower and its trim"), ("bias_na", "bias block and ibias pin"),
             ("ref_na", "reference pins"), ("total_na", "total")]
STYLE = dict(dpi=110, bbox_inches="tight")


class DatasheetError(Exception):
    pass


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
def rows_of(config):
    rows = []
    for path in (ROOT / "signoff" / "ondac.limits.toml", ROOT / "signoff" / config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def values(run):
    path = run / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = next((name for name in CORNERS if record["where"].startswith(name)), None)
            if corner is None:
                raise DatasheetError(f"{path}: no corner in '{record['where']}'")
            found.setdefault((record["row"], corner), []).append(
                (float(record["value"]), record["unit"], record["netlist"]))
    return found


def printed(log):
    """'name = number' lines of a bench's log."""
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def worst(row, entries):
    numbers = [value for value, _, _ in entries]
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    return max(numbers, key=abs)


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def grid(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(cells) for cells in body] + [rule])


def results_table(rows, found):
    body = []
    for row in rows:
        cells = [row["name"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row)]
        for corner in CORNERS:
            entries = found.get((row["name"], corner))
            if entries is None:
                if corner in row.get("corners", CORNERS):
                    raise DatasheetError(f"row {row['name']} has no figure at {corner}")
                cells.append("")
                continue
            cells.append(f"{worst(row, entries):.4g}")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {row['name']}: no source for bench {bench}")
        cells.append(SOURCES[bench])
        body.append(cells)
    return grid(["row", "limit"] + CORNERS + ["source"], body)


def trim_table(found):
    """Per corner: the trim steps on the nominal devices, and the search on
    every mismatch sample."""
    body = []
    for corner in CORNERS:
        def numbers(row):
            entries = found.get((row, corner))
            if not entries:
                raise DatasheetError(f"row {row} has no figure at {corner}")
            return [value for value, _, _ in entries]
        steps = numbers("trim_step")
        body.append([corner, f"{min(steps):.3f} to {max(steps):.3f}",
                     f"{max(numbers('trim_residual')):.3f}", f"{min(numbers('trim_spare')):.0f}",
                     f"{max(numbers('trim_drift')):.3f}"])
    return grid(["corner", "step (LSB)", "residual (LSB)", "spare codes", "drift (LSB)"], body)


def model_table(run):
    body = []
    per_corner = {corner: printed(run / "model" / corner / "command.log") for corner in CORNERS}
    for name, label, unit in MODEL_FIGURES:
        cells = [f"{label} ({unit})"]
        for corner in CORNERS:
            if name not in per_corner[corner]:
                raise DatasheetError(f"model bench at {corner} printed no {name}")
            cells.append(f"{per_corner[corner][name]:.4g}")
        body.append(cells)
    return grid(["parameter"] + CORNERS, body)


def powerdown_table(folder, corners=("tt", "ff_hot")):
    per_corner = {corner: printed(folder / corner / "run.log") for corner in corners}
    body = []
    for name, label in POWERDOWN:
        cells = [label]
        for corner in corners:
            if name not in per_corner[corner]:
                raise DatasheetError(f"pd_blocks bench at {corner} printed no {name}")
            cells.append(f"{per_corner[corner][name]:.1f}")
        body.append(cells)
    return grid(["block"] + [f"{corner} (nA)" for corner in corners], body)


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------
def plot_wakeup(run, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        table = measure.read_table(run / "model" / corner / "wake.dat", ["time", "v(vout)", "v(pd)"])
        release = measure.crossings(table["time"], table["v(pd)"], table["v(pd)"].max() / 2, rising=False)[0]
        shown = (table["time"] >= release - 20e-9) & (table["time"] <= release + 400e-9)
        line, = axis.plot((table["time"][shown] - release) * 1e9, table["v(vout)"][shown], label=corner)
        trace = run / "model" / corner / "model_wake.dat"
        if trace.is_file():
            data = np.loadtxt(trace, skiprows=1)
            keep = (data[:, 0] >= -20) & (data[:, 0] <= 400)
            axis.plot(data[keep, 0], data[keep, 1], "--", color=line.get_color(), linewidth=0.8)
    axis.set_xlabel("time from pd release (ns)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Wake-up at code 63, transistors (solid) and model (dashed)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.savefig(out / "wakeup.png", **STYLE)
    plt.close(figure)


def plot_linearity(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        table = measure.read_table(run / "inl" / corner / "inl.dat", ["code", "level"])
        levels = measure.inl_levels(table)
        step = (levels[-1] - levels[0]) / (len(levels) - 1)
        inl = (levels - levels[0]) / step - np.arange(len(levels))
        dnl = np.diff(levels) / step - 1
        top.plot(np.arange(len(levels)), inl, label=corner)
        bottom.plot(np.arange(1, len(levels)), dnl, label=corner)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Endpoint INL and DNL, nominal devices")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    bottom.legend(fontsize=8, ncol=3, loc="lower left")
    figure.savefig(out / "inl_dnl.png", **STYLE)
    plt.close(figure)


def plot_loop(run, out, corners=("tt", "ss_cold")):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, color in zip(corners, ("tab:blue", "tab:red")):
        for code, style in (("0", ":"), ("32", "-"), ("63", "--")):
            table = measure.read_table(run / "stab" / corner / f"stab_{code}.dat",
                                       ["frequency", "loop_db", "loop_deg"])
            label = f"{corner}, code {code}"
            gain.semilogx(table["frequency"], table["loop_db"], style, color=color, label=label)
            phase.semilogx(table["frequency"], table["loop_deg"], style, color=color, label=label)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Follower loop gain through the string and tree")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.legend(fontsize=7, ncol=2)
    figure.savefig(out / "loop.png", **STYLE)
    plt.close(figure)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/ondac/spec", help="spec folder of a sign-off run")
    parser.add_argument("--blocks", default="build/signoff/ondac.sim.pd_blocks/spec/pd_blocks",
                        help="folder of the pd_blocks bench")
    parser.add_argument("--commit", required=True, help="commit of the runs, named in the tables")
    args = parser.parse_args(argv)
    run = ROOT / args.run
    tables = ROOT / "doc" / "tables"
    figures = ROOT / "doc" / "figures"
    tables.mkdir(exist_ok=True)
    figures.mkdir(exist_ok=True)

    banner = (f".. Generated by doc/datasheet.py from the runs at commit {args.commit}; "
              "do not edit.\n\n")
    written = {
        "rows.rst": results_table(rows_of("ondac.toml"), values(run)),
        "model.rst": model_table(run),
        "powerdown.rst": powerdown_table(ROOT / args.blocks),
        "trim.rst": trim_table(values(run)),
    }
    runs = {"rows.rst": "``signoff run signoff/ondac.toml``",
            "model.rst": "``signoff run signoff/ondac.toml`` (model bench)",
            "powerdown.rst": "``signoff sim signoff/ondac.toml pd_blocks``",
            "trim.rst": "``signoff run signoff/ondac.toml`` (trim_sweep and trim benches)"}
    for name, table in written.items():
        source = f"Run: {runs[name]} at commit {args.commit}.\n\n"
        (tables / name).write_text(banner + source + table + "\n")
    plot_wakeup(run, figures)
    plot_linearity(run, figures)
    plot_loop(run, figures)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
