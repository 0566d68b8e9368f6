# Trim code selection

import math
import numbers
import re
import sys
from collections.abc import Mapping
from pathlib import Path

CODE_MIN = -16
CODE_MAX = 15
CODES = range(CODE_MIN, CODE_MAX + 1)
PIN_COUNT = 5
PIN_NAMES = tuple(f"TRIM{bit}" for bit in reversed(range(PIN_COUNT)))

# A production reading outside this window is a broken contact, not a trim point
VREF_MIN = 0.3
VREF_MAX = 0.9

# Accept m5 and -5 for code -5, and reject anything else after the prefix.
MEASUREMENT_NAME = re.compile(r"vref_code_(.*)")
CODE_TEXT = re.compile(r"(m|-)?(\d+)")


class TrimError(ValueError):
    pass


def code_to_pins(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code {code!r} is not an integer")
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")

    # Take the two's-complement pattern, TRIM[4] first
    pattern = int(code) & ((1 << PIN_COUNT) - 1)
    return tuple((pattern >> bit) & 1 for bit in reversed(range(PIN_COUNT)))


def pins_to_code(pins):
    pins = tuple(pins)
    if len(pins) != PIN_COUNT:
        raise ValueError(f"expected {PIN_COUNT} trim pins, got {len(pins)}")
    for pin in pins:
        if isinstance(pin, bool) or not isinstance(pin, numbers.Integral) or pin not in (0, 1):
            raise ValueError(f"trim pin value {pin!r} is not 0 or 1")

    # Weigh TRIM[4] as the sign bit
    pattern = 0
    for pin in pins:
        pattern = (pattern << 1) | int(pin)
    if pins[0]:
        pattern -= 1 << PIN_COUNT
    return pattern


def read_value(label, value):
    if value is None or isinstance(value, bool):
        raise TrimError(f"{label}: value {value!r} is not a voltage")
    if isinstance(value, str):
        try:
            number = float(value)
        except ValueError:
            raise TrimError(f"{label}: value {value!r} is not a number") from None
    elif isinstance(value, numbers.Real):
        number = float(value)
    else:
        raise TrimError(f"{label}: value {value!r} is not a number")
    if not math.isfinite(number):
        raise TrimError(f"{label}: value {value!r} is not finite")
    return number


def read_ladder(measured):
    if isinstance(measured, Mapping):
        items = list(measured.items())
    elif isinstance(measured, (str, bytes)) or not hasattr(measured, "__len__"):
        raise TrimError(f"measurements must be a mapping or a sequence, not {type(measured).__name__}")
    else:
        if len(measured) != len(CODES):
            raise TrimError(f"expected {len(CODES)} measurements, got {len(measured)}")
        items = list(zip(CODES, measured))

    # Check the codes
    ladder = {}
    for code, value in items:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise TrimError(f"trim code {code!r} is not an integer")
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"trim code {code} is outside {CODE_MIN}..{CODE_MAX}")
        ladder[int(code)] = read_value(f"code {code}", value)
    missing = [code for code in CODES if code not in ladder]
    if missing:
        raise TrimError(f"no measurement for codes {missing}")
    return {code: ladder[code] for code in CODES}


def select_code(measured, target=0.600):
    target = read_value("target", target)
    ladder = read_ladder(measured)

    # Rank by distance, then by output so that an exact tie goes to the lower output.
    # Equal outputs fall back to the lower code to keep the choice deterministic.
    return min(ladder, key=lambda code: (abs(ladder[code] - target), ladder[code], code))


def parse_measurements(text):
    measurements = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if "=" not in line:
            continue
        name, _, rest = line.partition("=")
        match = MEASUREMENT_NAME.fullmatch(name.strip())
        if match is None:
            continue

        # Decode the code suffix
        code_match = CODE_TEXT.fullmatch(match.group(1))
        if code_match is None:
            raise TrimError(f"line {number}: garbled trim code in {name.strip()!r}")
        code = int(code_match.group(2))
        if code_match.group(1):
            code = -code
        if code in measurements:
            raise TrimError(f"line {number}: code {code} is measured twice")

        # Read the first token after the equals sign
        tokens = rest.split()
        try:
            measurements[code] = float(tokens[0])
        except (IndexError, ValueError):
            raise TrimError(f"line {number}: value {rest.strip()!r} of {name.strip()} is not a number") from None
    return measurements


def read_measurement_file(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None

    measured = {}
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("#", 1)[0].replace(",", " ").split()
        if not content:
            continue
        where = f"{path}, line {number}"
        if len(content) != 2:
            raise TrimError(f"{where}: expected a code and a voltage, got {line.strip()!r}")

        # Check the code
        try:
            code = int(content[0])
        except ValueError:
            raise TrimError(f"{where}: code {content[0]!r} is not an integer") from None
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"{where}: code {code} is outside {CODE_MIN}..{CODE_MAX}")
        if code in measured:
            raise TrimError(f"{where}: code {code} is measured twice")

        # Check the voltage
        value = read_value(f"{where}, code {code}", content[1])
        if not VREF_MIN <= value <= VREF_MAX:
            raise TrimError(f"{where}: VREF {value} V at code {code} is outside {VREF_MIN} to {VREF_MAX} V")
        measured[code] = value

    if not measured:
        raise TrimError(f"{path}: holds no measurement")
    missing = [code for code in CODES if code not in measured]
    if missing:
        raise TrimError(f"{path}: no measurement for codes {missing}")
    return measured


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m tagref.trim MEASUREMENTS", file=sys.stderr)
        print("MEASUREMENTS holds one line a code: the code (-16 to 15) and VREF in volts at 27 C and 2.3 V", file=sys.stderr)
        return 2
    try:
        measured = read_measurement_file(argv[0])
        code = select_code(measured)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    pins = code_to_pins(code)
    print(f"code = {code}")
    print(f"vref_v = {measured[code]:.6f}")
    print("pins = " + " ".join(f"{name}={level}" for name, level in zip(PIN_NAMES, pins)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
