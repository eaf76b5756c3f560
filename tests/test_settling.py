import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from tools import settling
from tools.rawdata import DataError, write_columns
from tools.settling import excursion, measure_wakeup, ready_span

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "settling"
VLOGIC = 1.2
VREF = 1.65
RAMP = 0.1e-9


@dataclass
class Wake:
    role: str
    swing: float
    tau_sum: float
    act: float
    tau_act: float


@dataclass
class Record:
    data: dict
    period: float
    delay: float
    length: float
    wakes: list
    falls: list


def wake_record(wakes, period=10e-9, cycles=4.75, length=150e-9, gap=20e-9, sample_at_ready=True, ready_high_at_start=False):
    """Synthetic wake-up record. CLK is a triangle between samples every half period, so its rising
    crossings sit a quarter period after each low sample. PD falls a quarter period after a rising
    crossing, READY rises `cycles` periods later, and SUM and ACT settle exponentially from the PD fall."""
    delay = cycles * period
    half = period / 2
    falls, step = [], 3
    for _ in wakes:
        falls.append(step * half)
        step = int(np.ceil((falls[-1] + length + gap) / half))
        step += step % 2 == 0
    end = falls[-1] + length + gap

    clk_times = half * np.arange(int(end / half) + 1)
    clk_values = VLOGIC * (np.arange(len(clk_times)) % 2)
    pd_points = [(0, VLOGIC)]
    ready_points = [(0, VLOGIC if ready_high_at_start else 0)]
    times = list(clk_times)
    for fall in falls:
        ready, stop = fall + delay, fall + length
        pd_points += [(fall - RAMP, VLOGIC), (fall + RAMP, 0), (stop - RAMP, 0), (stop + RAMP, VLOGIC)]
        ready_points += [(ready - RAMP, 0), (ready + RAMP, VLOGIC), (stop + half - RAMP, VLOGIC), (stop + half + RAMP, 0)]
        times += list(stop - 0.05 * length * np.arange(5) / 4)
        if sample_at_ready:
            times.append(ready)
    pd_points.append((end, VLOGIC))
    ready_points.append((end, ready_points[-1][1]))
    times += [point[0] for point in pd_points + ready_points]
    times = np.unique(np.round(times, 16))

    sum_values, act_values = np.full_like(times, VREF), np.zeros_like(times)
    for wake, fall in zip(wakes, falls):
        # allow for the rounding of the sample times, so the sample at the PD rise stays inside
        inside = (times >= fall - 1e-15) & (times <= fall + length + 1e-15)
        since = times[inside] - fall
        sum_values[inside] += wake.swing * (1 - np.exp(-since / wake.tau_sum))
        act_values[inside] = wake.act * (1 - np.exp(-since / wake.tau_act))

    data = {
        "time": times,
        "pd": np.interp(times, *zip(*pd_points)),
        "clk": np.interp(times, clk_times, clk_values),
        "ready": np.interp(times, *zip(*ready_points)),
        "sum": sum_values,
        "vref": np.full_like(times, VREF),
        "act": act_values,
    }
    return Record(data, period, delay, length, list(wakes), falls)


def settled(size, tau, since):
    return size * (1 - np.exp(-since / tau))


def final(size, tau, length):
    # time average of the settling curve over the last 5 % of the episode
    start = 0.95 * length
    return size * (1 - tau * (np.exp(-start / tau) - np.exp(-length / tau)) / (length - start))


def expected_errors(record):
    """Settling errors of every episode in %, as [(sum, act)], from the record's parameters."""
    full = [wake for wake in record.wakes if wake.role == "full"]
    errors = []
    for wake in record.wakes:
        sum_final = final(wake.swing, wake.tau_sum, record.length)
        act_final = final(wake.act, wake.tau_act, record.length)
        if wake.role == "zero":
            sum_scale = np.mean([abs(final(other.swing, other.tau_sum, record.length)) for other in full])
            act_scale = np.mean([abs(final(other.act, other.tau_act, record.length)) for other in full])
        else:
            sum_scale, act_scale = abs(sum_final), abs(act_final)
        errors.append((
            100 * abs(settled(wake.swing, wake.tau_sum, record.delay) - sum_final) / sum_scale,
            100 * abs(settled(wake.act, wake.tau_act, record.delay) - act_final) / act_scale,
        ))
    return errors


