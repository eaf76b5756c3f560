import pytest

from tools import capbalance
from tools.rawdata import DataError


def netlist(path, bus=(100e-15, 103e-15), tails=None, cell="synarray", extra=""):
    tails = tails or [(10e-15, 10e-15)] * 8
    lines = [f"* {cell}, extracted", f".subckt {cell} VREF VSS"]
    lines.append("X0 ta0 VIN0 dn VSS sg13_hv_nmos w=2u l=4u")
    lines.append(f"Cw0 dp VSS {bus[0] / 2:g}")
    lines.append(f"Cw1 dp VREF {bus[0] / 2 * 1e15:g}f")
    lines.append(f"Cw2 dn VSS {bus[1]:g}")
    for index, (ta, tb) in enumerate(tails):
        lines.append(f"Ca{index} ta{index} VSS {ta:g}")
        lines.append(f"Cb{index} tb{index} VSS {tb * 1e12:g}p")
    lines.append(extra)
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_difference(tmp_path):
    buses, (dp, dn), tails = capbalance.measure(netlist(tmp_path / "a.spice"))
    assert dp == pytest.approx(100e-15)
    assert dn == pytest.approx(103e-15)
    assert buses == pytest.approx(3.0)
    assert all(pct == pytest.approx(0) for pct, _ in tails)


def test_difference_is_symmetric_in_the_nets(tmp_path):
    first, _, _ = capbalance.measure(netlist(tmp_path / "a.spice", bus=(100e-15, 120e-15)))
    second, _, _ = capbalance.measure(netlist(tmp_path / "b.spice", bus=(120e-15, 100e-15)))
    assert first == pytest.approx(20.0) and second == pytest.approx(20.0)


@pytest.mark.parametrize("worst", [2, 6])
def test_worst_tail_is_printed_whichever_side_is_heavier(tmp_path, capsys, worst):
    tails = [(10e-15, 10.1e-15)] * 8
    tails[worst] = (13e-15, 10e-15) if worst == 2 else (10e-15, 13e-15)
    path = netlist(tmp_path / "a.spice", tails=tails)
    assert capbalance.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "ta_tb_wiring_pct = 30" in out
    assert "dp_dn_wiring_pct = 3" in out


def test_coupling_counts_on_both_nets(tmp_path):
    path = netlist(tmp_path / "a.spice", extra="Cw9 dp dn 10f")
    buses, (dp, dn), _ = capbalance.measure(path)
    assert dp == pytest.approx(110e-15) and dn == pytest.approx(113e-15)


def test_missing_net_fails(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt synarray A\nCw0 dp VSS 1f\n.ends\n")
    with pytest.raises(DataError, match="net dn has no wiring capacitance"):
        capbalance.measure(path)


def test_garbled_value_fails(tmp_path):
    path = netlist(tmp_path / "a.spice", extra="Cw9 dp dn lots")
    with pytest.raises(DataError, match="is not a number"):
        capbalance.measure(path)


def test_wrong_cell_and_missing_file_fail(tmp_path, capsys):
    path = netlist(tmp_path / "a.spice", cell="other")
    with pytest.raises(DataError, match="no subcircuit synarray"):
        capbalance.measure(path)
    assert capbalance.main([str(tmp_path / "none.spice")]) == 1
    assert "file not found" in capsys.readouterr().err


def test_schematic_without_capacitors_fails(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(".subckt synarray A\nX0 dp g s VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(DataError, match="holds no capacitor"):
        capbalance.measure(path)
