"""Fit of the Verilog-A model to block simulations of the transistors, and the model bench.

Every block figure is measured with the rest of the circuit in place at trim codes 0, 8 and 15,
with the differential ports opened, shorted or driven by large coupling capacitors, so the
operating point is the one of the whole circuit. The model carries the code and takes its
trimmed parameters between those three fits. The whole circuit's own gain is used only up to
30 MHz, as a check of the low band, and the 100 MHz boost and the response above it are
predictions of the fitted blocks.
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


def fit_codes(folder, values, codes=FIT_CODES):
    fits = {}
    for code in codes:
        try:
            fits[code] = fit_blocks(read_blocks(folder, code), values)
        except FitError as error:
            raise FitError(f"code {code}: {error}") from error
    return fits


def block_control(codes):
    lines = []
    for index, code in enumerate(codes):
        lines += [f"* code {code}"]
        if index:
            lines += [f"alterparam code={code}", "reset"]
        for comment, switches, stem, vectors in BLOCK_RUNS:
            lines.append(f"* {comment}")
            lines += [f"alter {name} = {value:g}" for name, value in {**OPEN, **switches}.items()]
            lines += [SWEEP, f"wrdata {stem}_{code}.txt {vectors}"]
    return "\n".join(lines)


def block_deck(env, codes=FIT_CODES):
    """The whole circuit with its differential ports brought out through large coupling capacitors.

    A port pair is shorted by its capacitor in series with a 1 mohm resistor, opened by 1 Tohm,
    or driven by the ac voltage of its meter source. Current sources inject a differential test
    current. Each run switches these and keeps the circuit's operating point. The whole
    circuit's own gain is not run here, since the code sweep has it at every code.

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
{block_control(codes)}
.endc
.end
"""


# COMPILED MODEL

def instance(fits, values, code):
    """The model's instance parameters at one trim code, as written on its N line."""
    at_code(fits, code)
    items = [(name, fits[NOMINAL_CODE][name]) for name in FIXED]
    items += [(f"{name}_{fit_code}", fits[fit_code][name]) for name in TRIMMED for fit_code in FIT_CODES]
    items += [(name, values[name]) for name in LADDER]
    return f"code={code} " + " ".join(f"{name}={value:.6g}" for name, value in items)


def model_deck(texts):
    """One model instance for each code in texts, a map from code to instance parameters."""
    netlist, control = [], ["ac dec 40 100k 100g"]
    for code, text in texts.items():
        netlist += [
            f"* CODE {code}",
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


def model_file(code):
    return f"model_gain_{code}.txt"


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


def same_axis(frequency, other):
    return frequency.shape == other.shape and np.allclose(frequency, other)


def corner_model(env, folder):
    """Best code, fits at codes 0, 8 and 15, and the compiled model's gain at every code."""
    folder = Path(folder)
    traces, errors = search.sweep_codes(env, folder)
    code = measure.best_code(errors)
    frequency, (_, pin_ratio) = traces[code]
    gains = {}
    for other, (other_frequency, (gain, _)) in traces.items():
        if not same_axis(frequency, other_frequency):
            raise FitError(f"the code sweep's axis at code {other} differs from code {code}'s")
        gains[other] = gain

    outputs = [name for fit_code in FIT_CODES for name in block_files(fit_code)]
    search.run(folder, "blocks", block_deck(env), outputs)
    values = ladder_values()
    fits = fit_codes(folder, values)
    trim_law(fits)

    load_models(folder, ["vari_slope"])
    texts = {other: instance(fits, values, other) for other in search.CODES}
    search.run(folder, "model", model_deck(texts), [model_file(other) for other in texts])
    models = {}
    for other in texts:
        model_frequency, (model,) = measure.read_complex(folder / model_file(other), 1)
        if not same_axis(frequency, model_frequency):
            raise FitError("the model's sweep differs from the transistors'")
        models[other] = model
    return CornerModel(code, fits, values, frequency, gains, models, pin_ratio)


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
    }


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
