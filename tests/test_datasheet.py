# ==========================================================================
# test_datasheet.py    worst figures and inputs of the datasheet tables
# ==========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def entries(*numbers):
    return [(number, "mV", "schematic") for number in numbers]


# --------------------------------------------------------------------------
# Worst of a row
# --------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_of_an_upper_limit_is_the_largest(order):
    assert datasheet.worst({"max": 10}, entries(*order)) == 7.0


@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_of_a_lower_limit_is_the_smallest(order):
    assert datasheet.worst({"min": 0}, entries(*order)) == 3.0


@pytest.mark.parametrize("order", [(-12.0, 5.0), (5.0, -12.0)])
def test_worst_of_a_window_is_the_largest_magnitude(order):
    assert datasheet.worst({"min": -30, "max": 30}, entries(*order)) == -12.0


# --------------------------------------------------------------------------
# Values of a run
# --------------------------------------------------------------------------
def test_values_groups_samples_by_corner(tmp_path):
    (tmp_path / "values.csv").write_text(
        HEADER + "dnl,ss_cold_sample_1,0.1,LSB,schematic\n"
        "dnl,ss_cold_sample_2,0.3,LSB,schematic\n"
        "dnl,ss_hot_sample_1,0.2,LSB,schematic\n")
    found = datasheet.values(tmp_path)
    assert [value for value, _, _ in found[("dnl", "ss_cold")]] == [0.1, 0.3]
    assert [value for value, _, _ in found[("dnl", "ss_hot")]] == [0.2]


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


def test_values_unknown_corner_fails(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "dnl,nowhere,0.1,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path)


def test_values_garbled_number_fails(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "dnl,tt,zero,LSB,schematic\n")
    with pytest.raises(ValueError):
        datasheet.values(tmp_path)


def test_a_row_without_its_corner_fails():
    row = {"name": "inl", "figure": "inl.inl_lsb", "max": 1.0, "unit": "LSB"}
    found = {("inl", corner): entries(0.1) for corner in datasheet.CORNERS[:-1]}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table([row], found)


# --------------------------------------------------------------------------
# Printed figures
# --------------------------------------------------------------------------
def test_printed_reads_name_value_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: start\nslew_v_per_us = 35.39\ntau_ns = 6.2\n")
    assert datasheet.printed(log) == {"slew_v_per_us": 35.39, "tau_ns": 6.2}


def test_printed_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path / "command.log")
