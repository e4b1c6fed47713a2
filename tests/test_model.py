import cmath
import math

import pytest

from whetra import logic, model


def sweep_log(rows):
    return "\n".join(f"sweep code {code} s21 {s21} s11 -20 nf 3.5 tank {tank} s21_phase -120.5 "
                     f"s11_phase 35"
                     for code, (s21, tank) in enumerate(rows))


# SWEEP

def test_sweep_reads_every_code():
    rows = [(12.0 + 0.01 * code, 8.0 + code) for code in range(16)]
    table = model.parse_sweep("noise\n" + sweep_log(rows) + "\nmore noise")
    assert table[5] == (12.05, -20.0, 3.5, 13.0, -120.5, 35.0)
    assert len(table) == 16


def test_sweep_without_phases_is_not_read():
    text = "\n".join(f"sweep code {code} s21 12 s11 -20 nf 3.5 tank 8" for code in range(16))
    with pytest.raises(model.BenchError, match="not 0 to 15"):
        model.parse_sweep(text)


def test_sweep_with_a_phase_beyond_half_a_turn_fails():
    text = sweep_log([(12.0, 8.0)] * 16).replace("s11_phase 35", "s11_phase 270", 1)
    with pytest.raises(model.BenchError, match="phase"):
        model.parse_sweep(text)


def test_model_lines_keep_four_figures():
    text = "\n".join(f"model code {code} s21 12 s11 -20 nf 3.5 tank 8" for code in range(16))
    assert model.parse_sweep(text, model.MODEL_LINE)[3] == (12.0, -20.0, 3.5, 8.0)


def test_sweep_with_a_missing_code_fails():
    rows = [(12.0, 8.0)] * 16
    text = "\n".join(line for line in sweep_log(rows).splitlines() if "code 7 " not in line)
    with pytest.raises(model.BenchError, match="not 0 to 15"):
        model.parse_sweep(text)


def test_sweep_with_a_garbled_figure_fails():
    text = sweep_log([(12.0, 8.0)] * 16).replace("s21 12.0", "s21 nan", 1)
    with pytest.raises(model.BenchError):
        model.parse_sweep(text)


def test_sweep_with_a_repeated_code_fails():
    text = sweep_log([(12.0, 8.0)] * 16) + "\n" + sweep_log([(1.0, 1.0)] * 4).splitlines()[3]
    with pytest.raises(model.BenchError, match="bad sweep line"):
        model.parse_sweep(text)


def test_best_code_in_both_orders():
    rising = [float(code) for code in range(16)]
    assert model.best_code(rising) == 15
    assert model.best_code(rising[::-1]) == 0
    assert model.best_code([1.0] * 16) == 0


# ANTENNA

def series_two_port(impedance):
    """S11 and S21 of a series impedance between two 50 ohm ports."""
    return impedance / (impedance + 100), 100 / (impedance + 100)


def test_vswr_two_is_a_third():
    assert model.reflection(2.0) == pytest.approx(1 / 3)
    assert model.reflection(1.0) == 0.0
    with pytest.raises(model.BenchError):
        model.reflection(0.5)


@pytest.mark.parametrize("phase, impedance", [(0, 100), (90, 40 + 30j), (180, 25), (270, 40 - 30j)])
def test_antenna_impedance_at_vswr_two(phase, impedance):
    assert model.antenna_impedance(1 / 3, phase) == pytest.approx(impedance)


@pytest.mark.parametrize("phase", model.ANTENNA_PHASES)
def test_antenna_elements_give_the_impedance_at_the_frequency(phase):
    resistance, inductance, capacitance = model.antenna_elements(1 / 3, phase)
    omega = 2 * math.pi * model.FREQUENCY
    assert inductance > 0 and capacitance > 0
    built = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))
    assert built == pytest.approx(model.antenna_impedance(1 / 3, phase), abs=1e-9)


def test_antenna_elements_use_an_inductor_or_a_capacitor():
    omega = 2 * math.pi * model.FREQUENCY
    _, inductance, capacitance = model.antenna_elements(1 / 3, 90)
    assert inductance == pytest.approx(30 / omega, rel=1e-3)
    assert capacitance == model.SPARE_CAPACITANCE
    _, inductance, capacitance = model.antenna_elements(1 / 3, 270)
    assert capacitance == pytest.approx(1 / (30 * omega), rel=1e-3)
    assert inductance == model.SPARE_INDUCTANCE


