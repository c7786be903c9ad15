"""Fit of the Verilog-A model to block simulations of the transistors, and the model bench.

Every block figure is measured with the rest of the circuit in place at trim codes 0, 8 and 15,
with the differential ports opened, shorted or driven by large coupling capacitors, so the
operating point is the one of the whole circuit. The model carries the code and takes its
trimmed parameters between those three fits. The whole circuit's own gain is used only up to
30 MHz, as a check of the low band, and the 100 MHz boost and the response above it are
predictions of the fitted blocks.

The shorter reaches are fitted from the Z node alone, at code 8 with the rest of the model held,
and the whole circuit is run once a reach at the best code to check the model there.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from varislope import ladder, measure, search

ROOT = Path(__file__).resolve().parent.parent
MODULE = "vari_slope_model"
SWEEP = "ac dec 20 100k 10g"
FIT_LOW_HZ = 1e6
FIT_HIGH_HZ = 3e9
Z_HIGH_HZ = 1e9
GYRATOR_HIGH_HZ = 100e6
WHOLE_LIMIT_HZ = 30e6
COMPARE_LOW_HZ = 1e6
COMPARE_HIGH_HZ = 1e9
BOOST_LOW_HZ = 1e6
BOOST_HIGH_HZ = 100e6

PARAMETERS = ("r_term", "c_in", "f_hp", "gm1", "f_zi", "f_pi", "r_l", "c_out", "r_x", "c_x", "gmf",
              "gms", "g_z", "c_z", "k_y", "k_t", "a_f", "f_f")
LADDER = ("ra", "r1", "r2", "r3", "r4", "r5", "r6", "r7", "c1", "c2", "c3", "c4", "c5", "c6", "c7")

# TRIM
# The termination, the input stage and the followers do not carry the VDTA current, so they
# take the fit at the nominal code alone.
FIT_CODES = (0, 8, 15)
NOMINAL_CODE = 8
END_CODES = (0, 15)
TRIMMED = ("r_l", "c_out", "r_x", "c_x", "gmf", "gms", "g_z", "c_z", "k_y", "k_t")
FIXED = tuple(name for name in PARAMETERS if name not in TRIMMED)

# REACH
# A reach pin adds a passive segment beside R_z, which the trim current does not move, so each
# reach is fitted once, at the nominal code, as a conductance added to G_z at every code.
REACHES = tuple(sorted(measure.REACH_SHELVES))
SHORTER_REACHES = tuple(reach for reach in REACHES if reach)
REACH_CODE = NOMINAL_CODE
HELD_AT_REACH = ("c_z", "k_y", "k_t")
GAIN_SWEEP = "ac dec 40 100k 100g"     # the code sweep's, so that the model shares its axis
SAME_GAIN_DB = 0.01                    # block deck against the code sweep at reach 0


class FitError(ValueError):
    """A block result that is missing, garbled or cannot be fitted."""


# LADDER VALUES

def ladder_values(design=None):
    """The generator's floating ladder in kit values: R_a, then R_i and C_i of each section."""
    design = design or ladder.design()
    values = {}
    branches = design.branches()
    values["ra"] = branches[0][3]
    resistors = [value for _, _, kind, value in branches[1:] if kind == "r"]
    units = [value for _, _, kind, value in branches[1:] if kind == "c"]
    if len(resistors) != 7 or len(units) != 7:
        raise FitError(f"the ladder has {len(resistors)} sections, the model has 7")
    for index, (resistance, count) in enumerate(zip(resistors, units), 1):
        values[f"r{index}"] = resistance
        values[f"c{index}"] = count * design.unit_cap
    return values


def c_f_of(values, k_y=1.0, k_t=1.0, frequency=10e6):
    """C_F of a ladder in S s^0.5, from its admittance per side at one frequency in the band."""
    s = 2j * np.pi * frequency
    return abs(ladder_admittance(values, k_y, k_t, s)) / abs(s) ** 0.5


def ladder_admittance(values, k_y, k_t, s):
    """Admittance per side of the floating ladder, scaled in admittance by k_y and in time by k_t."""
    impedance = values["ra"] / 2 + sum(
        (values[f"r{i}"] / 2) / (1 + s * k_t * values[f"r{i}"] * values[f"c{i}"]) for i in range(1, 8))
    return k_y / impedance


# TRIM LAW
# The same law as model/vari_slope.va.

