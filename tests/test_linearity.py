import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import linearity
from tools.rawdata import write_columns

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "linearity"
NAMES = ["error_pct", "mm_error_pct", "within_10pct", "bus_delta_mv", "worst_quadrant_pct", "sign_gain_ratio",
         "mirror_margin_mv"]
FULL_SCALE = 0.48


def grid_columns(sign=1):
    w, x = np.meshgrid(0.1 * np.arange(-4, 5), 0.025 * np.arange(-4, 5), indexing="ij")
    x, w = x.ravel(), w.ravel()
    out = 0.02 + 0.1 * x + 0.05 * w + sign * 12 * x * w
    out[(np.abs(x - 0.025) < 1e-9) & (np.abs(w - 0.2) < 1e-9)] += 0.003
    margins = {name: 0.3 + 0.5 * np.abs(w) + number * 0.01 for number, name in enumerate(("m3", "m4", "m5", "m6"))}
    margins["m5"][40] = 0.12
    return {"v-sweep": x, "x": x, "w": w, "out": out, "dp": 1.65 + 0.01 * x, "dn": 1.65 - 0.01 * x + 0.0005,
            **margins}


def expected_figures():
    columns = grid_columns()
    x, w, out = columns["x"], columns["w"], columns["out"]

    # w and x w are orthogonal on the symmetric grid, so the mismatch fit is two projections
    mismatch = out - (out @ w / (w @ w)) * w - (out @ (x * w) / ((x * w) @ (x * w))) * (x * w)
    leverage = (1 / 9 + 1 / 60) * (1 / 9 + 4 / 60)
    error_pct = 100 * 0.003 * (1 - leverage) / FULL_SCALE
    mm_error_pct = 100 * np.max(np.abs(mismatch)) / FULL_SCALE
    return {"error_pct": error_pct, "mm_error_pct": mm_error_pct, "within_10pct": 1,
            "bus_delta_mv": 2.5, "worst_quadrant_pct": error_pct, "sign_gain_ratio": 1.0,
            "mirror_margin_mv": 120.0}


def write_case(folder=CASE):
    folder.mkdir(parents=True, exist_ok=True)
    write_columns(folder / "grid.txt", grid_columns())


def check_output(stdout):
    lines = stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines[:7]] == NAMES
    assert lines[7:] == ["worst_quadrant: x+w+"]
    expected = expected_figures()
    for line in lines[:7]:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(expected[name], rel=2e-5, abs=1e-9), name


