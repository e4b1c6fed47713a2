"""Calibration logic bench.

The RTL testbench runs in Icarus first and gives the unknown outputs after
reset and its own failed cases. The logic then runs in ngspice's d_cosim
against the behavioural model on made-up tables (peaks, ends of the bank,
a clipping detector, offsets far beyond the locked bound), and every cycle's
code, cal_code and done is checked against a reference search.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from whetra import model

ROOT = model.ROOT
RTL = (ROOT / "rtl" / "tb_cal_fsm.sv", ROOT / "rtl" / "cal_fsm.sv")
CODES = model.CODES
MAX_COMPARES = 9
TRACK_B, TRACK_A = 1, 2        # track field of a record, 2 * track_a + track_b
VDD = 1.8
TEMP = 27.0

# Detector law and tank of the typical corner's model run (rounded), with a
# quick envelope so that every held level is the level of its code alone
LAW = {"rest": 1.53, "gain": 38.2, "up": 0.269, "down": 0.297, "drift": 0.0, "amp0": 0.173}
TAU = 1e-9
TANK_PEAK = 8.73
S21_PEAK = 12.9

UNKNOWN_LINE = re.compile(r"^unknown outputs: (\d+)$")
SUMMARY_LINE = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(RuntimeError):
    """A run or an input that gives no usable answer."""


# TABLES

def table_peak(peak, curvature=0.01):
    return [S21_PEAK - curvature * (code - peak) ** 2 for code in range(CODES)]


def table_slope(per_code):
    return [S21_PEAK - per_code * (CODES - 1 - code) for code in range(CODES)]


def tank(s21):
    return [TANK_PEAK * 10 ** ((value - S21_PEAK) / 20) for value in s21]


def level(s21, code, start):
    """Held level of a code after the auto-zero at the start code, by the model's law."""
    amplitudes = tank(s21)
    change = model.EMF * (amplitudes[code] - amplitudes[start])
    swing = LAW["up"] if change > 0 else LAW["down"]
    return LAW["rest"] + swing * math.tanh(LAW["gain"] * change / swing)


# REFERENCE SEARCH

def reference(start, decide):
    """Every cycle-by-cycle (code, cal_code, done, track) record that the
    search may give, from the first edge after release. decide(code_a,
    code_b) gives cmp for a compare with those codes on the two capacitors,
    or None where either outcome is right. The search probes upward first, a
    losing probe reverses it once, a second loss ends it, a probe past 0 or
    15 counts as a loss without a compare, and nine compares end it. Each
    probe tracks for two cycles and is compared in the third, and the probe
    after a lost compare tracks for four."""
    if not 0 <= start < CODES:
        raise BenchError(f"start code {start} is outside the bank")

    def next_probe(best, down, reversed_once):
        probe = best - 1 if down else best + 1
        if 0 <= probe < CODES:
            return probe, down, reversed_once
        if reversed_once:
            return None, down, reversed_once
        return (best + 1 if down else best - 1), not down, True

    def search(cycles, best, best_on_b, probe, down, reversed_once, compares, tracking):
        if probe is None:
            return [cycles + [(best, best, 1, 0)]]
        probe_on_b = not best_on_b
        track = TRACK_B if probe_on_b else TRACK_A
        cycles = cycles + [(probe, best, 0, track)] * tracking + [(probe, best, 0, 0)]
        code_a, code_b = (best, probe) if probe_on_b else (probe, best)
        outcome = decide(code_a, code_b)
        records = []
        for cmp in ((True, False) if outcome is None else (outcome,)):
            won = cmp != probe_on_b
            if won:
                new_best, new_on_b = probe, probe_on_b
                new_probe, new_down, new_reversed = next_probe(probe, down, reversed_once)
            elif reversed_once:
                new_best, new_on_b, new_probe, new_down, new_reversed = \
                    best, best_on_b, None, down, True
            else:
                new_best, new_on_b = best, best_on_b
                new_probe, new_down, new_reversed = next_probe(best, not down, True)
            if compares + 1 == MAX_COMPARES:
                new_probe = None
            records += search(cycles, new_best, new_on_b, new_probe, new_down, new_reversed,
                              compares + 1, 2 if won else 4)
        return records

    probe, down, reversed_once = next_probe(start, False, False)
    return search([], start, False, probe, down, reversed_once, 0, 2)


def level_decider(s21, start, offset, margin=0.2e-3):
    """cmp from the held levels and the offset. Either outcome is right for
    a compare within the margin of the threshold."""
    def decide(code_a, code_b):
        difference = level(s21, code_a, start) - level(s21, code_b, start) + offset
        if abs(difference) < margin:
            return None
        return difference > 0
    return decide


