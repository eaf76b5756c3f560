import contextlib
import importlib.util
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LAYERS = {
    "Activ": rules.ACTIV,
    "pSD": rules.PSD,
    "NWell": rules.NWELL,
    **rules.METAL,
}

FIGURE = re.compile(r"^(\w+) = (\d+)$")


# drawing and running

def draw(path, shapes, tied=True):
    """Write a GDS with one top cell holding boxes given in um per layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    shapes = {name: list(boxes) for name, boxes in shapes.items()}

    # A tied N+ area far from everything, so metal cases have Activ to pass LU.b.
    if tied:
        shapes.setdefault("Activ", []).extend([(-500, -500, -499, -499), (-497, -500, -496, -499)])
        shapes.setdefault("pSD", []).append((-497.1, -500.1, -495.9, -498.9))

    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *extra):
    """Run the script in-process and return its exit code, figures and error text."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = rules.main([str(path), *extra])
    return code, figures(out.getvalue()), err.getvalue()


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output line {line!r}"
        found[match.group(1)] = int(match.group(2))
    return found


def measured(path, *extra):
    code, found, err = run(path, *extra)
    assert code == 0, err
    return found


def ptap(x, y):
    """A 1 um Activ square with a pSD cover, lower left corner at (x, y)."""
    return {"Activ": [(x, y, x + 1, y + 1)], "pSD": [(x - 0.1, y - 0.1, x + 1.1, y + 1.1)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


NPLUS = {"Activ": [(0, 0, 1, 1)]}


# LU.b

# The tie is placed by its distance from the far side of the N+ area, because
# every part of the area must be within reach.

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
def test_tie_distance_at_limit(tmp_path, axis, distance, expected):
    x, y = (distance, 0) if axis == "x" else (0, distance)
    path = draw(tmp_path / "lu.gds", merge(NPLUS, ptap(x, y)), tied=False)
    assert measured(path)["lu_b_violations"] == expected


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (14.5, 1)])
def test_tie_distance_is_euclidean(tmp_path, offset, expected):
    # corner to corner 19.80 um and 20.51 um, both within 20 um along x and y
    path = draw(tmp_path / "lu.gds", merge(NPLUS, ptap(offset, offset)), tied=False)
    assert measured(path)["lu_b_violations"] == expected


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    path = draw(tmp_path / "lu.gds", merge(NPLUS, {"NWell": [(-1, -1, 2, 2)]}), tied=False)
    assert measured(path)["lu_b_violations"] == 0


def test_ptap_inside_nwell_is_no_tie(tmp_path):
    shapes = merge(NPLUS, ptap(5, 0), {"NWell": [(4, -1, 7, 2)]})
    path = draw(tmp_path / "lu.gds", shapes, tied=False)
    assert measured(path)["lu_b_violations"] == 1


def test_nplus_without_any_tie(tmp_path):
    path = draw(tmp_path / "lu.gds", {"Activ": [(0, 0, 1, 1), (100, 0, 101, 1)]}, tied=False)
    assert measured(path)["lu_b_violations"] == 2


def test_far_part_of_long_nplus_is_one_violation(tmp_path):
    shapes = merge({"Activ": [(0, 0, 60, 1)]}, ptap(-2, 0))
    path = draw(tmp_path / "lu.gds", shapes, tied=False)
    assert measured(path)["lu_b_violations"] == 1


@pytest.mark.parametrize("inner, expected", [(30, 0), (50, 1)])
def test_guard_ring_hole_is_kept(tmp_path, inner, expected):
    half = inner / 2
    ring = [
        (-half - 2, -half - 2, half + 2, -half),
        (-half - 2, half, half + 2, half + 2),
        (-half - 2, -half, -half, half),
        (half, -half, half + 2, half),
    ]
    # pSD covers the ring and leaves the centre N+ open
    cover = [
        (-half - 2.1, -half - 2.1, half + 2.1, -1),
        (-half - 2.1, 1, half + 2.1, half + 2.1),
        (-half - 2.1, -1, -1, 1),
        (1, -1, half + 2.1, 1),
    ]
    shapes = {"Activ": ring + [(-0.5, -0.5, 0.5, 0.5)], "pSD": cover}
    path = draw(tmp_path / "lu.gds", shapes, tied=False)
    assert measured(path)["lu_b_violations"] == expected


