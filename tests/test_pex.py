import pytest

from conftest import ROOT  # noqa: F401  (puts the project on the path)
from tools import pex

NETLIST = """* brokaw, extracted by Magic
.subckt brokaw VRAIL VSS TAPM
X1 c1 TAPM e1 VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 c2 TAPM e2 VSS npn13g2 nx=8
X4 q VSS cap_cmim l=5u w=5u
C1 c1 VSS 2.5f
.ends
"""

# one rppd bar from la to net_20_n0_5, its body net_20_0 held by Rfloat
BAR = """.subckt brokaw VRAIL VSS
X0 la net_20_n0_5 VSS rppd l=50u w=0.5u b=0
X1 VRAIL la VSS VSS sg13_hv_nmos w=2u l=1u
Cw0 VSS net_20_0 8e-15
Cw1 q net_20_0 2e-15
Cw2 la VSS 1e-15
Rfloat0 net_20_0 0 1e15
.ends
"""
BAR_MAGIC = """.subckt flat
X0 a_7_9# a_4000_n100# label1x rppd l=50u w=0.5u
X1 label0x a_7_9# label1x label1x sg13_hv_nmos w=2u l=1u
.ends
"""
BAR_EXT = ('device rsubckt rppd 4000 0 4001 1 w=100 l=10000 "label1x" "a_4000_0#" 0 0 '
           '"a_7_9#" 100 8600,372 "a_4000_n100#" 100 8600,372\n')


def test_selft_off_and_shorted_dummy_dropped():
    text, kept, dropped, *_ = pex.convert(NETLIST)
    lines = text.splitlines()
    assert (kept, dropped) == (2, 1)
    assert "X1 c1 TAPM e1 VSS npn13g2 nx=1 selft=0" in lines
    assert "X3 c2 TAPM e2 VSS npn13g2 nx=8 selft=0" in lines
    assert not any(line.startswith("X2 ") for line in lines)
    assert "X4 q VSS cap_cmim l=5u w=5u" in lines and "C1 c1 VSS 2.5f" in lines


def test_device_with_two_nets_is_kept():
    text, kept, dropped, *_ = pex.convert(".subckt a VSS B\nX9 B VSS VSS VSS npn13g2 nx=1\n.ends\n")
    assert (kept, dropped) == (1, 0)


def test_magic_names():
    assert pex.magic_to_net("a_4000_n100#") == "net_20_n0_5"
    assert pex.magic_to_net("a_16400_10000#") == "net_82_50"
    assert pex.magic_to_net("label1x") is None


def test_body_to_substrate_dropped_and_coupling_split():
    text, _, _, bodies, moved, removed, _ = pex.convert(BAR, BAR_EXT, BAR_MAGIC)
    lines = text.splitlines()
    assert bodies == 1
    assert removed == pytest.approx(8e-15) and moved == pytest.approx(2e-15)
    assert "Cw1_0 q la 1e-15" in lines and "Cw1_1 q net_20_n0_5 1e-15" in lines
    assert "Cw2 la VSS 1e-15" in lines
    assert not any("net_20_0" in line for line in lines)


@pytest.mark.parametrize("garbled", [
    "* no subcircuit\nX1 a b c d npn13g2\n",
    ".subckt a x\nX1 a b c d npn13g2 selft=1\n.ends\n",
    ".subckt a x\nX1 a b c d npn13g2\n+ nx=2\n.ends\n",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(pex.NetlistError):
        pex.convert(garbled)


def test_floating_net_that_is_no_body_fails():
    with pytest.raises(pex.NetlistError):
        pex.convert(BAR.replace("net_20_0", "net_30_0"), BAR_EXT, BAR_MAGIC)


def test_devices_out_of_line_fail():
    with pytest.raises(pex.NetlistError):
        pex.convert(BAR, BAR_EXT, BAR_MAGIC.replace("l=50u w=0.5u", "l=40u w=0.5u"))


def test_missing_extraction_fails(tmp_path):
    assert pex.main(["brokaw", "--source", str(tmp_path), "--out", str(tmp_path / "out")]) == 1


CHAIN = """.subckt divider VRAIL VSS TAPL
X1 VSS n1 VSS rhigh l=8.35u w=1u b=0
X2 n1 n2 VSS rhigh l=8.35u w=1u b=0
X3 n2 TAPL VSS rhigh l=8.35u w=1u b=0
X4 TAPL VRAIL VSS rhigh l=8.35u w=1u b=0
X5 TAPL VRAIL VSS rppd l=50u w=0.5u b=0
Cw1 n1 VRAIL 4e-15
Cw2 n2 n1 1e-15
.ends
"""


def test_series_bars_merged_up_to_a_port():
    lines, merged = pex.merge_series(CHAIN.splitlines())
    resistors = [line for line in lines if line.startswith("X")]
    assert merged == 2
    assert "X1 VSS TAPL VSS rhigh l=25.05u w=1u b=0" in resistors
    assert "X4 TAPL VRAIL VSS rhigh l=8.35u w=1u b=0" in resistors
    assert "X5 TAPL VRAIL VSS rppd l=50u w=0.5u b=0" in resistors
    assert "Cw1_0 VSS VRAIL 2e-15" in lines and "Cw1_1 TAPL VRAIL 2e-15" in lines
    assert not any(" n1 " in f" {line} " or " n2 " in f" {line} " for line in lines)


def test_parallel_capacitors_summed_once_per_pair():
    lines = pex.merge_parallel([
        ".subckt a VSS e1 b",
        "C1 VSS e1 2e-15",
        "X1 e1 b VSS rhigh l=8u w=1u b=0",
        "C2 e1 VSS 3f",
        "C3 b e1 1e-16",
        "C4 b b 5e-15",
        ".ends",
    ])
    caps = [line.split()[1:] for line in lines if line.startswith("C")]
    assert caps == [["VSS", "e1", "5e-15"], ["b", "e1", "1e-16"]]
    assert lines[1].startswith("C1 ") and lines[3].startswith("C3 ")
    assert lines[2].startswith("X1 ") and lines[-1] == ".ends"


@pytest.mark.parametrize("garbled", ["C1 a b 2x", "C1 a b 2e-15 m=2", "C1 a b"])
def test_garbled_capacitor_fails(garbled):
    with pytest.raises(pex.NetlistError):
        pex.merge_parallel([garbled])
