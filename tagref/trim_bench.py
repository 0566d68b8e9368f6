# Trim search bench

import math
import os
import re
import sys
from pathlib import Path

from tagref.measure import MeasureError, box_tc_ppm, largest_step_mv, parse_figures, read_value, span_mv
from tagref.running import CORE_MAX_NA, CORE_MIN_NA, core_range, outside_window
from tagref.session import BenchError, report as session_report, run_ngspice as run_session
from tagref.trim import CODE_TEXT, CODES, TrimError, code_to_pins, parse_measurements, select_code

TOP_LEVEL = Path(__file__).resolve().parents[1] / "spice" / "tagref.spice"
PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
TRIM_TEMP = 27
TRIM_VDD = 2.3
SUPPLIES = (1.6, 2.3, 3.0)
TEMPERATURES = tuple(range(0, 71, 5))
NOMINAL = 0.600

# A failed operating point falls back to a transient. Run that transient for 1 ms in small steps,
# so that the start-up and the filter settle, instead of ngspice's 10 us that leaves them moving.
FALLBACK = "optran 1 1 1 0.1u 1m 0"

# A point off the running state is solved again by a power-up transient, whose end is taken as
# the point once VREF has moved by less than SETTLED_V over its last 0.2 ms.
RAMP = "10u"
SETTLE = "1m"
LATE = "0.8m"
SETTLED_V = 1e-4
CORE_NAME = re.compile(r"core_na_code_(.*)")


def report(message):
    session_report("trim", message)


def code_name(code):
    return f"m{-code}" if code < 0 else str(code)


def circuit(header, netlist, supply="{vdd}"):
    lines = [
        "* tagref trim search",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP_LEVEL}"',
        "",
        f"Vvdd vdd 0 {supply}",
    ]

    # Drive each pin to vdig or 0 through a digital output's impedance. Plain sources are set
    # with alter, because B sources on the pins upset ngspice's source stepping.
    for pin in PINS:
        lines += [
            f"Vdrive_{pin} drive_{pin} 0 0",
            f"Rdrive_{pin} drive_{pin} {pin} 1k",
        ]

    # Load VREF with 0.5 pF of hv gate and IBIAS with the next stage's diode
    lines += [
        "Xdut vdd 0 vref ibias trim4 trim3 trim2 trim1 trim0 tagref",
        "XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u",
        "Vibias ibias diode 0",
        "Xdiode diode diode 0 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
    ]
    return "\n".join(lines) + "\n"


def set_code(code, vdig):
    return [f"alter vdrive_{pin} dc = {level * vdig:.6g}" for pin, level in zip(PINS, code_to_pins(code))]


