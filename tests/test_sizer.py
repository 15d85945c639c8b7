"""Tests of the gm/ID tables and the preamp sizer."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizer import lut, mismatch, size  # noqa: E402

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
LIBRARY = Path(os.environ["PDK_ROOT"], lut.LIBRARY)

# A reduced grid that still covers every size and bias the sizer reaches
TEST_WIDTHS = (0.42, 1.0, 2.0, 3.0, 5.0, 7.0, 10.0, 14.0)
TEST_LENGTHS = (0.15, 0.5, 0.7, 1.0, 2.0)
TEST_VSB = (0.0, 0.4, 0.8, 1.2, 1.6)


@pytest.fixture(scope="session")
def small_lut(tmp_path_factory):
    """Reduced tables at every corner, built here in a temporary folder and never taken from build/lut"""
    assert shutil.which("ngspice"), "ngspice is missing"
    assert LIBRARY.is_file(), "the kit's model library {} is missing".format(LIBRARY)
    folder = tmp_path_factory.mktemp("lut")
    print("\nbuilding a reduced LUT at every corner in {}".format(folder), flush=True)
    lut.generate(str(folder), list(lut.CORNERS), jobs=2, log=lambda text: print(text, flush=True),
                 widths=TEST_WIDTHS, lengths=TEST_LENGTHS, vsb=TEST_VSB)
    return folder


def ngspice_values(deck, folder):
    """Run a deck and return the numbers it echoes after the word VALUE"""
    path = Path(folder, "check.sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "VALUE":
            values[fields[1]] = float(fields[2])
    assert result.returncode == 0 and values, "ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:]
    return values


def deck_header(corner):
    section, _, temp = lut.CORNERS[corner]
    return "check\n.lib {} {}\n.option num_threads=1\n.temp {}\n".format(LIBRARY, section, temp)


def device_card(name, drain, gate, source, body, kind, width, length):
    area, perimeter = lut.junctions(width)
    return "{} {} {} {} {} {} w={} l={} ad={:.4f} as={:.4f} pd={:.4f} ps={:.4f}\n".format(
        name, drain, gate, source, body, lut.DEVICES[kind], width, length, area, area, perimeter, perimeter)


def run_sizer(*arguments):
    return subprocess.run([sys.executable, "-m", "sizer.size", *arguments], capture_output=True, text=True, cwd=ROOT)


# Mismatch

def test_kit_mismatch_known_answer():
    print("checking the kit's nfet mismatch at 0.42/0.15 um")
    assert mismatch.nfet_factor(0.42, 0.15) == pytest.approx(4.15, abs=0.01)
    assert mismatch.nfet_sigma_mv(0.42, 0.15) == pytest.approx(55.0, abs=1.0)
    assert mismatch.nfet_factor(4.0, 1.0) == pytest.approx(1.1, abs=0.02)
    assert mismatch.pfet_sigma_mv(1.0, 1.0) == pytest.approx(5.856, abs=1e-6)
    assert mismatch.pair_sigma_mv(0.42, 0.15) == pytest.approx(55.45 * 2 ** 0.5, abs=0.2)


# Worst-case picking

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_worst_picks_from_unequal_values(values):
    print("picking the worst of {}".format(values))
    assert size.worst(values) == 3.0
    assert size.worst(values, largest=False) == 1.0
    assert size.worst(list(reversed(values))) == 3.0
    assert size.worst(list(reversed(values)), largest=False) == 1.0
    records = [{"corner": str(value), "drop": value} for value in values]
    assert size.worst(records, key=lambda record: record["drop"])["corner"] == "3.0"


def test_worst_of_nothing_fails():
    with pytest.raises(size.SizingError):
        size.worst([])


# Tables against the simulator

@pytest.mark.parametrize("kind, width, length, vgs, vds, vsb, tolerance", [
    ("nfet", 2.0, 1.0, 0.72, 0.5, 0.4, 0.005),
    ("nfet", 2.0, 1.0, 0.75, 0.55, 0.6, 0.04),
    ("nfet", 1.0, 0.15, 1.2, 0.02, 0.4, 0.005),
    ("pfet", 10.0, 0.15, 1.8, 0.02, 0.0, 0.005),
])
def test_table_against_operating_point(small_lut, tmp_path, kind, width, length, vgs, vds, vsb, tolerance):
    print("comparing the tt table of {} {}/{} with an ngspice operating point".format(kind, width, length))
    sign = 1 if kind == "nfet" else -1
    name = "m.x1.m" + lut.DEVICES[kind]
    deck = deck_header("tt")
    deck += "vg g 0 {}\nvd d 0 {}\nvb b 0 {}\n".format(sign * vgs, sign * vds, -sign * vsb)
    deck += device_card("x1", "d", "g", "0", "b", kind, width, length)
    deck += ".control\nop\n"
    for quantity in ("id", "gm", "vth", "vdsat"):
        deck += "echo VALUE {q} $&@{n}[{q}]\n".format(q=quantity, n=name)
    deck += ".endc\n.end\n"
    direct = ngspice_values(deck, tmp_path)
    device = lut.load(str(small_lut), "tt").device(kind, width, length)
    current = device.current(vgs, vds, vsb)
    print("  I_D {:.4g} A from the table, {:.4g} A from ngspice".format(current, abs(direct["id"])))
    assert current == pytest.approx(abs(direct["id"]), rel=tolerance)
    assert device.lookup("gm_id", vgs, vds, vsb) == pytest.approx(abs(direct["gm"] / direct["id"]), rel=2 * tolerance)
    assert device.lookup("vth", vgs, vds, vsb) == pytest.approx(abs(direct["vth"]), abs=0.003)


# Operating point with the body effect

def test_headroom_case_at_slow_corner_with_body_effect(small_lut, tmp_path):
    """The tail headroom case at ss, 1.62 V, -40 C, solved by the sizer and by ngspice from the same circuit"""
    print("solving the pair and tail at ss, -40 C with inputs at VDD - 250 mV")
    corner = lut.load(str(small_lut), "ss")
    geometry = size.Geometry(pair_width=7.0, pair_length=0.7, source_width=2.0, switch_width=1.0,
                             load_switch_width=7.0, segment_length=19.345, reference_segments=5)
    vbn = 0.79
    point = size.operating_point(corner, geometry, None, "fast", size.TAIL_CHECK_INPUT_DROP, {"vbn": vbn, "iref": None})

    # Build the same circuit with the loads as plain resistors of the sizer's value
    deck = deck_header("ss")
    deck += "vdd vdd 0 1.62\nvin in 0 {}\nvbn vbn 0 {}\n".format(1.62 - size.TAIL_CHECK_INPUT_DROP, vbn)
    deck += "rp vdd outp {0:.3f}\nrn vdd outn {0:.3f}\n".format(point["load"])
    deck += device_card("xinp", "outn", "in", "tail", "0", "nfet", 7.0, 0.7)
    deck += device_card("xinn", "outp", "in", "tail", "0", "nfet", 7.0, 0.7)
    for leg in range(4):
        deck += device_card("xw{}".format(leg), "tail", "vdd", "leg{}".format(leg), "0", "nfet", 1.0, 0.15)
        deck += device_card("xt{}".format(leg), "leg{}".format(leg), "vbn", "0", "0", "nfet", 2.0, 1.0)
    deck += ".control\nop\necho VALUE tail $&v(tail)\necho VALUE leg $&v(leg0)\n"
    deck += "echo VALUE vth $&@m.xinp.m{}[vth]\n.endc\n.end\n".format(lut.DEVICES["nfet"])
    direct = ngspice_values(deck, tmp_path)
    print("  pair source {:.4f} V from the sizer, {:.4f} V from ngspice".format(point["tail"], direct["tail"]))
    assert point["tail"] == pytest.approx(direct["tail"], abs=0.005)
    assert point["leg_vds"] == pytest.approx(direct["leg"], abs=0.005)
    assert point["pair_vth"] == pytest.approx(direct["vth"], abs=0.005)

    # Check that the pair's threshold counts its V_SB, as the headroom check needs
    pair = corner.device("nfet", 7.0, 0.7)
    shift = point["pair_vth"] - pair.lookup("vth", point["pair_vgs"], point["pair_vds"], 0.0)
    print("  body effect at V_SB {:.3f} V raises V_TH by {:.0f} mV".format(point["tail"], shift * 1e3))
    assert point["tail"] == pytest.approx(0.53, abs=0.05)
    assert 0.07 < shift < 0.25


# Sizer runs

def test_sizer_writes_the_interface(small_lut):
    print("sizing the preamp on the reduced tables")
    corners = {name: lut.load(str(small_lut), name) for name in size.CORNER_ORDER}
    neighbours = size.Neighbours()
    geometry = size.size_geometry(corners, neighbours, size.GAIN_TARGET, size.REFERENCE_SEGMENTS, print)
    results = size.evaluate(corners, geometry, neighbours)
    assert size.check(results) == []
    text = size.netlist(geometry, results)
    lines = text.splitlines()
    assert "generated by python3 -m sizer.size --mode fast" in lines[0]
    assert lines[1] == ".subckt preamp INP INN OUTP OUTN VBN TAIL_ON FAST FAST_N VDD VSS"

    # Check four equal legs, their switches and their gates
    legs = [line.split() for line in lines if re.match(r"XT\d ", line)]
    switches = [line.split() for line in lines if re.match(r"XW\d ", line)]
    assert len(legs) == 4 and len(switches) == 4
    assert [fields[2] for fields in switches] == ["TAIL_ON", "FAST", "FAST", "FAST"]
    assert len({" ".join(fields[6:12]) for fields in legs}) == 1
    assert len({" ".join(fields[6:12]) for fields in switches}) == 1

    # Check four equal segments a side and the PMOS across the three nearest VDD
    segments = [line.split() for line in lines if re.match(r"XR(OUTP|OUTN)\d ", line)]
    assert len(segments) == 8 and len({fields[5] for fields in segments}) == 1
    assert all(fields[4] == "sky130_fd_pr__res_high_po_0p35" for fields in segments)
    assert "XSOUTP OUTP_3 FAST_N VDD VDD sky130_fd_pr__pfet_01v8" in text
    assert "XROUTP0 VDD OUTP_1 " in text and "XROUTP3 OUTP_3 OUTP " in text

    # Check junction areas and the 5 nm grid on every device
    for line in lines:
        if line.startswith("X") and "_fet_" in line:
            assert all(" {}=".format(key) in line for key in ("ad", "as", "pd", "ps"))
            width = float(re.search(r" w=([0-9.]+)", line).group(1))
            assert abs(width / size.GRID - round(width / size.GRID)) < 1e-6
    assert size.netlist(geometry, results) == text


def resized_latch(folder, names, width, length):
    """Copy the latch netlist with some devices at another size"""
    lines = []
    for line in (ROOT / "ip" / "latch.spice").read_text().splitlines():
        if line.split() and line.split()[0] in names:
            line = re.sub(r" w=\S+ l=\S+", " w={} l={}".format(width, length), line)
        lines.append(line)
    path = Path(folder, "latch_{}.spice".format(names[0]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_latch_term_counts_every_pair(small_lut, tmp_path):
    print("checking that every pair of the latch moves the sizer's latch term")
    corner = lut.load(str(small_lut), "tt")
    neighbours = size.Neighbours()
    base = size.latch_sigma_mv(corner, neighbours)
    input_only = mismatch.pair_sigma_mv(neighbours.latch_width, neighbours.latch_length)
    print("  latch term {:.2f} mV, input pair alone {:.2f} mV".format(base, input_only))
    assert base > 1.05 * input_only
    for pair in (("XCROSSNP", "XCROSSNN"), ("XCROSSPP", "XCROSSPN")):
        larger = size.Neighbours(latch_path=str(resized_latch(tmp_path, pair, 4.0, 0.6)))
        term = size.latch_sigma_mv(corner, larger)
        print("  {} at 4.0/0.6 um: {:.2f} mV".format(" and ".join(pair), term))
        assert term < base - 0.1


def test_latch_with_unequal_pair_fails(tmp_path):
    print("reading a latch whose cross-coupled PMOS differ")
    path = resized_latch(tmp_path, ("XCROSSPP",), 2.0, 0.3)
    with pytest.raises(size.SizingError):
        size.Neighbours(latch_path=str(path))


def test_absurd_reference_ratio_is_rejected(small_lut, tmp_path):
    print("sizing with three reference segments, which leaves the pair no headroom at ff")
    out = tmp_path / "preamp.spice"
    result = run_sizer("--mode", "fast", "--lut", str(small_lut), "--out", str(out), "--reference-segments", "3")
    last = result.stderr.strip().splitlines()[-1]
    print("  " + last)
    assert result.returncode != 0
    assert last.startswith("error: design rejected, headroom at ff")
    assert not out.exists()


def test_absurd_gain_is_rejected(small_lut, tmp_path):
    print("sizing for a gain of 30")
    result = run_sizer("--mode", "fast", "--lut", str(small_lut), "--out", str(tmp_path / "preamp.spice"), "--gain", "30")
    last = result.stderr.strip().splitlines()[-1]
    print("  " + last)
    assert result.returncode != 0
    assert "cannot reach gm/ID" in last


# Broken tables

def linked_copy(source, target, leave_out):
    target.mkdir()
    for path in sorted(Path(source).iterdir()):
        if path.name != leave_out:
            (target / path.name).symlink_to(path)


def test_missing_table_fails(small_lut, tmp_path):
    print("sizing with the ss pfet table missing")
    folder = tmp_path / "lut"
    linked_copy(small_lut, folder, "ss_pfet.npz")
    result = run_sizer("--mode", "fast", "--lut", str(folder), "--out", str(tmp_path / "preamp.spice"))
    assert result.returncode != 0
    assert "ss_pfet.npz is missing" in result.stderr


def test_garbled_table_fails(small_lut, tmp_path):
    print("sizing with the tt nfet table overwritten by junk")
    folder = tmp_path / "lut"
    linked_copy(small_lut, folder, "tt_nfet.npz")
    (folder / "tt_nfet.npz").write_bytes(b"PK\x03\x04 this is no table" * 100)
    result = run_sizer("--mode", "fast", "--lut", str(folder), "--out", str(tmp_path / "preamp.spice"))
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_misshapen_table_fails(small_lut, tmp_path):
    print("reading a table whose I_D/W has lost a row")
    folder = tmp_path / "lut"
    linked_copy(small_lut, folder, "tt_nfet.npz")
    with np.load(small_lut / "tt_nfet.npz") as archive:
        content = {key: archive[key] for key in archive.files}
    content["id_w"] = content["id_w"][1:]
    np.savez(folder / "tt_nfet.npz", **content)
    with pytest.raises(lut.LutError, match="garbled"):
        lut.load(str(folder), "tt").device("nfet", 2.0, 1.0).current(0.7, 0.5)
