# ==========================================================================
# test_kit_rules.py    known-answer tests of layout/kit_rules.py
# ==========================================================================
import json
import os
import re
import subprocess
import xml.etree.ElementTree as tree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = ROOT / "tests" / "cases"
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

# Margins are exact on the 1 nm grid for spaces; LU.b bisects to 1 nm.
SPACE_TOLERANCE = 0.0015
LU_B_TOLERANCE = 0.005
PLACE_TOLERANCE = 0.01


# --------------------------------------------------------------------------
# Running the builders and the script
# --------------------------------------------------------------------------
def python_exe():
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not Path(exe).is_file():
        pytest.fail(f"PYTHON_EXE {exe} is not there; klayout cases cannot run")
    return exe


def build(builder, case, folder):
    path = folder / f"{case}.gds"
    result = subprocess.run([python_exe(), str(CASES / builder), case, str(path)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"{builder} {case} failed:\n{result.stderr}")
    return path


def measure(gds, *options):
    result = subprocess.run([python_exe(), str(SCRIPT), str(gds), *options],
                            capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) += (.*)$", result.stdout, re.MULTILINE))
    return result.returncode, values, result.stdout + result.stderr


def number(text):
    return float(text.split()[0])


def place(text):
    x, y = re.search(r"\(([-\d.]+), ([-\d.]+)\)", text).groups()
    return float(x), float(y)


def lu_b_case(case, folder, *options):
    return measure(build("lu_b_cases.py", case, folder), *options)


def wide_case(case, folder):
    return measure(build("wide_space_cases.py", case, folder))


# --------------------------------------------------------------------------
# LU.b
# --------------------------------------------------------------------------
@pytest.mark.parametrize("case, margin, worst, status", [
    ("near",     0.5,   (21.5, 1.0),  0),
    ("far",      -0.5,  (22.5, 1.0),  1),
    ("diagonal", 20 - 13 * 2 ** 0.5, (15.0, 15.0), 0),
    ("oblique",  20 - (17.5 ** 2 + 7.5 ** 2) ** 0.5, (19.5, 9.5), 0),
    ("between",  1.0,   (21.0, 1.0),  0),
])
def test_lu_b_margin(tmp_path, case, margin, worst, status):
    code, values, output = lu_b_case(case, tmp_path)
    assert code == status, output
    assert values["lu_b_n_plus_areas"] == "1", output
    assert number(values["lu_b_margin_um"]) == pytest.approx(margin, abs=LU_B_TOLERANCE), output
    assert place(values["lu_b_worst_at_um"]) == pytest.approx(worst, abs=PLACE_TOLERANCE), output


@pytest.mark.parametrize("case, worst", [("worse_right", (21.5, 1.0)), ("worse_left", (-19.5, 1.0))])
def test_lu_b_worst_of_two_in_either_order(tmp_path, case, worst):
    code, values, output = lu_b_case(case, tmp_path)
    assert code == 0, output
    assert values["lu_b_n_plus_areas"] == "2", output
    assert number(values["lu_b_margin_um"]) == pytest.approx(0.5, abs=LU_B_TOLERANCE), output
    assert place(values["lu_b_worst_at_um"]) == pytest.approx(worst, abs=PLACE_TOLERANCE), output


@pytest.mark.parametrize("case", ["in_nwell", "no_n_plus"])
def test_lu_b_nothing_to_judge(tmp_path, case):
    code, values, output = lu_b_case(case, tmp_path)
    assert code == 0, output
    assert values["lu_b_n_plus_areas"] == "0", output
    assert values["lu_b_margin_um"].startswith("none"), output
    assert "nothing to judge" in values["lu_b_margin_um"], output


@pytest.mark.parametrize("case", ["uncontacted_tie", "tie_in_nwell"])
def test_lu_b_fails_without_a_tie(tmp_path, case):
    code, values, output = lu_b_case(case, tmp_path)
    assert code == 1, output
    assert values["lu_b_ties"] == "0", output
    assert values["lu_b_margin_um"].startswith("-inf"), output


def test_lu_b_through_hierarchy(tmp_path):
    gds = build("lu_b_cases.py", "nested", tmp_path)

    code, values, output = measure(gds)
    assert code == 0, output
    assert number(values["lu_b_margin_um"]) == pytest.approx(0.5, abs=LU_B_TOLERANCE), output
    assert place(values["lu_b_worst_at_um"]) == pytest.approx((99.0, 71.5), abs=PLACE_TOLERANCE), output

    code, values, output = measure(gds, "--cell", "STRING")
    assert code == 0, output
    assert values["cell"] == "STRING", output
    assert place(values["lu_b_worst_at_um"]) == pytest.approx((21.5, 1.0), abs=PLACE_TOLERANCE), output


# --------------------------------------------------------------------------
# Wide-line spacing
# --------------------------------------------------------------------------
@pytest.mark.parametrize("case, margin, layer, rule, status", [
    ("m1_pass",          0.01,  "Metal1",    "M1.e",   0),
    ("m1_fail",          -0.01, "Metal1",    "M1.e",   1),
    ("m2_pass",          0.01,  "Metal2",    "M2.e",   0),
    ("m2_fail",          -0.01, "Metal2",    "M2.e",   1),
    ("m2_two_wide",      -0.01, "Metal2",    "M2.e",   1),
    ("m2_just_wide",     -0.02, "Metal2",    "M2.e",   1),
    ("m2_short_run",     0.06,  "Metal2",    "M2.e",   0),
    ("m2_run_above_1um", -0.01, "Metal2",    "M2.e",   1),
    ("ten_pass",         0.01,  "Metal3",    "M3.f",   0),
    ("ten_fail",         -0.01, "Metal3",    "M3.f",   1),
    ("ten_short_run",    0.35,  "Metal3",    "M3.e",   0),
    ("tm2_pass",         0.05,  "TopMetal2", "TM2.bR", 0),
    ("tm2_fail",         -0.05, "TopMetal2", "TM2.bR", 1),
])
def test_wide_space_margin(tmp_path, case, margin, layer, rule, status):
    code, values, output = wide_case(case, tmp_path)
    assert code == status, output
    assert number(values["wide_space_margin_um"]) == pytest.approx(margin, abs=SPACE_TOLERANCE), output
    assert values["wide_space_worst"].split()[:2] == [layer, rule], output


@pytest.mark.parametrize("case, margin, layer, worst_x", [
    ("worse_first",     0.010, "Metal2", 0.625),
    ("worse_second",    0.010, "Metal2", 20.625),
    ("worse_on_metal1", 0.015, "Metal1", 0.5175),
    ("worse_on_metal4", 0.015, "Metal4", 20.6275),
])
def test_wide_space_worst_of_two_in_either_order(tmp_path, case, margin, layer, worst_x):
    code, values, output = wide_case(case, tmp_path)
    assert code == 0, output
    assert values["wide_lines"] == "2", output
    assert number(values["wide_space_margin_um"]) == pytest.approx(margin, abs=SPACE_TOLERANCE), output
    assert values["wide_space_worst"].split()[0] == layer, output
    assert place(values["wide_space_worst"])[0] == pytest.approx(worst_x, abs=PLACE_TOLERANCE), output


@pytest.mark.parametrize("case, lines", [("no_wide", "0"), ("m2_not_wide", "0"), ("tm2_short_run", "1")])
def test_wide_space_nothing_to_judge(tmp_path, case, lines):
    code, values, output = wide_case(case, tmp_path)
    assert code == 0, output
    assert values["wide_lines"] == lines, output
    assert values["wide_space_margin_um"].startswith("none"), output
    assert "nothing to judge" in values["wide_space_margin_um"], output


# --------------------------------------------------------------------------
# Files and cells that prevent the measurement
# --------------------------------------------------------------------------
def check_refused(code, values, output, text):
    assert code == 2, output
    assert text in output, output
    assert not any(key.endswith("margin_um") for key in values), output


def test_missing_gds(tmp_path):
    check_refused(*measure(tmp_path / "absent.gds"), "no such file")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_unreadable_gds(tmp_path, content):
    gds = tmp_path / "bad.gds"
    if content == "truncated":
        content = build("lu_b_cases.py", "near", tmp_path).read_bytes()[:300]
    gds.write_bytes(content)
    check_refused(*measure(gds), "cannot read")


def test_missing_cell(tmp_path):
    gds = build("lu_b_cases.py", "near", tmp_path)
    check_refused(*measure(gds, "--cell", "NO_SUCH_CELL"), "no cell NO_SUCH_CELL")


def test_two_top_cells_need_a_choice(tmp_path):
    gds = build("lu_b_cases.py", "two_tops", tmp_path)
    check_refused(*measure(gds), "--cell")

    code, values, output = measure(gds, "--cell", "TOP")
    assert code == 0, output
    assert number(values["lu_b_margin_um"]) == pytest.approx(0.5, abs=LU_B_TOLERANCE), output


# --------------------------------------------------------------------------
# Layer numbers and rule values against the kit
# --------------------------------------------------------------------------
def script_tables():
    code = ("import json, sys; sys.path.insert(0, sys.argv[1]); import kit_rules as k; "
            "print(json.dumps({'layers': k.LAYERS, 'lu_b': k.LU_B_UM, 'wide': k.WIDE_RULES}))")
    result = subprocess.run([python_exe(), "-c", code, str(SCRIPT.parent)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"kit_rules.py does not import:\n{result.stderr}")
    return json.loads(result.stdout)


def test_layers_match_the_kit_layer_table():
    lyp = TECH / "sg13g2.lyp"
    if not lyp.is_file():
        pytest.fail(f"{lyp} is not there")
    kit = {entry.findtext("name"): entry.findtext("source")
           for entry in tree.parse(lyp).getroot().iter("properties")}

    for name, (layer, datatype) in script_tables()["layers"].items():
        assert kit.get(f"{name}.drawing") == f"{layer}/{datatype}", name


def test_rule_values_match_the_kit_deck():
    deck = TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not deck.is_file():
        pytest.fail(f"{deck} is not there")
    kit = json.loads(deck.read_text())["drc_rules"]
    tables = script_tables()

    assert tables["lu_b"] == kit["LU_b"]
    checked = 0
    for layer, rules in tables["wide"].items():
        for rule, width, run, space in rules:
            key = rule.replace(".", "_")
            if layer.startswith("Metal") and layer != "Metal1":
                key = "Mn_" + key.split("_")[1]
            assert [width, run, space] == [kit[f"{key}_w"], kit[f"{key}_cr"], kit[key]], rule
            checked += 1
    assert checked == 11
