"""The power-up search closed on the Verilog-A model fitted at the corner.

The model's chain (source, trace, pads, equalizer, slicer load) is linear, so the periodic PRBS7
output at every setting comes from one .ac at the pattern's harmonics. The search logic then
runs in Icarus against a sampler that reads those waveforms at the ring's dithered instants.
"""

import os
import sys

import numpy as np

from varislope import measure, search, searchlogic
from varislope.eye import BIT_PERIOD, EDGE_10_90, LOAD, PAD
from varislope.fit import REACHES, FitError, corner_model, instance, load_models
from varislope.measure import MeasureError

POINTS_PER_BIT = 32
LAUNCHES = (0.4, 0.8)          # V peak to peak, differential source EMF
OFFSETS = (0.0, 15e-3, -15e-3) # V, comparator offset referred to the input
NOISE_SEEDS = (11, 23, 37, 41, 53)
CODES = tuple(search.CODES)

# The ring by corner, from the ringfreq bench on the schematic at commit 1d7947e: its period
# with no dither leg on, and each leg's step as a share of that period.
RING = {
    "tt": (9050, (0.0753, 0.1132)),
    "ss_cold": (9653, (0.0666, 0.0999)),
    "ss_hot": (8850, (0.0696, 0.1044)),
    "ff_hot": (9615, (0.0794, 0.1193)),
}


# WAVEFORMS

def pattern_points():
    return measure.prbs().size * POINTS_PER_BIT


