# Datasheet curve runs and figures

import io
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from tagref.session import NGSPICE_ERROR

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/plots.toml"
LIMITS = ROOT / "signoff" / "tagref.limits.toml"
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f5fa8", "slow": "#c0392b", "fast": "#2e8b3a"}
WIDTH_PX = 640
HEIGHT_PX = 400
DPI = 100

plt.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 8.5,
    "axes.labelsize": 8,
    "legend.fontsize": 7,
    "xtick.labelsize": 7.5,
    "ytick.labelsize": 7.5,
    "lines.linewidth": 1.2,
    "axes.grid": True,
    "grid.color": "#dddddd",
    "grid.linewidth": 0.6,
})


def report(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def corner_settings():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def corner_text(corner, temp=True, vdd=True):
    # Add the process and the passive corner where the corner's name does not give them
    settings = corner_settings()[corner]
    parts = [settings["process"]] if settings["process"] != corner else []
    if "res" in settings:
        parts.append(settings["res"])
    if temp:
        parts.append(f"{settings['temp']} C")
    if vdd:
        parts.append(f"{settings['vdd']:.1f} V")
    return f"{corner} ({', '.join(parts)})" if parts else corner


def process_text(corner):
    return corner_text(corner, temp=False, vdd=False)


def command(bench, extra=()):
    return ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", "1", *extra, "--out", f"build/plots/{bench}"]


def simulate(bench, extra=()):
    # Draw from the last run when asked, to adjust a figure without simulating again
    if "--reuse" in sys.argv[1:]:
        report(f"drawing from the last run of {bench}")
        return RUNS / bench / "spec" / bench
    words = command(bench, extra)
    report(f"running {' '.join(words)}")
    done = subprocess.run(words, cwd=ROOT)

    # A missed row also ends signoff sim with an error, as tc does on the trim bench, so rely on
    # the files of each run instead, which the emptied run folder cannot hold from an older run
    if done.returncode != 0:
        report(f"signoff sim exited with {done.returncode}, so each corner's files are checked")
    return RUNS / bench / "spec" / bench


def run_text(bench, extra=()):
    return " ".join(command(bench, extra)[:-2])


def design_commit():
    # Name the last commit of the netlists and the layout, which fixes the simulated design
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", "spice", "layout"], cwd=ROOT, capture_output=True, text=True)
    commit = done.stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "layout"], cwd=ROOT, capture_output=True, text=True)
    return commit + (" with local changes" if changed.stdout.strip() else "")


def read_text(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing, so its run failed")
    return path.read_text(errors="replace")


def read_columns(path):
    read_text(path)

    # Refuse curves from a run that ngspice voided
    for line in read_text(path.parent / "run.log").splitlines():
        if NGSPICE_ERROR.search(line):
            sys.exit(f"plots: {path.parent / 'run.log'} holds an ngspice error: {line.strip()}")
    data = np.loadtxt(path, ndmin=2)
    if not np.all(np.isfinite(data)):
        sys.exit(f"plots: {path} holds a value that is not finite")
    return data


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def save(figure, name, title, run):
    figure.suptitle(title, fontsize=8.5, x=0.01, ha="left")
    footer = f"{run}\nextracted tagref_core, design at commit {design_commit()}"
    figure.text(0.01, 0.01, footer, fontsize=6, color="#555555", ha="left", va="bottom", linespacing=1.3)
    lines = footer.count("\n") + 1
    figure.tight_layout(rect=(0, 0.01 + 0.027 * lines, 1, 0.97))

    # Reduce the picture to a 64-colour palette, which keeps a line plot well under 80 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    path = DOC / f"{name}.png"
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    report(f"wrote {path.relative_to(ROOT)}, {os.path.getsize(path) / 1024:.0f} kB")
    return path
