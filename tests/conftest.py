import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def release_case(name, step_us=0.002):
    """A release case from tests/cases, sampled on a fine grid."""
    with open(CASES / f"{name}.csv") as handle:
        rows = [[float(value) for value in row] for row in list(csv.reader(handle))[1:]]
    points = np.array(rows)
    time_us = np.arange(points[0, 0], points[-1, 0] + step_us / 2, step_us)
    rail = np.interp(time_us, points[:, 0], points[:, 1])
    nrst = np.interp(time_us, points[:, 0], points[:, 2])
    return time_us * 1e-6, rail, nrst


def write_raw(path, names, table, binary=True, complex_values=False):
    """Write an ngspice raw file of the columns of table (time first)."""
    table = np.asarray(table)
    lines = ["Title: test", "Date: none",
             "Plotname: Transient Analysis",
             f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            if complex_values:
                pairs = np.stack([table.real, table.imag], axis=-1).reshape(table.shape[0], -1)
                handle.write(pairs.astype("<f8").tobytes())
            else:
                handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write(f" {index}\t{float(row[0])!r}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{float(value)!r}\n".encode())
