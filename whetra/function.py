"""Whole-circuit calibration bench.

The logic runs in d_cosim, whose Icarus process serves one analysis only, so
the S21 sweep that finds the best code comes first. The calibration transient
then runs beside the decision chain's noise deck and the null run, which
follow each other, so a corner keeps two ngspice runs busy. signoff starts
this once per corner with the corner's header and netlist in SIGNOFF_HEADER
and SIGNOFF_NETLIST.
"""

import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from whetra import chain_noise

ROOT = Path(__file__).resolve().parents[1]
SWEEP_DECK = ROOT / "bench" / "function_sweep.sp"
CALIBRATION_DECK = ROOT / "bench" / "function.sp"
LOGIC = ROOT / "build" / "rtl" / "cal_fsm.vvp"
CODES = 16
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")
NOISE_DECK = ROOT / "bench" / "chain_noise.sp"
FIGURES = ("move2_cycle", "power_mw", "held_move1_mv", "held_move2_mv", "settle_drift_mv",
           "gate_settle_uv")
NULL_FIGURES = ("held_move1_mv", "held_move2_mv", "settle_drift_mv")
MID_FIGURES = ("power_mw", "end_code")
CALIBRATION_DUT = "xdut rf_in rf_out clk code0 code1 code2 code3 track_a track_b oos cmp vdd 0 vdd 0 whetra"
CALIBRATION_LOGIC_IN = "ain [clk rst_n cmp s3 s2 s1 s0] [d_clk d_rst_n d_cmp d_s3 d_s2 d_s1 d_s0] to_logic"
SWEEP_LINE = re.compile(r"^sweep code (\d+) s21_db (\S+)\s*$")
SUPPLY_LINE = "vdd vdd 0 {vdd}"
NULL_CYCLES = 6                 # the null run's last figure is the compare of cycle 6
RAMP = 1e-6                     # supply ramp of a power-up run (s)
SOURCE_LINE = "rsrc tone rf_in 50"
EMF_LINE = ".param tone_emf={2*sqrt(2*50*1e-6)}"
TONE_POWER = 1e-6               # -30 dBm available (W)
ANTENNA_VSWR = 2.0
ANTENNA_FREQ = 1.8e9


class BenchError(RuntimeError):
    """A run that gave no usable answer."""


def prepare(deck, header, netlist, vdd, params=None, lines=None, top=True):
    """Deck text with the corner's models and cells, the given parameters and
    the given replacements of whole lines. With top, the deck must include
    the top level."""
    title, body = deck.read_text().split("\n", 1)
    for old, new in (lines or {}).items():
        body, count = re.subn(rf"^{re.escape(old)}$", new, body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck.name} has no single line {old!r}")
    include = ".include circuit/whetra.spice"
    if top and include not in body:
        raise BenchError(f"{deck.name} does not include the top level")
    body = body.replace(include, f".include {ROOT / 'circuit' / 'whetra.spice'}")
    body = body.replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck.name} has no single .param {name}")
    head = [title, f".include {header}", f".include {netlist}", f".param vdd={vdd}",
            ".options reltol=1e-4 klu"]
    return "\n".join(head) + "\n" + body


def run(text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {folder / (name + '.log')}")
    return log


def run_lanes(lanes, folder):
    """Run lists of (text, name) decks side by side, the decks of each list
    one after the other. Every failure is reported."""
    logs = {}
    failures = []

    def lane(jobs):
        for text, name in jobs:
            try:
                logs[name] = run(text, name, folder)
            except BenchError as error:
                failures.append(str(error))

    with ThreadPoolExecutor(max_workers=len(lanes)) as pool:
        list(pool.map(lane, lanes))
    if failures:
        raise BenchError("; ".join(failures))
    return logs


def parse_sweep(log):
    """S21 in dB for every code, from the sweep's log."""
    s21 = {}
    for line in log.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"garbled sweep line: {line.strip()!r}") from None
        if code in s21 or not 0 <= code < CODES or not math.isfinite(value):
            raise BenchError(f"bad sweep line: {line.strip()!r}")
        s21[code] = value
    if sorted(s21) != list(range(CODES)):
        raise BenchError(f"the sweep gave codes {sorted(s21)}, not 0 to {CODES - 1}")
    return [s21[code] for code in range(CODES)]


def best_code(s21):
    """Code of highest S21; the lower code wins a tie."""
    if len(s21) != CODES:
        raise BenchError(f"expected {CODES} values, got {len(s21)}")
    return max(range(CODES), key=lambda code: (s21[code], -code))


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled figure: {line.strip()!r}") from None
    return figures


