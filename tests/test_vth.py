import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import characterise as ch  # noqa: E402
from oscvsl import measure  # noqa: E402
from oscvsl import vth  # noqa: E402

pytestmark = pytest.mark.benches

PLAN_PROBE_V = 0.458        # the plan's probe figure, 0.5/0.13 um at tt and 27 C
PROBE_TOLERANCE_V = 0.005
# At 100 nA W/L the constant-current threshold sits about 0.1 V below the one extrapolated from the
# largest gm on these devices; half of VDS or a factor of two in the current moves the gap out of this band.
METHODS_APART_V = (0.06, 0.14)
FIGURE = re.compile(r"(vth_[a-z0-9_]+) = (-?\d+\.\d{3})")
SWEEP = np.round(np.arange(0, 1201) * 0.001, 6)
GM_FLOOR = 1e-7


def square_law(vgs, vt, vds=vth.VDS_V, beta=2e-4, theta=0.3):
    """Drain current of the square law at a fixed VDS, saturated below VT + VDS, with mobility degradation."""
    x = np.maximum(np.asarray(vgs) - vt, 0.0)
    current = np.where(x < vds, beta / 2 * x ** 2, beta * vds * (x - vds / 2))
    return current / (1 + theta * x)


def two_bumps(vgs, first, second):
    """A rising current whose gm has two peaks, at 0.4 V of height first and at 0.8 V of height second."""
    gm = first * np.exp(-((vgs - 0.4) / 0.05) ** 2) + second * np.exp(-((vgs - 0.8) / 0.05) ** 2) + GM_FLOOR
    return np.concatenate([[0.0], np.cumsum((gm[1:] + gm[:-1]) / 2 * np.diff(vgs))])