# wide-metal spacing

def lines(layer, width, space, run=2.0, neighbour=0.2, neighbour_run=None):
    """A line of the given width with a neighbour line above it."""
    neighbour_run = run if neighbour_run is None else neighbour_run
    start = (run - neighbour_run) / 2
    return {
        layer: [
            (0, 0, run, width),
            (start, width + space, start + neighbour_run, width + space + neighbour),
        ]
    }


@pytest.mark.parametrize("space, expected", [(0.23, 0), (0.21, 1)])
def test_metal1_wide_line(tmp_path, space, expected):
    found = measured(draw(tmp_path / "m1.gds", lines("Metal1", 0.5, space)))
    assert found["m1_wide_spacing_violations"] == expected
    assert found["wide_spacing_violations"] == expected


def test_metal1_narrow_line_passes(tmp_path):
    found = measured(draw(tmp_path / "m1.gds", lines("Metal1", 0.25, 0.21)))
    assert found["wide_spacing_violations"] == 0


@pytest.mark.parametrize("run_length, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_parallel_run(tmp_path, run_length, expected):
    shapes = lines("Metal1", 0.5, 0.21, neighbour_run=run_length)
    found = measured(draw(tmp_path / "m1.gds", shapes))
    assert found["m1_wide_spacing_violations"] == expected


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("space, expected", [(0.25, 0), (0.23, 1)])
def test_upper_metal_wide_line(tmp_path, layer, space, expected):
    found = measured(draw(tmp_path / "mx.gds", lines(layer, 0.5, space)))
    assert found["mx_wide_spacing_violations"] == expected
    assert found["wide_spacing_violations"] == expected


def test_two_wide_lines_count_once(tmp_path):
    shapes = lines("Metal1", 0.5, 0.21, neighbour=0.5)
    found = measured(draw(tmp_path / "m1.gds", shapes))
    assert found["m1_wide_spacing_violations"] == 1


def test_notch_beside_wide_line(tmp_path):
    # a narrow finger standing on a wide bar, 0.21 um from a wide arm
    shapes = {"Metal1": [(0, 0, 3, 0.5), (0, 0.5, 0.2, 3), (0.41, 0.5, 3, 2)]}
    found = measured(draw(tmp_path / "m1.gds", shapes))
    assert found["m1_wide_spacing_violations"] == 1


@pytest.mark.parametrize("layer, group", [("Metal1", "m1_wide10"), ("Metal3", "mx_wide10")])
@pytest.mark.parametrize("space, expected", [(0.61, 0), (0.59, 1)])
def test_ten_micron_line(tmp_path, layer, group, space, expected):
    shapes = lines(layer, 12.0, space, run=12.0, neighbour=0.5)
    found = measured(draw(tmp_path / "wide10.gds", shapes))
    assert found[f"{group}_spacing_violations"] == expected
    assert found["wide_spacing_violations"] == expected


@pytest.mark.parametrize("space, expected", [(5.1, 0), (4.9, 1)])
def test_topmetal2_wide_line(tmp_path, space, expected):
    shapes = lines("TopMetal2", 6.0, space, run=60.0, neighbour=2.0)
    found = measured(draw(tmp_path / "tm2.gds", shapes))
    assert found["topmetal2_wide_spacing_violations"] == expected
    assert found["wide_spacing_violations"] == expected


def test_all_figures_printed(tmp_path):
    found = measured(draw(tmp_path / "empty.gds", {}))
    assert set(found) == {
        "lu_b_violations",
        "m1_wide_spacing_violations",
        "mx_wide_spacing_violations",
        "m1_wide10_spacing_violations",
        "mx_wide10_spacing_violations",
        "topmetal2_wide_spacing_violations",
        "wide_spacing_violations",
    }
    assert set(found.values()) == {0}


def test_cells_placed_in_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    device = layout.create_cell("device")
    metal1 = layout.layer(*rules.METAL["Metal1"])
    activ = layout.layer(*rules.ACTIV)
    psd = layout.layer(*rules.PSD)

    # three wide lines in an array, each 0.21 um from a narrow line in the top cell
    line.shapes(metal1).insert(db.DBox(0, 0, 2, 0.5))
    step = db.Vector(10000, 0)
    top.insert(db.CellInstArray(line.cell_index(), db.Trans(), step, db.Vector(0, 10000), 3, 1))
    for column in range(3):
        top.shapes(metal1).insert(db.DBox(10 * column, 0.71, 10 * column + 2, 0.91))

    # one N+ area within reach of the top cell's tie, one placed far away
    device.shapes(activ).insert(db.DBox(0, 0, 1, 1))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(0, -100000))))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(100000, -100000))))
    top.shapes(activ).insert(db.DBox(19.9, -100, 20.9, -99))
    top.shapes(psd).insert(db.DBox(19.8, -100.1, 21, -98.9))

    path = tmp_path / "hier.gds"
    layout.write(str(path))
    found = measured(path)
    assert found["m1_wide_spacing_violations"] == 3
    assert found["lu_b_violations"] == 1


