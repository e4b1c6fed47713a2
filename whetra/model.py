"""Behavioural model bench.

The model's table comes from transistor code sweeps of the whole circuit at
-40, 27 and 125 C at the corner's process and supply, its detector law from
transient runs of the detector at the same three temperatures, and its
decision noise from the decision chain's .noise deck. All of them run here,
at the corner that signoff gives, before the model is compiled and used. A
VSWR 2:1 antenna at eight phases is run on the transistors at the corner's
temperature, against the model's transducer gain and in its calibration.
"""

import argparse
import cmath
import math
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from whetra import chain_noise, function

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "whetra.va"
LOGIC = ROOT / "build" / "rtl" / "cal_fsm.vvp"
SWEEP_DECK = ROOT / "bench" / "model_sweep.sp"
DETECTOR_DECK = ROOT / "bench" / "model_detector.sp"
NOISE_DECK = ROOT / "bench" / "chain_noise.sp"
CALIBRATION_DECK = ROOT / "bench" / "model_calibrate.sp"
ANTENNA_DECK = ROOT / "bench" / "model_antenna.sp"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CODES = 16
TABLE_TEMPS = (-40.0, 27.0, 125.0)
CHECK_TEMPS = (-6.5, 76.0)      # midway between table temperatures
START_MID = 8                   # the product's start code
OFFSET = 2e-3                   # residual comparator offset, the locked 3 sigma bound (V)
EMF = 2 * math.sqrt(2 * 50 * 1e-6)     # -30 dBm available from 50 ohm (V peak)
NOISE_SEED = 20                 # seed of every decision-noise record
CYCLES = 34
PERIOD = 50e-9
FIRST_EDGE = 25e-9              # clock rises at FIRST_EDGE + k * PERIOD
T_RELEASE = 300e-9
WORKERS = 2                     # ngspice runs at once; signoff counts the bench as one
FREQUENCY = 1.8e9
Z0 = 50.0
ANTENNA_VSWR = 2.0
ANTENNA_PHASES = tuple(range(0, 360, 45))      # degrees
SPARE_INDUCTANCE = 1e-12        # the antenna's unused reactive part (H, F)
SPARE_CAPACITANCE = 1e-6

SWEEP_LINE = re.compile(r"^sweep code (\d+) s21 (\S+) s11 (\S+) nf (\S+) tank (\S+) "
                        r"s21_phase (\S+) s11_phase (\S+)$")
ANTENNA_LINE = re.compile(r"^antenna code (\d+) phase (\S+) gt (\S+) tank (\S+)$")
MODEL_ANTENNA_LINE = re.compile(r"^model antenna code (\d+) phase (\S+) gt (\S+) tank (\S+)$")
XMODEL_LINE = ("xmodel code3 code2 code1 code0 oos track_a track_b noise cmp det hold_a hold_b "
               "s21 tank 0 whetra_model")
LEVEL_LINE = re.compile(r"^level (\d) (\S+) (\S+)$")
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
MODEL_LINE = re.compile(r"^model code (\d+) s21 (\S+) s11 (\S+) nf (\S+) tank (\S+)$")
LEVELS = 6                      # detector dwells: 1, 1.02, 0.98, 1.05, 0.95, 1 of amp0
SWING_LIMIT = 10.0              # swing of a law that does not clip (V)


BenchError = function.BenchError
best_code = function.best_code


# PARSING

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"garbled {what}: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def parse_sweep(log, pattern=SWEEP_LINE):
    """Per-code (s21, s11, nf, tank) from a sweep's log, followed by the
    phases of S21 and S11 (degrees) where the sweep prints them."""
    rows = {}
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        if code in rows or not 0 <= code < CODES:
            raise BenchError(f"bad sweep line: {line.strip()!r}")
        rows[code] = tuple(number(match.group(k), f"code {code} figure")
                           for k in range(2, pattern.groups + 1))
    if sorted(rows) != list(range(CODES)):
        raise BenchError(f"the sweep gave codes {sorted(rows)}, not 0 to {CODES - 1}")
    for code, row in rows.items():
        if row[3] <= 0:
            raise BenchError(f"code {code} has a tank amplitude of {row[3]}")
        if any(abs(phase) > 180.001 for phase in row[4:]):
            raise BenchError(f"code {code} has a phase outside -180 to 180 degrees: {row[4:]}")
    return [rows[code] for code in range(CODES)]