# sum slower than act in the first episode, act slower in the second
THREE_WAKES = [
    Wake("full", swing=0.5, tau_sum=9e-9, act=0.8, tau_act=7e-9),
    Wake("own", swing=-0.3, tau_sum=7e-9, act=-0.6, tau_act=9.5e-9),
    Wake("zero", swing=0.004, tau_sum=9e-9, act=0.006, tau_act=8e-9),
]


def roles(wakes):
    return [wake.role for wake in wakes]


@pytest.mark.parametrize("period, cycles", [(10e-9, 4.75), (8e-9, 5.25)])
def test_three_episodes(period, cycles):
    record = wake_record(THREE_WAKES, period=period, cycles=cycles)
    measured_period, episodes = measure_wakeup(record.data, roles(THREE_WAKES))

    assert measured_period == pytest.approx(period, rel=1e-9)
    assert [episode.t_fall for episode in episodes] == pytest.approx(record.falls, rel=1e-9)
    assert [episode.ready_cycles for episode in episodes] == pytest.approx([cycles] * 3, rel=1e-9)
    for episode, (sum_error, act_error) in zip(episodes, expected_errors(record)):
        assert episode.sum_error_pct == pytest.approx(sum_error, rel=1e-6)
        assert episode.act_error_pct == pytest.approx(act_error, rel=1e-6)
        assert episode.settle_error_pct == pytest.approx(max(sum_error, act_error), rel=1e-6)
    assert [episode.worst for episode in episodes][:2] == ["sum", "act"]


def test_settling_figures_by_hand():
    # the first episode of the default record: 47.5 ns to READY, 150 ns long
    record = wake_record(THREE_WAKES)
    _, episodes = measure_wakeup(record.data, roles(THREE_WAKES))
    assert episodes[0].ready_cycles == pytest.approx(4.75, rel=1e-9)
    assert episodes[0].sum_error_pct == pytest.approx(100 * np.exp(-47.5 / 9), rel=1e-4)
    assert episodes[0].act_error_pct == pytest.approx(100 * np.exp(-47.5 / 7), rel=1e-4)
    assert episodes[1].settle_error_pct == pytest.approx(100 * np.exp(-47.5 / 9.5), rel=1e-4)


def test_zero_episode_uses_mean_full_scale():
    wakes = [
        Wake("full", swing=0.5, tau_sum=5e-9, act=0.8, tau_act=5e-9),
        Wake("zero", swing=0.003, tau_sum=8e-9, act=-0.004, tau_act=9e-9),
        Wake("full", swing=-0.46, tau_sum=5e-9, act=-0.7, tau_act=5e-9),
    ]
    record = wake_record(wakes)
    _, episodes = measure_wakeup(record.data, roles(wakes))
    sum_error = 100 * 0.003 * np.exp(-47.5 / 8) / 0.48
    act_error = 100 * 0.004 * np.exp(-47.5 / 9) / 0.75
    assert episodes[1].sum_error_pct == pytest.approx(sum_error, rel=1e-4)
    assert episodes[1].act_error_pct == pytest.approx(act_error, rel=1e-4)
    assert episodes[1].worst == "act"


def test_sum_interpolated_at_ready():
    record = wake_record(THREE_WAKES[:1], sample_at_ready=False)
    _, episodes = measure_wakeup(record.data, ["full"])
    wake = THREE_WAKES[0]
    at_ready = np.mean([settled(wake.swing, wake.tau_sum, record.delay + offset) for offset in (-RAMP, RAMP)])
    sum_final = final(wake.swing, wake.tau_sum, record.length)
    assert episodes[0].sum_error_pct == pytest.approx(100 * abs(at_ready - sum_final) / abs(sum_final), rel=1e-6)


def test_explicit_vlogic():
    record = wake_record(THREE_WAKES)
    _, default = measure_wakeup(record.data, roles(THREE_WAKES))
    _, explicit = measure_wakeup(record.data, roles(THREE_WAKES), vlogic=VLOGIC)
    assert [episode.settle_error_pct for episode in explicit] == [episode.settle_error_pct for episode in default]


