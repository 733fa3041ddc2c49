import numpy as np
import pytest

import conftest  # noqa: F401  (puts the project on the path)
from mahpor import norton


def ringing(peak_time=0.5e-6, level=2.9, overshoot=0.15, tau=0.4e-6, stop=6e-6):
    """Rail that rises to a peak, then rings down onto level with time constant tau."""
    time = np.linspace(0, stop, 6001)
    rail = np.where(time < peak_time, level + overshoot * time / peak_time,
                    level + overshoot * np.exp(-(time - peak_time) / tau)
                    * np.cos(2 * np.pi * (time - peak_time) / 2e-6))
    return time, rail


# NORTON EQUIVALENT
def test_norton_known_answer():
    current, resistance = norton.norton(2.7, 311e-6, 3.3, 307e-6)
    assert resistance == pytest.approx(150e3)
    assert current == pytest.approx(311e-6 + 2.7 / 150e3)


def test_norton_swapped_points_fail():
    with pytest.raises(norton.NortonError):
        norton.norton(3.3, 307e-6, 2.7, 311e-6)


@pytest.mark.parametrize("points", [
    (2.7, 307e-6, 3.3, 311e-6),      # current rising with the rail
    (2.7, -311e-6, 3.3, -307e-6),    # sign of the source current lost
    (2.7, np.nan, 3.3, 307e-6),      # missing measure
])
def test_norton_rejects_garbled_points(points):
    with pytest.raises(norton.NortonError):
        norton.norton(*points)


# SETTLING
def test_settle_time_known_answer():
    # The envelope 0.15 exp(-t/tau) drops under 20 mV after tau ln(7.5)
    time, rail = ringing()
    settle, level = norton.settle_time(time, rail, 0.0, time[-1])
    assert level == pytest.approx(2.9, abs=1e-3)
    expected = 0.5e-6 + 0.4e-6 * np.log(0.15 / 0.02)
    assert expected - 0.6e-6 < settle <= expected


def test_settle_time_doubles_with_tau():
    time, rail = ringing(tau=0.8e-6, stop=10e-6)
    settle, _ = norton.settle_time(time, rail, 0.0, time[-1])
    assert settle > 0.5e-6 + 0.6e-6 * np.log(0.15 / 0.02)


def test_settle_time_counts_from_its_start():
    time, rail = ringing()
    early, _ = norton.settle_time(time, rail, 0.0, time[-1])
    later, _ = norton.settle_time(time, rail, 0.3e-6, time[-1])
    assert later == pytest.approx(early - 0.3e-6)


def test_settle_time_zero_when_inside_band():
    time = np.linspace(0, 2e-6, 201)
    settle, level = norton.settle_time(time, 2.9 + 0.005 * np.sin(1e7 * time), 0.0, 2e-6)
    assert settle == 0.0
    assert level == pytest.approx(2.9, abs=5e-3)


def test_unsettled_run_fails():
    time = np.linspace(0, 2e-6, 201)
    with pytest.raises(norton.NortonError):
        norton.settle_time(time, 2.9 + 0.2 * time / 2e-6, 0.0, 2e-6)


@pytest.mark.parametrize("mangle", ["nan", "short", "backwards", "outside"])
def test_settle_time_rejects_garbled_input(mangle):
    time, rail = ringing()
    start, end = 0.0, time[-1]
    if mangle == "nan":
        rail = rail.copy()
        rail[10] = np.nan
    elif mangle == "short":
        rail = rail[:-1]
    elif mangle == "backwards":
        time = time[::-1]
    else:
        end = 2 * time[-1]
    with pytest.raises(norton.NortonError):
        norton.settle_time(time, rail, start, end)


def test_first_reach_picks_the_rising_edge():
    time, rail = ringing()
    assert norton.first_reach(time, rail, 2.9) == pytest.approx(0.0, abs=1e-9)
    assert norton.first_reach(time, rail, 3.0) == pytest.approx(0.5e-6 * 0.1 / 0.15, abs=2e-9)
    with pytest.raises(norton.NortonError):
        norton.first_reach(time, rail, 3.2)


def test_bench_needs_the_sign_off_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(norton.NortonError):
        norton.multiplier_deck(10e-3, 2.7)