def run_script(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "tools/linearity.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_on_case():
    result = run_script(folder=CASE)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    check_output(result.stdout)


def test_script_takes_folder_argument():
    result = run_script(str(CASE))
    assert result.returncode == 0, result.stderr
    check_output(result.stdout)


def test_script_fails_loudly_on_missing_file(tmp_path):
    result = run_script(folder=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"linearity: error: {tmp_path / 'grid.txt'}: file not found"]


def test_mismatch_yield_flag(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    columns = grid_columns()
    columns["out"] = columns["out"] + 0.05
    write_columns(tmp_path / "grid.txt", columns)
    assert linearity.main([str(tmp_path)]) == 0
    assert "within_10pct = 0" in capsys.readouterr().out.splitlines()


def figures_of(columns, tmp_path):
    write_columns(tmp_path / "grid.txt", columns)
    figures, _ = linearity.measure(tmp_path / "grid.txt")
    return figures


@pytest.mark.parametrize("negative, positive", [(13, 12), (12, 13)])
def test_sign_gain_ratio_known_answer(tmp_path, negative, positive):
    columns = grid_columns()
    x, w = columns["x"], columns["w"]
    columns["out"] = 0.02 + 0.3 * x + np.where(w < 0, negative, positive) * x * w
    assert figures_of(columns, tmp_path)["sign_gain_ratio"] == pytest.approx(negative / positive, rel=1e-6)


def test_sign_gain_ratio_ignores_zero_weight_coupling(tmp_path):
    columns = grid_columns()
    x, w = columns["x"], columns["w"]
    columns["out"] = 2.0 * x + 12 * x * w
    assert figures_of(columns, tmp_path)["sign_gain_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_sign_gain_ratio_needs_zero_weight(tmp_path):
    w, x = np.meshgrid([-0.3, -0.1, 0.1, 0.3], 0.025 * np.arange(-4, 5), indexing="ij")
    x, w = x.ravel(), w.ravel()
    columns = {"v-sweep": x, "x": x, "w": w, "out": 12 * x * w, "dp": x, "dn": x,
               **{name: np.ones(len(x)) for name in ("m3", "m4", "m5", "m6")}}
    write_columns(tmp_path / "grid.txt", columns)
    with pytest.raises(linearity.DataError, match="negative end, zero and a positive end"):
        linearity.measure(tmp_path / "grid.txt", shape=None)


@pytest.mark.parametrize("first, second", [("m3", "m6"), ("m6", "m3")])
def test_mirror_margin_is_worst_device(tmp_path, first, second):
    columns = grid_columns()
    columns[first][10] = 0.05
    columns[second][70] = 0.09
    assert figures_of(columns, tmp_path)["mirror_margin_mv"] == pytest.approx(50.0)


def test_other_grid_sizes(tmp_path, capsys):
    w, x = np.meshgrid(np.linspace(-0.4, 0.4, 5), np.linspace(-0.1, 0.1, 5), indexing="ij")
    write_columns(tmp_path / "grid.txt", {"v-sweep": x.ravel(), "x": x.ravel(), "w": w.ravel(),
                                          "out": 12 * (x * w).ravel(), "dp": x.ravel(), "dn": x.ravel(),
                                          **{name: np.ones(25) for name in ("m3", "m4", "m5", "m6")}})
    assert linearity.main([str(tmp_path)]) == 1
    assert "25 grid points" in capsys.readouterr().err
    assert linearity.main([str(tmp_path), "--grid", "5x5"]) == 0
    assert linearity.main([str(tmp_path), "--grid", "any"]) == 0


def lines_of_case():
    return (CASE / "grid.txt").read_text().splitlines(keepends=True)


def header_only():
    return lines_of_case()[0]


def half_row():
    text = "".join(lines_of_case())
    return text[: len(text) - 40]


def whole_rows_missing():
    return "".join(lines_of_case()[:73])


def replaced(token):
    def change():
        lines = lines_of_case()
        fields = lines[30].split()
        fields[3] = token
        lines[30] = " ".join(fields) + "\n"
        return "".join(lines)
    return change


def without_dn():
    columns = grid_columns()
    del columns["dn"]
    return columns


def without_margin():
    columns = grid_columns()
    del columns["m4"]
    return columns


@pytest.mark.parametrize("content, message", [
    (None, "grid.txt: file not found"),
    ("", "grid.txt: empty file"),
    (header_only, "grid.txt: header only"),
    (half_row, "grid.txt: line 82: 8 values where the header names 10 (truncated row?)"),
    (whole_rows_missing, "grid.txt: 72 grid points, 9 x 9 = 81 expected"),
    (replaced("abc"), "grid.txt: line 31, column 'out': 'abc' is not a number"),
    (replaced("nan"), "grid.txt: line 31, column 'out': value 'nan' is not finite"),
    (replaced("-nan"), "not finite"),
    (replaced("1e999"), "line 31, column 'out': value is not finite"),
    (without_dn, "grid.txt: missing column 'dn'"),
    (without_margin, "grid.txt: missing column 'm4'"),
    (lambda: grid_columns(sign=-1), "grid.txt: slope d = -11.9993 /V is not positive"),
])
def test_bad_input_fails(tmp_path, capsys, content, message):
    if callable(content):
        content = content()
    if isinstance(content, dict):
        write_columns(tmp_path / "grid.txt", content)
    elif content is not None:
        (tmp_path / "grid.txt").write_text(content)

    assert linearity.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("linearity: error: ")
    assert message in captured.err


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# python3 -m tests.test_linearity rewrites the case file
if __name__ == "__main__":
    write_case()
