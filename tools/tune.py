#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = "ihp-sg13g2"
CARRIER = 915e6
RAIL_LOAD = 2.4 / 10e-6
RAIL_INTERNAL = 2.4 / 8e-6
LOAD = RAIL_LOAD * RAIL_INTERNAL / (RAIL_LOAD + RAIL_INTERNAL)
CYCLES = 230
AVERAGE = 20
STAGES = 6

# Coarse grids bracket the resonance with the estimated input capacitance
# (near 0.13 pF differential for the full-wave, 0.45 pF for the half-wave).
FULLWAVE_COARSE = [150e-9, 200e-9, 250e-9, 300e-9, 350e-9]
HALFWAVE_COARSE = [40e-9, 60e-9, 80e-9, 100e-9, 120e-9]

CORNER = """\
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
"""

FULLWAVE = """\
.include {root}/spice/multiplier.sp
XANT ANTP ANTN antenna pav=1m lser={inductor}
XMULT ANTP ANTN VRAIL 0 multiplier
VHOLD HOLD 0 {rail}
"""

HALFWAVE = """\
.include {root}/benches/reference/halfwave_multiplier.sp
XANT ANTP ANTN antenna pav=1m lser={inductor}
XMULT ANTP VRAIL ANTN halfwave_multiplier
VHOLD HOLD ANTN {rail}
"""


def initial_conditions(rail, pumped):
    """Stage nodes on a straight ramp to the held rail, pump nodes between."""
    step = rail / STAGES
    nodes = [f"v(xmult.s{k})={k * step:.4f}" for k in range(1, STAGES)]
    for k in range(1, STAGES + 1):
        for pump in pumped:
            nodes.append(f"v(xmult.{pump}{k})={(k - 0.5) * step:.4f}")
    return ".ic v(vrail)={:.4f} ".format(rail) + " ".join(nodes)


def deck(kind, inductor, rail):
    circuit = FULLWAVE if kind == "fullwave" else HALFWAVE
    pumped = ("p", "n") if kind == "fullwave" else ("p",)
    period = 1 / CARRIER
    stop = CYCLES * period
    return "\n".join([
        f"{kind} held at {rail:.3f} V, series inductor {inductor * 1e9:.1f} nH",
        CORNER,
        f".include {ROOT}/benches/antenna.sp",
        circuit.format(root=ROOT, inductor=f"{inductor:.4e}", rail=f"{rail:.4f}"),
        "RHOLD VRAIL HOLD 10",
        initial_conditions(rail, pumped),
        ".options method=gear reltol=1e-4 num_threads=1",
        f".tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e}",
        ".control",
        "run",
        f"meas tran iout avg i(vhold) from={stop - AVERAGE * period:.4e} to={stop:.4e}",
        "if iout > 0",
        "  echo \"iout = $&iout\"",
        "end",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, kind, inductor, rail):
    name = f"{kind}_{inductor * 1e9:.1f}n_{rail:.3f}v"
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(pathlib.Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech/ngspice/.spiceinit", run)
    (run / "run.sp").write_text(deck(kind, inductor, rail))
    environment = dict(os.environ, PDK=PDK)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=environment,
                            capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^iout = (\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"simulation failed in {run}")
    return float(match.group(1))


def settled_rail(pool, folder, kind, inductor, guess, span=0.2):
    """Rail where the held-rail current line meets the load line."""
    low, high = guess - span, guess + span
    first = pool.submit(simulate, folder, kind, inductor, low)
    second = pool.submit(simulate, folder, kind, inductor, high)
    current_low, current_high = first.result(), second.result()
    slope = (current_high - current_low) / (high - low)
    return (current_low - slope * low) / (1 / LOAD - slope)


def tune(pool, folder, kind, coarse, guess):
    points = {}
    for inductor in coarse:
        guess = settled_rail(pool, folder, kind, inductor, guess)
        points[inductor] = guess
        print(f"{kind} {inductor * 1e9:6.1f} nH  rail {guess:.3f} V", flush=True)

    best = max(points, key=points.get)
    step = (coarse[1] - coarse[0]) / 4
    for inductor in (best - 2 * step, best - step, best + step, best + 2 * step):
        if inductor <= 0 or inductor in points:
            continue
        points[inductor] = settled_rail(pool, folder, kind, inductor, points[best])
        print(f"{kind} {inductor * 1e9:6.1f} nH  rail {points[inductor]:.3f} V", flush=True)

    ordered = sorted(points)
    index = ordered.index(max(points, key=points.get))
    index = min(max(index, 1), len(ordered) - 2)
    near = ordered[index - 1:index + 2]
    curve = np.polyfit(np.array(near) * 1e9, [points[x] for x in near], 2)
    if curve[0] >= 0:
        optimum = max(points, key=points.get)
    else:
        optimum = float(np.clip(-curve[1] / (2 * curve[0]) * 1e-9, near[0], near[-1]))
    return round(optimum * 1e9) * 1e-9, points


def main():
    parser = argparse.ArgumentParser(
        description="Tune the series inductors for the highest settled rail at 0 dBm.")
    parser.add_argument("--out", default=str(ROOT / "benches/tune.inc"))
    parser.add_argument("--work", default=str(ROOT / "build/tune"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.work)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        full, full_points = tune(pool, folder, "fullwave", FULLWAVE_COARSE, 6.0)
        half, half_points = tune(pool, folder, "halfwave", HALFWAVE_COARSE, 5.0)

    def listing(points):
        return ", ".join(f"{x * 1e9:.1f} nH {points[x]:.3f} V" for x in sorted(points))

    text = [
        "* Generated by python3 tools/tune.py (make tune). Do not edit.",
        "* Typical corner (mos_tt, hbt_typ, res_typ, cap_typ, 27 C), 0 dBm available,",
        f"* {RAIL_LOAD / 1e3:.0f} kohm load (10 uA at 2.4 V) and {RAIL_INTERNAL / 1e3:.0f} kohm for the"
        " monitor and limiter (8 uA at 2.4 V).",
        f"* Each point holds the rail at two voltages 0.4 V apart for {CYCLES} carrier cycles and",
        "* takes the settled rail where that current line meets the load line.",
        f"* Full-wave points: {listing(full_points)}",
        f"* Half-wave points: {listing(half_points)}",
        f".param lser={full * 1e9:.0f}n",
        f".param lhalf={half * 1e9:.0f}n",
        "",
    ]
    pathlib.Path(arguments.out).write_text("\n".join(text))
    print(f"lser = {full * 1e9:.0f} nH, lhalf = {half * 1e9:.0f} nH")


if __name__ == "__main__":
    main()