@pytest.mark.parametrize("magnitude, phase", [(1.0, 0), (1.2, 90), (-0.1, 0), (0.3, math.nan)])
def test_antenna_that_is_not_passive_fails(magnitude, phase):
    with pytest.raises(model.BenchError, match="not passive"):
        model.antenna_impedance(magnitude, phase)
    with pytest.raises(model.BenchError, match="not passive"):
        model.transducer_gain_db(12.0, -20.0, 0.0, magnitude, phase)


def test_matched_antenna_gives_s21():
    assert model.transducer_gain_db(11.5, -15.0, 72.0, 0.0, 135.0) == pytest.approx(11.5)
    assert model.wave_scale(-15.0, 72.0, 0.0, 135.0) == pytest.approx(1.0)


def test_conjugate_antenna_gives_the_mismatch_back():
    s11 = cmath.rect(0.5, math.radians(40))
    gain = model.transducer_gain_db(10.0, 20 * math.log10(0.5), 40.0, 0.5, -40.0)
    assert gain == pytest.approx(10.0 - 10 * math.log10(1 - abs(s11) ** 2))


@pytest.mark.parametrize("phase", model.ANTENNA_PHASES)
@pytest.mark.parametrize("series", [30 + 20j, 10 - 45j])
def test_gain_matches_the_power_into_the_load(phase, series):
    s11, s21 = series_two_port(series)
    source = model.antenna_impedance(1 / 3, phase)
    direct = 4 * source.real * 50 / abs(source + series + 50) ** 2
    gain = model.transducer_gain_db(20 * math.log10(abs(s21)), 20 * math.log10(abs(s11)),
                                    math.degrees(cmath.phase(s11)), 1 / 3, phase)
    assert gain == pytest.approx(10 * math.log10(direct), abs=1e-9)


def antenna_log(gain=lambda code, phase: 11.0 + 0.01 * code, prefix="antenna",
                phases=model.ANTENNA_PHASES):
    return "\n".join(f"{prefix} code {code} phase {phase} gt {gain(code, phase)} tank 2.5"
                     for code in range(16) for phase in phases)


def test_antenna_log_reads_every_code_and_phase():
    table = model.parse_antenna("x\n" + antenna_log(lambda code, phase: code + phase / 1000))
    assert sorted(table) == list(model.ANTENNA_PHASES)
    assert table[270][3] == (3.27, 2.5)
    model_table = model.parse_antenna(antenna_log(prefix="model antenna"), model.MODEL_ANTENNA_LINE)
    assert model_table[45][15] == (11.15, 2.5)


def test_antenna_log_is_not_read_as_the_model_log():
    with pytest.raises(model.BenchError, match="not 0 to 15"):
        model.parse_antenna(antenna_log(), model.MODEL_ANTENNA_LINE)


def test_antenna_log_with_a_missing_phase_fails():
    with pytest.raises(model.BenchError, match="at 315 degrees"):
        model.parse_antenna(antenna_log(phases=model.ANTENNA_PHASES[:-1]))


@pytest.mark.parametrize("extra", ["antenna code 2 phase 45 gt 1 tank 1",
                                   "antenna code 2 phase 30 gt 1 tank 1",
                                   "antenna code 16 phase 45 gt 1 tank 1"])
def test_antenna_log_with_a_stray_line_fails(extra):
    with pytest.raises(model.BenchError, match="bad antenna line"):
        model.parse_antenna(antenna_log() + "\n" + extra)


def test_antenna_log_with_a_garbled_figure_fails():
    with pytest.raises(model.BenchError, match="gain"):
        model.parse_antenna(antenna_log().replace("gt 11.0 ", "gt nan ", 1))
    with pytest.raises(model.BenchError, match="tank amplitude"):
        model.parse_antenna(antenna_log().replace("tank 2.5", "tank 0", 1))


