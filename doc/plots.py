"""Datasheet plots and table of figures from the sign-off runs in build/signoff."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools.bilinear import fit_grid, grid_levels
from tools.linearity import MISMATCH_LIMIT_PCT
from tools.rawdata import NUMBER, DataError, read_columns
from tools.settling import crossings, find_episodes

PROGRAM = "plots"
CONFIGURATIONS = ("signoff/biaxon.toml", "signoff/synarray.toml", "signoff/sumamp.toml", "signoff/act.toml",
                  "signoff/clamp.toml", "signoff/wref.toml", "signoff/bias.toml", "signoff/lshift.toml")
# drawn blocks for the picture of every block, the array first
BLOCKS = ("synarray", "sumamp", "act", "clamp", "wref", "bias", "lshift")
COLUMN = "biaxon"
CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff"
GDS = ROOT / "build" / "gds" / "synarray.gds"
GDS_DIR = ROOT / "build" / "gds"
TABLE = "datasheet_table.rst"
MODEL_TABLE = "datasheet_model.rst"

# figures of the model bench, in the order of the datasheet, with their labels
MODEL_FIGURES = (
    ("error_delta_pct", "Grid residual difference, model against transistors", "% FS", 2),
    ("model_error_pct", "Multiplication error of the model", "% FS", 2),
    ("transistor_error_pct", "Multiplication error of the transistors", "% FS", 2),
    ("np_gain_ratio", "Gain of positive over negative weights", "", 3),
    ("beta_n_ua_v2", "Converter beta, NMOS branch (I1)", "uA/V2", 2),
    ("beta_p_ua_v2", "Converter beta, PMOS branch (I2)", "uA/V2", 2),
    ("dvt_n_mv", "Converter threshold offset, NMOS branch", "mV", 1),
    ("dvt_p_mv", "Converter threshold offset, PMOS branch", "mV", 1),
    ("theta_n_per_v", "Mobility degradation, NMOS branch", "1/V", 3),
    ("theta_p_per_v", "Mobility degradation, PMOS branch", "1/V", 3),
    ("slope_n_mv", "Weak-inversion slope nUT, NMOS branch", "mV", 1),
    ("slope_p_mv", "Weak-inversion slope nUT, PMOS branch", "mV", 1),
    ("converter_fit_pct", "Largest converter tail error of the fit", "% of full tail", 2),
    ("mirror_n", "Tail mirror ratio, NMOS branch", "", 3),
    ("mirror_p", "Tail mirror ratio, PMOS branch", "", 3),
    ("pair_levels", "Pair tail levels fitted between standing and full-scale tail", "", 0),
    ("betap_standing_ua_v2", "Pair beta at the standing tail", "uA/V2", 1),
    ("betap_full_ua_v2", "Pair beta at the full-scale tail", "uA/V2", 1),
    ("summer_gain_p", "Summer gain from DP", "", 4),
    ("summer_gain_n", "Summer gain from DN", "", 4),
    ("rf_kohm", "Feedback resistor Rf", "kohm", 2),
    ("noise_nv_rthz", "Output noise density at 100 kHz, estimate", "nV/rtHz", 0),
    ("rppd_noise_ratio", "rppd noise over 4kTR at 1 MHz", "", 3),
)

# 640 x 420 px
SIZE = (6.4, 4.2)
DPI = 100

# where each row's figure comes from, by the bench (or cell) that prints it
SOURCES = {
    "model": "model",
    "seqbench": "RTL",
    "seqflow": "routed layout",
    "rules": "drawn layout",
}
CELL_SOURCE = "drawn layout"


def deck_source(name, drawn):
    """Where a deck's figure comes from: the extracted column, or the blocks extracted around schematics."""
    if name == COLUMN:
        return "extracted column"
    return "extracted " + ", ".join(drawn) if drawn else "schematics"

SAMPLE_FOLDER = re.compile(r"(?P<set>.+)_sample_(?P<number>\d+)")
FIGURE_LINE = r"^\s*{name}\s*=\s*(" + NUMBER + r")\s*$"


# Captions

def shown_path(path):
    """The path relative to the project when it lies inside it."""
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


RUN_NAME = None