def current_root(code):
    """sqrt(I / I_nom) of the VDTA current at a trim code, I = I_nom (0.5 + code/16)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in search.CODES:
        raise FitError(f"trim code {code!r} is not an integer from 0 to 15")
    return math.sqrt(0.5 + code / 16)


def law_weights(code):
    """Weights of the fits at FIT_CODES: the parabola in sqrt(I / I_nom) through them."""
    x = current_root(code)
    nodes = [current_root(fit_code) for fit_code in FIT_CODES]
    weights = []
    for k, node in enumerate(nodes):
        others = [other for j, other in enumerate(nodes) if j != k]
        weights.append(math.prod((x - other) / (node - other) for other in others))
    return weights


def at_code(fits, code):
    """Every model parameter at one trim code from the fits at FIT_CODES."""
    missing = [fit_code for fit_code in FIT_CODES if fit_code not in fits]
    if missing:
        raise FitError(f"no fit at code {', '.join(map(str, missing))}")
    weights = law_weights(code)
    parameters = {name: fits[NOMINAL_CODE][name] for name in FIXED}
    for name in TRIMMED:
        parameters[name] = sum(weight * fits[fit_code][name] for weight, fit_code in zip(weights, FIT_CODES))
    return {name: parameters[name] for name in PARAMETERS}


def reach_index(reach):
    if isinstance(reach, bool) or not isinstance(reach, (int, np.integer)) or reach not in REACHES:
        raise FitError(f"reach {reach!r} is not an integer from 0 to 3")
    return int(reach)


def added_conductances(fits, reach_g_z):
    """The conductance that each shorter reach adds to G_z, from G_z fitted there and at reach 0."""
    missing = [reach for reach in SHORTER_REACHES if reach not in reach_g_z]
    if missing:
        raise FitError(f"no G_z fitted at reach {', '.join(map(str, missing))}")
    base = fits[REACH_CODE]["g_z"]
    added = {}
    for reach in SHORTER_REACHES:
        added[reach] = reach_g_z[reach] - base
        if not math.isfinite(added[reach]) or added[reach] <= 0:
            raise FitError(f"reach {reach} adds {added[reach]:g} S to G_z, no positive conductance")
    return added


def at_setting(fits, added, code, reach):
    """Every model parameter at one trim code and reach."""
    parameters = at_code(fits, code)
    reach = reach_index(reach)
    if reach:
        if reach not in added:
            raise FitError(f"no conductance fitted for reach {reach}")
        parameters["g_z"] += added[reach]
    return parameters


def trim_law(fits):
    """The model's parameters at every trim code, each checked to be a positive number."""
    law = {}
    for code in search.CODES:
        law[code] = at_code(fits, code)
        for name, value in law[code].items():
            if not math.isfinite(value) or value <= 0:
                raise FitError(f"the trim law gives {name} = {value:g} at code {code}")
    return law


# MODEL EQUATIONS
# The same half circuit as model/vari_slope.va, for the fit and its tests.

def high_pass(s, f_corner):
    tau = 1 / (2 * math.pi * f_corner)
    return s * tau / (1 + s * tau)


def zero_pole(s, f_zero, f_pole):
    return (1 + s / (2 * math.pi * f_zero)) / (1 + s / (2 * math.pi * f_pole))


def pole(s, f_pole):
    return 1 / (1 + s / (2 * math.pi * f_pole))


def transconductance_in(p, s):
    return p["gm1"] * high_pass(s, p["f_hp"]) * zero_pole(s, p["f_zi"], p["f_pi"])


def output_admittance(p, s):
    return 1 / p["r_l"] + s * p["c_out"] + s * p["c_x"] / (1 + s * p["r_x"] * p["c_x"])


def z_admittance(p, values, s):
    return p["g_z"] + s * p["c_z"] + ladder_admittance(values, p["k_y"], p["k_t"], s)


