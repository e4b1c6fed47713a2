import importlib.util
import sys
from pathlib import Path

import pytest

# flow/ is no package, and the import must leave no cache behind in it
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
cached = sys.dont_write_bytecode
sys.dont_write_bytecode = True
spec.loader.exec_module(flow)
sys.dont_write_bytecode = cached

DRC = """violation type: Metal Spacing
\tsrcs: net:_017_ net:_092_
\tbbox = (12.7200, 52.4600) - (12.7350, 52.6450) on Layer met1
violation type: Short
\tsrcs: net:track_b_q net:VSS
\tbbox = (15.7200, 56.9350) - (15.8000, 57.3050) on Layer met2
violation type: Metal Spacing
\tsrcs: net:deciding
\tbbox = (39.1850, 39.7250) - (39.4750, 39.8200) on Layer met1
"""

ANTENNA = """Net: net12
  Pin:   _131_/A (sky130_fd_sc_hd__inv_1)
    Layer: met1
      Partial area ratio:    0.10
      Required ratio:    0.00 (Gate area) 
      Partial area ratio:  412.50
      Required ratio:  400.00 (Side area) (VIOLATED)
      Cumulative area ratio:  412.60
      Required ratio:    0.00 (Cumulative side area) 

Net: cmp
  Pin:   input1/A (sky130_fd_sc_hd__buf_2)
    Layer: met3
      Partial area ratio:  450.00
      Required ratio:  400.00 (Side area) (VIOLATED)

"""

SETUP_OUTPUT = "flow-sta: slack max 26.2239 cal_code[0] (output setup)"
SETUP_RECOVERY = "flow-sta: slack max 37.6507 state[0]$_DFF_PN1_/SET_B (recovery)"
HOLD_REMOVAL = "flow-sta: slack min 0.5402 state[3]$_DFF_PN0_/RESET_B (removal)"
HOLD_DATA = "flow-sta: slack min -0.0120 state[2]$_DFF_PN0_/D (hold)"
COUNTS = """flow-sta: max_slew_violations = 2
flow-sta: max_capacitance_violations = 1
flow-sta: unrouted_nets = 0
flow-sta: routed = 1
flow-sta: placement_legal = 1"""


def sta_log(*lines):
    return "\n".join(["OpenROAD 26Q2", "[INFO ODB-0227] LEF file: merged.lef", *lines, COUNTS, ""])


def corner(**changes):
    figures = {"max_slew_violations": 0, "max_capacitance_violations": 0, "unrouted_nets": 0,
               "routed": 1, "placement_legal": 1}
    return {**figures, **changes}


# DRC REPORT
def test_drc_report_count():
    assert flow.count_drc_report(DRC) == 3


def test_drc_report_empty_is_clean():
    assert flow.count_drc_report("") == 0


@pytest.mark.parametrize("text", [
    DRC + "Number of violations = 3\n",
    "\tsrcs: net:deciding\n",
    DRC.replace("bbox = (12.7200", "bbox = 12.7200"),
])
def test_drc_report_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.count_drc_report(text)


# ANTENNA REPORT
def test_antenna_report_count():
    assert flow.count_antenna_report(ANTENNA) == 2


def test_antenna_report_empty_is_clean():
    assert flow.count_antenna_report("\n") == 0


@pytest.mark.parametrize("text", [
    ANTENNA + "Number of nets violated: 2\n",
    "  Pin:   input1/A (sky130_fd_sc_hd__buf_2)\n",
    ANTENNA.replace(" (VIOLATED)", ""),
])
def test_antenna_report_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.count_antenna_report(text)


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# TIMING LOG
def test_sta_log_figures():
    figures = flow.parse_sta_log(sta_log(SETUP_OUTPUT, SETUP_RECOVERY, HOLD_REMOVAL, HOLD_DATA))
    assert figures["setup_ns"] == pytest.approx(26.2239)
    assert figures["hold_ns"] == pytest.approx(-0.0120)
    assert figures["max_slew_violations"] == 2
    assert figures["max_capacitance_violations"] == 1


def test_sta_log_worst_in_either_order():
    figures = flow.parse_sta_log(sta_log(HOLD_DATA, HOLD_REMOVAL, SETUP_RECOVERY, SETUP_OUTPUT))
    assert figures["setup_ns"] == pytest.approx(26.2239)
    assert figures["hold_ns"] == pytest.approx(-0.0120)


@pytest.mark.parametrize("text", [
    sta_log(SETUP_OUTPUT, HOLD_DATA).replace("flow-sta: unrouted_nets = 0\n", ""),
    sta_log(SETUP_OUTPUT, HOLD_DATA, "flow-sta: routed = 1"),
    sta_log(SETUP_OUTPUT),
    sta_log(SETUP_OUTPUT, HOLD_DATA, "flow-sta: slack min INF state[2]$_DFF_PN0_/D (hold)"),
    sta_log(SETUP_OUTPUT, HOLD_DATA).replace("routed = 1", "routed = 0"),
    "",
])
def test_sta_log_incomplete_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.parse_sta_log(text)


# VIOLATION TOTAL
def test_violations_add_up():
    assert flow.count_violations(2, 1, [corner(max_slew_violations=3), corner(max_capacitance_violations=1)]) == 7


def test_unrouted_nets_worst_in_either_order():
    assert flow.count_violations(0, 0, [corner(unrouted_nets=4), corner(unrouted_nets=1)]) == 4
    assert flow.count_violations(0, 0, [corner(unrouted_nets=1), corner(unrouted_nets=4)]) == 4


def test_illegal_placement_counts():
    assert flow.count_violations(0, 0, [corner(placement_legal=0), corner()]) == 1
    assert flow.count_violations(0, 0, [corner(), corner(placement_legal=0)]) == 1


# COMMAND LINE
@pytest.mark.parametrize("argv", [["--bogus"], ["--minutes", "0"], ["--minutes", "ten"]])
def test_bad_arguments(argv):
    with pytest.raises(SystemExit) as stop:
        flow.main(argv)
    assert stop.value.code == 2


def test_work_folder_in_flow_refused():
    with pytest.raises(SystemExit):
        flow.main(["--work", str(SCRIPT.parent / "scratch")])