def run_label(path, run_root):
    """The run that left path: the name given with --run, else its commit or name and verdict from the
    nearest report.json."""
    if RUN_NAME:
        return RUN_NAME
    path = Path(path).resolve()
    top = Path(run_root).resolve()
    for folder in path.parents:
        report = folder / "report.json"
        if report.is_file():
            try:
                data = json.loads(report.read_text())
            except (OSError, ValueError):
                return f"unreadable {shown_path(report)}"
            commit = data.get("inputs", {}).get("commit")
            name = f"commit {commit}" if commit else f"run {data.get('name', folder.name)}"
            return f"{name}, verdict {data.get('verdict', 'unknown')}"
        if folder == top or top not in folder.parents:
            break
    return "no report.json"


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.4", ha="left", va="bottom")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def save(plt, figure, png):
    """Write the figure as a palette PNG, which keeps a plot to a few tens of kB."""
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(png, optimize=True)


def require(path):
    if not Path(path).is_file():
        raise DataError("data file not found", shown_path(path))
    return Path(path)


# Transfer grid and its residual

def plot_grid(run_root, png):
    path = require(Path(run_root) / COLUMN / "spec/linearity/tt/grid.txt")
    data = read_columns(path, ("x", "w", "out"), min_rows=9)
    try:
        fit = fit_grid(data["x"], data["w"], data["out"], (9, 9))
        levels, level_of = grid_levels(data["w"], "w")
    except DataError as error:
        error.path = shown_path(path)
        raise
    x, out = data["x"], data["out"]
    residual = 100 * fit.residuals / fit.full_scale

    plt = pyplot()
    from matplotlib import cm, colors
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    scale = colors.Normalize(1000 * levels.min(), 1000 * levels.max())
    for index, level in enumerate(levels):
        inside = np.flatnonzero(level_of == index)
        inside = inside[np.argsort(x[inside])]
        colour = cm.coolwarm(scale(1000 * level))
        left.plot(1000 * x[inside], out[inside], "o-", ms=2.5, lw=1, color=colour)
        right.plot(1000 * x[inside], residual[inside], "o-", ms=2.5, lw=1, color=colour)

    left.set_title("Transfer at tt")
    left.set_xlabel("x = VIN - VREF (mV)")
    left.set_ylabel("SUM - VREF (V)")
    right.set_title(f"Residual to a + bx + cw + dxw, max {fit.error_pct:.2f} % FS")
    right.set_xlabel("x = VIN - VREF (mV)")
    right.set_ylabel(f"residual (% FS, FS = {1000 * fit.full_scale:.0f} mV)")
    right.axhline(0, color="0.6", lw=0.6)
    for axes in (left, right):
        axes.grid(True, lw=0.3)
    finish(plt, figure, right, scale, path, run_root, png)
    return []


