"""Loss-aware synthesis of the input Pi-match.

Each L-section is a series inductor on its low-resistance side and a shunt
capacitor on its high-resistance side. Parts carry their finite Q as a series
resistance (inductor R = X/Q_L, capacitor R = X/Q_C), and a section is solved
so that it presents the source resistance at the port from which it is driven
(Kumar, Singh and Dutta, "Analytical design technique for real-to-real single-
and dual-frequency impedance matching networks in lossy passive environment",
Section 3). The Pi is a section driven from the antenna into a virtual
resistance, then a section driven from that resistance into the gate, with the
two series inductors summed into one coil (same paper, Section 4).
"""

import argparse
import math
import os
import shlex
import sys
from dataclasses import dataclass

import numpy as np

F0 = 1.8e9
Q_COIL = 5.0
Q_MIM = 30.0

# EXTENDED BANK SEARCH
EXTENDED_BANKS = 4    # whole banks searched past each end
SEARCH_STEP = 0.25    # codes

# KIT MIM DENSITY (cap_mim_m3_1, nominal)
MIM_CA = 2.0e-15      # F/um^2
MIM_DW = 0.15         # um added to each side


class MatchError(ValueError):
    """Input that no network can be built from."""


def _check_number(name, value, zero_allowed=False):
    if value is None:
        raise MatchError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MatchError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number < 0 or (number == 0 and not zero_allowed):
        bound = "zero or positive" if zero_allowed else "positive"
        raise MatchError(f"{name} must be {bound} and finite, got {value!r}")
    return number


def _check_positive(name, value):
    return _check_number(name, value)


def _check_not_negative(name, value):
    return _check_number(name, value, zero_allowed=True)


def _loss_factor(name, q):
    """1/Q, or 0 for an ideal part (Q given as None or inf)."""
    if q is None or (isinstance(q, str) and q.strip().lower() == "inf"):
        return 0.0
    if isinstance(q, float) and q == math.inf:
        return 0.0
    return 1.0 / _check_positive(name, q)


def _positive_root(a, b, c, what):
    disc = b * b - 4 * a * c
    if disc < 0:
        raise MatchError(f"no real solution for {what}")
    roots = [(-b + s * math.sqrt(disc)) / (2 * a) for s in (1, -1)]
    roots = [r for r in roots if r > 0]
    if not roots:
        raise MatchError(f"no positive solution for {what}")
    return min(roots)


@dataclass
class Section:
    """A solved L-section: series L toward r_low, shunt C across r_high."""
    r_low: float
    r_high: float
    freq: float
    l: float
    c: float
    q_l: float
    q_c: float
    driven: str

    def elements(self):
        """Elements from the r_high port to the r_low port."""
        return [("shunt_c", self.c, self.q_c), ("series_l", self.l, self.q_l)]


def lsection(r_low, r_high, freq=F0, q_l=Q_COIL, q_c=Q_MIM, driven="high"):
    """Series L on the r_low side, shunt C on the r_high side.

    driven="high": the source sits at the capacitor port and the section,
    loaded by r_low, presents r_high there. driven="low": the source sits at
    the inductor port and the section, loaded by r_high, presents r_low.
    Q of None or inf means an ideal part.
    """
    r_low = _check_positive("r_low", r_low)
    r_high = _check_positive("r_high", r_high)
    freq = _check_positive("freq", freq)
    g_l = _loss_factor("q_l", q_l)
    g_c = _loss_factor("q_c", q_c)
    if r_high <= r_low:
        raise MatchError(f"r_high ({r_high}) must exceed r_low ({r_low})")
    if driven not in ("high", "low"):
        raise MatchError(f"driven must be 'high' or 'low', got {driven!r}")
    omega = 2 * math.pi * freq

    if driven == "high":
        # (r_low + X_L g_l + j X_L) || Z_C = r_high
        x_l = _positive_root(1 + g_l * g_l,
                             2 * r_low * g_l - r_high * (g_l + g_c),
                             r_low * r_low - r_high * r_low,
                             "the series reactance")
        r_a = r_low + x_l * g_l
        b_c = x_l / (r_a * r_a + x_l * x_l)
    else:
        # X_L g_l + j X_L + (r_high || Z_C) = r_low
        b_c = _positive_root(r_low * (g_c * g_c + 1),
                             2 * r_low * g_c / r_high - g_l - g_c,
                             r_low / r_high ** 2 - 1 / r_high,
                             "the shunt susceptance")
        g = 1 / r_high + b_c * g_c
        x_l = b_c / (g * g + b_c * b_c)
    x_c = 1 / (b_c * (1 + g_c * g_c))
    q_l = math.inf if g_l == 0 else 1 / g_l
    q_c = math.inf if g_c == 0 else 1 / g_c
    return Section(r_low, r_high, freq, x_l / omega, 1 / (omega * x_c), q_l, q_c, driven)


