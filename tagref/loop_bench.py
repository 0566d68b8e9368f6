# Core loop gain bench

import re
import sys

import numpy as np

from tagref.measure import MeasureError, loop_gain_db, parse_figures
from tagref.running import CORE_MAX_NA, CORE_MIN_NA, outside_window
from tagref.session import BenchError, report, run_ngspice, signoff_environment

CORE = "tagref_core"
GATE_LINE = "NG"
PROBE_NODE = "NG_LOOP"


class NetlistError(ValueError):
    pass


def probe_core(netlist):
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{CORE}\b", line, re.I)), None)
    if start is None:
        raise NetlistError(f"no subcircuit {CORE} in the netlist")
    end = next((index for index in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise NetlistError(f"subcircuit {CORE} has no .ends")

    # Add the probe node as a port
    header = lines[start].split()
    ports = header[2:]
    if GATE_LINE not in ports:
        raise NetlistError(f"{CORE} has no port {GATE_LINE}")
    body = [f".subckt {CORE}_probed {' '.join(ports)} {PROBE_NODE}"]

    # Move the gates on the gate line over to the probe node, except the diode's own,
    # so that the diode loops stay closed and only the core's loop is opened. An extracted
    # netlist may write the diode's drain as its source, so either diffusion marks it.
    moved = 0
    for line in lines[start + 1:end]:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and len(tokens) > 5 and re.match(r"sg13_(lv|hv)_[np]mos$", tokens[5]):
            if tokens[2] == GATE_LINE and GATE_LINE not in (tokens[1], tokens[3]):
                tokens[2] = PROBE_NODE
                moved += 1
                line = " ".join(tokens)
        body.append(line)
    if moved == 0:
        raise NetlistError(f"no MOS gate of {CORE} is on {GATE_LINE}")
    body.append(f".ends {CORE}_probed")
    return "\n".join(body) + "\n", moved


def read_wrdata(path, names):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {1 + 2 * len(names)}")
    freq = data[:, 0]
    return freq, {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


DECK = """* tagref core loop gain, Tian probe on the NMOS gate line
.include {header}
.include {netlist}
{probed}
Vsup sup 0 {{vdd}}
Rsup sup vdd 10

* Leaves as in the top level, with the probe between the gate line and its gates
Xstartup vdd 0 pg ng vcn vcp tagref_startup
Xcore vdd 0 vref ibias pg ng vcn vcp t0 t1 t2 t3 t4 t5 ngx tagref_core_probed
Xtrim vdd 0 pg trim4 trim3 trim2 trim1 trim0 t0 t1 t2 t3 t4 t5 tagref_trim
Xfilter vref 0 tagref_filter
Vloop ngx ng dc 0 ac 0
Iloop 0 ngx dc 0 ac 0

* Next stage, 0.5 pF of hv gate on VREF
XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set wr_singlescale
set wr_vecnames
* A failed operating point falls back to a transient: run it for 1 ms in 0.1 us steps, so that
* the start-up and the filter settle, instead of ngspice's 10 us that leaves the core starting
optran 1 1 1 0.1u 1m 0
op
let core_na = i(vib)*1e9
echo "core_na = $&core_na"
alter vloop acmag=1
ac dec 20 1 1g
wrdata {first} v(ngx) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1 1g
wrdata {second} v(ngx) i(vloop)
.endc
.end
"""


def main():
    try:
        header, netlist, folder = signoff_environment()

        # Write the probed copy of the core
        report("loop", "probing the core's NMOS gate line")
        probed, moved = probe_core(netlist.read_text())
        report("loop", f"{moved} gates moved to the probe")
        deck = DECK.format(header=header, netlist=netlist, probed=probed, first="loop_voltage.txt", second="loop_current.txt")

        # Run both probe tests in one session
        text = run_ngspice(folder, "loop", deck, "loop")

        # Refuse an operating point off the running state
        core_na = parse_figures(text, "core_na")["core_na"]
        report("loop", f"core current {core_na:.1f} nA at the operating point")
        if outside_window([core_na]):
            report("loop", f"the core carries {core_na:.1f} nA, outside {CORE_MIN_NA} to {CORE_MAX_NA} nA, so the operating point is off its running state")
            return 1

        # Combine the two tests
        freq, first = read_wrdata(folder / "loop_voltage.txt", ["v", "i"])
        freq2, second = read_wrdata(folder / "loop_current.txt", ["v", "i"])
        if len(freq) != len(freq2) or not np.allclose(freq, freq2):
            raise MeasureError("the two probe tests have different frequencies")
        gain_db, peak_hz = loop_gain_db(freq, first["v"], first["i"], second["v"], second["i"])
    except (OSError, ValueError, BenchError) as error:
        report("loop", f"failed: {error}")
        return 1

    print(f"gain_db = {gain_db:.4f}")
    print(f"peak_hz = {peak_hz:.6g}")
    print(f"core_na = {core_na:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