def test_antenna_deck_gets_every_phase():
    lines = model.antenna_compose(1 / 3)
    assert lines["compose phases values 0"] == "compose phases values 0 45 90 135 180 225 270 315"
    resistances = lines["compose resistances values 50"].split()[3:]
    assert float(resistances[0]) == pytest.approx(100) and float(resistances[4]) == pytest.approx(25)
    deck = model.ANTENNA_DECK.read_text()
    for line in lines:
        assert deck.count(line + "\n") == 1


def test_antenna_check_deck_has_an_instance_per_phase():
    deck = model.antenna_check_deck(125, 1.62, 1 / 3)
    assert deck.count("whetra_model antenna_magnitude=0.333333333") == 8
    assert "antenna_phase=315" in deck and "echo model antenna code $&code phase 315" in deck


def test_calibration_deck_carries_the_antenna():
    text = model.calibration_text(1.8, 8, 2e-3, 27, "antenna_90_p", (1 / 3, 90))
    assert f"{model.XMODEL_LINE} antenna_magnitude=0.333333333 antenna_phase=90" in text
    plain = model.calibration_text(1.8, 8, 2e-3, 27, "cal_27_8_p")
    assert "antenna_magnitude" not in plain and model.XMODEL_LINE in plain
    with pytest.raises(model.BenchError, match="not passive"):
        model.calibration_text(1.8, 8, 2e-3, 27, "antenna_90_p", (1.0, 90))


# TABLE

def flat_sweeps(row):
    return {temp: [row] * 16 for temp in model.TABLE_TEMPS}


def test_table_carries_the_phases_and_the_antenna():
    text = model.table_spice(flat_sweeps((12.0, -20.0, 3.5, 8.0, -100.0, 35.0)))
    assert "s11_phase_room=35" in text and "s21_phase_hot=-100" in text
    assert "params: antenna_magnitude=0 antenna_phase=0" in text
    assert text.count("antenna_magnitude={antenna_magnitude} antenna_phase={antenna_phase}") == 16


def test_table_unwraps_phases_about_the_room_value():
    assert model.unwrap([170.0, -175.0, 179.0]) == pytest.approx([-190.0, -175.0, -181.0])
    sweeps = flat_sweeps((12.0, -20.0, 3.5, 8.0, 0.0, -175.0))
    sweeps[-40.0] = [(12.0, -20.0, 3.5, 8.0, 0.0, 170.0)] * 16
    text = model.table_spice(sweeps)
    assert "s11_phase_cold=-190 s11_phase_room=-175" in text


def test_table_without_phases_fails():
    with pytest.raises(model.BenchError, match="both phases"):
        model.table_spice(flat_sweeps((12.0, -20.0, 3.5, 8.0)))


# DETECTOR LAW

def law_levels(gain, up, down, amp0=0.17, rest=1.5):
    levels = []
    for ratio in (1.0, 1.02, 0.98, 1.05, 0.95, 1.0):
        change = amp0 * (ratio - 1)
        swing = up if change > 0 else down
        levels.append((amp0 * ratio, rest + swing * math.tanh(gain * change / swing)))
    return levels


def test_law_recovers_slope_and_swings():
    law = model.fit_law(law_levels(38.0, 0.27, 0.30))
    assert law["gain"] == pytest.approx(38.0, rel=1e-3)
    assert law["up"] == pytest.approx(0.27, rel=1e-3)
    assert law["down"] == pytest.approx(0.30, rel=1e-3)
    assert law["rest"] == pytest.approx(1.5)
    assert law["drift"] == pytest.approx(0.0)


def test_law_swings_follow_their_side():
    law = model.fit_law(law_levels(20.0, 0.40, 0.15))
    assert law["up"] == pytest.approx(0.40, rel=1e-3)
    assert law["down"] == pytest.approx(0.15, rel=1e-3)


def test_inverted_detector_gives_a_negative_slope():
    levels = [(amplitude, 3.0 - det) for amplitude, det in law_levels(38.0, 0.27, 0.27)]
    law = model.fit_law(levels)
    assert law["gain"] == pytest.approx(-38.0, rel=1e-3)