@dataclass
class Pi:
    """Antenna shunt C_L, one coil L, gate shunt C_R."""
    r_source: float
    r_gate: float
    r_virtual: float
    freq: float
    c_l: float
    l: float
    c_r: float
    q_l: float
    q_c: float
    antenna: Section
    gate: Section

    def elements(self):
        return [("shunt_c", self.c_l, self.q_c), ("series_l", self.l, self.q_l),
                ("shunt_c", self.c_r, self.q_c)]


def pi_match(r_source, r_gate, r_virtual, freq=F0, q_l=Q_COIL, q_c=Q_MIM):
    """Pi from r_source to r_gate through the virtual resistance r_virtual.

    The antenna section is driven from the antenna and loaded by r_virtual;
    the gate section is driven from r_virtual and loaded by r_gate. The two
    inductors become one coil.
    """
    r_source = _check_positive("r_source", r_source)
    r_gate = _check_positive("r_gate", r_gate)
    r_virtual = _check_positive("r_virtual", r_virtual)
    if r_virtual >= min(r_source, r_gate):
        raise MatchError(f"r_virtual ({r_virtual}) must be below both port resistances")
    antenna = lsection(r_virtual, r_source, freq, q_l, q_c, driven="high")
    gate = lsection(r_virtual, r_gate, freq, q_l, q_c, driven="low")
    return Pi(r_source, r_gate, r_virtual, freq, antenna.c, antenna.l + gate.l, gate.c,
              antenna.q_l, antenna.q_c, antenna, gate)


# TWO-PORT EVALUATION

def _impedance(kind, value, q, omega):
    if kind in ("series_l", "shunt_l"):
        x = omega * value
        return (0 if q in (None, math.inf) else x / q) + 1j * x
    if kind in ("series_c", "shunt_c"):
        x = 1 / (omega * value)
        return (0 if q in (None, math.inf) else x / q) - 1j * x
    if kind in ("series_r", "shunt_r"):
        return complex(value)
    if kind in ("series_z", "shunt_z"):
        return complex(value)
    raise MatchError(f"unknown element kind {kind!r}")


def abcd(elements, freq=F0):
    """Cascade of (kind, value, q) from port 1 to port 2."""
    omega = 2 * math.pi * _check_positive("freq", freq)
    matrix = np.eye(2, dtype=complex)
    for kind, value, q in elements:
        z = _impedance(kind, value, q, omega)
        if kind.startswith("series"):
            step = np.array([[1, z], [0, 1]], dtype=complex)
        else:
            step = np.array([[1, 0], [1 / z, 1]], dtype=complex)
        matrix = matrix @ step
    return matrix


@dataclass
class TwoPort:
    z_in: complex
    s11_db: float
    s21_db: float
    loss_db: float


def _drive(elements, z_source, z_load, freq):
    """Input impedance, port 1 voltage and current, and load power for 1 V of EMF."""
    (a, b), (c, d) = abcd(elements, freq)
    z_load = complex(z_load)
    if z_load.real <= 0:
        raise MatchError("the load must have a positive real part")
    z_in = (a * z_load + b) / (c * z_load + d)
    v_in = z_in / (z_in + z_source)
    i_in = 1 / (z_in + z_source)
    v_2 = d * v_in - b * i_in
    p_load = abs(v_2) ** 2 * (1 / z_load).real / 2
    return z_in, v_in, i_in, p_load


