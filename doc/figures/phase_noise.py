import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import jitter, measure  # noqa: E402

CURVES = (
    ("ring_free_dbc", "ring alone", "0.6", "--"),
    ("ring_thermal_dbc", "ring thermal", "tab:red", "-"),
    ("ring_flicker_dbc", "ring flicker", "tab:orange", "-"),
    ("pump_dbc", "pump", "tab:blue", "-"),
    ("bias_dbc", "bias", "tab:purple", "-"),
    ("filter_dbc", "filter resistor", "tab:green", "-"),
    ("total_dbc", "total at the output", "black", "-"),
)


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from a model bench run folder.")
    parser.add_argument("run", type=Path, help="model bench run folder that holds phase_noise.csv")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("phase_noise.png"))
    parser.add_argument("--title", default=None, help="plot title, by default the run folder's name")
    arguments = parser.parse_args()

    try:
        table = jitter.read_curves(arguments.run / "phase_noise.csv")
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    if missing := [name for name, *_ in CURVES if name not in table]:
        print(f"{arguments.run / 'phase_noise.csv'} has no column {', '.join(missing)}", file=sys.stderr)
        return 1

    figure, axes = plot.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, label, colour, style in CURVES:
        axes.semilogx(table["offset_hz"], table[name], color=colour, linestyle=style, label=label)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(arguments.title or arguments.run.name, fontsize=10)
    axes.set_ylim(max(min(table["total_dbc"].min(), table["ring_free_dbc"].min()) - 10, -180),
                  max(table["ring_free_dbc"].max(), table["total_dbc"].max()) + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
