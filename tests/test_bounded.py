import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "bounded.sh"


def bounded(*arguments, timeout=60):
    return subprocess.run(["/bin/sh", str(SCRIPT), *arguments], capture_output=True, text=True, timeout=timeout)


def test_passes_status_through():
    assert bounded("ok", "5", "--", "true").returncode == 0
    result = bounded("three", "5", "--", "sh", "-c", "exit 3")
    assert result.returncode == 3
    assert "rerunning" not in result.stderr


def test_hang_once_is_rerun_and_said(tmp_path):
    mark = tmp_path / "mark"
    script = f"[ -f {mark} ] && exit 0; touch {mark}; sleep 30"
    result = bounded("step", "1", "--", "sh", "-c", script)
    assert result.returncode == 0
    assert "step hung for 1 s and was stopped, rerunning it once" in result.stderr


def test_second_hang_fails():
    started = time.monotonic()
    result = bounded("step", "1", "--", "sh", "-c", "sleep 30")
    assert result.returncode == 1
    assert "step hung again after 1 s, giving up" in result.stderr
    assert time.monotonic() - started < 20


def test_before_runs_ahead_of_the_rerun(tmp_path):
    mark = tmp_path / "mark"
    cleared = tmp_path / "cleared"
    script = f"[ -f {mark} ] && exit 0; touch {mark}; sleep 30"
    result = bounded("step", "1", "--before", f"touch {cleared}", "--", "sh", "-c", script)
    assert result.returncode == 0
    assert cleared.exists()


def test_failing_before_fails(tmp_path):
    result = bounded("step", "1", "--before", "false", "--", "sh", "-c", "sleep 30")
    assert result.returncode == 1
    assert "failed before the rerun" in result.stderr


def test_children_of_a_hung_step_are_ended(tmp_path):
    child = tmp_path / "child_alive"
    script = f"(sleep 3; touch {child}) & sleep 30"
    result = bounded("step", "1", "--", "sh", "-c", script)
    assert result.returncode == 1
    time.sleep(4)
    assert not child.exists()


def test_bad_bound_and_missing_command_fail():
    assert bounded("step", "1.5", "--", "true").returncode == 2
    assert bounded("step", "abc", "--", "true").returncode == 2
    assert bounded("step", "5", "--").returncode == 2
