import numpy as np
import pytest

from conftest import CASES
from mahpor import stress


def _listing():
    return (CASES / "listing_small.lst").read_text()


def test_devices_found_with_terminals():
    found = stress.devices(_listing())
    assert ("hv", "n.xdut.xm1.nsg13_hv_nmos", ("vrail", "gate", "0", "0")) in found
    assert ("npn", "q.xdut.xq1.qnpn13g2", ("coll", "base", "emit")) in found
    assert [kind for kind, _, _ in found].count("npn") == 2
    assert not any(name.startswith("n.xdut.xr1") for _, name, _ in found)


def test_nets_exclude_ground_and_internal_nodes():
    nets = stress.nets(stress.devices(_listing()))
    assert "0" not in nets
    assert "xdut.xq1.s1" not in nets
    assert {"vrail", "gate", "mid", "coll", "coll2", "emit", "base"} == set(nets)


def _waves(length=5, **levels):
    return {f"v({name})": np.full(length, value, dtype=float) for name, value in levels.items()}


@pytest.mark.parametrize("first, second", [(1.2, 1.4), (1.4, 1.2)])
def test_vce_picks_the_worst_in_either_order(first, second):
    found = stress.devices(_listing())
    waves = _waves(vrail=2.0, gate=1.0, mid=1.5, base=0.8, emit=0.2,
                   coll=0.2 + first, coll2=second)
    vce, device, _, _ = stress.maxima(found, waves)
    assert vce == pytest.approx(max(first, second))
    assert device == ("q.xdut.xq1.qnpn13g2" if first > second else "q.xdut.xq2.qnpn13g2")


def test_vce_sign_collector_minus_emitter():
    found = [("npn", "q.a", ("c", "b", "e"))]
    waves = _waves(c=0.5, b=1.0, e=1.7)
    vce, _, hv, _ = stress.maxima(found, waves)
    assert vce == pytest.approx(-1.2)
    assert hv is None


def test_hv_takes_magnitude_and_peak_in_time():
    found = [("hv", "n.a", ("d", "g", "s", "b"))]
    waves = {"v(d)": np.array([0.0, 0.5, 0.1]), "v(g)": np.array([0.0, 0.0, 3.1]),
             "v(s)": np.zeros(3), "v(b)": np.array([0.0, -0.4, 0.0])}
    _, _, hv, where = stress.maxima(found, waves)
    assert hv == pytest.approx(3.1)
    assert where.endswith("gs") or where.endswith("gb")


def test_hv_picks_the_worst_of_two_devices_in_either_order():
    for order in (1, -1):
        found = [("hv", "n.a", ("a", "a", "0", "0")), ("hv", "n.b", ("b", "b", "0", "0"))][::order]
        _, _, hv, where = stress.maxima(found, _waves(a=2.0, b=3.0))
        assert hv == pytest.approx(3.0)
        assert where.startswith("n.b")


def test_missing_net_fails():
    found = stress.devices(_listing())
    with pytest.raises(stress.StressError):
        stress.maxima(found, _waves(vrail=2.0))


def test_empty_circuit_fails():
    with pytest.raises(stress.StressError):
        stress.maxima([], {})


def test_wrong_terminal_count_fails():
    text = "   5 : n.x.m1.nsg13_hv_nmos a b c x.m1:sg13g2_hv_nmos_psp w=1u\n"
    with pytest.raises(stress.StressError):
        stress.devices(text)


def test_saves_script(tmp_path):
    listing = tmp_path / "devices.lst"
    listing.write_text(_listing())
    script = tmp_path / "saves.ctl"
    assert stress.main(["stress.py", "saves", str(listing), str(script)]) == 0
    text = script.read_text()
    assert text.startswith("*ng_script\n")
    assert "v(coll2)" in text and "v(0)" not in text


def test_saves_script_refuses_empty_listing(tmp_path):
    listing = tmp_path / "devices.lst"
    listing.write_text("   1 : title\n")
    assert stress.main(["stress.py", "saves", str(listing), str(tmp_path / "s.ctl")]) == 1
