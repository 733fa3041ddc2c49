#!/usr/bin/env python3
"""Run the clamp's mismatch spread on the limiter bench (make clamp-spread).

Writes doc/clamp_spread.md with the mean, sigma and mean plus and minus 3 sigma
of 40 mismatch runs at each corner and feed, in both reset states. The runs are
outside CI; the file is committed with the command that made it.
"""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/mahpor.toml"
BENCH = "limiter_loop"
CORNERS = ["tt", "ss_cold", "ff_hot"]
FEEDS = {"10u": "10 uA", "3.5m": "3.5 mA"}
SAMPLES = 40
WINDOW = (2.75, 3.05)
STATES = {"rail_v": "released", "clamp_reset_v": "asserted"}
TRANSIENT_OP = "Transient op started"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpreadError(Exception):
    pass


# PARSING
def figure(text, name):
    """The one value printed as 'name = number' in a run log."""
    pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SpreadError(f"{name} printed {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]):
        raise SpreadError(f"{name} = {found[0]} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        raise SpreadError(f"{name} = {found[0]} is not finite")
    return value


class SampleError(SpreadError):
    """Samples of one case that gave no settled clamp, as (sample, reason) pairs."""

    def __init__(self, corner, feed, failures):
        self.failures = failures
        listed = "; ".join(f"sample {sample}: {reason}" for sample, reason in failures)
        super().__init__(f"{corner} ifeed={feed}: {len(failures)} samples gave no settled clamp ({listed})")


def reason(text, words):
    """Why a run gave no clamp: the deck's own error line, else the given words."""
    errors = re.findall(r"^Error: (.*)$", text, re.MULTILINE)
    words = errors[-1] if errors else words
    try:
        return f"{words} (rail_v = {figure(text, 'rail_v'):.4f} V)"
    except SpreadError:
        return words


def read_samples(runs, corner, feed, samples=SAMPLES):
    """Every sample's figures, by figure name; any sample without both fails the case."""
    values = {name: [] for name in STATES}
    failures = []
    for sample in range(1, samples + 1):
        matches = sorted(runs.glob(f"spec/{BENCH}/{corner}_*ifeed_{feed}_sample_{sample}"))
        if len(matches) != 1:
            failures.append((sample, f"{len(matches)} run folders"))
            continue
        log = matches[0] / "run.log"
        if not log.is_file():
            failures.append((sample, "no run.log"))
            continue
        text = log.read_text(errors="replace")
        try:
            found = {name: figure(text, name) for name in STATES}
        except SpreadError as error:
            failures.append((sample, reason(text, str(error))))
            continue

        # Where Newton, gmin and source stepping all fail, ngspice takes the end
        # of a short transient (10 us by default) as the operating point. The
        # loop has not settled by then, so that clamp is not the DC one.
        if TRANSIENT_OP in text:
            failures.append((sample, reason(text, "operating point from the transient fallback")))
            continue
        for name, value in found.items():
            values[name].append(value)

    if any(runs.glob(f"spec/{BENCH}/{corner}_*ifeed_{feed}_sample_{samples + 1}")):
        failures.append((samples + 1, f"more than {samples} samples"))
    if failures:
        raise SampleError(corner, feed, failures)
    return {name: np.array(found) for name, found in values.items()}


# STATISTICS
def spread(values):
    """Mean, sample sigma and mean plus and minus 3 sigma of one set of runs."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SpreadError(f"need two or more finite values, got {values.size}")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "min": float(np.min(values)), "max": float(np.max(values)), "n": int(values.size)}


def margin(summary, window=WINDOW):
    """Room left at the tighter edge of the window; negative where it fails."""
    return min(summary["low"] - window[0], window[1] - summary["high"])


# RUNS
def simulate(corner, runs, jobs):
    if runs.exists():
        shutil.rmtree(runs)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
               "--samples", str(SAMPLES), "--at", "ifeed=" + ",".join(FEEDS),
               "--at", "cext=0", "-j", str(jobs), "--out", str(runs)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim exits non-zero on any failed run, and read_samples names each
    # one from its folder, so the status is only echoed here.
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        last = output[-1] if output else "no output"
        print(f"{corner}: signoff sim exited {result.returncode}: {last}", file=sys.stderr)


def commit():
    """HEAD, marked when tracked files other than the report differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                              "--", ".", ":!doc/clamp_spread.md"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return head + (" with uncommitted changes" if changed.strip() else "")


# REPORT
def table(results):
    lines = ["| Reset | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) "
             "| Min (V) | Max (V) | N | Margin (mV) | Window |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, state in STATES.items():
        summary = results[name]
        room = margin(summary)
        lines.append(
            f"| {state} | {summary['mean']:.4f} | {1e3 * summary['sigma']:.1f} "
            f"| {summary['low']:.4f} | {summary['high']:.4f} | {summary['min']:.4f} "
            f"| {summary['max']:.4f} | {summary['n']} | {1e3 * room:.0f} "
            f"| {'holds' if room >= 0 else 'fails'} |")
    return lines


def report(results, revision, runs):
    """Markdown of every case; a case whose runs failed holds its SampleError."""
    broken = {case: found for case, found in results.items() if isinstance(found, SampleError)}
    failing = [(corner, feed, STATES[name])
               for (corner, feed), figures in results.items() if (corner, feed) not in broken
               for name, summary in figures.items() if margin(summary) < 0]
    text = ["# Clamp spread", "",
            "Generated by `make clamp-spread` (tools/clamp_spread.py) from the schematic",
            f"at commit {revision}. Bench {BENCH} holds the limiter, the divider and the rail",
            "capacitor, fed by a current with nothing else on the rail (cext 0). Each",
            f"table gives {SAMPLES} mismatch runs (seeds 1 to {SAMPLES}) of the clamp from an",
            "operating point, with reset released (rail_v) and asserted (clamp_reset_v).",
            "As in the sign-off, the divider is its extracted netlist and the other",
            "blocks are the schematic.", "",
            f"The clamp must stay within {WINDOW[0]:.2f} to {WINDOW[1]:.2f} V at mean minus and plus",
            "3 sigma, with sigma the sample deviation. Margin is the room left at the",
            "tighter edge of that window, negative where it fails.", ""]
    if broken:
        text.append("The tool failed, because some runs gave no clamp at an operating point. "
                    "Those cases have no statistic:")
        text += [f"- {corner}, ifeed {FEEDS[feed]}, {len(error.failures)} of {SAMPLES} runs"
                 for (corner, feed), error in broken.items()]
        text.append("")
    if failing:
        text.append("The window fails at:")
        text += [f"- {corner}, ifeed {FEEDS[feed]}, reset {state}" for corner, feed, state in failing]
    elif broken:
        text.append("The window holds in every case that has a statistic.")
    else:
        text.append("The window holds at every corner and feed in both reset states.")
    text.append("")
    for (corner, feed), figures in results.items():
        text += [f"## {corner}, ifeed {FEEDS[feed]}", ""]
        if (corner, feed) in broken:
            text += ["| Sample | Why no clamp |", "|---|---|"]
            text += [f"| {sample} | {why} |" for sample, why in figures.failures]
        else:
            text += table(figures)
        text.append("")
    text += [f"Runs in {runs}/CORNER (not kept).", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "doc" / "clamp_spread.md"))
    parser.add_argument("--runs", default="build/clamp_spread",
                        help="folder of the run folders, one for each corner")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in --runs without simulating")
    arguments = parser.parse_args()
    runs = pathlib.Path(arguments.runs)
    folder = runs if runs.is_absolute() else ROOT / runs

    # The commit is kept beside the runs, so --reuse reports the one they ran on.
    stamp = folder / "commit"
    if not arguments.reuse:
        folder.mkdir(parents=True, exist_ok=True)
        stamp.write_text(commit() + "\n")
        for corner in CORNERS:
            simulate(corner, folder / corner, arguments.jobs)
    if not stamp.is_file():
        raise SpreadError(f"no commit recorded in {stamp}")
    revision = stamp.read_text().strip()

    # Every case is read before the tool fails, so the report names each failed run.
    results = {}
    for corner in CORNERS:
        for feed in FEEDS:
            try:
                values = read_samples(folder / corner, corner, feed)
            except SampleError as error:
                results[corner, feed] = error
                continue
            results[corner, feed] = {name: spread(found) for name, found in values.items()}

    pathlib.Path(arguments.out).write_text(report(results, revision, arguments.runs))
    broken = [error for error in results.values() if isinstance(error, SampleError)]
    if broken:
        raise SpreadError("\n".join(str(error) for error in broken))


if __name__ == "__main__":
    try:
        main()
    except SpreadError as error:
        sys.exit(f"clamp_spread: {error}")
