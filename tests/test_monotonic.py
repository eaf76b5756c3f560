import numpy as np
import pytest

from tools import monotonic
from tools.rawdata import DataError, write_columns

X = np.round(np.arange(-0.3, 0.3001, 0.01), 6)


def record(path, sums, acts, levels=(-0.4, 0.4)):
    """A fold-back record: one x sweep per weight level, as the bench writes it."""
    x = np.concatenate([X] * len(levels))
    w = np.concatenate([np.full(len(X), level) for level in levels])
    write_columns(path, {"v-sweep": x, "x": x, "w": w, "out": np.concatenate(sums), "act": np.concatenate(acts)})
    return path


def tanh_sweep(level, gain=5.0, top=1.3):
    return np.clip(gain * level * X, -top, top)


def clean(path):
    sums = [tanh_sweep(level) for level in (-0.4, 0.4)]
    acts = [0.9 * np.tanh(4 * s) for s in sums]
    return record(path, sums, acts)


def test_monotonic_record_has_no_reversal(tmp_path):
    levels, result = monotonic.measure(clean(tmp_path / "foldback.txt"))
    assert levels == pytest.approx([-0.4, 0.4])
    assert result["out"][0] == 0 and result["act"][0] == 0
    # full scale at x = +-0.1 and w = +-0.4
    assert result["out"][2] == pytest.approx(0.2)


def test_fold_back_is_counted_on_its_own_sweep(tmp_path):
    positive = tanh_sweep(0.4)
    positive[X > 0.2] -= 3 * (X[X > 0.2] - 0.2)
    sums = [tanh_sweep(-0.4), positive]
    acts = [0.9 * np.tanh(4 * s) for s in sums]
    _, result = monotonic.measure(record(tmp_path / "foldback.txt", sums, acts))
    assert result["out"][0] == 1
    assert result["out"][1] == pytest.approx(0.1, rel=0.05)


def test_swapped_weight_sign_reads_as_reversals(tmp_path):
    sums = [tanh_sweep(0.4), tanh_sweep(-0.4)]
    acts = [0.9 * np.tanh(4 * s) for s in sums]
    _, result = monotonic.measure(record(tmp_path / "foldback.txt", sums, acts))
    assert result["out"][0] == 2
    assert result["act"][0] == 2


def test_activation_counted_apart_from_sum(tmp_path):
    sums = [tanh_sweep(level) for level in (-0.4, 0.4)]
    acts = [0.9 * np.tanh(4 * s) for s in sums]
    acts[0] = acts[0].copy()
    acts[0][X < -0.25] -= 0.2
    _, result = monotonic.measure(record(tmp_path / "foldback.txt", sums, acts))
    assert result["out"][0] == 0
    assert result["act"][0] == 1


def test_tolerance_is_one_percent_of_full_scale(tmp_path):
    # full scale 0.2 V, so a 1.5 mV sag passes and a 3 mV sag counts
    for sag, expected in ((0.0015, 0), (0.003, 1)):
        positive = tanh_sweep(0.4)
        positive[-1] = positive[-2] - sag
        sums = [tanh_sweep(-0.4), positive]
        acts = [0.9 * np.tanh(4 * s) for s in sums]
        _, result = monotonic.measure(record(tmp_path / "foldback.txt", sums, acts))
        assert result["out"][0] == expected


def test_slow_droop_counts_once():
    values = np.concatenate([np.linspace(0, 1, 20), 1 - 0.001 * np.arange(1, 30)])
    assert monotonic.reversals(values, 0.01) == 1
    assert monotonic.reversals(values[::-1], 0.01) == 1
    assert monotonic.reversals(np.linspace(0, 1, 20), 0.01) == 0


def test_two_separate_falls_count_twice():
    values = np.array([0, 1, 0.5, 2, 1.5, 3])
    assert monotonic.reversals(values, 0.1) == 2


def test_one_weight_sign_fails(tmp_path):
    path = record(tmp_path / "foldback.txt", [tanh_sweep(0.4)], [tanh_sweep(0.4)], levels=(0.4,))
    with pytest.raises(DataError, match="both weight signs"):
        monotonic.measure(path)


def test_short_sweep_range_fails(tmp_path):
    path = tmp_path / "foldback.txt"
    x = np.concatenate([np.linspace(-0.05, 0.05, 11)] * 2)
    w = np.repeat([-0.4, 0.4], 11)
    write_columns(path, {"v-sweep": x, "x": x, "w": w, "out": x * w, "act": x * w})
    with pytest.raises(DataError, match="does not reach"):
        monotonic.measure(path)


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert monotonic.main(["--dir", str(tmp_path)]) == 1
    assert "file not found" in capsys.readouterr().err
    path = clean(tmp_path / "foldback.txt")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan")
    path.write_text("\n".join(lines) + "\n")
    assert monotonic.main(["--dir", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = tmp_path / "foldback.txt"
    write_columns(path, {"v-sweep": X, "x": X, "w": np.full(len(X), 0.4), "out": X})
    with pytest.raises(DataError, match="missing column 'act'"):
        monotonic.measure(path)


def test_prints_figures(tmp_path, capsys):
    clean(tmp_path / "foldback.txt")
    assert monotonic.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sum_reversals = 0" in out and "act_reversals = 0" in out
