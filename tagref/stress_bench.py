# Low-voltage device stress bench

import re
import sys
from pathlib import Path

from tagref.measure import MeasureError, parse_figures
from tagref.running import CORE_MAX_NA, CORE_MIN_NA, running
from tagref.session import BenchError, report, run_ngspice, signoff_environment

TOP = "tagref"
TOP_FILE = Path("spice/tagref.spice")
LV_MODEL = re.compile(r"sg13_lv_[np]mos$")
MOS_TERMINALS = 4
GATE_LINES = ("NG", "PG")


class NetlistError(ValueError):
    pass


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            current = tokens[1]
            subcircuits[current] = {"ports": [port for port in tokens[2:] if "=" not in port], "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None and keyword[0] == "x":
            nodes = [token for token in tokens[1:] if "=" not in token]
            subcircuits[current]["instances"].append((tokens[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def lv_devices(subcircuits, cell, prefix, nets):
    # Walk down the hierarchy, naming each net as ngspice does from the top
    found = []
    definition = subcircuits[cell]
    for name, nodes, model in definition["instances"]:
        if LV_MODEL.match(model):
            if len(nodes) != MOS_TERMINALS:
                raise NetlistError(f"{prefix}{name} has {len(nodes)} terminals")
            found.append((f"{prefix}{name}".lower(), [net_name(node, prefix, nets) for node in nodes]))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(nodes):
                raise NetlistError(f"{prefix}{name} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = {port: net_name(node, prefix, nets) for port, node in zip(ports, nodes)}
            found += lv_devices(subcircuits, model, f"{prefix}{name}.", inner)
    return found


def net_name(node, prefix, nets):
    if node in nets:
        return nets[node]
    if node == "0":
        return "0"
    return f"{prefix}{node}".lower()


def gate_lines(subcircuits, cell, prefix):
    # Name the top level's gate lines as the watch list does
    nets = {node for _, nodes, _ in subcircuits[cell]["instances"] for node in nodes}
    missing = [line for line in GATE_LINES if line not in nets]
    if missing:
        raise NetlistError(f"{cell} has no net {', '.join(missing)} to kick")
    return {line.lower(): net_name(line, prefix, {}) for line in GATE_LINES}


def stress_expressions(devices):
    # Take every pair of terminals of every device
    lines = []
    for index, (name, nodes) in enumerate(devices):
        pairs = sorted({tuple(sorted((a, b))) for a in nodes for b in nodes if a != b})
        if not pairs:
            continue
        terms = [f"abs(v({a})-v({b}))" if a != "0" and b != "0" else f"abs(v({b if a == '0' else a}))" for a, b in pairs]
        lines.append(f"let stress{index} = vecmax({terms[0]})")
        for term in terms[1:]:
            lines.append(f"let stress{index} = max(stress{index}, vecmax({term}))")
        lines.append(f"let worst = max(worst, stress{index})")
    return lines


DECK = """* tagref lv device stress
.include {header}
.include {netlist}
.include {top}

* Supply: 10 us ramp, trim changes, a rail collapse, a 1 ms ramp, then a kick with the rail up
Vsup sup 0 pwl(0 0 10u {{vdd}} 700u {{vdd}} 710u 0 730u 0 740u {{vdd}} 1000u {{vdd}} 1010u 0 1060u 0 2060u {{vdd}})
Rsup sup vdd 10

* Trim pins stepped through codes 0, -1, -16, +15 and back to 0
V4 p4 0 pwl(0 0 300u 0 300.1u {{vdig}} 500u {{vdig}} 500.1u 0)
V3 p3 0 pwl(0 0 300u 0 300.1u {{vdig}} 400u {{vdig}} 400.1u 0 500u 0 500.1u {{vdig}} 600u {{vdig}} 600.1u 0)
V2 p2 0 pwl(0 0 300u 0 300.1u {{vdig}} 400u {{vdig}} 400.1u 0 500u 0 500.1u {{vdig}} 600u {{vdig}} 600.1u 0)
V1 p1 0 pwl(0 0 300u 0 300.1u {{vdig}} 400u {{vdig}} 400.1u 0 500u 0 500.1u {{vdig}} 600u {{vdig}} 600.1u 0)
V0 p0 0 pwl(0 0 300u 0 300.1u {{vdig}} 400u {{vdig}} 400.1u 0 500u 0 500.1u {{vdig}} 600u {{vdig}} 600.1u 0)
Rt4 p4 trim4 1k
Rt3 p3 trim3 1k
Rt2 p2 trim2 1k
Rt1 p1 trim1 1k
Rt0 p0 trim0 1k
Ct4 trim4 0 100f
Ct3 trim3 0 100f
Ct2 trim2 0 100f
Ct1 trim1 0 100f
Ct0 trim0 0 100f

Xdut vdd 0 vref ibias trim4 trim3 trim2 trim1 trim0 {cell}

* Kick both gate lines to their off rails for 20 us with 1 us edges
Vkick kick 0 pwl(0 0 2300u 0 2301u {{vdd}} 2320u {{vdd}} 2321u 0)
Vkick_bar kick_bar 0 pwl(0 {{vdd}} 2300u {{vdd}} 2301u 0 2320u 0 2321u {{vdd}})
XMkick_ng {ng} kick 0 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkick_pg {pg} kick_bar vdd vdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Next stage, 0.5 pF of hv gate on VREF
XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
tran 0.1u 2600u 0 0.1u uic
let worst = 0
{expressions}
echo "lv_max_v = $&worst"
meas tran core_a find i(vib) at=2600u
let core_na = core_a*1e9
echo "core_na = $&core_na"
.endc
.end
"""


def main():
    try:
        header, netlist, folder = signoff_environment()

        # Find every lv device under the top level
        subcircuits = read_subcircuits(netlist.read_text() + "\n" + TOP_FILE.read_text())
        if TOP not in subcircuits:
            raise NetlistError(f"no subcircuit {TOP}")
        nets = {port: port.lower() for port in subcircuits[TOP]["ports"]} | {"VSS": "0"}
        devices = lv_devices(subcircuits, TOP, "xdut.", nets)
        if not devices:
            raise NetlistError("no lv device found")
        report("stress", f"watching {len(devices)} lv devices")

        # Run the supply, trim and kick sequence
        kicked = gate_lines(subcircuits, TOP, "xdut.")
        deck = DECK.format(header=header, netlist=netlist, top=TOP_FILE.resolve(), cell=TOP, expressions="\n".join(stress_expressions(devices)), **kicked)
        figures = parse_figures(run_ngspice(folder, "stress", deck, "stress"), ["lv_max_v", "core_na"])
    except (OSError, NetlistError, MeasureError, BenchError) as error:
        report("stress", f"failed: {error}")
        return 1

    # Refuse a figure from a core that is not running
    if not running(figures["core_na"]):
        report("stress", f"the core carries {figures['core_na']:.3g} nA at the end, outside {CORE_MIN_NA} to {CORE_MAX_NA} nA, so it is not running")
        return 1
    print(f"lv_max_v = {figures['lv_max_v']:.4f}")
    print(f"core_na = {figures['core_na']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
