"""Datasheet writer tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet  # noqa: E402


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")


def test_worst_of_a_minimum_row_in_both_orders():
    print("checking the worst of a row with a lower limit")
    row = {"name": "read_snm", "min": 100}
    entries = [("tt sample 1", 320.0, "mV"), ("sf sample 18", 307.7, "mV"), ("ff sample 2", 460.1, "mV")]
    assert datasheet.worst(row, entries)[0] == "sf sample 18"
    assert datasheet.worst(row, list(reversed(entries)))[0] == "sf sample 18"


def test_worst_of_a_maximum_row_in_both_orders():
    print("checking the worst of a row with an upper limit")
    row = {"name": "sense_delay_fast", "max": 1.2}
    entries = [("tt mode=1", 0.47, "ns"), ("ss mode=1", 0.886, "ns"), ("ff mode=1", 0.31, "ns")]
    assert datasheet.worst(row, entries)[1] == pytest.approx(0.886)
    assert datasheet.worst(row, list(reversed(entries)))[1] == pytest.approx(0.886)


def test_values_table_is_read_by_row(tmp_path):
    print("reading a values table")
    write_values(tmp_path, ["bitline_split,sf mode=1,1509.4,mV,schematic", "bitline_split,tt mode=1,1700,mV,schematic"])
    values = datasheet.read_values(tmp_path)
    assert [value for _, value, _ in values["bitline_split"]] == [1509.4, 1700.0]


def test_garbled_value_stops(tmp_path):
    print("refusing a garbled value")
    write_values(tmp_path, ["bitline_split,sf mode=1,lots,mV,schematic"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_missing_table_stops(tmp_path):
    print("refusing a missing table")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_row_without_value_stops():
    print("refusing a row with no value that is not pending")
    rows = [{"name": "model_split", "figure": "model.split_error_pct", "max": 15}]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_table("signoff/nagmira.toml", rows, {}, [])


def test_last_printed_figure_is_taken():
    print("reading a figure from a log")
    log = "offset_mv = 1.5\nother = 2\noffset_mv = -2.25\n"
    assert datasheet.figure_value(log, "offset_mv") == pytest.approx(-2.25)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_value(log, "delay_ns")
