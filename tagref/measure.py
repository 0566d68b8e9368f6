# Bench measurements

import math
import numbers

import numpy as np

from tagref.trim import CODE_MAX, CODE_MIN, TrimError, read_ladder


class MeasureError(ValueError):
    pass


def read_number(label, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{label} {value!r} is not a number")
    number = float(value)
    if not math.isfinite(number):
        raise MeasureError(f"{label} {value!r} is not finite")
    return number


def read_array(label, values, kinds):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{label} is not an array: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.dtype.kind not in kinds:
        raise MeasureError(f"{label} holds {array.dtype} values, not numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} holds values that are not finite")
    return array


def read_real(label, values):
    return read_array(label, values, "iuf").astype(float)


def read_complex(label, values):
    return read_array(label, values, "iufc").astype(complex)


def box_tc_ppm(values, nominal=0.600, span_c=70.0):
    values = read_real("values", values)
    if len(values) < 2:
        raise MeasureError(f"box TC needs at least 2 values, got {len(values)}")
    nominal = read_number("nominal", nominal)
    span_c = read_number("span_c", span_c)
    if nominal <= 0 or span_c <= 0:
        raise MeasureError("nominal and span_c must be positive")
    return (values.max() - values.min()) / nominal / span_c * 1e6


def read_codes(values_by_code):
    try:
        return read_ladder(values_by_code)
    except TrimError as error:
        raise MeasureError(str(error)) from None


def largest_step_mv(values_by_code):
    ladder = read_codes(values_by_code)
    steps = [abs(ladder[code + 1] - ladder[code]) for code in range(CODE_MIN, CODE_MAX)]
    return max(steps) * 1e3


def span_mv(values_by_code):
    ladder = read_codes(values_by_code)
    return abs(ladder[CODE_MAX] - ladder[CODE_MIN]) * 1e3


def tian_loop_gain(v1, i1, v2, i2):
    v1 = read_complex("v1", v1)
    i1 = read_complex("i1", i1)
    v2 = read_complex("v2", v2)
    i2 = read_complex("i2", i2)
    if len(v1) == 0:
        raise MeasureError("probe results are empty")
    if not len(v1) == len(i1) == len(v2) == len(i2):
        raise MeasureError(f"probe results differ in length: {len(v1)}, {len(i1)}, {len(v2)}, {len(i2)}")

    # Run 1 puts 1 V on the probe source (plus side at x), run 2 injects 1 A into x, v is the voltage at x, i flows from x into the source, and T > 0 is negative feedback.
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        divisor = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        gain = -1 / (1 - 1 / divisor)
    if not np.all(np.isfinite(gain)):
        raise MeasureError(f"probe results give no finite loop gain at {np.count_nonzero(~np.isfinite(gain))} points")
    return gain


def peak_gain_db(gain):
    gain = read_complex("loop gain", gain)
    if len(gain) == 0:
        raise MeasureError("loop gain is empty")
    peak = np.abs(gain).max()

    # Refuse a zero loop gain, which a circuit with no bias would show.
    if peak == 0:
        raise MeasureError("loop gain is zero at every frequency")
    return 20 * math.log10(peak)


def loop_gain_db(freq, v1, i1, v2, i2):
    freq = read_real("freq", freq)
    gain = tian_loop_gain(v1, i1, v2, i2)
    if len(freq) != len(gain):
        raise MeasureError(f"freq has {len(freq)} points, probe results have {len(gain)}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("freq must be positive and increasing")

    # Report the peak and where it occurs
    index = int(np.argmax(np.abs(gain)))
    return peak_gain_db(gain), float(freq[index])


def parse_figures(text, names):
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("no figure names given")
    for name in names:
        if not isinstance(name, str) or not name or name != name.strip():
            raise MeasureError(f"figure name {name!r} is not a plain name")

    # Collect every line whose name is wanted
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in figures:
            raise MeasureError(f"line {number}: figure {name} is printed twice")
        figures[name] = read_value(rest, name, number)

    # Check that nothing is missing
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_value(rest, name, number):
    # Read the first token after the equals sign
    tokens = rest.split()
    try:
        value = float(tokens[0])
    except (IndexError, ValueError):
        raise MeasureError(f"line {number}: value {rest.strip()!r} of {name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"line {number}: value {rest.strip()!r} of {name} is not finite")
    return value
