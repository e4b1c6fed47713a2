import math

import pytest

from whetra import datasheet_plots as plots
from whetra import model


def sweep_text(s21, best=None, skip=()):
    lines = ["Circuit: * run at tt", "noise at code 4"]
    for code, value in enumerate(s21):
        if code not in skip:
            lines.append(f"code {code} s21 {value} s11 {-10.0 - code}")
    if best is None:
        best = plots.best_code(s21)
    lines.append(f"best_code = {best}")
    return "\n".join(lines) + "\n"


def frequency_text(points=5, best=4):
    lines = [f"best_code = {best}"]
    for index in range(points):
        frequency = 1.0e9 + 0.2e9 * index
        lines.append(f"freq {frequency:g} s21 {10.0 + index} s11 {-20.0 + index} nf {3.0 + 0.1 * index}")
    return "\n".join(lines) + "\n"


PEAKED = [12.0 - 0.01 * (code - 4) ** 2 for code in range(16)]


# CODE SWEEP

def test_sweep_reads_every_code():
    sweep = plots.parse_code_sweep(sweep_text(PEAKED))
    assert sweep["best"] == 4
    assert sweep["s21"][6] == pytest.approx(11.96)
    assert sweep["s11"][15] == -25.0
    assert len(sweep["s21"]) == len(sweep["s11"]) == 16


def test_best_code_in_both_orders():
    rising = [float(code) for code in range(16)]
    assert plots.best_code(rising) == 15
    assert plots.best_code(rising[::-1]) == 0
    assert plots.best_code([1.0] * 16) == 0


def test_sweep_with_a_missing_code_fails():
    with pytest.raises(plots.PlotError, match="no line for code 7"):
        plots.parse_code_sweep(sweep_text(PEAKED, skip=(7,)))


def test_sweep_with_a_garbled_line_fails():
    text = sweep_text(PEAKED).replace("code 3 s21", "code 3 s2l", 1)
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.parse_code_sweep(text)


def test_sweep_with_a_nan_fails():
    text = sweep_text(PEAKED).replace(f"s21 {PEAKED[2]}", "s21 nan", 1)
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.parse_code_sweep(text)


def test_sweep_with_a_repeated_code_fails():
    text = sweep_text(PEAKED) + "code 5 s21 1 s11 -3\n"
    with pytest.raises(plots.PlotError, match="bad code line"):
        plots.parse_code_sweep(text)


def test_sweep_against_its_printed_best_code_fails():
    with pytest.raises(plots.PlotError, match="peaks at code 4"):
        plots.parse_code_sweep(sweep_text(PEAKED, best=5))


def test_sweep_without_its_best_code_fails():
    text = sweep_text(PEAKED).replace("best_code = 4", "")
    with pytest.raises(plots.PlotError, match="0 times"):
        plots.parse_code_sweep(text)


# FREQUENCY SWEEP

def test_frequency_reads_every_point():
    result = plots.parse_frequency(frequency_text())
    assert result["freq"] == pytest.approx([1.0e9, 1.2e9, 1.4e9, 1.6e9, 1.8e9])
    assert result["s21"][4] == 14.0
    assert result["nf"][2] == pytest.approx(3.2)
    assert result["best"] == 4


def test_frequency_in_ngspice_notation():
    result = plots.parse_frequency("best_code = 3\nfreq 1E+09 s21 4.38 s11 -4.51 nf 2.70\n"
                                   "freq 1.8E+09 s21 12.898 s11 -37.5579 nf 3.30215\n")
    assert result["freq"] == [1e9, 1.8e9]
    assert result["s11"] == [-4.51, -37.5579]


def test_frequency_with_a_garbled_line_fails():
    text = frequency_text().replace("nf 3.2", "nf", 1)
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.parse_frequency(text)


def test_frequency_without_points_fails():
    text = "best_code = 4\nsource not at 290 K, no figure\n"
    with pytest.raises(plots.PlotError, match="0 frequency points"):
        plots.parse_frequency(text)


