#!/usr/bin/env python3
# ==========================================================================
# steps.py    settling of every code-to-code step through the model
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "rtl" / "ondac_model.sv"
GATE = ROOT / "rtl" / "ondac_pgate.sv"
SEQUENCER = ROOT / "rtl" / "ondac_seq.sv"
BENCH = ROOT / "benches" / "model" / "tb_steps.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CODES = 64
PARAMETERS = ("GAIN_ERR", "OFFSET_V", "TRIM_STEP_V", "SLEW_V_PER_NS", "TAU_NS", "DELAY_NS", "STEP_NS")
LINE = re.compile(r"^step (\d+) (\d+) (-?[\d.]+) (-?[\d.]+)$")


class StepsError(Exception):
    pass


def model_defaults():
    """Parameter defaults as the model declares them."""
    text = MODEL.read_text()
    found = {}
    for name in PARAMETERS:
        match = re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+\d.eE]+)", text)
        if not match:
            raise StepsError(f"{MODEL.name} declares no real parameter {name}")
        found[name] = float(match[1])
    return found


def circuit(count):
    """Order of codes that makes every step between two different codes
    exactly once (an Euler circuit of the complete directed graph)."""
    unused = {code: [other for other in range(count) if other != code] for code in range(count)}
    stack, order = [0], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop())
        else:
            order.append(stack.pop())
    return order[::-1]


def compile_bench(values, phase, steps, folder):
    folder.mkdir(parents=True, exist_ok=True)
    options = [f"-Ptb_steps.{name}={value!r}" for name, value in values.items()]
    options += [f"-Ptb_steps.PHASE_NS={phase!r}", f"-Ptb_steps.STEPS={steps}"]
    result = subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", *options, "-o", "steps.vvp", str(BENCH), str(MODEL),
         str(GATE), str(SEQUENCER), str(CELLS / "sg13g2_stdcell.v"), str(CELLS / "sg13g2_udp.v")],
        cwd=folder, capture_output=True, text=True)
    if result.returncode:
        errors = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
        raise StepsError("iverilog failed:\n" + "\n".join(errors))


def simulate(parts, values, phase, folder):
    """Runs each part of the circuit in a process of its own, at most two at once."""
    for index, part in enumerate(parts):
        compile_bench(values, phase, len(part) - 1, folder / f"part{index}")
        (folder / f"part{index}" / "codes.hex").write_text("".join(f"{code:02x}\n" for code in part))
    running = [subprocess.Popen(["vvp", "-n", "steps.vvp"], cwd=folder / f"part{index}",
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
               for index in range(len(parts))]
    outputs = []
    for index, process in enumerate(running):
        output, _ = process.communicate()
        (folder / f"part{index}" / "steps.log").write_text(output)
        if process.returncode or "VVP ERROR" in output:
            raise StepsError(f"vvp failed ({process.returncode}), see {folder / f'part{index}' / 'steps.log'}")
        outputs.append(output)
    return "\n".join(outputs)


def read_steps(output, order):
    steps = []
    for line in output.splitlines():
        if line.startswith("step"):
            match = LINE.match(line)
            if not match:
                raise StepsError(f"unreadable line {line!r}")
            steps.append((int(match[1]), int(match[2]), float(match[3]), float(match[4])))
    wanted = list(zip(order[:-1], order[1:]))
    if [(start, end) for start, end, _, _ in steps] != wanted:
        raise StepsError(f"{len(steps)} steps reported, {len(wanted)} expected in the order given")
    return steps


UNITS = {"GAIN_ERR": "", "OFFSET_V": "V", "TRIM_STEP_V": "V", "SLEW_V_PER_NS": "V/ns", "TAU_NS": "ns", "DELAY_NS": "ns", "STEP_NS": "ns"}


def grid(rows):
    """A simple reStructuredText table, the first row as its header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return text + [rule]


def heading(text, mark):
    return [text, mark * len(text), ""]


def record(steps, values, phase, command, limit):
    worst = sorted(steps, key=lambda step: (-step[2], step[0], step[1]))
    settles = [settle for _, _, settle, _ in steps]
    leads = [ready - settle for _, _, settle, ready in steps]
    early = sum(lead < 0 for lead in leads)
    shown = len(worst) if limit is None else min(limit, len(worst))
    title = "ONDAC model code steps"
    lines = [
        f".. Generated by benches/model/steps.py, command: {command}",
        ".. Inputs: " + ", ".join(f"{name} = {value:g}" for name, value in values.items())
        + f", PHASE_NS = {phase:g}. Do not edit by hand.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
    ]
    lines += heading("1 Conditions", "=")
    lines += [
        f"Every one of the {len(steps)} steps between two different codes is run through the",
        "real-number model in Icarus, with the sequencer's RTL. Each step starts with the",
        f"model awake, settled and ready, and d changes {phase:g} ns after a rising edge of the",
        "32 MHz clock. The references are 0.7 V and 0.9 V, and the trim code is 32.",
        "The model parameters are given below.",
        "",
    ]
    lines += grid([("parameter", "value", "unit")] + [(name, f"{value:g}", UNITS[name]) for name, value in values.items()])
    lines += [""]
    lines += heading("2 Results", "=")
    lines += [
        "Settling is the time from the change of d until vout stays within 1.6 mV of the",
        "final value of the new code. Ready is the time from the change until ready rises,",
        "and the lead is ready minus settling.",
        "",
        f"Settling takes {min(settles):.2f} ns to {max(settles):.2f} ns. The smallest ready lead is {min(leads):.2f} ns,",
        f"and ready rises before vout has settled in {early} steps." if early else
        "and ready never rises before vout has settled.",
        "",
        f"The {shown} slowest steps are listed below, slowest first." if shown < len(worst) else
        "Every step is listed below, slowest first.",
        "",
    ]
    lines += grid([("from", "to", "settling (ns)", "ready (ns)", "lead (ns)")] +
                  [(str(start), str(end), f"{settle:.2f}", f"{ready:.2f}", f"{ready - settle:.2f}")
                   for start, end, settle, ready in worst[:shown]])
    return "\n".join(lines) + "\n"


def main(argv):
    defaults = model_defaults()
    parser = argparse.ArgumentParser(description="Settling of every code step through the model.")
    for name in PARAMETERS:
        parser.add_argument(f"--{name.lower().replace('_', '-')}", type=float, default=defaults[name],
                            dest=name, metavar="VALUE", help=f"model {name} (default {defaults[name]:g})")
    parser.add_argument("--phase-ns", type=float, default=1.0, help="d change after a rising edge (ns)")
    parser.add_argument("--rows", type=int, default=40, help="steps in the short table")
    parser.add_argument("--out", type=Path, required=True, help="short table (reStructuredText)")
    parser.add_argument("--full", type=Path, required=True, help="table of every step")
    args = parser.parse_args(argv[1:])

    values = {name: getattr(args, name) for name in PARAMETERS}
    order = circuit(CODES)
    middle = len(order) // 2
    parts = [order[:middle + 1], order[middle:]]
    steps = read_steps(simulate(parts, values, args.phase_ns, args.full.parent), order)
    command = " ".join(["python3", "benches/model/steps.py", *argv[1:]])
    args.full.write_text(record(steps, values, args.phase_ns, command, None))
    args.out.write_text(record(steps, values, args.phase_ns, command, args.rows))
    print(f"steps = {len(steps)}")
    print(f"worst_settle_ns = {max(step[2] for step in steps):.3f}")
    print(f"min_ready_lead_ns = {min(step[3] - step[2] for step in steps):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except StepsError as error:
        print(f"steps.py: {error}", file=sys.stderr)
        sys.exit(1)
