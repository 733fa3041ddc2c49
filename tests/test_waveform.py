import numpy as np
import pytest

from conftest import release_case
from mahpor import waveform


# RELEASE COUNT
@pytest.mark.parametrize("name, expected", [
    ("release_clean", 1),
    ("release_blip_below_1v", 1),
    ("release_early", 2),
    ("release_follows_rail", 2),
    ("release_glitch_after", 2),
    ("release_chatter", 2),
    ("release_none", 0),
])
def test_release_count(name, expected):
    assert waveform.releases(*release_case(name)) == expected


def test_release_count_swapped_signals_differs():
    time, rail, nrst = release_case("release_clean")
    assert waveform.releases(time, nrst, rail) != 1


def test_release_count_needs_a_defined_rail():
    time = np.linspace(0, 1e-6, 50)
    with pytest.raises(waveform.WaveformError):
        waveform.releases(time, 0.5 * np.ones(50), np.zeros(50))


@pytest.mark.parametrize("mangle", ["nan", "short", "backwards"])
def test_release_count_rejects_garbled_input(mangle):
    time, rail, nrst = release_case("release_clean")
    if mangle == "nan":
        nrst = nrst.copy()
        nrst[100] = np.nan
    elif mangle == "short":
        nrst = nrst[:-1]
    else:
        time = time[::-1]
    with pytest.raises(waveform.WaveformError):
        waveform.releases(time, rail, nrst)


# RESET LEVEL BEFORE RELEASE
def test_reset_ratio_known_levels():
    clean = waveform.reset_ratio_max(*release_case("release_clean"))
    high = waveform.reset_ratio_max(*release_case("release_high_reset_level"))
    assert clean == pytest.approx(0.05 / 2.08, abs=2e-3)
    assert high == pytest.approx(0.08, abs=2e-3)


def test_reset_ratio_slow_creep_is_no_edge(tmp_path):
    time = np.linspace(0, 10e-6, 5001)
    rail = 2.5 * time / 10e-6
    nrst = np.where(rail < 1.5, 0.02 * rail, np.minimum(rail, 0.02 * rail + (rail - 1.5) * 2))
    assert waveform.reset_ratio_max(time, rail, nrst) > 0.4


def test_reset_ratio_when_reset_follows_rail():
    assert waveform.reset_ratio_max(*release_case("release_follows_rail")) > 0.9


# START-UP OF THE BIAS
def test_start_voltage_known_answer():
    time = np.linspace(0, 10e-6, 2001)
    rail = np.minimum(time / 8e-6, 1) * 2.5
    bias = 1e-7 * np.clip((rail - 1.0) / 0.5, 0, 1)
    assert waveform.start_voltage(time, rail, bias) == pytest.approx(1.45, abs=0.005)


def test_start_voltage_needs_final_rail():
    time = np.linspace(0, 10e-6, 2001)
    rail = time / 10e-6 * 2.0
    with pytest.raises(waveform.WaveformError):
        waveform.start_voltage(time, rail, rail)


# SETTLED RAIL AND PEAK
def _rf(duration, level, slope, peak=None, step=1 / 915e6 / 40):
    time = np.arange(0, duration, step)
    rail = level + slope * time + 0.01 * np.sin(2 * np.pi * 915e6 * time)
    if peak is not None:
        peak_time, height = peak
        rail = rail + height * np.exp(-((time - peak_time) / 0.2e-6) ** 2)
    return time, rail


def test_settled_rail_known_answer():
    time, rail = _rf(2.5e-6, 2.45, 1e3)
    value, slope = waveform.settled_rail(time, rail)
    assert value == pytest.approx(2.45 + 1e3 * 2e-6, abs=1e-3)
    assert slope == pytest.approx(1e3, rel=0.05)


@pytest.mark.parametrize("slope", [5e3, -5e3])
def test_settled_rail_rejects_drift(slope):
    time, rail = _rf(2.5e-6, 2.45, slope)
    with pytest.raises(waveform.WaveformError):
        waveform.settled_rail(time, rail)


def test_settled_peak_known_answer():
    time, rail = _rf(3e-6, 2.9, 0.0, peak=(0.8e-6, 0.2))
    value, _ = waveform.settled_peak(time, rail)
    assert value == pytest.approx(3.11, abs=0.01)


def test_settled_peak_rejects_rising_run():
    time, rail = _rf(3e-6, 2.0, 0.3e6)
    with pytest.raises(waveform.WaveformError):
        waveform.settled_peak(time, rail)


def test_settled_peak_rejects_late_peak():
    time, rail = _rf(3e-6, 2.9, 0.0, peak=(2.7e-6, 0.2))
    with pytest.raises(waveform.WaveformError):
        waveform.settled_peak(time, rail)


def _notch_case(dip_first):
    time = np.linspace(0, 4e-6, 4001)
    rail = np.full_like(time, 2.9)
    rail[(time > 1.0e-6) & (time < 3.0e-6)] = 2.6
    rail[(time > 3.2e-6) & (time < 3.3e-6)] = 3.1
    rail[(time > 0.2e-6) & (time < 0.3e-6)] = 3.2    # before the notch, not counted
    nrst = rail.copy()
    dips = ((time > 1.5e-6) & (time < 1.6e-6), (time > 3.5e-6) & (time < 3.6e-6))
    nrst[dips[0]] = rail[dips[0]] * (0.4 if dip_first else 0.7)
    nrst[dips[1]] = rail[dips[1]] * (0.7 if dip_first else 0.4)
    return time, rail, nrst


