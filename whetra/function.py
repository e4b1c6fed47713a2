"""Whole-circuit calibration bench.

The logic runs in d_cosim, whose Icarus process serves one analysis only, so
the S21 sweep that finds the best code and the calibration transient are two
ngspice runs. signoff starts this once per corner with the corner's header and
netlist in SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SWEEP_DECK = ROOT / "bench" / "function_sweep.sp"
CALIBRATION_DECK = ROOT / "bench" / "function.sp"
CODES = 16
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")
FIGURES = ("move2_cycle", "power_mw", "held_move1_mv", "held_move2_mv", "gate_settle_uv")
SWEEP_LINE = re.compile(r"^sweep code (\d+) s21_db (\S+)\s*$")
SUPPLY_LINE = "vdd vdd 0 {vdd}"
RAMP = 1e-6                     # supply ramp of a power-up run (s)


class BenchError(RuntimeError):
    """A run that gave no usable answer."""


def prepare(deck, header, netlist, vdd, params=None, lines=None):
    """Deck text with the corner's models and cells, the given parameters and
    the given replacements of whole lines."""
    title, body = deck.read_text().split("\n", 1)
    for old, new in (lines or {}).items():
        body, count = re.subn(rf"^{re.escape(old)}$", new, body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck.name} has no single line {old!r}")
    include = ".include circuit/whetra.spice"
    if include not in body:
        raise BenchError(f"{deck.name} does not include the top level")
    body = body.replace(include, f".include {ROOT / 'circuit' / 'whetra.spice'}")
    body = body.replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        body, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck.name} has no single .param {name}")
    head = [title, f".include {header}", f".include {netlist}", f".param vdd={vdd}",
            ".options reltol=1e-4"]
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whetra.function")
    parser.add_argument("--powerup-delay", type=float, metavar="SECONDS",
                        help="ramp the supply from 0 over 1 us and release reset this long "
                             "after the ramp ends")
    args = parser.parse_args(argv)
    if args.powerup_delay is not None and not 0 <= args.powerup_delay <= 100e-6:
        parser.error("--powerup-delay must lie between 0 and 100e-6 s")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.stderr.write(f"error: signoff's environment is incomplete ({error})\n")
        return 2
    (folder / ".spiceinit").write_text(SPICEINIT)

    try:
        s21 = parse_sweep(run(prepare(SWEEP_DECK, header, netlist, vdd), "sweep", folder))
        best = best_code(s21)
        start = max(best - 3, 0)
        params = {"start_code": start}
        lines = {}
        if args.powerup_delay is not None:
            params["t_release"] = f"{RAMP + args.powerup_delay:.4g}"
            lines[SUPPLY_LINE] = f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"
        log = run(prepare(CALIBRATION_DECK, header, netlist, vdd, params, lines),
                  "calibrate", folder)
        figures = parse_figures(log)
    except BenchError as error:
        sys.stderr.write(f"error: {error}\n")
        return 1

    for code, value in enumerate(s21):
        print(f"code {code}: s21 {value:.4f} dB")
    print(f"best_code = {best}")
    print(f"start_code = {start}")
    missing = [name for name in FIGURES if name not in figures]
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:g}")
    if missing == ["move2_cycle"]:
        # The runs worked but the search did not move twice: the row is missed, not the bench.
        print("no second move toward the best code within ten cycles")
        return 0
    if missing:
        sys.stderr.write(f"error: the calibration run printed no {', '.join(missing)}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
