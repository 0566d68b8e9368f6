# Model fit tests

import math

import numpy as np
import pytest

from tagref.measure import MeasureError
from tagref.model_bench import LADDER_UNITS, blocks_error_mv, blocks_vref, fit_parameters
from tagref.model_fit import (
    LN8,
    FitError,
    drift_factor,
    element_voltage,
    fit_drift,
    fit_element,
    fit_ratio,
    fit_slope,
    largest_error_mv,
    reference,
    segments_in,
    thermal_voltage,
)

TEMPS = np.arange(0.0, 71.0, 5.0)
SUPPLIES = np.array([1.6, 1.95, 2.3, 2.65, 3.0])
CURRENTS = np.arange(40e-9, 181e-9, 5e-9)

KNOWN = {
    "vgs0": 0.128, "vgs_tc1": -0.8e-3, "vgs_tc2": -0.6e-6, "slope": 1.36, "mult": 1.775, "rdiv": 15.6e6,
    "kcore": 1.21, "kcore_tc1": 0.16e-3, "kcore_tc2": 1.4e-6,
    "rs": 3.27e6, "rs_rhigh": 0.276, "rc": 667e3, "rc_rhigh": 0.053,
    "rhigh_tc1": -2.3e-3, "rhigh_tc2": 2.1e-6, "rppd_tc1": 0.17e-3, "rppd_tc2": 0.4e-6,
    "unit": 40.2e3, "n16": 16.0, "n8": 8.0, "n4": 4.0, "n2": 2.0, "n1": 1.0, "rsw": 29.0,
    "line": 0.0, "vdd_ref": 2.3,
}


def kind_drift(kind, params=KNOWN):
    return drift_factor(TEMPS, params[f"{kind}_tc1"], params[f"{kind}_tc2"])


def synthetic_results(params=KNOWN):
    # Pieces that follow the model's equations exactly
    strips = {}
    for chain, value, part in (("summing", params["rs"], params["rs_rhigh"]), ("core", params["rc"], params["rc_rhigh"])):
        strips[f"{chain}_rhigh"] = value * part * kind_drift("rhigh", params)
        strips[f"{chain}_rppd"] = value * (1 - part) * kind_drift("rppd", params)
    strips["upper_rhigh"] = params["rdiv"] * 0.4366 * kind_drift("rhigh", params)
    strips["lower_rhigh"] = params["rdiv"] * 0.5634 * kind_drift("rhigh", params)
    for units in LADDER_UNITS:
        value = params["unit"] * params[f"n{units}"]
        strips[f"segment{units}_rhigh"] = value * params["rc_rhigh"] * kind_drift("rhigh", params)
        strips[f"segment{units}_rppd"] = value * (1 - params["rc_rhigh"]) * kind_drift("rppd", params)

    core = params["rc"] * (params["rc_rhigh"] * kind_drift("rhigh", params) + (1 - params["rc_rhigh"]) * kind_drift("rppd", params))
    current = params["kcore"] * kind_drift("kcore", params) * thermal_voltage(TEMPS) * LN8 / core
    element = np.array([[element_voltage(params, temp, total) for total in CURRENTS] for temp in TEMPS])
    divider = params["rdiv"] * kind_drift("rhigh", params)
    return {
        "temps": TEMPS,
        "supplies": SUPPLIES,
        "summing_current": np.repeat(current[:, None], len(SUPPLIES), axis=1),
        "switch_resistance": {units: np.full((len(TEMPS), len(SUPPLIES)), params["rsw"] * params[f"n{units}"]) for units in LADDER_UNITS},
        "strips": strips,
        "currents": CURRENTS,
        "element": element,
        "gate": element / params["mult"],
        "device": CURRENTS[None, :] - element / divider[:, None],
    }


# Drift

