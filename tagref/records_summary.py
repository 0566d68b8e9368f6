# Model records summary

import re
import statistics
import sys
import tomllib
from pathlib import Path

from tagref.measure import MeasureError, parse_figures
from tagref.model_records import FIGURES

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tagref.limits.toml"
SAMPLE = re.compile(r"(.+)_sample_(\d+)")

# Rows of the specification that the records are held against, by figure
ROWS = {"vref_min_v": "vref_low", "vref_max_v": "vref_high", "step_mv": "trim_step", "span_mv": "trim_span", "tc_ppm": "tc"}
END_CODES = (-16, 15)
SIGNED_OFF = ("tt", "slow", "fast")


def read_limits(path=LIMITS):
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the limits in {path}: {error}") from None
    limits = {}
    for figure, name in ROWS.items():
        if name not in rows or not ({"min", "max"} & rows[name].keys()):
            raise MeasureError(f"{path} has no limit for the row {name}")
        limits[figure] = (rows[name].get("min"), rows[name].get("max"))
    return limits


def run_name(folder):
    # Split a run folder's name into its corner and sample
    match = SAMPLE.fullmatch(folder.name)
    return (match.group(1), int(match.group(2))) if match else (folder.name, None)


def read_runs(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder of runs")
    runs, failed = {}, []
    for place in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner, sample = run_name(place)
        try:
            figures = parse_figures((place / "command.log").read_text(errors="replace"), FIGURES)
        except (OSError, MeasureError) as error:
            failed.append((corner, sample, str(error)))
            continue
        runs.setdefault(corner, []).append((sample, figures))
    if not runs and not failed:
        raise MeasureError(f"{folder} holds no run")
    return runs, failed


def misses(runs, limits):
    # Count the runs that miss each row, with the worst value
    found = {}
    for figure, (low, high) in limits.items():
        values = [figures[figure] for _, figures in runs]
        below = [value for value in values if low is not None and value < low]
        above = [value for value in values if high is not None and value > high]
        if below:
            found[ROWS[figure]] = (len(below), min(below), f"at least {low:g}")
        if above:
            found[ROWS[figure]] = (len(above), max(above), f"at most {high:g}")
    return found


def corner_summary(runs, limits):
    values = {name: [figures[name] for _, figures in runs] for name in FIGURES}
    low = min(runs, key=lambda run: run[1]["vref_min_v"])
    high = max(runs, key=lambda run: run[1]["vref_max_v"])
    untrimmed = values["vref_untrimmed_v"]
    return {
        "runs": len(runs),
        "untrimmed": (min(untrimmed), max(untrimmed)),
        "untrimmed_sigma_mv": statistics.stdev(untrimmed) * 1e3 if len(untrimmed) > 1 else None,
        "step_mv": max(values["step_mv"]),
        "span_mv": min(values["span_mv"]),
        "codes": (int(min(values["code"])), int(max(values["code"]))),
        "end_codes": sum(1 for code in values["code"] if int(code) in END_CODES),
        "lowest": (low[1]["vref_min_v"], low[0]),
        "highest": (high[1]["vref_max_v"], high[0]),
        "tc_ppm": (min(values["tc_ppm"]), statistics.median(values["tc_ppm"]), max(values["tc_ppm"])),
        "box_mv": max(values["box_mv"]),
        "fit_mv": max(values["fit_mv"]),
        "misses": misses(runs, limits),
    }


def span_text(pair, digits):
    low, high = pair
    return f"{low:.{digits}f}" if low == high else f"{low:.{digits}f} to {high:.{digits}f}"


def sample_text(sample):
    return "" if sample is None else f" (sample {sample})"


def miss_text(found):
    return ", ".join(f"{row} {count}" for row, (count, _, _) in found.items()) or "none"


def tables(summaries):
    lines = [
        "| Corner | Runs | Untrimmed VREF (V) | σ (mV) | Largest step (mV) | Smallest span (mV) | Codes | At an end code |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, item in summaries.items():
        sigma = "" if item["untrimmed_sigma_mv"] is None else f"{item['untrimmed_sigma_mv']:.2f}"
        lines.append(f"| {corner} | {item['runs']} | {span_text(item['untrimmed'], 4)} | {sigma} | {item['step_mv']:.3f} | "
                     f"{item['span_mv']:.1f} | {span_text(item['codes'], 0)} | {item['end_codes']} |")
    lines += [
        "",
        "| Corner | Lowest trimmed VREF (V) | Highest trimmed VREF (V) | TC (ppm/C), least, median, most | Largest box (mV) | fit_mv | Misses (runs) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, item in summaries.items():
        tc = item["tc_ppm"]
        tc_text = f"{tc[0]:.1f}" if item["runs"] == 1 else f"{tc[0]:.1f}, {tc[1]:.1f}, {tc[2]:.1f}"
        lines.append(f"| {corner} | {item['lowest'][0]:.5f}{sample_text(item['lowest'][1])} | {item['highest'][0]:.5f}{sample_text(item['highest'][1])} | "
                     f"{tc_text} | {item['box_mv']:.2f} | {item['fit_mv']:.3f} | {miss_text(item['misses'])} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m tagref.records_summary RUNS", file=sys.stderr)
        return 2
    try:
        limits = read_limits()
        runs, failed = read_runs(argv[0])
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # Print the tables, then every miss and every run that gave no figures
    order = sorted(runs, key=lambda corner: (SIGNED_OFF.index(corner) if corner in SIGNED_OFF else len(SIGNED_OFF), corner))
    summaries = {corner: corner_summary(runs[corner], limits) for corner in order}
    if summaries:
        print(tables(summaries))
    for corner, item in summaries.items():
        for row, (count, worst, limit) in item["misses"].items():
            print(f"miss: {corner}, {row} in {count} of {item['runs']} runs, worst {worst:.6g} ({limit})")
    for corner, sample, error in failed:
        print(f"failed: {corner}{sample_text(sample)}: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
