# ngspice sessions of the command benches

import os
import re
import subprocess
import sys
from pathlib import Path

# Treat the same lines as fatal that void a sign-off run
NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|no such (command|vector)|"
    r"is not a valid .* line|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit"
)


class BenchError(RuntimeError):
    pass


def report(bench, message):
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


def signoff_environment():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def run_ngspice(folder, name, deck, bench="bench"):
    path, log, notes = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.err"
    path.write_text(deck)

    # Keep ngspice's notes apart, since they can land inside a printed line
    with open(log, "w") as stream, open(notes, "w") as other:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream, stderr=other)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {notes}")
    for source in (notes, log):
        found = source.read_text(errors="replace")
        for line in found.splitlines():
            if NGSPICE_ERROR.search(line):
                raise BenchError(f"ngspice failed in {source}: {line.strip()}")
        if "Transient op" in found:
            report(bench, f"an operating point in {source} needed the transient fallback, so check its core current")
    return text
