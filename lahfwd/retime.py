import numpy as np

from lahfwd import divider, measure, spice

CLOCK_OHMS = 50
SOURCE_OHMS = 1e3

WINDOW_STEP = 10e-12
DATA_EDGE = 60e-12
TEST_GAP = 2                   # clock periods between the setup and hold sweeps


def window_deck(corner, period):
    """The retiming flop alone, clocked through vcobuf, with one data edge near each clock edge.

    The data edge walks across a whole clock period twice: once to find the
    latest edge that is still taken (setup), once the earliest that is still
    missed (hold). The buffer's delay then needs no guess.
    """
    toggles = []
    first = 4 * period
    for gap, test in enumerate(("setup", "hold")):
        # The hold sweep starts TEST_GAP periods after the setup sweep, because its first data edge would otherwise
        # land within one edge of the setup sweep's last and bend the source's waveform.
        for shift in np.arange(-period / 2, period / 2, WINDOW_STEP):
            edge = first + (len(toggles) + gap * TEST_GAP) * period
            toggles.append((test, edge, edge + shift))
    points, level = ["0 0"], 0
    for _, _, moment in toggles:
        points += [f"{moment - DATA_EDGE / 2:.5e} {level * corner.vdd:.4f}",
                   f"{moment + DATA_EDGE / 2:.5e} {(1 - level) * corner.vdd:.4f}"]
        level = 1 - level
    stop = toggles[-1][1] + 3 * period
    lines = [corner.preamble("retiming window")]
    lines += [
        "vdd vdd 0 {vdd}",
        *divider.buffer_supply(),
        f"vclock clock_drive 0 pulse(0 {{vreg_level}} {period - 20e-12:.5e} 40p 40p {period / 2 - 40e-12:.5e} {period:.5e})",
        f"rclock clock_drive clock_in {CLOCK_OHMS}",
        "xbuf vdd vreg 0 clock_in ck ckout vcobuf",
        "xpresc vdd 0 ck 0 prescaled presc",
        "cprescaled prescaled 0 5f",
        "cckout ckout 0 5f",
        f"vdata data_drive 0 pwl({' '.join(points)})",
        f"rdata data_drive d {SOURCE_OHMS:g}",
        "xretime vdd 0 d ck 0 fb retime",
        "cfb fb 0 5f",
        ".control",
        "save v(ck) v(fb) v(d)",
        f"tran 5p {stop:.5e} 0 5p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata window.txt v(ck) v(fb) v(d)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), toggles


def window(corner, period):
    """(setup, hold) of the retiming flop at one clock period, offsets taken between the measured data and clock crossings."""
    deck, toggles = window_deck(corner, period)
    spice.run(deck, corner.folder, "window", timeout=1200)
    table = spice.read_table(corner.folder / "window.txt", ["v(ck)", "v(fb)", "v(d)"])
    time, half = table["time"], corner.vdd / 2
    clock = measure.crossings(time, table["v(ck)"], half, "rise")
    data = np.sort(np.concatenate([measure.crossings(time, table["v(d)"], half, direction) for direction in ("rise", "fall")]))
    if data.size != len(toggles):
        raise measure.MeasureError(f"the data source gave {data.size} crossings, not {len(toggles)}")
    offsets = {"setup": ([], []), "hold": ([], [])}
    level = 0
    for (test, _, _), crossing in zip(toggles, data):
        edge = clock[np.argmin(np.abs(clock - crossing))]
        taken = float(np.interp(edge + 0.75 * period, time, table["v(fb)"])) > half
        if test == "setup":
            offsets[test][0].append(edge - crossing)
            offsets[test][1].append(taken == bool(1 - level))
        else:
            offsets[test][0].append(crossing - edge)
            offsets[test][1].append(taken == bool(level))
        level = 1 - level
    return measure.aperture(*offsets["setup"]), measure.aperture(*offsets["hold"])
