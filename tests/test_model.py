import numpy as np
import pytest

from model import bench
from model.synapse import (Branch, Column, Feedback, FitError, Mirror, Pair, Summer, fit_branch, fit_feedback,
                           fit_mirror, fit_pair, fit_pair_level, fit_summer, pair_output)
from tools.rawdata import DataError

W = np.linspace(-0.5, 0.5, 201)


# converter

@pytest.mark.parametrize("sign", [+1, -1])
def test_branch_fit_recovers_parameters(sign):
    true = Branch(sign, beta=11e-6, dvt=0.012, theta=0.3, slope_voltage=0.034)
    fitted = fit_branch(W, true.current(W), sign)
    assert fitted.beta == pytest.approx(true.beta, rel=0.02)
    assert fitted.dvt == pytest.approx(true.dvt, abs=2e-3)
    assert fitted.slope_voltage == pytest.approx(true.slope_voltage, rel=0.05)
    assert fitted.theta == pytest.approx(true.theta, abs=0.05)


def test_branch_sign_decides_the_conducting_side():
    branch_n = Branch(+1, 10e-6, 0.0, 0.0, 0.034)
    branch_p = Branch(-1, 10e-6, 0.0, 0.0, 0.034)
    assert branch_n.current(0.4) > 100 * branch_n.current(-0.4)
    assert branch_p.current(-0.4) > 100 * branch_p.current(0.4)
    assert branch_n.current(0.0) == pytest.approx(branch_p.current(0.0))


def test_branch_fit_with_the_wrong_sign_is_caught():
    true = Branch(+1, 11e-6, 0.012, 0.3, 0.034)
    fitted = fit_branch(W, true.current(W), -1)
    error = np.max(np.abs(fitted.current(W) - true.current(W))) / true.current(0.4)
    assert error > 0.5


def test_branch_fit_rejects_a_sweep_without_zero_weight():
    with pytest.raises(FitError, match="zero weight"):
        fit_branch(W[W > 0.1], np.ones(np.count_nonzero(W > 0.1)), +1)


def test_branch_fit_rejects_nan():
    current = Branch(+1, 11e-6, 0.0, 0.0, 0.034).current(W)
    current[50] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit_branch(W, current, +1)


# mirror

def test_mirror_fit_recovers_ratio_and_bleed():
    current = np.geomspace(3e-9, 2e-6, 60)
    true = Mirror(4.02, 2e-9)
    fitted = fit_mirror(current, true.tail(current))
    assert fitted.ratio == pytest.approx(4.02, rel=1e-3)
    assert fitted.bleed == pytest.approx(2e-9, rel=0.02)


def test_mirror_with_a_missing_unit_reads_three():
    current = np.geomspace(3e-9, 2e-6, 60)
    assert fit_mirror(current, 3 * current).ratio == pytest.approx(3, rel=1e-3)


# pair

def test_pair_output_is_odd_and_steers_fully():
    x = np.linspace(-0.3, 0.3, 61)
    out = pair_output(x, 1e-6, 40e-6)
    assert np.allclose(out, -out[::-1])
    assert out[-1] == pytest.approx(1e-6)
    assert out[31] > 0


def test_pair_level_fit_recovers_beta_and_offset():
    x = np.linspace(-0.15, 0.15, 61)
    out = pair_output(x - 1.5e-3, 2e-6, 60e-6)
    beta, offset = fit_pair_level(x, out, 2e-6)
    assert beta == pytest.approx(60e-6, rel=0.01)
    assert offset == pytest.approx(1.5e-3, abs=1e-4)


def test_pair_fit_catches_a_swapped_sign():
    x = np.linspace(-0.15, 0.15, 61)
    beta, _ = fit_pair_level(x, -pair_output(x, 2e-6, 60e-6), 2e-6)
    model = pair_output(x, 2e-6, beta)
    assert np.max(np.abs(model + pair_output(x, 2e-6, 60e-6))) > 1e-6


def test_pair_interpolates_between_levels():
    x = np.linspace(-0.15, 0.15, 61)
    levels = [1e-7, 1e-6, 1e-5]
    betas = [5e-6, 30e-6, 80e-6]
    pair = fit_pair(levels, [(x, pair_output(x, level, beta)) for level, beta in zip(levels, betas)])
    assert pair.beta(1e-6) == pytest.approx(30e-6, rel=0.01)
    assert pair.beta(np.sqrt(1e-7 * 1e-6)) == pytest.approx(np.sqrt(5e-6 * 30e-6), rel=0.02)
    assert pair.beta(1e-9) == pytest.approx(5e-6, rel=0.01)


def test_pair_fit_needs_a_sweep_for_each_level():
    x = np.linspace(-0.15, 0.15, 61)
    with pytest.raises(FitError, match="one sweep"):
        fit_pair([1e-6, 2e-6], [(x, pair_output(x, 1e-6, 30e-6))])