def parse_antenna(log, pattern=ANTENNA_LINE, phases=ANTENNA_PHASES):
    """(gt, tank) of every code at each antenna phase, from an antenna run's log."""
    rows = {phase: {} for phase in phases}
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        printed = number(match.group(2), "antenna phase")
        phase = next((phase for phase in phases if abs(phase - printed) < 1e-6), None)
        if phase is None or not 0 <= code < CODES or code in rows[phase]:
            raise BenchError(f"bad antenna line: {line.strip()!r}")
        gain = number(match.group(3), f"code {code} gain at {phase:g} degrees")
        tank = number(match.group(4), f"code {code} tank at {phase:g} degrees")
        if tank <= 0:
            raise BenchError(f"code {code} has a tank amplitude of {tank} at {phase:g} degrees")
        rows[phase][code] = (gain, tank)
    for phase, codes in rows.items():
        if sorted(codes) != list(range(CODES)):
            raise BenchError(f"the antenna run gave codes {sorted(codes)} at {phase:g} degrees, "
                             f"not 0 to {CODES - 1}")
    return {phase: [codes[code] for code in range(CODES)] for phase, codes in rows.items()}


def parse_detector(log):
    """The six dwell levels (amplitude, det) and the envelope pole."""
    levels = {}
    figures = {}
    for line in log.splitlines():
        text = line.strip()
        match = LEVEL_LINE.match(text)
        if match:
            index = int(match.group(1))
            if index in levels:
                raise BenchError(f"detector level {index} printed twice")
            levels[index] = (number(match.group(2), "amplitude"), number(match.group(3), "det"))
            continue
        match = FIGURE_LINE.match(text)
        if match and match.group(1) in ("tau_det", "tank_pp"):
            figures[match.group(1)] = number(match.group(2), match.group(1))
    if sorted(levels) != list(range(LEVELS)):
        raise BenchError(f"the detector run gave levels {sorted(levels)}, not 0 to {LEVELS - 1}")
    for name in ("tau_det", "tank_pp"):
        if name not in figures:
            raise BenchError(f"the detector run printed no {name}")
    if not 0 < figures["tau_det"] < 1e-6:
        raise BenchError(f"an envelope pole of {figures['tau_det']} s is not a pole")
    return [levels[k] for k in range(LEVELS)], figures["tau_det"], figures["tank_pp"]


def clip_swing(x, y, gain):
    """Swing s > 0 of the law s tanh(gain x / s) through the point (x, y),
    or None when y has the other sign. A point at or above the straight
    line does not clip, and gets SWING_LIMIT."""
    linear = gain * x
    if linear == 0 or y / linear <= 0:
        return None
    if abs(y) >= abs(linear) or SWING_LIMIT * math.tanh(abs(linear) / SWING_LIMIT) <= abs(y):
        return SWING_LIMIT
    low, high = abs(y), SWING_LIMIT
    for _ in range(100):
        middle = 0.5 * (low + high)
        if middle * math.tanh(abs(linear) / middle) < abs(y):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_law(levels):
    """Detector law about the auto-zero point: det change = s tanh(g x / s)
    for an amplitude change x, with its own swing s above and below. The
    slope g comes from the small steps (2%) and each swing from the large
    step (5%) on its side, solved in turn. The first and last dwells are at
    the auto-zero amplitude, so their mean is the rest level and their
    difference the drift."""
    if len(levels) != LEVELS:
        raise BenchError(f"expected {LEVELS} levels, got {len(levels)}")
    amp0 = levels[0][0]
    if amp0 <= 0 or abs(levels[-1][0] - amp0) > 1e-3 * amp0:
        raise BenchError("the first and last detector dwells are not at one amplitude")
    rest = 0.5 * (levels[0][1] + levels[-1][1])
    drift = levels[-1][1] - levels[0][1]
    (x_up, y_up), (x_down, y_down), (x_big_up, y_big_up), (x_big_down, y_big_down) = [
        (amplitude - amp0, det - rest) for amplitude, det in levels[1:-1]]
    if not (x_big_up > x_up > 0 > x_down > x_big_down):
        raise BenchError("the detector dwells are not at 1.02, 0.98, 1.05 and 0.95 of amp0")
    gain = (y_up - y_down) / (x_up - x_down)
    if gain == 0:
        raise BenchError("the detector does not respond to the tank amplitude")
    up = down = SWING_LIMIT
    for _ in range(50):
        up = clip_swing(x_big_up, y_big_up, gain)
        down = clip_swing(x_big_down, y_big_down, gain)
        if up is None or down is None:
            raise BenchError("the detector's large steps run against its small ones")
        gain = 0.5 * (up * math.atanh(min(y_up / up, 0.999999)) / x_up
                      + down * math.atanh(min(y_down / down, 0.999999)) / x_down)
    return {"rest": rest, "drift": drift, "gain": gain, "up": up, "down": down, "amp0": amp0}


def decision_noise_mv(gain, amplitude, env_noise_rel, chain_noise_mv):
    """RMS noise of a held difference (mV): the LNA's relative envelope noise
    through the detector law's slope at the tank amplitude, and the chain's own."""
    if amplitude <= 0:
        raise BenchError("the tank amplitude must be positive")
    conversion_mv = abs(gain) * amplitude * 1e3
    return math.hypot(conversion_mv * env_noise_rel, chain_noise_mv)