def start_below_best(best):
    """Start code of the calibration run: three codes below the best code,
    or code 0 where the best code is 2 (ff with high passives). Two moves up
    must remain."""
    if best < 2:
        raise BenchError(f"the best code is {best}, so no start leaves two moves up to it; "
                         "the bank's range no longer fits the corner")
    return max(best - 3, 0)


def steps_from_start(s21, start):
    """First two S21 steps walking up from the start code (dB)."""
    if not 0 <= start <= CODES - 3:
        raise BenchError(f"no two steps up from code {start}")
    return s21[start + 1] - s21[start], s21[start + 2] - s21[start + 1]


def antenna_impedance(phase_deg, vswr=ANTENNA_VSWR):
    """Source impedance of an antenna of the given VSWR and reflection phase."""
    if not math.isfinite(phase_deg) or not math.isfinite(vswr) or vswr < 1:
        raise BenchError(f"no antenna of VSWR {vswr} at {phase_deg} degrees")
    gamma = (vswr - 1) / (vswr + 1) * cmath.exp(1j * math.radians(phase_deg))
    if abs(1 - gamma) < 1e-12:
        raise BenchError("an open antenna has no source impedance")
    return 50 * (1 + gamma) / (1 - gamma)


def antenna_lines(phase_deg, freq=ANTENNA_FREQ):
    """Line replacements that put the antenna's impedance in place of the
    50 ohm source, as a resistor and a series coil or capacitor at freq, with
    the tone's EMF set for the same available power."""
    impedance = antenna_impedance(phase_deg)
    resistance, reactance = impedance.real, impedance.imag
    omega = 2 * math.pi * freq
    if abs(reactance) < 1e-9:
        source = f"rsrc tone rf_in {resistance:.6g}"
    elif reactance > 0:
        source = (f"rsrc tone rf_antenna {resistance:.6g}\n"
                  f"lsrc rf_antenna rf_in {reactance / omega:.6g}")
    else:
        # the leak gives rf_in its DC level, which the capacitor alone leaves floating
        source = (f"rsrc tone rf_antenna {resistance:.6g}\n"
                  f"csrc rf_antenna rf_in {-1 / (omega * reactance):.6g}\n"
                  f"rleak rf_antenna rf_in 1g")
    emf = 2 * math.sqrt(2 * resistance * TONE_POWER)
    return {SOURCE_LINE: source, EMF_LINE: f".param tone_emf={emf:.6g}"}, resistance


def null_share(null_mv, held_mv):
    """Null-run difference over the real held difference. Negative when the
    real difference has the wrong sign, which a max bound rejects."""
    if held_mv == 0:
        return -math.inf
    return abs(null_mv) / held_mv


def calibration_lines(null=False):
    """Line replacements of the calibration deck for a null run: the bank's
    inputs held at the start code and two winning decisions replayed."""
    if not null:
        return {}
    return {CALIBRATION_DUT: CALIBRATION_DUT.replace("code0 code1 code2 code3",
                                                     "held0 held1 held2 held3"),
            CALIBRATION_LOGIC_IN: CALIBRATION_LOGIC_IN.replace(" cmp ", " replay ")}


