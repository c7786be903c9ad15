"""Gain of one simulated trim code against the ideal half-order shelf, as a PNG."""

import argparse
import sys

import numpy as np

from varislope import measure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m varislope.plot")
    parser.add_argument("trace", help="complex gain trace written by ngspice wrdata")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--label", default="extracted blocks, tt")
    args = parser.parse_args(argv)

    try:
        frequency, (gain,) = measure.read_complex(args.trace, 1)
        gain_db = 20 * np.log10(np.abs(gain))
        error = measure.shape_error_db(frequency, gain_db)
        flat = measure.flat_gain_db(frequency, gain_db)
    except measure.MeasureError as problem:
        print(f"plot: {problem}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(frequency, gain_db, label=f"vari-slope ({args.label})")
    axis.semilogx(frequency, measure.shelf_db(frequency) + flat, "--", label="ideal shelf plus flat gain")
    axis.axvspan(1e6, 100e6, color="0.92", zorder=0)
    axis.axvline(500e6, color="0.6", linewidth=0.8)
    axis.set_xlim(1e5, 2e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain V(outp,outn)/V(inp,inn) (dB)")
    axis.set_title(f"shape error {error:.2f} dB from 1 to 100 MHz")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
