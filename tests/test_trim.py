# Trim selection tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

from tagref.trim import TrimError, code_to_pins, parse_measurements, pins_to_code, read_measurement_file, select_code

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
CODES = range(-16, 16)


def linear_ladder(slope, offset):
    return {code: 0.6 + slope * code + offset for code in CODES}


def far_ladder():
    return {code: 2.0 for code in CODES}


# Pin mapping

def test_pins_round_trip_every_code():
    patterns = set()
    for code in CODES:
        pins = code_to_pins(code)
        assert len(pins) == 5 and all(pin in (0, 1) for pin in pins)
        assert pins_to_code(pins) == code
        patterns.add(pins)
    assert len(patterns) == 32


def test_named_pin_patterns():
    assert code_to_pins(0) == (0, 0, 0, 0, 0)
    assert code_to_pins(-16) == (1, 0, 0, 0, 0)
    assert code_to_pins(15) == (0, 1, 1, 1, 1)
    assert code_to_pins(-1) == (1, 1, 1, 1, 1)
    assert code_to_pins(1) == (0, 0, 0, 0, 1)
    assert pins_to_code((1, 0, 0, 0, 0)) == -16
    assert pins_to_code((0, 1, 1, 1, 1)) == 15
    assert pins_to_code((0, 0, 0, 0, 0)) == 0


@pytest.mark.parametrize("code", [16, -17, 100, 1.0, True, "3", None])
def test_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        code_to_pins(code)


@pytest.mark.parametrize("pins", [(0, 0, 0, 0), (0, 0, 0, 0, 0, 0), (0, 0, 2, 0, 0), (0, 0, -1, 0, 0), (0, 0, True, 0, 0)])
def test_bad_pins_raise(pins):
    with pytest.raises(ValueError):
        pins_to_code(pins)


# Selection on clean ladders

def test_linear_ladder_known_code():
    # Place the target between codes -4 and -3, nearer -3
    ladder = linear_ladder(0.004, 0.013)
    assert select_code(ladder) == -3
    assert select_code([ladder[code] for code in CODES]) == -3
    assert select_code(dict(reversed(list(ladder.items())))) == -3


def test_descending_ladder_known_code():
    ladder = linear_ladder(-0.004, 0.013)
    assert select_code(ladder) == 3
    assert select_code([ladder[code] for code in CODES]) == 3


def test_target_argument_moves_choice():
    ladder = linear_ladder(0.004, 0.0)
    assert select_code(ladder) == 0
    assert select_code(ladder, target=0.6121) == 3
    assert select_code(ladder, target=0.5) == -16
    assert select_code(ladder, target=0.7) == 15


@pytest.mark.parametrize("above, below, expected", [(2, -7, -7), (-7, 2, 2)])
def test_unequal_errors_both_orders(above, below, expected):
    # Put 1.5 mV above the target on one code and 1.0 mV below on the other
    ladder = far_ladder()
    ladder[above] = 0.6015
    ladder[below] = 0.5990
    assert select_code(ladder) == expected
    assert select_code(dict(reversed(list(ladder.items())))) == expected
    assert select_code([ladder[code] for code in CODES]) == expected


@pytest.mark.parametrize("low_code, high_code", [(-9, 4), (4, -9)])
def test_exact_tie_goes_to_lower_output(low_code, high_code):
    ladder = far_ladder()
    ladder[low_code] = 0.25
    ladder[high_code] = 0.75
    assert abs(0.25 - 0.5) == abs(0.75 - 0.5)
    assert select_code(ladder, target=0.5) == low_code
    assert select_code(dict(reversed(list(ladder.items()))), target=0.5) == low_code
    assert select_code([ladder[code] for code in CODES], target=0.5) == low_code


def test_near_tie_is_not_a_tie():
    ladder = far_ladder()
    ladder[-9] = 0.25
    ladder[4] = 0.7499999
    assert select_code(ladder, target=0.5) == 4


def test_folded_ladder():
    # Fold the ladder at the centre so the best code is far from it
    ladder = {code: 0.700 - 0.002 * code if code < 0 else 0.560 + 0.003 * code for code in CODES}
    assert select_code(ladder) == 13
    assert select_code(dict(reversed(list(ladder.items())))) == 13


def test_glitched_ladder():
    # Shrink the weight of TRIM[3] so the ladder falls back at the carries into it
    ladder = {}
    for code in CODES:
        pins = code_to_pins(code)
        weight = -16 * pins[0] + 5 * pins[1] + 4 * pins[2] + 2 * pins[3] + pins[4]
        ladder[code] = 0.5817 + 0.004 * weight
    assert ladder[8] < ladder[7]

    # Codes 5 and 8 give the same output, so the lower code wins
    assert ladder[5] == ladder[8]
    assert select_code(ladder) == 5


def test_numeric_strings_accepted():
    ladder = {code: f"{value:.6e}" for code, value in linear_ladder(0.004, 0.013).items()}
    assert select_code(ladder) == -3


# Bad input

def bad_value_ladder(value):
    ladder = linear_ladder(0.004, 0.0)
    ladder[5] = value
    return ladder


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "0.6V", "", "nan", "inf", True, False, [0.6], object()])
def test_bad_value_raises(value):
    with pytest.raises(TrimError):
        select_code(bad_value_ladder(value))


