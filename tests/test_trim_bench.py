# Trim bench tests

import subprocess
from pathlib import Path

import pytest

from tagref import session, trim_bench
from tagref.measure import MeasureError
from tagref.trim import CODES, code_to_pins, parse_measurements
from tagref.trim_bench import (BenchError, code_name, parse_code_currents, parse_sweep, parse_sweep_points, search_control, settle_control,
                                settled_point, sweep_control, sweep_figures)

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
    assert "wrdata sweep.txt v(vref) i(vibias)" in control
    assert "alter vdrive_trim0 dc = 1.08" in control
    assert "alter vdrive_trim4 dc = 0" in control


def test_settle_sets_code_and_temperature():
    control = settle_control(-5, 1.2, 0)
    assert "option temp=0" in control
    assert "tran 0.02u 1m 0 0.1u uic" in control
    levels = [float(line.split()[-1]) for line in control.splitlines() if line.startswith("alter vdrive_")]
    assert tuple(levels) == tuple(1.2 * pin for pin in code_to_pins(-5))


# Core currents of the search

def test_known_code_currents():
    currents = parse_code_currents((CASES / "trim_search_false.log").read_text())
    assert list(currents) == list(CODES)
    assert currents[-16] == pytest.approx(99.84)
    assert currents[1] == currents[9] == 246.0


def test_garbled_code_current_raises():
    with pytest.raises(MeasureError, match="m7x"):
        parse_code_currents((CASES / "trim_search_garbled.log").read_text())


def test_missing_code_current_raises():
    with pytest.raises(MeasureError, match="core_na_code_5"):
        parse_code_currents((CASES / "trim_search_short.log").read_text())


def test_unprinted_code_current_raises():
    text = (CASES / "trim_search_false.log").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("core_na_code_15 ")]
    with pytest.raises(MeasureError, match=r"codes \[15\]"):
        parse_code_currents("\n".join(lines))


def test_repeated_code_current_raises():
    text = (CASES / "trim_search_false.log").read_text()
    with pytest.raises(MeasureError, match="twice"):
        parse_code_currents(text + "core_na_code_0 = 100\n")


# Core currents of the sweep

def test_known_sweep_currents():
    points = parse_sweep_points((CASES / "trim_sweep_dc.txt").read_text())
    assert points[0] == {"supply": 1.6, "temp": 0, "vref": 0.59895, "core_na": pytest.approx(95.0)}
    assert points[-1]["temp"] == 70
    assert points[-1]["core_na"] == pytest.approx(109.0)


def test_two_column_sweep_raises():
    with pytest.raises(MeasureError, match="not 3"):
        parse_sweep_points((CASES / "trim_sweep.txt").read_text())


def test_garbled_sweep_currents_raise():
    lines = (CASES / "trim_sweep_dc.txt").read_text().splitlines()
    lines[7] = lines[7].replace("9.7000000000e-08", "9.7O00000000e-08")
    with pytest.raises(MeasureError, match="line 8"):
        parse_sweep_points("\n".join(lines))


# Settled transients

def test_known_settled_point():
    assert settled_point((CASES / "trim_settle_code_1.log").read_text(), "code 1") == (0.6039, 100.01)


def test_moving_transient_raises():
    with pytest.raises(BenchError, match="still moving"):
        settled_point((CASES / "trim_settle_moving.log").read_text(), "code 1")


def test_settle_without_late_value_raises():
    text = (CASES / "trim_settle_code_1.log").read_text()
    with pytest.raises(MeasureError, match="vref_late"):
        settled_point(text.replace("vref_late", "vref_lat"), "code 1")


# Whole bench on recorded sessions

SESSIONS = {
    "search": "trim_search_false.log",
    "sweep": "trim_sweep_session.log",
    "settle_code_1": "trim_settle_code_1.log",
    "settle_code_9": "trim_settle_code_9.log",
    "settle_sweep_0": "trim_settle_sweep.log",
}


def recorded_bench(tmp_path, monkeypatch, sessions, sweep="trim_sweep_false.txt"):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDIG", "1.2")):
        monkeypatch.setenv(name, value)
    run = []

    def replay(folder, name, deck):
        print(f"session {name}")
        run.append(name)
        if name == "sweep":
            (folder / "sweep_dc.txt").write_text((CASES / sweep).read_text())
        return (CASES / sessions[name]).read_text()

    monkeypatch.setattr(trim_bench, "run_ngspice", replay)
    return run


def test_false_points_solved_again(tmp_path, monkeypatch, capsys):
    run = recorded_bench(tmp_path, monkeypatch, SESSIONS)
    assert trim_bench.main() == 0
    assert run == ["search", "settle_code_1", "settle_code_9", "sweep", "settle_sweep_0"]
    out, err = capsys.readouterr()

    # Check the figures from the points solved again
    figures = [line.split(" = ") for line in out.splitlines() if " = " in line]
    assert ["code", "0"] in figures
    assert [float(value) for name, value in figures if name == "core_na"] == [pytest.approx(95.0), pytest.approx(109.0)]
    assert [float(value) for name, value in figures if name == "vref_max_v"] == [pytest.approx(0.60105)]
    assert [float(value) for name, value in figures if name == "step_mv"] == [pytest.approx(3.9)]
    assert "solved again from a transient: code 1 at 27 C and 2.3 V; code 9 at 27 C and 2.3 V; code 0 at 0 C and 1.6 V" in err
    assert parse_sweep((tmp_path / "sweep.txt").read_text())[1.6][0] == 0.59895


def test_false_point_that_stays_fails(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, SESSIONS | {"settle_code_9": "trim_settle_false.log"})
    assert trim_bench.main() == 1
    out, err = capsys.readouterr()
    assert " = " not in out.replace("session ", "")
    assert "code 9 at 27 C and 2.3 V settles at 246.0 nA" in err


def test_sweep_edges_solved_again(tmp_path, monkeypatch, capsys):
    sessions = SESSIONS | {"settle_sweep_4": "trim_settle_sweep.log", "settle_sweep_40": "trim_settle_false.log"}
    run = recorded_bench(tmp_path, monkeypatch, sessions, "trim_sweep_edges.txt")
    assert trim_bench.main() == 1
    assert run[-2:] == ["settle_sweep_4", "settle_sweep_40"]
    err = capsys.readouterr().err
    assert "59.9 nA in DC" in err and "160.1 nA in DC" in err


def test_clean_search_solves_nothing_again(tmp_path, monkeypatch, capsys):
    clean = tmp_path / "clean.log"
    clean.write_text((CASES / "trim_search_false.log").read_text().replace("1.0400000000e+00", "6.0390000000e-01", 1)
                     .replace("core_na_code_1 = 2.4600000000e+02", "core_na_code_1 = 1.0001000000e+02")
                     .replace("vref_code_9 = 1.0400000000e+00", "vref_code_9 = 6.3510000000e-01")
                     .replace("core_na_code_9 = 2.4600000000e+02", "core_na_code_9 = 1.0009000000e+02"))
    run = recorded_bench(tmp_path, monkeypatch, SESSIONS | {"search": clean}, "trim_sweep_dc.txt")
    assert trim_bench.main() == 0
    assert run == ["search", "sweep"]
    assert "every point solved in DC" in capsys.readouterr().err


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