@pytest.mark.parametrize("tc1, tc2", [(-2.3e-3, 2.1e-6), (0.17e-3, -0.4e-6)])
def test_drift_known_answer(tc1, tc2):
    values = 5e3 * drift_factor(TEMPS, tc1, tc2)
    v0, first, second = fit_drift(TEMPS, values)
    assert v0 == pytest.approx(5e3, rel=1e-9)
    assert first == pytest.approx(tc1, rel=1e-6)
    assert second == pytest.approx(tc2, rel=1e-6)


@pytest.mark.parametrize("temps, values", [([0, 70], [1, 2]), ([0, 35, 70], [1, math.nan, 2]), ([0, 35, 70], [1, 2]), ([0, 35, 70], ["1", 2, 3])])
def test_drift_bad_input(temps, values):
    with pytest.raises(MeasureError):
        fit_drift(temps, values)


def test_drift_of_two_unknowns_at_one_temperature_is_undecided():
    with pytest.raises(FitError, match="at least 3"):
        fit_drift([27, 27, 27, 27], [1, 1, 1, 1])


# Element

def element_grid(vgs0=0.128, tc1=-0.8e-3, tc2=-0.6e-6, slope=1.36):
    temps, currents = np.meshgrid(TEMPS, CURRENTS, indexing="ij")
    vgs = vgs0 + tc1 * (temps - 27) + tc2 * (temps - 27) ** 2 + slope * thermal_voltage(temps) * np.log(currents / 100e-9)
    return temps.ravel(), currents.ravel(), vgs.ravel()


def test_element_known_answer():
    temps, currents, vgs = element_grid()
    fitted = fit_element(temps, currents, vgs, np.full_like(currents, 85e-9))
    assert fitted["vgs0"] == pytest.approx(0.128, abs=1e-9)
    assert fitted["vgs_tc1"] == pytest.approx(-0.8e-3, rel=1e-6)
    assert fitted["vgs_tc2"] == pytest.approx(-0.6e-6, rel=1e-4)
    assert fitted["slope"] == pytest.approx(1.36, rel=1e-6)


def test_element_weighs_the_operating_current():
    # Spoil the data far above the operating current; the fit must not follow it there
    temps, currents, vgs = element_grid()
    spoiled = vgs + np.where(currents > 150e-9, 0.02, 0.0)
    near = fit_element(temps, currents, spoiled, np.full_like(currents, 85e-9))
    assert near["vgs0"] == pytest.approx(0.128, abs=2e-5)
    far = fit_element(temps, currents, spoiled, np.full_like(currents, 170e-9))
    assert abs(far["vgs0"] - 0.128) > 1e-3


def test_element_with_falling_slope_fails():
    temps, currents, vgs = element_grid(slope=-1.0)
    with pytest.raises(FitError, match="slope"):
        fit_element(temps, currents, vgs, np.full_like(currents, 85e-9))


def test_multiplier_solves_its_divider():
    params = dict(KNOWN)
    element = element_voltage(params, 50.0, 110e-9)
    divider = params["rdiv"] * drift_factor(50.0, params["rhigh_tc1"], params["rhigh_tc2"])
    device = 110e-9 - element / divider
    vgs = params["vgs0"] - 0.8e-3 * 23 - 0.6e-6 * 23**2 + 1.36 * thermal_voltage(50.0) * math.log(device / 100e-9)
    assert element == pytest.approx(1.775 * vgs, abs=1e-9)


# Ratio and slope

def test_ratio_known_answer():
    assert fit_ratio([1.775, 3.55, 0.1775], [1, 2, 0.1]) == pytest.approx(1.775)


def test_slope_known_answer_with_offsets():
    x = [1.6, 2.3, 3.0, 1.6, 2.3, 3.0]
    y = [0.5 + 3e-4 * v for v in x[:3]] + [0.7 + 3e-4 * v for v in x[3:]]
    assert fit_slope(x, y, [0, 0, 0, 1, 1, 1]) == pytest.approx(3e-4, rel=1e-6)
    assert fit_slope(x, [-value for value in y], [0, 0, 0, 1, 1, 1]) == pytest.approx(-3e-4, rel=1e-6)


