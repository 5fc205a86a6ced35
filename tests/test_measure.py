import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import measure  # noqa: E402
from oscvsl.measure import MeasureError  # noqa: E402

VDD = 1.2
NS = 1e-9
TAU = 1e-9  # 1 kOhm into 1 pF

RC_DECK = """\
* written for the measure tests: a 1 kOhm and 1 pF step response, once alone and once beside an operating point
v1 a 0 pwl(0 0 1n 0 1.001n 1.2)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 5p 8n 0 5p
write out.raw v(a) v(b) i(v1)
write two.raw v(a)
set appendwrite
op
write two.raw v(a)
.endc
.end
"""


def ramp(t, begin, end, low, high):
    return np.interp(t, [begin, end], [low, high])


# RAWFILE FROM NGSPICE
@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "deck.sp").write_text(RC_DECK)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_ngspice_rc_step_matches_the_analytic_answer(rc):
    data = measure.read_raw(rc / "out.raw")
    assert sorted(data) == ["i(v1)", "time", "v(a)", "v(b)"]
    t, a, b = data["time"], data["v(a)"], data["v(b)"]
    assert len(t) == len(a) == len(b) == len(data["i(v1)"]) > 100
    assert t[0] == 0 and t[-1] == pytest.approx(8 * NS)

    step = measure.crossing(t, a, VDD / 2, True)
    assert step == pytest.approx(1.0005 * NS, rel=1e-3)
    after = t > step + 0.01 * NS
    expected = VDD * (1 - np.exp(-(t[after] - step) / TAU))
    assert np.abs(b[after] - expected).max() < 0.01
    assert np.abs(data["i(v1)"] + (a - b) / 1e3).max() < 1e-5    # current into the source's plus node

    assert measure.delay(t, a, b, VDD, True, True) == pytest.approx(TAU * math.log(2), rel=0.01)
    assert measure.slew(t, b, VDD, True) == pytest.approx(TAU * math.log(4), rel=0.01)
    assert measure.integral(t, -data["i(v1)"], 0, t[-1]) == pytest.approx(1e-12 * b[-1], rel=0.01)


def test_branch_names_and_upper_case(rc, tmp_path):
    text = (rc / "out.raw").read_bytes()
    header, body = text.split(b"Binary:\n", 1)
    edited = tmp_path / "branch.raw"
    edited.write_bytes(header.replace(b"\ti(v1)\t", b"\tV1#branch\t").replace(b"\tv(b)\t", b"\tV(B)\t")
                       + b"Binary:\n" + body)
    data = measure.read_raw(edited)
    original = measure.read_raw(rc / "out.raw")
    assert sorted(data) == ["i(v1)", "time", "v(a)", "v(b)", "v1#branch"]
    assert np.array_equal(data["i(v1)"], original["i(v1)"])
    assert np.array_equal(data["v1#branch"], original["i(v1)"])
    assert np.array_equal(data["v(b)"], original["v(b)"])


def test_two_plots_fail(rc):
    with pytest.raises(MeasureError, match="more than one plot"):
        measure.read_raw(rc / "two.raw")


def points(text, change):
    return re.sub(rb"No. Points: (\d+)", lambda m: b"No. Points: %d" % (int(m[1]) + change), text, count=1)


