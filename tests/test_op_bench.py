# Operating point bench tests

from pathlib import Path

import pytest

from tagref import op_bench
from tagref.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def recorded_bench(tmp_path, monkeypatch, log, notes):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def replay(folder, name, deck, bench):
        print(f"session {name} from {log} and {notes}")
        (folder / f"{name}.err").write_text((CASES / notes).read_text())
        return (CASES / log).read_text()

    monkeypatch.setattr(op_bench, "run_ngspice", replay)


def printed(out):
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


# Deck

def test_deck_has_no_hint():
    deck = op_bench.write_deck("header.spice", "cells.spice").lower()
    for hint in ("optran", ".nodeset", ".ic "):
        assert hint not in deck
    for analysis in ("\nop\n", "\ndc vsup 1.6 3.0 0.1\n", "\ndc temp 0 70 5\n", "\nac dec 10 1 1meg\n"):
        assert analysis in deck
    assert "vsup sup 0 dc {vdd} ac 1" in deck


# Whole bench on recorded sessions

def test_clean_session_counts_nothing(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, "op_clean.log", "op_clean.err")
    assert op_bench.main() == 0
    out, err = capsys.readouterr()
    figures = printed(out)
    assert figures["op_fallbacks"] == [0]
    assert figures["core_na"] == pytest.approx([88.8401, 112.695])
    for name in op_bench.ANALYSES:
        assert figures[f"fallbacks_{name}"] == [0]
    assert "temperature: 0 transient fallbacks and 0 of 15 points" in err


def test_two_fallbacks_count_two(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, "op_clean.log", "op_fallbacks.err")
    assert op_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["op_fallbacks"] == [2]
    assert figures["fallbacks_op"] == [1]
    assert figures["fallbacks_supply"] == [1]
    assert figures["fallbacks_temperature"] == [0]
    assert figures["fallbacks_ac"] == [0]


def test_point_outside_the_window_counts_one(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, "op_outside.log", "op_clean.err")
    assert op_bench.main() == 0
    out, err = capsys.readouterr()
    figures = printed(out)
    assert figures["op_fallbacks"] == [1]
    assert figures["fallbacks_temperature"] == [1]
    assert figures["core_na"] == pytest.approx([59.9, 112.695])
    assert "temperature at 0: core 59.9 nA" in err


def test_fallback_outside_the_window_counts_once(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, "op_outside.log", "op_fallback_temperature.err")
    assert op_bench.main() == 0
    out, err = capsys.readouterr()
    figures = printed(out)
    assert figures["op_fallbacks"] == [1]
    assert figures["fallbacks_temperature"] == [1]
    assert "temperature: 1 transient fallbacks and 1 of 15 points outside" in err


def test_fallbacks_and_outside_points_add_across_analyses(tmp_path, monkeypatch, capsys):
    recorded_bench(tmp_path, monkeypatch, "op_outside.log", "op_fallbacks.err")
    assert op_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["op_fallbacks"] == [3]


@pytest.mark.parametrize("log, notes, message", [
    ("op_missing.log", "op_clean.err", "analysis ac printed 0 points"),
    ("op_garbled.log", "op_clean.err", "is not a number"),
    ("op_clean.log", "op_unmarked.err", "no mark of analysis ac"),
    ("op_clean.log", "op_unfinished.err", "did not finish in analysis op"),
])
def test_broken_session_fails(tmp_path, monkeypatch, capsys, log, notes, message):
    recorded_bench(tmp_path, monkeypatch, log, notes)
    assert op_bench.main() == 1
    out, err = capsys.readouterr()
    assert "op_fallbacks" not in out
    assert message in err


# Notes

def test_marks_out_of_order_fail():
    notes = "analysis op\nanalysis temperature\nanalysis supply\nanalysis ac\n"
    with pytest.raises(MeasureError, match="temperature where supply was due"):
        op_bench.count_fallbacks(notes)


def test_fallback_before_any_mark_fails():
    notes = "Note: Transient op started\nNote: Transient op finished successfully\nanalysis op\nanalysis supply\nanalysis temperature\nanalysis ac\n"
    with pytest.raises(MeasureError, match="before any analysis"):
        op_bench.count_fallbacks(notes)


def test_fallbacks_counted_where_they_fall():
    notes = (CASES / "op_fallbacks.err").read_text()
    assert op_bench.count_fallbacks(notes) == {"op": 1, "supply": 1, "temperature": 0, "ac": 0}
