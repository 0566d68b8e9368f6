# Start-up from the two supply ramps
# make plots, or python3 -m tools.plots.startup, makes doc/startup.png

from tools.plots.curves import COLOURS, CORNERS, corner_text, new_figure, read_columns, run_text, save, simulate

RAMPS = (
    ("startup_fast_curve", "10 us ramp", 1e6, "us", 250),
    ("startup_slow_curve", "1 ms ramp", 1e3, "ms", 1.4),
)


def main():
    figure, axes_pair = new_figure(2)
    runs = []
    for (bench, name, scale, unit, end), axes in zip(RAMPS, axes_pair):
        folder = simulate(bench)
        runs.append(run_text(bench))

        # Draw VDD dashed and VREF solid for each corner
        for corner in CORNERS:
            data = read_columns(folder / corner / f"{bench}.txt")
            time = data[:, 0] * scale
            axes.plot(time, data[:, 2], "--", color=COLOURS[corner], linewidth=0.9)
            axes.plot(time, data[:, 1], "-", color=COLOURS[corner], label=corner_text(corner))
        axes.set_xlim(0, end)
        axes.set_ylim(0, 3.2)
        axes.set_xlabel(f"Time ({unit})")
        axes.set_ylabel("Voltage (V)")
        axes.set_title(f"{name} from 0 V, VREF solid, VDD dashed")
    axes_pair[1].legend(loc="upper left")
    title = "Start-up of VREF from a supply ramp, centre code, 0.5 pF hv gate load"
    save(figure, "startup", title, "\n".join(runs))


if __name__ == "__main__":
    main()
