# Unaided operating point bench

import sys
from pathlib import Path

from tagref.measure import MeasureError, read_value
from tagref.running import CORE_MAX_NA, CORE_MIN_NA, core_range, outside_window
from tagref.session import BenchError, report, run_ngspice, signoff_environment

TOP_LEVEL = Path(__file__).resolve().parents[1] / "spice" / "tagref.spice"
SUPPLY_SWEEP = (1.6, 3.0, 0.1)
TEMPERATURE_SWEEP = (0, 70, 5)

# Points of each analysis, in the order that the deck runs them
ANALYSES = {"op": 1, "supply": 15, "temperature": 15, "ac": 1}
FALLBACK_START = "Transient op started"
FALLBACK_END = "Transient op finished successfully"

DECK = """* tagref operating point with the configuration's options alone
.include "{header}"
.include "{netlist}"
.include "{top}"

* Supply through the rectifier's output impedance
Vsup sup 0 dc {{vdd}} ac 1
Rsup sup vdd 10

* Macro untrimmed, trim pins undriven
Xdut vdd 0 vref ibias trim4 trim3 trim2 trim1 trim0 tagref

* Next stage: 0.5 pF of hv gate on VREF with no DC path, a diode-connected input on IBIAS
XMgate 0 vref 0 0 sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Vib ibias ib 0
XMload ib ib 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
* Mark each analysis in ngspice's notes, where it reports a transient fallback. The shell
* shares ngspice's error stream, so the marks stay in order with its notes.
save i(vib)

* Solve the operating point
shell 'echo analysis op >&2'
op
let core = i(vib)*1e9
echo "point op 0 $&core"

* Sweep the supply
shell 'echo analysis supply >&2'
dc vsup {supply_start} {supply_stop} {supply_step}
{supply_points}

* Sweep the temperature
shell 'echo analysis temperature >&2'
dc temp {temperature_start} {temperature_stop} {temperature_step}
{temperature_points}

* Run the AC analysis
shell 'echo analysis ac >&2'
ac dec 10 1 1meg
* Read its bias from the load's drain current, since i(vib) is small-signal here
let core = @n.xmload.nsg13_hv_nmos[ids]*1e9
echo "point ac 0 $&core"
.endc
.end
"""

POINTS = """let core = i(vib)*1e9
let sweep = "{scale}"
let index = 0
while index < length(core)
  let value = core[index]
  let at = sweep[index]
  echo "point {analysis} $&at $&value"
  let index = index + 1
end"""


def write_deck(header, netlist):
    supply_start, supply_stop, supply_step = SUPPLY_SWEEP
    temperature_start, temperature_stop, temperature_step = TEMPERATURE_SWEEP
    return DECK.format(
        header=header, netlist=netlist, top=TOP_LEVEL,
        supply_start=supply_start, supply_stop=supply_stop, supply_step=supply_step,
        temperature_start=temperature_start, temperature_stop=temperature_stop, temperature_step=temperature_step,
        supply_points=POINTS.format(scale="v-sweep", analysis="supply"),
        temperature_points=POINTS.format(scale="temp-sweep", analysis="temperature"),
    )


def read_points(text):
    points = {name: [] for name in ANALYSES}
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0] != "point":
            continue
        if len(tokens) != 4:
            raise MeasureError(f"line {number}: point line {line.strip()!r} does not have 4 fields")
        analysis = tokens[1]
        if analysis not in points:
            raise MeasureError(f"line {number}: unknown analysis {analysis}")
        at = read_value(tokens[2], f"{analysis} sweep value", number)
        current = read_value(tokens[3], f"{analysis} core current", number)
        points[analysis].append((at, current))

    # Check that every analysis printed all its points
    for name, expected in ANALYSES.items():
        if len(points[name]) != expected:
            raise MeasureError(f"analysis {name} printed {len(points[name])} points, expected {expected}")
    return points


def count_fallbacks(notes):
    started = {name: 0 for name in ANALYSES}
    finished = {name: 0 for name in ANALYSES}
    order = list(ANALYSES)
    marked = 0
    current = None
    for number, line in enumerate(notes.splitlines(), start=1):
        tokens = line.split()

        # Follow the analysis marks, which must come in the deck's order
        if len(tokens) == 2 and tokens[0] == "analysis":
            if marked == len(order) or tokens[1] != order[marked]:
                due = order[marked] if marked < len(order) else "no further analysis"
                raise MeasureError(f"notes line {number}: analysis {tokens[1]} where {due} was due")
            current = order[marked]
            marked += 1
            continue

        # Count the fallbacks of the analysis in progress
        for phrase, counts in ((FALLBACK_START, started), (FALLBACK_END, finished)):
            if phrase in line:
                if current is None:
                    raise MeasureError(f"notes line {number}: a transient fallback before any analysis")
                counts[current] += 1

    if marked != len(order):
        raise MeasureError(f"the notes hold no mark of analysis {order[marked]}")
    unfinished = [name for name in ANALYSES if started[name] != finished[name]]
    if unfinished:
        raise MeasureError(f"a transient fallback did not finish in analysis {', '.join(unfinished)}")
    return started


def judge(text, notes):
    points = read_points(text)
    fallbacks = count_fallbacks(notes)
    results = []
    for name in ANALYSES:
        currents = [current for _, current in points[name]]
        outside = outside_window(currents)

        # Take the larger of the two counts as the analysis's failed points. ngspice's notes do not
        # name the sweep point that fell back, and a fallback that ends before the core runs lands
        # outside the window, so one point usually shows in both counts.
        results.append({
            "analysis": name,
            "points": len(currents),
            "fallbacks": fallbacks[name],
            "outside": [points[name][index] for index in outside],
            "failed": max(fallbacks[name], len(outside)),
            "range": core_range(currents),
        })
    return results


def main():
    try:
        header, netlist, folder = signoff_environment()

        # Run the four analyses in one session
        report("op", f"running op, a supply sweep, a temperature sweep and an AC run at {sum(ANALYSES.values())} points")
        text = run_ngspice(folder, "op", write_deck(header, netlist), "op")
        notes = (folder / "op.err").read_text(errors="replace")
        results = judge(text, notes)
    except (OSError, ValueError, BenchError) as error:
        report("op", f"failed: {error}")
        return 1

    # Report each analysis
    for result in results:
        low, high = result["range"]
        report("op", f"{result['analysis']}: {result['fallbacks']} transient fallbacks and {len(result['outside'])} of {result['points']} "
                     f"points outside {CORE_MIN_NA} to {CORE_MAX_NA} nA, core {low:.2f} to {high:.2f} nA")
        for at, current in result["outside"]:
            report("op", f"{result['analysis']} at {at:g}: core {current:.4g} nA, off its running state")

    # Print the figures
    low = min(result["range"][0] for result in results)
    high = max(result["range"][1] for result in results)
    for result in results:
        print(f"fallbacks_{result['analysis']} = {result['failed']}")
    print(f"op_fallbacks = {sum(result['failed'] for result in results)}")
    print(f"core_na = {low:.4f}")
    print(f"core_na = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
