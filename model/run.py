#!/usr/bin/env python3
"""Runs the loop model's cases at one corner and prints their figures."""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pllmeas import loop, modelrun, spectrum  # noqa: E402
from pllmeas.waves import MeasureError  # noqa: E402

BINARY = ROOT / "build/model/Vmodel_bench"
FREF = 50e6

# channel in MHz: (NINT, FRAC) with N = NINT + FRAC / 2^20
CHANNELS = {
    "530.0": (10, 629146),
    "617.28": (12, 362388),
    "799.9": (15, 1046479),
    "500.1": (10, 2097),
    "650.05": (13, 1049),
}
LOCK_CHANNELS = ("530.0", "617.28", "799.9")
TRIM_CHANNEL = "617.28"
CANCEL_CHANNELS = ("617.28", "500.1")
SPUR_CHANNEL = "650.05"
STEP_CHANNEL = "617.28"

SEEDS = range(1, 11)
MISMATCH_PCT = 1.0
STOP_US = 260.0
SETTLE_US = 4.0
RECORD_CYCLES = 8192
SEGMENT = 2048
BAND = (10e3, 2e6)
SPUR_RECORD_US = 100.0
STEP_NS = 2.0
STEP_RUN_US = 1.5
STEP_TIMES = (0.25e-6, 0.5e-6, 1.0e-6)


class RunError(RuntimeError):
    pass


def division(channel):
    nint, frac = CHANNELS[channel]
    return nint + frac / 2**20


def run_model(folder, name, params, options):
    """One run of the model binary; returns its output text and its record."""
    record = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    # a plusarg given twice takes its first value, so the case's options come before the default stop
    command = [str(BINARY), f"+params={params}", f"+record={record}", *options, f"+stop_us={STOP_US}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "%Error" in done.stdout or "%Fatal" in done.stdout:
        raise RunError(f"{name}: the model failed (exit {done.returncode}); see {log}")
    events, codes, sums = modelrun.read_output(done.stdout)
    notes = [line for line in done.stdout.splitlines() if line.startswith("note ")]
    return {"name": name, "events": events, "codes": codes, "sums": sums, "notes": notes,
            "record": modelrun.read_record(record)}


def channel_options(channel):
    nint, frac = CHANNELS[channel]
    return [f"+nint={nint}", f"+frac={frac}"]


def worst_pump_sample(params):
    """The mismatch sample whose best updn code leaves the largest up/down error, or 0."""
    tables = {}
    for line in Path(params).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] == "pump_sample" and len(fields) == 6:
            sample, code = int(fields[1]), int(fields[2])
            volts, up, down = (float(value) for value in fields[3:])
            if 0.55 <= volts <= 1.25:
                tables.setdefault(sample, {}).setdefault(code, []).append((up - down) / down)
    if not tables:
        return 0
    residual = {sample: min(max(abs(value) for value in errors) for errors in codes.values())
                for sample, codes in tables.items()}
    return max(residual, key=residual.get)


def oscillator_curves(params):
    curves = {}
    for line in Path(params).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields and fields[0] == "osc" and len(fields) == 4:
            curves.setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
    if sorted(curves) != list(range(8)):
        raise RunError(f"{params}: oscillator curves for bands 0 to 7 are needed")
    return {band: np.array(sorted(points)) for band, points in curves.items()}


def step_start(params, target):
    """Band and control voltage of the target on the measured curves, as the transistor run presets."""
    curves = oscillator_curves(params)
    band = loop.band_for(target, lambda code: float(np.interp(0.9, *curves[code].T)))
    vctrl = loop.lock_point(curves[band][:, 0], curves[band][:, 1], target)
    return band, vctrl


def lock_figures(run, stop_us):
    """Lock time, or the run's stop time where it did not lock with a settled phase."""
    try:
        seconds, settled = modelrun.lock_time(run["events"], run["record"])
    except MeasureError as error:
        print(f"{run['name']}: {error}", file=sys.stderr)
        return stop_us * 1e-6
    if not settled:
        print(f"{run['name']}: locked rose before the phase error settled", file=sys.stderr)
        return stop_us * 1e-6
    return seconds


def trim_figure(run, stop_us):
    """Trim time, or the time from lock to the run's stop where trim_done never came."""
    events = run["events"]
    if "locked" in events and "trim_done" not in events:
        print(f"{run['name']}: no trim_done by the end of the run", file=sys.stderr)
        return stop_us * 1e-6 - events["locked"][0]
    return modelrun.trim_time(events)


def inband(run, start):
    part = modelrun.after(run["record"], start)
    if part["time"].size < RECORD_CYCLES:
        raise RunError(f"{run['name']}: {part['time'].size} cycles recorded, {RECORD_CYCLES} needed")
    error = part["vco_error"][:RECORD_CYCLES]
    return spectrum.inband_variance(error, FREF, *BAND, SEGMENT)


