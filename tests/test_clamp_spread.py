import numpy as np
import pytest

from conftest import ROOT  # noqa: F401  (puts the project on the path)
from tools import clamp_spread

LOG = """Circuit: * run at tt, 2.5 v, 27 c
No. of Data Rows : 1
rail_v = 2.9094267982e+00
shunt_ua = 5.4636679972e+00
fc                  =  1.120844e+06
pm_deg = 6.5033700000e+01
clamp_reset_v = 2.7958183601e+00
v(hysg) = 2.7958183573e+00
"""


def write_runs(runs, corner="tt", feed="10u", samples=3, log=LOG):
    for sample in range(1, samples + 1):
        folder = runs / "spec" / "limiter_loop" / f"{corner}_cext_0.0_ifeed_{feed}_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
    return runs


# PARSING
def test_figure_reads_both_states():
    assert clamp_spread.figure(LOG, "rail_v") == pytest.approx(2.9094267982)
    assert clamp_spread.figure(LOG, "clamp_reset_v") == pytest.approx(2.7958183601)


@pytest.mark.parametrize("log", [
    LOG.replace("clamp_reset_v = 2.7958183601e+00\n", ""),       # run stopped before the reset state
    LOG.replace("2.7958183601e+00", "nan"),                         # failed operating point
    LOG.replace("2.7958183601e+00", "2.79581-3"),                   # garbled number
    LOG.replace("clamp_reset_v = 2.7958183601e+00", "clamp_reset_v ="),
    LOG + "clamp_reset_v = 2.80\n",                                 # printed twice
])
def test_figure_rejects_missing_or_garbled(log):
    with pytest.raises(clamp_spread.SpreadError):
        clamp_spread.figure(log, "clamp_reset_v")


def test_read_samples_collects_every_sample(tmp_path):
    values = clamp_spread.read_samples(write_runs(tmp_path), "tt", "10u", samples=3)
    assert values["rail_v"] == pytest.approx([2.9094267982] * 3)
    assert values["clamp_reset_v"] == pytest.approx([2.7958183601] * 3)


def test_read_samples_fails_on_a_missing_sample(tmp_path):
    write_runs(tmp_path, samples=2)
    with pytest.raises(clamp_spread.SpreadError):
        clamp_spread.read_samples(tmp_path, "tt", "10u", samples=3)


def test_read_samples_fails_on_a_missing_log(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "spec" / "limiter_loop" / "tt_cext_0.0_ifeed_10u_sample_2" / "run.log").unlink()
    with pytest.raises(clamp_spread.SpreadError):
        clamp_spread.read_samples(tmp_path, "tt", "10u", samples=3)


def test_read_samples_names_every_failed_sample(tmp_path):
    write_runs(tmp_path)
    folder = tmp_path / "spec" / "limiter_loop"
    (folder / "tt_cext_0.0_ifeed_10u_sample_1" / "run.log").write_text(
        "rail_v = 9.7786795069e-01\nError: the operating point is not at the clamp\n")
    (folder / "tt_cext_0.0_ifeed_10u_sample_3" / "run.log").write_text(
        LOG.replace("2.7958183601e+00", "2.79.5"))
    with pytest.raises(clamp_spread.SampleError) as caught:
        clamp_spread.read_samples(tmp_path, "tt", "10u", samples=3)
    samples = [sample for sample, _ in caught.value.failures]
    assert samples == [1, 3]
    assert "not at the clamp (rail_v = 0.9779 V)" in caught.value.failures[0][1]


def test_read_samples_fails_on_a_transient_fallback(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "spec" / "limiter_loop" / "tt_cext_0.0_ifeed_10u_sample_2" / "run.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\n" + LOG)
    with pytest.raises(clamp_spread.SampleError) as caught:
        clamp_spread.read_samples(tmp_path, "tt", "10u", samples=3)
    assert caught.value.failures == [
        (2, "operating point from the transient fallback (rail_v = 2.9094 V)")]


def test_read_samples_fails_on_extra_samples(tmp_path):
    write_runs(tmp_path, samples=4)
    with pytest.raises(clamp_spread.SpreadError):
        clamp_spread.read_samples(tmp_path, "tt", "10u", samples=3)


# STATISTICS
def test_spread_known_answer():
    # sample sigma of 2.8, 2.9, 3.0 is exactly 0.1
    summary = clamp_spread.spread([3.0, 2.8, 2.9])
    assert summary["mean"] == pytest.approx(2.9)
    assert summary["sigma"] == pytest.approx(0.1)
    assert summary["low"] == pytest.approx(2.6)
    assert summary["high"] == pytest.approx(3.2)
    assert (summary["min"], summary["max"], summary["n"]) == (2.8, 3.0, 3)


@pytest.mark.parametrize("values", [[2.9], [2.9, np.nan, 3.0], []])
def test_spread_rejects_too_few_or_invalid(values):
    with pytest.raises(clamp_spread.SpreadError):
        clamp_spread.spread(values)


@pytest.mark.parametrize("low, high, expected", [
    (2.80, 2.95, 0.05),     # low edge tighter
    (2.85, 3.00, 0.05),     # high edge tighter
    (2.70, 2.95, -0.05),    # fails low
    (2.85, 3.10, -0.05),    # fails high
])
def test_margin_takes_the_tighter_edge(low, high, expected):
    assert clamp_spread.margin({"low": low, "high": high}) == pytest.approx(expected)


def test_report_lists_failed_runs_without_a_statistic():
    error = clamp_spread.SampleError("ss_cold", "10u", [(8, "the operating point is not at the clamp")])
    good = clamp_spread.spread([2.89, 2.90, 2.91])
    results = {("ss_cold", "10u"): error, ("ss_cold", "3.5m"): {"rail_v": good, "clamp_reset_v": good}}
    text = clamp_spread.report(results, "abc1234", "build/clamp_spread")
    assert "- ss_cold, ifeed 10 uA, 1 of 40 runs" in text
    assert "| 8 | the operating point is not at the clamp |" in text
    assert "holds in every case that has a statistic" in text


def test_report_names_a_failing_window():
    good = clamp_spread.spread([2.89, 2.90, 2.91])
    bad = clamp_spread.spread([2.70, 2.80, 2.90])
    results = {("tt", "10u"): {"rail_v": good, "clamp_reset_v": bad}}
    text = clamp_spread.report(results, "abc1234", "build/clamp_spread")
    assert "- tt, ifeed 10 uA, reset asserted" in text
    assert "- tt, ifeed 10 uA, reset released" not in text
    assert "| released |" in text and "| holds |" in text and "| fails |" in text