def noise_record(seed, sigma, cycles=CYCLES):
    """Seeded decision noise (V) as PWL points: one Gaussian value per
    cycle, changed 5 ns after each falling clock edge, so it is steady
    through the rising edge at which the logic reads the decision."""
    if sigma < 0 or not math.isfinite(sigma):
        raise BenchError(f"a decision noise of {sigma} V is not usable")
    draw = random.Random(seed)
    points = [(0.0, 0.0)]
    end = T_RELEASE + (cycles + 1) * PERIOD
    time = FIRST_EDGE + PERIOD / 2 + 5e-9
    while time < end:
        value = draw.gauss(0.0, sigma)
        points.append((time, points[-1][1]))
        points.append((time + 100e-12, value))
        time += PERIOD
    return points


# ANTENNA

def reflection(vswr):
    """Reflection magnitude of a VSWR."""
    if not math.isfinite(vswr) or vswr < 1:
        raise BenchError(f"a VSWR of {vswr} is not one")
    return (vswr - 1) / (vswr + 1)


def antenna_reflection(magnitude, phase):
    """Complex reflection of the antenna against 50 ohm, phase in degrees."""
    if not (math.isfinite(magnitude) and 0 <= magnitude < 1 and math.isfinite(phase)):
        raise BenchError(f"an antenna reflection of {magnitude} at {phase} degrees is not passive")
    return cmath.rect(magnitude, math.radians(phase))


def antenna_impedance(magnitude, phase):
    gamma = antenna_reflection(magnitude, phase)
    return Z0 * (1 + gamma) / (1 - gamma)


def antenna_elements(magnitude, phase, frequency=FREQUENCY):
    """Series resistance, inductance and capacitance that give the antenna's
    impedance at the frequency. An inductor carries a positive reactance and
    a capacitor a negative one. The other part stays at its spare value, and
    the carrying part makes up for it."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"a frequency of {frequency} Hz is not usable")
    impedance = antenna_impedance(magnitude, phase)
    omega = 2 * math.pi * frequency
    if impedance.imag >= 0:
        capacitance = SPARE_CAPACITANCE
        inductance = (impedance.imag + 1 / (omega * capacitance)) / omega
    else:
        inductance = SPARE_INDUCTANCE
        capacitance = 1 / (omega * (omega * inductance - impedance.imag))
    return impedance.real, inductance, capacitance


def wave_scale(s11_db, s11_phase, magnitude, phase):
    """Wave into the input from the antenna over the wave from 50 ohm, at
    the same available power: sqrt(1 - |Gs|^2) / |1 - S11 Gs|."""
    gamma = antenna_reflection(magnitude, phase)
    s11 = cmath.rect(10 ** (s11_db / 20), math.radians(s11_phase))
    mismatch = abs(1 - s11 * gamma)
    if mismatch == 0:
        raise BenchError(f"S11 of {s11_db} dB at {s11_phase} degrees cancels the antenna")
    return math.sqrt(1 - magnitude ** 2) / mismatch


def transducer_gain_db(s21_db, s11_db, s11_phase, magnitude, phase):
    """GT = |S21|^2 (1 - |Gs|^2) / |1 - S11 Gs|^2 with a 50 ohm load, in dB."""
    return s21_db + 20 * math.log10(wave_scale(s11_db, s11_phase, magnitude, phase))


def antenna_compose(magnitude, phases=ANTENNA_PHASES):
    """The antenna deck's compose lines for the phases."""
    elements = [antenna_elements(magnitude, phase) for phase in phases]
    values = {
        "phases": [f"{phase:g}" for phase in phases],
        "resistances": [f"{element[0]:.9g}" for element in elements],
        "inductances": [f"{element[1]:.9g}" for element in elements],
        "capacitances": [f"{element[2]:.9g}" for element in elements],
    }
    return {f"compose {name} values {default}": f"compose {name} values " + " ".join(values[name])
            for name, default in (("phases", "0"), ("resistances", "50"),
                                  ("inductances", "7.82e-15"), ("capacitances", "1e-6"))}


# MODEL NETLISTS

def parabola(t, values, temps=TABLE_TEMPS):
    """Value at t of the parabola through three (temperature, value) points,
    as the model computes it."""
    (t1, t2, t3), (y1, y2, y3) = temps, values
    return (y1 * (t - t2) * (t - t3) / ((t1 - t2) * (t1 - t3))
            + y2 * (t - t1) * (t - t3) / ((t2 - t1) * (t2 - t3))
            + y3 * (t - t1) * (t - t2) / ((t3 - t1) * (t3 - t2)))


def unwrap(phases):
    """Phases (degrees) at the table temperatures, each moved by whole turns
    to within half a turn of the room value, so the parabola through them
    does not sweep round the circle."""
    room = phases[1]
    return [room + (phase - room + 180) % 360 - 180 for phase in phases]


