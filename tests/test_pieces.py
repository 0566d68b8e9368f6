# Piece extraction tests

from pathlib import Path

import pytest

from tagref.model_bench import Core, switch_devices
from tagref.pieces import PieceError, read_cell, resistor_path, series_piece

CASES = Path(__file__).parent / "cases"


def cells():
    return (CASES / "model_cells.spice").read_text()


def names(devices):
    return [device.name for device in devices]


# Reading a cell

def test_read_joins_continuations_and_drops_comments():
    ports, devices = read_cell(cells(), "tagref_core")
    assert ports[:3] == ("VDD", "VSS", "VREF")
    part = next(device for device in devices if device.name == "XRC2")
    assert part.params == ("w=0.5u", "l=38.5u")
    assert "Cw0" not in names(devices)
    assert next(device for device in devices if device.name == "XRS1").line() == "XRS1 sh1 T5 VSS rppd w=0.5u l=75u"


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
    assert [names(segment) for segment in core.segments] == [["XRL16h", "XRL16"], ["XRL8"], ["XRL4"], ["XRL2"], ["XRL1"]]
    assert core.gate == "g" and core.degeneration == "nr"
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
        resistor_path(devices, "VREF", "T0", ("T5",))


def test_series_piece_joins_end_to_end():
    core = Core(cells())
    lines = series_piece(core.core_resistor, "top", "0", "rc")
    assert lines[0].split()[1:4] == ["top", "rc_1", "0"]
    assert lines[2].split()[1:4] == ["rc_2", "0", "0"]


# Pieces

def test_bias_piece_drops_the_summing_side():
    core = Core(cells())
    lines, ports = core.bias_lines()
    body = " ".join(line.split()[0] for line in lines[1:-1])
    assert "T0" not in ports
    for name in ("XRSH1", "XRL8", "XMS", "XRA1", "XRB1", "XCM", "XRD", "XMD"):
        assert f" {name} " not in f" {body} "
    for name in ("XM1", "XM2a", "XRCh", "XMPCS"):
        assert f" {name} " in f" {body} "


def test_bias_piece_refuses_a_stray_tap():
    text = cells().replace("XMPS ps PG VDD", "XMPS T3 PG VDD")
    with pytest.raises(PieceError, match="XMPS"):
        Core(text).bias_lines()


def test_element_probe_takes_the_drain():
    lines = Core(cells()).element_lines()
    assert lines[1] == "XMS VSS g TM VSS sg13_lv_nmos w=12u l=20u"


def test_switches_found_by_segment():
    switches = switch_devices(cells())
    assert {units: device.name for units, device in switches.items()} == {16: "XMS4", 8: "XMS3", 4: "XMS2", 2: "XMS1", 1: "XMS0"}


def test_missing_switch_fails():
    with pytest.raises(PieceError, match="2"):
        switch_devices(cells().replace("XMS1 T2 gate1 T1", "XMS1 T2 gate1 T0"))
