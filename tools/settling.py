"""Post script of the wake-up bench: READY delay and settling from $SIGNOFF_DIR/wake.txt."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.rawdata import DataError, fail, format_figure, read_columns, run_folder

PROGRAM = "settling"
WAKE_FILE = "wake.txt"
COLUMNS = ("time", "pd", "clk", "ready", "sum", "vref", "act")
ROLES = ("full", "own", "zero")
FINAL_SHARE = 0.05
FINAL_SAMPLES = 3
SETTLE_MARGIN = 3
CLOCK_EDGES = 3


@dataclass
class Episode:
    number: int
    role: str
    t_fall: float
    t_end: float
    t_ready: float
    ready_cycles: float
    sum_ready: float
    act_ready: float
    sum_final: float
    vref_final: float
    act_final: float
    sum_excursion: float = float("nan")
    sum_error_pct: float = float("nan")
    act_error_pct: float = float("nan")

    @property
    def settle_error_pct(self):
        return max(self.sum_error_pct, self.act_error_pct)

    @property
    def worst(self):
        return "sum" if self.sum_error_pct >= self.act_error_pct else "act"


def crossings(time, values, level, rising):
    """Interpolated times where values cross level upward (rising) or downward."""
    before, after = values[:-1], values[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_period(time, clk, level):
    """Median spacing of the clock's rising edges over the whole record."""
    edges = crossings(time, clk, level, rising=True)
    if len(edges) < CLOCK_EDGES:
        raise DataError(f"clk rises {len(edges)} times, at least {CLOCK_EDGES} edges needed for the period")
    period = float(np.median(np.diff(edges)))
    if not period > 0:
        raise DataError("clk period is zero")
    return period


def find_episodes(time, pd, level):
    """(t_fall, t_end) of every wake-up: PD falling, to PD rising or the end of the record."""
    rises = crossings(time, pd, level, rising=True)
    episodes = []
    for t_fall in crossings(time, pd, level, rising=False):
        later = rises[rises > t_fall]
        episodes.append((float(t_fall), float(later[0]) if len(later) else float(time[-1])))
    return episodes


def window_mean(time, values, start, end):
    """Time average of the piecewise-linear record over [start, end]."""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    points = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]])
    return float(np.trapezoid(points, times) / (end - start))


def excursion(time, values, floor, ceiling, start, end):
    """Largest distance of values outside the band [floor, ceiling] over [start, end], 0 inside it.

    floor and ceiling are sampled with values; the record is piecewise linear, so the extremes lie
    on the samples or on the window's ends."""
    inside = (time > start) & (time < end)
    points = [np.concatenate([[np.interp(start, time, series)], series[inside], [np.interp(end, time, series)]])
              for series in (values, floor, ceiling)]
    values, floor, ceiling = points
    return float(np.max(np.maximum(0.0, np.maximum(values - ceiling, floor - values))))


def measure_episode(number, role, data, t_fall, t_end, period, level, margin=SETTLE_MARGIN):
    time, ready = data["time"], data["ready"]
    where = f"episode {number} ({role})"

    # READY rise
    if np.interp(t_fall, time, ready) >= level:
        raise DataError(f"{where}: READY is already high when PD falls at {t_fall * 1e9:.6g} ns")
    rises = crossings(time, ready, level, rising=True)
    rises = rises[(rises > t_fall) & (rises <= t_end)]
    if not len(rises):
        raise DataError(f"{where}: READY never rises between {t_fall * 1e9:.6g} and {t_end * 1e9:.6g} ns")
    t_ready = float(rises[0])
    delay = t_ready - t_fall
    if t_end - t_fall < margin * delay:
        raise DataError(
            f"{where}: lasts {(t_end - t_fall) * 1e9:.6g} ns, less than {margin:g} times "
            f"READY's delay of {delay * 1e9:.6g} ns, so the final value is not final")

    # final values
    start = t_end - FINAL_SHARE * (t_end - t_fall)
    samples = np.count_nonzero((time >= start) & (time <= t_end))
    if samples < FINAL_SAMPLES:
        raise DataError(f"{where}: the last {FINAL_SHARE:.0%} of the episode holds {samples} samples, at least {FINAL_SAMPLES} needed")
    finals = {name: window_mean(time, data[name], start, t_end) for name in ("sum", "vref", "act")}

    # SUM outside the band between VREF and its final value, from PD falling to READY
    vref = data["vref"]
    sum_final = np.full_like(vref, finals["sum"])
    sum_excursion = excursion(time, data["sum"], np.minimum(vref, sum_final), np.maximum(vref, sum_final), t_fall, t_ready)

    return Episode(
        number=number, role=role, t_fall=t_fall, t_end=t_end, t_ready=t_ready, sum_excursion=sum_excursion,
        ready_cycles=delay / period,
        sum_ready=float(np.interp(t_ready, time, data["sum"])),
        act_ready=float(np.interp(t_ready, time, data["act"])),
        sum_final=finals["sum"], vref_final=finals["vref"], act_final=finals["act"],
    )


