"""flow/run_flow.sh keeps Yosys's TMPDIR a short folder under /tmp and removes it on exit."""

import os
import stat
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def fake_tools(tmp_path):
    """A make that records TMPDIR and fails, and stand-ins for the other tools."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(parents=True)
    record = tmp_path / "tmpdir.txt"
    scripts = {
        "make": f'#!/bin/sh\necho "$TMPDIR" >> {record}\n[ -d "$TMPDIR" ] || echo missing >> {record}\nexit 2\n',
        "openroad": "#!/bin/sh\nexit 0\n",
        "yosys": "#!/bin/sh\nexit 0\n",
        "klayout": "#!/bin/sh\nexit 0\n",
    }
    for name, text in scripts.items():
        path = bin_dir / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return bin_dir, record


def run_flow(tmp_path, design):
    bin_dir, record = fake_tools(tmp_path)
    flow_home = tmp_path / "orfs"
    (flow_home / "platforms/ihp-sg13g2").mkdir(parents=True)
    (flow_home / "Makefile").write_text("")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "signoff"), FLOW_HOME=str(flow_home),
               PATH=f"{bin_dir}:{os.environ['PATH']}", FLOW_STEP_SECONDS="20")
    result = subprocess.run(["/bin/sh", "flow/run_flow.sh", design], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    return result, record


def test_tmpdir_is_short_and_removed(tmp_path):
    for design in ("seq", "wctl"):
        result, record = run_flow(tmp_path / design, design)
        assert result.returncode != 0
        seen = record.read_text().split()
        assert seen and "missing" not in seen
        for folder in set(seen):
            assert folder.startswith("/tmp/") and len(folder) < 20, folder
            assert not Path(folder).exists()


def test_unknown_design_fails(tmp_path):
    result, _ = run_flow(tmp_path, "nokit")
    assert result.returncode != 0
    assert "unknown design 'nokit'" in result.stderr