def test_notch_known_levels_both_orders():
    for dip_first in (True, False):
        low, high, dip = waveform.notch(*_notch_case(dip_first), notch_start=0.8e-6)
        assert low == pytest.approx(2.6)
        assert high == pytest.approx(3.1)
        assert dip == pytest.approx(0.4)


def test_notch_run_after_start_fails():
    time, rail, nrst = _notch_case(True)
    with pytest.raises(waveform.WaveformError):
        waveform.notch(time, rail, nrst, notch_start=5e-6)
    with pytest.raises(waveform.WaveformError):
        waveform.notch(time, rail, nrst[:-1], notch_start=0.8e-6)


# RESET LEVEL BEFORE A SLOW RELEASE
def test_reset_ratio_reads_a_slow_creep_before_release():
    time = np.linspace(0, 1e-3, 100001)
    rail = 2.5 * time / 1e-3
    creep = np.clip((rail - 2.04) / 0.04, 0, 1)
    nrst = np.where(rail < 2.08, rail * (0.05 + 0.45 * creep), rail)
    assert waveform.reset_ratio_max(time, rail, nrst) == pytest.approx(0.5, abs=0.01)


# ASSERTIONS ON A FALLING RAIL
@pytest.mark.parametrize("name, expected", [
    ("fall_clean", 1),
    ("fall_late", 1),
    ("fall_glitch_after", 2),
    ("fall_dip_before", 2),
    ("fall_none", 0),
])
def test_assertion_count(name, expected):
    assert waveform.assertions(*release_case(name)) == expected


def test_assertion_count_needs_a_released_start():
    time, rail, nrst = release_case("fall_clean")
    with pytest.raises(waveform.WaveformError):
        waveform.assertions(time, rail, np.zeros_like(rail))


def test_assertion_count_swapped_signals_differs():
    time, rail, nrst = release_case("fall_clean")
    assert waveform.assertions(time, nrst, rail) != 1


@pytest.mark.parametrize("mangle", ["nan", "short", "backwards"])
def test_assertion_count_rejects_garbled_input(mangle):
    time, rail, nrst = release_case("fall_clean")
    if mangle == "nan":
        nrst = nrst.copy()
        nrst[1500] = np.nan
    elif mangle == "short":
        rail = rail[:-1]
    else:
        time = time[::-1]
    with pytest.raises(waveform.WaveformError):
        waveform.assertions(time, rail, nrst)


# RESET LEVEL ON A FALLING RAIL
def test_reset_window_known_levels():
    clean = waveform.reset_window_max(*release_case("fall_clean"))
    late = waveform.reset_window_max(*release_case("fall_late"))
    glitch = waveform.reset_window_max(*release_case("fall_glitch_after"))
    assert clean == pytest.approx(0.04 * (1 - 0.02 / 5.7) / 1.92, abs=1e-3)
    assert late == pytest.approx(1.0, abs=1e-3)
    assert glitch == pytest.approx(0.5 / 1.4875, abs=2e-3)


def test_reset_window_delay():
    time, rail, nrst = release_case("fall_fast_late")
    assert waveform.reset_window_max(time, rail, nrst, delay=1e-6) == pytest.approx(0.02, abs=1e-3)
    assert waveform.reset_window_max(time, rail, nrst) == pytest.approx(1.0, abs=1e-3)


def _two_bumps(first, second):
    time = np.linspace(0, 10e-6, 10001)
    rail = 2.5 - 0.15e6 * time
    nrst = np.zeros_like(time)
    for start, height in ((4.8e-6, first), (6.8e-6, second)):
        bump = (time > start) & (time < start + 0.1e-6)
        nrst[bump] = height * rail[bump]
    return time, rail, nrst


def test_reset_window_picks_the_highest_in_both_orders():
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        time, rail, nrst = _two_bumps(first, second)
        nrst[time < 1e-6] = rail[time < 1e-6]
        assert waveform.reset_window_max(time, rail, nrst) == pytest.approx(0.3)


def test_reset_window_bumps_outside_the_window_do_not_count():
    time = np.linspace(0, 10e-6, 10001)
    rail = np.clip(2.5 - 0.25e6 * time, 0.2, None)
    nrst = np.where((time < 1.9e-6) | (time > 7e-6), rail, 0.0)
    assert waveform.reset_window_max(time, rail, nrst) == pytest.approx(0.0)


def test_reset_window_needs_a_fall_and_a_window():
    time, rail, nrst = release_case("release_clean")
    with pytest.raises(waveform.WaveformError):
        waveform.reset_window_max(time, rail, nrst)
    time, rail, nrst = release_case("fall_fast_late")
    with pytest.raises(waveform.WaveformError):
        waveform.reset_window_max(time, rail, nrst, delay=10e-6)


def test_after_needs_the_start_inside_the_run():
    time, rail, nrst = release_case("fall_clean")
    kept, (rail_after, _) = waveform.after(time, (rail, nrst), 2e-6)
    assert kept[0] == pytest.approx(2e-6) and rail_after[0] == pytest.approx(2.5)
    with pytest.raises(waveform.WaveformError):
        waveform.after(time, (rail, nrst), 20e-6)
