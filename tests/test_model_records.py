# Model records tests

from pathlib import Path

import numpy as np
import pytest

from tagref import model_records, records_summary
from tagref.measure import MeasureError
from tagref.model_bench import PARAMETERS
from tagref.model_records import box_deck, box_figures, box_grid, extreme_places, transfer_deck, transfer_figures, write_transfer
from tagref.records_summary import corner_summary, read_limits, read_runs
from tagref.trim import CODES, TrimError, code_to_pins, read_measurement_file, select_code

from test_model_fit import KNOWN

CASES = Path(__file__).parent / "cases"
PARAMS = dict(KNOWN, rout=4.6e6)


def box_text(temps, supplies, slope=1e-5, line=2e-4):
    # VREF = 0.6 + slope·(T − 35 C) + line·(VDD − 2.3 V), supply inside temperature
    return "".join(f"{supply} {0.6 + slope * (temp - 35) + line * (supply - 2.3)}\n" for temp in temps for supply in supplies)


# Fine box

def test_box_grid_is_fine():
    temps, supplies = box_grid()
    assert (len(temps), len(supplies)) == (71, 29)
    assert (temps[1], supplies[1], supplies[-1]) == (1.0, 1.65, 3.0)


def test_known_box():
    temps, supplies = box_grid()
    figures, _ = box_figures(box_text(temps, supplies), temps, supplies)

    # Every supply moves 0.7 mV over 70 C, and the supply adds 0.28 mV to the whole box
    assert figures["tc_ppm"] == pytest.approx(1e-5 / 0.6 * 1e6)
    assert figures["vref_min_v"] == pytest.approx(0.6 - 35e-5 - 0.7 * 2e-4)
    assert figures["vref_max_v"] == pytest.approx(0.6 + 35e-5 + 0.7 * 2e-4)
    assert figures["box_mv"] == pytest.approx(0.98)


@pytest.mark.parametrize("slope, line, low, high", [(1e-5, 2e-4, (0, 1.6), (70, 3.0)), (-1e-5, -2e-4, (70, 3.0), (0, 1.6))])
def test_extremes_either_sign(slope, line, low, high):
    temps, supplies = box_grid()
    _, by_supply = box_figures(box_text(temps, supplies, slope, line), temps, supplies)
    assert extreme_places(by_supply, temps) == (low, high)


def test_short_box_fails():
    temps, supplies = box_grid()
    lines = box_text(temps, supplies).splitlines()
    with pytest.raises(MeasureError, match="2058 points"):
        box_figures("\n".join(lines[:-1]), temps, supplies)


def test_garbled_box_fails():
    temps, supplies = box_grid()
    lines = box_text(temps, supplies).splitlines()
    lines[40] = "1.6 nan"
    with pytest.raises(MeasureError, match="line 41"):
        box_figures("\n".join(lines), temps, supplies)


# Trim transfer

def ladder(step=4e-3):
    return {code: 0.6 + 0.0013 + step * code for code in CODES}


def test_transfer_file_reads_back_for_the_production_trim(tmp_path):
    path = tmp_path / "transfer.txt"
    write_transfer(path, ladder(), "corner tt")
    read = read_measurement_file(path)
    assert read == pytest.approx(ladder(), abs=1e-7)
    assert select_code(read) == 0


def test_known_transfer():
    figures = transfer_figures(ladder())
    assert figures["step_mv"] == pytest.approx(4.0)
    assert figures["span_mv"] == pytest.approx(124.0)
    assert figures["vref_untrimmed_v"] == pytest.approx(0.6013)


def test_transfer_missing_a_code_fails(tmp_path):
    values = ladder()
    del values[7]
    path = tmp_path / "transfer.txt"
    write_transfer(path, values | {7: float("nan")}, "corner tt")
    with pytest.raises(TrimError):
        read_measurement_file(path)
    with pytest.raises(MeasureError):
        transfer_figures(values)


def test_transfer_deck_sets_every_code():
    deck = transfer_deck(Path("/run/tagref.osdi"), PARAMS, 1.08)
    assert "pre_osdi /run/tagref.osdi" in deck
    assert deck.count("dc temp 27 27 1") == 32
    block = deck.split("let vref_code_")[CODES.index(-5)].splitlines()
    levels = [float(line.split()[-1]) for line in block if line.startswith("alter vdrive_")]
    assert tuple(levels) == tuple(1.08 * pin for pin in code_to_pins(-5))


def test_box_deck_sweeps_the_chosen_code():
    deck = box_deck(Path("/run/tagref.osdi"), PARAMS, 1.2, -3, "box.txt")
    assert "dc vvdd 1.6 3.0 0.05 temp 0 70 1" in deck
    levels = [float(line.split()[-1]) for line in deck.splitlines() if line.startswith("alter vdrive_")]
    assert tuple(levels) == tuple(1.2 * pin for pin in code_to_pins(-3))
    model_line = next(line for line in deck.splitlines() if line.startswith(".model"))
    assert all(f" {name}=" in model_line for name in PARAMETERS)


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDIG"):
        monkeypatch.delenv(name, raising=False)
    assert model_records.main() != 0


# Summary of runs

def test_limits_from_the_specification():
    limits = read_limits()
    assert limits["vref_min_v"] == (0.585, None)
    assert limits["vref_max_v"] == (None, 0.615)
    assert limits["step_mv"] == (None, 4.0)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vref_low"\nfigure = "trim.vref_min_v"\nmin = 0.585\n')
    with pytest.raises(MeasureError, match="vref_high"):
        read_limits(path)


def test_runs_and_their_failures():
    runs, failed = read_runs(CASES / "records")
    assert sorted(runs) == ["slow", "tt"]
    assert sorted(sample for sample, _ in runs["slow"]) == [1, 2, 3]
    assert sorted((corner, sample) for corner, sample, _ in failed) == [("fast", 1), ("fast", 2)]


@pytest.mark.parametrize("reverse", [False, True])
def test_known_summary_either_order(reverse):
    runs, _ = read_runs(CASES / "records")
    items = runs["slow"][::-1] if reverse else runs["slow"]
    summary = corner_summary(items, read_limits())
    assert summary["lowest"] == (0.584, 2)
    assert summary["highest"] == (0.616, 3)
    assert summary["untrimmed_sigma_mv"] == pytest.approx(10.0)
    assert summary["codes"] == (-16, -10)
    assert summary["end_codes"] == 1
    assert summary["tc_ppm"] == (300, 380, 400)
    assert summary["step_mv"] == 4.05
    assert summary["span_mv"] == 119.0
    assert summary["misses"] == {
        "vref_low": (1, 0.584, "at least 0.585"),
        "vref_high": (1, 0.616, "at most 0.615"),
        "trim_step": (1, 4.05, "at most 4"),
        "trim_span": (1, 119.0, "at least 120"),
        "tc": (3, 400, "at most 150"),
    }


def test_summary_fails_on_a_run_without_figures(capsys):
    assert records_summary.main([str(CASES / "records")]) == 1
    out = capsys.readouterr().out
    assert "failed: fast (sample 1)" in out
    assert "failed: fast (sample 2)" in out
    assert "miss: slow, vref_low in 1 of 3 runs" in out


def test_summary_of_a_missing_folder_fails(tmp_path):
    assert records_summary.main([str(tmp_path / "none")]) == 1