def model_gain(p, values, frequency):
    """V(outp, outn) / V(inp, inn) of the model."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gyrator = p["gmf"] * p["gms"] / z_admittance(p, values, s)
    out = transconductance_in(p, s) / (output_admittance(p, s) + gyrator)
    return p["a_f"] * pole(s, p["f_f"]) * out


# FITTING

def levenberg_marquardt(residual, start, iterations=300):
    """Least squares over the logarithms of positive parameters."""
    x = np.log(np.asarray(start, dtype=float))
    r = residual(np.exp(x))
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = np.zeros_like(x)
            step[k] = 1e-6
            jacobian[:, k] = (residual(np.exp(x + step)) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            delta = np.clip(delta, -2, 2)
            trial = residual(np.exp(x + delta))
            trial_cost = float(trial @ trial)
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, r, cost = x + delta, trial, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta)) < 1e-10:
            break
    return np.exp(x), cost


def relative_residual(data, model):
    error = (model - data) / np.abs(data)
    return np.concatenate([error.real, error.imag])


def window(frequency, values, f_low=FIT_LOW_HZ, f_high=FIT_HIGH_HZ):
    values = np.asarray(values, dtype=complex)
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise FitError("block data is zero or not finite")
    try:
        return measure.in_window(frequency, values, f_low, f_high)
    except measure.MeasureError as error:
        raise FitError(f"block data: {error}") from error


def fit_termination(frequency, admittance):
    """r_term and c_in from the differential input admittance (real and imaginary parts)."""
    frequency, admittance = window(frequency, admittance, FIT_LOW_HZ, 1e9)
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    if conductance <= 0 or capacitance < 0:
        raise FitError(f"input admittance {conductance:g} S, {capacitance:g} F is not passive")
    return {"r_term": 1 / conductance, "c_in": capacitance}


def fit_input_stage(frequency, transconductance):
    """gm1, the coupling high-pass and the degeneration zero and pole."""
    frequency, data = window(frequency, transconductance, 100e3, FIT_HIGH_HZ)
    s = 2j * np.pi * frequency
    names = ("gm1", "f_hp", "f_zi", "f_pi")
    middle = np.abs(data[np.argmin(np.abs(frequency - 10e6))])
    start = (middle, 60e3, 150e6, 500e6)

    def residual(x):
        return relative_residual(data, transconductance_in(dict(zip(names, x)), s))

    result, _ = levenberg_marquardt(residual, start)
    return dict(zip(names, result))


def fit_output_node(frequency, admittance):
    """R_L and C_out, with the share of C_out that acts through a series resistance."""
    frequency, data = window(frequency, admittance, FIT_LOW_HZ, FIT_HIGH_HZ)
    s = 2j * np.pi * frequency
    names = ("r_l", "c_out", "r_x", "c_x")
    capacitance = max(data[-1].imag / abs(s[-1]), 1e-15)
    start = (1 / data[0].real, 0.7 * capacitance, 4 / data[0].real, 0.3 * capacitance)

    def residual(x):
        return relative_residual(data, output_admittance(dict(zip(names, x)), s))

    result, _ = levenberg_marquardt(residual, start)
    return dict(zip(names, result))


def fit_z_node(frequency, admittance, values):
    """G_z, C_z and the ladder's admittance and time scales."""
    frequency, data = window(frequency, admittance, 100e3, Z_HIGH_HZ)
    s = 2j * np.pi * frequency
    names = ("g_z", "c_z", "k_y", "k_t")
    start = (0.3e-3, 1e-12, 1.0, 1.0)

    def residual(x):
        return relative_residual(data, z_admittance(dict(zip(names, x)), values, s))

    result, _ = levenberg_marquardt(residual, start)
    return dict(zip(names, result))


def fit_reach_z(frequency, admittance, values, held):
    """G_z at one reach, with C_z and the ladder's scales held from the fit at reach 0.

    G_z enters the admittance linearly, so the least squares of the relative residual give it in
    closed form: the mean of the conductance left once the held terms are taken out, weighted by
    1 / |Y|^2.
    """
    frequency, data = window(frequency, admittance, 100e3, Z_HIGH_HZ)
    s = 2j * np.pi * frequency
    rest = z_admittance(dict({name: held[name] for name in HELD_AT_REACH}, g_z=0.0), values, s)
    weights = 1 / np.abs(data) ** 2
    g_z = float(np.sum(weights * (data - rest).real) / np.sum(weights))
    if not math.isfinite(g_z) or g_z <= 0:
        raise FitError(f"fitted G_z = {g_z:g} S is not a positive number")
    return g_z


def fit_constant(frequency, data, name):
    """A transconductance that is flat where the gyrator acts."""
    frequency, data = window(frequency, data, FIT_LOW_HZ, GYRATOR_HIGH_HZ)
    return {name: float(np.mean(data.real))}


def fit_single_pole(frequency, data, gain_name, pole_name):
    """A gain with one pole, for each transconductor and the followers."""
    frequency, data = window(frequency, data)
    s = 2j * np.pi * frequency
    start = (abs(data[0]), 3e9)

    def residual(x):
        return relative_residual(data, x[0] * pole(s, x[1]))

    result, _ = levenberg_marquardt(residual, start)
    return {gain_name: result[0], pole_name: result[1]}


@dataclass
class Blocks:
    """Half-circuit block results, each a complex trace over one frequency axis."""
    frequency: np.ndarray
    input_admittance: np.ndarray
    transconductance_in: np.ndarray
    output_admittance: np.ndarray
    z_admittance: np.ndarray
    gmf: np.ndarray
    gms: np.ndarray
    followers: np.ndarray


def fit_blocks(blocks, values):
    parameters = {}
    parameters.update(fit_termination(blocks.frequency, blocks.input_admittance))
    parameters.update(fit_input_stage(blocks.frequency, blocks.transconductance_in))
    parameters.update(fit_output_node(blocks.frequency, blocks.output_admittance))
    parameters.update(fit_z_node(blocks.frequency, blocks.z_admittance, values))
    parameters.update(fit_constant(blocks.frequency, blocks.gmf, "gmf"))
    parameters.update(fit_constant(blocks.frequency, blocks.gms, "gms"))
    parameters.update(fit_single_pole(blocks.frequency, blocks.followers, "a_f", "f_f"))
    for name in PARAMETERS:
        value = parameters.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise FitError(f"fitted {name} = {value!r} is not a positive number")
    return parameters