def test_slope_at_one_supply_is_undecided():
    with pytest.raises(FitError):
        fit_slope([2.3, 2.3, 2.3], [0.6, 0.61, 0.62], [0, 1, 2])


# Code and comparison

@pytest.mark.parametrize("code, inside", [(0, [1, 0, 0, 0, 0]), (-16, [0, 0, 0, 0, 0]), (15, [1, 1, 1, 1, 1]), (-1, [0, 1, 1, 1, 1]), (5, [1, 0, 1, 0, 1])])
def test_segments_in(code, inside):
    assert segments_in(code) == inside


def test_one_code_adds_one_unit():
    params = dict(KNOWN)
    step = reference(params, 27.0, 2.3, 5) - reference(params, 27.0, 2.3, 4)
    current = 1.21 * thermal_voltage(27.0) * LN8 / 667e3
    assert step == pytest.approx(current * (40.2e3 - 29.0), rel=1e-9)
    assert step == pytest.approx(3.94e-3, rel=0.02)


def test_line_adds_with_its_sign():
    params = dict(KNOWN, line=0.5e-3)
    assert reference(params, 27.0, 3.0, 0) - reference(params, 27.0, 2.3, 0) == pytest.approx(0.35e-3, rel=1e-9)


@pytest.mark.parametrize("first, second", [([0.6, 0.601], [0.6005, 0.6]), ([0.6005, 0.6], [0.6, 0.601])])
def test_largest_error_either_order(first, second):
    assert largest_error_mv(first, second) == pytest.approx(1.0)
    assert largest_error_mv(second, first) == pytest.approx(1.0)


@pytest.mark.parametrize("model, macro", [([], []), ([0.6], [0.6, 0.6]), ([0.6, math.nan], [0.6, 0.6])])
def test_largest_error_bad_input(model, macro):
    with pytest.raises(MeasureError):
        largest_error_mv(model, macro)


# Fit of every parameter

def test_fit_recovers_known_pieces():
    results = synthetic_results()
    params = fit_parameters(results, 2.3)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name

    # The pieces interpolate the element in ln I, a few µV off the exact curve
    assert blocks_error_mv(results, params) < 0.01

    # The element adds m·n·U_T/I of M_S, less the divider's feedback
    current = 1.21 * thermal_voltage(27.0) * LN8 / 667e3
    device = current - element_voltage(KNOWN, 27.0, current) / 15.6e6
    element = 1.775 * 1.36 * thermal_voltage(27.0) / device
    element /= 1 + element / 15.6e6
    assert params["rout"] == pytest.approx(3.27e6 + 16 * 40.2e3 + 15 * 29.0 + element, rel=1e-4)


def test_fit_sees_swapped_strips():
    results = synthetic_results()
    strips = results["strips"]
    strips["core_rhigh"], strips["core_rppd"] = strips["core_rppd"], strips["core_rhigh"]
    params = fit_parameters(results, 2.3)
    assert params["rc_rhigh"] == pytest.approx(1 - 0.053, rel=1e-3)
    assert params["rc"] == pytest.approx(667e3, rel=1e-3)


def test_blocks_at_code_zero():
    results = synthetic_results()
    current = results["summing_current"][5, 2]
    expected = element_voltage(KNOWN, 25.0, current) + current * (
        3.27e6 * (0.276 * drift_factor(25.0, -2.3e-3, 2.1e-6) + 0.724 * drift_factor(25.0, 0.17e-3, 0.4e-6))
        + 16 * 40.2e3 * (0.053 * drift_factor(25.0, -2.3e-3, 2.1e-6) + 0.947 * drift_factor(25.0, 0.17e-3, 0.4e-6))
        + 15 * 29.0)
    assert blocks_vref(results, 5, 2, 0) == pytest.approx(expected, abs=2e-6)


def test_fit_without_reference_supply_fails():
    with pytest.raises(FitError, match="2.5"):
        fit_parameters(synthetic_results(), 2.5)
