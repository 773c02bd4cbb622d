#!/usr/bin/env python3
# ==========================================================================
# model.py    model parameters from block runs, wake-up against transistors
# ==========================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError, read_table, step_parameters  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CELL_MODELS = [KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / name
               for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
CODES = 64


# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return value


def prepare(folder):
    """Models, cells and the macro's own subcircuits beside the decks. The
    macro file's includes are dropped, because the cells come from the
    sign-off netlist (the string extracted)."""
    for name, target in (("HEADER", "header.spice"), ("NETLIST", "cells.spice")):
        source = Path(environment(name))
        if source.resolve() != (folder / target).resolve():
            shutil.copy(source, folder / target)
    shutil.copy(ROOT / "benches" / "fixture.spice", folder / "fixture.spice")
    macro = [line for line in (ROOT / "ip" / "ondac.spice").read_text().splitlines()
             if not line.lower().startswith(".include")]
    (folder / "macro.spice").write_text("\n".join(macro) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def block_deck(source, folder, name):
    """A bench deck of the macro with its includes pointed at the run folder."""
    text = Path(source).read_text()
    text = text.replace(".include ../ip/ondac.spice",
                        ".include header.spice\n.include cells.spice\n.include macro.spice")
    (folder / name).write_text(text)


def ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "simulation(s) aborted" in text or "\nError" in text:
        raise MeasureError(f"ngspice {deck} failed, see {log}")
    for line in text.splitlines():
        if "Transient iterations" in line or "Transient timepoints" in line:
            print(f"{deck}: {line.strip()}", file=sys.stderr)


# --------------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------------
def gain_and_offset(folder, vref_lo, vref_hi):
    """Endpoint-free line through the core's 64 static levels."""
    table = read_table(folder / "inl.dat", ["code", "level"])
    levels = measure.inl_levels(table)
    lsb = (vref_hi - vref_lo) / CODES
    slope, intercept = np.polyfit(np.arange(CODES), levels, 1)
    return slope / lsb - 1, intercept - vref_lo


def trim_step(folder):
    """Least-squares slope of the follower's output over the 64 trim codes."""
    table = read_table(folder / "trim.dat", ["trim", "level"])
    code, level = table["trim"], table["level"]
    order = np.argsort(code)
    if not np.array_equal(code[order], np.arange(CODES)):
        raise MeasureError(f"trim.dat: trim codes are not exactly 0 to {CODES - 1}")
    slope, _ = np.polyfit(code[order], level[order], 1)
    return slope


# --------------------------------------------------------------------------
# Transistors and model
# --------------------------------------------------------------------------
def transistor_settling(folder, vdd, vref_lo, vref_hi):
    table = read_table(folder / "wake.dat", ["time", "v(vout)", "v(ready)", "v(pd)", measure.PULL_DN]
                       + [f"v(d{bit})" for bit in range(6)])
    return measure.top_figures(table, vdd, vref_lo, vref_hi)["settle_ns"]


def model_settling(folder, parameters):
    """The model through the wake bench's timeline, in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    defines = [f"-Ptb_wake.{name}={value:.9g}" for name, value in parameters.items()]
    sources = [ROOT / "benches" / "model" / "tb_wake.sv", ROOT / "rtl" / "ondac_model.sv",
               ROOT / "rtl" / "ondac_pgate.sv", ROOT / "rtl" / "ondac_seq.sv"] + CELL_MODELS
    compiled = folder / "tb_wake.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_wake", "-o", str(compiled)] + defines
                           + [str(source) for source in sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / "tb_wake.log").write_text(run.stdout + run.stderr)
    found = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("settle_ns =")]
    if run.returncode != 0 or len(found) != 1:
        raise MeasureError(f"the model's wake-up run failed, see {folder / 'tb_wake.log'}")
    return float(found[0])


def main():
    folder = Path(environment("DIR"))
    vdd = measure.parameter("vdd")
    vref_lo, vref_hi = measure.parameter("vref_lo"), measure.parameter("vref_hi")
    prepare(folder)

    block_deck(ROOT / "benches" / "inl.sp", folder, "inl.sp")
    block_deck(ROOT / "benches" / "step.sp", folder, "step.sp")
    block_deck(ROOT / "benches" / "model" / "trim.sp", folder, "trim.sp")
    block_deck(ROOT / "benches" / "wake.sp", folder, "wake.sp")
    for deck in ("inl.sp", "step.sp", "trim.sp", "wake.sp"):
        ngspice(folder, deck)

    gain_error, offset = gain_and_offset(folder, vref_lo, vref_hi)
    slew, tau, delay = step_parameters(folder, vdd)
    step = trim_step(folder)
    parameters = {"GAIN_ERR": gain_error,
                  "OFFSET_V": offset, "SLEW_V_PER_NS": slew * 1e-9, "TAU_NS": tau * 1e9,
                  "DELAY_NS": delay * 1e9, "TRIM_STEP_V": step}
    transistors = transistor_settling(folder, vdd, vref_lo, vref_hi)
    model = model_settling(folder, parameters)

    print(f"gain_err_pct = {gain_error * 100:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"slew_v_per_us = {slew * 1e-6:.4f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_step_lsb = {step / ((vref_hi - vref_lo) / CODES):.4f}")
    print(f"settle_ns = {transistors:.3f}")
    print(f"model_settle_ns = {model:.3f}")
    print(f"wakeup_err_pct = {abs(model / transistors - 1) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
