"""tb/icarus.sh wctl: the weight controller bench passes the RTL, fails a planted fault, and a bench
that can't run fails the runner. Each case works in a copy of the few files it needs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ["rtl/wctl.sv", "tb/wctl_tb.sv", "tb/icarus.sh"]


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    for name in FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    return root


def run(root, **env):
    return subprocess.run(
        ["sh", "tb/icarus.sh", "wctl"], cwd=root, capture_output=True, text=True, timeout=120,
        env={**os.environ, "SIGNOFF_DIR": str(root / "out"), **env},
    )


def figures(stdout):
    return {m[1]: int(m[2]) for m in re.finditer(r"^(\w+) = (\d+)$", stdout, re.M)}


def test_clean_rtl_passes(tree):
    result = run(tree)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["failures"] == 0
    assert got["reset_unknowns"] == 0
    assert got["passes"] >= 50 and got["expiries"] >= 10
    assert all(re.fullmatch(r"\w+ = \d+", line) for line in result.stdout.splitlines())


def test_valid_one_strobe_early_fails(tree):
    # deliberate test bug: valid rises after fifteen strobes
    source = tree / "rtl/wctl.sv"
    text = source.read_text()
    assert "pass == 4'd15" in text
    source.write_text(text.replace("pass == 4'd15", "pass == 4'd14"))
    result = run(tree)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_missing_source_fails(tree):
    (tree / "rtl/wctl.sv").unlink()
    result = run(tree)
    assert result.returncode != 0
    assert "rtl/wctl.sv not found" in result.stderr
    assert "failures" not in result.stdout


def test_bench_without_figures_fails(tree):
    (tree / "tb/wctl_tb.sv").write_text(
        "module wctl_tb;\n  initial begin\n    $display(\"failures = 0\");\n    $finish;\n  end\nendmodule\n"
    )
    result = run(tree)
    assert result.returncode != 0
    assert "reset_unknowns" in result.stderr
