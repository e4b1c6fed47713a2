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
    step1, step2 = function.steps_from_best_minus_3(values, 7)
    assert step1 == pytest.approx(0.015)
    assert step2 == pytest.approx(0.009)


@pytest.mark.parametrize("best", [0, 1, 2])
def test_steps_refuse_a_best_code_below_3(best):
    with pytest.raises(function.BenchError, match="three codes below"):
        function.steps_from_best_minus_3([0.0] * 16, best)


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
