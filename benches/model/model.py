import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lahfwd import bench, fit, jitter, loopgain, measure, model, spice, startup  # noqa: E402

RATIOS = range(16, 25)
# An outage long enough for leakage to take an unheld vctrl from mid-rail to a rail, within a bound on run time.
OUTAGE_MARGIN = 1.2
OUTAGE_MIN = 2e-6
OUTAGE_MAX = 2e-3
# ngspice runs at a time in the fit and the budget, one thread each; LAHFWD_WORKERS=1 keeps a shared machine to one
WORKERS = int(os.environ.get("LAHFWD_WORKERS", "2"))


def log(text):
    print(text, file=sys.stderr, flush=True)


def outage(parameters):
    """Outage in s: the time for the leakage to move an unheld vctrl from 0.50 VDD to a rail, with margin."""
    leak = abs(parameters["pump_leak"])
    total = parameters["c1"] + parameters["c2"]
    drift = OUTAGE_MARGIN * total * 0.5 * parameters["vdd"] / leak if leak > 0 else math.inf
    if drift > OUTAGE_MAX:
        log(f"leakage of {leak:.3e} A would take {drift * 1e3:.1f} ms to reach a rail; the outage is held to "
            f"{OUTAGE_MAX * 1e3:.0f} ms")
    return min(max(drift, OUTAGE_MIN), OUTAGE_MAX)


def loop_figures(parameters, ratio, band, code):
    """Crossover (Hz) and phase margin (degrees) at the codes that the logic chose for N = ratio."""
    target = ratio * parameters["fref"]
    _, kvco = loopgain.lock_point(parameters["ring"][band], target)
    return loopgain.crossover(parameters["icp"][code], kvco, ratio, parameters["r1"], parameters["c1"],
                              parameters["c2"], parameters["fref"])


def measure_relock(found, ratio, period):
    """(phase criterion, lock flag) in s after the outage at N = ratio, or None with the reason logged."""
    try:
        phase = model.relock_time(found["pairs"], period)
    except (model.ModelError, measure.MeasureError) as error:
        log(f"N = {ratio}: no relock measured: {error}")
        return None
    if not found["relock_flag"]:
        log(f"N = {ratio}: phase error under 100 ps from {phase * 1e6:.2f} us, but no lock flag in "
            f"{model.RELOCK_CYCLES} reference cycles")
        return None
    flag = found["relock_flag_s"]
    error = model.error_at(found["pairs"], flag, period)
    log(f"N = {ratio}: phase error under 100 ps from {phase * 1e6:.2f} us, lock flag at {flag * 1e6:.2f} us "
        + (f"with {error * 1e12:.0f} ps of phase error" if error is not None else "with no detector pair"))
    return phase, flag


