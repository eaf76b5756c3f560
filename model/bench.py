"""Model bench: fit the synapse model from block sweeps at one corner and compare it with the
transistor grid of the column core (extracted synapse array)."""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.synapse import (Column, FitError, fit_branch, fit_feedback, fit_mirror, fit_pair,
                           fit_summer)
from tools.bilinear import fit_grid
from tools.rawdata import DataError, fail, format_figure, read_columns

PROGRAM = "model"
DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "benches"

# pair tails from below the standing tail to above the full-scale one, log spaced
PAIR_LEVELS = np.geomspace(10e-9, 10e-6, 24)
SUMMER_LEVELS = np.arange(0, 61e-6, 5e-6)
FULL_WEIGHT = 0.4
NOISE_FREQUENCY = 100e3
BOLTZMANN = 1.380649e-23


class SimulationError(RuntimeError):
    pass


# Decks

def core_netlist(folder):
    """The column core with its children left to the sign-off netlist."""
    lines = [line for line in (ROOT / "analog" / "core.spice").read_text().splitlines()
             if not line.lower().startswith(".include")]
    path = folder / "core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(folder, name, values):
    """Fill in a deck of model/decks and run it in ngspice. Returns the run time in seconds."""
    text = Template((DECKS / f"{name}.sp").read_text()).substitute(values)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    start = time.perf_counter()
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    elapsed = time.perf_counter() - start
    problems = [line for line in log.read_text().splitlines()
                if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise SimulationError(f"{name}.sp failed ({detail}), see {log}")
    return elapsed


def read_rows(path, names, min_rows):
    """Columns of a wrdata file that ngspice may have appended to in several blocks."""
    text = Path(path).read_text() if Path(path).exists() else None
    if text is None:
        raise DataError("file not found", path)
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise DataError("empty file", path)
    header = lines[0]
    body = [line for line in lines[1:] if line != header]
    merged = Path(path).with_suffix(".merged")
    merged.write_text("\n".join([header] + body) + "\n")
    return read_columns(merged, names, min_rows=min_rows)


# Fit

def fit_column(folder):
    converter = read_rows(folder / "converter.txt", ("w", "i1", "i2", "ta", "tb"), 50)
    branch_n = fit_branch(converter["w"], converter["i1"], +1)
    branch_p = fit_branch(converter["w"], converter["i2"], -1)
    mirror_n = fit_mirror(converter["i1"], converter["ta"])
    mirror_p = fit_mirror(converter["i2"], converter["tb"])

    pair = read_rows(folder / "pair.txt", ("x", "idn", "idp"), len(PAIR_LEVELS) * 10)
    blocks = np.split(np.arange(len(pair["x"])), len(PAIR_LEVELS))
    if any(len(block) != len(blocks[0]) for block in blocks):
        raise DataError("pair sweeps differ in length", folder / "pair.txt")
    sweeps = [(pair["x"][block], pair["idn"][block] - pair["idp"][block]) for block in blocks]
    tails = [float(np.median(pair["idn"][block] + pair["idp"][block])) for block in blocks]
    pairs = fit_pair(tails, sweeps)

    summer_data = read_rows(folder / "summer.txt", ("idp", "idn", "inet"), 20)
    summer = fit_summer(summer_data["idp"], summer_data["idn"], summer_data["inet"])

    rf = read_rows(folder / "rf.txt", ("vout", "inet"), 20)
    feedback = fit_feedback(rf["inet"], rf["vout"])

    column = Column(branch_n, branch_p, mirror_n, mirror_p, pairs, summer, feedback)
    tail_range = (float(mirror_n.tail(branch_n.current(0.0))), float(mirror_n.tail(branch_n.current(FULL_WEIGHT))))
    column.extra["tail_range"] = tail_range
    column.extra["converter_fit_pct"] = converter_fit_pct(converter, column)
    return column


def converter_fit_pct(converter, column):
    """Largest tail error of the fitted converter and mirror, in % of the full-scale tail, |w| <= FULL_WEIGHT."""
    inside = np.abs(converter["w"]) <= FULL_WEIGHT + 1e-9
    worst = 0.0
    for branch, mirror, tail in ((column.branch_n, column.mirror_n, "ta"), (column.branch_p, column.mirror_p, "tb")):
        model = mirror.tail(branch.current(converter["w"][inside]))
        measured = converter[tail][inside]
        worst = max(worst, float(np.max(np.abs(model - measured)) / measured.max()))
    return 100 * worst


def noise_figures(folder):
    spectrum = read_columns(folder / "noise.txt", ("onoise_spectrum",), 10)
    frequency = read_frequency(folder / "noise.txt")
    density = float(np.interp(np.log(NOISE_FREQUENCY), np.log(frequency), spectrum["onoise_spectrum"]))

    rppd = read_columns(folder / "rppd_noise.txt", ("onoise_spectrum",), 5)["onoise_spectrum"]
    resistance = read_print(folder / "rppd_op.txt", "rhalf")
    expected = np.sqrt(4 * BOLTZMANN * (float(os.environ.get("SIGNOFF_TEMP", 27)) + 273.15) * resistance / 2)
    # flicker noise falls away by the top of the sweep, 1 MHz
    return density, float(rppd[-1] / expected)


def read_frequency(path):
    text = Path(path).read_text().splitlines()
    try:
        return np.array([float(line.split()[0]) for line in text[1:] if line.strip()])
    except (ValueError, IndexError):
        raise DataError("frequency column can't be read", path) from None


def read_print(path, name):
    try:
        for line in Path(path).read_text().splitlines():
            key, _, value = line.partition("=")
            if key.strip().lower() == name:
                return float(value)
    except FileNotFoundError:
        raise DataError("file not found", path) from None
    except ValueError:
        raise DataError(f"'{name}' is not a number", path) from None
    raise DataError(f"no '{name}' printed", path)


# Compare

def compare(column, grid):
    x, w, measured = grid["x"], grid["w"], grid["out"]
    start = time.perf_counter()
    predicted = column.output(x, w)
    model_seconds = time.perf_counter() - start
    transistors = fit_grid(x, w, measured, (9, 9))
    model = fit_grid(x, w, predicted, (9, 9))
    delta = 100 * float(np.max(np.abs(model.residuals - transistors.residuals))) / transistors.full_scale
    return transistors, model, delta, predicted, model_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "")
        if not str(folder) or str(folder) == ".":
            raise DataError("no work folder: SIGNOFF_DIR is not set and --folder was not given")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise DataError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
        folder.mkdir(parents=True, exist_ok=True)
        for stale in [*folder.glob("*.txt"), *folder.glob("*.merged"), folder / "params.json"]:
            stale.unlink(missing_ok=True)
        values = {"header": header, "netlist": netlist, "core": core_netlist(folder), "benches": BENCHES}

        # transistor grid and operating point
        grid_seconds = run_deck(folder, "grid", values)
        op = read_columns(folder / "op.txt", ("vref", "sn", "sp", "vpre", "vprep", "nb", "vbn2", "vbc", "dp", "dn", "sumn"))
        values.update({name: f"{float(column[0]):.6f}" for name, column in op.items()})
        grid = read_columns(folder / "grid.txt", ("x", "w", "out"), 81)

        # block sweeps
        run_deck(folder, "converter", values)
        run_deck(folder, "pair", dict(values, levels=" ".join(f"{level:.4e}" for level in PAIR_LEVELS)))
        run_deck(folder, "summer", dict(values, levels=" ".join(f"{level:.4e}" for level in SUMMER_LEVELS)))
        run_deck(folder, "rf", values)
        run_deck(folder, "noise", values)
        run_deck(folder, "rppd", values)

        column = fit_column(folder)
        density, rppd_ratio = noise_figures(folder)
        column.noise_density = density
        transistors, model, delta, predicted, model_seconds = compare(column, grid)
    except (DataError, FitError, SimulationError, OSError) as error:
        return fail(PROGRAM, error)

    low, high = column.extra["tail_range"]
    levels_inside = int(np.count_nonzero((PAIR_LEVELS >= low) & (PAIR_LEVELS <= high)))
    column.extra.update(grid_seconds=grid_seconds, model_grid_seconds=model_seconds,
                        corner=os.environ.get("SIGNOFF_CORNER", ""), full_scale=transistors.full_scale)

    figures = {
        "error_delta_pct": delta,
        "model_error_pct": model.error_pct,
        "transistor_error_pct": transistors.error_pct,
        "np_gain_ratio": column.np_gain_ratio(),
        "beta_n_ua_v2": column.branch_n.beta * 1e6,
        "beta_p_ua_v2": column.branch_p.beta * 1e6,
        "dvt_n_mv": column.branch_n.dvt * 1e3,
        "dvt_p_mv": column.branch_p.dvt * 1e3,
        "theta_n_per_v": round(column.branch_n.theta, 4),
        "theta_p_per_v": round(column.branch_p.theta, 4),
        "slope_n_mv": column.branch_n.slope_voltage * 1e3,
        "slope_p_mv": column.branch_p.slope_voltage * 1e3,
        "mirror_n": column.mirror_n.ratio,
        "mirror_p": column.mirror_p.ratio,
        "converter_fit_pct": column.extra["converter_fit_pct"],
        "pair_levels": levels_inside,
        "betap_standing_ua_v2": float(column.pair.beta(low)) * 1e6,
        "betap_full_ua_v2": float(column.pair.beta(high)) * 1e6,
        "summer_gain_p": column.summer.gain_p,
        "summer_gain_n": column.summer.gain_n,
        "rf_kohm": column.feedback.rf * 1e-3,
        "noise_nv_rthz": density * 1e9,
        "rppd_noise_ratio": rppd_ratio,
    }
    column.extra["figures"] = figures
    (folder / "params.json").write_text(json.dumps(column.to_dict(), indent=1) + "\n")
    np.savetxt(folder / "model_grid.txt", np.column_stack([grid["x"], grid["w"], grid["out"], predicted]),
               header="x w out model", comments="")
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