def test_missing_code_raises():
    ladder = linear_ladder(0.004, 0.0)
    del ladder[-16]
    with pytest.raises(TrimError, match="-16"):
        select_code(ladder)


@pytest.mark.parametrize("code", [16, -17, 31])
def test_extra_code_raises(code):
    ladder = linear_ladder(0.004, 0.0)
    ladder[code] = 0.6
    with pytest.raises(TrimError):
        select_code(ladder)


@pytest.mark.parametrize("code", ["3", 3.0, True, None])
def test_bad_key_raises(code):
    ladder = linear_ladder(0.004, 0.0)
    del ladder[3]
    ladder[code] = 0.6
    with pytest.raises(TrimError):
        select_code(ladder)


@pytest.mark.parametrize("count", [0, 31, 33])
def test_wrong_length_sequence_raises(count):
    with pytest.raises(TrimError):
        select_code([0.6] * count)


@pytest.mark.parametrize("measured", ["0.6" * 16, None, 0.6])
def test_not_a_ladder_raises(measured):
    with pytest.raises(TrimError):
        select_code(measured)


def test_bad_target_raises():
    with pytest.raises(TrimError):
        select_code(linear_ladder(0.004, 0.0), target=math.nan)


def test_trim_error_is_value_error():
    assert issubclass(TrimError, ValueError)


# Log parsing

def test_parse_ladder_log():
    measurements = parse_measurements((CASES / "trim_ladder.log").read_text())
    assert sorted(measurements) == list(CODES)
    assert measurements[-16] == pytest.approx(0.5232, abs=1e-9)
    assert measurements[-5] == pytest.approx(0.5670, abs=1e-9)
    assert measurements[15] == pytest.approx(0.6472, abs=1e-9)
    assert select_code(measurements) == 3


def test_parse_both_negative_spellings():
    text = "vref_code_m5 = 0.58\nvref_code_-6 = 0.57\nvref_code_5 = 0.62\nvref_code_0 = 6.0e-01 at= 1e-3\n"
    assert parse_measurements(text) == {-5: 0.58, -6: 0.57, 5: 0.62, 0: 0.6}


def test_parse_ignores_other_lines():
    text = "vref = 0.2\nnot vref_code_3 = 0.1\nvref_code_3 0.5\nmy_vref_code_3 = 0.3\nvref_code_3 = 0.61\n"
    assert parse_measurements(text) == {3: 0.61}


def test_parse_returns_incomplete_ladder():
    measurements = parse_measurements("vref_code_1 = 0.6\n")
    assert measurements == {1: 0.6}
    with pytest.raises(TrimError):
        select_code(measurements)


@pytest.mark.parametrize("text", [
    "vref_code_3 = failed\n",
    "vref_code_3 =\n",
    "vref_code_3 = 0.6V\n",
    "vref_code_x = 0.6\n",
    "vref_code_m-3 = 0.6\n",
    "vref_code_ = 0.6\n",
    "vref_code_m5 = 0.58\nvref_code_-5 = 0.58\n",
    "vref_code_5 = 0.62\nvref_code_5 = 0.62\n",
])
def test_parse_bad_lines_raise(text):
    with pytest.raises(TrimError):
        parse_measurements(text)


# Production trim command

TRIM_FILES = CASES / "trim_files"


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "tagref.trim", *arguments], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("name", ["good.txt", "good_shuffled.txt"])
def test_command_picks_known_code(name):
    result = run_command(str(TRIM_FILES / name))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["code = -3", "vref_v = 0.598400", "pins = TRIM4=1 TRIM3=1 TRIM2=1 TRIM1=0 TRIM0=1"]


def test_command_reads_every_code():
    measured = read_measurement_file(TRIM_FILES / "good.txt")
    assert sorted(measured) == list(CODES)
    assert measured[-16] == pytest.approx(0.5477)
    assert measured[15] == pytest.approx(0.6686)


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing_code.txt", "no measurement for codes [5]"),
        ("repeated_code.txt", "code -2 is measured twice"),
        ("garbled_value.txt", "'0.6x7400' is not a number"),
        ("garbled_code.txt", "code '2.5' is not an integer"),
        ("extra_field.txt", "expected a code and a voltage"),
        ("code_out_of_range.txt", "code 16 is outside -16..15"),
        ("vref_out_of_range.txt", "VREF 1.2 V at code -16 is outside"),
        ("not_finite.txt", "'nan' is not finite"),
        ("empty.txt", "holds no measurement"),
        ("no_such_file.txt", "cannot read"),
    ],
)
def test_command_stops_on_bad_file(name, message):
    result = run_command(str(TRIM_FILES / name))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
    assert result.stderr.startswith("trim: ")


def test_command_needs_one_file():
    assert run_command().returncode == 2
    assert run_command("a.txt", "b.txt").returncode == 2


def test_committed_files_match_generator(tmp_path):
    # Regenerate into a scratch folder and compare
    source = (CASES / "make_trim_files.py").read_text()
    scratch = tmp_path / "make_trim_files.py"
    scratch.write_text(source)
    subprocess.run([sys.executable, str(scratch)], check=True, cwd=tmp_path)
    for path in sorted((tmp_path / "trim_files").iterdir()):
        assert path.read_text() == (TRIM_FILES / path.name).read_text(), path.name
