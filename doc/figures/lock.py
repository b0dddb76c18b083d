import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
FULL_CORNER = "tt_027C_1v80"
COLOURS = {"tt_027C_1v80": "black", "ss_125C_1v71": "tab:red", "ff_n40C_1v89": "tab:blue"}
BEFORE_US = 0.2                # vctrl shown from this long before the first reference edge


class FigureError(Exception):
    pass


def read_columns(path, names):
    """{name: column} of a whitespace table whose first line names its columns, with or without a leading #."""
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    with open(path, errors="replace") as stream:
        header = stream.readline().lstrip("# ").split()
    if missing := [name for name in names if name not in header]:
        raise FigureError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.loadtxt(path, skiprows=1, usecols=[header.index(name) for name in names], ndmin=2)
    except ValueError as error:
        raise FigureError(f"{path} does not read as a table of numbers: {error}") from None
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise FigureError(f"{path} holds too few rows or a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def settling(folder):
    """(vctrl time, vctrl, edge time, phase error, model edge time, model error) of one settling run, times from its first edge."""
    errors = read_columns(folder / "settle_errors.txt", ["reference_edge_s", "phase_error_s"])
    trace = read_columns(folder / "settle.txt", ["time", "v(vctrl)"])
    first = errors["reference_edge_s"][0]
    model = folder / "model/settle_errors.txt"
    if model.is_file():
        compared = read_columns(model, ["model_edge_s", "model_error_s"])
        modelled = compared["model_edge_s"], compared["model_error_s"]
    else:
        modelled = None
    return trace["time"] - first, trace["v(vctrl)"], errors["reference_edge_s"] - first, errors["phase_error_s"], modelled


def whole_loop(folder):
    """The same for the whole transistor loop of make loop-full; the model is given by cycle there."""
    errors = read_columns(folder / "phase_errors.txt", ["reference_edge_s", "phase_error_s"])
    trace = read_columns(folder / "loop.txt", ["time", "v(xip.vctrl)"])
    first = errors["reference_edge_s"][0]
    model = folder / "model_errors.txt"
    if model.is_file():
        compared = read_columns(model, ["transistor_s", "model_s"])
        count = min(compared["model_s"].size, errors["reference_edge_s"].size)
        modelled = errors["reference_edge_s"][:count] - first, compared["model_s"][:count]
    else:
        modelled = None
    return trace["time"] - first, trace["v(xip.vctrl)"], errors["reference_edge_s"] - first, errors["phase_error_s"], modelled


def draw(column, runs, title):
    top, bottom = column
    for label, (time, vctrl, edges, errors, modelled) in runs.items():
        colour = COLOURS.get(label, "black")
        shown = time >= -BEFORE_US * 1e-6
        top.plot(time[shown] * 1e6, vctrl[shown], color=colour, linewidth=0.8, label=label)
        bottom.plot(edges * 1e6, errors * 1e9, color=colour, linewidth=0.8, marker=".", markersize=2, label=label)
        if modelled is not None:
            bottom.plot(modelled[0] * 1e6, modelled[1] * 1e9, color=colour, linewidth=0.8, linestyle="--")
    top.set_title(title, fontsize=9)
    top.set_ylabel("vctrl (V)")
    bottom.set_ylabel("phase error at the detector (ns)")
    bottom.set_xlabel("time from the first reference edge (us)")
    for axes in column:
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=7, loc="best")


def main():
    parser = argparse.ArgumentParser(description="Lock transients: the loop bench's settling runs and the whole transistor loop.")
    parser.add_argument("run", type=Path, help="sign-off out folder that holds spec/loop/CORNER/settle.txt")
    parser.add_argument("--full", type=Path, help="out folder of make loop-full (build/loop-full), drawn beside the settling runs")
    parser.add_argument("--corner", action="append", help="corners of the settling run, by default the three sign-off corners")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("lock.png"))
    parser.add_argument("--settle-title", default=None, help="by default the run folder's name")
    parser.add_argument("--full-title", default=None, help="by default the loop-full folder's name")
    arguments = parser.parse_args()

    try:
        settled = {corner: settling(arguments.run / "spec/loop" / corner) for corner in arguments.corner or CORNERS}
        full = arguments.full and {FULL_CORNER: whole_loop(arguments.full / "spec/loop" / FULL_CORNER)}
    except FigureError as error:
        print(error, file=sys.stderr)
        return 1

    columns = 2 if full else 1
    figure, axes = plot.subplots(2, columns, figsize=(5 * columns, 5.6), dpi=100, sharex="col", squeeze=False)
    draw(axes[:, 0], settled, arguments.settle_title or f"settling run, {arguments.run.name}")
    if full:
        draw(axes[:, 1], full, arguments.full_title or f"whole transistor loop, {arguments.full.name}")
    axes[1, 0].text(0.99, 0.97, "dashed: model", transform=axes[1, 0].transAxes, ha="right", va="top", fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