def table_spice(sweeps):
    """The model's per-code table and the subcircuit that joins it to the
    decision chain. Each row is (s21, s11, nf, tank, s21 phase, s11 phase)."""
    cold, room, hot = (sweeps[t] for t in TABLE_TEMPS)
    for rows in (cold, room, hot):
        if len(rows) != CODES or any(len(row) != 6 for row in rows):
            raise BenchError("every table row needs S21, S11, NF, tank and both phases")
    lines = ["* Model table, written by whetra.model from the transistor code sweeps"]
    for code in range(CODES):
        fields = [f"code={code}"]
        for index, name in enumerate(("s21", "s11", "nf", "tank", "s21_phase", "s11_phase")):
            values = [cold[code][index], room[code][index], hot[code][index]]
            if name.endswith("_phase"):
                values = unwrap(values)
            fields += [f"{name}_{suffix}={value:.9g}"
                       for suffix, value in zip(("cold", "room", "hot"), values)]
        lines.append(f".model row{code} whetra_code " + " ".join(fields))
    lines.append(".subckt whetra_model b3 b2 b1 b0 oos track_a track_b noise cmp det hold_a hold_b "
                 "s21 tank vss params: antenna_magnitude=0 antenna_phase=0")
    for code in range(CODES):
        lines.append(f"nrow{code} b3 b2 b1 b0 s21 s11 nf tank gt vss row{code} "
                     "antenna_magnitude={antenna_magnitude} antenna_phase={antenna_phase}")
    for node in ("s21", "s11", "nf", "tank", "gt"):
        lines.append(f"rload_{node} {node} vss 1")
    lines.append("ndecide tank oos track_a track_b noise cmp det hold_a hold_b vss decision")
    lines.append(".ends whetra_model")
    return "\n".join(lines) + "\n"