def evaluate(elements, z_source, z_load, freq=F0):
    """Port 1 driven from z_source (real), port 2 loaded by z_load.

    s11 is referred to z_source. s21 is the transducer gain from the source's
    available power to the load. loss is the power entering port 1 over the
    power reaching the load.
    """
    r_source = _check_positive("z_source", z_source)
    z_in, v_in, i_in, p_load = _drive(elements, r_source, z_load, freq)
    gamma = (z_in - r_source) / (z_in + r_source)
    p_in = (v_in * np.conj(i_in)).real / 2
    p_avail = 1 / (8 * r_source)
    return TwoPort(z_in, 20 * math.log10(abs(gamma)) if abs(gamma) > 0 else -math.inf,
                   10 * math.log10(p_load / p_avail), 10 * math.log10(p_in / p_load))


def transducer_gain_db(elements, z_source, z_load, freq=F0):
    """Load power over the available power of a complex source."""
    try:
        z_source = complex(z_source)
    except (TypeError, ValueError):
        raise MatchError(f"z_source is not a number: {z_source!r}") from None
    if not (math.isfinite(z_source.real) and math.isfinite(z_source.imag)) or z_source.real <= 0:
        raise MatchError(f"the source must have a positive, finite real part, got {z_source!r}")
    _, _, _, p_load = _drive(elements, z_source, z_load, freq)
    return 10 * math.log10(p_load * 8 * z_source.real)


def antenna_impedance(vswr, phase_deg, r_ref=50.0):
    """Source impedance of an antenna of the given VSWR and reflection phase."""
    vswr = _check_positive("vswr", vswr)
    r_ref = _check_positive("r_ref", r_ref)
    if vswr < 1:
        raise MatchError(f"vswr must be at least 1, got {vswr!r}")
    phase = _finite("phase", phase_deg)
    gamma = (vswr - 1) / (vswr + 1) * complex(math.cos(math.radians(phase)),
                                              math.sin(math.radians(phase)))
    return r_ref * (1 + gamma) / (1 - gamma)


def gate_load(r_gate, c_dev, freq=F0):
    """The core at its gate as R2 in parallel with C_dev."""
    omega = 2 * math.pi * freq
    return 1 / (1 / r_gate + 1j * omega * c_dev)


# BANK ON C_L

@dataclass
class Bank:
    """Binary bank of unit cells: MIM over an NMOS switch to vss.

    An off unit is its MIM in series with the switch's drain capacitance.
    Q values are those of a whole unit, on and off, from a bank simulation.
    """
    unit_mim: float
    unit_cj: float
    q_on: float
    q_off: float
    units: int = 15

    def unit(self, on, mim_factor=1.0):
        c_mim = self.unit_mim * mim_factor
        if on:
            return c_mim, self.q_on
        return c_mim * self.unit_cj / (c_mim + self.unit_cj), self.q_off

    def admittance(self, code, freq=F0, mim_factor=1.0):
        if not 0 <= code <= self.units:
            raise MatchError(f"code {code} is outside 0..{self.units}")
        omega = 2 * math.pi * freq
        total = 0j
        for on, count in ((True, code), (False, self.units - code)):
            c, q = self.unit(on, mim_factor)
            total += count / _impedance("shunt_c", c, q, omega)
        return total

    def capacitance(self, code, freq=F0, mim_factor=1.0):
        return self.admittance(code, freq, mim_factor).imag / (2 * math.pi * freq)

    def extended_admittance(self, code, freq=F0, mim_factor=1.0):
        """Admittance at any real code, the bank's own step carried past 0 and 15.

        It stands for the best that a bank of these units could give without
        a floor, because its conductance stays the bank's own.
        """
        omega = 2 * math.pi * freq
        on, off = (1 / _impedance("shunt_c", c, q, omega)
                   for c, q in (self.unit(True, mim_factor), self.unit(False, mim_factor)))
        total = self.units * off + code * (on - off)
        if total.real <= 0:
            raise MatchError(f"the bank extended to code {code:.2f} has no conductance left")
        return total


