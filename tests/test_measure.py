# Bench measurement tests

import math

import numpy as np
import pytest

from tagref.measure import (
    MeasureError,
    box_tc_ppm,
    largest_step_mv,
    loop_gain_db,
    parse_figures,
    peak_gain_db,
    span_mv,
    tian_loop_gain,
)

CODES = range(-16, 16)


# Box TC

def test_box_tc_known_answer():
    # 4.2 mV over 70 C at 0.6 V is 100 ppm/C
    values = [0.600, 0.6042, 0.6021, 0.6010]
    assert box_tc_ppm(values) == pytest.approx(100.0, rel=1e-9)
    assert box_tc_ppm(list(reversed(values))) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("values", [[0.6], [], [0.6, math.nan], [0.6, "0.61"], [[0.6, 0.61]]])
def test_box_tc_bad_input(values):
    with pytest.raises(MeasureError):
        box_tc_ppm(values)


# Trim steps

def linear(step):
    return {code: 0.6 + step * code for code in CODES}


def test_step_and_span_known_answer():
    ladder = linear(0.004)
    assert largest_step_mv(ladder) == pytest.approx(4.0)
    assert span_mv(ladder) == pytest.approx(124.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_step_found_in_either_direction(sign):
    ladder = linear(sign * 0.0039)
    ladder[8] = ladder[7] + sign * 0.0047
    for code in range(9, 16):
        ladder[code] = ladder[8] + sign * 0.0039 * (code - 8)
    assert largest_step_mv(ladder) == pytest.approx(4.7)


def test_falling_step_counts():
    ladder = linear(0.0039)
    ladder[3] = ladder[2] - 0.001
    assert largest_step_mv(ladder) == pytest.approx(0.0039 * 2 * 1e3 + 1.0)


def test_ladder_missing_code_fails():
    ladder = linear(0.004)
    del ladder[0]
    with pytest.raises(MeasureError):
        largest_step_mv(ladder)
    with pytest.raises(MeasureError):
        span_mv(ladder)


# Tian loop gain

def probe(gain, z_in, z_out):
    # Solve the probed loop: input impedance at x, a source -gain*v(x) behind z_out at y
    results = []
    for test_voltage, test_current in ((1, 0), (0, 1)):
        matrix = np.array([[1 / z_in, 0, 1], [gain / z_out, 1 / z_out, -1], [1, -1, 0]], dtype=complex)
        v_x, _, current = np.linalg.solve(matrix, np.array([test_current, 0, test_voltage], dtype=complex))
        results += [[v_x], [current]]
    return results


@pytest.mark.parametrize("gain, z_in, z_out", [(3.0, 1e3, 1e3), (0.5, 1e6, 2e3), (-0.3, 5e5, 1e4), (10.0, 1e3 + 2e3j, 50.0)])
def test_tian_known_loops(gain, z_in, z_out):
    expected = gain * z_in / (z_in + z_out)
    assert tian_loop_gain(*probe(gain, z_in, z_out))[0] == pytest.approx(expected, rel=1e-9)


def test_tian_sign_of_positive_feedback():
    assert tian_loop_gain(*probe(-0.32, 1e9, 1.0))[0].real == pytest.approx(-0.32, rel=1e-6)


def test_loop_gain_db_peak_and_frequency():
    freq = [1.0, 10.0, 100.0]
    runs = [probe(gain, 1e9, 1.0) for gain in (-0.1, -0.5, -0.2)]
    columns = [[run[index][0] for run in runs] for index in range(4)]
    gain_db, peak_hz = loop_gain_db(freq, *columns)
    assert gain_db == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert peak_hz == 10.0


def test_peak_gain_refuses_zero_and_empty():
    with pytest.raises(MeasureError):
        peak_gain_db([0, 0])
    with pytest.raises(MeasureError):
        peak_gain_db([])


def test_tian_length_mismatch_fails():
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1], [1], [1])


# Figure parsing

def test_parse_figures_reads_values():
    text = "tc_ppm = 1.2e+02\nother = 3\nspan_mv = 123.5 at= 4\n"
    assert parse_figures(text, ["tc_ppm", "span_mv"]) == {"tc_ppm": 120.0, "span_mv": 123.5}


@pytest.mark.parametrize("text", ["tc_ppm = \n", "tc_ppm = nan\n", "tc_ppm = 1\ntc_ppm = 2\n", "other = 1\n", "tc_ppm = 1.0V\n"])
def test_parse_figures_bad_input(text):
    with pytest.raises(MeasureError):
        parse_figures(text, "tc_ppm")