def decision_spice(laws, taus, vdd, offset, noise_points):
    """The decision chain's model card and the decision-noise source."""
    fields = [f"vdd={vdd:g}", f"vth={0.5 * vdd:g}", f"emf={EMF:.9g}", f"offset={offset:.6g}"]
    for suffix, temp in zip(("cold", "room", "hot"), TABLE_TEMPS):
        law = laws[temp]
        fields += [f"rest_{suffix}={law['rest']:.9g}", f"gain_{suffix}={law['gain']:.9g}",
                   f"up_{suffix}={law['up']:.9g}", f"down_{suffix}={law['down']:.9g}",
                   f"tau_{suffix}={taus[temp]:.6g}"]
    lines = ["* Decision chain and its noise, written by whetra.model",
             ".model decision whetra_decision " + " ".join(fields)]
    pwl = " ".join(f"{time:.6g} {value:.6g}" for time, value in noise_points)
    lines.append(f"vnoise noise 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def model_deck_head(title, temp, vdd):
    """Title, model files, temperature and held controls of a model-only deck."""
    return f"""* Whetra model figures {title}
.include model_table.spice
.include decision_quiet.spice
.temp {temp:g}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
voos oos 0 {vdd:g}
vta track_a 0 {vdd:g}
vtb track_b 0 {vdd:g}
"""


def model_deck_loop(vdd, reads):
    """Control block that steps the bank inputs over the 16 codes and runs
    the reads at each code's operating point."""
    nl = "\n"
    return f""".control
set num_threads=1
pre_osdi whetra.osdi
let code = 0
while code < 16
  alter vb0 dc = {vdd:g}*(code - 2*floor(code/2))
  alter vb1 dc = {vdd:g}*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = {vdd:g}*(floor(code/4) - 2*floor(code/8))
  alter vb3 dc = {vdd:g}*floor(code/8)
  op
{nl.join(reads)}
  destroy
  let code = code + 1
end
.endc
.end
"""


def check_deck(temp, vdd):
    """Model figures over the 16 codes at one temperature."""
    instance = ("xmodel b3 b2 b1 b0 oos track_a track_b noise cmp det hold_a hold_b s21 tank 0 "
                "whetra_model\n")
    reads = ["  let s21 = v(s21)",
             "  let s11 = v(xmodel.s11)",
             "  let nf = v(xmodel.nf)",
             "  let tank = v(tank)",
             "  echo model code $&code s21 $&s21 s11 $&s11 nf $&nf tank $&tank"]
    return model_deck_head("over the bank codes", temp, vdd) + instance + model_deck_loop(vdd, reads)


def antenna_check_deck(temp, vdd, magnitude, phases=ANTENNA_PHASES):
    """Model GT and tank over the 16 codes, one model instance per antenna phase."""
    instances = []
    reads = []
    for index, phase in enumerate(phases):
        instances.append(f"xantenna{index} b3 b2 b1 b0 oos track_a track_b noise cmp{index} det{index} "
                         f"hold_a{index} hold_b{index} s21_{index} tank{index} 0 whetra_model "
                         f"antenna_magnitude={magnitude:.9g} antenna_phase={phase:g}")
        reads += [f"  let gt = v(xantenna{index}.gt)",
                  f"  let tank = v(tank{index})",
                  f"  echo model antenna code $&code phase {phase:g} gt $&gt tank $&tank"]
    nl = "\n"
    return model_deck_head("from a mismatched antenna over the bank codes", temp, vdd) + f"""{nl.join(instances)}
""" + model_deck_loop(vdd, reads)


# CALIBRATION TRACE

TRACE_SIGNALS = ("v(rst_n)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(track_a)",
                 "v(track_b)", "v(oos)", "v(k3)", "v(k2)", "v(k1)", "v(k0)", "v(done)", "v(cmp)",
                 "v(hold_a)", "v(hold_b)", "v(noise)")


def read_trace(text):
    """Columns of a wrdata file with one time scale and vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the calibration trace is empty")
    names = lines[0]
    if names[0] != "time" or any(name not in names for name in TRACE_SIGNALS):
        raise BenchError(f"the calibration trace has columns {names}")
    columns = {name: [] for name in names}
    for row in lines[1:]:
        if len(row) != len(names):
            raise BenchError(f"a trace row has {len(row)} fields, not {len(names)}")
        for name, field in zip(names, row):
            columns[name].append(number(field, "trace value"))
    if len(columns["time"]) < 10:
        raise BenchError("the calibration trace is too short")
    return columns


def sample(columns, name, time):
    """Linear interpolation of one trace column."""
    times = columns["time"]
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"time {time} lies outside the trace")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (time - times[low]) / span
    return columns[name][low] + share * (columns[name][high] - columns[name][low])


def bits(columns, names, time, vdd):
    value = 0
    for name in names:
        level = sample(columns, name, time)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"{name} is between levels ({level:.3f} V) at {time:.4g} s")
        value = 2 * value + (level > 0.5 * vdd)
    return value


def first_edge():
    """The first rising clock edge after reset release (s)."""
    return FIRST_EDGE + PERIOD * (math.floor((T_RELEASE - FIRST_EDGE) / PERIOD) + 1)


def analyse(columns, vdd, offset, cycles=CYCLES):
    """Cycle-by-cycle record of one calibration: code, cal_code and done
    mid-cycle, and each decision's held difference and noise just before
    the edge at which the logic reads it."""
    first = first_edge()
    record = []
    done_cycle = None
    decisions = []
    previous = None
    for cycle in range(1, cycles + 1):
        edge = first + (cycle - 1) * PERIOD
        middle = edge + 15e-9
        state = {
            "code": bits(columns, ("v(code3)", "v(code2)", "v(code1)", "v(code0)"), middle, vdd),
            "cal": bits(columns, ("v(k3)", "v(k2)", "v(k1)", "v(k0)"), middle, vdd),
            "done": bits(columns, ("v(done)",), middle, vdd),
            "track": bits(columns, ("v(track_a)", "v(track_b)"), middle, vdd),
            "oos": bits(columns, ("v(oos)",), middle, vdd),
        }
        if previous is not None and previous["track"] == 0 and previous["oos"] == 0 \
                and previous["done"] == 0:
            before = edge - 2e-9
            difference = sample(columns, "v(hold_a)", before) - sample(columns, "v(hold_b)", before)
            noise = sample(columns, "v(noise)", before)
            cmp = bits(columns, ("v(cmp)",), before, vdd)
            if cmp != (difference + offset + noise > 0):
                raise BenchError(f"cycle {cycle}: cmp is {cmp} for a decision input of "
                                 f"{1e3 * (difference + offset + noise):.4f} mV")
            decisions.append((cycle, difference, noise))
        record.append(state)
        if state["done"] and done_cycle is None:
            done_cycle = cycle
        previous = state
    return {"record": record, "done_cycle": done_cycle,
            "end_code": record[done_cycle - 1]["cal"] if done_cycle else None,
            "decisions": decisions}


def noisy_flips(decisions, offset):
    """Decisions whose outcome the noise turned round."""
    return sum(1 for _, difference, noise in decisions
               if (difference + offset > 0) != (difference + offset + noise > 0))


# RUNS

def copy_logic(folder):
    """Put the compiled logic into the run folder, where the decks name it
    without a folder, because ngspice lowercases d_cosim's sim_args."""
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing; run make rtl first")
    shutil.copyfile(LOGIC, folder / LOGIC.name)


def header_at(header, temp, folder):
    """A copy of signoff's header with the circuit at another temperature."""
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the header {header} has no single .temp line")
    path = folder / f"header_{temp:g}.spice"
    path.write_text(text)
    return path


def run_all(jobs, folder):
    """Run (text, name) decks, WORKERS at a time; every failure is reported."""
    def one(job):
        try:
            return job[1], function.run(job[0], job[1], folder), None
        except BenchError as error:
            return job[1], None, str(error)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, jobs))
    failures = [error for _, _, error in results if error]
    if failures:
        raise BenchError("; ".join(failures))
    return {name: log for name, log, _ in results}


def label(temp):
    return f"{temp:g}".replace("-", "m").replace(".", "p")