def harmonics():
    """The pattern's harmonics from the first to the Nyquist rate of the sampled waveform."""
    period = measure.prbs().size * BIT_PERIOD
    return np.arange(1, pattern_points() // 2 + 1) / period


def launch_spectrum(swing, edge=EDGE_10_90):
    """Fourier coefficients of the launched NRZ PRBS7, +-swing/2, at harmonics 1 to N/2.

    Each change of level ramps linearly over edge / 0.8 from the start of its bit, which is the
    NRZ step convolved with a box of that length.
    """
    if swing <= 0:
        raise MeasureError(f"launch swing must be positive, got {swing!r}")
    bits = measure.prbs().astype(float)
    length = bits.size
    ramp = edge / 0.8
    frequency = harmonics()
    index = np.arange(1, frequency.size + 1)
    levels = np.fft.fft(bits * swing / 2)[index % length] / length
    bit_shape = np.sinc(index / length) * np.exp(-1j * np.pi * index / length)
    edge_shape = np.sinc(frequency * ramp) * np.exp(-1j * np.pi * frequency * ramp)
    return levels * bit_shape * edge_shape


def periodic_wave(coefficients, response):
    """One period of the output, from the launch's coefficients and the chain's response at the
    same harmonics; the chain is AC-coupled, so the mean is zero."""
    coefficients = np.asarray(coefficients)
    response = np.asarray(response)
    if coefficients.shape != response.shape[-1:]:
        raise MeasureError("the response does not cover the launch's harmonics")
    points = pattern_points()
    spectrum = np.zeros(response.shape[:-1] + (points // 2 + 1,), dtype=complex)
    spectrum[..., 1:] = coefficients * response
    spectrum[..., -1] = 0
    return np.fft.irfft(spectrum, n=points) * points


def eye_over_peak(wave, bits=None):
    """Eye height at the best sampling instant over the peak |v|, in percent.

    The height is the least sample of the ones less the largest of the zeros, with the bits at
    every delay within the pattern, so the figure needs no phase reference.
    """
    wave = np.asarray(wave, dtype=float)
    bits = measure.prbs() if bits is None else np.asarray(bits)
    if wave.ndim != 1 or wave.size != bits.size * POINTS_PER_BIT or not np.all(np.isfinite(wave)):
        raise MeasureError(f"a wave of {bits.size * POINTS_PER_BIT} finite points is needed")
    peak = np.max(np.abs(wave))
    if peak == 0:
        raise MeasureError("the wave is zero")
    ones = bits > 0
    samples = wave.reshape(bits.size, POINTS_PER_BIT)
    best = -np.inf
    for delay in range(bits.size):
        data = np.roll(ones, delay)
        height = samples[data].min(axis=0) - samples[~data].max(axis=0)
        best = max(best, height.max())
    return 100 * best / peak


# MODEL CHAIN

def trace_text(trace):
    """The trace's instance parameters: the specification's, or a reach's shelf inverted."""
    if trace == 0:
        return ""
    fz, fp = measure.reach_shelf(trace)
    return f" f_zero={fp:.6g} f_pole={fz:.6g}"


def chain_deck(model, trace):
    """.ac of the chain at every setting behind one trace, 1 V differential EMF."""
    frequency = harmonics()
    lines, control = [], []
    for reach in REACHES:
        for code in CODES:
            text = model.reach_instance(reach, code) if reach else instance(model.fits, model.values, code)
            name = f"{reach}_{code}"
            lines += [
                f"* REACH {reach} CODE {code}",
                f"RSP{name} sp tp{name} 50",
                f"RSN{name} sn tn{name} 50",
                f"NTRACE{name} tp{name} tn{name} rp{name} rn{name} channel{trace_text(trace)}",
                f"CPADP{name} rp{name} 0 {PAD}",
                f"CPADN{name} rn{name} 0 {PAD}",
                f"NEQ{name} rp{name} rn{name} outp{name} outn{name} equalizer {text}",
                f"CLP{name} outp{name} 0 {LOAD}",
                f"CLN{name} outn{name} 0 {LOAD}",
                "",
            ]
            control.append(f"let out{name} = v(outp{name}) - v(outn{name})")
    outputs = " ".join(f"out{reach}_{code}" for reach in REACHES for code in CODES)
    body = "\n".join(lines)
    steps = "\n".join(control)
    return f"""vari-slope model chain behind trace {trace} at every setting
.model channel vs_trace
.model equalizer vari_slope_model

* SOURCE
VCM cm 0 0.6
VSP sp cm dc 0 ac 0.5
ESN cm sn sp cm 1

{body}
.control
ac lin {frequency.size} {frequency[0]:.10g} {frequency[-1]:.10g}
{steps}
wrdata chain_{trace}.txt {outputs}
.endc
.end
"""


def chain_responses(model, folder, traces):
    """The chain's response at the pattern's harmonics, (64 settings, harmonics), per trace."""
    load_models(folder, ["vari_slope", "trace"])
    responses = {}
    for trace in traces:
        search.run(folder, f"chain_{trace}", chain_deck(model, trace), [f"chain_{trace}.txt"])
        frequency, values = measure.read_complex(folder / f"chain_{trace}.txt", len(REACHES) * len(CODES))
        if frequency.size != harmonics().size or not np.allclose(frequency, harmonics(), rtol=1e-6):
            raise MeasureError(f"chain_{trace}.txt is not on the pattern's harmonics")
        responses[trace] = np.array(values)
    return responses


def setting_index(reach, code):
    return reach * len(CODES) + code


def grid_figures(waves):
    """Eye over peak of every setting, in the order of setting_index."""
    return np.array([eye_over_peak(wave) for wave in waves])


def corner_waves(env, folder, traces):
    """The fitted model, and the waves of every setting for each (trace, launch)."""
    model = corner_model(env, folder, reach_gains=False)
    responses = chain_responses(model, folder, traces)
    waves = {}
    for trace, response in responses.items():
        for launch in LAUNCHES:
            waves[(trace, launch)] = periodic_wave(launch_spectrum(launch), response)
    return model, waves


def ring(corner):
    if corner not in RING:
        raise MeasureError(f"no ring period for corner {corner!r}")
    return RING[corner]


def search_time_ms(cycles, period_ps, shares):
    """The search's length with both dither legs on all the time, an upper bound."""
    return cycles * period_ps * (1 + sum(shares)) * 1e-9


# BENCHES

def bench_search(env, folder):
    """Every trace and launch once, with the comparator offsets taken in turn. The first case
    runs the bench's whole sequence, the others its first search alone."""
    traces = REACHES
    _, waves = corner_waves(env, folder, traces)
    period_ps, shares = ring(env["corner"])
    failures = []
    for index, (trace, launch) in enumerate(sorted(waves)):
        offset = OFFSETS[index % len(OFFSETS)]
        seed = NOISE_SEEDS[index % len(NOISE_SEEDS)]
        result = searchlogic.run_search(waves[(trace, launch)], period_ps, shares, seed, round(offset * 1e6),
                                        folder=folder / f"search_{trace}_{int(launch * 1e3)}", single=index > 0)
        failures += [f"trace {trace}, {launch * 1e3:g} mVppd: {failure}" for failure in result.failures]
    (folder / "failures.txt").write_text("".join(f"{failure}\n" for failure in failures))
    return {"failures": len(failures), "cases": len(waves)}


def loss_cases(corner):
    """Traces at a corner: the specification's everywhere, the shorter reaches' at tt."""
    return REACHES if corner == "tt" else (0,)


def bench_searchloss(env, folder):
    corner = env["corner"]
    _, waves = corner_waves(env, folder, loss_cases(corner))
    period_ps, shares = ring(corner)
    figures, means, worst_seed, cycles, failures = {}, [], [], [], 0
    lines = []
    for (trace, launch), wave_set in sorted(waves.items()):
        grid = grid_figures(wave_set)
        best = grid.max()
        losses = []
        for index, seed in enumerate(NOISE_SEEDS):
            offset = OFFSETS[index % len(OFFSETS)]
            result = searchlogic.run_search(wave_set, period_ps, shares, seed, round(offset * 1e6),
                                            folder=folder / f"loss_{trace}_{int(launch * 1e3)}_{seed}", single=True)
            failures += len(result.failures)
            if result.choice is None:
                raise MeasureError(f"trace {trace}, {launch * 1e3:g} mVppd, seed {seed}: the search never ended")
            losses.append(best - grid[setting_index(*result.choice)])
            cycles.append(result.cycles)
            lines.append(f"{trace} {launch * 1e3:g} {seed} {offset * 1e3:g} {result.choice[0]} {result.choice[1]} "
                         f"{losses[-1]:.3f} {result.cycles}")
        mean = float(np.mean(losses))
        figures[f"loss_t{trace}_{int(launch * 1e3)}_pts"] = mean
        means.append(mean)
        worst_seed.append(max(losses))
    (folder / "losses.txt").write_text("trace launch_mv seed offset_mv reach code loss_pts cycles\n"
                                       + "\n".join(lines) + "\n")
    figures.update({
        "loss_pts": max(means),
        "loss_seed_pts": max(worst_seed),
        "cycles": max(cycles),
        "time_ms": search_time_ms(max(cycles), period_ps, shares),
        "failures": failures,
    })
    return figures


def main(argv):
    benches = {"search": bench_search, "searchloss": bench_searchloss}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m varislope.searchloop {{{','.join(benches)}}}", file=sys.stderr)
        return 2

    def work(env, folder):
        env["corner"] = os.environ.get("SIGNOFF_CORNER", "")
        return benches[argv[1]](env, folder)

    return search.command(f"searchloop {argv[1]}", work, (FitError, searchlogic.LogicError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