# inputs that cannot be measured

def assert_refused(code, found, err, words):
    assert code != 0
    assert found == {}
    assert len(err.strip().splitlines()) == 1
    assert words in err


def test_missing_file(tmp_path):
    assert_refused(*run(tmp_path / "none.gds"), "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(7, 256)) * 8)
    assert_refused(*run(path), "not a GDS")


def test_truncated_gds(tmp_path):
    path = draw(tmp_path / "whole.gds", lines("Metal1", 0.5, 0.21))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    assert_refused(*run(cut), "unreadable GDS")


def test_no_top_cell(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    assert_refused(*run(path), "no top cell")


def test_several_top_cells(tmp_path):
    path = draw(tmp_path / "two.gds", lines("Metal1", 0.5, 0.21))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))

    assert_refused(*run(path), "--top")
    assert measured(path, "--top", "top")["m1_wide_spacing_violations"] == 1
    assert_refused(*run(path, "--top", "nocell"), "no cell named nocell")


def test_no_activ(tmp_path):
    path = draw(tmp_path / "metal.gds", lines("Metal1", 0.5, 0.21), tied=False)
    assert_refused(*run(path), "no Activ")


# command line as the sign-off bench runs it

def bench(*argv):
    env = dict(os.environ, SIGNOFF_TOP="nocell", SIGNOFF_CORNER="ss", SIGNOFF_GDS="none.gds")
    return subprocess.run(
        [sys.executable, "layout/rules.py", *argv],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )


def test_command_line_with_signoff_environment(tmp_path):
    result = bench(str(draw(tmp_path / "m1.gds", lines("Metal1", 0.5, 0.21))))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["m1_wide_spacing_violations"] == 1
    assert found["lu_b_violations"] == 0


def test_command_line_refuses_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)) * 4)
    result = bench(str(path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_line_refuses_missing_file(tmp_path):
    result = bench(str(tmp_path / "none.gds"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# layer numbers

def test_layer_numbers_match_kit():
    lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not lyp.is_file():
        pytest.skip("SG13G2 layer properties not installed")
    text = lyp.read_text()
    for name, (layer, datatype) in LAYERS.items():
        assert f"<name>{name}.drawing</name>\n    <source>{layer}/{datatype}</source>" in text


# extracted netlist of the measured cell

def test_netlist_holding_the_top_cell(tmp_path):
    gds = draw(tmp_path / "case.gds", {"Activ": [(0, 0, 1, 1)], "pSD": [(-0.1, 1.9, 1.1, 3.1)]})
    (tmp_path / "top.spice").write_text("* extracted\n.SUBCKT top A B\nR1 A B 1k\n.ENDS\n")
    code, found, err = run(gds, "--netlist", str(tmp_path / "top.spice"))
    assert code == 0, err
    assert found["lu_b_violations"] == 1


@pytest.mark.parametrize("text", ["* extracted\n.subckt other A B\n.ends\n", ""])
def test_netlist_without_the_top_cell(tmp_path, text):
    gds = draw(tmp_path / "case.gds", {"Activ": [(0, 0, 1, 1)]})
    (tmp_path / "other.spice").write_text(text)
    assert_refused(*run(gds, "--netlist", str(tmp_path / "other.spice")), "no subcircuit top")


def test_missing_netlist(tmp_path):
    gds = draw(tmp_path / "case.gds", {"Activ": [(0, 0, 1, 1)]})
    assert_refused(*run(gds, "--netlist", str(tmp_path / "none.spice")), "netlist can't be read")