def write_raw(path, columns, points=None):
    """A binary rawfile of one DC plot as ngspice writes it; columns maps raw names to arrays."""
    names = ["v(v-sweep)"] + list(columns)
    arrays = [np.asarray(columns["v(g)"]) - np.asarray(columns["v(s)"])]
    arrays += [np.asarray(columns[name], dtype=float) for name in columns]
    count = len(arrays[0]) if points is None else points
    header = ["Title: * written by test_vth", "Date: Mon Jan  1 00:00:00  2024",
              "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'current' if name.endswith('#branch') else 'voltage'}"
               for k, name in enumerate(names)]
    body = np.column_stack(arrays).astype("<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def sweep_columns(source=0.3, vdd=1.2, vds=vth.VDS_V):
    vgs = np.round(np.arange(0, round(vdd / vth.STEP_V) + 1) * vth.STEP_V, 6)
    current = square_law(vgs, 0.45)
    return {"v(g)": vgs + source, "v(s)": np.full_like(vgs, source), "v(d)": np.full_like(vgs, source + vds),
            "vds#branch": -current}


# CONDITIONS
def test_source_voltages_start_at_zero_and_ascend():
    assert vth.source_voltages((0.9, 0.3, 0.6)) == [0.0, 0.3, 0.6, 0.9]
    assert vth.source_voltages((0.0, 0.6)) == [0.0, 0.6]
    assert [vth.source_tag(v) for v in (0.0, 0.6)] == ["vs0p00", "vs0p60"]


def test_source_voltages_below_vss_or_sharing_a_tag_fail():
    with pytest.raises(vth.VthError, match="below VSS"):
        vth.source_voltages((-0.1, 0.3))
    with pytest.raises(vth.VthError, match="share a tag"):
        vth.source_voltages((0.6, 0.601))


def test_figure_names_of_every_corner_and_the_probe(tmp_path):
    runs = vth.conditions(["series", "probe"], tmp_path)
    names = [name for entry in runs for pair in entry[0].values() for name in pair]
    assert "vth_cc_series_tt_vs0p60" in names and "vth_gm_series_ss_vs0p90" in names
    assert names[-2:] == ["vth_probe_cc_tt27", "vth_probe_gm_tt27"]
    assert len(names) == len(set(names)) == 2 * 2 * 2 * 5 + 2


def test_unknown_or_unsized_device_fails(monkeypatch):
    with pytest.raises(vth.VthError, match="no device"):
        vth.device_size("bleed")
    monkeypatch.setitem(vth.DEVICES, "series", (0.0, 0.13))
    with pytest.raises(vth.VthError, match="has W"):
        vth.critical_current("series")


def test_deck_sweeps_each_source_with_bulk_at_vss():
    lines = vth.deck("series", {"name": "ss", "process": "ss", "vdd": 1.08, "temp": 125.0}, [0.0, 0.6])
    assert lines[0].startswith("* vth of sg13_lv_nmos series 0.5/0.13 um at ss")
    assert "XN d g s 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1" in lines
    assert "VDS d s 0.05" in lines and ".temp 125" in lines
    assert [line for line in lines if line.startswith(("alter", "dc ", "write"))] == [
        "alter VS dc=0", "dc VGS 0 1.08 0.001", "write vs0p00.raw v(g) v(s) v(d) i(VDS)",
        "alter VS dc=0.6", "dc VGS 0 1.08 0.001", "write vs0p60.raw v(g) v(s) v(d) i(VDS)"]


# CONSTANT CURRENT
def test_constant_current_interpolates_between_points():
    current = 1e-6 * SWEEP
    assert vth.constant_current(SWEEP, current, 0.5004e-6) == pytest.approx(0.5004, abs=1e-9)


def test_constant_current_reached_at_the_last_point_passes():
    current = 1e-6 * SWEEP
    assert vth.constant_current(SWEEP, current, current[-1]) == pytest.approx(SWEEP[-1], abs=1e-12)


def test_constant_current_just_past_the_last_point_fails():
    current = 1e-6 * SWEEP
    with pytest.raises(vth.VthError, match="never reaches"):
        vth.constant_current(SWEEP, current, current[-1] * (1 + 1e-9))


def test_constant_current_above_at_the_first_point_fails():
    current = 1e-6 * (SWEEP + 0.1)
    with pytest.raises(vth.VthError, match="first point"):
        vth.constant_current(SWEEP, current, 0.05e-6)


def test_constant_current_of_a_reversed_sweep_is_the_same():
    current = square_law(SWEEP, 0.45)
    critical = 1e-6
    assert vth.constant_current(SWEEP[::-1], current[::-1], critical) == \
        vth.constant_current(SWEEP, current, critical)


def test_constant_current_of_a_negative_current_fails():
    with pytest.raises(vth.VthError, match="never reaches"):
        vth.constant_current(SWEEP, -square_law(SWEEP, 0.45), 1e-6)


# MAXIMUM GM
def test_maximum_gm_finds_the_square_law_threshold():
    vt = 0.4137
    assert vth.maximum_gm(SWEEP, square_law(SWEEP, vt)) == pytest.approx(vt, abs=0.002)


@pytest.mark.parametrize("first, second, expected", [(2e-5, 1e-5, 0.4), (1e-5, 2e-5, 0.8)])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_gm_is_picked_in_both_orders(first, second, expected, reverse):
    current = two_bumps(SWEEP, first, second)
    vgs = SWEEP[::-1] if reverse else SWEEP
    current = current[::-1] if reverse else current
    at, _, gm = vth.largest_gm(vgs, current)
    assert at == pytest.approx(expected, abs=0.001)
    assert gm == pytest.approx(max(first, second) + GM_FLOOR, rel=1e-3)


def test_gm_maximum_at_the_end_of_the_sweep_fails():
    rising = 1e-4 * np.maximum(SWEEP - 0.4, 0) ** 2
    with pytest.raises(vth.VthError, match="end of the sweep"):
        vth.maximum_gm(SWEEP, rising)
    falling = 1e-5 * (1 - np.exp(-SWEEP / 0.2))
    with pytest.raises(vth.VthError, match="end of the sweep"):
        vth.maximum_gm(SWEEP, falling)


def test_sweep_with_a_repeated_point_or_unequal_lengths_fails():
    current = square_law(SWEEP, 0.45)
    repeated = SWEEP.copy()
    repeated[10] = repeated[9]
    with pytest.raises(vth.VthError, match="repeats"):
        vth.maximum_gm(repeated, current)
    with pytest.raises(vth.VthError, match="shape"):
        vth.constant_current(SWEEP, current[:-1], 1e-6)
    with pytest.raises(vth.VthError, match="NaN"):
        vth.maximum_gm(SWEEP, np.where(SWEEP > 0.7, np.nan, current))


# RAW FILES
def test_raw_file_gives_vgs_and_drain_current(tmp_path):
    columns = sweep_columns(source=0.3)
    vgs, current = vth.read_sweep(write_raw(tmp_path / "vs0p30.raw", columns), 0.3, 1.2)
    assert vgs == pytest.approx(SWEEP, abs=1e-12)
    assert current == pytest.approx(-columns["vds#branch"])
    assert current.max() > 0


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        vth.read_sweep(tmp_path / "vs0p30.raw", 0.3, 1.2)


def test_empty_raw_file_fails(tmp_path):
    (tmp_path / "vs0p30.raw").write_bytes(b"")
    with pytest.raises(measure.MeasureError, match="no Binary"):
        vth.read_sweep(tmp_path / "vs0p30.raw", 0.3, 1.2)


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "vs0p30.raw", sweep_columns())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match="truncated"):
        vth.read_sweep(path, 0.3, 1.2)


