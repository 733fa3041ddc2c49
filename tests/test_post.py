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


def _rf_folder(tmp_path, slope_v_per_us):
    time = np.arange(0, 2.5e-6, 1 / 915e6 / 32)
    rail = 2.7 + slope_v_per_us * 1e6 * time + 0.01 * np.sin(2 * np.pi * 915e6 * time)
    names = ["time", "v(vrail)", "v(gate)", "v(mid)", "v(coll)", "v(coll2)", "v(emit)", "v(base)"]
    columns = [time, rail, rail / 2, rail / 2, rail * 0.4, rail * 0.3, rail * 0.1, rail * 0.2]
    write_raw(tmp_path / "stress.raw", names, np.column_stack(columns))
    shutil.copy(CASES / "listing_small.lst", tmp_path / "devices.lst")
    return tmp_path


def _figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_settled_rail_is_given_with_stress(tmp_path, capsys):
    assert post.main(["rf_0dbm", "--dir", str(_rf_folder(tmp_path, 0.0))]) == 0
    lines = _figures(capsys)
    assert abs(float(lines["rail_v"]) - 2.7) < 1e-3
    assert abs(float(lines["hv_max_v"]) - 2.7) < 0.02


def test_drifting_rail_keeps_stress_figures(tmp_path, capsys):
    # 0.1 V/us is fifty times the allowed drift: no rail figure, stress kept
    assert post.main(["rf_0dbm", "--dir", str(_rf_folder(tmp_path, 0.1))]) == 0
    lines = _figures(capsys)
    assert "rail_v" not in lines
    assert float(lines["hv_max_v"]) > 2.9


def _powerup_folder(tmp_path, final_slope_v_per_us):
    time = np.arange(0, 3.2e-6, 1 / 915e6 / 32)
    rail = np.minimum(1.5e6 * time, 2.9) + final_slope_v_per_us * 1e6 * np.maximum(time - 1.94e-6, 0)
    nrst = np.where(rail > 2.08, rail, 0.0)
    names = ["time", "v(vrail)", "v(nrst)", "v(gate)", "v(mid)", "v(coll)", "v(coll2)", "v(emit)", "v(base)"]
    columns = [time, rail, nrst, rail / 2, rail / 2, rail * 0.4, rail * 0.3, rail * 0.1, rail * 0.2]
    write_raw(tmp_path / "stress.raw", names, np.column_stack(columns))
    shutil.copy(CASES / "listing_small.lst", tmp_path / "devices.lst")
    return tmp_path


def test_powerup_settled_at_clamp(tmp_path, capsys):
    assert post.main(["powerup", "--dir", str(_powerup_folder(tmp_path, 0.0))]) == 0
    lines = _figures(capsys)
    assert lines["releases"] == "1"
    assert abs(float(lines["rail_settled_v"]) - 2.9) < 1e-3


def test_powerup_still_rising_keeps_releases(tmp_path, capsys):
    assert post.main(["powerup", "--dir", str(_powerup_folder(tmp_path, 0.05))]) == 0
    lines = _figures(capsys)
    assert lines["releases"] == "1"
    assert "rail_settled_v" not in lines
