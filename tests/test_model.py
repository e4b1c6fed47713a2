import math

import pytest

from whetra import logic, model


def sweep_log(rows):
    return "\n".join(f"sweep code {code} s21 {s21} s11 -20 nf 3.5 tank {tank}"
                     for code, (s21, tank) in enumerate(rows))


# SWEEP

def test_sweep_reads_every_code():
    rows = [(12.0 + 0.01 * code, 8.0 + code) for code in range(16)]
    table = model.parse_sweep("noise\n" + sweep_log(rows) + "\nmore noise")
    assert table[5] == (12.05, -20.0, 3.5, 13.0)
    assert len(table) == 16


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
    text = sweep_log([(12.0, 8.0)] * 16) + "\nsweep code 3 s21 1 s11 1 nf 1 tank 1"
    with pytest.raises(model.BenchError, match="bad sweep line"):
        model.parse_sweep(text)


def test_best_code_in_both_orders():
    rising = [float(code) for code in range(16)]
    assert model.best_code(rising) == 15
    assert model.best_code(rising[::-1]) == 0
    assert model.best_code([1.0] * 16) == 0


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
