# ==========================================================================
# test_model.py    Icarus cases of the real-number model
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "ondac_model.sv"
GATE = ROOT / "rtl" / "ondac_pgate.sv"
SEQUENCER = ROOT / "rtl" / "ondac_seq.sv"
WAKE_BENCH = ROOT / "benches" / "model" / "tb_wake.sv"
STEPS_BENCH = ROOT / "benches" / "model" / "tb_steps.sv"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]

T = 31.25
LSB = 0.2 / 64
PARAMETERS = ("GAIN_ERR", "OFFSET_V", "TRIM_STEP_V", "SLEW_V_PER_NS", "TAU_NS", "DELAY_NS", "STEP_NS")

# The pins start unknown and pd leaves x at 0.05 ns. PARAMETERS and BODY are
# filled in by each case; BODY prints "name = value" lines.
BENCH = """
`timescale 1ns / 1ps
module tb_case;
  real        vref_hi = 0.9;
  real        vref_lo = 0.7;
  real        ibias   = 20e-6;
  real        vout;
  logic       clk     = 1'b0;
  logic       pd      = 1'bx;
  logic [5:0] d       = 6'd0;
  logic [5:0] trim    = 6'd32;
  logic       ready;

  ondac_model #(PARAMETERS) dut (
    .vref_hi (vref_hi), .vref_lo (vref_lo), .ibias (ibias), .d (d), .trim (trim),
    .pd (pd), .clk (clk), .vout (vout), .ready (ready));

  always #(31.25 / 2) clk = ~clk;

  task automatic wake(input int code);
    d = 6'(code);
    @(posedge clk);
    #3.0;
    pd = 1'b0;
  endtask

  initial begin
    #0.05;
    pd = 1'b1;
    #(2 * 31.25);
BODY
    $finish;
  end
endmodule
"""


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0 or "VVP ERROR" in result.stdout + result.stderr:
        pytest.fail(f"{command[0]} failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return result.stdout


def simulate(folder, bench, top, options=()):
    need("iverilog")
    need("vvp")
    run(["iverilog", "-g2012", "-gno-specify", *options, "-s", top, "-o", "case.vvp",
         str(bench), str(MODEL), str(GATE), str(SEQUENCER), *map(str, CELL_MODELS)], folder)
    output = run(["vvp", "-n", "case.vvp"], folder)
    values = {}
    for name, word in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE):
        assert name not in values, f"{name} printed twice\n{output}"
        values[name] = float(word)
    return values, output


def case(folder, body, **parameters):
    overrides = ", ".join(f".{name}({value!r})" for name, value in parameters.items())
    bench = folder / "tb_case.sv"
    bench.write_text(BENCH.replace("PARAMETERS", overrides).replace("BODY", body))
    return simulate(folder, bench, "tb_case")


def defaults(path):
    text = path.read_text()
    found = {name: re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+\d.eE]+)", text) for name in PARAMETERS}
    assert all(found.values()), f"{path.name}: {[name for name, match in found.items() if not match]} missing"
    return {name: float(match[1]) for name, match in found.items()}


# --------------------------------------------------------------------------
# Equations
# --------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 63])
def test_final_value(tmp_path, code):
    gain, offset = -0.05, 0.012
    body = f"""
    wake({code});
    #1000.0;
    $display("vout_v = %0.9f", vout);
    $display("ready = %0d", ready);
"""
    values, output = case(tmp_path, body, GAIN_ERR=gain, OFFSET_V=offset)
    expected = 0.7 + code * LSB * (1 + gain) + offset
    assert values["vout_v"] == pytest.approx(expected, abs=2e-6), output
    assert values["ready"] == 1, output


@pytest.mark.parametrize("trim", [0, 45, 63])
def test_trim_moves_output(tmp_path, trim):
    """The same code with and without trim, the trim set in power-down."""
    step = 0.7e-3
    body = f"""
    wake(40);
    #1000.0;
    $display("untrimmed_v = %0.9f", vout);
    pd = 1'b1;
    #(2 * 31.25);
    trim = 6'd{trim};
    wake(40);
    #1000.0;
    $display("trimmed_v = %0.9f", vout);
"""
    values, output = case(tmp_path, body, TRIM_STEP_V=step)
    moved = values["trimmed_v"] - values["untrimmed_v"]
    assert moved == pytest.approx((trim - 32) * step, abs=2e-6), output


