# Trim search bench

import math
import os
import sys
from pathlib import Path

from tagref.measure import MeasureError, box_tc_ppm, largest_step_mv, parse_figures, span_mv
from tagref.session import BenchError, report as session_report, run_ngspice as run_session
from tagref.trim import CODES, TrimError, code_to_pins, parse_measurements, select_code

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


def report(message):
    session_report("trim", message)


def code_name(code):
    return f"m{-code}" if code < 0 else str(code)


def circuit(header, netlist):
    lines = [
        "* tagref trim search",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{TOP_LEVEL}"',
        "",
        "Vvdd vdd 0 {vdd}",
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
        "let core_low_na = vecmin(i(vibias))*1e9",
        "print core_low_na",
        "set wr_singlescale",
        f"wrdata {data} v(vref)",
    ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_ngspice(folder, name, deck):
    return run_session(folder, name, deck, "trim")


def parse_sweep(text, supplies=SUPPLIES, temperatures=TEMPERATURES):
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"sweep line {number} is not numeric: {line.strip()!r}") from None
        if len(values) != 2:
            raise MeasureError(f"sweep line {number} has {len(values)} columns, not 2")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"sweep line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)

    # Check the order: every supply at each temperature in turn
    expected = len(supplies) * len(temperatures)
    if len(rows) != expected:
        raise MeasureError(f"sweep holds {len(rows)} points, not {expected}")
    by_supply = {supply: [] for supply in supplies}
    for index, (supply, vref) in enumerate(rows):
        wanted = supplies[index % len(supplies)]
        if abs(supply - wanted) > 1e-6:
            raise MeasureError(f"sweep point {index} is at {supply} V, not {wanted} V")
        by_supply[wanted].append(vref)
    return by_supply


def sweep_figures(by_supply, nominal=NOMINAL, span_c=TEMPERATURES[-1] - TEMPERATURES[0]):
    if not by_supply:
        raise MeasureError("the sweep holds no supply")
    values = [vref for curve in by_supply.values() for vref in curve]
    tc = max(box_tc_ppm(curve, nominal, span_c) for curve in by_supply.values())
    return {"vref_min_v": min(values), "vref_max_v": max(values), "tc_ppm": tc}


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

    try:
        # Measure every code at the trim point
        report(f"measuring {len(CODES)} codes at {TRIM_TEMP} C and {TRIM_VDD} V")
        text = run_ngspice(folder, "search", netlist_text + search_control(vdig))
        ladder = parse_measurements(text)
        code = select_code(ladder)
        name = code_name(code)
        chosen = ladder[code]
        core = parse_figures(text, [f"core_na_code_{name}"])[f"core_na_code_{name}"]
        report(f"chose code {code}, {chosen:.5f} V with {core:.1f} nA in the core")
        step = largest_step_mv(ladder)
        span = span_mv(ladder)

        # Sweep the chosen code over temperature and supply
        report(f"sweeping code {code} over {TEMPERATURES[0]} to {TEMPERATURES[-1]} C at {', '.join(map(str, SUPPLIES))} V")
        data = folder / "sweep.txt"
        data.unlink(missing_ok=True)
        text = run_ngspice(folder, "sweep", netlist_text + sweep_control(code, data.name, vdig))
        repeat = parse_figures(text, ["vref_trimmed", "core_na", "core_low_na"])
        report(f"core current down to {repeat['core_low_na']:.1f} nA over the sweep")

        # Refuse a second session that drew another mismatch sample
        if abs(repeat["vref_trimmed"] - chosen) > 1e-4:
            raise BenchError(f"code {code} gives {repeat['vref_trimmed']:.5f} V in the sweep session but {chosen:.5f} V in the search")
        if not data.exists():
            raise BenchError(f"ngspice wrote no {data}")
        figures = sweep_figures(parse_sweep(data.read_text()))
    except (BenchError, MeasureError, TrimError) as error:
        report(f"failed: {error}")
        return 1

    # Print the figures
    figures |= {"step_mv": step, "span_mv": span, "core_na": repeat["core_na"]}
    for key in ("vref_min_v", "vref_max_v", "tc_ppm", "step_mv", "span_mv", "core_na"):
        print(f"{key} = {figures[key]:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
