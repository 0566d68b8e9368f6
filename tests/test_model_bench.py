# Model bench tests

import subprocess
from pathlib import Path

import pytest

from tagref import model_bench
from tagref.measure import MeasureError
from tagref.model_bench import PARAMETERS, BenchError, compile_model, macro_deck, model_deck, read_comparison, read_table
from tagref.model_fit import reference
from tagref.trim import CODES, code_to_pins

from test_model_fit import KNOWN

CASES = Path(__file__).parent / "cases"
PARAMS = dict(KNOWN, rout=4.6e6)


# Tables

def test_table_known_shape():
    table = read_table(CASES / "model_table.txt", 3, 3)
    assert table[2, 1] == pytest.approx(0.5998)


@pytest.mark.parametrize("rows, columns", [(4, 3), (3, 2)])
def test_table_of_other_shape_fails(rows, columns):
    with pytest.raises(MeasureError):
        read_table(CASES / "model_table.txt", rows, columns)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="line 2"):
        read_table(CASES / "model_table_garbled.txt", 3, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        read_table(tmp_path / "vref.txt", 3, 3)


def comparison_text(order=None):
    rows = []
    for code in CODES:
        for temp in range(0, 71, 10):
            for supply in order or (1.6, 2.3, 3.0):
                rows.append(f"{supply} {0.6 + code * 0.004 - temp * 1e-5}")
    return "\n".join(rows) + "\n"


def test_comparison_reads_codes_temperatures_and_supplies(tmp_path):
    path = tmp_path / "vref.txt"
    path.write_text(comparison_text())
    grid = read_comparison(path)
    assert grid.shape == (32, 8, 3)
    assert grid[CODES.index(-16), 7, 2] == pytest.approx(0.6 - 0.064 - 70e-5)


def test_comparison_out_of_order_fails(tmp_path):
    path = tmp_path / "vref.txt"
    path.write_text(comparison_text((2.3, 1.6, 3.0)))
    with pytest.raises(MeasureError, match="supply sweep"):
        read_comparison(path)


# Decks

def test_macro_deck_sets_every_code():
    deck = macro_deck("header.spice", "cells.spice", 1.08)
    assert deck.count("dc vvdd 1.6 3.0 0.7 temp 0 70 10") == 32
    block = deck.split("wrdata")[CODES.index(-5)].splitlines()
    levels = [float(line.split()[-1]) for line in block if line.startswith("alter vdrive_")]
    assert tuple(levels) == tuple(1.08 * pin for pin in code_to_pins(-5))


def test_model_deck_loads_the_model_and_every_parameter():
    deck = model_deck(Path("/run/tagref.osdi"), PARAMS, 1.2)
    assert "pre_osdi /run/tagref.osdi" in deck
    assert "include" not in deck
    model_line = next(line for line in deck.splitlines() if line.startswith(".model"))
    for name in PARAMETERS:
        assert f" {name}=" in model_line


# Model against its equations

def run_model(tmp_path, lines):
    osdi = compile_model(tmp_path)
    values = " ".join(f"{name}={PARAMS[name]:.10g}" for name in PARAMETERS)
    deck = "\n".join(["* model check", *lines, f".model tagref_model tagref {values}", ".end"]) + "\n"
    (tmp_path / "check.sp").write_text(deck.replace("OSDI", str(osdi)))
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if line.startswith("vref_"))


def test_model_follows_its_equations(tmp_path):
    cases = [(-16, 0, 1.6), (0, 27, 2.3), (15, 70, 3.0), (-1, 35, 2.0)]
    lines = ["Vvdd vdd 0 2.3", *(f"V{pin} {pin} 0 0" for pin in model_bench.PINS)]
    lines += ["Ndut vdd 0 vref trim4 trim3 trim2 trim1 trim0 tagref_model", ".control", "pre_osdi OSDI"]
    for index, (code, temp, supply) in enumerate(cases):
        lines += [f"alter v{pin} dc = {1.2 * level}" for pin, level in zip(model_bench.PINS, code_to_pins(code))]
        lines += [f"alter vvdd dc = {supply}", f"dc temp {temp} {temp} 1", f"let vref_{index} = vecmax(v(vref))", f"print vref_{index}"]
    lines.append(".endc")
    found = run_model(tmp_path, lines)
    for index, (code, temp, supply) in enumerate(cases):
        assert float(found[f"vref_{index}"]) == pytest.approx(float(reference(PARAMS, temp, supply, code)), abs=1e-6)


def test_model_pins_and_load(tmp_path):
    # A pin at its threshold counts half, an open pin reads low and 1 nA of load takes rout·1 nA
    lines = ["Vvdd vdd 0 2.3", "Vtrim4 trim4 0 0.6", "Rtrim3 trim3 0 1e15", "Vtrim2 trim2 0 0", "Vtrim1 trim1 0 0", "Vtrim0 trim0 0 0",
             "Ndut vdd 0 vref trim4 trim3 trim2 trim1 trim0 tagref_model", "Iload vref 0 0", ".control", "pre_osdi OSDI",
             "op", "let vref_half = v(vref)", "print vref_half", "alter iload dc = 1n", "op", "let vref_load = v(vref)", "print vref_load", ".endc"]
    found = run_model(tmp_path, lines)
    half = (reference(PARAMS, 27.0, 2.3, 0) + reference(PARAMS, 27.0, 2.3, -16)) / 2
    assert float(found["vref_half"]) == pytest.approx(half, abs=1e-6)
    assert float(found["vref_half"]) - float(found["vref_load"]) == pytest.approx(4.6e-3, rel=1e-3)


# Failures

def test_broken_model_fails(tmp_path, monkeypatch):
    source = tmp_path / "broken.va"
    source.write_text((model_bench.MODEL_SOURCE).read_text().replace("analog begin", "analog begn"))
    monkeypatch.setattr(model_bench, "MODEL_SOURCE", source)
    with pytest.raises(BenchError, match="openvaf"):
        compile_model(tmp_path)


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDIG"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0


def test_dead_core_piece_fails(tmp_path, monkeypatch):
    # A piece run whose core never started must stop the bench before any fit
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDIG", "1.2")
    monkeypatch.setattr(model_bench, "compile_model", lambda folder: folder / "tagref.osdi")
    monkeypatch.setattr(model_bench, "run_ngspice", lambda folder, name, deck, bench: "core_min_na = 0.3\n")
    assert model_bench.main() == 1
