"""Write the results and CPU tables of README.md from the last sign-off run.

Reads build/signoff/mahpor (report.json, spec/values.csv and each run's log),
the locked rows, the project's rows and signoff/pending, and replaces the text
between the RESULTS and CPU markers of README.md.
"""

import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "mahpor"
README = ROOT / "README.md"
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def rows():
    locked = tomllib.loads((ROOT / "signoff" / "mahpor.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff" / "mahpor.toml").read_text()).get("spec", [])
    return [(row, True) for row in locked] + [(row, False) for row in own]


def pending():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return ", ".join(parts)


def values():
    found = {}
    with open(RUN / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append(record)
    return found


def span(numbers):
    if not numbers:
        return "none"
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def results_table():
    report = json.loads((RUN / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    stretch = {}
    for note in report["checks"]["spec"]["notes"]:
        match = re.match(r"stretch row (\S+), (met|missed|not measured)", note)
        if match:
            stretch[match.group(1)] = match.group(2)
    figures = values()
    reasons = pending()
    lines = ["| Row | Limit | Typical (tt) | All corners | Netlist | State |",
             "|---|---|---|---|---|---|"]
    for row, locked in rows():
        name = row["name"]
        records = figures.get(name, [])
        typical = [float(r["value"]) for r in records if re.match(r"tt\b", r["where"])]
        every = [float(r["value"]) for r in records]
        netlist = ", ".join(sorted({r["netlist"] for r in records})) or "none"
        item = items.get(name)
        if item and item["status"] == "pass":
            state = "met"
        elif f"mahpor:spec:{name}" in reasons:
            state = "pending: " + reasons[f"mahpor:spec:{name}"]
        elif item:
            state = f"{item['status']}: {item['text']}"
        else:
            state = "not run"
        if row.get("stretch"):
            state = "stretch, " + stretch.get(name, "not run")
        label = name if locked else f"{name} (project)"
        lines.append(f"| {label} | {limit(row)} | {span(typical)} | {span(every)} | {netlist} | {state} |")
    return "\n".join(lines)


def cpu_table():
    """Runs and summed ngspice analysis time of each bench at each corner."""
    corners = ("tt", "ss_cold", "ff_hot")
    lines = ["| Bench | " + " | ".join(f"{corner}: runs, CPU (s)" for corner in corners)
             + " | All corners (s) |", "|---|" + "---|" * (len(corners) + 1)]
    total, silent = 0.0, []
    spec = RUN / "spec"
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        cells, bench_total = [], 0.0
        for corner in corners:
            runs, seconds = 0, 0.0
            for folder in sorted(bench.glob(f"{corner}*")):
                if not folder.is_dir() or not re.match(rf"{corner}(_|$)", folder.name):
                    continue
                # a command bench runs ngspice once in each of its subfolders
                logs = [folder / "run.log"] if (folder / "run.log").exists() else sorted(folder.glob("*/run.log"))
                if not logs:
                    continue
                runs += 1
                for log in logs:
                    found = ANALYSIS.findall(log.read_text(errors="replace"))
                    if found:
                        # ngspice's figure is cumulative over the run's analyses
                        seconds += float(found[-1])
                    else:
                        silent.append(f"{folder.name}/{log.parent.name}" if log.parent != folder else folder.name)
            cells.append(f"{runs}, {seconds:.0f}" if runs else "none")
            bench_total += seconds
        total += bench_total
        lines.append(f"| {bench.name} | " + " | ".join(cells) + f" | {bench_total:.0f} |")
    lines.append(f"| all benches | | | | {total:.0f} |")
    if silent:
        lines.append("")
        lines.append(f"Runs that printed no analysis time: {len(silent)} "
                     f"({', '.join(sorted(set(silent))[:8])}).")
    return "\n".join(lines)


def replace(text, marker, body):
    start, end = f"<!-- {marker} start -->", f"<!-- {marker} end -->"
    if start not in text or end not in text:
        sys.exit(f"results: README.md has no {marker} markers")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{start}\n{body}\n{end}{tail}"


def main():
    if not (RUN / "report.json").exists():
        sys.exit("results: no sign-off run in build/signoff/mahpor")
    text = README.read_text()
    text = replace(text, "RESULTS", results_table())
    text = replace(text, "CPU", cpu_table())
    README.write_text(text)


if __name__ == "__main__":
    main()
