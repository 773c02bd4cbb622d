# ==========================================================================
# test_seq.py    Icarus and netlist tests of ondac_seq
# ==========================================================================

import importlib.util
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ondac_seq.sv"
BENCH = ROOT / "tests" / "seq" / "tb_seq.sv"
SYNTH = ROOT / "rtl" / "synth.tcl"
SPICE_WRITER = ROOT / "rtl" / "spice_netlist.py"
SEQ_RUN = Path("benches") / "seq" / "run.sh"
NO_ISOLATION = ROOT / "tests" / "faults" / "pgate_no_isolation.patch"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
CELL_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"

PORTS = ("clk pd d0 d1 d2 d3 d4 d5 code0 code1 code2 code3 code4 code5 "
         "en_bias en_str en_buf pull_dn ready vdd vss")
SETTLE_DEFAULT = 5
MIN_CHECKS = 1000


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def run(command, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{command[0]} failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return result.stdout


def bench_counts(output):
    """Failure and check counts printed by the bench, or an error text."""
    counts = {}
    for key in ("SEQ_FAILURES", "SEQ_CHECKS", "SEQ_X_OUTPUTS"):
        found = re.findall(rf"^{key} (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            return None, f"{key} printed {len(found)} times"
        counts[key] = int(found[0])
    return counts, ""


def check_bench(output):
    counts, error = bench_counts(output)
    assert counts is not None, f"garbled bench output: {error}\n{output}"
    assert counts["SEQ_CHECKS"] >= MIN_CHECKS, f"only {counts['SEQ_CHECKS']} checks ran\n{output}"
    assert counts["SEQ_X_OUTPUTS"] == 0, output
    assert counts["SEQ_FAILURES"] == 0, output


def simulate(sources, folder, options):
    need("iverilog")
    need("vvp")
    # The kit's cell models use specify constructs that Icarus cannot
    # compile, so timing is dropped and only their function is simulated.
    run(["iverilog", "-g2012", "-gno-specify", *options, "-o", "bench.vvp",
         *map(str, sources)], folder)
    return run(["vvp", "-n", "bench.vvp"], folder)


def kit_pin_orders():
    orders = {}
    for line in CELL_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def writer():
    spec = importlib.util.spec_from_file_location("spice_netlist", SPICE_WRITER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_transistors():
    """Number of MOS devices in every cell of the kit's SPICE netlist."""
    counts = {}
    cell = None
    for line in CELL_SPICE.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1]
            counts[cell] = 0
        elif fields[0].lower() == ".ends":
            cell = None
        elif cell and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
            counts[cell] += 1
    return counts


def avoided_cells():
    found = re.search(r"foreach cell \{([^}]*)\}", SYNTH.read_text())
    assert found, "no don't-use list in synth.tcl"
    return set(found.group(1).split())


def load_module(folder):
    return json.loads((folder / "ondac_seq.json").read_text())["modules"]["ondac_seq"]


def readers(module, bit):
    """Input pins of cells that read a net bit."""
    return [(name, pin) for name, cell in module["cells"].items()
            for pin, bits in cell["connections"].items()
            if bit in bits and cell["port_directions"][pin] == "input"]


def driver(module, bit):
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if bit in bits and cell["port_directions"][pin] == "output":
                return name, cell
    raise AssertionError(f"bit {bit} has no driver")


# --------------------------------------------------------------------------
# Netlist build
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    need("yosys")
    folder = tmp_path_factory.mktemp("seq_netlist")
    env = dict(os.environ, SEQ_OUT=str(folder), TMPDIR="/tmp", TERM="xterm")
    run(["yosys", "-q", "-l", str(folder / "synth.log"), "-c", str(SYNTH)], folder, env)
    run(["python3", str(SPICE_WRITER), str(folder / "ondac_seq.json"),
         str(folder / "ondac_seq.spice")], folder)
    return folder


# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

@pytest.mark.parametrize("settle", [SETTLE_DEFAULT, 1, 7])
def test_rtl_bench(tmp_path, settle):
    output = simulate([BENCH, RTL, *CELL_MODELS], tmp_path, [f"-Ptb_seq.SETTLE={settle}"])
    check_bench(output)


def test_gate_bench(tmp_path, netlist):
    output = simulate([BENCH, netlist / "ondac_seq.v", *CELL_MODELS], tmp_path,
                      ["-DGATE", f"-Ptb_seq.SETTLE={SETTLE_DEFAULT}"])
    check_bench(output)


def run_benches(project, netlist, folder):
    """Figures and error output of a project's benches/seq/run.sh on a built netlist."""
    need("iverilog")
    need("vvp")
    env = dict(os.environ, SIGNOFF_DIR=str(folder),
               SIGNOFF_NETLIST=str(netlist / "ondac_seq.spice"))
    output = run(["bash", str(project / SEQ_RUN)], project, env)
    figures = {}
    for key in ("failures", "x_outputs"):
        found = re.findall(rf"^{key} = (\d+)$", output, re.MULTILINE)
        assert len(found) == 1, f"{key} printed {len(found)} times\n{output}"
        figures[key] = int(found[0])
    return figures, (folder / "sequence_rtl.log").read_text()


def test_seq_benches(tmp_path, netlist):
    figures, _ = run_benches(ROOT, netlist, tmp_path)
    assert figures == {"failures": 0, "x_outputs": 0}


def test_seq_benches_fail_without_isolation(tmp_path, netlist):
    """The power gate's model with its isolation left out, in a copy of the project."""
    project = tmp_path / "project"
    for part in ("rtl", "benches/seq"):
        shutil.copytree(ROOT / part, project / part)
    run(["patch", "-p1", "-s", "-i", str(NO_ISOLATION)], project)
    figures, log = run_benches(project, netlist, tmp_path / "bench")
    assert figures["failures"] > 0
    assert re.search(r"^FAIL .*: isolation: ", log, re.MULTILINE), log[:2000]


@pytest.mark.parametrize("output", [
    "",
    "SEQ_CHECKS 400\nSEQ_X_OUTPUTS 0\n",
    "SEQ_CHECKS 400\nSEQ_X_OUTPUTS 0\nSEQ_FAILURES x1\n",
    "SEQ_CHECKS 400\nSEQ_X_OUTPUTS 0\nSEQ_FAILURES 0\nSEQ_FAILURES 0\n",
    "SEQ_CHECKS 400\nSEQ_X_OUTPUTS 0\nSEQ_FAILURES 3\n",
    "SEQ_CHECKS 12\nSEQ_X_OUTPUTS 0\nSEQ_FAILURES 0\n",
])
def test_bad_bench_output_fails(output):
    with pytest.raises(AssertionError):
        check_bench(output)


# --------------------------------------------------------------------------
# Netlists
# --------------------------------------------------------------------------

def test_verilog_netlist_holds_cells_only(netlist):
    text = (netlist / "ondac_seq.v").read_text()
    assert not re.search(r"^\s*assign\b", text, re.MULTILINE)
    assert "1'h" not in text and "1'b" not in text
    assert "sg13g2_lgcp_1 clock_gate" in text
    assert "sg13g2_or2_1 clock_hold" in text
    assert "sg13g2_nor2_1 sample_gate" in text
    assert "sg13g2_nor2_1 load_gate" in text


def test_cells_from_kit(netlist):
    """Every cell is a kit cell, and a don't-use cell only where it is placed by hand."""
    module = load_module(netlist)
    counts = kit_transistors()
    avoided = avoided_cells()
    for name, cell in module["cells"].items():
        assert cell["type"] in counts, f"{name}: {cell['type']} is not a kit cell"
        if cell["type"] in avoided:
            assert (name, cell["type"]) == ("clock_gate", "sg13g2_lgcp_1"), name


def test_cell_budget(netlist):
    """Storage and clock cells of the lean sequencer, and the transistor count."""
    module = load_module(netlist)
    kinds = [cell["type"] for cell in module["cells"].values()]
    assert kinds.count("sg13g2_dfrbpq_1") == 5
    assert kinds.count("sg13g2_dlhq_1") == 0
    assert kinds.count("sg13g2_dlhrq_1") == 12
    assert kinds.count("sg13g2_lgcp_1") == 1
    counts = kit_transistors()
    lines = (netlist / "ondac_seq.spice").read_text().splitlines()
    total = sum(counts[line.split()[-1]] for line in lines if line.startswith("X"))
    assert total == sum(counts[kind] for kind in kinds)
    assert total > 0


def test_clock_reaches_one_cell(netlist):
    """In power-down clk may reach one input of one static cell only."""
    module = load_module(netlist)
    clk = module["ports"]["clk"]["bits"][0]
    assert readers(module, clk) == [("clock_hold", "A")]
    pd = module["ports"]["pd"]["bits"][0]
    assert ("clock_hold", "B") in readers(module, pd)


def test_output_decodes_are_single_gates(netlist):
    """en_buf and pull_dn come from flop outputs through one gate each."""
    module = load_module(netlist)
    flop_outputs = {cell["connections"]["Q"][0] for cell in module["cells"].values()
                    if cell["type"] == "sg13g2_dfrbpq_1"}
    for port in ("en_buf", "pull_dn"):
        name, cell = driver(module, module["ports"][port]["bits"][0])
        inputs = [bits[0] for pin, bits in cell["connections"].items()
                  if cell["port_directions"][pin] == "input"]
        assert inputs and set(inputs) <= flop_outputs, f"{port} from {name} ({cell['type']})"


def test_spice_header(netlist):
    lines = (netlist / "ondac_seq.spice").read_text().splitlines()
    assert "generated by rtl/spice_netlist.py" in lines[0]
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    assert subckts == [f".subckt ondac_seq {PORTS}"]
    assert lines[-1] == ".ends ondac_seq"


def test_spice_port_order(netlist):
    """Every X line follows the kit's .subckt pin order, one net per bit."""
    orders = kit_pin_orders()
    module = json.loads((netlist / "ondac_seq.json").read_text())["modules"]["ondac_seq"]
    lines = [line.split() for line in (netlist / "ondac_seq.spice").read_text().splitlines()
             if line.startswith("X")]
    assert len(lines) == len(module["cells"])
    cells = {writer().spice_name(name): cell for name, cell in module["cells"].items()}
    assert len(cells) == len(module["cells"])

    net_of_bit = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            net_of_bit[bit] = port + (str(index) if len(info["bits"]) > 1 else "")

    for fields in lines:
        cell = cells[fields[0][1:]]
        kind = fields[-1]
        nets = fields[1:-1]
        assert kind == cell["type"]
        assert len(nets) == len(orders[kind])
        for pin, net in zip(orders[kind], nets):
            if pin in ("VDD", "VSS"):
                assert net == pin.lower()
                continue
            bit = cell["connections"][pin][0]
            assert net_of_bit.setdefault(bit, net) == net, f"{fields[0]} pin {pin}"

    assert len(set(net_of_bit.values())) == len(net_of_bit)


def test_cell_port_order_example(netlist):
    text = (netlist / "ondac_seq.spice").read_text()
    flops = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) vdd vss sg13g2_dfrbpq_1$", text, re.MULTILINE)
    assert len(flops) == 5
    assert {clock for _, clock, _, _ in flops} == {"gclk"}
    assert len({reset for _, _, _, reset in flops}) == 1
    for index in range(6):
        assert re.search(rf"^X\S+ sample_{index} d{index} sample_en {flops[0][3]} vdd vss "
                         rf"sg13g2_dlhrq_1$", text, re.MULTILINE)
        assert re.search(rf"^X\S+ code{index} sample_{index} load_en {flops[0][3]} vdd vss "
                         rf"sg13g2_dlhrq_1$", text, re.MULTILINE)