def test_law_with_unequal_end_amplitudes_fails():
    levels = law_levels(38.0, 0.27, 0.30)
    levels[-1] = (levels[-1][0] * 1.01, levels[-1][1])
    with pytest.raises(model.BenchError, match="one amplitude"):
        model.fit_law(levels)


def test_detector_log_needs_every_level():
    lines = [f"level {k} 0.17 1.5" for k in range(5)] + ["tau_det = 7e-08", "tank_pp = 0.34"]
    with pytest.raises(model.BenchError, match="levels"):
        model.parse_detector("\n".join(lines))
    lines.append("level 5 0.17 1.5")
    levels, tau, _ = model.parse_detector("\n".join(lines))
    assert tau == pytest.approx(7e-8) and len(levels) == 6


# NOISE AND TEMPERATURE

def test_decision_noise_adds_in_quadrature():
    assert model.decision_noise_mv(40.0, 0.1, 0.75e-3, 4.0) == pytest.approx(5.0)
    assert model.decision_noise_mv(-40.0, 0.1, 0.75e-3, 4.0) == pytest.approx(5.0)


def test_noise_record_is_seeded_and_steady_at_each_edge():
    first = model.noise_record(7, 3e-3)
    assert first == model.noise_record(7, 3e-3)
    assert first != model.noise_record(8, 3e-3)
    values = [value for _, value in first[2::2]]
    rms = math.sqrt(sum(v * v for v in values) / len(values))
    assert 1.5e-3 < rms < 4.5e-3
    for time, _ in first[1:]:
        phase = (time - model.FIRST_EDGE) % model.PERIOD
        assert abs(phase - model.PERIOD / 2) < 10e-9


def test_parabola_passes_its_points_and_bends():
    values = (1.0, 4.0, 2.0)
    for temp, value in zip(model.TABLE_TEMPS, values):
        assert model.parabola(temp, values) == pytest.approx(value)
    assert model.parabola(76.0, (0.0, 0.0, 0.0)) == 0.0
    assert model.parabola(76.0, values) > 3.0


# TRACE

def trace_text(rows):
    names = ["time"] + list(model.TRACE_SIGNALS)
    lines = [" ".join(names)]
    for row in rows:
        lines.append(" ".join(str(row.get(name, 0.0)) for name in names))
    return "\n".join(lines)


def test_trace_with_a_missing_column_fails():
    text = trace_text([{"time": t * 1e-9} for t in range(20)]).replace("v(cmp)", "v(other)")
    with pytest.raises(model.BenchError, match="columns"):
        model.read_trace(text)


def test_sample_interpolates():
    columns = model.read_trace(trace_text([{"time": t * 1e-9, "v(hold_a)": t} for t in range(20)]))
    assert model.sample(columns, "v(hold_a)", 2.5e-9) == pytest.approx(2.5)
    with pytest.raises(model.BenchError):
        model.sample(columns, "v(hold_a)", 30e-9)


def test_noisy_flips_count_only_turned_decisions():
    decisions = [(1, 1e-3, -2e-3), (2, 1e-3, -0.5e-3), (3, -1e-3, 2e-3), (4, -1e-3, -2e-3)]
    assert model.noisy_flips(decisions, 0.0) == 2
    assert model.noisy_flips(decisions, 5e-3) == 0


# REFERENCE SEARCH

def ramp_decider(rising):
    def decide(code_a, code_b):
        return (code_a > code_b) == rising
    return decide


@pytest.mark.parametrize("start, end, done", [(8, 15, 25), (12, 15, 13), (14, 15, 7), (15, 15, 4),
                                              (0, 9, 28)])
def test_reference_on_a_rising_table(start, end, done):
    (cycles,) = logic.reference(start, ramp_decider(True))
    done_cycle = next(index + 1 for index, state in enumerate(cycles) if state[2])
    assert (cycles[-1][1], done_cycle) == (end, done)


@pytest.mark.parametrize("start, end, done", [(8, 0, 30), (9, 1, 30), (3, 0, 15), (1, 0, 9),
                                              (0, 0, 4), (15, 6, 28)])
def test_reference_on_a_falling_table(start, end, done):
    (cycles,) = logic.reference(start, ramp_decider(False))
    done_cycle = next(index + 1 for index, state in enumerate(cycles) if state[2])
    assert (cycles[-1][1], done_cycle) == (end, done)