def main():
    started = time.monotonic()
    corner = bench.Corner("model")
    fit.WORKERS = WORKERS
    # The model and logic compile beside the block fit, which they do not depend on
    with ThreadPoolExecutor(max_workers=1) as pool:
        building = pool.submit(model.build, "model_cold", corner.folder, with_logic=True)
        try:
            parameters = fit.fit(corner, log=log)
        except (spice.SimulationError, measure.MeasureError) as error:
            log(f"the block fit failed: {error}")
            return 1
        parameters_path = corner.folder / "model.params"
        model.write_parameters(parameters_path, parameters)
        log(f"fit took {time.monotonic() - started:.0f} s")

        # REGULATOR START-UP
        # BIAS waits for pgood, so the cold start takes its delay from the regulator's own start-up with the ring's
        # load.
        try:
            pgood = startup.pgood_time(corner, log=log)
        except (spice.SimulationError, measure.MeasureError) as error:
            log(f"the regulator's start-up failed: {error}")
            return 1

        try:
            executable = building.result()
        except model.ModelError as error:
            log(str(error))
            return 1
    outage_s = outage(parameters)
    outage_cycles = max(1, round(outage_s * parameters["fref"]))

    failures, crossovers, margins, search, biases, locks, relocks = 0, [], [], [], [], [], {}
    complete, relocked = True, True
    period = 1.0 / parameters["fref"]
    for ratio in RATIOS:
        try:
            found = model.cold_start(parameters_path, ratio, corner.folder, executable, outage_cycles,
                                     pgood_delay=pgood)
        except model.ModelError as error:
            log(str(error))
            return 1
        search.append(found["search_max_hz"])
        biases.append(found["bias_s"])
        if not found["cold_lock"]:
            failures += 1
            complete = relocked = False
            log(f"N = {ratio}: no lock in {found['cold_cycles']:.0f} reference cycles "
                f"(status register {int(found['cold_status']):#04x})")
            continue
        band, code = int(found["band"]), int(found["icp"])
        try:
            crossover, margin = loop_figures(parameters, ratio, band, code)
        except measure.MeasureError as error:
            log(f"N = {ratio}, band {band}, code {code}: {error}")
            complete = False
        else:
            crossovers.append(crossover)
            margins.append(margin)
            vctrl, kvco = loopgain.lock_point(parameters["ring"][band], ratio * parameters["fref"])
            locks.append(jitter.Lock(ratio, band, code, vctrl, kvco))
            log(f"N = {ratio}: locked after {found['cold_cycles']:.0f} cycles, {found['bias_s'] * 1e6:.2f} us in BIAS, "
                f"band {band}, code {code}, "
                f"dcount {found['dcount']:.0f}, crossover {crossover / 1e6:.3f} MHz, margin {margin:.1f} deg; "
                f"{outage_s * 1e6:.1f} us outage, vctrl {found['outage_vctrl_v']:.3f} V at its end")

        relock = measure_relock(found, ratio, period)
        if relock:
            relocks[ratio] = relock
        else:
            relocked = False

    print(f"pgood_us = {pgood * 1e6:.4f}")
    print(f"bias_us = {max(biases) * 1e6:.4f}")
    print(f"cold_start_failures = {failures}")
    print(f"search_fmax_ghz = {max(search) / 1e9:.4f}")
    print(f"fit_mismatch_pct = {abs(parameters['pump_mismatch']) * 100:.4f}")
    if complete:
        print(f"bw_min_mhz = {min(crossovers) / 1e6:.4f}")
        print(f"bw_max_mhz = {max(crossovers) / 1e6:.4f}")
        print(f"pm_min_deg = {min(margins):.2f}")
    else:
        log("bw_min_mhz, bw_max_mhz and pm_min_deg are withheld: not every N locked and gave a crossover")
    if relocked:
        for name, value in model.relock_figures(relocks).items():
            print(f"{name} = {value:.3f}")
    else:
        log("relock_us and relock_flag_us are withheld: not every N relocked to the phase criterion and the flag")

    # JITTER BUDGET
    if len(locks) == len(RATIOS):
        budgeted = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            found = jitter.budget(corner, parameters, locks, log=log, workers=WORKERS)
        except (spice.SimulationError, measure.MeasureError) as error:
            log(f"the jitter budget failed: {error}")
            return 1
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime - budgeted[1].ru_utime - budgeted[1].ru_stime
        log(f"jitter_rms_ps, jitter_vreg_ps, jitter_vreg_pct and ring_pn_1mhz_dbc are model estimates, not simulated "
            f"random jitter, at worst N = {found['worst_ratio']}. The budget took "
            f"{time.monotonic() - budgeted[0]:.0f} s, {cpu:.0f} CPU s.")
        print(f"jitter_rms_ps = {found['jitter_rms_ps']:.4f}")
        print(f"jitter_vreg_ps = {found['jitter_vreg_ps']:.4f}")
        print(f"jitter_vreg_pct = {found['jitter_vreg_pct']:.3f}")
        print(f"kvreg_mhz_per_v = {found['kvreg_mhz_per_v']:.2f}")
        print(f"vreg_noise_nv = {found['vreg_noise_nv']:.4f}")
        print(f"ring_pn_1mhz_dbc = {found['ring_pn_1mhz_dbc']:.2f}")
        print(f"kick_linearity_pct = {found['kick_linearity_pct']:.3f}")
        print(f"kick_slope = {found['kick_slope']:.4f}")
    else:
        log("jitter_rms_ps, jitter_vreg_ps and ring_pn_1mhz_dbc are withheld: the budget needs a lock at every N")
    log(f"model bench took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
