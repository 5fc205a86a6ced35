import datetime
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import steptime  # noqa: E402

EARLY = "20261220T201500Z-1234"
LATE = "20261220T201500Z-1240"


def test_steps_add_up_and_halve(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tgds\t40.0\t41.0\t0\n{EARLY}\tgds\t2.0\t1.0\t0\n{EARLY}\tsignoff\t30.0\t10.0\t0\n")
    steps = steptime.read(str(log), EARLY)
    assert steps["gds"][:2] == [42.0, 42.0]
    text = steptime.report(str(log), EARLY)
    assert text.splitlines()[0] == f"run {EARLY}"
    assert "| gds | 42 | 42 | 21 |" in text
    assert "| total | 72 | 52 | 36 |" in text


def test_wall_time_runs_from_the_start_in_the_run_name(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tgds\t40.0\t41.0\t0\n{EARLY}\tsignoff\t30.0\t10.0\t0\n")
    now = datetime.datetime(2026, 12, 20, 20, 16, 10, tzinfo=datetime.timezone.utc)
    text = steptime.report(str(log), EARLY, now=now)
    assert ("\nwall time from the start of the run to this report: 70 s, "
            "2.00 times the core-seconds over two cores\n") in text
    assert "\ncores this report may run on: " in text
    assert "wall time" not in steptime.report(str(log), EARLY)


def test_a_run_name_without_its_start_fails(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text("run-1234\tgds\t40.0\t41.0\t0\n")
    with pytest.raises(ValueError, match="start time"):
        steptime.report(str(log), "run-1234", now=datetime.datetime.now(datetime.timezone.utc))


@pytest.mark.parametrize("order", [(EARLY, LATE), (LATE, EARLY)])
def test_each_run_reports_only_its_own_steps(tmp_path, order):
    figures = {EARLY: ("40.0", "41.0"), LATE: ("6.0", "4.0")}
    log = tmp_path / "steps.tsv"
    log.write_text("".join(f"{name}\tgds\t{figures[name][0]}\t{figures[name][1]}\t0\n" for name in order))
    early = steptime.report(str(log), EARLY)
    late = steptime.report(str(log), LATE)
    assert early.splitlines()[0] == f"run {EARLY}" and "| total | 40 | 41 | 20 |" in early
    assert late.splitlines()[0] == f"run {LATE}" and "| total | 6 | 4 | 3 |" in late


def test_two_runs_book_into_one_log(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    for name, steps in ((EARLY, ["unit"]), (LATE, ["unit", "signoff"])):
        monkeypatch.setenv(steptime.RUN, name)
        for step in steps:
            assert steptime.main([step, "--", sys.executable, "-c", "pass"]) == 0
    assert steptime.main(["report"]) == 0
    late = capsys.readouterr().out
    assert steptime.main(["report", "--run", EARLY]) == 0
    early = capsys.readouterr().out
    assert late.startswith(f"run {LATE}\n") and "| signoff |" in late
    assert early.startswith(f"run {EARLY}\n") and "| signoff |" not in early


def test_a_failed_step_is_marked(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tunit\t1.0\t1.0\t0\n{EARLY}\tunit\t1.0\t1.0\t2\n{LATE}\tgds\t1.0\t1.0\t0\n")
    assert "unit (failed)" in steptime.report(str(log), EARLY)
    assert "(failed)" not in steptime.report(str(log), LATE)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "gds\t40.0\t41.0\t0\n",
        f"{EARLY}\tgds\t40.0\t41.0\n",
        f"{EARLY}\tgds\tmany\t41.0\t0\n",
        f"{EARLY}\t\t40.0\t41.0\t0\n",
        f"{EARLY}\tgds\t40.0\t41.0\t0\n{LATE}\tgds\t40.0\t41.0\n",
    ],
)
def test_garbled_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "steps.tsv"
    log.write_text(text)
    with pytest.raises(ValueError):
        steptime.read(str(log), EARLY)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        steptime.read(str(tmp_path / "none.tsv"), EARLY)


def test_unknown_run_fails(tmp_path, monkeypatch):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tgds\t40.0\t41.0\t0\n")
    with pytest.raises(ValueError, match=LATE):
        steptime.read(str(log), LATE)
    monkeypatch.setenv(steptime.RUN, LATE)
    with pytest.raises(SystemExit) as failure:
        steptime.main(["report", str(log)])
    assert failure.value.code == 1


def test_report_without_a_run_fails(tmp_path, monkeypatch):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tgds\t40.0\t41.0\t0\n")
    monkeypatch.delenv(steptime.RUN, raising=False)
    with pytest.raises(SystemExit) as failure:
        steptime.main(["report", str(log)])
    assert failure.value.code != 0


@pytest.mark.parametrize("name", [None, "", "two\twords"])
def test_booking_without_a_run_fails(tmp_path, monkeypatch, name):
    monkeypatch.chdir(tmp_path)
    if name is None:
        monkeypatch.delenv(steptime.RUN, raising=False)
    else:
        monkeypatch.setenv(steptime.RUN, name)
    with pytest.raises(SystemExit) as failure:
        steptime.main(["unit", "--", sys.executable, "-c", "pass"])
    assert failure.value.code != 0
    assert not (tmp_path / "build").exists()


def test_core_seconds_are_booked(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv(steptime.RUN, EARLY)
    # the child spins for 0.5 s of its own CPU time, which the booking must show
    spin = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5: pass"
    code = steptime.main(["spin", "--", sys.executable, "-c", spin])
    assert code == 0
    name, step, core, wall, status = (tmp_path / "build" / "steps.tsv").read_text().split()
    assert name == EARLY and step == "spin" and status == "0"
    assert 0.45 <= float(core) < 1.5


def booked(rows):
    return "".join(f"{EARLY}\t{step}\t{core}\t{core}\t0\n" for step, core in rows)


CHARACTERISED = [("characterisation:tt:inv_1", 1.0), ("characterisation:ss:inv_1", 1.0),
                 ("characterisation:tt:tap_1", 0.5), ("characterisation:ss:tap_1", 0.5),
                 ("characterisation:tt:fa_cvsl_1", 264.0), ("characterisation:ss:fa_cvsl_1", 264.0)]


def test_projection_fits_a_line_through_the_measured_cells(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text(booked(CHARACTERISED))
    rows = {cell: (value, source) for cell, value, source in steptime.projection(steptime.read(str(log), EARLY))}
    assert len(rows) == 12
    assert rows["fa_cvsl_1"] == (528.0, "measured")
    # inv_1 (weight 2, 1 core-s a corner) and fa_cvsl_1 (weight 264, 264): 1.0076 a weight, less 1.015
    slope = 263.0 / 262.0
    assert rows["fa_mirror_1"] == (pytest.approx(2 * (1 - 2 * slope + slope * 336)), "projected")
    assert rows["fa_lscvsl_1"][0] == pytest.approx(2 * (1 - 2 * slope + slope * 720))
    assert rows["tiehi_1"] == (pytest.approx(1.0), "as tap_1")
    assert "| total |" in steptime.report(str(log), EARLY).split("characterisation of")[1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cells_without_transients_take_the_dearest_in_either_order(tmp_path, order):
    fill = [("characterisation:tt:fill_1", 3.0), ("characterisation:ss:fill_1", 3.0)]
    rows = [CHARACTERISED, fill]
    log = tmp_path / "steps.tsv"
    log.write_text(booked(rows[order[0]] + rows[order[1]]))
    found = {cell: (value, source) for cell, value, source in steptime.projection(steptime.read(str(log), EARLY))}
    assert found["tiehi_1"] == (6.0, "as fill_1")


@pytest.mark.parametrize("rows", [CHARACTERISED[:-1], [("characterisation:ff:inv_1", 1.0)] + CHARACTERISED,
                                  [("characterisation:tt:nand9_1", 1.0)] + CHARACTERISED,
                                  [("characterisation:tt", 1.0)] + CHARACTERISED, CHARACTERISED[2:],
                                  CHARACTERISED[:4],
                                  [(step, 500.0 if "inv_1" in step else core) for step, core in CHARACTERISED]])
def test_projection_on_incomplete_unknown_or_shrinking_steps_fails(tmp_path, rows):
    log = tmp_path / "steps.tsv"
    log.write_text(booked(rows))
    with pytest.raises(ValueError):
        steptime.projection(steptime.read(str(log), EARLY))


# BUDGET
def test_steps_book_against_their_budget_rows(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tgds\t40.0\t41.0\t0\n{EARLY}\textract\t2.0\t1.0\t0\n{EARLY}\trouting\t100.0\t90.0\t0\n"
                   f"{EARLY}\trouting\t20.0\t10.0\t0\n{EARLY}\tsizing\t600.0\t600.0\t0\n")
    text = steptime.report(str(log), EARLY)
    assert "| netlists, GDS, LEF, extraction | 42 | 240 | 0.3 | 2 |" in text
    assert "| routed block | 120 | 1440 | 1.0 | 14 |" in text
    assert "| outside CI | 600 | - | 5.0 | - |" in text


@pytest.mark.parametrize("core, over", [(120.0, False), (120.1, True)])
def test_row_just_past_its_budget_is_marked(tmp_path, core, over):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tunit\t{core}\t{core}\t0\n")
    assert ("| set-up and unit tests (over) |" in steptime.report(str(log), EARLY)) == over


def test_step_of_no_budget_row_fails(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text(f"{EARLY}\tplotting\t1.0\t1.0\t0\n")
    with pytest.raises(ValueError, match="plotting: no row of the budget"):
        steptime.report(str(log), EARLY)