# BLOCK SIMULATIONS

SHORT = 1e-3                   # ohm, with the port's coupling capacitor
OPEN = {"vsp acmag": 0, "vsn acmag": 0, "vmo acmag": 0, "io acmag": 0, "rmo resistance": 1e12,
        "vmz acmag": 0, "iz acmag": 0, "rmz resistance": 1e12}

# Each run's switches, its file and the vectors that it writes
BLOCK_RUNS = (
    ("input stage into the shorted output", {"vsp acmag": 0.5, "vsn acmag": 0.5, "rmo resistance": SHORT},
     "input", "v(inp,inn) i(vsp) i(vmo)"),
    ("output node, Z shorted", {"io acmag": 1, "rmz resistance": SHORT}, "output", "v(op,on)"),
    ("Z node, output shorted", {"iz acmag": 1, "rmo resistance": SHORT}, "znode", "v(zp,zn)"),
    ("gmF and the followers, output driven and Z shorted", {"vmo acmag": 1, "rmz resistance": SHORT}, "gmf",
     "v(op,on) i(vmz) v(outp,outn)"),
    ("gmS, Z driven and output shorted", {"vmz acmag": 1, "rmo resistance": SHORT}, "gms", "v(zp,zn) i(vmo)"),
)
BLOCK_FILES = {stem: len(vectors.split()) for _, _, stem, vectors in BLOCK_RUNS}


def block_files(code):
    return [f"{stem}_{code}.txt" for stem in BLOCK_FILES]


def reach_z_file(reach):
    return f"znode_{REACH_CODE}_reach{reach}.txt"


def reach_gain_file(reach):
    return f"gain_reach{reach}.txt"


def deck_files(gains=True, codes=FIT_CODES):
    """Every file that the block deck writes, with or without the whole circuit's gain at each reach."""
    names = [name for code in codes for name in block_files(code)]
    names += [reach_z_file(reach) for reach in SHORTER_REACHES]
    return names + ([reach_gain_file(reach) for reach in REACHES] if gains else [])


def read_blocks(folder, code):
    """Half-circuit block results at one trim code from the block deck's files.

    Each port pair is differential and floating, so a half circuit sees twice its admittance and
    transconductance. gmF inverts from outp to zp and gmS does not from zp to outp, and both are
    given here as positive numbers, as the model's equations take them.
    """
    folder = Path(folder)
    traces = {}
    axis = None
    for stem, count in BLOCK_FILES.items():
        name = f"{stem}_{code}.txt"
        try:
            frequency, values = measure.read_complex(folder / name, count, minimum=20)
        except measure.MeasureError as error:
            raise FitError(str(error)) from error
        if axis is None:
            axis = frequency
        elif frequency.shape != axis.shape or not np.allclose(frequency, axis):
            raise FitError(f"{name} does not share the frequency axis of the other block files")
        traces[stem] = values
    pins, source_current, short_current = traces["input"]
    (output_voltage,) = traces["output"]
    (z_voltage,) = traces["znode"]
    driven_out, z_current, followers_out = traces["gmf"]
    driven_z, out_current = traces["gms"]
    return Blocks(
        frequency=axis,
        input_admittance=-source_current / pins,
        transconductance_in=2 * short_current / pins,
        output_admittance=2 / output_voltage,
        z_admittance=2 / z_voltage,
        gmf=-2 * z_current / driven_out,
        gms=2 * out_current / driven_z,
        followers=followers_out / driven_out,
    )


def read_reach_z(folder, reach):
    """Frequency and the Z node's admittance per side at one reach, from the block deck's file."""
    try:
        frequency, (voltage,) = measure.read_complex(Path(folder) / reach_z_file(reach), 1, minimum=20)
    except measure.MeasureError as error:
        raise FitError(f"reach {reach}: {error}") from error
    return frequency, 2 / voltage


def fit_reaches(folder, values, fits):
    """G_z at REACH_CODE for every reach, reach 0 from the fit of that code."""
    held = fits[REACH_CODE]
    reach_g_z = {0: held["g_z"]}
    for reach in SHORTER_REACHES:
        frequency, admittance = read_reach_z(folder, reach)
        try:
            reach_g_z[reach] = fit_reach_z(frequency, admittance, values, held)
        except FitError as error:
            raise FitError(f"reach {reach}: {error}") from error
    return reach_g_z


def read_reach_gains(folder):
    """The whole circuit's pin gain at every reach from the block deck, reach to (frequency, gain)."""
    gains = {}
    for reach in REACHES:
        try:
            frequency, (out, pins) = measure.read_complex(Path(folder) / reach_gain_file(reach), 2, minimum=20)
        except measure.MeasureError as error:
            raise FitError(f"reach {reach}: {error}") from error
        if np.any(pins == 0):
            raise FitError(f"reach {reach}: the pin voltage is zero")
        gains[reach] = (frequency, out / pins)
    return gains


