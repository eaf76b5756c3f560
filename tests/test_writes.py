"""tools/writes.py: the committed stimulus files are its output, and its codes reach the pins."""

import re

import pytest

from tools import writes

ROOT = writes.Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("bench", sorted(writes.BENCHES))
def test_committed_stimulus_is_generated(tmp_path, bench):
    fresh = tmp_path / f"{bench}.inc"
    assert writes.main([bench, str(fresh)]) == 0
    assert fresh.read_text() == (ROOT / "benches" / f"{bench}_writes.inc").read_text()


def test_stored_code_keeps_minus_64_as_minus_63():
    assert writes.stored_code(-64) == -63
    assert writes.stored_code(63) == 63
    with pytest.raises(writes.StimulusError):
        writes.stored_code(64)


def test_bits_in_both_forms():
    assert writes.bits(-63, 7, signed=True) == [1, 0, 0, 0, 0, 0, 1]
    assert writes.bits(5, 4, signed=False) == [0, 1, 0, 1]
    with pytest.raises(writes.StimulusError):
        writes.bits(16, 4, signed=False)


def level_at(lines, name, time):
    """Logic level of source V<name> at time, from its PWL points."""
    line = next(line for line in lines if line.startswith(f"V{name} "))
    tokens = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(tokens[k]), tokens[k + 1] != "0") for k in range(0, len(tokens), 2)]
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return int(level)


def test_write_reaches_its_pins_one_edge_early():
    lines = writes.stimulus(4, 1, [(2, 9, -42)])
    # set a quarter period into period 2, sampled at the rising edge at 3 us
    at = 2.9e-6
    assert level_at(lines, "WE", at) == 1
    assert [level_at(lines, f"WADDR{k}", at) for k in (3, 2, 1, 0)] == [1, 0, 0, 1]
    assert [level_at(lines, f"WDATA{k}", at) for k in range(6, -1, -1)] == writes.bits(-42, 7, signed=True)
    assert level_at(lines, "WE", 1.9e-6) == 0
    assert level_at(lines, "RST", 0.5e-6) == 1 and level_at(lines, "RST", 1.5e-6) == 0


def test_clashing_periods_fail():
    with pytest.raises(writes.StimulusError):
        writes.stimulus(4, 1, [(2, 1, 3)], reads=[(2, 1)])
    with pytest.raises(writes.StimulusError):
        writes.stimulus(4, 2, [(1, 1, 3)])
