"""tools/pattern.py: read-back, tap and cell errors on made-up pattern records with known answers."""

import numpy as np
import pytest

from tools import pattern
from tools.rawdata import DataError, write_columns
from tools.writes import PATTERN, stored_code

PERIOD = 1e-6
VDD, VLOGIC, VREF = 3.3, 1.2, 1.65
LSB = 5.77e-3
READ_START, READ_OFFSET = 17.25e-6, 0.9e-6
CODES = [stored_code(code) for code in PATTERN]


def record(codes=CODES, read_codes=CODES, cell_shift=None, tap_shift=None, lsb=LSB):
    """A pattern record: reads from READ_START, cell k strobed in the low half of period 18 + k."""
    time = np.arange(0, 35e-6, 5e-9)
    data = {"time": time, "vref": np.full_like(time, VREF)}
    data["clk"] = np.where((time % PERIOD) < PERIOD / 2, VLOGIC, 0.0)
    tap = np.full_like(time, VREF)
    for bit in range(pattern.CODE_BITS):
        data[f"rdata{bit}"] = np.zeros_like(time)
    for cell in range(16):
        start = READ_START + cell * PERIOD
        inside = (time >= start) & (time < start + PERIOD)
        value = read_codes[cell] & 0x7F
        for bit in range(pattern.CODE_BITS):
            data[f"rdata{bit}"][inside] = VLOGIC * ((value >> bit) & 1)
    for cell in range(16):
        low = (18 + cell) * PERIOD + PERIOD / 2
        strobe = (time >= low) & (time < low + PERIOD / 2)
        data[f"ws{cell}"] = np.where(strobe, VDD, 0.0)
        level = VREF + lsb * codes[cell] + (tap_shift or {}).get(cell, 0.0)
        tap[(time >= low - PERIOD / 2) & (time < low + PERIOD / 2)] = level
        data[f"vw{cell}"] = np.where(time >= low, level + (cell_shift or {}).get(cell, 0.0), VREF)
    data["tap"] = tap
    return data


def run(data):
    return pattern.measure(data, CODES, READ_START, READ_OFFSET, VDD, VLOGIC)


def test_clean_pattern_has_no_errors():
    got = run(record())
    assert (got["read_errors"], got["tap_errors"], got["cell_errors"]) == (0, 0, 0)
    assert got["lsb_mv"] == pytest.approx(5.77, rel=1e-3)
    assert abs(got["tap_offset_mv"]) < 0.01


def test_lsb_follows_the_string():
    assert run(record(lsb=2 * LSB))["lsb_mv"] == pytest.approx(11.54, rel=1e-3)


def test_wrong_read_back_counts_once():
    codes = list(CODES)
    codes[5] = -codes[5]
    assert run(record(read_codes=codes))["read_errors"] == 1


def test_cell_half_an_lsb_off_counts():
    assert run(record(cell_shift={3: 0.6 * LSB}))["cell_errors"] == 1
    assert run(record(cell_shift={3: -0.6 * LSB, 9: 0.3 * LSB}))["cell_errors"] == 1
    assert run(record(cell_shift={3: 0.4 * LSB}))["cell_errors"] == 0


def test_tap_off_the_line_counts():
    got = run(record(tap_shift={7: LSB}, cell_shift=None))
    assert got["tap_errors"] == 1


def test_swapped_codes_show_as_tap_errors():
    codes = list(CODES)
    codes[0], codes[1] = codes[1], codes[0]
    assert run(record(codes=codes, read_codes=CODES))["tap_errors"] >= 2


def test_cell_never_strobed_fails():
    data = record()
    data["ws4"] = np.zeros_like(data["time"])
    with pytest.raises(DataError, match="cell 4 is never strobed"):
        run(data)


def test_read_after_the_record_fails():
    data = record()
    with pytest.raises(DataError, match="falls after the record"):
        pattern.measure(data, CODES, 30e-6, READ_OFFSET, VDD, VLOGIC)


def test_missing_column_fails(tmp_path, capsys):
    data = record()
    del data["vw15"]
    names = [name for name in pattern.columns() if name in data]
    write_columns(tmp_path / pattern.DATA_FILE, {name: data[name] for name in names})
    status = pattern.main(["--dir", str(tmp_path), "--read-start", "17.25e-6", "--read-offset", "0.9e-6",
                           "--vdd", "3.3", "--vlogic", "1.2"])
    assert status != 0
    assert "vw15" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / pattern.DATA_FILE).write_text("time clk\n0 1 2\n")
    status = pattern.main(["--dir", str(tmp_path), "--read-start", "17.25e-6", "--read-offset", "0.9e-6",
                           "--vdd", "3.3", "--vlogic", "1.2"])
    assert status != 0
    assert "pattern" in capsys.readouterr().err


def test_whole_file_round_trip(tmp_path, capsys):
    data = record(cell_shift={2: LSB})
    write_columns(tmp_path / pattern.DATA_FILE, {name: data[name] for name in pattern.columns()})
    status = pattern.main(["--dir", str(tmp_path), "--read-start", "17.25e-6", "--read-offset", "0.9e-6",
                           "--vdd", "3.3", "--vlogic", "1.2"])
    assert status == 0
    out = capsys.readouterr().out
    assert "pattern_errors = 1" in out


def test_strobe_at_the_end_of_the_record_is_passed_over():
    data = record()
    late = data["time"] >= data["time"][-1] - 100e-9
    data["ws4"] = np.where(late, VDD, data["ws4"])
    data["ws4"][-1] = 0.0
    assert run(data)["cell_errors"] == 0
    data["ws4"] = np.where(late, VDD, 0.0)
    data["ws4"][-1] = 0.0
    with pytest.raises(DataError, match="only strobe ends too close"):
        run(data)
