import math

import pytest

from whetra import function


def sweep_log(values, extra=""):
    lines = [f"sweep code {code} s21_db {value}" for code, value in enumerate(values)]
    return "noise\n" + "\n".join(lines) + "\n" + extra


def test_best_code_known_answer():
    values = [10.0 + 0.001 * code for code in range(16)]
    assert function.best_code(values) == 15
    assert function.best_code(list(reversed(values))) == 0


def test_best_code_peak_in_the_middle():
    values = [-((code - 6) ** 2) * 1e-4 for code in range(16)]
    assert function.best_code(values) == 6


def test_best_code_tie_takes_lower_code():
    values = [0.0] * 16
    values[4] = values[9] = 1.0
    assert function.best_code(values) == 4


def test_parse_sweep_reads_every_code():
    values = [12.0 + 0.01 * code for code in range(16)]
    assert function.parse_sweep(sweep_log(values)) == pytest.approx(values)


@pytest.mark.parametrize("log", [
    sweep_log([1.0] * 15),
    sweep_log([1.0] * 16, "sweep code 3 s21_db 2.0\n"),
    sweep_log([1.0] * 15 + ["nan"]),
    "sweep code 0 s21_db abc\n",
    "",
])
def test_parse_sweep_rejects_missing_or_garbled(log):
    with pytest.raises(function.BenchError):
        function.parse_sweep(log)


def test_parse_figures():
    figures = function.parse_figures("move2_cycle = 7\nx\npower_mw = 11.2\n")
    assert figures == {"move2_cycle": 7.0, "power_mw": 11.2}


def test_parse_figures_rejects_garbled_value():
    with pytest.raises(function.BenchError):
        function.parse_figures("power_mw = 1.2.3\n")


def test_prepare_sets_parameter_and_models(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include circuit/whetra.spice\n.param start_code=0\n.end\n")
    text = function.prepare(deck, "/h.spice", "/n.spice", 1.62, {"start_code": 5})
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert ".include /h.spice" in lines and ".include /n.spice" in lines
    assert ".param vdd=1.62" in lines
    assert ".param start_code=5" in lines and ".param start_code=0" not in lines


def test_prepare_rejects_missing_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include circuit/whetra.spice\n.end\n")
    with pytest.raises(function.BenchError):
        function.prepare(deck, "/h", "/n", 1.8, {"start_code": 5})


# STEPS, NULL RUN

def test_steps_from_best_minus_3_known_answer():
    values = [0.0] * 16
    values[4], values[5], values[6], values[7] = 12.000, 12.015, 12.024, 12.028
    step1, step2 = function.steps_from_start(values, function.start_below_best(7))
    assert step1 == pytest.approx(0.015)
    assert step2 == pytest.approx(0.009)


@pytest.mark.parametrize("best", [0, 1])
def test_start_refuses_a_best_code_below_2(best):
    with pytest.raises(function.BenchError, match="two moves"):
        function.start_below_best(best)


def test_null_share_both_orders():
    assert function.null_share(1.0, 8.0) == pytest.approx(0.125)
    assert function.null_share(-1.0, 8.0) == pytest.approx(0.125)
    assert function.null_share(8.0, 1.0) == pytest.approx(8.0)


def test_null_share_is_negative_when_the_held_difference_is_wrong():
    assert function.null_share(1.0, -4.0) < 0
    assert function.null_share(1.0, 0.0) < 0


def test_null_run_holds_the_bank_and_replays_the_decisions(tmp_path):
    lines = function.calibration_lines(null=True)
    text = function.prepare(function.CALIBRATION_DECK, "/h.spice", "/n.spice", 1.8,
                            {"start_code": 5}, lines)
    assert "held0 held1 held2 held3 track_a" in text
    assert "code0 code1 code2 code3 track_a" not in text
    assert "ain [clk rst_n replay s3" in text
    assert function.calibration_lines(null=False) == {}


def test_start_is_three_codes_below_the_best_code():
    assert function.start_below_best(4) == 1
    assert function.start_below_best(12) == 9


def test_start_stops_at_code_zero_while_two_moves_remain():
    assert function.start_below_best(2) == 0
    with pytest.raises(function.BenchError):
        function.start_below_best(1)


def test_steps_walk_up_from_the_start_code():
    s21 = [10.0 + 0.01 * code for code in range(16)]
    s21[1] = 10.05
    first, second = function.steps_from_start(s21, 0)
    assert first == pytest.approx(0.05)
    assert second == pytest.approx(-0.03)
    with pytest.raises(function.BenchError):
        function.steps_from_start(s21, 14)


# ANTENNA

def test_antenna_impedance_at_vswr_2():
    assert function.antenna_impedance(0) == pytest.approx(100)
    assert function.antenna_impedance(180) == pytest.approx(25)
    assert abs((function.antenna_impedance(90) - 50) / (function.antenna_impedance(90) + 50)) \
        == pytest.approx(1 / 3)


def test_antenna_lines_keep_the_available_power():
    lines, resistance = function.antenna_lines(0)
    assert resistance == pytest.approx(100)
    assert lines[function.SOURCE_LINE] == "rsrc tone rf_in 100"
    emf = float(lines[function.EMF_LINE].split("=")[1])
    assert emf ** 2 / (8 * resistance) == pytest.approx(1e-6, rel=1e-5)


@pytest.mark.parametrize("phase, element", [(90, "lsrc"), (270, "csrc")])
def test_antenna_lines_give_the_reactance(phase, element):
    lines, _ = function.antenna_lines(phase)
    source = lines[function.SOURCE_LINE].splitlines()
    assert source[1].startswith(element)
    impedance = function.antenna_impedance(phase)
    value = float(source[1].split()[-1])
    omega = 2 * math.pi * function.ANTENNA_FREQ
    reactance = omega * value if element == "lsrc" else -1 / (omega * value)
    assert reactance == pytest.approx(impedance.imag, rel=1e-5)



def test_capacitive_antenna_keeps_a_dc_path():
    lines, _ = function.antenna_lines(225)
    assert lines[function.SOURCE_LINE].splitlines()[2] == "rleak rf_antenna rf_in 1g"


def test_antenna_needs_a_real_vswr():
    with pytest.raises(function.BenchError):
        function.antenna_impedance(45, vswr=0.5)
    with pytest.raises(function.BenchError):
        function.antenna_impedance(float("nan"))


def test_antenna_phase_needs_a_start_code(capsys):
    with pytest.raises(SystemExit):
        function.main(["--antenna-phase", "225"])
    assert "--start-code" in capsys.readouterr().err
