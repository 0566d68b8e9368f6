# Verilog-A model bench

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tagref.measure import MeasureError, parse_figures
from tagref.model_fit import (
    LN8,
    FitError,
    element_voltage,
    fit_drift,
    fit_element,
    fit_ratio,
    fit_slope,
    interpolate_log,
    largest_error_mv,
    reference,
    segments_in,
    share,
    thermal_voltage,
)
from tagref.pieces import PieceError, find_mos, is_dummy, read_cell, resistor_path, series_piece
from tagref.session import BenchError, report as session_report, run_ngspice, signoff_environment
from tagref.trim import CODES, code_to_pins

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "spice" / "tagref.spice"
MODEL_SOURCE = ROOT / "model" / "tagref.va"
CORE = "tagref_core"
TRIM = "tagref_trim"
LADDER_NODES = ("T5", "T4", "T3", "T2", "T1", "T0")
LADDER_UNITS = (16, 8, 4, 2, 1)

# Piece sweeps
PIECE_TEMPERATURES = (0, 70, 5)
PIECE_SUPPLIES = (1.6, 3.0, 0.35)
ELEMENT_CURRENTS = (40e-9, 180e-9, 5e-9)
STRIP_CURRENT = 100e-9
SUM_LEVEL = 0.6
SWITCH_LEVEL = 0.22
SWITCH_PROBE = 1e-4

FALLBACK = "optran 1 1 1 0.1u 1m 0"


def report(message):
    session_report("model", message)


