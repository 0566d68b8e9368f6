# Trim bench tests

import subprocess
from pathlib import Path

import pytest

from tagref import session, trim_bench
from tagref.measure import MeasureError
from tagref.trim import CODES, code_to_pins, parse_measurements
from tagref.trim_bench import BenchError, code_name, parse_sweep, search_control, sweep_control, sweep_figures

CASES = Path(__file__).parent / "cases"


# Sweep figures

def test_known_sweep():
    by_supply = parse_sweep((CASES / "trim_sweep.txt").read_text())
    assert [len(curve) for curve in by_supply.values()] == [15, 15, 15]
    figures = sweep_figures(by_supply)

    # Take the worst supply, 2.1 mV over 70 C at 1.6 V
    assert figures["tc_ppm"] == pytest.approx(2.1e-3 / 0.6 / 70 * 1e6)
    assert figures["vref_min_v"] == pytest.approx(0.59895)
    assert figures["vref_max_v"] == pytest.approx(0.60105)


@pytest.mark.parametrize("order", [(1.6, 3.0), (3.0, 1.6)])
def test_worst_supply_either_order(order):
    wide, narrow = order
    by_supply = {wide: [0.600, 0.603], narrow: [0.600, 0.601]}
    tc = sweep_figures(by_supply)["tc_ppm"]
    assert tc == pytest.approx(3e-3 / 0.6 / 70 * 1e6)
    assert sweep_figures(dict(reversed(list(by_supply.items()))))["tc_ppm"] == tc


@pytest.mark.parametrize("order", [(0.590, 0.610), (0.610, 0.590)])
def test_extremes_either_order(order):
    first, second = order
    figures = sweep_figures({1.6: [0.600, first], 3.0: [second, 0.600]})
    assert figures["vref_min_v"] == 0.590
    assert figures["vref_max_v"] == 0.610


# Bad sweeps

def test_garbled_sweep_raises():
    with pytest.raises(MeasureError, match="line 21"):
        parse_sweep((CASES / "trim_sweep_garbled.txt").read_text())


def test_short_sweep_raises():
    lines = (CASES / "trim_sweep.txt").read_text().splitlines()
    with pytest.raises(MeasureError, match="44 points"):
        parse_sweep("\n".join(lines[:-1]))


def test_reordered_sweep_raises():
    lines = (CASES / "trim_sweep.txt").read_text().splitlines()
    lines[0], lines[1] = lines[1], lines[0]
    with pytest.raises(MeasureError, match="not 1.6 V"):
        parse_sweep("\n".join(lines))


@pytest.mark.parametrize("old, new", [("5.9995000000e-01", "nan"), ("5.9995000000e-01", "inf"), ("5.9995000000e-01 ", "5.9995000000e-01 0.1")])
def test_bad_value_raises(old, new):
    lines = (CASES / "trim_sweep.txt").read_text().splitlines()
    assert old in lines[20]
    lines[20] = lines[20].replace(old, new)
    with pytest.raises(MeasureError, match="line 21"):
        parse_sweep("\n".join(lines))


def test_empty_sweep_raises():
    with pytest.raises(MeasureError, match="0 points"):
        parse_sweep("")


def test_empty_sweep_figures_raise():
    with pytest.raises(MeasureError):
        sweep_figures({})
    with pytest.raises(MeasureError):
        sweep_figures({1.6: [0.6]})


# Decks

def test_code_names_read_back():
    text = "\n".join(f"vref_code_{code_name(code)} = {0.5 + code / 1000}" for code in CODES)
    assert parse_measurements(text) == {code: 0.5 + code / 1000 for code in CODES}


def test_search_sets_every_code():
    control = search_control(1.2)
    assert control.count("dc temp 27 27 1") == 32
    block = control.split("let vref_code_m5 ")[0].rsplit("dc temp", 1)[0]
    levels = [float(line.split()[-1]) for line in block.splitlines()[-5:]]
    assert tuple(levels) == tuple(1.2 * pin for pin in code_to_pins(-5))


def test_sweep_nests_supply_in_temperature():
    control = sweep_control(3, "sweep.txt", 1.08)
    assert "dc vvdd 1.6 3.0 0.7 temp 0 70 5" in control
    assert "alter vdrive_trim0 dc = 1.08" in control
    assert "alter vdrive_trim4 dc = 0" in control


# Failed simulations

def fake_ngspice(returncode, text, notes=""):
    def run(argv, cwd, stdout, stderr, **options):
        stdout.write(text)
        stderr.write(notes)
        return subprocess.CompletedProcess(argv, returncode)
    return run


@pytest.mark.parametrize("returncode, text, notes", [
    (1, "", "no simulations run!\n"),
    (0, "", "Error: unknown subckt: xdut\n"),
    (0, "doAnalyses: TRAN:  Timestep too small; trouble with node\n", ""),
])
def test_failed_ngspice_raises(tmp_path, monkeypatch, returncode, text, notes):
    monkeypatch.setattr(session.subprocess, "run", fake_ngspice(returncode, text, notes))
    with pytest.raises(BenchError):
        trim_bench.run_ngspice(tmp_path, "search", "* deck\n")


def test_clean_ngspice_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(session.subprocess, "run", fake_ngspice(0, "vref_code_0 = 0.6\n", "Note: Starting dynamic gmin stepping\n"))
    assert trim_bench.run_ngspice(tmp_path, "search", "* deck\n") == "vref_code_0 = 0.6\n"


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main() != 0
