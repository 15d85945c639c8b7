"""Tests of the mismatch sample statistics and the offset sigma record"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import offset_sigmas  # noqa: E402
import sample_stats  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_known_answer(tmp_path):
    print("sample_stats: four samples with a known mean and sigma")
    path = write(tmp_path, "".join(f"read_snm,sf sample {i},{v},mV,configured\n"
                                   for i, v in enumerate([300, 310, 320, 330], start=1)))
    count, mean, sigma, least, greatest = sample_stats.statistics(sample_stats.read_samples(path, "read_snm")["sf"])
    assert count == 4
    assert mean == pytest.approx(315.0)
    assert sigma == pytest.approx(math.sqrt(500 / 3), rel=1e-9)
    assert (least, greatest) == (300, 330)


def test_groups_by_corner_and_mode(tmp_path):
    print("sample_stats: samples of two corners and two modes stay apart")
    path = write(tmp_path, "offset,tt mode=1.0 sample 1,1,mV,schematic\n"
                           "offset,tt mode=1.0 sample 2,3,mV,schematic\n"
                           "offset,tt mode=0.0 sample 1,10,mV,schematic\n"
                           "offset,ss mode=1.0 sample 1,-5,mV,schematic\n"
                           "other,tt mode=1.0 sample 1,99,mV,schematic\n")
    groups = sample_stats.read_samples(path, "offset")
    assert groups == {"tt mode=1": [1.0, 3.0], "tt mode=0": [10.0], "ss mode=1": [-5.0]}


def test_extremes_in_both_orders(tmp_path):
    print("sample_stats: least and greatest do not depend on the order")
    for values in ([5, 1, 9], [9, 1, 5]):
        _, _, _, least, greatest = sample_stats.statistics(values)
        assert (least, greatest) == (1, 9)


def test_missing_file_fails(tmp_path, capsys):
    print("sample_stats: a missing file fails")
    assert sample_stats.main([str(tmp_path / "absent.csv"), "read_snm", "--command", "x"]) == 1


def test_garbled_value_fails(tmp_path):
    print("sample_stats: a value that is not a number fails")
    path = write(tmp_path, "read_snm,sf sample 1,abc,mV,configured\n")
    with pytest.raises(ValueError):
        sample_stats.read_samples(path, "read_snm")


def test_unreadable_where_fails(tmp_path):
    print("sample_stats: an aggregated line in place of a sample fails")
    path = write(tmp_path, 'read_snm,"sf, sigma of 8 samples",2.1,mV,configured\n')
    with pytest.raises(ValueError):
        sample_stats.read_samples(path, "read_snm")


def test_absent_row_fails(tmp_path):
    print("sample_stats: a table without the row fails")
    path = write(tmp_path, "other,sf sample 1,1,mV,configured\n")
    with pytest.raises(ValueError):
        sample_stats.read_samples(path, "read_snm")


def test_single_sample_has_no_sigma():
    print("sample_stats: one sample gives no sigma")
    with pytest.raises(ValueError):
        sample_stats.statistics([1.0])


def test_offset_modes_stay_apart(tmp_path):
    print("offset_sigmas: each corner keeps its fast and low-power sigma")
    path = write(tmp_path, 'sense_offset_fast,"ss mode=1.0, sigma of 32 samples",3.5,mV,schematic\n'
                           'sense_offset_fast,"ss mode=0.0, sigma of 32 samples",2.5,mV,schematic\n'
                           'sense_offset_low,"ss mode=1.0, sigma of 32 samples",9.0,mV,schematic\n')
    assert offset_sigmas.read_sigmas(path, "sense_offset_fast") == {"ss": {"fast": (32, 3.5), "low": (32, 2.5)}}


def test_offset_other_parameters_are_passed_over(tmp_path):
    print("offset_sigmas: a parameter after the mode leaves the sigmas by mode")
    path = write(tmp_path, 'sense_offset_fast,"tt mode=0.0 repeat=0.0, sigma of 300 samples",3.1,mV,schematic\n'
                           'sense_offset_fast,"tt mode=1.0 repeat=0.0, sigma of 300 samples",3.4,mV,schematic\n')
    assert offset_sigmas.read_sigmas(path, "sense_offset_fast") == {"tt": {"fast": (300, 3.4), "low": (300, 3.1)}}


def test_offset_missing_mode_fails(tmp_path, capsys):
    print("offset_sigmas: a corner with one mode only gives a non-zero exit")
    path = write(tmp_path, 'sense_offset_fast,"ff mode=1.0, sigma of 32 samples",4.0,mV,schematic\n')
    assert offset_sigmas.main([str(path), "sense_offset_fast", "--command", "test"]) == 1
    assert "has no low mode" in capsys.readouterr().err


def test_offset_sample_line_fails(tmp_path, capsys):
    print("offset_sigmas: a single sample in place of a sigma gives a non-zero exit")
    path = write(tmp_path, "sense_offset_fast,ff sample 1,4.0,mV,schematic\n")
    assert offset_sigmas.main([str(path), "sense_offset_fast", "--command", "test"]) == 1
    assert "cannot read where" in capsys.readouterr().err