def fit_codes(folder, values, codes=FIT_CODES):
    fits = {}
    for code in codes:
        try:
            fits[code] = fit_blocks(read_blocks(folder, code), values)
        except FitError as error:
            raise FitError(f"code {code}: {error}") from error
    return fits


def switched(switches):
    return [f"alter {name} = {value:g}" for name, value in {**OPEN, **switches}.items()]


def reach_pins(reach, vdd):
    return [f"alter vr0 dc = {vdd * (reach % 2):g}", f"alter vr1 dc = {vdd * (reach // 2):g}"]


def reach_z_runs(vdd):
    _, switches, _, vectors = next(run for run in BLOCK_RUNS if run[2] == "znode")
    lines = []
    for reach in SHORTER_REACHES:
        lines += [f"* Z node at reach {reach}, output shorted"] + reach_pins(reach, vdd) + switched(switches)
        lines += [SWEEP, f"wrdata {reach_z_file(reach)} {vectors}"]
    return lines + reach_pins(0, vdd)


def reach_gain_runs(vdd):
    lines = []
    for reach in REACHES:
        lines += [f"* whole circuit at reach {reach}"] + reach_pins(reach, vdd)
        lines += switched({"vsp acmag": 0.5, "vsn acmag": 0.5})
        lines += [GAIN_SWEEP, f"wrdata {reach_gain_file(reach)} v(outp,outn) v(inp,inn)"]
    return lines + reach_pins(0, vdd)


def block_control(codes, gain_code, vdd):
    """The block runs at each code, then the reach runs at REACH_CODE and, unless it is None, at gain_code.

    The reach runs follow the last run of their code, so every run of reach 0 sees the deck as
    it stood before the reaches were added. Only a gain code outside codes costs another reset.
    """
    lines = []
    for index, code in enumerate(codes):
        lines += [f"* code {code}"]
        if index:
            lines += [f"alterparam code={code}", "reset"]
        for comment, switches, stem, vectors in BLOCK_RUNS:
            lines.append(f"* {comment}")
            lines += switched(switches)
            lines += [SWEEP, f"wrdata {stem}_{code}.txt {vectors}"]
        if code == REACH_CODE:
            lines += reach_z_runs(vdd)
        if code == gain_code:
            lines += reach_gain_runs(vdd)
    if gain_code is not None and gain_code not in codes:
        lines += [f"* code {gain_code}", f"alterparam code={gain_code}", "reset"] + reach_gain_runs(vdd)
    return "\n".join(lines)


def block_deck(env, gain_code=None, codes=FIT_CODES):
    """The whole circuit with its differential ports brought out through large coupling capacitors.

    A port pair is shorted by its capacitor in series with a 1 mohm resistor, opened by 1 Tohm,
    or driven by the ac voltage of its meter source. Current sources inject a differential test
    current. Each run switches these and keeps the circuit's operating point. The whole
    circuit's own gain at reach 0 is the code sweep's. The Z node is run at every reach, and
    where gain_code is given, the whole circuit's gain at every reach at that code.

    The runs of one code switch the ports with alter, because a reset of the extracted netlist
    costs about as long as the run itself. Only the code moves by alterparam and a reset.
    """
    return f"""vari-slope block simulations for the model fit
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.param vdd={env['SIGNOFF_VDD']}
.param code={codes[0]}

* SUPPLY, BIAS AND TRIM
VDD vdd 0 {{vdd}}
IBIAS vdd ibias 50u
VT0 trim0 0 {{vdd*(code-2*floor(code/2))}}
VT1 trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
VT2 trim2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
VT3 trim3 0 {{vdd*floor(code/8)}}
VR0 reach0 0 0
VR1 reach1 0 0
VPD pd 0 0

* BLOCKS, JOINED AS IN VARI_SLOPE
XBIAS ibias trim0 trim1 trim2 trim3 pd nbias nvdta vgin vrefo vrefz vdd 0 vs_bias
XIN inp inn op on vgin nbias 0 vs_input
XCORE op on zp zn zp zn cmo cmo cmz cmz nvdta nbias vrefo vrefz reach0 reach1 pd vdd 0 vs_core
XBUF op on outp outn vdd 0 vs_buffer
.include {ROOT / 'cells' / 'wires' / 'vari_slope_wires.spice'}
XROUTES op on outp outn zp zn cmo cmz nbias nvdta vgin vrefo vrefz 0 vari_slope_routes
CLP outp 0 50f
CLN outn 0 50f

* PAD AND ESD LOAD
CPADP inp 0 250f
CPADN inn 0 250f

* 100 OHM DIFFERENTIAL SOURCE
RSP sp inp 50
RSN sn inn 50
VCM cm 0 0.6
VSP sp cm dc 0 ac 0
VSN cm sn dc 0 ac 0

* OUTPUT AND Z PORTS
VMO op xo dc 0 ac 0
RMO xo yo 1e12
CMO yo on 1u
IO on op dc 0 ac 0
VMZ zp xz dc 0 ac 0
RMZ xz yz 1e12
CMZ yz zn 1u
IZ zn zp dc 0 ac 0

.control
{block_control(codes, gain_code, float(env['SIGNOFF_VDD']))}
.endc
.end
"""


