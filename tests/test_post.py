import shutil

import numpy as np

from conftest import CASES, release_case, write_raw
from mahpor import post


def _run_folder(tmp_path, name="release_clean", drop=None):
    time, rail, nrst = release_case(name, step_us=0.01)
    bias = 1e-7 * np.clip((rail - 1.0) / 0.5, 0, 1)
    names = ["time", "v(vrail)", "v(nrst)", "v(xdut.xbrk.nbias)",
             "v(gate)", "v(mid)", "v(coll)", "v(coll2)", "v(emit)", "v(base)"]
    columns = [time, rail, nrst, bias, rail / 2, rail / 2, rail * 0.4, rail * 0.3, rail * 0.1, rail * 0.2]
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    write_raw(tmp_path / "stress.raw", names, np.column_stack(columns))
    shutil.copy(CASES / "listing_small.lst", tmp_path / "devices.lst")
    return tmp_path


def test_ramp_figures(tmp_path, capsys):
    folder = _run_folder(tmp_path)
    assert post.main(["ramp", "--dir", str(folder)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert lines["releases"] == "1"
    assert abs(float(lines["start_v"]) - 1.45) < 0.02
    assert abs(float(lines["vce_max_v"]) - 0.75) < 1e-3
    assert abs(float(lines["hv_max_v"]) - 2.5) < 1e-3


def test_missing_net_prints_nothing(tmp_path, capsys):
    folder = _run_folder(tmp_path, drop="v(coll2)")
    assert post.main(["ramp", "--dir", str(folder)]) == 1
    assert " = " not in capsys.readouterr().out


def test_missing_files_fail(tmp_path, capsys):
    assert post.main(["powerup", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out
