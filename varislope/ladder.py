import argparse
import math
import shlex
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

# KIT MODELS (res_typ, cap_typ, 27 C)
RPPD_SHEET = 260.0            # ohm/sq
RPPD_HEAD = 35e-6             # ohm m at each end (rzspec / w)
RPPD_WIDTH_BIAS = 12e-9       # 6 nm in the subcircuit's weff plus 6 nm model xw
RPPD_MIN_WIDTH = 0.5e-6
RPPD_MIN_LENGTH = 0.5e-6
CMIM_AREA = 1.5e-3            # F/m^2
CMIM_FRINGE = 40e-12          # F/m of perimeter
CMIM_SERIES = 0.055           # ohm
CMIM_MIN_SIDE = 1.14e-6
GRID = 5e-9

# DESIGN DEFAULTS
ORDER = 7
ALPHA = 0.5
RZ = 3e3
FZ = 2.5e6
BAND_LOW = 0.3e6
BAND_HIGH = 300e6
UNIT_CAP = 1.8e-12
BAR_WIDTH = 1e-6
BAR_MIN_LENGTH = 2e-6
BAR_MAX_LENGTH = 80e-6
BOTTOM_PLATE_FRACTION = 0.005  # estimated bottom plate per unit, of its capacitance
MAGNITUDE_LIMIT_DB = 0.5
PHASE_LIMIT_DEG = 5.0
POINTS_PER_DECADE = 40

CELL = "vs_ladder"
PROGRAM = "varislope.ladder"


class LadderError(ValueError):
    pass


# POLYNOMIALS (highest power first)

def _add(p, q):
    width = max(len(p), len(q))
    p = [0] * (width - len(p)) + list(p)
    q = [0] * (width - len(q)) + list(q)
    return [x + y for x, y in zip(p, q)]


def _mul(p, q):
    product = [Fraction(0)] * (len(p) + len(q) - 1)
    for i, x in enumerate(p):
        for j, y in enumerate(q):
            product[i + j] += x * y
    return product


def _trim(p):
    while len(p) > 1 and p[0] == 0:
        p = p[1:]
    return p


def _shift(p):
    """p(x) to p(s-1)."""
    result = [Fraction(0)]
    for c in p:
        result = _add(_mul(result, [Fraction(1), Fraction(-1)]), [c])
    return result


# CONTINUED FRACTION EXPANSION

def cfe_power(order, alpha):
    """Rational approximant N(s)/D(s) of s^alpha, exact, centred at s = 1.

    The expansion of (1+x)^alpha with x = s-1 is eq. 2.6 of the Rani thesis,
    "Development of CM Circuits for Analog Signal Processing and Signal
    Generation", section 2.3.2:
    1/(1 - alpha x/(1 + (1+alpha) x/(2 + (1-alpha) x/(3 + (2+alpha) x/(2 + ...))))).
    Order n keeps the partial fractions up to (n+alpha) x / 2.

    The text of Table 2.2 in that section has every ratio upside down, so its
    entries approximate s^-alpha. Eq. 2.6 is followed here, which gives
    (3s+1)/(s+3) at order 1.
    """
    if not isinstance(order, int) or order < 1:
        raise LadderError(f"order must be an integer of at least 1, got {order!r}")
    alpha = Fraction(str(alpha)) if not isinstance(alpha, Fraction) else alpha
    if not 0 < alpha < 1:
        raise LadderError(f"alpha must lie between 0 and 1, got {alpha}")

    def numerator(k):
        j = k // 2
        return [j + alpha if k % 2 == 0 else j - alpha, Fraction(0)]

    def denominator(k):
        if k == 0:
            return [Fraction(1)]
        return [Fraction(2 if k % 2 == 0 else k)]

    # tail = top / bottom, folded from the innermost term outwards
    top, bottom = denominator(2 * order), [Fraction(1)]
    for k in range(2 * order, 0, -1):
        top, bottom = _add(_mul(denominator(k - 1), top), _mul(numerator(k), bottom)), top
    return _trim(_shift(bottom)), _trim(_shift(top))