def cases(params, pump_sample):
    """Every run of the corner: (name, options, what it is for)."""
    common = [f"+pump_sample={pump_sample}", f"+mismatch_pct={MISMATCH_PCT}"]
    record_us = RECORD_CYCLES / FREF * 1e6 + 0.5
    runs = []
    for channel in LOCK_CHANNELS:
        stop = (f"+stop_after_trim_us=1" if channel == TRIM_CHANNEL else "+stop_after_lock_us=1")
        runs.append((f"lock_{channel}", [*common, "+seed=1", *channel_options(channel), stop]))
    for channel in CANCEL_CHANNELS:
        runs.append((f"off_{channel}", [*common, "+seed=1", *channel_options(channel), "+dad_en=0", "+trim_en=0",
                                         f"+stop_after_lock_us={SETTLE_US + record_us}"]))
        for seed in SEEDS:
            runs.append((f"on_{channel}_{seed}", [*common, f"+seed={seed}", *channel_options(channel),
                                                   f"+stop_after_trim_us={SETTLE_US + record_us}"]))
    runs.append((f"spur_{SPUR_CHANNEL}", [*common, "+seed=1", *channel_options(SPUR_CHANNEL),
                                          f"+spur_after_trim_us={SETTLE_US}",
                                          f"+stop_after_trim_us={SETTLE_US + SPUR_RECORD_US}"]))
    band, vctrl = step_start(params, division(STEP_CHANNEL) * FREF)
    runs.append((f"step_{STEP_CHANNEL}", step_options(band, vctrl, pump_sample)))
    return runs


def step_options(band, vctrl, pump_sample):
    return [f"+pump_sample={pump_sample}", "+preset", f"+preset_band={band}", f"+preset_vctrl={vctrl:.5f}",
            f"+step_ns={STEP_NS}", *channel_options(STEP_CHANNEL), f"+stop_us={STEP_RUN_US}"]


def step_response(run):
    """Times after the first reference edge and the phase errors, as the transistor run gives them."""
    record = run["record"]
    return record["time"] - record["time"][0], record["phase_error"]


def phase_step(params, folder, band, vctrl):
    """The model's response to the transistor loop's start: the divider 2 ns early at 617.28 MHz.

    band and vctrl are the transistor run's presets. Returns (times after the first reference
    edge, divider-minus-reference errors), the form that pllmeas.loop.model_error_pct takes.
    """
    if not BINARY.is_file():
        raise RunError(f"{BINARY} is missing: run make -C model first")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = run_model(folder, "model_step", Path(params).resolve(), step_options(band, vctrl, worst_pump_sample(params)))
    return step_response(run)


def figures(results):
    out = []
    for channel in LOCK_CHANNELS:
        run = results[f"lock_{channel}"]
        out.append(("lock_us", lock_figures(run, STOP_US) * 1e6, channel))
    out.append(("trim_us", trim_figure(results[f"lock_{TRIM_CHANNEL}"], STOP_US) * 1e6, TRIM_CHANNEL))

    for channel in CANCEL_CHANNELS:
        off = results[f"off_{channel}"]
        variance_off = inband(off, modelrun.first(off["events"], "locked") + SETTLE_US * 1e-6)
        variances_on = []
        for seed in SEEDS:
            on = results[f"on_{channel}_{seed}"]
            variances_on.append(inband(on, modelrun.first(on["events"], "trim_done") + SETTLE_US * 1e-6))
        out.append(("cancel_db", spectrum.cancellation_db(variance_off, variances_on), channel))
        worst = list(SEEDS)[int(np.argmax(variances_on))]
        out.append((f"cancel_worst_seed_{channel.replace('.', 'p')}", worst, channel))
        out.append(("inband_off_ps", np.sqrt(variance_off) * 1e12, channel))
        out.append(("inband_on_worst_ps", np.sqrt(max(variances_on)) * 1e12, channel))

    spur = results[f"spur_{SPUR_CHANNEL}"]
    if sorted(spur["sums"]) != [1, 2, 3]:
        raise RunError("the spur run printed no reference sums")
    start, stop = spur["sums"][1][1], spur["sums"][1][2]
    sums = [spur["sums"][k][0] for k in (1, 2, 3)]
    out.append(("ref_spur_dbc", spectrum.reference_spur_dbc(sums, FREF, stop - start), SPUR_CHANNEL))
    part = modelrun.after(spur["record"], start)
    carrier = division(SPUR_CHANNEL) * FREF
    offset = CHANNELS[SPUR_CHANNEL][1] / 2**20 * FREF
    out.append(("frac_spur_dbc", spectrum.fractional_spur_dbc(part["vco_error"], FREF, carrier, offset, BAND[1]),
                SPUR_CHANNEL))

    times, errors = step_response(results[f"step_{STEP_CHANNEL}"])
    for at in STEP_TIMES:
        name = f"step_{at * 1e9:.0f}ns_ns"
        out.append((name, loop.mean_error_at(times, errors, at, loop.AGREEMENT_HALF_WIDTH) * 1e9, STEP_CHANNEL))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of the corner")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/model/run"),
                        help="folder for records and logs")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()

    if not BINARY.is_file():
        raise RunError(f"{BINARY} is missing: run make -C model first")
    params = Path(args.params).resolve()
    if not params.is_file():
        raise RunError(f"{params}: no such parameter file")
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    pump_sample = worst_pump_sample(params)
    runs = cases(params, pump_sample)
    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        done = list(pool.map(lambda case: run_model(folder, case[0], params, case[1]), runs))
    results = {run["name"]: run for run in done}
    for note in dict.fromkeys(note for run in done for note in run["notes"]):
        print(note, file=sys.stderr)

    for name, value, channel in figures(results):
        print(f"{name} = {value:.4g}")
        print(f"  {name} at {channel} MHz", file=sys.stderr)
    codes = results[f"lock_{TRIM_CHANNEL}"]["codes"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in (("pump_sample", pump_sample), ("trim_gain_code", codes["gain"]),
                        ("model_cpu_s", f"{usage.ru_utime + usage.ru_stime:.1f}")):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError, OSError) as error:
        sys.exit(f"model run failed: {error}")