@dataclass
class Design:
    """The shipped Pi: core load, synthesised Pi, bank and fixed MIMs."""
    r2: float
    cdev: float
    pi: Pi
    bank: Bank
    centre: int
    c_dc: float
    c_port: float = 0.0

    @property
    def c_dc_share(self):
        """Shunt capacitance that the series DC block already gives at pi_a.

        Seen from pi_a, the source through the DC block has a capacitive
        susceptance, so the Pi's own C_L is reduced by that much.
        """
        omega = 2 * math.pi * self.pi.freq
        y_port = 1 / self.pi.r_source + 1j * omega * self.c_port
        z_source = 1 / y_port + _impedance("series_c", self.c_dc, Q_MIM, omega)
        return (1 / z_source).imag / omega

    @property
    def c_l_fixed(self):
        return (self.pi.c_l - self.c_dc_share
                - self.bank.capacitance(self.centre, self.pi.freq))

    @property
    def c_r_mim(self):
        return self.pi.c_r - self.cdev

    def node_admittance(self, code, mim_factor=1.0, extended=False):
        """Bank and fixed MIM at pi_a; extended takes any real code."""
        omega = 2 * math.pi * self.pi.freq
        if extended:
            y_bank = self.bank.extended_admittance(code, self.pi.freq, mim_factor)
        else:
            y_bank = self.bank.admittance(code, self.pi.freq, mim_factor)
        return y_bank + 1 / _impedance("shunt_c", self.c_l_fixed * mim_factor, Q_MIM, omega)

    def node_capacitance(self, code, mim_factor=1.0, extended=False):
        """Total shunt capacitance at pi_a, the share of the DC block and antenna node included."""
        omega = 2 * math.pi * self.pi.freq
        return self.c_dc_share + self.node_admittance(code, mim_factor, extended).imag / omega

    def network(self, code, mim_factor=1.0, coil_factor=1.0, extended=False):
        y_node = self.node_admittance(code, mim_factor, extended)
        port = [("shunt_c", self.c_port, None)] if self.c_port > 0 else []
        return port + [("series_c", self.c_dc * mim_factor, Q_MIM),
                ("shunt_z", 1 / y_node, None),
                ("series_l", self.pi.l * coil_factor, self.pi.q_l),
                ("shunt_c", self.c_r_mim * mim_factor, Q_MIM)]

    def evaluate(self, code, mim_factor=1.0):
        return evaluate(self.network(code, mim_factor), self.pi.r_source,
                        gate_load(self.r2, self.cdev, self.pi.freq), self.pi.freq)

    def antenna_gain_db(self, z_source, code, coil_factor=1.0, extended=False):
        """Transducer gain from an antenna of impedance z_source to the gate."""
        return transducer_gain_db(self.network(code, coil_factor=coil_factor, extended=extended),
                                  z_source, gate_load(self.r2, self.cdev, self.pi.freq),
                                  self.pi.freq)

    def bank_floor(self, vswr, phase_deg, coil_factor=1.0):
        """Best code against the best extended code for one antenna."""
        coil_factor = _check_positive("coil factor", coil_factor)
        z_source = antenna_impedance(vswr, phase_deg, self.pi.r_source)
        gains = [self.antenna_gain_db(z_source, code, coil_factor)
                 for code in range(self.bank.units + 1)]
        best = max(range(len(gains)), key=gains.__getitem__)

        # The search stops halfway to the code at which the extended bank's
        # conductance would vanish, because past it the bank is no longer a
        # lossy part.
        low, high = -EXTENDED_BANKS * self.bank.units, (1 + EXTENDED_BANKS) * self.bank.units
        slope = (self.bank.extended_admittance(1) - self.bank.extended_admittance(0)).real
        conductance = self.node_admittance(0).real
        if slope > 0:
            low = max(low, -0.5 * conductance / slope)
        elif slope < 0:
            high = min(high, 0.5 * conductance / -slope)
        code, gain = _maximise(lambda x: self.antenna_gain_db(z_source, x, coil_factor, True),
                               low, high)
        if not low + SEARCH_STEP < code < high - SEARCH_STEP:
            raise MatchError(f"the best shunt at pi_a for phase {phase_deg} lies at the end of "
                             f"the search (code {code:.1f})")
        if gain < gains[best]:
            code, gain = best, gains[best]
        return BankFloor(float(phase_deg), coil_factor, best, gains[best],
                         self.node_capacitance(best), code,
                         self.node_capacitance(code, extended=True), gain,
                         self.node_capacitance(0), gain - gains[best])

    def sweep(self, mim_factor=1.0):
        return [self.evaluate(code, mim_factor) for code in range(self.bank.units + 1)]

    def best_code(self, mim_factor=1.0):
        s21 = [result.s21_db for result in self.sweep(mim_factor)]
        return max(range(len(s21)), key=s21.__getitem__)

    def steps_from_best_minus_3(self, mim_factor=1.0):
        """S21 steps (dB) of the codes from best-3 up to the best code.

        The first two are the moves that calibration makes from best-3. A best
        code below 3 leaves no such start, which is an error.
        """
        s21 = [result.s21_db for result in self.sweep(mim_factor)]
        best = max(range(len(s21)), key=s21.__getitem__)
        if best < 3:
            raise MatchError(f"best code {best} at MIM factor {mim_factor} leaves no start at best-3")
        return [s21[code + 1] - s21[code] for code in range(best - 3, best)]

    def budget_failures(self):
        """The Pi's loss, best code and first two steps against their limits."""
        failures = []
        loss = self.evaluate(self.centre).loss_db
        if loss > LOSS_LIMIT_DB:
            failures.append(f"loss {loss:.3f} dB over {LOSS_LIMIT_DB:g} dB")
        for factor in MIM_CORNERS:
            best = self.best_code(factor)
            if not BEST_CODES[0] <= best <= BEST_CODES[1]:
                failures.append(f"best code {best} at mim x{factor:.2f} outside "
                                f"{BEST_CODES[0]}..{BEST_CODES[1]}")
            if best < 3:
                continue
            steps = self.steps_from_best_minus_3(factor)
            for number, (step, limit) in enumerate(zip(steps, STEP_LIMITS_DB), 1):
                if step < limit:
                    failures.append(f"step {number} {step:.4f} dB at mim x{factor:.2f} "
                                    f"under {limit:g} dB")
        return failures


