import pytest

from whetra import bank_junction
from whetra.function import BenchError

NETLIST = """.subckt bank node b0 b1 b2 b3 vdd vss
X0 vss g0 d0 well_a sky130_fd_pr__nfet_01v8 ad=2.8 pd=18.66 as=1.49 ps=9.35 w=9.02 l=0.15
X1 vss g1 d1 well_b sky130_fd_pr__nfet_01v8 ad=2.8 pd=18.66 as=1.49 ps=9.35 w=9.02 l=0.15
X2 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
.ends bank
"""


def test_one_diode_a_well():
    text = bank_junction.with_junctions(NETLIST, 86.0, 38.0, 2)
    diodes = [line for line in text.splitlines() if line.startswith("xjunction")]
    assert [line.split()[1] for line in diodes] == ["well_a", "well_b"]
    assert all("area=86.000 perim=38.000" in line for line in diodes)
    assert text.index("xjunction1") < text.index(".ends bank")


def test_count_mismatch_is_refused():
    with pytest.raises(BenchError):
        bank_junction.with_junctions(NETLIST, 86.0, 38.0, 3)


def test_missing_end_is_refused():
    with pytest.raises(BenchError):
        bank_junction.with_junctions(NETLIST.replace(".ends bank", ""), 86.0, 38.0, 2)


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(BenchError):
        bank_junction.islands(tmp_path / "absent.gds")