def integer_form(numerator, denominator):
    """Scale a ratio of rational polynomials to coprime integers."""
    scale = 1
    for c in numerator + denominator:
        scale = scale * c.denominator // math.gcd(scale, c.denominator)
    num = [int(c * scale) for c in numerator]
    den = [int(c * scale) for c in denominator]
    common = 0
    for c in num + den:
        common = math.gcd(common, c)
    if den[0] < 0:
        common = -common
    return [c // common for c in num], [c // common for c in den]


def foster_form(order, alpha):
    """Foster form I of 1/s^alpha at 1 rad/s (Rani thesis, section 2.3.2, eq. 2.9).

    Returns R_a and the (R_i, C_i) sections.
    """
    numerator, denominator = cfe_power(order, alpha)
    n = np.array([float(c) for c in numerator])
    d = np.array([float(c) for c in denominator])
    series = d[0] / n[0]
    remainder = d - series * n

    poles = np.roots(n)
    derivative = np.polyder(n)
    for _ in range(3):
        poles = poles - np.polyval(n, poles) / np.polyval(derivative, poles)
    if np.any(np.abs(poles.imag) > 1e-9 * np.abs(poles)) or np.any(poles.real >= 0):
        raise LadderError("approximant has poles off the negative real axis")
    poles = np.sort(poles.real)[::-1]

    sections = []
    for pole in poles:
        residue = np.polyval(remainder, pole) / np.polyval(derivative, pole)
        if residue <= 0:
            raise LadderError("approximant is not an RC impedance")
        capacitance = 1.0 / residue
        sections.append((1.0 / (-pole * capacitance), capacitance))
    return series, sections


# KIT DEVICES

def snap(value):
    return round(value / GRID) * GRID


def rppd_resistance(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDTH_BIAS) + 2 * RPPD_HEAD / width


def cmim_capacitance(width, length):
    return CMIM_AREA * width * length + 2 * CMIM_FRINGE * (width + length)


def cmim_unit_side(target):
    """Square cmim side on the grid closest to a target capacitance."""
    side = (-4 * CMIM_FRINGE + math.sqrt(16 * CMIM_FRINGE ** 2 + 4 * CMIM_AREA * target)) / (2 * CMIM_AREA)
    candidates = [math.floor(side / GRID) * GRID, math.ceil(side / GRID) * GRID]
    side = min(candidates, key=lambda s: abs(cmim_capacitance(s, s) - target))
    if side < CMIM_MIN_SIDE:
        raise LadderError(f"unit capacitance {target:g} F is below the smallest cmim")
    return round(side, 12)


def rppd_bars(target):
    """Straight rppd bars (width, length) in series that make a target resistance."""
    width = BAR_WIDTH
    while True:
        length = (target - 2 * RPPD_HEAD / width) * (width + RPPD_WIDTH_BIAS) / RPPD_SHEET
        if length >= BAR_MIN_LENGTH:
            break
        width *= 2
        if width > 64e-6:
            raise LadderError(f"resistance {target:g} ohm is too small for rppd bars")
    count = max(1, math.ceil(length / BAR_MAX_LENGTH))
    share = target / count
    length = snap((share - 2 * RPPD_HEAD / width) * (width + RPPD_WIDTH_BIAS) / RPPD_SHEET)
    length = max(length, RPPD_MIN_LENGTH)
    return [(round(width, 12), round(length, 12))] * count


# LADDER DESIGN

def mirrored_chain(units):
    """Section indices from a to b: the largest section in the middle and the others placed
    alternately on its a and b sides in falling size, so that the ladder is nearly symmetric
    about its middle."""
    ranked = sorted(range(len(units)), key=lambda i: (-units[i], i))
    return ranked[1::2][::-1] + ranked[:1] + ranked[2::2]


@dataclass
class Section:
    resistance: float             # synthesized
    capacitance: float            # synthesized
    units: int = 0
    bars: list = field(default_factory=list)

    @property
    def tau(self):
        return self.resistance * self.capacitance


@dataclass
class Ladder:
    order: int
    alpha: float
    c_f: float                    # each side sees C_F s^alpha to ground
    centre: float
    band: tuple
    unit_side: float
    series_target: float
    series_bars: list
    sections: list

    @property
    def unit_cap(self):
        return cmim_capacitance(self.unit_side, self.unit_side)

    @property
    def unit_count(self):
        return sum(s.units for s in self.sections)

    def target(self, frequency):
        """Floating impedance 2/(C_F s^alpha) that each side sees as C_F s^alpha."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 2.0 / (self.c_f * s ** self.alpha)

    @property
    def chain(self):
        return mirrored_chain([s.units for s in self.sections])

    def links(self):
        """Sections from a to b as (index, a-side node, b-side node, top-plate node,
        bottom-plate node). R_a joins a to n1. The bottom plates alternate from link to link,
        and the link at b has them on its a side, so neither a nor b carries a bottom plate."""
        chain = self.chain
        nodes = ["a"] + [f"n{i + 1}" for i in range(len(chain))] + ["b"]
        result = []
        for position, index in enumerate(chain):
            low, high = nodes[position + 1], nodes[position + 2]
            if (len(chain) - 1 - position) % 2:
                result.append((index, low, high, low, high))
            else:
                result.append((index, low, high, high, low))
        return result

    def branches(self, wires=False):
        """Kit-value netlist: (node, node, kind, value) with kind r, c or cg, R_a first and then
        the sections in the order of their numbers."""
        result = [("a", "n1", "r", sum(rppd_resistance(*bar) for bar in self.series_bars))]
        for index, low, high, top, bottom in sorted(self.links()):
            section = self.sections[index]
            result.append((low, high, "r", sum(rppd_resistance(*bar) for bar in section.bars)))
            result.append((low, high, "c", section.units))
            if wires:
                result.append((bottom, "0", "cg", section.units * BOTTOM_PLATE_FRACTION * self.unit_cap))
        return result

    def impedance(self, frequency, wires=False):
        """Differential impedance from nodal analysis, a at +1/2 and b at -1/2."""
        current_a, current_b = self.currents(frequency, wires)
        return 1.0 / ((current_a + current_b) / 2)

    def imbalance(self, frequency):
        """Share of the differential current that the bottom-plate estimates return to ground,
        a at +1/2 and b at -1/2."""
        current_a, current_b = self.currents(frequency, wires=True)
        return np.abs(current_a - current_b) / np.abs((current_a + current_b) / 2)

    def currents(self, frequency, wires=False):
        """Currents into a and out of b, a at +1/2 and b at -1/2."""
        omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        branches = self.branches(wires)
        inner = sorted({n for b in branches for n in b[:2]} - {"a", "b", "0"},
                       key=lambda name: int(name[1:]))
        index = {name: i for i, name in enumerate(inner)}
        fixed = {"a": 0.5, "b": -0.5, "0": 0.0}
        into_a = np.empty(omega.shape, dtype=complex)
        out_of_b = np.empty(omega.shape, dtype=complex)
        for k, w in enumerate(omega):
            matrix = np.zeros((len(inner), len(inner)), dtype=complex)
            source = np.zeros(len(inner), dtype=complex)
            admittances = [(n1, n2, self._admittance(kind, value, w)) for n1, n2, kind, value in branches]
            for n1, n2, y in admittances:
                for p, q in ((n1, n2), (n2, n1)):
                    if p in index:
                        matrix[index[p], index[p]] += y
                        if q in index:
                            matrix[index[p], index[q]] -= y
                        else:
                            source[index[p]] += y * fixed[q]
            voltage = dict(fixed)
            voltage.update(zip(inner, np.linalg.solve(matrix, source)))
            into_a[k] = sum(y * (voltage["a"] - voltage[n2]) for n1, n2, y in admittances if n1 == "a")
            out_of_b[k] = sum(y * (voltage[n1] - voltage["b"]) for n1, n2, y in admittances if n2 == "b")
        return into_a, out_of_b

    def _admittance(self, kind, value, omega):
        if kind == "r":
            return 1.0 / value
        if kind == "cg":
            return 1j * omega * value
        return value / (CMIM_SERIES + 1.0 / (1j * omega * self.unit_cap))

    def errors(self, wires=False):
        """Magnitude (dB) and phase (degrees) error against the target over the band."""
        frequency = band_grid(*self.band)
        z = self.impedance(frequency, wires)
        magnitude = 20 * np.log10(np.abs(z) / np.abs(self.target(frequency)))
        phase = np.degrees(np.angle(z)) + 90 * self.alpha
        return frequency, magnitude, phase


def band_grid(low, high):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), max(2, round(decades * POINTS_PER_DECADE) + 1))


def series_impedance(series, sections, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return series + sum(r / (1 + s * r * c) for r, c in sections)


def worst_error(magnitude, phase):
    return max(np.max(np.abs(magnitude)) / MAGNITUDE_LIMIT_DB, np.max(np.abs(phase)) / PHASE_LIMIT_DEG)


def design(order=ORDER, alpha=ALPHA, rz=RZ, fz=FZ, band=(BAND_LOW, BAND_HIGH), centre=None,
           unit_cap=UNIT_CAP, scale=1.0):
    low, high = band
    for name, value in (("rz", rz), ("fz", fz), ("band low edge", low), ("band high edge", high),
                        ("unit capacitance", unit_cap), ("scale", scale)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LadderError(f"{name} must be a positive number, got {value!r}")
    if not low < high:
        raise LadderError(f"band low edge {low:g} Hz must be below its high edge {high:g} Hz")
    if centre is None:
        centre = math.sqrt(low * high)
    if not (math.isfinite(centre) and centre > 0):
        raise LadderError(f"centre frequency must be a positive number, got {centre!r}")

    # Frequency scaling moves the 1 rad/s centre to the band centre, and impedance
    # scaling sets 2/(C_F s^alpha) with C_F = G_z / wz^alpha.
    series, normalized = foster_form(order, alpha)
    c_f = scale / rz / (2 * math.pi * fz) ** alpha
    omega = 2 * math.pi * centre
    impedance_scale = 2.0 / c_f / omega ** alpha
    sections = [Section(r * impedance_scale, c / (omega * impedance_scale)) for r, c in normalized]
    ladder = Ladder(order, float(alpha), c_f, centre, (low, high), cmim_unit_side(unit_cap),
                    series * impedance_scale, rppd_bars(series * impedance_scale), sections)

    # Quantize every C to whole units, each rounded up or down to whichever gives
    # the smaller worst error, then retune its R to keep the pole.
    exact = [s.capacitance / ladder.unit_cap for s in sections]
    choice = [max(1, round(x)) for x in exact]
    options = [sorted({max(1, math.floor(x)), max(1, math.ceil(x))}) for x in exact]

    def apply(units):
        for section, count in zip(sections, units):
            section.units = count
            section.bars = rppd_bars(section.tau / (count * ladder.unit_cap))
        return worst_error(*ladder.errors()[1:])

    best = apply(choice)
    improved = True
    while improved:
        improved = False
        for i, candidates in enumerate(options):
            for count in candidates:
                if count == choice[i]:
                    continue
                trial = choice[:i] + [count] + choice[i + 1:]
                score = apply(trial)
                if score < best - 1e-12:
                    best, choice, improved = score, trial, True
    apply(choice)
    return ladder


# NETLIST

def _si(value, unit):
    for factor, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""), (1e3, "k")):
        if abs(value) < factor * 1000:
            return f"{value / factor:.4g}{prefix}{unit}"
    return f"{value / 1e6:.4g}M{unit}"


def _um(value):
    return f"{value * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


def _bar_lines(name, start, end, bars, note):
    lines = []
    nodes = [start] + [f"{name.lower()}_{k + 1}" for k in range(len(bars) - 1)] + [end]
    for k, (width, length) in enumerate(bars):
        suffix = "" if len(bars) == 1 else chr(ord("a") + k)
        line = f"X{name}{suffix} {nodes[k]} {nodes[k + 1]} vss rppd w={_um(width)} l={_um(length)} b=0"
        lines.append(line + (f" ; {note}" if k == 0 else ""))
    return lines


def cell_text(ladder, command):
    side = _um(ladder.unit_side)
    lines = [
        f"* Generated by {command}",
        "* Do not edit by hand, rerun the generator instead.",
        "",
        f".subckt {CELL} a b vss",
        "",
        *_bar_lines("RA", "a", "n1", ladder.series_bars, f"R_a {_si(ladder.series_target, 'ohm')}"),
    ]
    for i, low, high, top, bottom in ladder.links():
        section = ladder.sections[i]
        lines.append("")
        lines.append(f"* SECTION {i + 1}")
        target_r = section.tau / (section.units * ladder.unit_cap)
        lines += _bar_lines(f"R{i + 1}", low, high, section.bars, f"{_si(target_r, 'ohm')} retuned")
        for unit in range(section.units):
            line = f"XC{i + 1}_{unit + 1} {top} {bottom} cap_cmim w={side} l={side}"
            if unit == 0:
                line += f" ; {section.units} x {_si(ladder.unit_cap, 'F')} for {_si(section.capacitance, 'F')}"
            lines.append(line)
    lines += [
        "",
        f".ends {CELL}",
        "",
    ]
    return "\n".join(lines)


def summary(ladder):
    lines = [
        f"C_F {ladder.c_f:.5g} S s^{ladder.alpha:g}, centre {ladder.centre / 1e6:.4g} MHz, "
        f"unit cmim {_um(ladder.unit_side)} square = {ladder.unit_cap * 1e12:.5f} pF",
        f"{'':8}{'R target':>12}{'C target':>12}{'units':>7}{'C kit':>12}{'R kit':>12}{'pole':>12}"
        f"{'nodes':>10}{'bottom':>8}",
    ]
    series = sum(rppd_resistance(*bar) for bar in ladder.series_bars)
    lines.append(f"{'R_a':8}{_si(ladder.series_target, 'ohm'):>12}{'':31}{_si(series, 'ohm'):>12}"
                 f"{'':12}{'a n1':>10}")
    places = {index: (low, high, bottom) for index, low, high, _, bottom in ladder.links()}
    for i, section in enumerate(ladder.sections):
        c_kit = section.units * ladder.unit_cap
        r_kit = sum(rppd_resistance(*bar) for bar in section.bars)
        low, high, bottom = places[i]
        lines.append(
            f"{'section ' + str(i + 1):8}{_si(section.resistance, 'ohm'):>12}{_si(section.capacitance, 'F'):>12}"
            f"{section.units:>7}{_si(c_kit, 'F'):>12}{_si(r_kit, 'ohm'):>12}"
            f"{_si(1 / (2 * math.pi * r_kit * c_kit), 'Hz'):>12}{low + ' ' + high:>10}{bottom:>8}")
    target_total = sum(s.capacitance for s in ladder.sections)
    lines.append(f"cmim {ladder.unit_count} units = {ladder.unit_count * ladder.unit_cap * 1e12:.2f} pF "
                 f"(synthesized {target_total * 1e12:.2f} pF)")
    for wires in (False, True):
        _, magnitude, phase = ladder.errors(wires)
        label = "with bottom plates" if wires else "ladder alone"
        lines.append(f"{label}: magnitude {magnitude.min():+.3f} to {magnitude.max():+.3f} dB, "
                     f"phase {phase.min():+.2f} to {phase.max():+.2f} deg, "
                     f"{ladder.band[0] / 1e6:g} to {ladder.band[1] / 1e6:g} MHz")
    centre = ladder.imbalance(ladder.centre)[0]
    worst = ladder.imbalance(band_grid(*ladder.band)).max()
    lines.append(f"bottom plates return {100 * centre:.2f}% of the differential current to ground at the "
                 f"centre, at most {100 * worst:.2f}% in band")
    return "\n".join(lines)


# COMMAND LINE

def _positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} must be a positive number")
    return value


def _order(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer")
    if value < 1:
        raise argparse.ArgumentTypeError(f"order must be at least 1, got {value}")
    return value


def _alpha(text):
    value = _positive(text)
    if value >= 1:
        raise argparse.ArgumentTypeError(f"alpha must lie between 0 and 1, got {text}")
    return text


# Errors go out on one line, without argparse's usage block.
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = _Parser(prog=PROGRAM, description="Write the vs_ladder constant-phase element.")
    parser.add_argument("--out", required=True, type=Path, help="cell file")
    parser.add_argument("--order", type=_order, default=ORDER)
    parser.add_argument("--alpha", type=_alpha, default=str(ALPHA), help="fractional order of s")
    parser.add_argument("--rz", type=_positive, default=RZ, help="Z-node resistance in ohm")
    parser.add_argument("--fz", type=_positive, default=FZ, help="shelf zero in Hz")
    parser.add_argument("--band-low", type=_positive, default=BAND_LOW, help="Hz")
    parser.add_argument("--band-high", type=_positive, default=BAND_HIGH, help="Hz")
    parser.add_argument("--centre", type=_positive, help="Hz, default the geometric centre of the band")
    parser.add_argument("--unit-cap", type=_positive, default=UNIT_CAP, help="cmim unit in F")
    parser.add_argument("--scale", type=_positive, default=1.0, help="factor on every capacitance")
    parser.add_argument("--force", action="store_true", help="write even if the band limits are missed")
    args = parser.parse_args(argv)

    try:
        ladder = design(args.order, Fraction(args.alpha), args.rz, args.fz, (args.band_low, args.band_high),
                        args.centre, args.unit_cap, args.scale)
    except LadderError as error:
        parser.error(str(error))
    print(summary(ladder))

    _, magnitude, phase = ladder.errors()
    if worst_error(magnitude, phase) > 1 and not args.force:
        print(f"{PROGRAM}: error: ladder misses {MAGNITUDE_LIMIT_DB} dB or {PHASE_LIMIT_DEG} deg in band, "
              "nothing written (--force writes it anyway)", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "-m", PROGRAM, *argv])
    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(cell_text(ladder, command))
    except OSError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