def trimmed_clock(record):
    data = dict(record.data)
    data["clk"] = np.where(data["time"] < 12e-9, data["clk"], 0.0)
    return data


def thin_final_window(record):
    data = dict(record.data)
    stop = record.falls[0] + record.length
    keep = (data["time"] < stop - 0.05 * record.length - 1e-12) | (data["time"] >= stop - 1.5 * RAMP)
    return {name: values[keep] for name, values in data.items()}


def never_ready(record):
    data = dict(record.data)
    data["ready"] = np.zeros_like(data["ready"])
    return data


@pytest.mark.parametrize("arguments, change, message", [
    (dict(ready_high_at_start=True), None, "episode 1 (full): READY is already high when PD falls"),
    ({}, never_ready, "episode 1 (full): READY never rises"),
    (dict(cycles=5.25, length=150e-9), None, "less than 3 times READY's delay"),
    ({}, trimmed_clock, "clk rises 1 times"),
    ({}, thin_final_window, "episode 1 (full): the last 5% of the episode holds 2 samples"),
])
def test_unmeasurable_episode_fails(arguments, change, message):
    record = wake_record(THREE_WAKES[:1], **arguments)
    data = change(record) if change else record.data
    with pytest.raises(DataError, match=message.replace("(", r"\(").replace(")", r"\)")):
        measure_wakeup(data, ["full"])


@pytest.mark.parametrize("given, message", [
    (["full", "own"], "2 roles given for 3 episodes"),
    (["full", "own", "zero", "zero"], "4 roles given for 3 episodes"),
    (["full", "own", "none"], "unknown role 'none'"),
    (["own", "own", "zero"], "needs at least one full episode"),
])
def test_bad_roles_fail(given, message):
    with pytest.raises(DataError, match=message):
        measure_wakeup(wake_record(THREE_WAKES).data, given)


def test_zero_swing_fails():
    wakes = [Wake("own", swing=0.0, tau_sum=5e-9, act=0.5, tau_act=5e-9)]
    with pytest.raises(DataError, match="episode 1 \\(own\\): sum denominator is zero"):
        measure_wakeup(wake_record(wakes).data, ["own"])


def test_no_episode_fails():
    data = dict(wake_record(THREE_WAKES[:1]).data)
    data["pd"] = np.full_like(data["pd"], VLOGIC)
    with pytest.raises(DataError, match="PD never falls"):
        measure_wakeup(data, ["full"])


def test_time_backwards_fails():
    data = dict(wake_record(THREE_WAKES[:1]).data)
    data["time"] = data["time"].copy()
    data["time"][10] = data["time"][8]
    with pytest.raises(DataError, match="time runs backwards at line 12"):
        measure_wakeup(data, ["full"])


# command line

CASE_WAKES = [
    Wake("full", swing=0.5, tau_sum=9e-9, act=0.8, tau_act=7e-9),
    Wake("own", swing=-0.3, tau_sum=7e-9, act=-0.6, tau_act=9.5e-9),
    Wake("zero", swing=0.004, tau_sum=9e-9, act=0.006, tau_act=8e-9),
]
CASE_ROLES = "full,own,zero"


def case_record():
    return wake_record(CASE_WAKES, length=145e-9, gap=10e-9)


def write_case(folder=CASE):
    folder.mkdir(parents=True, exist_ok=True)
    write_columns(folder / "wake.txt", case_record().data, number_format="%.9g")


