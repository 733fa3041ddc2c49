"""Figures that a bench's deck leaves to Python, printed as 'name = value'.

Run from the project's root after each run of a deck, with the run's folder in
SIGNOFF_DIR (or --dir). The deck writes stress.raw and devices.lst there.
"""

import argparse
import os
import sys

from . import rawfile, stress, waveform

RAIL = "v(vrail)"
NRST = "v(nrst)"


def _signal(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise waveform.WaveformError(f"stress.raw holds no {name}") from None


def _level(ratio):
    # NRST a few uV below VSS would print as -0.0000
    return f"{round(ratio, 4) + 0.0:.4f}"


# No source in any bench drives more than about 6 V, so a terminal pair past
# this has come from a solver that lost the solution, and no figure of the run
# can stand.
DIVERGED_V = 50.0


def stress_figures(folder, waves):
    with open(os.path.join(folder, "devices.lst")) as handle:
        found = stress.devices(handle.read())
    vce, vce_device, hv, hv_device = stress.maxima(found, waves)
    for value, device in ((vce, vce_device), (hv, hv_device)):
        if value is not None and value > DIVERGED_V:
            raise stress.StressError(f"{value:.0f} V across {device}: the solver diverged, so the run gives no figure")
    lines = []
    if vce is not None:
        lines.append(f"vce_max_v = {vce:.4f}")
        lines.append(f"highest collector-emitter voltage in {vce_device}")
    if hv is not None:
        lines.append(f"hv_max_v = {hv:.4f}")
        lines.append(f"highest terminal-pair voltage in {hv_device}")
    return lines


def bench_figures(kind, arguments, waves):
    if kind == "stress":
        return []
    time = _signal(waves, "time")
    rail = _signal(waves, RAIL)
    if kind in ("ramp", "powerup", "weak_feed"):
        nrst = _signal(waves, NRST)
        lines = [f"releases = {waveform.releases(time, rail, nrst)}"]
        if kind == "powerup":
            # Reported, not judged: the release count stands either way, and
            # powerup_settled in signoff/pending follows this line. The
            # bench's settling detector stops the run below about 2.5 mV/us.
            try:
                settled, slope = waveform.settled_rail(time, rail, window=0.5e-6, max_drift=2.5e3)
                lines.append(f"rail settled at {settled:.4f} V, drifting {slope * 1e-3:.3f} mV/us over the last 0.5 us")
            except waveform.WaveformError as error:
                lines.append(f"rail not settled by the end of the run: {error}")
        if kind == "ramp":
            ratio = waveform.reset_ratio_max(time, rail, nrst)
            start = waveform.start_voltage(time, rail, _signal(waves, arguments.bias))
            lines += [f"nrst_ratio_max = {ratio:.4f}", f"start_v = {start:.4f}"]
        return lines
    if kind == "fall":
        time, (rail, nrst) = waveform.after(time, (rail, _signal(waves, NRST)), arguments.fall_start)
        count = waveform.assertions(time, rail, nrst)
        ratio = waveform.reset_window_max(time, rail, nrst, delay=arguments.window_delay)
        return [f"asserts = {count}", f"nrst_ratio_max = {_level(ratio)}"]
    if kind == "repower":
        time, (rail, nrst) = waveform.after(time, (rail, _signal(waves, NRST)), arguments.hold_start)
        count = waveform.releases(time, rail, nrst)
        ratio = waveform.reset_ratio_max(time, rail, nrst)
        return [f"releases = {count}", f"nrst_ratio_max = {_level(ratio)}"]
    if kind == "rf_0dbm":
        value, slope = waveform.settled_rail(time, rail)
        return [f"rail_v = {value:.4f}", f"drift over the last microsecond {slope * 1e-3:.3f} mV/us"]
    if kind == "rf_10dbm":
        value, slope = waveform.settled_peak(time, rail)
        return [f"rail_peak_v = {value:.4f}", f"drift over the last microsecond {slope * 1e-3:.3f} mV/us"]
    if kind == "notch":
        low, high, dip = waveform.notch(time, rail, _signal(waves, NRST), arguments.notch_start)
        return [f"rail_min_v = {low:.4f}", f"rail_peak_v = {high:.4f}", f"nrst_dip_ratio = {dip:.4f}"]
    raise ValueError(kind)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mahpor.post")
    parser.add_argument("kind", choices=["stress", "ramp", "powerup", "weak_feed", "fall", "repower",
                                         "rf_0dbm", "rf_10dbm", "notch"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--bias", default="v(xdut.xbrk.nbias)")
    parser.add_argument("--notch-start", type=float, default=None)
    parser.add_argument("--fall-start", type=float, default=None)
    parser.add_argument("--window-delay", type=float, default=0.0)
    parser.add_argument("--hold-start", type=float, default=None)
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: set SIGNOFF_DIR or give --dir")
    if arguments.kind == "notch" and arguments.notch_start is None:
        parser.error("notch needs --notch-start")
    if arguments.kind == "fall" and arguments.fall_start is None:
        parser.error("fall needs --fall-start")
    if arguments.kind == "repower" and arguments.hold_start is None:
        parser.error("repower needs --hold-start")
    try:
        waves = rawfile.read(os.path.join(arguments.dir, "stress.raw"))
        lines = stress_figures(arguments.dir, waves)
        lines += bench_figures(arguments.kind, arguments, waves)
    except (OSError, rawfile.RawError, stress.StressError, waveform.WaveformError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
