import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
BANDS = 16
COLUMNS = ["band", "f_0.40vdd_ghz", "f_0.50vdd_ghz", "f_0.60vdd_ghz", "f_0v_ghz"]
SHARES = (0.40, 0.50, 0.60)
TARGET_GHZ = (0.8, 1.2)


class FigureError(Exception):
    pass


def read_bands(path):
    """(16, 3) array of each band's frequency in GHz at 0.40, 0.50 and 0.60 VDD, from the ring bench's bands.txt."""
    if not path.is_file():
        raise FigureError(f"{path} does not exist")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or lines[0].lstrip("# ").split() != COLUMNS:
        raise FigureError(f"{path} does not begin with the columns {' '.join(COLUMNS)}")
    try:
        table = np.array([line.split() for line in lines[1:]], dtype=float)
    except ValueError:
        raise FigureError(f"{path} holds a line that is not {len(COLUMNS)} numbers") from None
    if table.shape != (BANDS, len(COLUMNS)) or not np.array_equal(table[:, 0], np.arange(BANDS)):
        raise FigureError(f"{path} does not hold bands 0 to {BANDS - 1} in order")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:4] <= 0):
        raise FigureError(f"{path} holds a band that does not oscillate")
    return table[:, 1:4]


def main():
    parser = argparse.ArgumentParser(description="Tuning curves of every band at each corner from a ring bench run.")
    parser.add_argument("run", type=Path, help="sign-off out folder that holds spec/ring/CORNER/bands.txt")
    parser.add_argument("--corner", action="append", help="corners to draw, by default the three sign-off corners")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("tuning.png"))
    parser.add_argument("--title", default=None, help="plot title, by default the run folder's name")
    arguments = parser.parse_args()
    corners = arguments.corner or CORNERS

    try:
        tables = [read_bands(arguments.run / "spec/ring" / corner / "bands.txt") for corner in corners]
    except FigureError as error:
        print(error, file=sys.stderr)
        return 1

    figure, axes = plot.subplots(1, len(corners), figsize=(3.0 * len(corners), 3.4), dpi=100, sharey=True, squeeze=False)
    colours = plot.cm.viridis(np.linspace(0, 0.9, BANDS))
    for panel, corner, table in zip(axes[0], corners, tables):
        panel.axhspan(*TARGET_GHZ, color="0.9", zorder=0)
        for band in range(BANDS):
            panel.plot(SHARES, table[band], color=colours[band], marker=".", linewidth=1,
                       label=f"band {band}" if band in (0, BANDS - 1) else None)
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("vctrl / VDD")
        panel.set_xticks(SHARES)
        panel.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("ring frequency (GHz)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.suptitle(arguments.title or arguments.run.name, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
