import shutil

import pytest

import numpy as np

from conftest import CASES, release_case, write_raw
from mahpor import post


def _run_folder(tmp_path, name="release_clean", drop=None, gate=0.5):
    time, rail, nrst = release_case(name, step_us=0.01)
    bias = 1e-7 * np.clip((rail - 1.0) / 0.5, 0, 1)
    names = ["time", "v(vrail)", "v(nrst)", "v(xdut.xbrk.nbias)",
             "v(gate)", "v(mid)", "v(coll)", "v(coll2)", "v(emit)", "v(base)"]
    columns = [time, rail, nrst, bias, rail * gate, rail / 2, rail * 0.4, rail * 0.3, rail * 0.1, rail * 0.2]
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


def _fall_folder(tmp_path, name):
    time, rail, nrst = release_case(name, step_us=0.005)
    write_raw(tmp_path / "stress.raw", ["time", "v(vrail)", "v(nrst)", "v(gate)", "v(mid)", "v(coll)", "v(coll2)", "v(emit)", "v(base)"],
              np.column_stack([time, rail, nrst, rail / 2, rail / 2, rail * 0.4, rail * 0.3, rail * 0.1, rail * 0.2]))
    shutil.copy(CASES / "listing_small.lst", tmp_path / "devices.lst")
    return tmp_path


def _figures_from(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def _figures(capsys):
    return _figures_from(capsys.readouterr().out)


def test_fall_figures(tmp_path, capsys):
    folder = _fall_folder(tmp_path, "fall_glitch_after")
    assert post.main(["fall", "--dir", str(folder), "--fall-start", "1e-6"]) == 0
    lines = _figures(capsys)
    assert lines["asserts"] == "2"
    assert abs(float(lines["nrst_ratio_max"]) - 0.5 / 1.4875) < 3e-3


def test_fall_starting_in_reset_fails(tmp_path, capsys):
    folder = _fall_folder(tmp_path, "fall_clean")
    assert post.main(["fall", "--dir", str(folder), "--fall-start", "5e-6"]) == 1
    assert " = " not in capsys.readouterr().out


def test_fall_needs_its_start(tmp_path):
    with pytest.raises(SystemExit):
        post.main(["fall", "--dir", str(tmp_path)])


def test_repower_figures(tmp_path, capsys):
    time_us = np.arange(0, 40, 0.005)
    rail = np.interp(time_us, [0, 10, 12, 20, 30, 40], [2.5, 2.5, 0.3, 0.3, 2.5, 2.5])
    nrst = np.where((time_us > 28) | (time_us < 10), rail, np.where(time_us > 20, 0.03 * rail, 0.0))
    write_raw(tmp_path / "stress.raw", ["time", "v(vrail)", "v(nrst)", "v(gate)", "v(mid)", "v(coll)", "v(coll2)", "v(emit)", "v(base)"],
              np.column_stack([time_us * 1e-6, rail, nrst, rail / 2, rail / 2, rail * 0.4, rail * 0.3, rail * 0.1, rail * 0.2]))
    shutil.copy(CASES / "listing_small.lst", tmp_path / "devices.lst")
    assert post.main(["repower", "--dir", str(tmp_path), "--hold-start", "12e-6"]) == 0
    lines = _figures(capsys)
    assert lines["releases"] == "1"
    assert abs(float(lines["nrst_ratio_max"]) - 0.03) < 1e-3


@pytest.mark.parametrize("scale, code", [(16.0, 0), (24.0, 1), (-24.0, 1)])
def test_diverged_run_gives_no_figure(tmp_path, capsys, scale, code):
    folder = _run_folder(tmp_path, gate=scale)
    assert post.main(["ramp", "--dir", str(folder)]) == code
    out = capsys.readouterr()
    if code:
        assert " = " not in out.out and "diverged" in out.err
    else:
        assert float(_figures_from(out.out)["hv_max_v"]) > 30