def test_raw_file_without_the_drain_current_fails(tmp_path):
    columns = sweep_columns()
    del columns["vds#branch"]
    with pytest.raises(vth.VthError, match=r"no vector i\(vds\)"):
        vth.read_sweep(write_raw(tmp_path / "vs0p30.raw", columns), 0.3, 1.2)


def test_raw_file_at_another_source_or_vds_fails(tmp_path):
    path = write_raw(tmp_path / "vs0p30.raw", sweep_columns(source=0.3))
    with pytest.raises(vth.VthError, match="source at"):
        vth.read_sweep(path, 0.6, 1.2)
    path = write_raw(tmp_path / "vds.raw", sweep_columns(source=0.3, vds=0.1))
    with pytest.raises(vth.VthError, match="VDS"):
        vth.read_sweep(path, 0.3, 1.2)


def test_raw_file_of_a_shorter_sweep_fails(tmp_path):
    path = write_raw(tmp_path / "vs0p30.raw", sweep_columns(vdd=1.08))
    with pytest.raises(vth.VthError, match="points"):
        vth.read_sweep(path, 0.3, 1.2)


# RUNS
def test_failed_condition_gives_exit_1_and_no_figures(monkeypatch, capsys, tmp_path):
    def only_tt(folder, device, corner_, sources):
        if corner_["name"] == "ss":
            raise vth.VthError(f"{folder}: ss refused by the test")
        return {v: {"cc": 0.45, "gm": 0.55} for v in sources}

    monkeypatch.setattr(vth, "run_condition", only_tt)
    with pytest.raises(SystemExit) as stop:
        vth.main(["--devices", "probe", "--out", str(tmp_path)])
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert out == "" and "ss refused by the test" in err


def test_deck_that_fails_raises(tmp_path):
    broken = {"name": "tt", "process": "none", "vdd": 1.2, "temp": 25.0}
    with pytest.raises(ch.CharacteriseError, match="ngspice failed"):
        vth.run_condition(tmp_path / "broken", "probe", broken, [0.0])


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """Figures of the probe device at both corners and at the plan's probe condition."""
    out = tmp_path_factory.mktemp("vth")
    result = subprocess.run([sys.executable, "-m", "oscvsl.vth", "--devices", "probe", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"garbled line {line!r}"
        assert match.group(1) not in figures, f"{match.group(1)} printed twice"
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_every_figure_is_printed(printed):
    expected = {f"vth_{method}_probe_{corner}_{vth.source_tag(v)}" for method in ("cc", "gm")
                for corner in vth.CORNERS for v in vth.source_voltages()}
    assert set(printed) == expected | {"vth_probe_cc_tt27", "vth_probe_gm_tt27"}


def test_probe_matches_the_plan_and_the_methods_agree(printed):
    cc, gm = printed["vth_probe_cc_tt27"], printed["vth_probe_gm_tt27"]
    assert cc == pytest.approx(PLAN_PROBE_V, abs=PROBE_TOLERANCE_V)
    assert METHODS_APART_V[0] < gm - cc < METHODS_APART_V[1]


def test_threshold_rises_with_the_source_voltage(printed):
    for method in ("cc", "gm"):
        for corner in vth.CORNERS:
            values = [printed[f"vth_{method}_probe_{corner}_{vth.source_tag(v)}"] for v in vth.source_voltages()]
            assert values == sorted(values) and values[-1] > values[0] + 0.05


# MAXIMUM HIGH LEVEL OF THE SPECIFICATION
def swing_maxima(config):
    with open(config, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["corners"][0]: row["max"] for row in rows if row["name"].startswith("fa_lscvsl_1_high_")}


def test_maxima_are_vdd_minus_vthn_of_the_bench_within_10_mv():
    figures = dict(line.split(" = ") for line in (ROOT / "build" / "vth" / "vth.txt").read_text().splitlines())
    maxima = swing_maxima(ROOT / "signoff" / "oscvsl.toml")
    assert sorted(maxima) == ["ss", "tt"]
    for name, maximum in maxima.items():
        vthn = float(figures[f"vth_cc_series_{name}_vs0p75"])
        assert maximum == pytest.approx(vth.corner(name)["vdd"] - vthn, abs=0.010)
