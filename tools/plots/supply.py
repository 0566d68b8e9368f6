# VREF over the supply
# make plots, or python3 -m tools.plots.supply, makes doc/vref_supply.png

import numpy as np

from tools.plots.curves import COLOURS, CORNERS, corner_text, new_figure, read_columns, report, run_text, save, simulate

BENCH = "supply_curve"
LOW = 1.6
HIGH = 3.0
CENTRE = 2.3


def main():
    folder = simulate(BENCH)
    figure, (whole, detail) = new_figure(2)
    for corner in CORNERS:
        down = read_columns(folder / corner / "supply_down.txt")
        up = read_columns(folder / corner / "supply_up.txt")
        colour = COLOURS[corner]

        # Draw both sweep directions over the whole range
        whole.plot(down[:, 0], down[:, 1], "-", color=colour, label=corner_text(corner, vdd=False))
        whole.plot(up[:, 0], up[:, 1], "--", color=colour, linewidth=0.9)

        # Draw the operating range from the downward sweep, against the value at 2.3 V
        inside = (down[:, 0] >= LOW - 1e-9) & (down[:, 0] <= HIGH + 1e-9)
        centre = np.interp(CENTRE, down[::-1, 0], down[::-1, 1])
        detail.plot(down[inside, 0], (down[inside, 1] - centre) * 1e3, "-", color=colour, label=f"{corner}, {centre * 1e3:.1f} mV at {CENTRE} V")
        change = (down[inside, 1].max() - down[inside, 1].min()) * 1e3
        report(f"{corner}: VREF moves {change:.2f} mV from {LOW} to {HIGH} V")

    # Key the sweep directions and shade the operating range
    whole.plot([], [], "-", color="#555555", label="swept down from 3.0 V")
    whole.plot([], [], "--", color="#555555", linewidth=0.9, label="swept up from 0 V")
    whole.axvspan(LOW, HIGH, color="#eeeeee", zorder=0)
    whole.set_xlim(0, HIGH)
    whole.set_ylim(0, 0.8)
    whole.set_xlabel("VDD (V)")
    whole.set_ylabel("VREF (V)")
    whole.legend(loc="lower right")
    whole.set_title("0 to 3.0 V, operating range shaded")

    detail.set_xlim(LOW, HIGH)
    detail.set_xlabel("VDD (V)")
    detail.set_ylabel(f"VREF change from {CENTRE} V (mV)")
    detail.set_title(f"{LOW} to {HIGH} V")
    detail.legend(loc="best")
    title = "VREF against supply, centre code, each corner at its own temperature"
    save(figure, "vref_supply", title, run_text(BENCH))


if __name__ == "__main__":
    main()
