import math
import subprocess
import sys
from pathlib import Path

import pytest

from whetra import match

ROOT = Path(__file__).resolve().parents[1]
PI_NETLIST = ROOT / "circuit" / "pi_match.spice"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "whetra.match", *args], cwd=ROOT,
                          capture_output=True, text=True)


# L-SECTION, 20 TO 50 OHM AT 1.8 GHZ

def test_ideal_section():
    section = match.lsection(20, 50, q_l=None, q_c=None)
    assert section.l == pytest.approx(2.166e-9, rel=0.005)
    assert section.c == pytest.approx(2.166e-12, rel=0.005)


def test_lossy_section_driven_from_50_ohm():
    section = match.lsection(20, 50, q_l=5, q_c=30, driven="high")
    assert section.l == pytest.approx(2.285e-9, rel=0.01)
    assert section.c == pytest.approx(1.756e-12, rel=0.01)


def test_lossy_section_driven_from_20_ohm():
    section = match.lsection(20, 50, q_l=5, q_c=30, driven="low")
    assert section.l == pytest.approx(1.974e-9, rel=0.01)
    assert section.c == pytest.approx(2.668e-12, rel=0.01)


def test_directions_differ():
    # Solving in the wrong direction must not pass for the right one.
    high = match.lsection(20, 50, driven="high")
    low = match.lsection(20, 50, driven="low")
    assert abs(high.l - low.l) / low.l > 0.1
    assert abs(high.c - low.c) / low.c > 0.3


@pytest.mark.parametrize("q_l,q_c", [(None, None), (5, 30), (10, 50), (3, 20)])
@pytest.mark.parametrize("r_low,r_high", [(20, 50), (35, 50), (35, 120), (12, 150)])
def test_sections_present_target_as_two_ports(r_low, r_high, q_l, q_c):
    high = match.lsection(r_low, r_high, q_l=q_l, q_c=q_c, driven="high")
    result = match.evaluate(high.elements(), r_high, r_low)
    assert abs(result.z_in - r_high) < 1.0

    low = match.lsection(r_low, r_high, q_l=q_l, q_c=q_c, driven="low")
    reversed_elements = list(reversed(low.elements()))
    result = match.evaluate(reversed_elements, r_low, r_high)
    assert abs(result.z_in - r_low) < 1.0


@pytest.mark.parametrize("r_gate,r_virtual", [(120, 40), (150, 42), (100, 35), (50.0001, 20)])
def test_assembled_pi_presents_source_resistance(r_gate, r_virtual):
    pi = match.pi_match(50, r_gate, r_virtual)
    result = match.evaluate(pi.elements(), 50, r_gate)
    assert abs(result.z_in - 50) < 1.0
    assert pi.l == pytest.approx(pi.antenna.l + pi.gate.l)


# TWO-PORT EVALUATION

def test_evaluate_known_answers():
    # A through line: no loss, no reflection.
    through = match.evaluate([("series_z", 0.0, None)], 50, 50)
    assert through.s21_db == pytest.approx(0.0, abs=1e-9)
    assert through.loss_db == pytest.approx(0.0, abs=1e-9)
    # A series 50 ohm resistor between 50 ohm ports: S21 = 2/3, S11 = 1/3.
    pad = match.evaluate([("series_r", 50.0, None)], 50, 50)
    assert pad.s21_db == pytest.approx(20 * math.log10(2 / 3), abs=1e-9)
    assert pad.s11_db == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert pad.z_in == pytest.approx(100)
    # Half the entering power is lost in the series resistor.
    assert pad.loss_db == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_loss_grows_with_lower_q():
    lossy = match.pi_match(50, 120, 40, q_l=5, q_c=30)
    better = match.pi_match(50, 120, 40, q_l=10, q_c=30)
    loss_low_q = match.evaluate(lossy.elements(), 50, 120).loss_db
    loss_high_q = match.evaluate(better.elements(), 50, 120).loss_db
    assert loss_low_q > loss_high_q > 0


# BAD INPUT

@pytest.mark.parametrize("kwargs", [dict(q_l=-5), dict(q_c=-30), dict(q_l=0), dict(q_l="abc")])
def test_bad_q_rejected(kwargs):
    with pytest.raises(match.MatchError):
        match.lsection(20, 50, **kwargs)


