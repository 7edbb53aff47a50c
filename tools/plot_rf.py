#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SPARAMETERS = ["s11", "s21", "s12", "s22"]
SOURCE_OHMS = 50.0
BAND_HZ = (0.1e9, 1.5e9)       # where the limits apply
SHOWN_HZ = (0.1e9, 3.0e9)
LIMITS_DB = {"s21": ("min", 8.0), "s11": ("max", -10.0), "s22": ("max", -10.0)}
NF_MAX_DB = 6.0                # at 1 GHz
NF_LIMIT_HZ = 1.0e9
STYLES = [("tab:blue", "-"), ("tab:orange", "--"), ("tab:green", ":")]
LIMIT_COLOUR = "tab:red"


class PlotError(Exception):
    pass


# RUN FOLDERS

def run_folder(path):
    """The rf bench's run folder, with its corner's name."""
    folder = Path(path)
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing; run make rf-plots")
    return folder.name, folder


def read_vectors(path, names):
    if not path.is_file():
        raise PlotError(f"{path} is missing; the rf run did not finish, or ran an older bench")
    try:
        data = measure.read_wrdata(path, names)
        for name in names:
            measure.check_finite(data[name], f"{path}: {name}")
    except MeasureError as error:
        raise PlotError(str(error)) from None
    frequencies = [f for f, _ in data[names[0]]]
    if any([f for f, _ in data[name]] != frequencies for name in names):
        raise PlotError(f"{path}: the vectors have different frequency columns")
    if frequencies != sorted(frequencies) or frequencies[0] <= 0.0:
        raise PlotError(f"{path}: the frequencies are not positive and rising")
    return data


def covers(path, points, low, high):
    # ngspice's sweep ends can miss a round frequency by a rounding step
    if points[0][0] > low * (1 + 1e-6) or points[-1][0] < high * (1 - 1e-6):
        raise PlotError(f"{path}: the sweep {points[0][0]:g} to {points[-1][0]:g} Hz does not cover {low:g} to {high:g} Hz")


# S-PARAMETERS

def sparameters_db(folder):
    """{name: [(f, dB)]} of S11, S21, S12 and S22, from the bench's sparameters.dat."""
    path = Path(folder) / "sparameters.dat"
    data = read_vectors(path, SPARAMETERS)
    if not all(isinstance(value, complex) for _, value in data["s11"]):
        raise PlotError(f"{path}: real columns where the S-parameters should be complex")
    covers(path, data["s21"], *SHOWN_HZ)
    try:
        return {name: [(f, measure.db(value)) for f, value in points] for name, points in data.items()}
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


# NOISE FIGURE

def noise_figure_db(folder):
    """[(f, NF in dB)] from the input-referred spectrum in the bench's noise.dat, 50 ohm source."""
    path = Path(folder) / "noise.dat"
    data = read_vectors(path, ["inoise_spectrum"])
    points = data["inoise_spectrum"]
    if any(isinstance(value, complex) for _, value in points):
        raise PlotError(f"{path}: three columns where the noise spectrum should have two")
    covers(path, points, *BAND_HZ)
    try:
        return [(f, measure.noise_figure_db(value, SOURCE_OHMS)) for f, value in points]
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


# DRAWING

def frequency_axis(axis, low, high, ticks):
    axis.set_xscale("log")
    axis.set_xlim(low / 1e9, high / 1e9)
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.grid(True, which="major", alpha=0.3)


def draw_sparameters(runs, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = ["s21", "s11", "s22"]
    figure, axes = pyplot.subplots(len(panels), 1, sharex=True, figsize=(6.5, 7.0))
    for axis, name in zip(axes, panels):
        for (corner, curves), (colour, style) in zip(runs, STYLES):
            inside = [(f / 1e9, value) for f, value in curves[name] if SHOWN_HZ[0] <= f <= SHOWN_HZ[1] * (1 + 1e-6)]
            axis.plot(*zip(*inside), color=colour, linestyle=style, linewidth=1.4, label=corner)
        kind, bound = LIMITS_DB[name]
        low, high = axis.get_ylim()
        low, high = min(low, bound - 3.0), max(high, bound + 3.0)
        band = [edge / 1e9 for edge in BAND_HZ]
        axis.plot(band, [bound, bound], color=LIMIT_COLOUR, linewidth=2.0, label="limit")
        axis.fill_between(band, bound, low if kind == "min" else high, color=LIMIT_COLOUR, alpha=0.12, linewidth=0)
        axis.set_ylim(low, high)
        axis.set_ylabel(f"{name.upper()} (dB)")
        frequency_axis(axis, *SHOWN_HZ, [0.1, 0.2, 0.5, 1, 1.5, 2, 3])
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncols=len(labels), fontsize="small", frameon=False)
    axes[-1].set_xlabel("frequency (GHz)")
    figure.tight_layout(rect=(0, 0, 1, 0.96))
    save(figure, output, "S-parameters")
    pyplot.close(figure)


def draw_noise(runs, output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6.5, 3.6))
    for (corner, curve), (colour, style) in zip(runs, STYLES):
        axis.plot(*zip(*[(f / 1e9, value) for f, value in curve]), color=colour, linestyle=style, linewidth=1.4, label=corner)
    axis.plot([NF_LIMIT_HZ / 1e9], [NF_MAX_DB], linestyle="none", marker="v", markersize=9,
              color=LIMIT_COLOUR, label=f"limit, {NF_MAX_DB:g} dB at {NF_LIMIT_HZ / 1e9:g} GHz")
    low, high = axis.get_ylim()
    axis.set_ylim(min(low, 0.0), max(high, NF_MAX_DB + 1.0))
    axis.set_ylabel("noise figure (dB)")
    axis.set_xlabel("frequency (GHz)")
    frequency_axis(axis, *BAND_HZ, [0.1, 0.2, 0.5, 1, 1.5])
    axis.legend(loc="lower right", fontsize="small")
    figure.tight_layout()
    save(figure, output, "noise figure, 50 ohm source")
    pyplot.close(figure)


def save(figure, output, what):
    description = f"Generated by tools/plot_rf.py (make rf-plots) from the rf bench: {what}"
    figure.savefig(output, dpi=90, metadata={"Description": description})


def main(arguments):
    parser = argparse.ArgumentParser(description="S-parameter and noise figure plots from the rf bench's run folders")
    parser.add_argument("runs", nargs="+", help="run folders of the rf bench, one a corner, named after the corner")
    parser.add_argument("--sparameters", required=True, help="PNG to write")
    parser.add_argument("--noise", required=True, help="PNG to write")
    options = parser.parse_args(arguments)

    try:
        if len(options.runs) > len(STYLES):
            raise PlotError(f"{len(options.runs)} runs given; the plots have styles for {len(STYLES)}")
        folders = [run_folder(path) for path in options.runs]
        corners = [corner for corner, _ in folders]
        if len(set(corners)) != len(corners):
            raise PlotError(f"two runs share a corner's name: {' '.join(corners)}")
        sparameters = [(corner, sparameters_db(folder)) for corner, folder in folders]
        noise = [(corner, noise_figure_db(folder)) for corner, folder in folders]
    except PlotError as error:
        sys.exit(f"plot_rf: {error}")

    draw_sparameters(sparameters, options.sparameters)
    draw_noise(noise, options.noise)
    print(f"plot_rf: wrote {options.sparameters} and {options.noise} from {' '.join(corners)}")


if __name__ == "__main__":
    main(sys.argv[1:])
