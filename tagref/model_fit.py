# Model parameter fits

import math

import numpy as np

from tagref.measure import MeasureError, read_real

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
LN8 = math.log(8)
REFERENCE_C = 27.0
REFERENCE_CURRENT = 100e-9
CONDITION_LIMIT = 1e10

# Weight the element fit within about ±10 % of the operating current, where the model works
ELEMENT_WIDTH = 0.1


class FitError(MeasureError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def solve(matrix, values, label, weights=None):
    matrix = np.asarray(matrix, dtype=float)
    values = np.asarray(values, dtype=float)
    if weights is not None:
        root = np.sqrt(np.asarray(weights, dtype=float))
        matrix, values = matrix * root[:, None], values * root
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{label}: {matrix.shape[0]} points for {matrix.shape[1]} unknowns")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(values))):
        raise FitError(f"{label}: the data hold values that are not finite")

    # Refuse a fit whose unknowns the data cannot tell apart
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise FitError(f"{label}: an unknown has no effect on the data")
    if np.linalg.cond(matrix / scale) > CONDITION_LIMIT:
        raise FitError(f"{label}: the fit is undecided")
    solution, *_ = np.linalg.lstsq(matrix / scale, values, rcond=None)
    return solution / scale


def fit_drift(temps, values, label="drift"):
    # value = v0·(1 + tc1·dT + tc2·dT²) about 27 C
    temps = read_real(f"{label} temperatures", temps)
    values = read_real(f"{label} values", values)
    if len(temps) != len(values):
        raise FitError(f"{label}: {len(temps)} temperatures for {len(values)} values")
    if len(np.unique(temps)) < 3:
        raise FitError(f"{label}: a quadratic drift needs at least 3 temperatures")
    delta = temps - REFERENCE_C
    v0, first, second = solve(np.stack([np.ones_like(delta), delta, delta**2], axis=1), values, label)
    if v0 == 0:
        raise FitError(f"{label}: zero at 27 C")
    return v0, first / v0, second / v0


def drift_factor(temp_c, tc1, tc2):
    delta = np.asarray(temp_c, dtype=float) - REFERENCE_C
    return 1 + tc1 * delta + tc2 * delta**2


def share(part, whole, label="share"):
    if not whole > 0 or not 0 <= part <= whole:
        raise FitError(f"{label}: part {part!r} of {whole!r} is no share")
    return part / whole


def fit_element(temps, currents, gate_voltages, operating):
    # VGS = vgs0 + tc1·dT + tc2·dT² + n·U_T·ln(I/100 nA), weighted near each temperature's operating current
    temps = read_real("element temperatures", temps)
    currents = read_real("element currents", currents)
    gate_voltages = read_real("element gate voltages", gate_voltages)
    operating = read_real("element operating currents", operating)
    if not len(temps) == len(currents) == len(gate_voltages) == len(operating):
        raise FitError("element data differ in length")
    if np.any(currents <= 0) or np.any(operating <= 0):
        raise FitError("element currents must be positive")
    delta = temps - REFERENCE_C
    matrix = np.stack([np.ones_like(delta), delta, delta**2, thermal_voltage(temps) * np.log(currents / REFERENCE_CURRENT)], axis=1)
    weights = np.exp(-0.5 * (np.log(currents / operating) / ELEMENT_WIDTH) ** 2) + 1e-6
    vgs0, tc1, tc2, slope = solve(matrix, gate_voltages, "element", weights)
    if not slope > 0:
        raise FitError(f"element: slope factor {slope:.4g} is not positive")
    return {"vgs0": vgs0, "vgs_tc1": tc1, "vgs_tc2": tc2, "slope": slope}


def fit_ratio(numerator, denominator, label="ratio"):
    numerator = read_real(f"{label} numerator", numerator)
    denominator = read_real(f"{label} denominator", denominator)
    if len(numerator) != len(denominator):
        raise FitError(f"{label}: data differ in length")
    (ratio,) = solve(denominator[:, None], numerator, label)
    return ratio


def fit_slope(x, y, groups, label="slope"):
    # One common slope of y against x, with an offset for each group
    x = read_real(f"{label} x", x)
    y = read_real(f"{label} y", y)
    groups = np.asarray(groups)
    if not len(x) == len(y) == len(groups):
        raise FitError(f"{label}: data differ in length")
    names = list(dict.fromkeys(groups.tolist()))
    offsets = np.stack([(groups == name).astype(float) for name in names], axis=1)
    return solve(np.column_stack([x, offsets]), y, label)[0]


def interpolate_log(current, currents, values):
    # Interpolate in ln I, refusing to extrapolate
    currents = read_real("currents", currents)
    values = read_real("values", values)
    if np.any(np.diff(currents) <= 0):
        raise FitError("currents must rise")
    if not currents[0] <= current <= currents[-1]:
        raise FitError(f"{current:.4g} A lies outside the swept {currents[0]:.4g} to {currents[-1]:.4g} A")
    return float(np.interp(math.log(current), np.log(currents), values))


def element_voltage(params, temp_c, current, iterations=6):
    # Solve the multiplier: the divider R_A + R_B takes its share of the current ahead of M_S
    divider = params["rdiv"] * drift_factor(temp_c, params["rhigh_tc1"], params["rhigh_tc2"])
    thermal = thermal_voltage(temp_c)
    element = params["mult"] * params["vgs0"]
    for _ in range(iterations):
        device = current - element / divider
        if np.any(device <= 0):
            raise FitError("the divider takes the whole element current")
        vgs = (params["vgs0"] + params["vgs_tc1"] * (temp_c - REFERENCE_C) + params["vgs_tc2"] * (temp_c - REFERENCE_C) ** 2
               + params["slope"] * thermal * np.log(device / REFERENCE_CURRENT))
        element = params["mult"] * vgs
    return element


def mix(temp_c, part, params):
    return part * drift_factor(temp_c, params["rhigh_tc1"], params["rhigh_tc2"]) + (1 - part) * drift_factor(temp_c, params["rppd_tc1"], params["rppd_tc2"])


def segments_in(code):
    # Two's complement: the 16-unit segment is in while TRIM4 is low, the others while their pins are high
    pattern = int(code) & 31
    bits = [(pattern >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    return [1 - bits[0], *bits[1:]]


def reference(params, temp_c, vdd, code):
    # The model's equations, as in model/tagref.va, for the fits that need them
    temp_c = np.asarray(temp_c, dtype=float)
    core = params["rc"] * mix(temp_c, params["rc_rhigh"], params)
    current = params["kcore"] * drift_factor(temp_c, params["kcore_tc1"], params["kcore_tc2"]) * thermal_voltage(temp_c) * LN8 / core
    counts = [params[name] for name in ("n16", "n8", "n4", "n2", "n1")]
    inside = segments_in(code)
    ladder = params["unit"] * mix(temp_c, params["rc_rhigh"], params) * sum(count * flag for count, flag in zip(counts, inside))
    switches = params["rsw"] * sum(count * (1 - flag) for count, flag in zip(counts, inside))
    summing = params["rs"] * mix(temp_c, params["rs_rhigh"], params)
    return element_voltage(params, temp_c, current) + current * (summing + ladder + switches) + params["line"] * (vdd - params["vdd_ref"])


def largest_error_mv(model, macro):
    model = read_real("model values", np.ravel(model))
    macro = read_real("macro values", np.ravel(macro))
    if len(model) == 0:
        raise FitError("no values to compare")
    if len(model) != len(macro):
        raise FitError(f"{len(model)} model values against {len(macro)} macro values")
    return float(np.abs(model - macro).max() * 1e3)