def calibration_text(vdd, start, offset, temp, name, antenna=None):
    """The calibration deck for one run. antenna, when given, is the
    reflection's (magnitude, phase in degrees) that the model sees."""
    title, body = CALIBRATION_DECK.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    replacements = {
        ".include decision_noise.spice": f".include {name}_decision.spice",
        ".param vdd=1.8": f".param vdd={vdd:g}",
        ".param start_code=8": f".param start_code={start}",
        f".param t_release=300n": f".param t_release={T_RELEASE:g}",
        ".param cycles=34": f".param cycles={CYCLES}",
        "wrdata calibration.txt": f"wrdata {name}.txt",
    }
    if antenna is not None:
        magnitude, phase = antenna
        antenna_reflection(magnitude, phase)
        replacements[XMODEL_LINE] = (f"{XMODEL_LINE} antenna_magnitude={magnitude:.9g} "
                                     f"antenna_phase={phase:g}")
    for old, new in replacements.items():
        if body.count(old) != 1:
            raise BenchError(f"{CALIBRATION_DECK.name} has no single {old!r}")
        body = body.replace(old, new)
    return f"{title}\n.temp {temp:g}\n{body}"


PI_COIL = re.compile(r"^(xlpi pi_a gate coil l=)(\S+?)n(\s.*)$", re.MULTILINE)