# COMPILED MODEL

def instance(fits, values, code, added=None, reach=0):
    """The model's instance parameters at one trim code, as written on its N line.

    Without the added conductances the line leaves the reach at its default, 0.
    """
    at_code(fits, code)
    items = [(name, fits[NOMINAL_CODE][name]) for name in FIXED]
    items += [(f"{name}_{fit_code}", fits[fit_code][name]) for name in TRIMMED for fit_code in FIT_CODES]
    items += [(name, values[name]) for name in LADDER]
    text = f"code={code} " + " ".join(f"{name}={value:.6g}" for name, value in items)
    if added is None:
        if reach_index(reach):
            raise FitError(f"reach {reach} needs the conductances added at each reach")
        return text
    at_setting(fits, added, code, reach)
    return text + f" reach={reach} " + " ".join(f"g_reach_{other}={added[other]:.6g}" for other in SHORTER_REACHES)


def label(key):
    """The name suffix and title of a model instance, keyed by its code or by (reach, code)."""
    if isinstance(key, tuple):
        reach, code = key
        return f"{code}_reach{reach}", f"CODE {code} REACH {reach}"
    return f"{key}", f"CODE {key}"


def model_deck(texts):
    """One model instance for each key in texts, a map from a code or (reach, code) to instance parameters."""
    netlist, control = [], [GAIN_SWEEP]
    for key, text in texts.items():
        code, title = label(key)
        netlist += [
            f"* {title}",
            f"NEQ{code} inp{code} inn{code} outp{code} outn{code} equalizer {text}",
            f"CLP{code} outp{code} 0 50f",
            f"CLN{code} outn{code} 0 50f",
            f"CPADP{code} inp{code} 0 250f",
            f"CPADN{code} inn{code} 0 250f",
            f"RSP{code} sp{code} inp{code} 50",
            f"RSN{code} sn{code} inn{code} 50",
            f"VCM{code} cm{code} 0 0.6",
            f"VSP{code} sp{code} cm{code} dc 0 ac 0.5",
            f"VSN{code} cm{code} sn{code} dc 0 ac 0.5",
            "",
        ]
        control += [f"let gain{code} = v(outp{code},outn{code})/v(inp{code},inn{code})",
                    f"wrdata {model_file(code)} gain{code}"]
    body = "\n".join(netlist)
    steps = "\n".join(control)
    return f"""vari-slope model at the fitted parameters
.model equalizer {MODULE}
{body}
.control
{steps}
.endc
.end
"""


def model_file(key):
    return f"model_gain_{label(key)[0]}.txt"


def load_models(folder, names):
    """Adds compiled models to the run folder's .spiceinit, each newer than its source."""
    lines = []
    for name in names:
        source, compiled = ROOT / "model" / f"{name}.va", ROOT / "build" / "model" / f"{name}.osdi"
        if not compiled.is_file():
            raise FitError(f"{compiled} is missing, run make model")
        if source.is_file() and compiled.stat().st_mtime < source.stat().st_mtime:
            raise FitError(f"{compiled} is older than {source}, run make model")
        lines.append(f"osdi {compiled}\n")
    with open(Path(folder) / ".spiceinit", "a") as handle:
        handle.writelines(lines)


@dataclass
class CornerModel:
    code: int                     # best code
    fits: dict                    # code -> fitted parameters, at FIT_CODES
    values: dict
    frequency: np.ndarray
    gains: dict                   # code -> transistors' gain
    models: dict                  # code -> compiled model's gain, same axis
    pin_ratio: np.ndarray = None  # transistors, v(inp,inn)/v(sp,sn) from the same .ac as gain
    reach_g_z: dict = None        # reach -> G_z fitted at REACH_CODE
    added: dict = None            # shorter reach -> conductance added to G_z
    reach_gains: dict = None      # shorter reach -> transistors' gain at the best code
    reach_models: dict = None     # (shorter reach, code) -> compiled model's gain

    @property
    def parameters(self):
        return at_code(self.fits, self.code)

    @property
    def instance(self):
        return instance(self.fits, self.values, self.code)

    @property
    def gain(self):
        return self.gains[self.code]

    @property
    def model(self):
        return self.models[self.code]

    @property
    def flat_db(self):
        return measure.flat_gain_db(self.frequency, 20 * np.log10(np.abs(self.model)))

    def reach_instance(self, reach, code):
        return instance(self.fits, self.values, code, self.added, reach)


def same_axis(frequency, other):
    return frequency.shape == other.shape and np.allclose(frequency, other)