@pytest.mark.parametrize("args", [
    ["lsection", "--r-low", "20", "--r-high", "50", "--q-l", "-5"],
    ["lsection", "--r-low", "20", "--r-high", "50", "--q-c", "-30"],
    ["lsection", "--r-low", "abc", "--r-high", "50"],
    ["lsection", "--r-high", "50"],
    ["lsection", "--r-low", "50", "--r-high", "20"],
    ["pi", "--r2", "120", "--rv", "40"],
    ["pi", "--r2", "64", "--cdev", "1.5e-12", "--rv", "27.5", "--unit-mim", "1.5e-13",
     "--unit-cj", "4e-14", "--unit-q-on", "40", "--unit-q-off", "9", "--centre", "4",
     "--c-dc", "30e-12", "--c-port", "-1e-13"],
])
def test_cli_rejects_bad_input(args):
    result = run_cli(*args)
    assert result.returncode == 2
    assert result.stderr.strip()
    assert "Traceback" not in result.stderr


def test_cli_solves_section():
    result = run_cli("lsection", "--r-low", "20", "--r-high", "50", "--driven", "low")
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["l_nh"]) == pytest.approx(1.974, rel=0.01)
    assert float(values["c_pf"]) == pytest.approx(2.668, rel=0.01)


def test_cli_failure_keeps_existing_output(tmp_path):
    out = tmp_path / "pi.spice"
    out.write_text("keep\n")
    result = run_cli("pi", "--r2", "120", "--cdev", "5e-12", "--rv", "40", "--unit-mim", "1e-13",
                     "--unit-cj", "4e-14", "--unit-q-on", "40", "--unit-q-off", "20",
                     "--centre", "7", "--out", str(out))
    assert result.returncode == 2
    assert out.read_text() == "keep\n"


def test_cli_out_into_missing_folder(tmp_path):
    out = tmp_path / "missing" / "pi.spice"
    result = run_cli("pi", "--r2", "64", "--cdev", "1.5e-12", "--rv", "27.5", "--unit-mim", "1.5e-13",
                     "--unit-cj", "4e-14", "--unit-q-on", "40", "--unit-q-off", "9", "--centre", "4",
                     "--c-dc", "30e-12", "--out", str(out))
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert "does not exist" in result.stderr
    assert not out.parent.exists()


# SHIPPED DESIGN

@pytest.fixture(scope="module")
def shipped():
    design, words = match.design_from_netlist(PI_NETLIST)
    return design, words


def test_shipped_netlist_is_regenerated(shipped, tmp_path):
    _, words = shipped
    out = tmp_path / "pi_match.spice"
    words = [w for w in words]
    index = words.index("--out")
    words[index + 1] = str(out)
    assert run_cli(*words).returncode == 0
    regenerated = out.read_text().splitlines()[1:]
    assert regenerated == PI_NETLIST.read_text().splitlines()[1:]


def test_shipped_pi_loss(shipped):
    design, _ = shipped
    assert design.evaluate(design.centre).loss_db <= 2.0


@pytest.mark.parametrize("factor", [0.85, 1.0, 1.17])
def test_shipped_peak_inside_codes_3_to_12(shipped, factor):
    design, _ = shipped
    assert 3 <= design.best_code(factor) <= 12


@pytest.mark.parametrize("factor", [0.85, 1.0, 1.17])
def test_shipped_first_two_steps_from_best_minus_3(shipped, factor):
    design, _ = shipped
    first, second, _ = design.steps_from_best_minus_3(factor)
    assert first >= 0.010
    assert second >= 0.006


def test_steps_follow_the_sweep():
    # A bank whose unit barely moves C_L must fail the step bounds.
    design = match.Design(80, 1e-12, match.pi_match(50, 80, 31), match.Bank(20e-15, 40e-15, 75, 25),
                          7, 30e-12)
    s21 = [result.s21_db for result in design.sweep()]
    best = design.best_code()
    assert design.steps_from_best_minus_3() == pytest.approx(
        [s21[best - 2] - s21[best - 3], s21[best - 1] - s21[best - 2], s21[best] - s21[best - 1]])
    assert design.steps_from_best_minus_3()[0] < 0.010


def test_antenna_node_capacitance_comes_off_the_fixed_mim():
    # At the antenna, behind a 30 pF block, 200 fF reaches pi_a nearly whole.
    pi = match.pi_match(50, 64, 27.5)
    bank = match.Bank(154e-15, 39.5e-15, 42, 8.6)
    bare = match.Design(64, 1.5e-12, pi, bank, 4, 30e-12)
    loaded = match.Design(64, 1.5e-12, pi, bank, 4, 30e-12, 200e-15)
    assert bare.c_l_fixed - loaded.c_l_fixed == pytest.approx(200e-15, rel=0.05)
    assert abs(loaded.evaluate(4).s11_db - bare.evaluate(4).s11_db) < 6
    assert loaded.evaluate(4).s11_db < -20