@dataclass
class BankFloor:
    """Best bank code and best extended code for one antenna phase."""
    phase: float
    coil_factor: float
    code: int
    code_gain_db: float
    code_capacitance: float
    best_code: float            # extended, any real value
    best_capacitance: float
    best_gain_db: float
    floor_capacitance: float
    loss_db: float


def _maximise(function, low, high, step=None, tolerance=1e-6):
    """Argument and value of the peak of a single-peaked function on [low, high]."""
    step = SEARCH_STEP if step is None else step
    if not high > low:
        raise MatchError(f"empty search range {low} to {high}")
    points = np.linspace(low, high, max(int(math.ceil((high - low) / step)), 2) + 1)
    values = [function(x) for x in points]
    index = max(range(len(values)), key=values.__getitem__)
    a, b = points[max(index - 1, 0)], points[min(index + 1, len(points) - 1)]

    # Golden section between the neighbours of the best grid point
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    f_c, f_d = function(c), function(d)
    while b - a > tolerance:
        if f_c >= f_d:
            b, d, f_d = d, c, f_c
            c = b - ratio * (b - a)
            f_c = function(c)
        else:
            a, c, f_c = c, d, f_d
            d = a + ratio * (b - a)
            f_d = function(d)
    x = (a + b) / 2
    best = function(x)
    if values[index] > best:
        return float(points[index]), values[index]
    return float(x), best


