"""tb/icarus.sh seq: the sequencer bench passes the RTL, fails the planted fault, and a bench that
can't run fails the runner. Each case works in a copy of the few files it needs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FILES = ["rtl/seq.sv", "tb/seq_tb.sv", "tb/icarus.sh", "tests/faults/ready_one_edge_early.patch"]

@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "tree"
    for name in FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    return root


def run(root, **env):
    return subprocess.run(
        ["sh", "tb/icarus.sh", "seq"], cwd=root, capture_output=True, text=True, timeout=120,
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
    assert got["ready_rises"] >= 80
    assert (tree / "out" / "seq_tb.log").is_file()
    # nothing but figure lines on stdout
    assert all(re.fullmatch(r"\w+ = \d+", line) for line in result.stdout.splitlines())


def test_ready_one_edge_early_fails(tree):
    patch = tree / "tests/faults/ready_one_edge_early.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    assert "settle[0];" in (tree / "rtl/seq.sv").read_text().split("assign READY")[1].splitlines()[0]
    result = run(tree)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["failures"] > 0
    assert "READY rose at rising edge 4" in result.stderr


def test_missing_bench_fails(tree):
    (tree / "tb/seq_tb.sv").unlink()
    result = run(tree)
    assert result.returncode != 0
    assert "tb/seq_tb.sv not found" in result.stderr
    assert "failures" not in result.stdout


def test_garbled_bench_fails(tree):
    (tree / "tb/seq_tb.sv").write_text("module seq_tb;\n  initial begin $display(\n endmodule\n")
    result = run(tree)
    assert result.returncode != 0
    assert "compilation failed" in result.stderr
    assert "failures" not in result.stdout


def test_bench_stopped_early_fails(tree):
    (tree / "tb/seq_tb.sv").write_text(
        "module seq_tb;\n  initial begin\n    $display(\"failures = 0\");\n"
        "    $fatal(1, \"stopped\");\n  end\nendmodule\n"
    )
    result = run(tree)
    assert result.returncode != 0
    assert "vvp failed" in result.stderr


def test_bench_without_figures_fails(tree):
    (tree / "tb/seq_tb.sv").write_text(
        "module seq_tb;\n  initial begin\n    $display(\"failures = 0\");\n    $finish;\n  end\nendmodule\n"
    )
    result = run(tree)
    assert result.returncode != 0
    assert "reset_unknowns" in result.stderr


def test_missing_iverilog_fails(tree):
    result = run(tree, IVERILOG=str(tree / "no-such-iverilog"))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
