"""Command bench norton: the limiter fed by the multiplier's Norton equivalent.

The multiplier alone is held at two rail voltages at 0 dBm and +10 dBm, which
gives a current source and its resistance at each power. The limiter, with the
divider, monitor and rail capacitor, is then fed by that equivalent from 2.70 V,
from a discharged rail, and through steps between the two powers. Every run is
at the corner that the sign-off sets, and the figures print as 'name = value'.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
STAGES = 6

# HELD RAIL
# The pump nodes start at their average for the held rail, so the multiplier
# settles within a few tens of cycles; the current is the mean over the last
# AVERAGE_CYCLES of HOLD_CYCLES.
HOLD_LOW_V = 2.7
HOLD_HIGH_V = 3.3
HOLD_CYCLES = 110
AVERAGE_CYCLES = 30
POWERS = {"0dbm": 1e-3, "10dbm": 10e-3}

# SETTLING
BAND_V = 0.02
FINAL_WINDOW = 0.3e-6
START_FRACTION = 0.9


# One error for a bad waveform and a bad run, so that main reports both.
NortonError = waveform.WaveformError


def norton(low_v, low_a, high_v, high_a):
    """Current source and resistance from two held-rail points."""
    values = (low_v, low_a, high_v, high_a)
    if not all(np.isfinite(values)):
        raise NortonError("a held-rail current is missing")
    if high_v <= low_v:
        raise NortonError("the rail points are not in rising order")
    if low_a <= 0 or high_a <= 0 or high_a >= low_a:
        raise NortonError(f"the multiplier gives {low_a * 1e6:.2f} uA at {low_v} V and "
                          f"{high_a * 1e6:.2f} uA at {high_v} V, not a current that falls with the rail")
    resistance = (high_v - low_v) / (low_a - high_a)
    return low_a + low_v / resistance, resistance


def _check(time, rail):
    time, (rail,) = waveform._check(time, rail)
    if time.size < 3:
        raise NortonError("the rail waveform has under three points")
    return time, rail


def final_level(time, rail, end, window=FINAL_WINDOW, band=BAND_V):
    """Mean rail over the window before end, which must itself be settled."""
    time, rail = _check(time, rail)
    inside = (time >= end - window) & (time <= end)
    if inside.sum() < 2:
        raise NortonError(f"no samples in the {window * 1e6:.2f} us before {end * 1e6:.2f} us")
    level = float(np.mean(rail[inside]))
    if np.ptp(rail[inside]) > band:
        raise NortonError(f"the rail moves {np.ptp(rail[inside]) * 1e3:.1f} mV in the last "
                          f"{window * 1e6:.2f} us before {end * 1e6:.2f} us, so it has not settled")
    return level


def settle_time(time, rail, start, end, band=BAND_V):
    """Time from start until the rail last leaves the band around its final level."""
    time, rail = _check(time, rail)
    if not time[0] <= start < end <= time[-1]:
        raise NortonError("the settling window lies outside the run")
    level = final_level(time, rail, end, band=band)
    inside = (time >= start) & (time <= end)
    outside = np.abs(rail[inside] - level) > band
    if not outside.any():
        return 0.0, level
    last = time[inside][np.nonzero(outside)[0][-1]]
    return float(last - start), level


def first_reach(time, rail, level, after=0.0):
    """First time the rail reaches level, after a given time."""
    time, rail = _check(time, rail)
    hits = np.nonzero((time >= after) & (rail >= level))[0]
    if hits.size == 0:
        raise NortonError(f"the rail never reaches {level:.3f} V")
    return float(time[hits[0]])


def _run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise NortonError(f"ngspice failed in {run}")
    return run, result.stdout


def _includes():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not os.path.isfile(path):
            raise NortonError(f"{variable} does not name a file")
        lines.append(f".include {path}")
    return "\n".join(lines)


def multiplier_deck(power_w, rail_v):
    step = rail_v / STAGES
    nodes = [f"v(xmult.s{k})={k * step:.4f}" for k in range(1, STAGES)]
    for k in range(1, STAGES + 1):
        nodes += [f"v(xmult.p{k})={(k - 0.5) * step:.4f}", f"v(xmult.n{k})={(k - 0.5) * step:.4f}"]
    period = 1 / waveform.CARRIER_HZ
    stop = HOLD_CYCLES * period
    return "\n".join([
        f"multiplier held at {rail_v} V, {power_w * 1e3:g} mW available",
        _includes(),
        f".include {ROOT}/benches/antenna.sp",
        f".include {ROOT}/benches/tune.inc",
        f"XANT ANTP ANTN antenna pav={power_w} lser={{lser}}",
        "XMULT ANTP ANTN VRAIL 0 multiplier",
        f"VHOLD HOLD 0 {rail_v}",
        "RHOLD VRAIL HOLD 10",
        f".ic v(vrail)={rail_v} " + " ".join(nodes),
        ".options method=gear reltol=1e-4 num_threads=1 klu",
        ".control",
        f"tran {period / 20:.4e} {stop:.4e} 0 {period / 15:.4e}",
        "rusage time",
        f"meas tran iout avg i(vhold) from={stop - AVERAGE_CYCLES * period:.4e} to={stop:.4e}",
        "echo \"iout = $&iout\"",
        ".endc",
        ".end",
        "",
    ])


LIMITER = """\
xdiv VRAIL 0 CASM TAPM CASL TAPL HYSG 0 0 0 divider
xbrk VRAIL 0 TAPM CASM OUTP OUTN brokaw
xhys VRAIL 0 OUTP OUTN HYSG NRST hysteresis
xlim VRAIL 0 TAPL CASL limiter
xcap VRAIL 0 railcap
Cnrst NRST 0 100f
"""


def limiter_deck(case, sources, stop):
    return "\n".join([
        f"limiter on the Norton equivalent, {case}",
        _includes(),
        LIMITER,
        sources,
        ".options method=gear reltol=1e-4 num_threads=1 klu",
        ".control",
        "save v(vrail)",
        f"tran 2n {stop:.4e} 0 20n",
        "rusage time",
        "wrdata rail.txt v(vrail)",
        ".endc",
        ".end",
        "",
    ])


def _rail(run):
    try:
        data = np.loadtxt(run / "rail.txt")
    except (OSError, ValueError) as error:
        raise NortonError(f"no rail waveform in {run}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2:
        raise NortonError(f"the rail waveform in {run} is garbled")
    return data[:, 0], data[:, 1]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    equivalent = {}
    for name, power in POWERS.items():
        points = []
        for rail in (HOLD_LOW_V, HOLD_HIGH_V):
            _, out = _run(folder, f"hold_{name}_{rail}", multiplier_deck(power, rail))
            match = re.search(r"^iout = (\S+)", out, re.MULTILINE)
            if not match:
                raise NortonError(f"no held-rail current at {name} and {rail} V")
            points.append((rail, float(match.group(1))))
        equivalent[name] = norton(points[0][0], points[0][1], points[1][0], points[1][1])
        print(f"norton_{name}_ua = {equivalent[name][0] * 1e6:.2f}")
        print(f"norton_{name}_kohm = {equivalent[name][1] / 1e3:.1f}")

    high, r_high = equivalent["10dbm"]
    low, r_low = equivalent["0dbm"]
    figures = {}

    # +10 dBm FROM 2.70 V
    run, _ = _run(folder, "from_270", limiter_deck(
        "+10 dBm from 2.70 V",
        f"Inor 0 VRAIL {high:.4e}\nRnor VRAIL 0 {r_high:.4e}\n.ic v(vrail)=2.7", 4e-6))
    time, rail = _rail(run)
    settle, _ = settle_time(time, rail, 0.0, time[-1])
    figures["peak_10dbm_v"] = rail.max()
    figures["settle_10dbm_us"] = settle * 1e6

    # +10 dBm FROM A DISCHARGED RAIL, ENVELOPE OVER 1 us
    run, _ = _run(folder, "discharged", limiter_deck(
        "+10 dBm from a discharged rail",
        f"Inor 0 VRAIL PWL(0 0 1u {high:.4e})\nRnor VRAIL 0 {r_high:.4e}\n.ic v(vrail)=0", 6e-6))
    time, rail = _rail(run)
    level = final_level(time, rail, time[-1])
    start = first_reach(time, rail, START_FRACTION * level)
    settle, _ = settle_time(time, rail, start, time[-1])
    figures["peak_start_v"] = rail.max()
    figures["settle_start_us"] = settle * 1e6

    # STEPS 0 dBm TO +10 dBm AND BACK, 100 ns EDGES
    # Source and conductance move together: CURRENT and CONDUCTANCE carry them
    # as voltages, and the B source is the blended equivalent.
    def steps(value_low, value_high):
        return (f"PWL(0 {value_low:.6e} 4u {value_low:.6e} 4.1u {value_high:.6e} "
                f"8u {value_high:.6e} 8.1u {value_low:.6e})")
    run, _ = _run(folder, "steps", limiter_deck(
        "steps between 0 dBm and +10 dBm",
        f"VCURRENT CURRENT 0 {steps(low, high)}\n"
        f"VCONDUCTANCE CONDUCTANCE 0 {steps(1 / r_low, 1 / r_high)}\n"
        "Bnor 0 VRAIL I = v(current) - v(vrail) * v(conductance)\n"
        "Rload VRAIL 0 240k\n"
        ".ic v(vrail)=2.7", 12e-6))
    time, rail = _rail(run)
    final_level(time, rail, 4e-6)
    up, _ = settle_time(time, rail, 4e-6, 8e-6)
    down, _ = settle_time(time, rail, 8e-6, 12e-6)
    up_window = (time >= 4e-6) & (time <= 8e-6)
    down_window = (time >= 8e-6) & (time <= 12e-6)
    figures["peak_up_v"] = rail[up_window].max()
    figures["settle_up_us"] = up * 1e6
    figures["peak_down_v"] = rail[down_window].max()
    figures["settle_down_us"] = down * 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except NortonError as error:
        sys.stderr.write(f"norton: {error}\n")
        sys.exit(1)