def mim_side(c, ca=MIM_CA, dw=MIM_DW):
    """Side in um of a square cap_mim_m3_1 of capacitance c."""
    return math.sqrt(_check_positive("capacitance", c) / ca) - dw


# COMMAND LINE

MIM_CORNERS = (0.85, 1.0, 1.17)
LOSS_LIMIT_DB = 2.0
STEP_LIMITS_DB = (0.010, 0.006)
BEST_CODES = (3, 12)
ANTENNA_VSWR = 2.0
ANTENNA_PHASES = tuple(range(0, 360, 45))
COIL_FACTORS = (0.9, 1.0, 1.1)
DESIGN_OPTIONS = ("r2", "cdev", "rv", "unit_mim", "unit_cj", "unit_q_on", "unit_q_off", "centre",
                  "c_dc", "c_port", "r_source", "freq")
DESIGN_DEFAULTS = {"c_port": "0", "r_source": "50", "freq": str(F0)}


def _add_design_arguments(parser, required=True):
    parser.add_argument("--r2", required=required, help="core input resistance, 1/Re(Y11) (ohm)")
    parser.add_argument("--cdev", required=required,
                        help="core input capacitance, Im(Y11)/omega (F)")
    parser.add_argument("--rv", required=required,
                        help="virtual resistance between the sections (ohm)")
    parser.add_argument("--unit-mim", required=required, help="bank unit MIM (F)")
    parser.add_argument("--unit-cj", required=required,
                        help="bank unit switch capacitance when off (F)")
    parser.add_argument("--unit-q-on", required=required, help="bank unit Q, switch on")
    parser.add_argument("--unit-q-off", required=required, help="bank unit Q, switch off")
    parser.add_argument("--centre", required=required, help="bank code at which C_L is met")
    parser.add_argument("--c-dc", required=required, help="series DC block at the antenna (F)")
    # Without defaults, an option given beside --netlist is caught rather than ignored
    defaults = DESIGN_DEFAULTS if required else {}
    parser.add_argument("--c-port", default=defaults.get("c_port"),
                        help="layout capacitance from the antenna node to vss, ahead of the DC block (F)")
    parser.add_argument("--r-source", default=defaults.get("r_source"))
    parser.add_argument("--freq", default=defaults.get("freq"))


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m whetra.match",
                                     description="Loss-aware L and Pi synthesis")
    sub = parser.add_subparsers(dest="command", required=True)

    section = sub.add_parser("lsection", help="solve one L-section")
    section.add_argument("--r-low", required=True)
    section.add_argument("--r-high", required=True)
    section.add_argument("--driven", choices=["high", "low"], default="high")
    section.add_argument("--freq", default=str(F0))
    section.add_argument("--q-l", default=str(Q_COIL))
    section.add_argument("--q-c", default=str(Q_MIM))

    pi = sub.add_parser("pi", help="synthesise the Pi, sweep the bank, write its netlist")
    _add_design_arguments(pi)
    pi.add_argument("--out", help="SPICE file to write (circuit/pi_match.spice)")

    floor = sub.add_parser("bank-floor",
                           help="gain that the best code gives up against a mismatched antenna")
    floor.add_argument("--netlist",
                       help="take the design from the command on a generated Pi netlist's first line")
    _add_design_arguments(floor, required=False)
    floor.add_argument("--vswr", default=str(ANTENNA_VSWR))
    floor.add_argument("--phases", default=",".join(str(p) for p in ANTENNA_PHASES),
                       help="antenna reflection phases in degrees, comma separated")
    floor.add_argument("--coil-factors", default=",".join(f"{f:g}" for f in COIL_FACTORS),
                       help="Pi coil over its synthesised value, comma separated")
    return parser


