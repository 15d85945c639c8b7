"""Tests of the macro pattern and its read-back check."""

import io
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402

VDD = 1.8


def synthetic_record(path, fast, flip=None, ready_late=False):
    """Write a record in which DOUT holds each read's expected word from its SAE on."""
    schedule = make_decks.Schedule(fast, make_decks.macro_pattern(fast))
    first = next(k for k, a in enumerate(schedule.accesses) if a.kind in ("write", "read"))
    events = []
    for k, address, word in schedule.reads():
        if flip is not None and k == flip[0]:
            word ^= 1 << flip[1]
        events.append((schedule.boundaries[k] + 2.5 * schedule.access_period(k), word))
    ready_rise = schedule.boundaries[first - 1] + (4 * schedule.access_period(first) if ready_late else 0.0)
    ready_fall = schedule.boundaries[schedule.change]
    ready_back = schedule.boundaries[schedule.change + 1]
    times = sorted({0.0, schedule.stop_time()} | {t for t, _ in events} | {ready_rise, ready_fall, ready_back}
                   | {schedule.present_time(k) for k in range(1, len(schedule.accesses))}
                   | {schedule.sample_time(k) for k, _, _ in schedule.reads()})
    lines = [" time v(ready) " + " ".join(f"v(dout{b})" for b in range(8))]
    for time in times:
        word = 0
        for start, value in events:
            if time >= start:
                word = value
        ready = VDD if (ready_rise <= time < ready_fall or time >= ready_back) else 0.0
        bits = " ".join(f"{VDD if word >> b & 1 else 0.0:.6e}" for b in range(8))
        lines.append(f" {time:.10e} {ready:.6e} {bits}")
    path.write_text("\n".join(lines) + "\n")
    return schedule


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    assert match, f"{name} not printed"
    return float(match.group(1))


@pytest.mark.parametrize("fast", [True, False])
def test_correct_record_gives_64(tmp_path, fast):
    print(f"checking a correct record, fast={fast}")
    synthetic_record(tmp_path / "macro.txt", fast)
    out = io.StringIO()
    assert make_decks.check_macro(tmp_path / "macro.txt", fast, VDD, out) == 64
    assert figure(out.getvalue(), "bits_ok") == 64


def test_one_wrong_bit_gives_63(tmp_path):
    schedule = make_decks.Schedule(True, make_decks.macro_pattern(True))
    k = schedule.reads()[2][0]
    print(f"flipping bit 5 of read {k}")
    synthetic_record(tmp_path / "macro.txt", True, flip=(k, 5))
    assert make_decks.check_macro(tmp_path / "macro.txt", True, VDD, io.StringIO()) == 63


def test_wrong_word_after_mode_change_fails(tmp_path):
    schedule = make_decks.Schedule(False, make_decks.macro_pattern(False))
    k = schedule.reads()[-1][0]
    print(f"flipping bit 0 of the read after the mode change, access {k}")
    synthetic_record(tmp_path / "macro.txt", False, flip=(k, 0))
    out = io.StringIO()
    assert make_decks.check_macro(tmp_path / "macro.txt", False, VDD, out) == 0
    assert figure(out.getvalue(), "mode_change_errors") == 1


def test_late_ready_fails(tmp_path):
    print("raising READY one access late")
    synthetic_record(tmp_path / "macro.txt", True, ready_late=True)
    out = io.StringIO()
    assert make_decks.check_macro(tmp_path / "macro.txt", True, VDD, out) == 0
    assert figure(out.getvalue(), "ready_errors") >= 1


def test_missing_record_fails(tmp_path):
    print("checking a missing record")
    with pytest.raises(OSError):
        make_decks.check_macro(tmp_path / "absent.txt", True, VDD, io.StringIO())


def test_garbled_record_fails(tmp_path):
    print("checking a garbled record")
    path = tmp_path / "macro.txt"
    synthetic_record(path, True)
    lines = path.read_text().split("\n")
    lines[5] = lines[5][: len(lines[5]) // 2]
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        make_decks.check_macro(path, True, VDD, io.StringIO())


def test_short_record_fails(tmp_path):
    print("checking a record that ends before the last read")
    path = tmp_path / "macro.txt"
    synthetic_record(path, True)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(ValueError):
        make_decks.check_macro(path, True, VDD, io.StringIO())


def test_checkerboard_alternates():
    print("checking the checkerboard words")
    assert [make_decks.checkerboard(a) for a in (0, 1, 30, 31)] == [0x55, 0xAA, 0xAA, 0x55]


def test_wake_counts_match_the_sequencer():
    print("comparing the wake-up counts with rtl/sequencer.sv")
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    fast = int(re.search(r"WAKE_FAST\s*=\s*(\d+)", text).group(1))
    low = int(re.search(r"WAKE_LOW\s*=\s*(\d+)", text).group(1))
    assert (fast, low) == (make_decks.WAKE_FAST, make_decks.WAKE_LOW)


def test_committed_decks_are_current(tmp_path):
    print("regenerating the decks")
    make_decks.write_decks(tmp_path)
    for name in ("macro.sp", "power.sp", "standby.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name