def transistor_reaches(folder, frequency, sweep_gain):
    """The block deck's gain at each shorter reach, once its gain at reach 0 matches the code sweep's."""
    reach_gains = {}
    for reach, (reach_frequency, gain) in read_reach_gains(folder).items():
        if not same_axis(frequency, reach_frequency):
            raise FitError(f"the block deck's gain at reach {reach} differs in axis from the code sweep")
        reach_gains[reach] = gain
    same = largest_difference_db(frequency, reach_gains.pop(0), sweep_gain, COMPARE_LOW_HZ, COMPARE_HIGH_HZ)
    if same > SAME_GAIN_DB:
        raise FitError(f"the block deck's gain at reach 0 differs from the code sweep's by {same:.3g} dB")
    return reach_gains


def read_models(folder, keys, frequency):
    models = {}
    for key in keys:
        model_frequency, (model,) = measure.read_complex(Path(folder) / model_file(key), 1)
        if not same_axis(frequency, model_frequency):
            raise FitError("the model's sweep differs from the transistors'")
        models[key] = model
    return models


def corner_model(env, folder, reach_gains=True):
    """Best code, fits at codes 0, 8 and 15 and at every reach, and the compiled model's gain
    at every code and reach; with reach_gains, the transistors' gain at every reach at the best code."""
    folder = Path(folder)
    if env.get("reach", 0) != 0:
        raise FitError(f"the model is fitted at every reach from reach 0, not from reach {env['reach']}")
    traces, errors = search.sweep_codes(env, folder)
    code = measure.best_code(errors)
    frequency, (_, pin_ratio) = traces[code]
    gains = {}
    for other, (other_frequency, (gain, _)) in traces.items():
        if not same_axis(frequency, other_frequency):
            raise FitError(f"the code sweep's axis at code {other} differs from code {code}'s")
        gains[other] = gain

    search.run(folder, "blocks", block_deck(env, code if reach_gains else None), deck_files(reach_gains))
    values = ladder_values()
    fits = fit_codes(folder, values)
    trim_law(fits)
    reach_g_z = fit_reaches(folder, values, fits)
    added = added_conductances(fits, reach_g_z)
    transistors = transistor_reaches(folder, frequency, gains[code]) if reach_gains else None

    load_models(folder, ["vari_slope"])
    texts = {other: instance(fits, values, other) for other in search.CODES}
    search.run(folder, "model", model_deck(texts), [model_file(other) for other in texts])
    models = read_models(folder, texts, frequency)
    reach_texts = {(reach, other): instance(fits, values, other, added, reach)
                   for reach in SHORTER_REACHES for other in search.CODES}
    search.run(folder, "model_reach", model_deck(reach_texts), [model_file(key) for key in reach_texts])
    reach_models = read_models(folder, reach_texts, frequency)
    return CornerModel(code, fits, values, frequency, gains, models, pin_ratio, reach_g_z, added, transistors,
                       reach_models)


# FIGURES

def largest_difference_db(frequency, first, second, f_low, f_high):
    difference = 20 * np.log10(np.abs(np.asarray(first) / np.asarray(second)))
    _, inside = measure.in_window(frequency, difference, f_low, f_high)
    return float(np.max(np.abs(inside)))


def zero_hz(parameters, values):
    """The shelf zero that the fit implies, from sqrt(wz) = G_z / C_F."""
    c_f = c_f_of(values, parameters["k_y"], parameters["k_t"])
    return (parameters["g_z"] / c_f) ** 2 / (2 * math.pi)


def compare(frequency, model, transistors):
    """Boost error and largest gain difference of the model against the transistors at one code."""
    boost_model = measure.boost_db(frequency, 20 * np.log10(np.abs(model)), BOOST_LOW_HZ, BOOST_HIGH_HZ)
    boost_transistors = measure.boost_db(frequency, 20 * np.log10(np.abs(transistors)), BOOST_LOW_HZ,
                                         BOOST_HIGH_HZ)
    return {
        "boost_err_db": abs(boost_model - boost_transistors),
        "fit_err_db": largest_difference_db(frequency, model, transistors, COMPARE_LOW_HZ, COMPARE_HIGH_HZ),
        "boost_model_db": boost_model,
        "boost_transistors_db": boost_transistors,
    }


def worst(per_code, name, codes):
    """The largest of one figure over the given codes."""
    missing = [code for code in codes if code not in per_code]
    if missing:
        raise FitError(f"no comparison at code {', '.join(map(str, missing))}")
    return max(per_code[code][name] for code in codes)


def worst_reach(per_reach):
    """The largest of a figure over the shorter reaches."""
    missing = [reach for reach in SHORTER_REACHES if reach not in per_reach]
    if missing:
        raise FitError(f"no comparison at reach {', '.join(map(str, missing))}")
    return max(per_reach[reach] for reach in SHORTER_REACHES)


