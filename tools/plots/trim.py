# Trimmed temperature curves and trim transfer
# make plots, or python3 -m tools.plots.trim, makes doc/vref_temperature.png and doc/trim_transfer.png

import re
import sys

import numpy as np

from tagref.trim import CODES, parse_measurements, select_code
from tagref.trim_bench import NOMINAL, SUPPLIES, TEMPERATURES, TRIM_TEMP, TRIM_VDD, parse_sweep, sweep_figures

from tools.plots.curves import COLOURS, CORNERS, new_figure, process_text, read_text, report, run_text, save, simulate

BENCH = "trim"
EXTRA = ("--samples", "0")
STYLES = {1.6: ":", 2.3: "-", 3.0: "--"}


def read_corner(folder):
    # Take the 32 codes that the search measured and the chosen code's sweep
    ladder = parse_measurements(read_text(folder / "search.log"))
    code = select_code(ladder)

    # Check the choice against the code that the bench printed
    printed = re.search(r"^code = (-?\d+)", read_text(folder / "command.log"), re.M)
    if printed is None or int(printed.group(1)) != code:
        sys.exit(f"plots: {folder} chose another code than select_code ({code})")
    sweep = parse_sweep(read_text(folder / "sweep.txt"))
    return ladder, code, sweep


def draw_temperature(results, run):
    figure, (axes,) = new_figure()
    for corner in CORNERS:
        ladder, code, sweep = results[corner]
        tc = sweep_figures(sweep)["tc_ppm"]
        for supply in SUPPLIES:
            label = f"{process_text(corner)}, code {code}, {tc:.0f} ppm/C" if supply == TRIM_VDD else None
            axes.plot(TEMPERATURES, np.array(sweep[supply]) * 1e3, STYLES[supply], color=COLOURS[corner], label=label)

    # Show the supplies once, in grey
    for supply in SUPPLIES:
        axes.plot([], [], STYLES[supply], color="#555555", label=f"{supply:.1f} V")
    axes.axhline(NOMINAL * 1e3, color="#888888", linewidth=0.6)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_xlim(TEMPERATURES[0], TEMPERATURES[-1])
    axes.legend(ncol=2, loc="best")
    title = f"VREF against temperature at 1.6, 2.3 and 3.0 V, each corner trimmed at {TRIM_TEMP} C and {TRIM_VDD} V"
    return save(figure, "vref_temperature", title, run)


def draw_transfer(results, run):
    figure, (axes,) = new_figure()
    codes = np.array(CODES)
    for corner in CORNERS:
        ladder, code, sweep = results[corner]
        values = np.array([ladder[item] for item in CODES]) * 1e3
        axes.plot(codes, values, ".-", color=COLOURS[corner], markersize=3.5, label=f"{process_text(corner)}, chooses {code}")
        axes.plot([code], [ladder[code] * 1e3], "o", color=COLOURS[corner], markersize=7, fillstyle="none")
    axes.axhline(NOMINAL * 1e3, color="#888888", linewidth=0.6)
    axes.set_xlabel("Trim code (two's complement, TRIM4 the sign bit)")
    axes.set_ylabel("VREF (mV)")
    axes.set_xlim(CODES[0] - 0.5, CODES[-1] + 0.5)
    axes.set_xticks(range(CODES[0], CODES[-1] + 1, 4))
    axes.legend(loc="upper left")
    title = f"Trim transfer at {TRIM_TEMP} C and {TRIM_VDD} V, the production trim's 32 measurements, chosen codes circled"
    return save(figure, "trim_transfer", title, run)


def main():
    folder = simulate(BENCH, EXTRA)
    results = {corner: read_corner(folder / corner) for corner in CORNERS}
    for corner in CORNERS:
        report(f"{corner} chose code {results[corner][1]}")
    run = run_text(BENCH, EXTRA)
    draw_temperature(results, run)
    draw_transfer(results, run)


if __name__ == "__main__":
    main()