def check(record, expected, cycles):
    """Mismatches between a run's record and one reference record, as text."""
    if len(record) < cycles:
        raise BenchError(f"the run's record has {len(record)} cycles, not {cycles}")
    problems = []
    for cycle in range(1, cycles + 1):
        state = record[cycle - 1]
        code, cal, done, track = expected[min(cycle, len(expected)) - 1]
        seen = (state["code"], state["cal"], state["done"], state["track"])
        if seen != (code, cal, done, track):
            problems.append(f"cycle {cycle}: code {seen[0]}, cal_code {seen[1]}, done {seen[2]}, "
                            f"track {seen[3]:02b}, expected {code}, {cal}, {done}, {track:02b}")
        if state["oos"]:
            problems.append(f"cycle {cycle}: oos high after release")
    return problems


# CASES

def cases():
    """(name, s21 table, start code, offset) of every co-simulated case."""
    result = []
    for peak in (0, 3, 8, 12, 15):
        for start in range(CODES):
            if abs(start - peak) <= 8:
                result.append((f"peak {peak}", table_peak(peak), start, 2e-3 if start % 2 else -2e-3))
    for start in (0, 1, 8, 14, 15):
        result.append(("rising to 15", table_slope(0.05), start, 2e-3))
        result.append(("falling to 0", table_slope(0.05)[::-1], start, -2e-3))
    for start in (0, 8, 15):
        result.append(("clipping detector, peak 8", table_peak(8, 0.2), start, 2e-3))
        result.append(("offset +50 mV", table_peak(8), start, 50e-3))
        result.append(("offset -50 mV", table_peak(8), start, -50e-3))
    return result


def run_case(folder, index, s21, start, offset):
    name = f"case{index:03d}"
    flat = [(value, 0.0, 0.0, amplitude, 0.0, 0.0) for value, amplitude in zip(s21, tank(s21))]
    sweeps = {temp: flat for temp in model.TABLE_TEMPS}
    (folder / f"{name}_table.spice").write_text(model.table_spice(sweeps))
    laws = {temp: LAW for temp in model.TABLE_TEMPS}
    taus = {temp: TAU for temp in model.TABLE_TEMPS}
    (folder / f"{name}_decision.spice").write_text(
        model.decision_spice(laws, taus, VDD, offset, [(0.0, 0.0)]))
    text = model.calibration_text(VDD, start, offset, TEMP, name)
    if text.count(".include model_table.spice") != 1:
        raise BenchError("the calibration deck has no single model table include")
    return text.replace(".include model_table.spice", f".include {name}_table.spice"), name


# ICARUS

def parse_rtl_log(log):
    """Unknown outputs and failed cases from the RTL testbench's summary lines."""
    unknown = summary = None
    for line in log.splitlines():
        text = line.strip()
        match = UNKNOWN_LINE.match(text)
        if match:
            if unknown is not None:
                raise BenchError("the RTL testbench printed its unknown outputs twice")
            unknown = int(match.group(1))
        match = SUMMARY_LINE.match(text)
        if match:
            if summary is not None:
                raise BenchError("the RTL testbench printed its summary twice")
            summary = (int(match.group(1)), int(match.group(2)))
    if unknown is None or summary is None:
        raise BenchError("the RTL testbench did not reach its summary")
    if summary[0] + summary[1] == 0:
        raise BenchError("the RTL testbench ran no case")
    return unknown, summary[1]


def run_rtl(folder):
    binary = folder / "tb_cal_fsm.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (folder / "tb_cal_fsm.log").write_text(log)
    return parse_rtl_log(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whetra.logic")
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(model.SPICEINIT)
    try:
        model.copy_logic(folder)
        unknown, rtl_failures = run_rtl(folder)
        compiled = subprocess.run(["openvaf", str(model.MODEL_SOURCE), "-o",
                                   str(folder / "whetra.osdi")], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"openvaf failed: {compiled.stderr.strip()}")
        all_cases = cases()
        expected = [reference(start, level_decider(s21, start, offset))
                    for _, s21, start, offset in all_cases]
        jobs = [run_case(folder, index, s21, start, offset)
                for index, (_, s21, start, offset) in enumerate(all_cases)]
        model.run_all(jobs, folder)
        failures = 0
        for (name, s21, start, offset), (_, run_name), wanted in zip(all_cases, jobs, expected):
            columns = model.read_trace((folder / f"{run_name}.txt").read_text())
            result = model.analyse(columns, VDD, offset)
            attempts = [check(result["record"], record, model.CYCLES) for record in wanted]
            problems = min(attempts, key=len)
            verdict = "pass" if not problems else "FAIL"
            print(f"{verdict}  {name}, start {start}, offset {offset * 1e3:+.0f} mV: "
                  f"end {result['end_code']}, done at cycle {result['done_cycle']}")
            for problem in problems[:4]:
                print(f"      {problem}")
            failures += bool(problems)
    except (BenchError, model.BenchError, subprocess.TimeoutExpired) as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    print(f"co-simulated cases: {len(all_cases)}, failed: {failures}")
    print(f"RTL testbench failed cases: {rtl_failures}")
    print(f"failures = {failures + rtl_failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