def test_steps_need_a_start_at_best_minus_3():
    design = match.Design(80, 1e-12, match.pi_match(50, 80, 31), match.Bank(140e-15, 43e-15, 75, 25),
                          1, 30e-12)
    assert design.best_code() == 1
    with pytest.raises(match.MatchError):
        design.steps_from_best_minus_3()


def test_pi_netlist_holds_the_synthesised_coil(shipped):
    design, _ = shipped
    words = PI_NETLIST.read_text().split()
    index = words.index("xlpi")
    assert words[index + 1:index + 4] == ["pi_a", "gate", "coil"]
    value = next(word for word in words[index:] if word.startswith("l=")).removeprefix("l=")
    assert value.endswith("n")
    assert float(value[:-1]) * 1e-9 == pytest.approx(design.pi.l, rel=0.001)


def test_top_level_has_no_second_pi_coil():
    top = (ROOT / "circuit" / "whetra.spice").read_text().splitlines()
    instances = [line.split() for line in top if line.strip() and not line.startswith("*")]
    coils = [words for words in instances if "coil" in words]
    assert coils, "the top level lost its other coils"
    assert not [words for words in coils if {"pi_a", "gate"} <= set(words)]


# ANTENNA AND BANK FLOOR

def test_antenna_impedance_known_answers():
    assert match.antenna_impedance(2, 0) == pytest.approx(100)
    assert match.antenna_impedance(2, 180) == pytest.approx(25)
    assert match.antenna_impedance(1, 123) == pytest.approx(50)
    gamma = (match.antenna_impedance(2, 225) - 50) / (match.antenna_impedance(2, 225) + 50)
    assert abs(gamma) == pytest.approx(1 / 3)
    assert math.degrees(math.atan2(gamma.imag, gamma.real)) % 360 == pytest.approx(225)


def test_transducer_gain_known_answers():
    through = [("series_z", 0.0, None)]
    # A VSWR 2 source straight into 50 ohm delivers 1 - |G|^2 of its available power.
    for phase in (0, 45, 225, 270):
        gain = match.transducer_gain_db(through, match.antenna_impedance(2, phase), 50)
        assert gain == pytest.approx(10 * math.log10(8 / 9), abs=1e-9)
    # 50 + j50 into 50 ohm: 4 R_s R_l / |Z_s + Z_l|^2 = 0.8
    assert match.transducer_gain_db(through, 50 + 50j, 50) == pytest.approx(10 * math.log10(0.8))
    # A conjugate load takes all of it.
    assert match.transducer_gain_db(through, 30 + 20j, 30 - 20j) == pytest.approx(0, abs=1e-9)


def test_transducer_gain_agrees_with_evaluate_for_a_real_source():
    pi = match.pi_match(50, 64, 27.5)
    elements = pi.elements()
    assert match.transducer_gain_db(elements, 50, 64) == pytest.approx(
        match.evaluate(elements, 50, 64).s21_db)


def test_maximise_finds_a_known_peak():
    x, value = match._maximise(lambda x: 3 - (x - 1.2345) ** 2, -10, 10)
    assert x == pytest.approx(1.2345, abs=1e-5)
    assert value == pytest.approx(3)


def test_extended_bank_holds_the_bank_at_its_codes():
    bank = match.Bank(154.39e-15, 39.51e-15, 42.04, 8.64)
    for code in (0, 4, 15):
        assert bank.extended_admittance(code) == pytest.approx(bank.admittance(code))
    below = bank.extended_admittance(-3)
    assert below.imag < bank.admittance(0).imag
    assert below.real > 0


def test_bank_with_no_conductance_left_is_refused():
    # Off units far lossier than on units: the conductance runs out just past code 15.
    bank = match.Bank(154e-15, 40e-15, 1e6, 2)
    with pytest.raises(match.MatchError):
        bank.extended_admittance(1000)


@pytest.fixture(scope="module")
def matched_floor(shipped):
    design, _ = shipped
    return design, design.bank_floor(1, 0)


def test_matched_antenna_gives_the_50_ohm_sweep(matched_floor):
    design, row = matched_floor
    assert row.code == design.best_code()
    assert row.code_gain_db == pytest.approx(design.evaluate(row.code).s21_db, abs=1e-9)


