import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import measure, ring, spice  # noqa: E402
from lahfwd.bench import Corner  # noqa: E402

TEMPLATE = Path(__file__).with_name("ring_cell.sp")
VREG = 1.50                  # the regulator's design level, on the ring's vdd port
BANDS = 16
STOP = 40e-9
START = 3e-9
TIMEOUT = 1500


def deck(corner, runs):
    sources = ring.source("vctrl", "{cell_vctrl*vdd}")
    for bit in range(4):
        sources += ring.source(f"band{bit}", f"{{cell_band{bit}*vdd}}")
    control = []
    for index, (band, share) in enumerate(runs):
        control += [f"alterparam cell_{bit} = {level}" for bit, level in ring.bits("band", band, 4).items()]
        control += [
            f"alterparam cell_vctrl = {share}",
            "reset",
            "save v(ring)",
            f"tran 10p {STOP:g} 0 {ring.STEP:g}",
            f"wrdata cell{index}.txt v(ring)",
            "destroy all",
        ]
    return Template(TEMPLATE.read_text()).substitute(
        preamble=corner.preamble("ring alone"), vreg=f"{VREG:g}", sources="\n".join(sources), runs="\n".join(control))


def main():
    corner = Corner("ring_cell")
    runs = [(band, share) for band in range(BANDS) for share in ring.WINDOW]
    spice.run(deck(corner, runs), corner.folder, "cell", timeout=TIMEOUT)
    found = []
    for index, run in enumerate(runs):
        table = spice.read_table(corner.folder / f"cell{index}.txt", ["v(ring)"])
        started = table["time"] >= START
        edges = measure.crossings(table["time"][started], table["v(ring)"][started], VREG / 2, "rise")
        if edges.size < 4:
            raise spice.SimulationError(f"band {run[0]} at {run[1]:.2f} VDD gave {edges.size} edges in {STOP:g} s")
        found.append(1 / np.mean(measure.periods(edges)))
    low, high = np.array(found).reshape(BANDS, 2).T
    for band in range(BANDS):
        print(f"band {band}: {low[band] / 1e9:.3f} to {high[band] / 1e9:.3f} GHz")
    try:
        overlap = float(np.min(ring.overlaps(low, high)))
    except measure.MeasureError as error:
        raise spice.SimulationError(str(error)) from None
    print(f"overlap_min_pct = {overlap:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"ring_cell bench: {error}", file=sys.stderr)
        sys.exit(1)