def design_from_args(args):
    r2 = _check_positive("r2", args.r2)
    cdev = _check_positive("cdev", args.cdev)
    freq = _check_positive("freq", args.freq)
    if args.centre is None:
        raise MatchError("centre is missing")
    try:
        centre = int(args.centre)
    except (TypeError, ValueError):
        raise MatchError(f"centre is not an integer code: {args.centre!r}") from None
    bank = Bank(_check_positive("unit-mim", args.unit_mim), _check_positive("unit-cj", args.unit_cj),
                _check_positive("unit-q-on", args.unit_q_on),
                _check_positive("unit-q-off", args.unit_q_off))
    if not 0 <= centre <= bank.units:
        raise MatchError(f"centre {centre} is outside 0..{bank.units}")
    design = Design(r2, cdev, pi_match(args.r_source, r2, args.rv, freq), bank, centre,
                    _check_positive("c-dc", args.c_dc), _check_not_negative("c-port", args.c_port))
    if design.c_r_mim <= 0:
        raise MatchError(f"C_R ({design.pi.c_r:.4g} F) does not exceed C_dev ({cdev:.4g} F); "
                         "resize the core")
    if design.c_l_fixed <= 0:
        raise MatchError(f"C_L ({design.pi.c_l:.4g} F) is below the bank's capacitance at "
                         f"code {centre} ({design.bank.capacitance(centre):.4g} F) and the "
                         f"{design.c_dc_share:.4g} F from the DC block and the antenna node")
    return design


def design_from_netlist(path):
    """The design whose command is on the first line of a generated netlist."""
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError as error:
        raise MatchError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MatchError(f"{path} is not a text netlist") from None
    marker = "python3 -m whetra.match "
    if marker not in first:
        raise MatchError(f"{path} does not name its generating command on its first line")
    words = shlex.split(first.split(marker, 1)[1].split(";", 1)[0])
    return design_from_args(_parser().parse_args(words)), words


def pi_netlist(design, command):
    side_r = mim_side(design.c_r_mim)
    side_l = mim_side(design.c_l_fixed)
    pi = design.pi
    return "\n".join([
        f"* generated by {command}; edit the command in the Makefile, not this file",
        f"* C_L {pi.c_l:.6e} F with the bank at code {design.centre} and "
        f"{design.c_dc_share:.6e} F from the DC block and the antenna node, "
        f"C_R {pi.c_r:.6e} F with the core's {design.cdev:.6e} F",
        ".subckt pi_match pi_a gate vss",
        f"xlpi pi_a gate coil l={coil_value(pi.l)} q={pi.q_l:g} f0={pi.freq / 1e9:g}g",
        f"xcl pi_a vss sky130_fd_pr__cap_mim_m3_1 w={side_l:.2f} l={side_l:.2f}",
        f"xcr gate vss sky130_fd_pr__cap_mim_m3_1 w={side_r:.2f} l={side_r:.2f}",
        ".ends pi_match",
        ""])


def coil_value(inductance):
    """SPICE value of the Pi's coil in nH, four decimals."""
    return f"{inductance * 1e9:.4f}n"


def _number_list(name, text, check):
    words = [word.strip() for word in text.split(",")]
    if not text.strip() or not all(words):
        raise MatchError(f"{name} must be a comma-separated list of numbers, got {text!r}")
    return [check(name, word) for word in words]


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MatchError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MatchError(f"{name} must be finite, got {value!r}")
    return number


def design_lines(design):
    pi = design.pi
    nominal = design.evaluate(design.centre)
    lines = [f"c_l_pf = {pi.c_l * 1e12:.4f}",
             f"c_l_fixed_pf = {design.c_l_fixed * 1e12:.4f}",
             f"l_pi_nh = {pi.l * 1e9:.4f}",
             f"c_r_pf = {pi.c_r * 1e12:.4f}",
             f"c_r_mim_pf = {design.c_r_mim * 1e12:.4f}",
             f"z_in_ohm = {nominal.z_in.real:.3f}{nominal.z_in.imag:+.3f}j",
             f"s11_db = {nominal.s11_db:.2f}",
             f"loss_db = {nominal.loss_db:.3f}"]
    for factor in MIM_CORNERS:
        s21 = [r.s21_db for r in design.sweep(factor)]
        best = design.best_code(factor)
        steps = " ".join(f"{s21[i + 1] - s21[i]:+.4f}" for i in range(max(best - 3, 0), best))
        lines.append(f"mim x{factor:.2f}: best_code = {best}, s21_db = {s21[best]:.3f}, "
                     f"steps from best-3 {steps}")
    return lines


