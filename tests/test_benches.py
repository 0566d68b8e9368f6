# Bench netlist handling tests

from pathlib import Path

import pytest

from tagref.loop_bench import NetlistError as ProbeError
from tagref.loop_bench import probe_core
from tagref.stress_bench import DECK, NetlistError, gate_lines, lv_devices, read_subcircuits, stress_expressions

CASES = Path(__file__).parent / "cases"


def small_netlist():
    return (CASES / "probe_core.spice").read_text()


# Loop probe

def test_probe_moves_only_the_copied_gates():
    probed, moved = probe_core(small_netlist())
    assert moved == 2
    assert "XM2a PG NG_LOOP nr VSS" in probed
    assert "XM2b PG NG_LOOP nr VSS" in probed
    assert "XM1 NG NG VSS VSS" in probed
    assert probed.splitlines()[0].endswith("T5 NG_LOOP")


def test_probe_keeps_a_diode_written_source_first():
    text = small_netlist().replace("XM1 NG NG VSS VSS", "XM1 VSS NG NG VSS")
    probed, moved = probe_core(text)
    assert moved == 2
    assert "XM1 VSS NG NG VSS" in probed


def test_probe_without_core_fails():
    with pytest.raises(ProbeError):
        probe_core(".subckt other A B\n.ends other\n")


def test_probe_without_gates_fails():
    with pytest.raises(ProbeError):
        probe_core(".subckt tagref_core VDD VSS PG NG\nXR1 PG NG VSS rppd w=1u l=1u\n.ends tagref_core\n")


# Stress watch list

def test_lv_devices_named_from_the_top():
    subcircuits = read_subcircuits(small_netlist())
    devices = dict(lv_devices(subcircuits, "tagref", "xdut.", {"VDD": "vdd", "VSS": "0", "VREF": "vref", "IBIAS": "ibias"}))
    assert sorted(devices) == ["xdut.xcore.xm1", "xdut.xcore.xm2a", "xdut.xcore.xm2b", "xdut.xcore.xms"]
    assert devices["xdut.xcore.xm2a"] == ["xdut.pg", "xdut.ng", "xdut.xcore.nr", "0"]
    assert devices["xdut.xcore.xms"] == ["xdut.t0", "xdut.t0", "0", "0"]


def test_stress_expressions_cover_every_pair():
    lines = stress_expressions([("x1", ["a", "b", "c", "0"])])
    text = "\n".join(lines)
    for term in ["abs(v(a)-v(b))", "abs(v(a)-v(c))", "abs(v(b)-v(c))", "abs(v(a))", "abs(v(b))", "abs(v(c))"]:
        assert term in text
    assert lines[-1] == "let worst = max(worst, stress0)"


# Stress kick

def test_kick_holds_the_watched_gate_lines():
    subcircuits = read_subcircuits(small_netlist())
    kicked = gate_lines(subcircuits, "tagref", "xdut.")
    devices = dict(lv_devices(subcircuits, "tagref", "xdut.", {"VDD": "vdd", "VSS": "0", "VREF": "vref", "IBIAS": "ibias"}))
    assert kicked == {"ng": "xdut.ng", "pg": "xdut.pg"}
    assert devices["xdut.xcore.xm2a"][:2] == [kicked["pg"], kicked["ng"]]


def test_kick_lands_on_the_gate_lines():
    deck = DECK.format(header="h", netlist="n", top="t", cell="tagref", expressions="", ng="xdut.ng", pg="xdut.pg")
    assert "XMkick_ng xdut.ng kick 0 0 sg13_hv_nmos" in deck
    assert "XMkick_pg xdut.pg kick_bar vdd vdd sg13_hv_pmos" in deck
    assert "Vkick kick 0 pwl(0 0 2300u 0 2301u {vdd} 2320u {vdd} 2321u 0)" in deck


def test_kick_without_gate_line_fails():
    text = small_netlist().replace("Xstartup VDD VSS PG NG", "Xstartup VDD VSS PG NX").replace("PG NG VCN VCP T0", "PG NX VCN VCP T0")
    with pytest.raises(NetlistError, match="NG"):
        gate_lines(read_subcircuits(text), "tagref", "xdut.")


@pytest.mark.parametrize("text", [".subckt a X\nXM1 X X 0 0 sg13_lv_nmos w=1u l=1u\n", ".ends a\n", ".subckt a X\n.subckt b Y\n.ends b\n.ends a\n"])
def test_bad_netlist_fails(text):
    with pytest.raises(NetlistError):
        read_subcircuits(text)


def test_wrong_port_count_fails():
    text = ".subckt inner A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=1u\n.ends inner\n.subckt tagref VDD\nX1 VDD inner\n.ends tagref\n"
    with pytest.raises(NetlistError):
        lv_devices(read_subcircuits(text), "tagref", "xdut.", {"VDD": "vdd"})