def test_matched_antenna_loses_only_the_code_step(matched_floor):
    design, row = matched_floor
    # Inside the bank's range the extended optimum lies within one code of the
    # best code, and the loss is under a code step.
    assert abs(row.best_code - row.code) < 1
    s21 = [result.s21_db for result in design.sweep()]
    assert 0 <= row.loss_db < abs(s21[row.code + 1] - s21[row.code])
    assert row.loss_db < 0.005


def test_bank_floor_best_code_follows_the_code_sweep(shipped):
    design, _ = shipped
    z_source = match.antenna_impedance(2, 90)
    gains = [design.antenna_gain_db(z_source, code) for code in range(16)]
    row = design.bank_floor(2, 90)
    assert row.code == max(range(16), key=gains.__getitem__)
    assert row.code_gain_db == pytest.approx(max(gains))
    assert row.best_gain_db >= row.code_gain_db


@pytest.fixture(scope="module")
def shipped_floor(shipped):
    design, _ = shipped
    return design, {phase: design.bank_floor(2, phase) for phase in match.ANTENNA_PHASES}


def test_shipped_worst_phase_is_below_the_floor(shipped_floor):
    design, rows = shipped_floor
    worst = max(rows.values(), key=lambda row: row.loss_db)
    assert worst.phase == 225
    assert worst.code == 0
    assert worst.floor_capacitance == pytest.approx(0.822e-12, abs=0.005e-12)
    assert worst.best_capacitance < 0.1e-12
    assert worst.loss_db == pytest.approx(0.167, abs=0.005)


def test_shipped_floor_matters_only_at_225_and_270(shipped_floor):
    _, rows = shipped_floor
    for phase, row in rows.items():
        if phase in (225, 270):
            assert row.code == 0
            assert row.best_capacitance < row.floor_capacitance - 0.4e-12
            assert row.loss_db > 0.05
        else:
            assert row.loss_db < 0.005


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_shipped_floor_with_the_coil_off_nominal(shipped, factor):
    design, _ = shipped
    row = design.bank_floor(2, 225, factor)
    assert row.code == 0
    assert 0.1 < row.loss_db < 0.3


@pytest.mark.parametrize("vswr,phase,factor", [
    (0.5, 0, 1.0), (-2, 0, 1.0), ("abc", 0, 1.0), (math.inf, 0, 1.0),
    (2, math.nan, 1.0), (2, "east", 1.0), (2, 0, 0), (2, 0, -1.1)])
def test_bank_floor_rejects_bad_input(shipped, vswr, phase, factor):
    design, _ = shipped
    with pytest.raises(match.MatchError):
        design.bank_floor(vswr, phase, factor)


def test_cli_bank_floor_table():
    result = run_cli("bank-floor", "--netlist", str(PI_NETLIST), "--phases", "225,270",
                     "--coil-factors", "1")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "budgets = met" in lines
    rows = [line.split() for line in lines if line.split()[:1] == ["1.00"]]
    assert [row[1] for row in rows] == ["225", "270"]
    assert [row[2] for row in rows] == ["0", "0"]
    assert float(rows[0][-1]) == pytest.approx(0.167, abs=0.005)


def test_cli_bank_floor_takes_the_design_options(shipped):
    _, words = shipped
    index = words.index("--out")
    options = words[1:index] + words[index + 2:]
    by_options = run_cli("bank-floor", *options, "--phases", "225", "--coil-factors", "1")
    by_netlist = run_cli("bank-floor", "--netlist", str(PI_NETLIST), "--phases", "225",
                         "--coil-factors", "1")
    assert by_options.returncode == 0, by_options.stderr
    assert by_options.stdout == by_netlist.stdout


@pytest.mark.parametrize("args", [
    ["--vswr", "0.5"],
    ["--vswr", "abc"],
    ["--phases", "0,,90"],
    ["--phases", "nan"],
    ["--phases", ""],
    ["--coil-factors", "0"],
    ["--coil-factors", "1,x"],
    ["--r2", "67.54"],
    ["--c-port", "100e-15"],
])
def test_cli_bank_floor_rejects_bad_input(args):
    result = run_cli("bank-floor", "--netlist", str(PI_NETLIST), *args)
    assert result.returncode == 2
    assert result.stderr.strip()
    assert "Traceback" not in result.stderr


def test_cli_bank_floor_needs_a_design(tmp_path):
    missing = run_cli("bank-floor")
    assert missing.returncode == 2
    assert "missing" in missing.stderr
    absent = run_cli("bank-floor", "--netlist", str(tmp_path / "missing.spice"))
    assert absent.returncode == 2
    assert "cannot read" in absent.stderr
    assert "Traceback" not in absent.stderr + missing.stderr
