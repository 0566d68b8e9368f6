# Overshoot measure tests

import re
import subprocess
from pathlib import Path

import pytest

from tagref.session import NGSPICE_ERROR

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MARKER = "tests/test_overshoot.py"
FIGURE = re.compile(r"^\s*(overshoot_mv|core_na)\s*=\s*(\S+)")
TOLERANCE_MV = 0.01
NO_NUMBER = "none"


def measure_lines(bench):
    # Take the bench's own lines from the marker to .endc
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if MARKER in line]
    assert len(starts) == 1, f"{bench} holds {len(starts)} marker lines"
    end = lines.index(".endc", starts[0])
    return lines[starts[0]:end]


def run_case(tmp_path, bench, case, params, replace=None):
    # Put the bench's measures into the stand-in deck and run it
    lines = (CASES / case).read_text().splitlines()
    lines.insert(1, ".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines[lines.index(".endc"):lines.index(".endc")] = measure_lines(bench)
    text = "\n".join(lines) + "\n"
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    deck = tmp_path / case
    deck.write_text(text)
    print(f"running {case} with the measures of {bench}, {params}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)

    # Collect the figures in the order printed
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    figures = {"overshoot_mv": [], "core_na": []}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]].append(None if match[2] == NO_NUMBER else float(match[2]))
    return done.returncode, errors, figures


def check_overshoot(figures, expected):
    # Compare case by case, None where the case must give no number
    found = figures["overshoot_mv"]
    assert len(found) == len(expected), found
    for value, wanted in zip(found, expected):
        if wanted is None:
            assert value is None, found
        else:
            assert value == pytest.approx(wanted, abs=TOLERANCE_MV), found


def clean_run(tmp_path, bench, case, params):
    returncode, errors, figures = run_case(tmp_path, bench, case, params)
    assert returncode == 0 and not errors, errors
    return figures


# Start-up ramps

STARTUP = {"fast": 0.6, "fast_peak": 0.607, "slow": 0.61, "slow_peak": 0.613}


def test_startup_known_overshoot(tmp_path):
    figures = clean_run(tmp_path, "overshoot.sp", "overshoot_startup.sp", STARTUP)
    check_overshoot(figures, [7.0, 3.0])
    assert figures["core_na"] == pytest.approx([100.0, 90.0], rel=1e-3)


def test_startup_undershoot_not_counted(tmp_path):
    params = STARTUP | {"fast_peak": 0.55, "slow_peak": 0.58}
    figures = clean_run(tmp_path, "overshoot.sp", "overshoot_startup.sp", params)
    check_overshoot(figures, [0.0, 0.0])


@pytest.mark.parametrize("ramp, level, expected", [("fast", 0.7, [None, 3.0]), ("slow", 0.5, [7.0, None])])
def test_startup_outside_window_gives_no_figure(tmp_path, ramp, level, expected):
    params = STARTUP | {ramp: level, f"{ramp}_peak": level + 0.005}
    figures = clean_run(tmp_path, "overshoot.sp", "overshoot_startup.sp", params)
    check_overshoot(figures, expected)
    assert len(figures["core_na"]) == 2


def test_startup_missing_vref_fails(tmp_path):
    _, errors, figures = run_case(tmp_path, "overshoot.sp", "overshoot_startup.sp", STARTUP, ("VREF_slow 0 pwl", "other 0 pwl"))
    assert errors
    assert figures["overshoot_mv"][1:] in ([], [None])


# Restart cases

RESTART = {"start_peak": 0.65, "zero": 0.600, "zero_peak": 0.604, "dip": 0.601, "dip_peak": 0.609,
           "brownout": 0.599, "brownout_peak": 0.611, "kick": 0.602, "kick_peak": 0.618}
SETTLED = {"start_peak": 0.6, "zero": 0.6, "dip": 0.6, "brownout": 0.6, "kick": 0.6}


def test_restart_known_overshoot(tmp_path):
    figures = clean_run(tmp_path, "restart.sp", "overshoot_restart.sp", RESTART)
    check_overshoot(figures, [4.0, 8.0, 12.0, 16.0])
    assert figures["core_na"] == pytest.approx([100.0], rel=1e-3)


def test_restart_undershoot_not_counted(tmp_path):
    params = SETTLED | {"zero_peak": 0.55, "dip_peak": 0.59, "brownout_peak": 0.58, "kick_peak": 0.57}
    figures = clean_run(tmp_path, "restart.sp", "overshoot_restart.sp", params)
    check_overshoot(figures, [0.0, 0.0, 0.0, 0.0])


@pytest.mark.parametrize("level", [0.7, 0.3])
def test_restart_outside_window_gives_no_figure(tmp_path, level):
    # Kick case settled outside, then a core that never returns
    figures = clean_run(tmp_path, "restart.sp", "overshoot_restart.sp", RESTART | {"kick": level, "kick_peak": level + 0.01})
    check_overshoot(figures, [4.0, 8.0, 12.0, None])
    dead = {name: 0.3 for name in RESTART} | {"start_peak": 0.65}
    figures = clean_run(tmp_path, "restart.sp", "overshoot_restart.sp", dead)
    check_overshoot(figures, [None, None, None, None])
    assert len(figures["core_na"]) == 1


def test_restart_missing_vref_fails(tmp_path):
    _, errors, figures = run_case(tmp_path, "restart.sp", "overshoot_restart.sp", RESTART, ("Vstand VREF 0", "Vstand other 0"))
    assert errors
    assert all(value is None for value in figures["overshoot_mv"])


# Supply sweep

SWEEP = {"start_peak": 0.65, "settled": 0.6, "down_peak": 0.59, "up_peak": 0.609, "final": 0.603}


def test_sweep_known_overshoot(tmp_path):
    figures = clean_run(tmp_path, "sweep.sp", "overshoot_sweep.sp", SWEEP)
    check_overshoot(figures, [9.0])
    assert figures["core_na"] == pytest.approx([100.0], rel=1e-3)


def test_sweep_peak_on_the_way_down(tmp_path):
    figures = clean_run(tmp_path, "sweep.sp", "overshoot_sweep.sp", SWEEP | {"down_peak": 0.612})
    check_overshoot(figures, [12.0])


def test_sweep_undershoot_not_counted(tmp_path):
    figures = clean_run(tmp_path, "sweep.sp", "overshoot_sweep.sp", SWEEP | {"up_peak": 0.58, "final": 0.6})
    check_overshoot(figures, [0.0])


@pytest.mark.parametrize("changed", [{"settled": 0.7}, {"settled": 0.5}, {"final": 0.05}, {"final": 0.7}])
def test_sweep_outside_window_gives_no_figure(tmp_path, changed):
    figures = clean_run(tmp_path, "sweep.sp", "overshoot_sweep.sp", SWEEP | changed)
    check_overshoot(figures, [None])
    assert len(figures["core_na"]) == 1


def test_sweep_missing_vref_fails(tmp_path):
    _, errors, figures = run_case(tmp_path, "sweep.sp", "overshoot_sweep.sp", SWEEP, ("Vstand VREF 0", "Vstand other 0"))
    assert errors
    assert all(value is None for value in figures["overshoot_mv"])
