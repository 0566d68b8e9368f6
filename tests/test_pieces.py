# Piece extraction tests

from pathlib import Path

import pytest

from tagref.model_bench import TAPS, Core, tree_path
from tagref.pieces import PieceError, read_cell, resistor_path, series_piece

CASES = Path(__file__).parent / "cases"


def cells():
    return (CASES / "model_cells.spice").read_text()


def names(devices):
    return [device.name for device in devices]


# Reading a cell

def test_read_joins_continuations_and_drops_comments():
    ports, devices = read_cell(cells(), "tagref_core")
    assert ports[:3] == ("VDD", "VSS", "IBIAS")
    assert ports[-1] == "TAP31"
    part = next(device for device in devices if device.name == "XRC2")
    assert part.params == ("w=0.5u", "l=38.5u")
    assert "Cw0" not in names(devices)
    assert next(device for device in devices if device.name == "XRS1").line() == "XRS1 sh1 elem VSS rppd w=0.5u l=75u"


def test_missing_cell_fails():
    with pytest.raises(PieceError, match="no subcircuit"):
        read_cell(cells(), "tagref_other")


def test_cell_without_ends_fails():
    with pytest.raises(PieceError, match="no .ends"):
        read_cell(cells().split(".ends tagref_core")[0], "tagref_core")


# Chains

def test_chains_follow_the_strips():
    core = Core(cells())
    assert names(core.summing) == ["XRSH1", "XRS1"]
    assert len(core.units) == 31
    assert [names(unit) for unit in core.units[:3]] == [["XRU1h", "XRU1"], ["XRU2"], ["XRU3"]]
    assert names(core.units[-1]) == ["XRU31"]
    assert core.node == "elem" and core.gate == "g" and core.degeneration == "nr"
    assert names(core.upper) == ["XRA1", "XRA2"]
    assert names(core.lower) == ["XRB1"]
    assert names(core.core_resistor) == ["XRCh", "XRC1", "XRC2"]


def test_branching_chain_fails():
    text = cells().replace("XRCh nr", "XRX rc0 VSS VSS rppd w=0.5u l=75u\nXRCh nr")
    with pytest.raises(PieceError, match="chain"):
        Core(text)


def test_missing_chain_fails():
    _, devices = read_cell(cells(), "tagref_core")
    with pytest.raises(PieceError, match="no chain"):
        resistor_path(devices, "TAP0", "TAP2", TAPS)


def test_series_piece_joins_end_to_end():
    core = Core(cells())
    lines = series_piece(core.core_resistor, "top", "0", "rc")
    assert lines[0].split()[1:4] == ["top", "rc_1", "0"]
    assert lines[2].split()[1:4] == ["rc_2", "0", "0"]


# Pieces

def test_element_found_at_the_foot_of_the_summing_resistor():
    # M_S is written source first, and M1 and the cascode-bias sink also sit on VSS
    core = Core(cells())
    assert core.element.name == "XMS"


def test_second_element_fails():
    text = cells().replace("XRA1 elem", "XMX elem g VSS VSS sg13_lv_nmos w=1u l=1u\nXRA1 elem")
    with pytest.raises(PieceError, match="found 2"):
        Core(text)


def test_missing_tap_fails():
    text = cells().replace(" TAP17 TAP18", " TAP18", 1)
    with pytest.raises(PieceError, match="TAP17"):
        Core(text)


# Pieces

def test_bias_piece_drops_the_summing_side():
    core = Core(cells())
    lines, ports = core.bias_lines()
    body = " ".join(line.split()[0] for line in lines[1:-1])
    assert "TAP0" not in ports and "TAP31" in ports
    for name in ("XRSH1", "XRU1h", "XRU2", "XRU31", "XMS", "XRA1", "XRB1", "XCM", "XRD", "XMD"):
        assert f" {name} " not in f" {body} "
    for name in ("XM1", "XM2a", "XRCh", "XMPCS"):
        assert f" {name} " in f" {body} "


def test_bias_piece_refuses_a_stray_tap():
    text = cells().replace("XMPS ps PG VDD", "XMPS TAP3 PG VDD")
    with pytest.raises(PieceError, match="XMPS"):
        Core(text).bias_lines()


def test_element_probe_takes_the_drain():
    lines = Core(cells()).element_lines()
    assert lines[0] == ".subckt tagref_core_element elem TM g VSS"
    assert lines[1] == "XMS VSS g TM VSS sg13_lv_nmos w=12u l=20u"


# Switch tree

def test_tree_path_from_the_centre_tap():
    assert names(tree_path(cells())) == ["XMT0_16", "XMT1_8", "XMT2_4", "XMT3_2", "XMT4_1"]


def test_tree_path_from_the_bottom_and_the_top():
    assert names(tree_path(cells(), "TAP0")) == ["XMT0_0", "XMT1_0", "XMT2_0", "XMT3_0", "XMT4_0"]
    assert names(tree_path(cells(), "TAP31")) == ["XMT0_31", "XMT1_15", "XMT2_7", "XMT3_3", "XMT4_1"]


def test_tree_path_never_runs_through_another_tap():
    # With its own level-0 switch cut, tap 16 reaches VREF only through tap 17
    text = cells().replace("XMT0_16 TAP16 sel0_n l0_8", "XMT0_16 TAP16 sel0_n TAP17")
    with pytest.raises(PieceError, match="no switch path from TAP16"):
        tree_path(text)


def test_tree_without_vref_fails():
    with pytest.raises(PieceError, match="VREF"):
        tree_path(cells().replace(" TAP31 VREF\n", " TAP31\n"))