def test_reference_first_cycles_from_three_below():
    table = logic.table_peak(7)
    (cycles,) = logic.reference(4, logic.level_decider(table, 4, 0.0))
    assert cycles[0] == (5, 4, 0, logic.TRACK_B)
    assert cycles[3] == (6, 5, 0, logic.TRACK_A)
    assert cycles[6] == (7, 6, 0, logic.TRACK_B)


def test_reference_reverse_probe_tracks_four_cycles():
    table = logic.table_peak(5)
    (cycles,) = logic.reference(8, logic.level_decider(table, 8, 0.0))
    assert cycles[:3] == [(9, 8, 0, logic.TRACK_B)] * 2 + [(9, 8, 0, 0)]
    assert cycles[3:8] == [(7, 8, 0, logic.TRACK_B)] * 4 + [(7, 8, 0, 0)]
    assert cycles[8:11] == [(6, 7, 0, logic.TRACK_A)] * 2 + [(6, 7, 0, 0)]
    assert cycles[-1] == (5, 5, 1, 0) and len(cycles) == 18


def test_reference_turn_at_the_end_tracks_two_cycles():
    (cycles,) = logic.reference(15, ramp_decider(False))
    assert cycles[:4] == [(14, 15, 0, logic.TRACK_B)] * 2 + [(14, 15, 0, 0), (13, 14, 0, logic.TRACK_A)]


def test_check_catches_a_reverse_probe_held_early():
    table = logic.table_peak(5)
    (expected,) = logic.reference(8, logic.level_decider(table, 8, 0.0))
    states = expected + [expected[-1]] * (model.CYCLES - len(expected))
    record = [{"code": code, "cal": cal, "done": done, "track": track, "oos": 0}
              for code, cal, done, track in states]
    assert logic.check(record, expected, model.CYCLES) == []
    record[5]["track"] = 0
    problems = logic.check(record, expected, model.CYCLES)
    assert len(problems) == 1 and problems[0].startswith("cycle 6:")
    with pytest.raises(logic.BenchError, match="record"):
        logic.check(record[:20], expected, model.CYCLES)


def test_reference_ends_by_cycle_30_whatever_the_comparator_says():
    def undecided(code_a, code_b):
        return None
    for start in range(logic.CODES):
        latest = max(len(cycles) for cycles in logic.reference(start, undecided))
        assert latest == (28 if start == 15 else 30)


def test_rtl_summary_needs_both_lines():
    assert logic.parse_rtl_log("x\nunknown outputs: 0\n120 passed, 2 failed\n") == (0, 2)
    with pytest.raises(logic.BenchError):
        logic.parse_rtl_log("unknown outputs: 0\n")
    with pytest.raises(logic.BenchError):
        logic.parse_rtl_log("unknown outputs: 0\n0 passed, 0 failed\n")


def test_reference_branches_on_a_compare_too_close_to_call():
    def undecided_first(code_a, code_b):
        return None if {code_a, code_b} == {8, 9} else code_a < code_b
    records = logic.reference(8, undecided_first)
    assert len(records) == 3
    assert {record[3] for record in records} == {(10, 9, 0, logic.TRACK_A), (7, 8, 0, logic.TRACK_B)}


# PI COIL TOLERANCE

COIL_NETLIST = """.subckt pi_match pi_a gate vss
xlpi pi_a gate coil l=4.8670n q=5 f0=1.8g
.ends pi_match
"""


def test_pi_coil_is_scaled():
    text = model.scale_pi_coil(COIL_NETLIST, 0.9)
    assert "xlpi pi_a gate coil l=4.3803n q=5 f0=1.8g" in text


@pytest.mark.parametrize("factor", [0.2, 2.0, float("nan")])
def test_pi_coil_factor_out_of_range_fails(factor):
    with pytest.raises(model.BenchError):
        model.scale_pi_coil(COIL_NETLIST, factor)


def test_pi_coil_must_be_found_once():
    with pytest.raises(model.BenchError):
        model.scale_pi_coil(COIL_NETLIST.replace("xlpi", "xlp"), 1.1)