def report(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whetra.function")
    parser.add_argument("--start-code", type=int, metavar="CODE",
                        help="start the search here instead of three codes below the best code, "
                             "and run the given number of cycles")
    parser.add_argument("--cycles", type=int, default=8, metavar="N",
                        help="cycles after reset release to run (default 8)")
    parser.add_argument("--antenna-phase", type=float, metavar="DEGREES",
                        help="drive from a VSWR 2:1 antenna of this reflection phase instead "
                             "of 50 ohm, with the same available power (needs --start-code)")
    parser.add_argument("--powerup-delay", type=float, metavar="SECONDS",
                        help="ramp the supply from 0 over 1 us and release reset this long "
                             "after the ramp ends")
    args = parser.parse_args(argv)
    if args.powerup_delay is not None and not 0 <= args.powerup_delay <= 100e-6:
        parser.error("--powerup-delay must lie between 0 and 100e-6 s")
    if args.start_code is not None and not 0 <= args.start_code < CODES:
        parser.error(f"--start-code must lie between 0 and {CODES - 1}")
    if args.antenna_phase is not None:
        if args.start_code is None:
            parser.error("--antenna-phase needs --start-code")
        if not -360 <= args.antenna_phase <= 360:
            parser.error("--antenna-phase must lie between -360 and 360 degrees")
    if not 8 <= args.cycles <= 40:
        parser.error("--cycles must lie between 8 and 40")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.stderr.write(f"error: signoff's environment is incomplete ({error})\n")
        return 2
    (folder / ".spiceinit").write_text(SPICEINIT)
    # ngspice lowercases d_cosim's sim_args, so the deck names the logic without a folder
    if not LOGIC.is_file():
        sys.stderr.write(f"error: {LOGIC} is missing; run make rtl first\n")
        return 2
    shutil.copyfile(LOGIC, folder / LOGIC.name)
    full = args.start_code is None and args.powerup_delay is None

    source_lines, sweep_params = {}, None
    if args.antenna_phase is not None:
        source_lines, resistance = antenna_lines(args.antenna_phase)
        sweep_params = {"r_source": f"{resistance:.6g}"}
        print(f"antenna: VSWR {ANTENNA_VSWR:g} at {args.antenna_phase:g} degrees, "
              f"{antenna_impedance(args.antenna_phase):.2f} ohm; gains are transducer gains")

    try:
        s21 = parse_sweep(run(prepare(SWEEP_DECK, header, netlist, vdd, sweep_params, source_lines),
                              "sweep", folder))
        best = best_code(s21)
        if args.start_code is None:
            start = start_below_best(best)
            steps = steps_from_start(s21, start)
        else:
            start = args.start_code
        params = {"start_code": start, "cycles": args.cycles}
        lines = dict(source_lines)
        if args.powerup_delay is not None:
            params["t_release"] = f"{RAMP + args.powerup_delay:.4g}"
            lines[SUPPLY_LINE] = f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"
        lanes = [[(prepare(CALIBRATION_DECK, header, netlist, vdd, params, lines), "calibrate")]]
        if full:
            null_params = dict(params, cycles=NULL_CYCLES)
            lanes.append([(prepare(NOISE_DECK, header, netlist, vdd, {"code": best}), "chain_noise"),
                          (prepare(CALIBRATION_DECK, header, netlist, vdd, null_params,
                                   calibration_lines(null=True)), "null")])
        logs = run_lanes(lanes, folder)
        figures = parse_figures(logs["calibrate"])
        if full:
            null = parse_figures(logs["null"])
            noise = chain_noise.parse_log(logs["chain_noise"])
    except (BenchError, chain_noise.ChainNoiseError) as error:
        sys.stderr.write(f"error: {error}\n")
        return 1

    for code, value in enumerate(s21):
        print(f"code {code}: s21 {value:.4f} dB")
    print(f"best_code = {best}")
    print(f"start_code = {start}")
    needed = FIGURES if args.start_code is None else MID_FIGURES
    missing = [name for name in needed if name not in figures]
    if full:
        missing += [f"null {name}" for name in NULL_FIGURES if name not in null]
    if missing and missing != ["move2_cycle"]:
        sys.stderr.write(f"error: the calibration runs printed no {', '.join(missing)}\n")
        return 1
    try:
        for name in needed:
            if name in figures:
                report(name, figures[name])
        if args.start_code is not None:
            end = int(figures["end_code"])
            if not 0 <= end < CODES:
                raise BenchError(f"end code {end} is outside the bank")
            report("s21_shortfall_db", s21[best] - s21[end])
            if "done_cycle" in figures:
                report("done_cycle", figures["done_cycle"])
            else:
                print(f"the search had not ended after {args.cycles} cycles")
        if full:
            report("step1_db", steps[0])
            report("step2_db", steps[1])
            for move, step in ((1, steps[0]), (2, steps[1])):
                held = figures[f"held_move{move}_mv"]
                null_mv = null[f"held_move{move}_mv"]
                report(f"null_move{move}_mv", null_mv)
                report(f"null_share_move{move}", null_share(null_mv, held))
                # the first move's samples lie closer together (chain noise deck)
                suffix = "_move1" if move == 1 else ""
                report(f"noise_ratio_move{move}",
                       chain_noise.noise_ratio(held, step, noise[f"env_noise_rel{suffix}"],
                                               noise[f"chain_noise_mv{suffix}"]))
            report("null_settle_drift_mv", null["settle_drift_mv"])
            report("chain_margin_mv", noise["chain_margin_mv"])
            print(f"smallest decision-chain margin at {noise['margin_device']}")
            report("chain_bw_mhz", noise["chain_bw_mhz"])
    except (BenchError, chain_noise.ChainNoiseError) as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    if "move2_cycle" not in figures and args.start_code is None:
        # The runs worked but the search did not move twice: the row is missed, not the bench.
        print(f"no second move toward the best code within {args.cycles} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
