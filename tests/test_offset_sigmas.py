"""Tests of the offset sigma record"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import offset_sigmas  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_modes_stay_apart(tmp_path):
    print("offset_sigmas: each corner keeps its fast and low-power sigma")
    path = write(tmp_path, 'sense_offset_fast,"ss mode=1.0, sigma of 32 samples",3.5,mV,schematic\n'
                           'sense_offset_fast,"ss mode=0.0, sigma of 32 samples",2.5,mV,schematic\n'
                           'sense_offset_low,"ss mode=1.0, sigma of 32 samples",9.0,mV,schematic\n')
    assert offset_sigmas.read_sigmas(path, "sense_offset_fast") == {"ss": {"fast": (32, 3.5), "low": (32, 2.5)}}


def test_missing_mode_fails(tmp_path, capsys):
    print("offset_sigmas: a corner with one mode only gives a non-zero exit")
    path = write(tmp_path, 'sense_offset_fast,"ff mode=1.0, sigma of 32 samples",4.0,mV,schematic\n')
    assert offset_sigmas.main([str(path), "sense_offset_fast", "--command", "test"]) == 1
    assert "has no low mode" in capsys.readouterr().err


def test_unreadable_where_fails(tmp_path, capsys):
    print("offset_sigmas: a where field it cannot read gives a non-zero exit")
    path = write(tmp_path, "sense_offset_fast,ff sample 1,4.0,mV,schematic\n")
    assert offset_sigmas.main([str(path), "sense_offset_fast", "--command", "test"]) == 1
    assert "cannot read where" in capsys.readouterr().err
