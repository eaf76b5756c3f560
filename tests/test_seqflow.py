import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+", re.MULTILINE)


def run_flow(tmp_path, **overrides):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "signoff"))
    env.update(overrides)
    return subprocess.run(
        ["/bin/sh", "flow/run_flow.sh", "seq"],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_missing_flow_fails(tmp_path):
    result = run_flow(tmp_path, FLOW_HOME="/nonexistent")
    assert result.returncode != 0
    assert "no OpenROAD flow at FLOW_HOME=/nonexistent" in result.stderr
    assert not FIGURE.search(result.stdout)
    assert not (tmp_path / "signoff").exists()


def test_missing_tool_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_flow(tmp_path, PATH=str(empty))
    assert result.returncode != 0
    assert "is not on PATH" in result.stderr
    assert not FIGURE.search(result.stdout)