def run_script(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "tools/settling.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def check_output(stdout):
    errors = expected_errors(case_record())
    lines = stdout.splitlines()
    figures = [line.split(" = ") for line in lines if "=" in line]
    assert [name for name, _ in figures] == ["ready_cycles", "settle_error_pct"] * 3
    for number, (sum_error, act_error) in enumerate(errors):
        assert float(figures[2 * number][1]) == pytest.approx(4.75, rel=1e-6)
        assert float(figures[2 * number + 1][1]) == pytest.approx(max(sum_error, act_error), rel=2e-5, abs=5e-6)
    notes = [line for line in lines if "=" not in line]
    assert notes[0] == "clock period 10 ns"
    assert [note.split(":")[0] for note in notes[1:]] == ["episode 1 (full)", "episode 2 (own)", "episode 3 (zero)"]
    assert [note.split()[-1] for note in notes[1:]] == ["sum" if sum_error >= act_error else "act" for sum_error, act_error in errors]


def test_script_on_case():
    result = run_script("--roles", CASE_ROLES, folder=CASE)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    check_output(result.stdout)


def test_script_takes_dir_option():
    result = run_script("--roles", CASE_ROLES, "--dir", str(CASE), "--vlogic", "1.2")
    assert result.returncode == 0, result.stderr
    check_output(result.stdout)


def test_script_fails_loudly_on_role_count():
    result = run_script("--roles", "full,own", folder=CASE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.splitlines() == [f"settling: error: {CASE / 'wake.txt'}: 2 roles given for 3 episodes"]


def case_lines():
    return (CASE / "wake.txt").read_text().splitlines(keepends=True)


def replaced(token):
    def change():
        lines = case_lines()
        fields = lines[40].split()
        fields[4] = token
        lines[40] = " ".join(fields) + "\n"
        return "".join(lines)
    return change


def without_act():
    data = dict(case_record().data)
    del data["act"]
    return data


@pytest.mark.parametrize("content, message", [
    (None, "wake.txt: file not found"),
    (lambda: case_lines()[0], "wake.txt: header only"),
    (lambda: "".join(case_lines())[:-25], "(truncated row?)"),
    (replaced("volts"), "wake.txt: line 41, column 'sum': 'volts' is not a number"),
    (replaced("nan"), "wake.txt: line 41, column 'sum': value 'nan' is not finite"),
    (without_act, "wake.txt: missing column 'act'"),
])
def test_bad_input_fails(tmp_path, capsys, content, message):
    if callable(content):
        content = content()
    if isinstance(content, dict):
        write_columns(tmp_path / "wake.txt", content)
    elif content is not None:
        (tmp_path / "wake.txt").write_text(content)

    assert settling.main(["--roles", CASE_ROLES, "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("settling: error: ")
    assert message in captured.err


def test_missing_roles_option_fails(capsys):
    assert settling.main(["--dir", str(CASE)]) == 1
    captured = capsys.readouterr()
    assert captured.err.splitlines() == ["settling: error: bad arguments: the following arguments are required: --roles"]


# python3 -m tests.test_settling rewrites the case file
if __name__ == "__main__":
    write_case()


def test_early_episode_prints_its_own_name():
    result = run_script("--roles", CASE_ROLES, "--early", "2", folder=CASE)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert names == ["ready_cycles", "settle_error_pct", "ready_cycles_early", "settle_error_pct",
                     "ready_cycles", "settle_error_pct"]


@pytest.mark.parametrize("given", ["4", "0", "two"])
def test_bad_early_episode_fails(given):
    result = run_script("--roles", CASE_ROLES, "--early", given, folder=CASE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--early" in result.stderr


# SUM excursion before READY

def test_excursion_above_and_below_band():
    time = np.linspace(0, 10, 11)
    floor, ceiling = np.zeros(11), np.ones(11)
    above = np.where(time == 4, 1.3, 0.5)
    below = np.where(time == 6, -0.2, 0.5)
    assert excursion(time, above, floor, ceiling, 0, 10) == pytest.approx(0.3)
    assert excursion(time, below, floor, ceiling, 0, 10) == pytest.approx(0.2)
    # the larger of the two, whichever comes first
    assert excursion(time, np.minimum(above, 1.3) + np.minimum(below - 0.5, 0), floor, ceiling, 0, 10) == pytest.approx(0.3)
    late_big = np.where(time == 2, 1.1, np.where(time == 8, -0.4, 0.5))
    assert excursion(time, late_big, floor, ceiling, 0, 10) == pytest.approx(0.4)


def test_excursion_inside_band_and_window():
    time = np.linspace(0, 10, 11)
    floor, ceiling = np.zeros(11), np.ones(11)
    assert excursion(time, np.full(11, 0.7), floor, ceiling, 0, 10) == 0
    spike = np.where(time == 9, 2.0, 0.5)
    assert excursion(time, spike, floor, ceiling, 0, 7.5) == 0
    # a window edge between samples is interpolated: 0.5 + (2.0 - 0.5) / 2 at 8.5
    assert excursion(time, spike, floor, ceiling, 0, 8.5) == pytest.approx(0.25)


def test_episode_excursion_before_ready_only():
    record = wake_record(THREE_WAKES[:1])
    data = dict(record.data)
    data["sum"] = data["sum"].copy()
    time = data["time"]
    fall = record.falls[0]
    before = np.flatnonzero((time > fall + 10e-9) & (time < fall + record.delay - 5e-9))[0]
    after = np.flatnonzero(time > fall + record.delay + 20e-9)[0]
    data["sum"][before] = VREF - 0.03
    data["sum"][after] = VREF - 0.05
    _, episodes = measure_wakeup(data, ["full"])
    assert episodes[0].sum_excursion == pytest.approx(0.03, rel=1e-6)


def test_negative_swing_band():
    # a swing below VREF: a dip under the final value is outside, one between them is not
    wakes = [Wake("full", swing=-0.4, tau_sum=5e-9, act=-0.7, tau_act=5e-9)]
    record = wake_record(wakes)
    data = dict(record.data)
    data["sum"] = data["sum"].copy()
    time = data["time"]
    index = np.flatnonzero((time > record.falls[0] + 30e-9) & (time < record.falls[0] + record.delay))[0]
    data["sum"][index] = VREF - 0.2
    _, episodes = measure_wakeup(data, ["full"])
    assert episodes[0].sum_excursion == 0
    data["sum"][index] = VREF - 0.45
    _, episodes = measure_wakeup(data, ["full"])
    swing_final = final(-0.4, 5e-9, record.length)
    assert episodes[0].sum_excursion == pytest.approx(abs(-0.45 - swing_final), rel=1e-3)


# READY span

@dataclass
class Delay:
    ready_cycles: float


@pytest.mark.parametrize("delays", [[4.02, 4.98, 4.5], [4.98, 4.5, 4.02]])
def test_ready_span_either_order(delays):
    assert ready_span([Delay(value) for value in delays]) == (4.02, 4.98)


def test_ready_span_without_episode_fails():
    with pytest.raises(DataError, match="no episode"):
        ready_span([])


def test_script_prints_span_and_excursion():
    result = run_script("--roles", CASE_ROLES, "--span", "--excursion", folder=CASE)
    assert result.returncode == 0, result.stderr
    figures = [line.split(" = ") for line in result.stdout.splitlines() if " = " in line]
    names = [name for name, _ in figures]
    assert names == ["settle_error_pct", "sum_excursion_mv"] * 3 + ["ready_earliest_cycles", "ready_latest_cycles"]
    assert float(figures[-2][1]) == pytest.approx(4.75, rel=1e-6)
    assert float(figures[-1][1]) == pytest.approx(4.75, rel=1e-6)
    assert [float(value) for name, value in figures if name == "sum_excursion_mv"] == [0, 0, 0]


def test_script_span_with_early_fails():
    result = run_script("--roles", CASE_ROLES, "--span", "--early", "1", folder=CASE)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--early and --span" in result.stderr


def test_settle_margin_admits_a_late_ready():
    record = wake_record(THREE_WAKES[:1], cycles=5.25, length=150e-9)
    with pytest.raises(DataError, match="less than 3 times"):
        measure_wakeup(record.data, ["full"])
    period, episodes = measure_wakeup(record.data, ["full"], margin=2.5)
    assert episodes[0].ready_cycles == pytest.approx(5.25, rel=1e-6)


def test_settle_margin_not_above_one_fails():
    record = wake_record(THREE_WAKES[:1])
    with pytest.raises(DataError, match="must be above 1"):
        measure_wakeup(record.data, ["full"], margin=1.0)


def test_script_reads_the_named_file(tmp_path):
    (tmp_path / "wake_b.txt").write_text((CASE / "wake.txt").read_text())
    result = run_script("--roles", CASE_ROLES, "--dir", str(tmp_path), "--file", "wake_b.txt")
    assert result.returncode == 0, result.stderr
    check_output(result.stdout)
    missing = run_script("--roles", CASE_ROLES, "--dir", str(tmp_path))
    assert missing.returncode != 0
    assert "wake.txt" in missing.stderr
