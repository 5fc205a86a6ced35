import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from oscvsl import steptime  # noqa: E402


def test_steps_add_up_and_halve(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text("gds\t40.0\t41.0\t0\ngds\t2.0\t1.0\t0\nsignoff\t30.0\t10.0\t0\n")
    steps = steptime.read(str(log))
    assert steps["gds"][:2] == [42.0, 42.0]
    text = steptime.report(str(log))
    assert "| gds | 42 | 42 | 21 |" in text
    assert "| total | 72 | 52 | 36 |" in text


def test_a_failed_run_is_marked(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text("unit\t1.0\t1.0\t0\nunit\t1.0\t1.0\t2\n")
    assert "unit (failed)" in steptime.report(str(log))


@pytest.mark.parametrize("text", ["", "gds\t40.0\t41.0\n", "gds\tmany\t41.0\t0\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "steps.tsv"
    log.write_text(text)
    with pytest.raises(ValueError):
        steptime.read(str(log))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        steptime.read(str(tmp_path / "none.tsv"))


def test_core_seconds_are_booked(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    # the child spins for 0.5 s of its own CPU time, which the booking must show
    spin = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.5: pass"
    code = steptime.main(["spin", "--", sys.executable, "-c", spin])
    assert code == 0
    step, core, wall, status = (tmp_path / "build" / "steps.tsv").read_text().split()
    assert step == "spin" and status == "0"
    assert 0.45 <= float(core) < 1.5