def measure_wakeup(data, roles, vlogic=None, margin=SETTLE_MARGIN):
    """Clock period and measured episodes of a wake-up record (columns as in COLUMNS)."""
    time = data["time"]
    if len(time) < 2:
        raise DataError("fewer than 2 samples")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if len(backwards):
        raise DataError(f"time runs backwards at line {backwards[0] + 3}")
    for role in roles:
        if role not in ROLES:
            raise DataError(f"unknown role '{role}', expected one of {', '.join(ROLES)}")

    if vlogic is None:
        vlogic = float(np.max(data["pd"]))
    if not (np.isfinite(vlogic) and vlogic > 0):
        raise DataError(f"logic supply {vlogic:g} V is not positive")
    level = vlogic / 2

    period = clock_period(time, data["clk"], level)
    spans = find_episodes(time, data["pd"], level)
    if not spans:
        raise DataError("PD never falls, so the record holds no wake-up")
    if len(roles) != len(spans):
        raise DataError(f"{len(roles)} roles given for {len(spans)} episodes")
    if not margin > 1:
        raise DataError(f"settle margin {margin:g} must be above 1, or the final value is taken before READY")
    episodes = [measure_episode(number, role, data, t_fall, t_end, period, level, margin)
                for number, (role, (t_fall, t_end)) in enumerate(zip(roles, spans), start=1)]

    # full scale from the full-scale vectors
    full = [episode for episode in episodes if episode.role == "full"]
    if any(episode.role == "zero" for episode in episodes) and not full:
        raise DataError("a zero episode needs at least one full episode for its full scale")
    if full:
        scale = float(np.mean([abs(episode.sum_final - episode.vref_final) for episode in full]))
        scale_act = float(np.mean([abs(episode.act_final) for episode in full]))

    for episode in episodes:
        if episode.role == "zero":
            denominators = {"sum": scale, "act": scale_act}
        else:
            denominators = {"sum": abs(episode.sum_final - episode.vref_final), "act": abs(episode.act_final)}
        for name, denominator in denominators.items():
            if denominator == 0:
                raise DataError(f"episode {episode.number} ({episode.role}): {name} denominator is zero")
        episode.sum_error_pct = 100 * abs(episode.sum_ready - episode.sum_final) / denominators["sum"]
        episode.act_error_pct = 100 * abs(episode.act_ready - episode.act_final) / denominators["act"]
    return period, episodes


def ready_span(episodes):
    """Earliest and latest READY delay of the episodes, in clock periods."""
    if not episodes:
        raise DataError("no episode, so no READY delay")
    delays = [episode.ready_cycles for episode in episodes]
    return min(delays), max(delays)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DataError(f"bad arguments: {message}")


def main(argv=None):
    parser = Parser(prog=PROGRAM, description="READY delay and settling error of every wake-up in the record.")
    parser.add_argument("--roles", required=True, help="one role per episode, comma separated: full, own or zero")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vlogic", type=float, help="logic supply in V (default: the maximum of pd)")
    parser.add_argument("--file", default=WAKE_FILE, help=f"record in the run folder (default: {WAKE_FILE})")
    parser.add_argument("--settle-margin", type=float, default=SETTLE_MARGIN,
                        help="least length of an episode in READY delays, so its end is final "
                        f"(default {SETTLE_MARGIN}; a wake-up whose READY waits for the weight refresh takes less)")
    parser.add_argument("--early", default="", help="episodes (from 1) whose PD fell just before a clock edge; "
                        "their READY delay is printed as ready_cycles_early")
    parser.add_argument("--span", action="store_true", help="print the earliest and latest READY delay of the record "
                        "(ready_earliest_cycles, ready_latest_cycles) in place of each episode's delay")
    parser.add_argument("--excursion", action="store_true", help="print each episode's largest SUM excursion outside "
                        "the band between VREF and the final value, before READY (sum_excursion_mv)")
    try:
        arguments = parser.parse_args(argv)
        roles = [role.strip() for role in arguments.roles.split(",")]
        try:
            early = {int(word) for word in arguments.early.split(",") if word.strip()}
        except ValueError:
            raise DataError(f"bad arguments: --early takes episode numbers, not {arguments.early!r}") from None
        if early - set(range(1, len(roles) + 1)):
            raise DataError(f"bad arguments: --early names an episode outside 1..{len(roles)}")
        if early and arguments.span:
            raise DataError("bad arguments: --early and --span both name the READY delays")
        path = run_folder(arguments.dir) / arguments.file
        data = read_columns(path, COLUMNS, min_rows=2)
        try:
            period, episodes = measure_wakeup(data, roles, arguments.vlogic, arguments.settle_margin)
        except DataError as error:
            error.path = path
            raise
    except DataError as error:
        return fail(PROGRAM, error)

    for episode in episodes:
        if not arguments.span:
            name = "ready_cycles_early" if episode.number in early else "ready_cycles"
            print(f"{name} = {format_figure(episode.ready_cycles)}")
        print(f"settle_error_pct = {format_figure(episode.settle_error_pct)}")
        if arguments.excursion:
            print(f"sum_excursion_mv = {format_figure(1000 * episode.sum_excursion)}")
    if arguments.span:
        earliest, latest = ready_span(episodes)
        print(f"ready_earliest_cycles = {format_figure(earliest)}")
        print(f"ready_latest_cycles = {format_figure(latest)}")
    print(f"clock period {period * 1e9:.4g} ns")
    for episode in episodes:
        print(f"episode {episode.number} ({episode.role}): ready after {episode.ready_cycles:.3f} cycles, "
              f"excursion {1000 * episode.sum_excursion:.3g} mV, "
              f"sum {episode.sum_error_pct:.3g} % act {episode.act_error_pct:.3g} % worst {episode.worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