# summer and feedback

def test_summer_fit_recovers_gains():
    idp, idn = np.meshgrid(np.arange(0, 61e-6, 5e-6), np.arange(0, 61e-6, 5e-6))
    idp, idn = idp.ravel(), idn.ravel()
    inet = 1e-8 + 0.998 * idp - 1.001 * idn + 200 * idp**2
    summer = fit_summer(idp, idn, inet)
    assert summer.gain_p == pytest.approx(0.998, rel=1e-6)
    assert summer.gain_n == pytest.approx(1.001, rel=1e-6)


def test_summer_fit_needs_both_buses_to_move():
    idp = np.arange(0, 61e-6, 5e-6)
    with pytest.raises(FitError, match="both move"):
        fit_summer(idp, np.zeros_like(idp), idp)


def test_feedback_fit_recovers_rf():
    current = np.linspace(-20e-6, 20e-6, 41)
    feedback = fit_feedback(current, -31e3 * current * (1 + 2e3 * current))
    assert feedback.rf == pytest.approx(31e3, rel=1e-6)


def test_feedback_fit_rejects_an_inverted_sweep():
    current = np.linspace(-20e-6, 20e-6, 41)
    with pytest.raises(FitError, match="not negative"):
        fit_feedback(current, 31e3 * current)


# column

def ideal_column():
    return Column(
        Branch(+1, 11e-6, 0.0, 0.0, 0.034), Branch(-1, 11e-6, 0.0, 0.0, 0.034),
        Mirror(4.0, 0.0), Mirror(4.0, 0.0),
        Pair([1e-8, 1e-5], [3e-6, 80e-6], [0.0, 0.0]),
        Summer([0.0, 1.0, -1.0, 0.0, 0.0, 0.0]), Feedback([0.0, 0.0, -31e3, 0.0]))


def test_column_output_sign_and_symmetry():
    column = ideal_column()
    assert column.output(0.1, 0.4) > 0.1
    assert column.output(-0.1, 0.4) == pytest.approx(-column.output(0.1, 0.4))
    assert column.output(0.1, -0.4) == pytest.approx(-column.output(0.1, 0.4))
    assert abs(column.output(0.0, 0.4)) < 1e-9


def test_column_round_trips_through_a_dict():
    column = ideal_column()
    again = Column.from_dict(column.to_dict())
    assert again.output(0.05, 0.2) == pytest.approx(column.output(0.05, 0.2))


def test_np_gain_ratio_reads_a_missing_mirror_unit():
    column = ideal_column()
    assert column.np_gain_ratio() == pytest.approx(1.0)
    column.mirror_n = Mirror(3.0, 0.0)
    assert column.np_gain_ratio() == pytest.approx(np.sqrt(3 / 4))


# bench

def grid_points():
    x, w = np.meshgrid(np.linspace(-0.1, 0.1, 9), np.linspace(-0.4, 0.4, 9))
    return {"x": x.ravel(), "w": w.ravel()}


def test_error_delta_is_zero_for_the_model_itself():
    column = ideal_column()
    grid = grid_points()
    grid["out"] = column.output(grid["x"], grid["w"])
    assert bench.compare(column, grid)[2] == pytest.approx(0.0, abs=1e-9)


def test_error_delta_reads_a_bump_in_percent_of_full_scale():
    column = ideal_column()
    grid = grid_points()
    clean = column.output(grid["x"], grid["w"])
    grid["out"] = clean.copy()
    corner = int(np.argmax(grid["x"] + grid["w"]))
    scale = np.mean(np.abs(clean[(np.abs(grid["x"]) == 0.1) & (np.abs(grid["w"]) == 0.4)]))
    grid["out"][corner] += 0.05 * scale
    delta = bench.compare(column, grid)[2]
    assert 2.0 < delta < 5.0


def test_appended_sweeps_are_merged(tmp_path):
    path = tmp_path / "pair.txt"
    path.write_text(" x  idn\n 1 2\n 3 4\n x  idn\n 5 6\n")
    columns = bench.read_rows(path, ("x", "idn"), 3)
    assert list(columns["x"]) == [1, 3, 5]


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        bench.read_rows(tmp_path / "converter.txt", ("w",), 1)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "converter.txt"
    path.write_text(" w  i1\n 0.1 2e-9\n 0.2 abc\n")
    with pytest.raises(DataError, match="not a number"):
        bench.read_rows(path, ("w", "i1"), 1)


def test_bench_needs_the_sign_off_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_failing_simulation_raises(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken deck\nR1 a 0 $value\n.control\nop\n.endc\n")
    monkeypatch.setattr(bench, "DECKS", decks)
    with pytest.raises(bench.SimulationError):
        bench.run_deck(tmp_path, "broken", {"value": "notanumber"})
