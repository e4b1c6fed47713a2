import pytest

from whetra import merge_fingers

NETLIST = """* extracted
.subckt pair d g s vdd vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=6 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=6 w=6 l=0.15
X2 vdd vdd d vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=6 as=1 ps=6 w=5.6 l=0.15
X3 d vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 d vss 1.5f
.ends pair
"""


def test_fingers_on_the_same_nets_become_one_device():
    text = merge_fingers.merge(NETLIST)
    devices = [line for line in text.splitlines() if line.startswith("Xm")]
    assert len(devices) == 2
    pair = [line for line in devices if "nfet_01v8 " in line][0]
    assert pair.split()[1:5] == ["d", "g", "s", "vss"]
    assert "m=2" in pair
    # Drain and source are put in one order with their own diffusion.
    assert "ad=1 " in pair and "as=2.5 " in pair and "pd=6 " in pair and "ps=7.5 " in pair


def test_other_lines_are_kept():
    text = merge_fingers.merge(NETLIST)
    assert "X3 d vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text
    assert "C0 d vss 1.5f" in text
    assert text.index("Xm0") < text.index(".ends pair")


def test_resistance_extraction_is_refused():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("C0 d vss 1.5f", "R0 d d__1 0.5"))


def test_resistor_devices_are_kept():
    text = merge_fingers.merge(NETLIST.replace(
        "C0 d vss 1.5f", "R7 vdd g sky130_fd_pr__res_generic_l1 w=2.4 l=11\n"
                         "Rfloat0 stub 0 1e15\nC0 d vss 1.5f"))
    assert "R7 vdd g sky130_fd_pr__res_generic_l1 w=2.4 l=11" in text
    assert "Rfloat0 stub 0 1e15" in text
    assert len([line for line in text.splitlines() if line.startswith("Xm")]) == 2


def test_unknown_parameter_is_refused():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("w=5.6", "w=5.6 nf=2"))


def test_missing_netlist_is_an_error(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
