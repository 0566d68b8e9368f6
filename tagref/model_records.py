# Model records bench

import os
import sys
from pathlib import Path

import numpy as np

from tagref.measure import MeasureError, largest_step_mv, span_mv
from tagref.model_bench import PARAMETERS, bench_environment, compile_model, fit_from_pieces, model_circuit, sweep_values
from tagref.pieces import PieceError
from tagref.session import BenchError, report as session_report, run_ngspice
from tagref.trim import CODES, TrimError, parse_measurements, read_measurement_file, select_code
from tagref.trim_bench import NOMINAL, TRIM_TEMP, TRIM_VDD, code_name, parse_sweep, set_code, sweep_figures

BENCH = "model_records"

# Fine box of the trimmed output
BOX_TEMPERATURES = (0, 70, 1)
BOX_SUPPLIES = (1.6, 3.0, 0.05)

FIGURES = ("fit_mv", "vref_untrimmed_v", "step_mv", "span_mv", "code", "vref_trim_v", "vref_min_v", "vref_max_v", "tc_ppm", "box_mv")


def report(message):
    session_report(BENCH, message)


def box_grid():
    temps = [float(value) for value in np.round(sweep_values(*BOX_TEMPERATURES), 6)]
    supplies = [float(value) for value in np.round(sweep_values(*BOX_SUPPLIES), 6)]
    return temps, supplies


def transfer_deck(osdi, params, vdig):
    lines = ["* tagref model trim transfer", "", *model_circuit(params)]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", f"alter vvdd dc = {TRIM_VDD}"]
    for code in CODES:
        name = code_name(code)
        lines += set_code(code, vdig)
        lines += [f"dc temp {TRIM_TEMP} {TRIM_TEMP} 1", f"let vref_code_{name} = vecmax(v(vref))", f"print vref_code_{name}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def box_deck(osdi, params, vdig, code, data):
    temps, supplies = BOX_TEMPERATURES, BOX_SUPPLIES
    lines = ["* tagref model trimmed box", "", *model_circuit(params)]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", *set_code(code, vdig), "set wr_singlescale"]
    lines += [f"dc vvdd {supplies[0]} {supplies[1]} {supplies[2]} temp {temps[0]} {temps[1]} {temps[2]}", f"wrdata {data} v(vref)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def write_transfer(path, ladder, where):
    lines = [f"# VREF of the fitted model at {TRIM_TEMP} C and {TRIM_VDD} V, {where}", "# code  VREF (V)"]
    lines += [f"{code:4d}  {ladder[code]:.7f}" for code in CODES]
    Path(path).write_text("\n".join(lines) + "\n")


def transfer_figures(ladder):
    return {"vref_untrimmed_v": ladder[0], "step_mv": largest_step_mv(ladder), "span_mv": span_mv(ladder)}


def box_figures(text, temps, supplies):
    by_supply = parse_sweep(text, supplies, temps)
    figures = sweep_figures(by_supply, NOMINAL, temps[-1] - temps[0])
    figures["box_mv"] = (figures["vref_max_v"] - figures["vref_min_v"]) * 1e3
    return figures, by_supply


def extreme_places(by_supply, temps):
    # Name the temperature and supply of the lowest and highest point
    grid = np.array([by_supply[supply] for supply in by_supply])
    supplies = list(by_supply)
    low = np.unravel_index(np.argmin(grid), grid.shape)
    high = np.unravel_index(np.argmax(grid), grid.shape)
    return (temps[low[1]], supplies[low[0]]), (temps[high[1]], supplies[high[0]])


def main():
    environment = bench_environment(report)
    if environment is None:
        return 2
    header, netlist, folder, vdig = environment
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    seed = os.environ.get("SIGNOFF_SEED")
    where = f"corner {corner}" + (f", seed {seed}" if seed else "")

    try:
        # Fit the model to the pieces as the model bench does
        report(f"compiling the model, {where}")
        osdi = compile_model(folder)
        params, fit_mv = fit_from_pieces(header, netlist, folder, BENCH)
        (folder / "params.txt").write_text("".join(f"{name} = {params[name]:.10g}\n" for name in PARAMETERS))

        # Run the model at every code and keep the transfer
        report(f"simulating the model at {len(CODES)} codes at {TRIM_TEMP} C and {TRIM_VDD} V")
        text = run_ngspice(folder, "transfer", transfer_deck(osdi, params, vdig), BENCH)
        transfer = folder / "transfer.txt"
        write_transfer(transfer, parse_measurements(text), where)

        # Trim from the file as the tester does, with the production selection
        ladder = read_measurement_file(transfer)
        figures = transfer_figures(ladder)
        code = select_code(ladder)
        report(f"chose code {code}, {ladder[code]:.5f} V")

        # Sweep the chosen code over the fine box
        temps, supplies = box_grid()
        report(f"sweeping code {code} over {temps[0]:g} to {temps[-1]:g} C and {supplies[0]:g} to {supplies[-1]:g} V, {len(temps)} by {len(supplies)} points")
        data = folder / "box.txt"
        data.unlink(missing_ok=True)
        run_ngspice(folder, "box", box_deck(osdi, params, vdig, code, data.name), BENCH)
        if not data.exists():
            raise BenchError(f"ngspice wrote no {data}")
        box, by_supply = box_figures(data.read_text(), temps, supplies)
        (low_temp, low_supply), (high_temp, high_supply) = extreme_places(by_supply, temps)
        report(f"lowest at {low_temp:g} C and {low_supply:g} V, highest at {high_temp:g} C and {high_supply:g} V")
    except (OSError, PieceError, MeasureError, BenchError, TrimError) as error:
        report(f"failed: {error}")
        return 1

    # Print the figures
    figures |= box | {"fit_mv": fit_mv, "code": code, "vref_trim_v": ladder[code]}
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