def bank_floor_lines(design, vswr, phases, coil_factors):
    gamma = (vswr - 1) / (vswr + 1)
    lines = [f"vswr = {vswr:g}, |gamma| = {gamma:.4f}",
             f"floor_pf = {design.node_capacitance(0) * 1e12:.4f} (code 0)",
             f"ceiling_pf = {design.node_capacitance(design.bank.units) * 1e12:.4f} "
             f"(code {design.bank.units})",
             "",
             f"{'coil':>5} {'phase':>6} {'code':>5} {'gain_db':>8} {'c_node_pf':>10} "
             f"{'best_c_pf':>10} {'best_gain_db':>13} {'loss_db':>8}"]
    worst = {}
    for factor in coil_factors:
        for phase in phases:
            row = design.bank_floor(vswr, phase, factor)
            lines.append(f"{factor:5.2f} {phase:6g} {row.code:5d} {row.code_gain_db:8.3f} "
                         f"{row.code_capacitance * 1e12:10.4f} {row.best_capacitance * 1e12:10.4f} "
                         f"{row.best_gain_db:13.3f} {row.loss_db:8.4f}")
            if factor not in worst or row.loss_db > worst[factor].loss_db:
                worst[factor] = row
    lines.append("")
    for factor, row in worst.items():
        lines.append(f"coil x{factor:.2f}: worst loss_db = {row.loss_db:.4f} at phase {row.phase:g}, "
                     f"code {row.code}, best_c_pf = {row.best_capacitance * 1e12:.4f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = _parser().parse_args(argv)
    try:
        if args.command == "lsection":
            sec = lsection(args.r_low, args.r_high, args.freq, args.q_l, args.q_c, args.driven)
            sys.stdout.write(f"l_nh = {sec.l * 1e9:.4f}\nc_pf = {sec.c * 1e12:.4f}\n")
            return 0

        if args.command == "bank-floor":
            vswr = _check_positive("vswr", args.vswr)
            if vswr < 1:
                raise MatchError(f"vswr must be at least 1, got {args.vswr!r}")
            phases = _number_list("phases", args.phases, _finite)
            coil_factors = _number_list("coil-factors", args.coil_factors, _check_positive)
            if args.netlist:
                given = [name for name in DESIGN_OPTIONS if getattr(args, name) is not None]
                if given:
                    raise MatchError("give either --netlist or the design options, not both "
                                     f"(--{given[0].replace('_', '-')})")
                design, _ = design_from_netlist(args.netlist)
            else:
                for name, value in DESIGN_DEFAULTS.items():
                    if getattr(args, name) is None:
                        setattr(args, name, value)
                design = design_from_args(args)
            lines = design_lines(design)
            failures = design.budget_failures()
            lines.append("budgets = " + ("met" if not failures else "unmet: " + "; ".join(failures)))
            lines += [""] + bank_floor_lines(design, vswr, phases, coil_factors)
            sys.stdout.write("\n".join(lines) + "\n")
            return 0

        if args.out:
            folder = os.path.dirname(os.path.abspath(args.out))
            if not os.path.isdir(folder):
                raise MatchError(f"the folder of --out does not exist: {folder}")
        design = design_from_args(args)
        sys.stdout.write("\n".join(design_lines(design)) + "\n")
        if args.out:
            command = "python3 -m whetra.match " + " ".join(shlex.quote(a) for a in argv)
            text = pi_netlist(design, command)
            try:
                with open(args.out, "w") as handle:
                    handle.write(text)
            except OSError as error:
                raise MatchError(f"cannot write {args.out}: {error.strerror}") from None
        return 0
    except MatchError as error:
        sys.stderr.write(f"error: {error}\n")
        return 2


if __name__ == "__main__":
    sys.exit(main())