def search_control(vdig):
    lines = [".control", "set num_threads=1", FALLBACK, f"alter vvdd dc = {TRIM_VDD}"]
    for code in CODES:
        name = code_name(code)
        lines += set_code(code, vdig)
        lines += [
            f"dc temp {TRIM_TEMP} {TRIM_TEMP} 1",
            f"let vref_code_{name} = vecmax(v(vref))",
            f"let core_na_code_{name} = vecmax(i(vibias))*1e9",
            f"print vref_code_{name} core_na_code_{name}",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sweep_control(code, data, vdig):
    low, high = SUPPLIES[0], SUPPLIES[-1]
    step = SUPPLIES[1] - SUPPLIES[0]
    lines = [".control", "set num_threads=1", FALLBACK, *set_code(code, vdig)]

    # Repeat the trim point, then sweep the supply inside the temperature
    lines += [
        f"alter vvdd dc = {TRIM_VDD}",
        f"dc temp {TRIM_TEMP} {TRIM_TEMP} 1",
        "let vref_trimmed = vecmax(v(vref))",
        "let core_na = vecmax(i(vibias))*1e9",
        "print vref_trimmed core_na",
        f"dc vvdd {low} {high} {step:.6g} temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
        "set wr_singlescale",
        f"wrdata {data} v(vref) i(vibias)",
    ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def settle_control(code, vdig, temp):
    lines = [".control", "set num_threads=1", f"option temp={temp}", *set_code(code, vdig)]

    # Power up and take the end of the transient
    lines += [
        "save v(vref) i(vibias)",
        f"tran 0.02u {SETTLE} 0 0.1u uic",
        "let last = length(v(vref)) - 1",
        "let vref_settled = v(vref)[last]",
        "let core_na_settled = i(vibias)[last]*1e9",
        f"meas tran vref_late find v(vref) at={LATE}",
        "print vref_settled core_na_settled",
    ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_ngspice(folder, name, deck):
    return run_session(folder, name, deck, "trim")


def parse_code_currents(text):
    currents = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, rest = line.partition("=")
        match = CORE_NAME.fullmatch(name.strip())
        if not equals or match is None:
            continue

        # Decode the code suffix
        code_match = CODE_TEXT.fullmatch(match.group(1))
        if code_match is None:
            raise MeasureError(f"line {number}: garbled trim code in {name.strip()!r}")
        code = -int(code_match.group(2)) if code_match.group(1) else int(code_match.group(2))
        if code not in CODES:
            raise MeasureError(f"line {number}: trim code {code} is outside {CODES[0]}..{CODES[-1]}")
        if code in currents:
            raise MeasureError(f"line {number}: the core current of code {code} is printed twice")

        currents[code] = read_value(rest, name.strip(), number)

    missing = [code for code in CODES if code not in currents]
    if missing:
        raise MeasureError(f"no core current printed for codes {missing}")
    return {code: currents[code] for code in CODES}


def read_rows(text, columns, supplies, temperatures):
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"sweep line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != columns:
            raise MeasureError(f"sweep line {number} has {len(values)} columns, not {columns}")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"sweep line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)

    # Check the order: every supply at each temperature in turn
    expected = len(supplies) * len(temperatures)
    if len(rows) != expected:
        raise MeasureError(f"sweep holds {len(rows)} points, not {expected}")
    for index, row in enumerate(rows):
        wanted = supplies[index % len(supplies)]
        if abs(row[0] - wanted) > 1e-6:
            raise MeasureError(f"sweep point {index} is at {row[0]} V, not {wanted} V")
        row[0] = wanted
    return rows


def parse_sweep(text, supplies=SUPPLIES, temperatures=TEMPERATURES):
    curves = {supply: [] for supply in supplies}
    for supply, vref in read_rows(text, 2, supplies, temperatures):
        curves[supply].append(vref)
    return curves


def parse_sweep_points(text, supplies=SUPPLIES, temperatures=TEMPERATURES):
    rows = read_rows(text, 3, supplies, temperatures)
    return [{"supply": supply, "temp": temperatures[index // len(supplies)], "vref": vref, "core_na": current * 1e9}
            for index, (supply, vref, current) in enumerate(rows)]


def by_supply(points, supplies=SUPPLIES):
    curves = {supply: [] for supply in supplies}
    for point in points:
        curves[point["supply"]].append(point["vref"])
    return curves


def sweep_text(points):
    return "".join(f" {point['supply']:.10e}  {point['vref']:.10e} \n" for point in points)


def sweep_figures(curves, nominal=NOMINAL, span_c=TEMPERATURES[-1] - TEMPERATURES[0]):
    if not curves:
        raise MeasureError("the sweep holds no supply")
    values = [vref for curve in curves.values() for vref in curve]
    tc = max(box_tc_ppm(curve, nominal, span_c) for curve in curves.values())
    return {"vref_min_v": min(values), "vref_max_v": max(values), "tc_ppm": tc}


def settled_point(text, where):
    figures = parse_figures(text, ["vref_settled", "core_na_settled", "vref_late"])
    drift = abs(figures["vref_settled"] - figures["vref_late"])
    if drift > SETTLED_V:
        raise BenchError(f"{where} is still moving by {drift * 1e3:.3f} mV at the end of the transient")
    return figures["vref_settled"], figures["core_na_settled"]


def solve_again(folder, header, netlist, vdig, code, supply, temp, name, where):
    deck = circuit(header, netlist, f"pwl(0 0 {RAMP} {supply:.6g})") + settle_control(code, vdig, temp)
    vref, core = settled_point(run_ngspice(folder, name, deck), where)
    if outside_window([core]):
        raise BenchError(f"{where} settles at {core:.1f} nA in a transient too, outside {CORE_MIN_NA} to {CORE_MAX_NA} nA")
    report(f"{where} solved again from a transient: {vref:.5f} V with {core:.1f} nA in the core")
    return vref, core


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdig = float(os.environ["SIGNOFF_VDIG"])
    except KeyError as missing:
        report(f"{missing.args[0]} is not set; run this bench through signoff")
        return 2
    except ValueError:
        report(f"SIGNOFF_VDIG {os.environ['SIGNOFF_VDIG']!r} is not a number")
        return 2
    netlist_text = circuit(header, netlist)
    solved = []

    def settle(where, code, supply, temp, name):
        solved.append(where)
        return solve_again(folder, header, netlist, vdig, code, supply, temp, name, where)

    try:
        # Measure every code at the trim point
        report(f"measuring {len(CODES)} codes at {TRIM_TEMP} C and {TRIM_VDD} V")
        text = run_ngspice(folder, "search", netlist_text + search_control(vdig))
        ladder = parse_measurements(text)
        currents = parse_code_currents(text)

        # Solve again every code off the running state
        for index in outside_window(list(currents.values())):
            code = CODES[index]
            where = f"code {code} at {TRIM_TEMP} C and {TRIM_VDD} V"
            report(f"{where} gave {ladder[code]:.5f} V with {currents[code]:.1f} nA in DC, outside {CORE_MIN_NA} to {CORE_MAX_NA} nA")
            ladder[code], currents[code] = settle(where, code, TRIM_VDD, TRIM_TEMP, f"settle_code_{code_name(code)}")

        # Choose the code
        code = select_code(ladder)
        chosen = ladder[code]
        report(f"chose code {code}, {chosen:.5f} V with {currents[code]:.1f} nA in the core")
        step = largest_step_mv(ladder)
        span = span_mv(ladder)

        # Sweep the chosen code over temperature and supply
        report(f"sweeping code {code} over {TEMPERATURES[0]} to {TEMPERATURES[-1]} C at {', '.join(map(str, SUPPLIES))} V")
        data, final = folder / "sweep_dc.txt", folder / "sweep.txt"
        data.unlink(missing_ok=True)
        final.unlink(missing_ok=True)
        text = run_ngspice(folder, "sweep", netlist_text + sweep_control(code, data.name, vdig))
        repeat = parse_figures(text, ["vref_trimmed", "core_na"])
        if outside_window([repeat["core_na"]]):
            where = f"the repeated trim point of code {code}"
            report(f"{where} gave {repeat['vref_trimmed']:.5f} V with {repeat['core_na']:.1f} nA in DC, outside {CORE_MIN_NA} to {CORE_MAX_NA} nA")
            repeat["vref_trimmed"], repeat["core_na"] = settle(where, code, TRIM_VDD, TRIM_TEMP, "settle_repeat")

        # Refuse a second session that drew another mismatch sample
        if abs(repeat["vref_trimmed"] - chosen) > 1e-4:
            raise BenchError(f"code {code} gives {repeat['vref_trimmed']:.5f} V in the sweep session but {chosen:.5f} V in the search")
        if not data.exists():
            raise BenchError(f"ngspice wrote no {data}")
        points = parse_sweep_points(data.read_text())

        # Solve again every sweep point off the running state
        for index in outside_window([point["core_na"] for point in points]):
            point = points[index]
            where = f"code {code} at {point['temp']} C and {point['supply']} V"
            report(f"{where} gave {point['vref']:.5f} V with {point['core_na']:.1f} nA in DC, outside {CORE_MIN_NA} to {CORE_MAX_NA} nA")
            point["vref"], point["core_na"] = settle(where, code, point["supply"], point["temp"], f"settle_sweep_{index}")
        final.write_text(sweep_text(points))
        figures = sweep_figures(by_supply(points))
        core_low, core_high = core_range([*currents.values(), repeat["core_na"], *(point["core_na"] for point in points)])
    except (BenchError, MeasureError, TrimError) as error:
        report(f"failed: {error}")
        return 1

    # Name the points solved again
    if solved:
        report(f"solved again from a transient: {'; '.join(solved)}")
    else:
        report(f"every point solved in DC with the core inside {CORE_MIN_NA} to {CORE_MAX_NA} nA")
    report(f"core current {core_low:.1f} to {core_high:.1f} nA over the search and the sweep")

    # Print the figures
    figures |= {"step_mv": step, "span_mv": span}
    for key in ("vref_min_v", "vref_max_v", "tc_ppm", "step_mv", "span_mv"):
        print(f"{key} = {figures[key]:.6g}")
    print(f"core_na = {core_low:.6g}")
    print(f"core_na = {core_high:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