def test_frequency_out_of_order_fails():
    lines = frequency_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(plots.PlotError, match="do not rise"):
        plots.parse_frequency("\n".join(lines))


# CALIBRATION TRACE

def trace_text(codes, cals, done_from, vdd=1.8, rst_end=None):
    """A trace at 5 ns steps: codes[k] and cals[k] hold through cycle k,
    cycle 0 being the last one in reset."""
    first = 325e-9
    end = first + (len(codes) - 2) * 50e-9 + 20e-9
    names = ["time"] + list(model.TRACE_SIGNALS)
    lines = [" ".join(names)]
    steps = int(round(end / 5e-9))
    for step in range(steps + 1):
        time = step * 5e-9
        cycle = max(0, min(len(codes) - 1, math.floor((time - first) / 50e-9) + 1))
        row = {"time": time, "v(hold_a)": 1.5, "v(hold_b)": 1.51}
        row["v(rst_n)"] = (rst_end if rst_end is not None else vdd) if time >= 300e-9 else 0.0
        for prefix, value in (("code", codes[cycle]), ("k", cals[cycle])):
            for bit in range(4):
                row[f"v({prefix}{bit})"] = vdd * ((value >> bit) & 1)
        row["v(done)"] = vdd if cycle >= done_from else 0.0
        lines.append(" ".join(f"{row.get(name, 0.0):.6e}" for name in names))
    return "\n".join(lines) + "\n"


CODES_RUN = [8, 9, 9, 9, 7, 7, 7, 6, 6]
CALS_RUN = [8, 8, 8, 8, 8, 8, 8, 7, 7]


def test_calibration_reads_each_cycle():
    record = plots.read_calibration(trace_text(CODES_RUN, CALS_RUN, done_from=7), 1.8)
    assert record["cycle"] == list(range(9))
    assert record["code"] == CODES_RUN
    assert record["cal"] == CALS_RUN
    assert record["done"] == 7
    assert record["hold_b"][0] == pytest.approx(1.51)


def test_calibration_without_done_gives_none():
    record = plots.read_calibration(trace_text(CODES_RUN, CALS_RUN, done_from=99), 1.8)
    assert record["done"] is None


def test_calibration_at_another_supply_fails():
    with pytest.raises(plots.PlotError, match="corner's 1.98 V"):
        plots.read_calibration(trace_text(CODES_RUN, CALS_RUN, done_from=7), 1.98)


def test_calibration_with_a_missing_column_fails():
    text = trace_text(CODES_RUN, CALS_RUN, done_from=7).replace("v(hold_b)", "v(other)", 1)
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_calibration(text, 1.8)


def test_calibration_with_a_short_row_fails():
    lines = trace_text(CODES_RUN, CALS_RUN, done_from=7).splitlines()
    lines[40] = " ".join(lines[40].split()[:-1])
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_calibration("\n".join(lines), 1.8)


# RUN FOLDERS AND PICTURES

ANTENNA_LOG = """antenna 0 deg offset +2.0 mV: best code 4, end code 4, done at cycle 19; GT 10.770 dB at code 8, 10.931 dB at the end code, 10.931 dB at the best code
antenna 0 deg offset -2.0 mV: best code 4, end code 5, done at cycle 19; GT 10.770 dB at code 8, 10.925 dB at the end code, 10.931 dB at the best code
antenna 225 deg offset +2.0 mV: best code 0, end code 0, done at cycle 28; GT 10.672 dB at code 8, 11.397 dB at the end code, 11.397 dB at the best code
antenna 225 deg offset -2.0 mV: best code 0, end code 0, done at cycle 28; GT 10.672 dB at code 8, 11.397 dB at the end code, 11.397 dB at the best code
"""


def test_antenna_keeps_the_worse_offset():
    phases = plots.parse_antenna_calibrations(ANTENNA_LOG)
    assert list(phases) == [0.0, 225.0]
    assert phases[0.0] == pytest.approx((10.770, 10.925, 10.931))