def finish(plt, figure, axes, norm, path, run_root, png):
    """Weight colour bar, caption with the data file and its run, and the PNG."""
    from matplotlib import cm
    bar = figure.colorbar(cm.ScalarMappable(norm=norm, cmap=cm.coolwarm), ax=axes, pad=0.02)
    bar.set_label("w = VW - VREF (mV)")
    caption(figure, f"{shown_path(path)}, {run_label(path, run_root)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, png)


# Model against the transistors

def plot_model(run_root, png):
    path = require(Path(run_root) / COLUMN / "spec/model/tt/model_grid.txt")
    data = read_columns(path, ("x", "w", "out", "model"), min_rows=81)
    try:
        transistors = fit_grid(data["x"], data["w"], data["out"], (9, 9))
        model = fit_grid(data["x"], data["w"], data["model"], (9, 9))
        levels, level_of = grid_levels(data["w"], "w")
    except DataError as error:
        error.path = shown_path(path)
        raise
    scale = transistors.full_scale
    delta = 100 * np.max(np.abs(model.residuals - transistors.residuals)) / scale

    plt = pyplot()
    from matplotlib import cm, colors
    figure, axes = plt.subplots(figsize=SIZE)
    norm = colors.Normalize(1000 * levels.min(), 1000 * levels.max())
    x = data["x"]
    for index, level in enumerate(levels):
        inside = np.flatnonzero(level_of == index)
        inside = inside[np.argsort(x[inside])]
        colour = cm.coolwarm(norm(1000 * level))
        axes.plot(1000 * x[inside], 100 * transistors.residuals[inside] / scale, "o-", ms=2.5, lw=1, color=colour)
        axes.plot(1000 * x[inside], 100 * model.residuals[inside] / scale, "--", lw=1, color=colour)
    axes.plot([], [], "ko-", ms=2.5, lw=1, label="transistors (extracted array)")
    axes.plot([], [], "k--", lw=1, label="model")
    axes.legend(loc="upper left")
    axes.axhline(0, color="0.6", lw=0.6)
    axes.grid(True, lw=0.3)
    axes.set_title(f"Grid residuals at tt, model against transistors, largest difference {delta:.2f} % FS")
    axes.set_xlabel("x = VIN - VREF (mV)")
    axes.set_ylabel("residual to a + bx + cw + dxw (% FS)")
    finish(plt, figure, axes, norm, path, run_root, png)
    return []


# Wake-up waveform

def plot_wakeup(run_root, png):
    spec = Path(run_root) / COLUMN / "spec"
    for bench in ("wakeup", "phases"):
        path = spec / bench / "tt" / "wake.txt"
        if path.is_file():
            break
    else:
        raise DataError("data file not found", f"{shown_path(spec / 'wakeup/tt/wake.txt')} (nor phases/tt/wake.txt)")

    data = read_columns(path, ("time", "pd", "clk", "ready", "sum", "vref", "act"), min_rows=2)
    time = data["time"]
    level = float(np.max(data["pd"])) / 2
    episodes = find_episodes(time, data["pd"], level)
    if not episodes:
        raise DataError("PD never falls, so the record holds no wake-up", shown_path(path))
    t_fall, t_end = episodes[0]
    rises = crossings(time, data["ready"], level, rising=True)
    rises = rises[(rises > t_fall) & (rises <= t_end)]
    if not len(rises):
        raise DataError("READY never rises in the first wake-up", shown_path(path))
    t_ready = float(rises[0])

    # from just before PD falls to well after READY
    start = max(time[0], t_fall - 0.2 * (t_ready - t_fall))
    stop = min(t_end, t_fall + 1.8 * (t_ready - t_fall))
    inside = (time >= start) & (time <= stop)
    micro = 1e6 * (time[inside] - t_fall)
    ready_at = 1e6 * (t_ready - t_fall)

    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=SIZE, sharex=True,
                                                 gridspec_kw={"height_ratios": (2, 1.3, 1)})
    top.plot(micro, data["sum"][inside], lw=1, label="SUM")
    top.plot(micro, data["vref"][inside], lw=1, label="VREF")
    top.set_ylabel("V")
    top.legend(loc="best")
    middle.plot(micro, data["act"][inside], lw=1, color="C2", label="ACTP - ACTN")
    middle.set_ylabel("V")
    middle.legend(loc="best")
    bottom.plot(micro, data["pd"][inside], lw=1, color="C7", label="PD")
    bottom.plot(micro, data["ready"][inside], lw=1, color="C3", label="READY")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from PD falling (us)")
    bottom.legend(loc="center right")
    for axes in (top, middle, bottom):
        axes.axvline(ready_at, color="C3", lw=0.6, ls="--")
        axes.grid(True, lw=0.3)
    top.set_title(f"First wake-up at tt, {path.parts[-3]} bench, READY after {ready_at:.2f} us")

    caption(figure, f"{shown_path(path)}, {run_label(path, run_root)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, png)
    return []


# Loop gain of the summing amplifier

def read_loop(path):
    """Frequency, magnitude (dB) and phase (deg) of a wrdata file of tdb and tph.

    The deck writes without wr_singlescale or wr_vecnames, so every vector comes with its own
    frequency column and there is no header."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"can't be parsed ({error})", shown_path(path)) from None
    if table.shape[1] != 4 or len(table) < 2:
        raise DataError(f"{table.shape[1]} columns in {len(table)} rows, 4 columns (f dB f deg) expected", shown_path(path))
    if not np.allclose(table[:, 0], table[:, 2]) or np.any(np.diff(table[:, 0]) <= 0):
        raise DataError("frequency columns differ or don't rise", shown_path(path))
    return table[:, 0], table[:, 1], table[:, 3]


def phase_margin(frequency, magnitude, phase):
    """Unity-gain frequency and phase margin (deg, in (-180, 180]), or None without a 0 dB crossing."""
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not len(falls):
        return None
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    at_unity = phase[index] + share * (phase[index + 1] - phase[index])
    margin = 180 + at_unity
    margin -= 360 * math.floor((margin + 180) / 360)
    return 10 ** log_f, margin


def plot_loop(run_root, png):
    folder = Path(run_root) / COLUMN / "spec" / "loop"
    found, problems = {}, []
    for corner in CORNERS:
        path = folder / corner / "loop.txt"
        if path.is_file():
            found[corner] = read_loop(path)
        else:
            problems.append(f"{shown_path(path)}: data file not found")
    if not found:
        raise DataError("no loop.txt at any corner", shown_path(folder))

    plt = pyplot()
    from matplotlib.ticker import MultipleLocator
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (frequency, magnitude, phase) in found.items():
        crossing = phase_margin(frequency, magnitude, phase)
        label = corner if crossing is None else f"{corner}, {crossing[0] / 1e6:.2f} MHz, PM {crossing[1]:.1f} deg"
        top.semilogx(frequency, magnitude, lw=1, label=label)
        bottom.semilogx(frequency, phase, lw=1, label=corner)
    top.axhline(0, color="0.5", lw=0.6)
    bottom.axhline(-180, color="0.5", lw=0.6)
    bottom.yaxis.set_major_locator(MultipleLocator(90))
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Summing-amplifier loop gain, weights at zero")
    top.legend(loc="lower left")
    for axes in (top, bottom):
        axes.grid(True, which="both", lw=0.3)

    first = folder / next(iter(found)) / "loop.txt"
    corners = ",".join(found)
    caption(figure, f"{shown_path(folder)}/{{{corners}}}/loop.txt, {run_label(first, run_root)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, png)
    return problems


# Mismatch histogram

def read_figure(paths, name):
    """The first value printed as "name = value" in the first of paths that holds it, else None."""
    pattern = re.compile(FIGURE_LINE.format(name=re.escape(name)), re.MULTILINE)
    for path in paths:
        if path.is_file():
            found = pattern.search(path.read_text(errors="replace"))
            if found:
                return float(found.group(1))
    return None


def condition_text(sample_set):
    """tt_temp_-20_vdd_2.7 as tt, -20 C, 2.7 V."""
    words = sample_set.split("_")
    parts = [words[0]]
    for key, value in zip(words[1::2], words[2::2]):
        parts.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(key, f"{key} {value}"))
    return ", ".join(parts)


def plot_mismatch(run_root, png):
    folder = Path(run_root) / COLUMN / "spec" / "linearity"
    samples = []
    for path in folder.glob("*_sample_*") if folder.is_dir() else []:
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if match and path.is_dir():
            samples.append((match["set"], int(match["number"]), path))
    if not samples:
        raise DataError("no mismatch sample folders (*_sample_N)", shown_path(folder))
    samples.sort()

    errors, problems = [], []
    for _, _, path in samples:
        value = read_figure((path / "post.log", path / "run.log"), "mm_error_pct")
        if value is None:
            problems.append(f"{shown_path(path)}: no mm_error_pct in post.log or run.log")
        else:
            errors.append(value)
    if not errors:
        raise DataError("no sample holds mm_error_pct", shown_path(folder))
    errors = np.array(errors)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    top = max(1.2 * MISMATCH_LIMIT_PCT, float(errors.max()) + 0.5)
    axes.hist(errors, bins=np.arange(0, top + 0.5, 0.5), color="C0", edgecolor="white")
    axes.axvline(MISMATCH_LIMIT_PCT, color="C3", lw=1.2, label=f"limit {MISMATCH_LIMIT_PCT} % FS")
    within = int(np.count_nonzero(errors <= MISMATCH_LIMIT_PCT))
    sets = sorted({condition_text(sample_set) for sample_set, _, _ in samples})
    axes.set_title(f"Mismatch error, {len(errors)} samples at {'; '.join(sets)}, {within} within the limit")
    axes.set_xlabel("error against c w + d x w, offset included (% FS)")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(loc="upper right")
    axes.grid(True, lw=0.3)

    caption(figure, f"{shown_path(folder)}/*_sample_N/post.log, {len(samples)} folders, "
                    f"{run_label(samples[0][2], run_root)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, figure, png)
    return problems


# Layout picture

def plot_layout(gds, png):
    gds = require(gds)
    try:
        from layout.png import save_picture
    except ImportError as error:
        raise DataError(f"no KLayout module for the layout picture ({error})") from None
    save_picture(gds, png)
    return []


def plot_blocks(gds_dir, png):
    """Every drawn block at one scale, named with its size."""
    try:
        from layout.png import save_montage
    except ImportError as error:
        raise DataError(f"no KLayout module for the layout picture ({error})") from None
    import tempfile
    from PIL import Image
    blocks = [(name, require(Path(gds_dir) / f"{name}.gds")) for name in BLOCKS]
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "blocks.png"
        places = save_montage(blocks, raw, width=1600)
        with Image.open(raw) as image:
            picture = np.asarray(image.convert("RGB"))
    plt = pyplot()
    height, width = picture.shape[:2]
    figure = plt.figure(figsize=(width / 200, height / 200 + 0.4))
    axes = figure.add_axes([0, 0.05, 1, 0.95])
    axes.imshow(picture)
    axes.set_axis_off()
    sizes = {name: block_size(gds) for name, gds in blocks}
    for name, (x0, y0, x1, y1) in places.items():
        w, h = sizes[name]
        axes.text(x0, y1 + 4, f"{name} {w:.1f} x {h:.1f} um",
                  fontsize=5, va="top", ha="left", color="0.1")
    caption(figure, f"Drawn blocks at one scale, Activ, GatPoly and Metal1 to Metal4 shown; "
                    f"{shown_path(gds_dir)}/*.gds of {RUN_NAME or 'make layout in this checkout'}")
    save(plt, figure, png)
    return []


def block_size(gds):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


# Table of figures

@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    corners: tuple = ()
    source: str = ""
    block: str = ""
    values: dict = field(default_factory=dict)


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise DataError("file not found", shown_path(path)) from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"not valid TOML ({error})", shown_path(path)) from None


def load_configuration(config, root):
    """Name, corners and [[spec]] rows of a configuration, its included files' rows first."""
    data = read_toml(Path(root) / config)
    includes = data.get("include", [])
    parts = [read_toml(Path(root) / name) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append(data)

    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    cells = set(data.get("library", {}).get("cells", [])) | {cell["name"] for cell in data.get("cell", [])}
    library = data.get("library", {})
    drawn = [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if "layout" in library:
        drawn += [cell for cell in library.get("cells", []) if cell not in drawn]
    name = data.get("name", Path(config).stem)

    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            prefix = spec["figure"].split(".")[0]
            if prefix in SOURCES:
                source = SOURCES[prefix]
            elif prefix in benches and "deck" in benches[prefix]:
                source = deck_source(name, drawn)
            elif prefix in cells and prefix not in benches:
                source = CELL_SOURCE
            else:
                source = f"{prefix} bench"
            # a block's own configuration names the block beside every figure
            block = ", ".join(drawn) if name != COLUMN and drawn and not source.startswith("extracted") else ""
            if "corners" in spec:
                used = tuple(spec["corners"])
            elif source == CELL_SOURCE or "samples" in spec:
                used = ("tt",) if "tt" in corners else tuple(corners[:1])
            else:
                used = tuple(corners)
            rows.append(Row(
                name=spec["name"], about=spec.get("about", ""), figure=spec["figure"], unit=spec.get("unit", ""),
                minimum=spec.get("min"), maximum=spec.get("max"), stretch=bool(spec.get("stretch", False)),
                corners=used, source=source, block=block))
    return name, corners, rows


def read_values(path):
    """{row: [(where, value)]} from a spec/values.csv. An empty value is no figure."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DataError("file not found", shown_path(path)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"can't be read ({error})", shown_path(path)) from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    needed = ("row", "where", "value")
    if not header or any(name not in header for name in needed):
        raise DataError(f"line 1 is not a header naming {', '.join(needed)}", shown_path(path))
    columns = [header.index(name) for name in needed]

    values = {}
    for number, line in enumerate(reader, start=2):
        if not line:
            continue
        if len(line) != len(header):
            raise DataError(f"line {number}: {len(line)} fields where the header names {len(header)}", shown_path(path))
        row, where, text_value = (line[index].strip() for index in columns)
        if not text_value:
            continue
        try:
            value = float(text_value)
        except ValueError:
            raise DataError(f"line {number}: value '{text_value}' of row {row} is not a number", shown_path(path)) from None
        if not math.isfinite(value):
            raise DataError(f"line {number}: value '{text_value}' of row {row} is not finite", shown_path(path))
        values.setdefault(row, []).append((where, value))
    return values


def split_where(where, corners):
    """'tt temp=85' as ('tt', 'temp=85')."""
    corner, _, rest = where.partition(" ")
    corner = corner.rstrip(",")
    if corner not in corners:
        raise DataError(f"'{where}' names no corner of the configuration ({', '.join(corners)})")
    return corner, rest.strip(" ,")


def margin(row, value):
    """Distance inside the limits, negative outside. Rows without a limit have none."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides) if sides else None


def worst(row, entries):
    if row.minimum is None and row.maximum is None:
        return max(entries, key=lambda entry: abs(entry[1]))
    return min(entries, key=lambda entry: margin(row, entry[1]))


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is None and row.maximum is None:
        return f"reported in{unit}" if unit else "reported"
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    elif row.minimum is not None:
        text = f"at least {number(row.minimum)}{unit}"
    else:
        text = f"at most {number(row.maximum)}{unit}"
    return f"{text} (stretch)" if row.stretch else text


def status(row):
    measured = [value for entries in row.values.values() for _, value in entries]
    if not measured:
        text = "not run"
    elif row.minimum is None and row.maximum is None:
        text = "reported"
    elif any(margin(row, value) < 0 for value in measured):
        text = "missed"
    elif any(corner not in row.values for corner in row.corners):
        text = "incomplete"
    else:
        text = "met"
    return f"{text} (stretch)" if row.stretch and text not in ("not run", "reported") else text


def cell(row, corner):
    if corner in row.values:
        where, value = worst(row, row.values[corner])
        return f"{number(value)} ({where})" if where else number(value)
    return "not run" if corner in row.corners else ""


def escape(text):
    """Text safe in a table cell: no substitution, emphasis or reference markup."""
    text = re.sub(r"([\\`*|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def collect(configurations, root, run_root):
    """Every row with its figures, and the problems met on the way (missing files)."""
    tables, problems = [], []
    for config in configurations:
        name, corners, rows = load_configuration(config, root)
        run = Path(run_root) / name
        values_path = run / "spec" / "values.csv"
        values = {}
        if values_path.is_file():
            values = read_values(values_path)
        else:
            problems.append(f"{shown_path(values_path)}: data file not found")
        figures = {}
        report = run / "report.json"
        if report.is_file():
            try:
                figures = json.loads(report.read_text()).get("figures", {})
            except ValueError as error:
                raise DataError(f"not valid JSON ({error})", shown_path(report)) from None

        for row in rows:
            entries = values.get(row.name, [])
            # a figure of the drawn cell is in the report alone when the run had no spec check
            if not entries and row.source == CELL_SOURCE and isinstance(figures.get(row.figure), (int, float)):
                entries = [(row.corners[0], float(figures[row.figure]))]
            for where, value in entries:
                try:
                    corner, rest = split_where(where, corners)
                except DataError as error:
                    # a drawn cell's figure names the cell, not a corner ("the bounding box of synarray")
                    if row.source != CELL_SOURCE:
                        error.path = shown_path(values_path)
                        raise
                    corner, rest = row.corners[0], ""
                row.values.setdefault(corner, []).append((rest, value))
        tables.append((name, run, rows))
    return tables, problems


def render_table(tables, corners=CORNERS):
    runs = " and ".join(shown_path(run) for _, run, _ in tables)
    lines = [
        f".. Generated by doc/plots.py from {runs}; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        f"   :widths: 14 34 14 {' '.join('8' for _ in corners)} 8 10",
        "",
    ]
    header = ["Row", "Description", "Limit", *corners, "Met", "Source"]
    body = []
    for _, _, rows in tables:
        for row in rows:
            source = f"{row.source} ({row.block})" if row.block else row.source
            fields = [row.about, limit_text(row), *(cell(row, corner) for corner in corners), status(row), source]
            body.append([f"``{row.name}``", *(escape(text) for text in fields)])
    for fields in [header, *body]:
        for index, text in enumerate(fields):
            bullet = "   * - " if index == 0 else "     - "
            lines.append((bullet + text).rstrip())
    return "\n".join(lines) + "\n"


def write_table(run_root, out, root=ROOT, configurations=CONFIGURATIONS):
    tables, problems = collect(configurations, root, run_root)
    Path(out).write_text(render_table(tables))
    return problems


# Model parameters

def write_model_table(run_root, out):
    """The model bench's fitted parameters and figures at each corner, from its params.json files."""
    problems = []
    figures = {}
    sources = []
    for corner in CORNERS:
        path = Path(run_root) / COLUMN / "spec/model" / corner / "params.json"
        if not path.is_file():
            problems.append(f"{shown_path(path)}: data file not found")
            continue
        try:
            figures[corner] = json.loads(path.read_text())["extra"]["figures"]
        except (OSError, ValueError, KeyError) as error:
            raise DataError(f"no figures in the parameter file ({error})", shown_path(path)) from None
        sources.append(shown_path(path))

    lines = [
        f".. Generated by doc/plots.py from {', '.join(sources) or 'no model run'}; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 46 14 10 10 10",
        "",
        "   * - Parameter",
        "     - Unit",
    ] + [f"     - {corner}" for corner in CORNERS]
    for name, label, unit, digits in MODEL_FIGURES:
        lines += [f"   * - {label}", f"     - {unit}"]
        for corner in CORNERS:
            value = figures.get(corner, {}).get(name)
            lines.append(f"     - {value:.{digits}f}" if isinstance(value, (int, float)) else "     - not run")
    Path(out).write_text("\n".join(lines) + "\n")
    return problems


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Datasheet plots and table of figures from the sign-off runs.")
    parser.add_argument("run_root", nargs="?", default=str(RUNS), help="folder of the runs (default: build/signoff)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs and the table (default: doc)")
    parser.add_argument("--gds", default=str(GDS), help="drawn synapse array for the layout picture (default: build/gds/synarray.gds)")
    parser.add_argument("--run", help="name of the run for the captions, e.g. 'CI run of commit 1234abc'")
    arguments = parser.parse_args(argv)
    global RUN_NAME
    RUN_NAME = arguments.run
    run_root, out = Path(arguments.run_root), Path(arguments.out)

    jobs = [
        ("plot_grid.png", lambda png: plot_grid(run_root, png)),
        ("plot_wakeup.png", lambda png: plot_wakeup(run_root, png)),
        ("plot_loop.png", lambda png: plot_loop(run_root, png)),
        ("plot_mismatch.png", lambda png: plot_mismatch(run_root, png)),
        ("plot_model.png", lambda png: plot_model(run_root, png)),
        ("synarray_layout.png", lambda png: plot_layout(arguments.gds, png)),
        ("layout_blocks.png", lambda png: plot_blocks(Path(arguments.gds).parent, png)),
        (TABLE, lambda path: write_table(run_root, path)),
        (MODEL_TABLE, lambda path: write_model_table(run_root, path)),
    ]
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name, job in jobs:
        target = out / name
        try:
            problems = job(target)
        except (DataError, ImportError, OSError) as error:
            print(f"{PROGRAM}: error: {name} not written: {error}", file=sys.stderr)
            failed += 1
            continue
        for problem in problems:
            print(f"{PROGRAM}: error: {name} is incomplete: {problem}", file=sys.stderr)
        failed += bool(problems)
        print(f"{shown_path(target)}" + (" (incomplete)" if problems else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
