# Supply rejection over frequency
# make plots, or python3 -m tools.plots.psrr, makes doc/psrr.png

from tools.plots.curves import COLOURS, CORNERS, corner_text, new_figure, read_columns, report, run_text, save, simulate

BENCH = "psrr_curve"
LIMIT_DB = 20


def main():
    folder = simulate(BENCH)
    figure, (axes,) = new_figure()
    for corner in CORNERS:
        data = read_columns(folder / corner / "psrr_curve.txt")
        axes.semilogx(data[:, 0], data[:, 1], color=COLOURS[corner], label=corner_text(corner))
        lowest = data[:, 1].argmin()
        report(f"{corner}: lowest {data[lowest, 1]:.1f} dB at {data[lowest, 0] / 1e3:.0f} kHz")

    # Mark the limit of the psrr row
    axes.axhline(LIMIT_DB, color="#888888", linewidth=0.6)
    axes.axvline(1e6, color="#888888", linewidth=0.6)
    axes.text(1.1e6, LIMIT_DB + 1, f"limit {LIMIT_DB} dB at 1 MHz", fontsize=7, color="#555555")
    axes.set_xlim(data[0, 0], data[-1, 0])
    axes.set_ylim(10, 80)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(loc="best")
    title = "PSRR of VREF against frequency, centre code, 0.5 pF hv gate load, 10 ohm supply source"
    save(figure, "psrr", title, run_text(BENCH))


if __name__ == "__main__":
    main()