def test_power_down_holds_zero(tmp_path):
    body = """
    for (int index = 0; index < 40; index++) begin
      #3.1;
      if (vout != 0.0) $display("moved_v = %0.9f", vout);
    end
    wake(63);
    #800.0;
    $display("awake_v = %0.6f", vout);
    pd = 1'b1;
    #0.001;
    $display("at_pd_v = %0.9f", vout);
    $display("at_pd_ready = %0d", ready);
    for (int index = 0; index < 40; index++) begin
      #3.1;
      if (vout != 0.0 || ready !== 1'b0) $display("moved_v = %0.9f", vout);
    end
    $display("end_v = %0.9f", vout);
"""
    values, output = case(tmp_path, body)
    assert "moved_v" not in values, output
    assert values["awake_v"] > 0.85, output
    assert values["at_pd_v"] == 0.0 and values["end_v"] == 0.0, output
    assert values["at_pd_ready"] == 0, output


def test_slew_after_delay(tmp_path):
    """From 0 V to code 63 the error exceeds SLEW x TAU for most of the rise."""
    slew, tau, delay = 0.02, 5.0, 20.0
    body = f"""
    wake(63);
    @(negedge dut.pull_dn);
    $display("held_v = %0.9f", vout);
    #({delay} - 0.2);
    $display("before_v = %0.9f", vout);
    #10.2;
    $display("first_v = %0.9f", vout);
    #20.0;
    $display("second_v = %0.9f", vout);
"""
    values, output = case(tmp_path, body, SLEW_V_PER_NS=slew, TAU_NS=tau, DELAY_NS=delay)
    assert values["held_v"] == 0.0 and values["before_v"] == 0.0, output
    assert values["first_v"] == pytest.approx(slew * 10.0, rel=0.01), output
    assert (values["second_v"] - values["first_v"]) / 20.0 == pytest.approx(slew, rel=1e-6), output


def test_pole_of_small_step(tmp_path):
    """Two codes up the error stays below SLEW x TAU, so it falls as exp(-t / TAU)."""
    tau = 10.0
    body = """
    wake(20);
    #800.0;
    $display("start_v = %0.9f", vout);
    d = 6'd22;
    @(vout);
    $display("moved_ns = %0.3f", $realtime);
    #5.0;
    $display("first_v = %0.9f", vout);
    #20.0;
    $display("second_v = %0.9f", vout);
    #300.0;
    $display("final_v = %0.9f", vout);
"""
    values, output = case(tmp_path, body, TAU_NS=tau, SLEW_V_PER_NS=0.1, GAIN_ERR=0.0)
    final = values["final_v"]
    assert final - values["start_v"] == pytest.approx(2 * LSB, rel=1e-3), output
    measured = 20.0 / math.log((final - values["first_v"]) / (final - values["second_v"]))
    assert measured == pytest.approx(tau, rel=0.01), output


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

def test_wake_bench_figures(tmp_path):
    values, output = simulate(tmp_path, WAKE_BENCH, "tb_wake")
    assert 0.0 < values["settle_ns"] < values["ready_ns"] < 1000.0, output
    # ready at the falling edge after the seventh rising edge from pd release
    assert values["ready_ns"] == pytest.approx(7.5 * T - 3.0, abs=0.01), output


def test_wake_bench_fails_without_settling(tmp_path):
    need("iverilog")
    need("vvp")
    run(["iverilog", "-g2012", "-gno-specify", "-Ptb_wake.TAU_NS=2000.0", "-s", "tb_wake", "-o", "case.vvp",
         str(WAKE_BENCH), str(MODEL), str(GATE), str(SEQUENCER), *map(str, CELL_MODELS)], tmp_path)
    result = subprocess.run(["vvp", "-n", "case.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0, result.stdout
    assert "settle_ns" not in result.stdout


@pytest.mark.parametrize("bench", [WAKE_BENCH, STEPS_BENCH])
def test_bench_defaults_match_model(bench):
    assert defaults(bench) == defaults(MODEL)