def per_reach_errors(corner):
    """Largest gain difference of the model from the transistors at each shorter reach, best code."""
    errors = {}
    for reach in SHORTER_REACHES:
        model = (corner.reach_models or {}).get((reach, corner.code))
        gain = (corner.reach_gains or {}).get(reach)
        if model is None or gain is None:
            raise FitError(f"no gain at reach {reach} and code {corner.code}")
        errors[reach] = largest_difference_db(corner.frequency, model, gain, COMPARE_LOW_HZ, COMPARE_HIGH_HZ)
    return errors


def per_code_figures(corner):
    return {code: compare(corner.frequency, corner.models[code], corner.gains.get(code))
            for code in corner.models if code in corner.gains}


def figures(corner):
    per_code = per_code_figures(corner)
    if corner.code not in per_code:
        raise FitError(f"no comparison at the best code {corner.code}")
    best = per_code[corner.code]
    parameters = corner.parameters
    low = max(largest_difference_db(corner.frequency, model_gain(at_code(corner.fits, code), corner.values,
                                                                 corner.frequency),
                                    corner.gains[code], 1e6, WHOLE_LIMIT_HZ)
              for code in FIT_CODES)
    return {
        "boost_err_db": best["boost_err_db"],
        "fit_err_db": best["fit_err_db"],
        "boost_err_codes_db": worst(per_code, "boost_err_db", END_CODES),
        "fit_err_codes_db": worst(per_code, "fit_err_db", END_CODES),
        "boost_err_all_db": worst(per_code, "boost_err_db", search.CODES),
        "fit_err_all_db": worst(per_code, "fit_err_db", search.CODES),
        "low_err_db": low,
        "code": corner.code,
        "boost_db": best["boost_model_db"],
        "c_f_n": 1e9 * c_f_of(corner.values, parameters["k_y"], parameters["k_t"]),
        "fz_mhz": zero_hz(parameters, corner.values) / 1e6,
        **reach_figures(corner),
    }


def reach_figures(corner):
    if not corner.reach_g_z or any(reach not in corner.reach_g_z for reach in REACHES):
        raise FitError("G_z is not fitted at every reach")
    errors = per_reach_errors(corner)
    figures = {f"gz_ratio_r{reach}": corner.reach_g_z[reach] / corner.reach_g_z[0] for reach in SHORTER_REACHES}
    figures.update({f"fit_err_r{reach}_db": errors[reach] for reach in SHORTER_REACHES})
    figures["fit_err_reach_db"] = worst_reach(errors)
    return figures


def write_records(folder, corner):
    folder = Path(folder)
    lines = [f"* fitted by python3 -m varislope.fit at codes {', '.join(map(str, FIT_CODES))}",
             "name " + " ".join(f"code_{code}" for code in FIT_CODES)]
    lines += [f"{name} " + " ".join(f"{corner.fits[code][name]:.6g}" for code in FIT_CODES) for name in PARAMETERS]
    (folder / "fitted.txt").write_text("\n".join(lines) + "\n")

    frequency, model_db = measure.in_window(corner.frequency, 20 * np.log10(np.abs(corner.model)),
                                            COMPARE_LOW_HZ, COMPARE_HIGH_HZ)
    _, transistor_db = measure.in_window(corner.frequency, 20 * np.log10(np.abs(corner.gain)),
                                         COMPARE_LOW_HZ, COMPARE_HIGH_HZ)
    table = np.column_stack([frequency, model_db, transistor_db])
    np.savetxt(folder / "compare.txt", table, fmt="%.6e",
               header=f"frequency_hz model_db transistor_db, code {corner.code} (written by python3 -m varislope.fit)")

    per_code = per_code_figures(corner)
    rows = [[code, item["boost_model_db"], item["boost_transistors_db"], item["boost_err_db"], item["fit_err_db"]]
            for code, item in sorted(per_code.items())]
    np.savetxt(folder / "codes.txt", np.array(rows), fmt=["%d", "%.4f", "%.4f", "%.4f", "%.4f"],
               header="code boost_model_db boost_transistor_db boost_err_db fit_err_db "
                      "(written by python3 -m varislope.fit)")

    errors = per_reach_errors(corner)
    rows = [[reach, corner.reach_g_z[reach], corner.reach_g_z[reach] - corner.reach_g_z[0],
             corner.reach_g_z[reach] / corner.reach_g_z[0], errors.get(reach, math.nan)] for reach in REACHES]
    np.savetxt(folder / "reaches.txt", np.array(rows), fmt=["%d", "%.6g", "%.6g", "%.4f", "%.4f"],
               header=f"reach g_z_s added_s gz_ratio fit_err_db, G_z at code {REACH_CODE}, fit_err_db at code "
                      f"{corner.code}, nan at reach 0 (written by python3 -m varislope.fit)")


def bench(env, folder):
    corner = corner_model(env, folder)
    write_records(folder, corner)
    return figures(corner)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m varislope.fit", file=sys.stderr)
        return 2
    return search.command("fit", bench, (FitError,))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