def test_antenna_with_one_phase_fails():
    with pytest.raises(plots.PlotError):
        plots.parse_antenna_calibrations(ANTENNA_LOG.splitlines()[0])


def test_antenna_with_a_garbled_gain_fails():
    with pytest.raises(plots.PlotError):
        plots.parse_antenna_calibrations(ANTENNA_LOG.replace("10.672", "10.6x2"))


def write_inputs(root, corners=plots.CORNERS, frequency_corners=("tt", "ff_cold")):
    run = root / "whetra"
    for corner in corners:
        log = run / "spec" / "sparam" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(sweep_text(PEAKED))
        log = run / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(ANTENNA_LOG)
    folders = []
    for corner in frequency_corners:
        log = root / f"frequency_{corner}" / "spec" / "frequency" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(frequency_text())
        folders.append(root / f"frequency_{corner}")
    trace = root / "cal.txt"
    trace.write_text(trace_text(CODES_RUN, CALS_RUN, done_from=7))
    out = root / "plots"
    out.mkdir()
    return run, folders, trace, out


def test_pictures_are_written(tmp_path, capsys):
    import matplotlib.image

    run, folders, trace, out = write_inputs(tmp_path)
    plots.make_plots(run, folders, trace, "tt", 8, 2.0, out)
    names = sorted(path.name for path in out.iterdir())
    assert names == ["antenna.png", "calibration.png", "frequency.png", "s21_s11_vs_code.png"]
    for name in names:
        assert matplotlib.image.imread(out / name).shape[:2] == (400, 640)
    printed = capsys.readouterr().out
    assert str(run / "spec" / "sparam" / "ss_cold" / "run.log") in printed
    assert str(trace) in printed


def test_missing_corner_log_writes_nothing(tmp_path):
    run, folders, trace, out = write_inputs(tmp_path, corners=("tt", "ss_hot", "ff_cold"))
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.make_plots(run, folders, trace, "tt", 8, 2.0, out)
    assert list(out.iterdir()) == []


def test_wrong_start_code_writes_nothing(tmp_path):
    run, folders, trace, out = write_inputs(tmp_path)
    with pytest.raises(plots.PlotError, match="not start code 5"):
        plots.make_plots(run, folders, trace, "tt", 5, 2.0, out)
    assert list(out.iterdir()) == []


def test_missing_run_folder_fails(tmp_path):
    run, folders, trace, out = write_inputs(tmp_path)
    with pytest.raises(plots.PlotError, match="does not exist"):
        plots.make_plots(tmp_path / "absent", folders, trace, "tt", 8, 2.0, out)


def test_frequency_folders_need_tt(tmp_path):
    run, folders, trace, out = write_inputs(tmp_path, frequency_corners=("ss_hot",))
    with pytest.raises(plots.PlotError, match="tt corner"):
        plots.frequency_logs(folders)


def test_frequency_folder_without_a_log_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(plots.PlotError, match="holds no"):
        plots.frequency_logs([tmp_path / "empty"])


def test_one_corner_in_two_frequency_folders_fails(tmp_path):
    run, folders, trace, out = write_inputs(tmp_path, frequency_corners=("tt",))
    with pytest.raises(plots.PlotError, match="two frequency run folders"):
        plots.frequency_logs(folders + folders)


def test_command_line_fails_on_bad_input(tmp_path, capsys):
    run, folders, trace, out = write_inputs(tmp_path)
    (run / "spec" / "sparam" / "ff_cold" / "run.log").write_text(sweep_text(PEAKED, skip=(15,)))
    status = plots.main([str(run), "--frequency", *map(str, folders), "--trace", str(trace),
                         "--corner", "tt", "--start-code", "8", "--offset-mv", "2", "--out", str(out)])
    assert status != 0
    assert "no line for code 15" in capsys.readouterr().err
    assert list(out.iterdir()) == []