def sweep_values(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.linspace(start, stop, count)


class Core:
    # The nets and chains of the core that the pieces are cut from

    def __init__(self, netlist_text):
        self.ports, self.devices = read_cell(netlist_text, CORE)
        missing = [port for port in ("VDD", "VSS", "VREF", "IBIAS", "PG", "NG", *LADDER_NODES) if port not in self.ports]
        if missing:
            raise PieceError(f"{CORE} has no port {', '.join(missing)}")
        stops = ("VREF", "VSS", *LADDER_NODES)

        # Find the summing resistor and the ladder segments between the ladder taps
        self.summing = resistor_path(self.devices, "VREF", "T5", stops)
        self.segments = [resistor_path(self.devices, top, bottom, stops) for top, bottom in zip(LADDER_NODES, LADDER_NODES[1:])]

        # Find M_S on T0 and its divider
        element = [device for device in self.devices if device.mos() == ("lv", "n") and not is_dummy(device)
                   and {device.nodes[0], device.nodes[2]} == {"T0", "VSS"}]
        if len(element) != 1:
            raise PieceError(f"expected one lv NMOS between T0 and VSS, found {len(element)}")
        self.element = element[0]
        self.gate = self.element.nodes[1]
        self.upper = resistor_path(self.devices, "T0", self.gate, (*stops, self.gate))
        self.lower = resistor_path(self.devices, self.gate, "VSS", (*stops, self.gate))

        # Find M2's units and R_C under their sources
        pair = find_mos(self.devices, ("lv", "n"), "NG", excluded=("VSS",))
        if not pair:
            raise PieceError("no lv NMOS on NG with its source off VSS")
        sources = {node for device in pair for node in (device.nodes[0], device.nodes[2])
                   if any(strip.is_resistor and node in strip.nodes[:2] for strip in self.devices)}
        if len(sources) != 1:
            raise PieceError(f"M2's units reach {len(sources)} resistor nets")
        self.degeneration = sources.pop()
        self.core_resistor = resistor_path(self.devices, self.degeneration, "VSS", (*stops, self.degeneration))

    def bias_lines(self):
        # Keep the core with its summing resistor, ladder and element removed
        removed = {device.name for device in self.summing + self.upper + self.lower + [self.element]}
        removed |= {device.name for segment in self.segments for device in segment}
        kept = []
        for device in self.devices:
            if device.name in removed or is_dummy(device):
                continue
            if device.model.startswith("cap_") and set(device.nodes[:2]) <= {"T0", self.gate}:
                continue
            touched = set(device.nodes) & {*LADDER_NODES, self.gate}
            if touched:
                raise PieceError(f"{device.name} ({device.model}) also touches {', '.join(sorted(touched))}")
            kept.append(device.line())
        ports = [port for port in self.ports if port not in LADDER_NODES]
        return [f".subckt {CORE}_bias {' '.join(ports)}", *kept, f".ends {CORE}_bias"], ports

    def element_lines(self):
        # Bring M_S's drain out on its own port, so that a probe measures its current
        drain = [node if node != "T0" else "TM" for node in self.element.nodes]
        lines = [f".subckt {CORE}_element T0 TM G VSS", self.element.line(drain)]
        lines += [device.line() for device in self.upper + self.lower]
        return lines + [f".ends {CORE}_element"]

    def chains(self):
        named = {"summing": self.summing, "core": self.core_resistor, "upper": self.upper, "lower": self.lower}
        named |= {f"segment{units}": segment for units, segment in zip(LADDER_UNITS, self.segments)}
        return named


def switch_devices(netlist_text):
    # The ladder switches join neighbouring taps
    _, devices = read_cell(netlist_text, TRIM)
    switches = {}
    for device in devices:
        if device.mos() != ("hv", "n") or is_dummy(device):
            continue
        channel = {device.nodes[0], device.nodes[2]}
        for units, top, bottom in zip(LADDER_UNITS, LADDER_NODES, LADDER_NODES[1:]):
            if channel == {top, bottom}:
                if units in switches:
                    raise PieceError(f"two switches across the {units}-unit segment")
                switches[units] = device
    missing = [units for units in LADDER_UNITS if units not in switches]
    if missing:
        raise PieceError(f"no switch across the segments of {missing} units")
    return switches


def piece_deck(header, netlist, core, switches):
    bias, bias_ports = core.bias_lines()
    lines = ["* tagref model pieces", f'.include "{header}"', f'.include "{netlist}"', "", *bias, "", *core.element_lines(), ""]

    # Run the core with its start-up, the summing copy into a held VREF and IBIAS into a diode
    nets = {"VDD": "vdd", "VSS": "0", "VREF": "vsum", "IBIAS": "ibias", "PG": "pg", "NG": "ng", "vcn": "vcn", "vcp": "vcp"}
    lines += [
        "Vvdd vdd 0 2.3",
        "Xstart vdd 0 pg ng vcn vcp tagref_startup",
        f"Xbias {' '.join(nets[port] for port in bias_ports)} {CORE}_bias",
        f"Vsum vsum 0 {SUM_LEVEL}",
        "Vibias ibias diode 0",
        "Xdiode diode diode 0 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "",
        f"Iel 0 el {STRIP_CURRENT:.6g}",
        "Vms el elm 0",
        f"Xel el elm elg 0 {CORE}_element",
        "",
    ]

    # Feed each chain's rhigh and rppd strips apart, each from its own current
    strips = []
    for name, chain in core.chains().items():
        for kind in ("rhigh", "rppd"):
            part = [device for device in chain if device.model == kind]
            if part:
                node = f"{name}_{kind}"
                lines += [f"I{node} 0 {node} {STRIP_CURRENT:.6g}", *series_piece(part, node, "0", node)]
                strips.append(node)
    lines.append("")

    # Hold each switch on, its gate at VDD, with a small drop across it
    lines.append(f"Vswsrc swsrc 0 {SWITCH_LEVEL}")
    for units, device in switches.items():
        drain = f"sw{units}"
        lines += [f"V{drain} {drain} 0 {SWITCH_LEVEL + SWITCH_PROBE:.6g}", device.line((drain, "vdd", "swsrc", "0"), name=f"Xsw{units}")]

    # Sweep the supply inside temperature, then the element's current inside temperature
    low, high, step = PIECE_SUPPLIES
    first, last, every = PIECE_TEMPERATURES
    lines += [
        "",
        ".control",
        "set num_threads=1",
        FALLBACK,
        "set wr_singlescale",
        f"dc vvdd {low} {high} {step} temp {first} {last} {every}",
        "let core_min_na = vecmin(i(vsum))*1e9",
        "print core_min_na",
        f"wrdata bias.txt i(vsum) v(pg) i(vibias) {' '.join(f'i(vsw{units})' for units in switches)}",
        f"wrdata strips.txt {' '.join(f'v({node})' for node in strips)}",
        f"dc iel {ELEMENT_CURRENTS[0]:.6g} {ELEMENT_CURRENTS[1]:.6g} {ELEMENT_CURRENTS[2]:.6g} temp {first} {last} {every}",
        "wrdata element.txt v(el) v(elg) i(vms)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", strips


def read_table(path, rows, columns):
    # Read a wrdata file of a known shape, every value finite
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{Path(path).name} line {number} is not numeric: {line.strip()!r}") from None
        if len(row) != columns:
            raise MeasureError(f"{Path(path).name} line {number} has {len(row)} columns, not {columns}")
        values.append(row)
    table = np.array(values, dtype=float).reshape(-1, columns)
    if len(table) != rows:
        raise MeasureError(f"{Path(path).name} holds {len(table)} rows, not {rows}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{Path(path).name} holds values that are not finite")
    return table


def piece_results(folder, strips, switch_units):
    temps = sweep_values(*PIECE_TEMPERATURES)
    supplies = sweep_values(*PIECE_SUPPLIES)
    currents = sweep_values(*ELEMENT_CURRENTS)
    points = len(temps) * len(supplies)

    # Split the supply sweep by temperature, supply inside
    bias = read_table(folder / "bias.txt", points, 4 + len(switch_units))
    if not np.allclose(bias[:, 0], np.tile(supplies, len(temps)), atol=1e-6):
        raise MeasureError("bias.txt is not a supply sweep inside temperature")
    shape = (len(temps), len(supplies))
    if np.any(bias[:, 4:] >= 0):
        raise MeasureError("a switch piece carries no current or carries it backwards")
    results = {
        "temps": temps,
        "supplies": supplies,
        "summing_current": bias[:, 1].reshape(shape),
        "switch_resistance": {units: (SWITCH_PROBE / -bias[:, 4 + index]).reshape(shape) for index, units in enumerate(switch_units)},
    }

    # Take each strip piece once a temperature, since the supply does not reach it
    table = read_table(folder / "strips.txt", points, 1 + len(strips))
    results["strips"] = {node: table[:: len(supplies), 1 + index] / STRIP_CURRENT for index, node in enumerate(strips)}

    # Keep the element grid as temperature by current
    element = read_table(folder / "element.txt", len(temps) * len(currents), 4)
    if not np.allclose(element[:, 0], np.tile(currents, len(temps)), rtol=1e-6):
        raise MeasureError("element.txt is not a current sweep inside temperature")
    shape = (len(temps), len(currents))
    results |= {"currents": currents, "element": element[:, 1].reshape(shape), "gate": element[:, 2].reshape(shape), "device": element[:, 3].reshape(shape)}
    return results


def resistance(results, chain, kind=None):
    kinds = (kind,) if kind else ("rhigh", "rppd")
    parts = [results["strips"][f"{chain}_{part}"] for part in kinds if f"{chain}_{part}" in results["strips"]]
    if not parts:
        raise FitError(f"no {' or '.join(kinds)} strips in the {chain} chain")
    return np.sum(parts, axis=0)


def blocks_vref(results, temp_index, supply_index, code):
    # Add the pieces up as the circuit does, with no model in between
    current = results["summing_current"][temp_index, supply_index]
    element = interpolate_log(current, results["currents"], results["element"][temp_index])
    total = resistance(results, "summing")[temp_index]
    for units, inside in zip(LADDER_UNITS, segments_in(code)):
        if inside:
            total += resistance(results, f"segment{units}")[temp_index]
        else:
            total += results["switch_resistance"][units][temp_index, supply_index]
    return element + current * total


def fit_parameters(results, vdd_ref):
    temps = results["temps"]
    supplies = list(np.round(results["supplies"], 6))
    if round(vdd_ref, 6) not in supplies:
        raise FitError(f"the piece sweep has no point at {vdd_ref} V")
    reference_supply = supplies.index(round(vdd_ref, 6))
    params = {"vdd_ref": vdd_ref}

    # Fit the drift of each resistor kind to every strip of that kind
    for kind in ("rhigh", "rppd"):
        strips = [values for node, values in results["strips"].items() if node.endswith(kind)]
        _, params[f"{kind}_tc1"], params[f"{kind}_tc2"] = fit_drift(temps, np.sum(strips, axis=0), kind)

    # Take the values and rhigh shares at 27 C
    for name, chain in (("rs", "summing"), ("rc", "core")):
        whole = fit_drift(temps, resistance(results, chain), chain)[0]
        high = fit_drift(temps, resistance(results, chain, "rhigh"), chain)[0]
        params[name] = whole
        params[f"{name}_rhigh"] = share(high, whole, chain)
    params["rdiv"] = fit_drift(temps, resistance(results, "upper") + resistance(results, "lower"), "divider")[0]

    # Size the ladder unit and each segment in units
    segments = {units: fit_drift(temps, resistance(results, f"segment{units}"), f"segment{units}")[0] for units in LADDER_UNITS}
    params["unit"] = sum(segments.values()) / sum(LADDER_UNITS)
    for units in LADDER_UNITS:
        params[f"n{units}"] = segments[units] / params["unit"]

    # Scale the switch on-resistance per unit of its segment, at 27 C and the reference supply
    on = {units: fit_drift(temps, results["switch_resistance"][units][:, reference_supply], f"switch{units}")[0] for units in LADDER_UNITS}
    params["rsw"] = sum(on[units] * params[f"n{units}"] for units in LADDER_UNITS) / sum(params[f"n{units}"] ** 2 for units in LADDER_UNITS)

    # Weigh the core's I·R_C against U_T·ln 8
    current = results["summing_current"][:, reference_supply]
    core = current * resistance(results, "core") / (thermal_voltage(temps) * LN8)
    params["kcore"], params["kcore_tc1"], params["kcore_tc2"] = fit_drift(temps, core, "core")

    # Fit VGS of M_S near the operating current, and the multiplier
    rows = len(temps) * len(results["currents"])
    device = results["device"]
    operating = np.array([interpolate_log(current[index], results["currents"], device[index]) for index in range(len(temps))])
    params |= fit_element(np.repeat(temps, len(results["currents"])), device.reshape(rows), results["gate"].reshape(rows), np.repeat(operating, len(results["currents"])))
    params["mult"] = fit_ratio(results["element"].reshape(rows), results["gate"].reshape(rows), "multiplier")

    # Take the line regulation from the pieces added up at code 0 over every supply
    x, y, groups = [], [], []
    for temp_index in range(len(temps)):
        for supply_index, supply in enumerate(results["supplies"]):
            x.append(supply)
            y.append(blocks_vref(results, temp_index, supply_index, 0))
            groups.append(temp_index)
    params["line"] = fit_slope(x, y, groups, "line")

    # Add up the output resistance at 27 C and code 0, the element's share from the model's own equations
    nominal = float(np.interp(27.0, temps, current))
    step = 1e-3 * nominal
    element_r = (element_voltage(params, 27.0, nominal + step) - element_voltage(params, 27.0, nominal - step)) / (2 * step)
    ladder = params["unit"] * params["n16"]
    switches = params["rsw"] * sum(params[f"n{units}"] for units in LADDER_UNITS[1:])
    params["rout"] = params["rs"] + ladder + switches + element_r
    return params


def blocks_error_mv(results, params):
    # Compare the model's equations with the pieces added up, at every code
    model, blocks = [], []
    for code in CODES:
        for temp_index, temp in enumerate(results["temps"]):
            for supply_index, supply in enumerate(results["supplies"]):
                blocks.append(blocks_vref(results, temp_index, supply_index, code))
                model.append(reference(params, temp, supply, code))
    return largest_error_mv(model, blocks)


# Comparison grid
COMPARE_TEMPERATURES = (0, 70, 10)
COMPARE_SUPPLIES = (1.6, 3.0, 0.7)
PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")
RUNNING_NA = 20

# The model's parameters, in the order that the bench prints them
PARAMETERS = (
    "vgs0", "vgs_tc1", "vgs_tc2", "slope", "mult", "rdiv",
    "kcore", "kcore_tc1", "kcore_tc2",
    "rs", "rs_rhigh", "rc", "rc_rhigh", "rhigh_tc1", "rhigh_tc2", "rppd_tc1", "rppd_tc2",
    "unit", "n16", "n8", "n4", "n2", "n1", "rsw",
    "line", "vdd_ref", "rout",
)


def comparison_control(vdig, load_lines):
    temps, supplies = COMPARE_TEMPERATURES, COMPARE_SUPPLIES
    lines = [".control", "set num_threads=1", *load_lines, "set wr_singlescale", "set appendwrite"]
    for code in CODES:
        lines += [f"alter vdrive_{pin} dc = {level * vdig:.6g}" for pin, level in zip(PINS, code_to_pins(code))]
        lines += [f"dc vvdd {supplies[0]} {supplies[1]} {supplies[2]} temp {temps[0]} {temps[1]} {temps[2]}", "wrdata vref.txt v(vref)"]
    return lines


def macro_deck(header, netlist, vdig):
    lines = ["* tagref macro for the model comparison", f'.include "{header}"', f'.include "{netlist}"', f'.include "{TOP_LEVEL}"', "", "Vvdd vdd 0 2.3"]
    for pin in PINS:
        lines += [f"Vdrive_{pin} drive_{pin} 0 0", f"Rdrive_{pin} drive_{pin} {pin} 1k"]
    lines += [
        "Xdut vdd 0 vref ibias trim4 trim3 trim2 trim1 trim0 tagref",
        "XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u",
        "Vibias ibias diode 0",
        "Xdiode diode diode 0 0 sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "",
    ]

    # Track the smallest core current over every sweep
    control = comparison_control(vdig, [FALLBACK, "let core_min_na = 1e3"])
    body = []
    for line in control:
        body.append(line)
        if line.startswith("wrdata"):
            body.append("let core_min_na = min(core_min_na, vecmin(i(vibias))*1e9)")
    return "\n".join(lines + body + ["print core_min_na", ".endc", ".end"]) + "\n"


def model_circuit(params):
    # Drive the model's pins as the macro's, through 1 kOhm each
    values = " ".join(f"{name}={params[name]:.10g}" for name in PARAMETERS)
    lines = ["Vvdd vdd 0 2.3"]
    for pin in PINS:
        lines += [f"Vdrive_{pin} drive_{pin} 0 0", f"Rdrive_{pin} drive_{pin} {pin} 1k"]
    return lines + ["Ndut vdd 0 vref trim4 trim3 trim2 trim1 trim0 tagref_model", f".model tagref_model tagref {values}", ""]


def model_deck(osdi, params, vdig):
    lines = ["* tagref Verilog-A model for the comparison", "", *model_circuit(params)]
    control = comparison_control(vdig, [])
    control.insert(1, f"pre_osdi {osdi}")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_comparison(path):
    temps = sweep_values(*COMPARE_TEMPERATURES)
    supplies = sweep_values(*COMPARE_SUPPLIES)
    per_code = len(temps) * len(supplies)
    table = read_table(path, len(CODES) * per_code, 2)
    if not np.allclose(table[:, 0], np.tile(supplies, len(temps) * len(CODES)), atol=1e-6):
        raise MeasureError(f"{Path(path).name} is not a supply sweep inside temperature for each code")
    return table[:, 1].reshape(len(CODES), len(temps), len(supplies))


def compile_model(folder):
    target = folder / "tagref.osdi"
    target.unlink(missing_ok=True)
    done = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE.name}, see {folder / 'openvaf.log'}")
    return target


def fit_from_pieces(header, netlist, folder, bench="model"):
    # Cut the pieces out of the netlist and simulate them in one session
    text = Path(netlist).read_text()
    core = Core(text)
    switches = switch_devices(text)
    deck, strips = piece_deck(header, netlist, core, switches)
    session_report(bench, f"simulating the pieces: core bias, element, {len(strips)} strip groups and {len(switches)} switches")
    for name in ("bias.txt", "strips.txt", "element.txt"):
        (folder / name).unlink(missing_ok=True)
    piece_text = run_ngspice(folder, "pieces", deck, bench)
    piece_core = parse_figures(piece_text, "core_min_na")["core_min_na"]
    if piece_core < RUNNING_NA:
        raise BenchError(f"the core bias piece carries {piece_core:.3g} nA, so it is not running")
    results = piece_results(folder, strips, list(switches))

    # Fit the model and compare it with the pieces added up
    params = fit_parameters(results, vdd_ref=2.3)
    fit_mv = blocks_error_mv(results, params)
    session_report(bench, f"model against the pieces added up: {fit_mv:.3f} mV at most")
    return params, fit_mv


def bench_environment(report):
    # Read the run's files and trim-pin level, or say why not
    try:
        header, netlist, folder = signoff_environment()
        vdig = float(os.environ["SIGNOFF_VDIG"])
    except KeyError as missing:
        report(f"{missing.args[0]} is not set; run this bench through signoff")
        return None
    except ValueError:
        report("SIGNOFF_VDIG is not a number")
        return None
    except BenchError as error:
        report(str(error))
        return None
    return header, netlist, folder, vdig


def main():
    environment = bench_environment(report)
    if environment is None:
        return 2
    header, netlist, folder, vdig = environment

    try:
        # Compile the model
        report(f"compiling {MODEL_SOURCE.name}")
        osdi = compile_model(folder)

        # Fit the model to pieces of the netlist
        params, fit_mv = fit_from_pieces(header, netlist, folder)
        (folder / "vref.txt").unlink(missing_ok=True)

        # Run the macro at every code
        report(f"simulating the macro at {len(CODES)} codes")
        macro_folder = folder / "macro"
        model_folder = folder / "model"
        for place in (macro_folder, model_folder):
            place.mkdir(exist_ok=True)
            (place / "vref.txt").unlink(missing_ok=True)
        macro_text = run_ngspice(macro_folder, "macro", macro_deck(header, netlist, vdig), "model")
        core_min = parse_figures(macro_text, "core_min_na")["core_min_na"]
        if core_min < RUNNING_NA:
            raise BenchError(f"the macro's core carries {core_min:.3g} nA, so it is not running")
        macro = read_comparison(macro_folder / "vref.txt")

        # Run the model over the same grid
        report("simulating the model")
        run_ngspice(model_folder, "model", model_deck(osdi, params, vdig), "model")
        model = read_comparison(model_folder / "vref.txt")
        error = largest_error_mv(model, macro)
        worst = np.unravel_index(np.argmax(np.abs(model - macro)), model.shape)
        temps = sweep_values(*COMPARE_TEMPERATURES)
        supplies = sweep_values(*COMPARE_SUPPLIES)
        report(f"worst at code {CODES[worst[0]]}, {temps[worst[1]]:g} C, {supplies[worst[2]]:g} V")
    except (OSError, PieceError, MeasureError, BenchError) as error:
        report(f"failed: {error}")
        return 1

    # Print the figures
    print(f"error_mv = {error:.4f}")
    print(f"fit_mv = {fit_mv:.4f}")
    print(f"core_min_na = {core_min:.4f}")
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