GARBLES = {
    "missing title": (lambda text: text.replace(b"Title: ", b"", 1), "no Title: line"),
    "missing date": (lambda text: re.sub(rb"Date: [^\n]*\n", b"", text, count=1), "no Date: line"),
    "missing plotname": (lambda text: text.replace(b"Plotname: Transient Analysis\n", b"", 1), "no Plotname: line"),
    "missing flags": (lambda text: text.replace(b"Flags: real\n", b"", 1), "no Flags: line"),
    "complex flags": (lambda text: text.replace(b"Flags: real", b"Flags: complex", 1), "flags 'complex'"),
    "missing variable count": (lambda text: text.replace(b"No. Variables: 4\n", b"", 1), "no No. Variables: line"),
    "missing point count": (lambda text: text.replace(b"No. Points: ", b"Points: ", 1), "no No. Points: line"),
    "point count not a number": (lambda text: text.replace(b"No. Points: ", b"No. Points: x", 1),
                                 "expected a positive integer"),
    "missing variables line": (lambda text: text.replace(b"Variables:\n\t0", b"\t0", 1),
                               "before the Variables: line"),
    "missing binary line": (lambda text: text.replace(b"Binary:\n", b"", 1), "no Binary: line"),
    "ascii data": (lambda text: text.replace(b"Binary:\n", b"Values:\n", 1), "ASCII"),
    "twice a header line": (lambda text: text.replace(b"Flags: real\n", b"Flags: real\nFlags: real\n", 1),
                            "two Flags: lines"),
    "one variable more": (lambda text: text.replace(b"No. Variables: 4", b"No. Variables: 5", 1),
                          "4 variables listed, No. Variables says 5"),
    "one variable less": (lambda text: text.replace(b"No. Variables: 4", b"No. Variables: 3", 1),
                          "4 variables listed, No. Variables says 3"),
    "wrong index": (lambda text: text.replace(b"\t2\tv(b)", b"\t1\tv(b)", 1), "with index 2"),
    "no type": (lambda text: text.replace(b"\tv(b)\tvoltage", b"\tv(b)", 1), "with index 2"),
    "twice the same vector": (lambda text: text.replace(b"\tv(b)\t", b"\tv(a)\t", 1), "v\\(a\\) is written twice"),
    "one point more": (lambda text: points(text, 1), "truncated"),
    "one point less": (lambda text: points(text, -1), "32 bytes after the data"),
    "last value cut": (lambda text: text[:-8], "truncated"),
    "last byte cut": (lambda text: text[:-1], "truncated"),
    "header only": (lambda text: text.split(b"Binary:\n")[0] + b"Binary:\n", "truncated, 0 bytes"),
    "one byte more": (lambda text: text + b"\0", "1 bytes after the data"),
    "empty": (lambda text: b"", "no Binary: line"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_rawfile_fails(rc, tmp_path, garble):
    edit, reason = GARBLES[garble]
    text = (rc / "out.raw").read_bytes()
    edited = edit(text)
    assert edited != text
    path = tmp_path / "garbled.raw"
    path.write_bytes(edited)
    with pytest.raises(MeasureError, match=f"garbled.raw: .*{reason}"):
        measure.read_raw(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(MeasureError, match="none.raw"):
        measure.read_raw(tmp_path / "none.raw")


# ANALYTIC WAVEFORMS
T = np.linspace(0, 3 * NS, 301)


@pytest.mark.parametrize("rising", [True, False])
def test_straight_ramp(rising):
    low, high = (0, VDD) if rising else (VDD, 0)
    v = ramp(T, 1 * NS, 2 * NS, low, high)
    assert measure.slew(T, v, VDD, rising) == pytest.approx(0.6 * NS, rel=1e-9)
    assert measure.crossing(T, v, VDD / 2, rising) == pytest.approx(1.5 * NS, rel=1e-9)
    assert measure.crossing(T, v, 0.3, rising) == pytest.approx((1.25 if rising else 1.75) * NS, rel=1e-9)
    with pytest.raises(MeasureError, match="no %s crossing of 0.6 V" % ("falling" if rising else "rising")):
        measure.crossing(T, v, VDD / 2, not rising)
    assert measure.ramp_time(measure.slew(T, v, VDD, rising)) == pytest.approx(1 * NS, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_rc_step(rising):
    t = np.linspace(0, 12 * TAU, 24001)
    moved = t - 1 * NS
    v_in = np.where(moved < 0, 0.0, VDD) if rising else np.where(moved < 0, VDD, 0.0)
    middle = measure.crossing(t, v_in, VDD / 2, rising)
    charge = VDD * (1 - np.exp(-np.clip(t - middle, 0, None) / TAU))
    v_out = VDD - charge if rising else charge    # an inverting stage
    assert measure.delay(t, v_in, v_out, VDD, rising, not rising) == pytest.approx(TAU * math.log(2), rel=0.01)
    assert measure.slew(t, v_out, VDD, not rising) == pytest.approx(TAU * math.log(4), rel=0.01)


def test_negative_delay_of_a_slow_ramp():
    v_in = ramp(T, 0.5 * NS, 2.5 * NS, 0, VDD)
    v_out = ramp(T, 1.0 * NS, 1.2 * NS, VDD, 0)
    assert measure.delay(T, v_in, v_out, VDD, True, False) == pytest.approx(-0.4 * NS, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("past, passes", [(-1e-3, False), (1e-3, True)])
def test_edge_that_stops_near_its_far_threshold(rising, past, passes):
    # the edge ends 1 mV short of or beyond 80 % when rising, 20 % when falling
    end = 0.8 * VDD + past if rising else 0.2 * VDD - past
    v = ramp(T, 1 * NS, 2 * NS, 0 if rising else VDD, end)
    if passes:
        assert measure.slew(T, v, VDD, rising) > 0
    else:
        with pytest.raises(MeasureError, match="%s crossing of %g V" % ("rising" if rising else "falling",
                                                                           (0.8 if rising else 0.2) * VDD)):
            measure.slew(T, v, VDD, rising)


def test_crossing_exactly_at_a_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    assert measure.crossing(t, np.array([0, 0.6, 1.2, 1.2, 1.2]), 0.6, True) == 1 * NS
    assert measure.crossing(t, np.array([0, 0.6, 0.6, 1.2, 1.2]), 0.6, True) == 1 * NS
    assert measure.crossing(t, np.array([1.2, 1.2, 0.6, 0.0, 0]), 0.6, False) == 2 * NS
    assert measure.crossing(t, np.array([0, 0.3, 0.6, 1.2, 0.6]), 0.6, False) == 4 * NS

    # a start on the level is not a crossing; the waveform has to come from the other side
    with pytest.raises(MeasureError):
        measure.crossing(t, np.array([0.6, 0.9, 1.2, 1.2, 1.2]), 0.6, True)
    with pytest.raises(MeasureError):
        measure.crossing(t, np.array([1.2, 0.6, 0.6, 0.9, 1.2]), 0.6, True)


@pytest.mark.parametrize("rising", [True, False])
def test_glitch_uses_the_last_crossing_of_the_near_threshold(rising):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    levels = np.array([0.0, 0.36, 0.12, 0.12, 1.2, 1.2])    # 30 %, back to 10 %, then up
    v = levels if rising else VDD - levels
    # 20 % is crossed at 0.667 ns and 3.111 ns, 80 % at 3.778 ns
    assert measure.slew(t, v, VDD, rising) == pytest.approx(2 / 3 * NS, rel=1e-9)
    assert measure.crossing(t, v, 0.2 * VDD if rising else 0.8 * VDD, rising) == pytest.approx(2 / 3 * NS, rel=1e-9)


def test_first_of_two_edges_is_taken_unless_the_window_excludes_it():
    v = ramp(T, 0.5 * NS, 1.0 * NS, 0, VDD) - ramp(T, 1.5 * NS, 1.6 * NS, 0, VDD) + ramp(T, 2.0 * NS, 2.2 * NS, 0, VDD)
    assert measure.crossing(T, v, VDD / 2, True) == pytest.approx(0.75 * NS, rel=1e-9)
    assert measure.crossing(T, v, VDD / 2, True, start=1.0 * NS) == pytest.approx(2.1 * NS, rel=1e-9)
    assert measure.slew(T, v, VDD, True) == pytest.approx(0.3 * NS, rel=1e-9)
    assert measure.slew(T, v, VDD, True, start=1.0 * NS) == pytest.approx(0.12 * NS, rel=1e-9)
    assert measure.slew(T, v, VDD, False) == pytest.approx(0.06 * NS, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_window_boundaries(rising):
    v = ramp(T, 1 * NS, 2 * NS, 0 if rising else VDD, VDD if rising else 0)
    at = 1.5 * NS
    just = 1e-3 * NS
    assert measure.crossing(T, v, VDD / 2, rising, start=at - just, stop=at + just) == pytest.approx(at, rel=1e-9)
    for start, stop in ((at + just, None), (None, at - just)):
        with pytest.raises(MeasureError, match="0.6 V in"):
            measure.crossing(T, v, VDD / 2, rising, start=start, stop=stop)

    # the slew needs both thresholds inside the window
    assert measure.slew(T, v, VDD, rising, start=1.2 * NS - just, stop=1.8 * NS + just) == pytest.approx(0.6 * NS)
    with pytest.raises(MeasureError):
        measure.slew(T, v, VDD, rising, start=1.2 * NS + just)
    with pytest.raises(MeasureError):
        measure.slew(T, v, VDD, rising, stop=1.8 * NS - just)

    # the output is searched in the window as well
    v_out = VDD - v
    assert measure.delay(T, v, v_out, VDD, rising, not rising, stop=at + just) == pytest.approx(0, abs=1e-21)
    with pytest.raises(MeasureError):
        measure.delay(T, v, v_out, VDD, rising, not rising, start=at + just)
    with pytest.raises(MeasureError):
        measure.crossing(T, v, VDD / 2, rising, start=2 * NS, stop=1 * NS)


# INTEGRAL
def test_integral_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    y = np.array([0.0, 1.0, 2.0, 4.0])
    assert measure.integral(t, y, 0.5, 3.0) == pytest.approx((9 - 0.25) / 2, rel=1e-12)
    assert measure.integral(t, y, 0.0, 4.0) == pytest.approx(8, rel=1e-12)
    assert measure.integral(t, np.full(4, 2.0), 0.25, 0.75) == pytest.approx(1, rel=1e-12)
    assert measure.integral(t, -y, 1.0, 2.0) == pytest.approx(-1.5, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1e-12, 4.0), (0.0, 4.0 + 1e-12), (2.0, 2.0), (3.0, 1.0), (5.0, 6.0)])
def test_integral_outside_the_samples_fails(start, stop):
    t = np.array([0.0, 1.0, 2.0, 4.0])
    with pytest.raises(MeasureError, match="not a window inside"):
        measure.integral(t, t, start, stop)


# SETTLED
@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("inward", [True, False])
@pytest.mark.parametrize("offset, expected", [(0.119, True), (0.121, False)])
def test_settled_at_its_tolerance(high, inward, offset, expected):
    rail = VDD if high else 0.0
    sign = (-1 if high else 1) * (1 if inward else -1)
    v = np.array([VDD - rail, rail + sign * offset])
    assert measure.settled(v, VDD, high) is expected
    assert measure.settled(v, VDD, not high) is False


@pytest.mark.parametrize("offset, expected", [(0.0239, True), (0.0241, False)])
def test_settled_takes_its_tolerance_as_a_share_of_vdd(offset, expected):
    assert measure.settled(np.array([0.0, VDD - offset]), VDD, True, 0.02) is expected


def test_settled_looks_at_the_last_sample_only():
    assert measure.settled(np.array([VDD, VDD, 0.5]), VDD, True) is False
    assert measure.settled(np.array([0.0, 0.5, VDD]), VDD, True) is True


# RAMP TIME
def test_ramp_time():
    assert measure.ramp_time(0.6 * NS) == pytest.approx(1 * NS, rel=1e-12)
    assert measure.ramp_time(0.8 * NS, 0.1, 0.9) == pytest.approx(1 * NS, rel=1e-12)
    for slew in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError):
            measure.ramp_time(slew)


# BAD INPUTS
CALLS = {
    "crossing": lambda t, v: measure.crossing(t, v, 0.6, True),
    "delay": lambda t, v: measure.delay(t, v, v, VDD, True, True),
    "slew": lambda t, v: measure.slew(t, v, VDD, True),
    "integral": lambda t, v: measure.integral(t, v, 0.1, 0.2),
}
GOOD_T = np.array([0.0, 0.1, 0.2, 0.3])
GOOD_V = np.array([0.0, 0.4, 0.8, 1.2])
BAD = {
    "unequal lengths": (GOOD_T, GOOD_V[:3]),
    "one sample": (GOOD_T[:1], GOOD_V[:1]),
    "no samples": (GOOD_T[:0], GOOD_V[:0]),
    "equal times": (np.array([0.0, 0.1, 0.1, 0.3]), GOOD_V),
    "falling times": (GOOD_T[::-1], GOOD_V),
    "nan in t": (np.array([0.0, 0.1, np.nan, 0.3]), GOOD_V),
    "nan in v": (GOOD_T, np.array([0.0, np.nan, 0.8, 1.2])),
    "two dimensions": (GOOD_T, np.vstack([GOOD_V, GOOD_V])),
}


def test_good_inputs_pass():
    for call in CALLS.values():
        call(GOOD_T, GOOD_V)


@pytest.mark.parametrize("call", sorted(CALLS))
@pytest.mark.parametrize("bad", sorted(BAD))
def test_bad_inputs_fail(call, bad):
    with pytest.raises(MeasureError):
        CALLS[call](*BAD[bad])


@pytest.mark.parametrize("v, vdd, tolerance", [(GOOD_V[:1], VDD, 0.1), (np.array([0.0, np.nan]), VDD, 0.1),
                                               (np.vstack([GOOD_V, GOOD_V]), VDD, 0.1), (GOOD_V, 0.0, 0.1),
                                               (GOOD_V, VDD, -0.01)])
def test_bad_settled_input_fails(v, vdd, tolerance):
    with pytest.raises(MeasureError):
        measure.settled(v, vdd, True, tolerance)


@pytest.mark.parametrize("vdd, low, high", [(0.0, 0.2, 0.8), (-1.2, 0.2, 0.8), (VDD, 0.8, 0.2), (VDD, 0.0, 0.8),
                                            (VDD, 0.2, 1.0)])
def test_bad_supply_or_thresholds_fail(vdd, low, high):
    v = ramp(T, 1 * NS, 2 * NS, 0, VDD)
    with pytest.raises(MeasureError):
        measure.slew(T, v, vdd, True, low=low, high=high)