def scale_pi_coil(netlist_text, factor):
    """The netlist with the Pi coil's inductance times factor."""
    if not math.isfinite(factor) or not 0.5 <= factor <= 1.5:
        raise BenchError(f"a Pi coil factor of {factor} is outside 0.5 to 1.5")
    found = PI_COIL.findall(netlist_text)
    if len(found) != 1:
        raise BenchError(f"the netlist has {len(found)} Pi coil lines, not one")
    nominal = number(found[0][1], "Pi coil inductance")
    return PI_COIL.sub(lambda match: f"{match.group(1)}{nominal * factor:.6g}n{match.group(3)}",
                       netlist_text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whetra.model")
    parser.add_argument("--coil-factor", type=float, default=None, metavar="FACTOR",
                        help="run every transistor deck with the Pi coil at this fraction of "
                             "its nominal inductance (the datasheet's coil tolerance)")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.stderr.write(f"error: signoff's environment is incomplete ({error})\n")
        return 2
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        if args.coil_factor is not None:
            scaled = scale_pi_coil(Path(netlist).read_text(), args.coil_factor)
            netlist = str(folder / "cells_coil.spice")
            Path(netlist).write_text(scaled)
            print(f"Pi coil at {args.coil_factor:g} of its nominal inductance")
        copy_logic(folder)
        return bench(folder, header, netlist, vdd, corner_temp)
    except (BenchError, chain_noise.ChainNoiseError) as error:
        sys.stderr.write(f"error: {error}\n")
        return 1


def bench(folder, header, netlist, vdd, corner_temp):
    # MODEL
    compiled = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "whetra.osdi")],
                              capture_output=True, text=True)
    (folder / "openvaf.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not (folder / "whetra.osdi").is_file():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}; see {folder / 'openvaf.log'}")

    # TRANSISTOR SWEEPS
    check_temps = sorted({corner_temp, *CHECK_TEMPS})
    sweep_temps = sorted({*TABLE_TEMPS, *check_temps})
    calibration_temps = sorted({corner_temp, TABLE_TEMPS[0], TABLE_TEMPS[-1]})
    headers = {temp: header_at(header, temp, folder) for temp in sweep_temps}
    logs = run_all([(function.prepare(SWEEP_DECK, headers[temp], netlist, vdd), f"sweep_{label(temp)}")
                    for temp in sweep_temps], folder)
    sweeps = {temp: parse_sweep(logs[f"sweep_{label(temp)}"]) for temp in sweep_temps}

    # DETECTOR LAW, DECISION NOISE AND ANTENNA SWEEP
    # The antenna sweep goes last, where it fills the lane that the short
    # noise decks leave while the third detector run goes on.
    jobs = []
    for temp in TABLE_TEMPS:
        amp0 = EMF * sweeps[temp][START_MID][3]
        jobs.append((function.prepare(DETECTOR_DECK, headers[temp], netlist, vdd,
                                      {"amp0": f"{amp0:.6g}"}, top=False),
                     f"detector_{label(temp)}"))
    for temp in calibration_temps:
        best = best_code([row[0] for row in sweeps[temp]])
        jobs.append((function.prepare(NOISE_DECK, headers[temp], netlist, vdd, {"code": best}),
                     f"chain_noise_{label(temp)}"))
    magnitude = reflection(ANTENNA_VSWR)
    jobs.append((function.prepare(ANTENNA_DECK, headers[corner_temp], netlist, vdd,
                                  lines=antenna_compose(magnitude)), "antenna"))
    logs = run_all(jobs, folder)
    antenna = parse_antenna(logs["antenna"])
    laws, taus = {}, {}
    for temp in TABLE_TEMPS:
        levels, taus[temp], _ = parse_detector(logs[f"detector_{label(temp)}"])
        laws[temp] = fit_law(levels)
    sigmas = {}
    for temp in calibration_temps:
        noise = chain_noise.parse_log(logs[f"chain_noise_{label(temp)}"])
        best = best_code([row[0] for row in sweeps[temp]])
        gain = parabola(temp, [laws[t]["gain"] for t in TABLE_TEMPS])
        sigmas[temp] = 1e-3 * decision_noise_mv(gain, EMF * sweeps[temp][best][3],
                                                noise["env_noise_rel"], noise["chain_noise_mv"])

    # MODEL AGAINST TRANSISTORS
    (folder / "model_table.spice").write_text(table_spice(sweeps))
    (folder / "decision_quiet.spice").write_text(decision_spice(laws, taus, vdd, 0.0, [(0.0, 0.0)]))
    jobs = [(check_deck(temp, vdd), f"model_{label(temp)}") for temp in check_temps]
    jobs.append((antenna_check_deck(corner_temp, vdd, magnitude), "model_antenna"))
    logs = run_all(jobs, folder)
    errors = {}
    for temp in check_temps:
        model = parse_sweep(logs[f"model_{label(temp)}"], MODEL_LINE)
        errors[temp] = max(abs(model[code][0] - sweeps[temp][code][0]) for code in range(CODES))
        for code in range(CODES):
            print(f"{temp:g} C code {code}: s21 {sweeps[temp][code][0]:.4f} dB transistors, "
                  f"{model[code][0]:.4f} dB model")

    # The formula on the corner's own sweep tells the arithmetic's error
    # apart from the model's interpolation.
    model_antenna = parse_antenna(logs["model_antenna"], MODEL_ANTENNA_LINE)
    gain_error = tank_error = formula_error = 0.0
    for phase in ANTENNA_PHASES:
        impedance = antenna_impedance(magnitude, phase)
        phase_error = 0.0
        for row, (gain, tank), (model_gain, model_tank) in zip(sweeps[corner_temp], antenna[phase],
                                                               model_antenna[phase]):
            phase_error = max(phase_error, abs(model_gain - gain))
            tank_error = max(tank_error, abs(20 * math.log10(model_tank / tank)))
            formula = transducer_gain_db(row[0], row[1], row[5], magnitude, phase)
            formula_error = max(formula_error, abs(formula - gain))
        gain_error = max(gain_error, phase_error)
        listed = " ".join(f"{gain:.3f}" for gain, _ in antenna[phase])
        print(f"antenna {phase:g} deg ({impedance.real:.2f}{impedance.imag:+.2f}j ohm): GT by code "
              f"{listed} dB on transistors, model within {phase_error:.5f} dB")

    # CALIBRATION RECORDS
    runs = []
    for temp in calibration_temps:
        starts = range(CODES) if temp == corner_temp else (START_MID,)
        for start in starts:
            for sign in (1, -1):
                runs.append((temp, start, sign))
    jobs = []
    for temp, start, sign in runs:
        name = f"cal_{label(temp)}_{start}_{'p' if sign > 0 else 'n'}"
        seed = NOISE_SEED * 1000 + 100 * (sign > 0) + start
        points = noise_record(seed, sigmas[temp])
        (folder / f"{name}_decision.spice").write_text(
            decision_spice(laws, taus, vdd, sign * OFFSET, points))
        jobs.append((calibration_text(vdd, start, sign * OFFSET, temp, name), name))

    # The antenna runs draw the same noise records as the 50 ohm runs from code 8.
    antenna_runs = [(phase, sign) for phase in ANTENNA_PHASES for sign in (1, -1)]
    antenna_jobs = []
    for phase, sign in antenna_runs:
        name = f"antenna_{phase}_{'p' if sign > 0 else 'n'}"
        seed = NOISE_SEED * 1000 + 100 * (sign > 0) + START_MID
        points = noise_record(seed, sigmas[corner_temp])
        (folder / f"{name}_decision.spice").write_text(
            decision_spice(laws, taus, vdd, sign * OFFSET, points))
        antenna_jobs.append((calibration_text(vdd, START_MID, sign * OFFSET, corner_temp, name,
                                              (magnitude, phase)), name))
    run_all(jobs + antenna_jobs, folder)
    results = {}
    for (temp, start, sign), (_, name) in zip(runs, jobs):
        columns = read_trace((folder / f"{name}.txt").read_text())
        results[(temp, start, sign)] = analyse(columns, vdd, sign * OFFSET)
    antenna_results = {}
    for (phase, sign), (_, name) in zip(antenna_runs, antenna_jobs):
        columns = read_trace((folder / f"{name}.txt").read_text())
        antenna_results[(phase, sign)] = analyse(columns, vdd, sign * OFFSET)

    # FIGURES
    worst_error, worst_cycles, flips, decisions = 0.0, 0, 0, 0
    mid_error, mid_cycles = 0.0, 0
    gains = {}
    for (temp, start, sign), result in results.items():
        s21 = [row[0] for row in sweeps[temp]]
        best = best_code(s21)
        if result["done_cycle"] is None:
            # A search still running at the end of the record misses the cycle row
            # with one cycle more than the record, and is judged at its cal_code.
            shortfall = s21[best] - s21[result["record"][-1]["cal"]]
            cycles = CYCLES + 1
            print(f"{temp:g} C start {start} offset {sign * OFFSET * 1e3:+.1f} mV: "
                  f"no end within {CYCLES} cycles, cal_code {result['record'][-1]['cal']}")
        else:
            shortfall = s21[best] - s21[result["end_code"]]
            cycles = result["done_cycle"]
            lost = noisy_flips(result["decisions"], sign * OFFSET)
            print(f"{temp:g} C start {start} offset {sign * OFFSET * 1e3:+.1f} mV: end code "
                  f"{result['end_code']} (best {best}), done at cycle {cycles}, "
                  f"{shortfall:.4f} dB short, {lost} of {len(result['decisions'])} decisions "
                  "turned by noise")
        if temp == corner_temp:
            worst_error = max(worst_error, shortfall)
            worst_cycles = max(worst_cycles, cycles)
            if start == START_MID:
                mid_error = max(mid_error, shortfall)
                mid_cycles = max(mid_cycles, cycles)
            flips += noisy_flips(result["decisions"], sign * OFFSET)
            decisions += len(result["decisions"])
        if start == START_MID:
            end = result["end_code"]
            after = s21[end if end is not None else result["record"][-1]["cal"]]
            before, worst_after = gains.get(temp, (s21[START_MID], math.inf))
            gains[temp] = (before, min(worst_after, after))
    antenna_error, antenna_cycles, antenna_distance = 0.0, 0, 0
    recovered = []
    for (phase, sign), result in antenna_results.items():
        phase_gains = [gain for gain, _ in antenna[phase]]
        best = best_code(phase_gains)
        end = result["end_code"]
        if end is None:
            end = result["record"][-1]["cal"]
            ending = f"no end within {CYCLES} cycles, cal_code {end}"
            cycles = CYCLES + 1
        else:
            cycles = result["done_cycle"]
            ending = f"end code {end}, done at cycle {cycles}"
        antenna_error = max(antenna_error, phase_gains[best] - phase_gains[end])
        antenna_cycles = max(antenna_cycles, cycles)
        antenna_distance = max(antenna_distance, abs(end - best))
        recovered.append(phase_gains[end] - phase_gains[START_MID])
        print(f"antenna {phase:g} deg offset {sign * OFFSET * 1e3:+.1f} mV: best code {best}, "
              f"{ending}; GT {phase_gains[START_MID]:.3f} dB at code {START_MID}, "
              f"{phase_gains[end]:.3f} dB at the end code, {phase_gains[best]:.3f} dB at the best code")
    for temp in calibration_temps:
        print(f"{temp:g} C: decision noise {sigmas[temp] * 1e3:.3f} mV rms per held difference")
    for temp in TABLE_TEMPS:
        law = laws[temp]
        print(f"{temp:g} C detector law: rest {law['rest']:.4f} V, slope {law['gain']:.2f}, "
              f"swing {law['up']:.3f} V up and {law['down']:.3f} V down about "
              f"{law['amp0'] * 1e3:.2f} mV, drift {law['drift'] * 1e3:.3f} mV, "
              f"pole {taus[temp] * 1e9:.1f} ns")
    report("s21_error_db", max(errors.values()))
    report("s21_error_corner_db", errors[corner_temp])
    report("s21_error_mid_db", max(errors[t] for t in check_temps if t != corner_temp))
    report("cal_error_db", worst_error)
    report("cal_cycles", worst_cycles)
    report("cal_error_mid_db", mid_error)
    report("cal_cycles_mid", mid_cycles)
    report("decisions", decisions)
    report("noisy_decisions", flips)
    report("decision_noise_mv", sigmas[corner_temp] * 1e3)
    report("det_slope", parabola(corner_temp, [laws[t]["gain"] for t in TABLE_TEMPS]))
    for temp, suffix in ((corner_temp, ""), (TABLE_TEMPS[0], "_cold"), (TABLE_TEMPS[-1], "_hot")):
        before, after = gains[temp]
        report(f"gain_before{suffix}_db", before)
        report(f"gain_after{suffix}_db", after)
    report("antenna_cal_error_db", antenna_error)
    report("antenna_cal_cycles", antenna_cycles)
    report("antenna_code_distance", antenna_distance)
    report("antenna_recovered_min_db", min(recovered))
    report("antenna_recovered_max_db", max(recovered))
    report("antenna_model_error_db", gain_error)
    report("antenna_tank_error_db", tank_error)
    report("antenna_formula_error_db", formula_error)
    return 0


def report(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
