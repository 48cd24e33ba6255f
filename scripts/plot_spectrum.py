"""Spectrum of one channel's conversions from the model bench, in dBFS against frequency."""

import argparse
import sys

import numpy

import model_sndr

FULL_SCALE = 0.6  # differential peak, V
FRAME_RATE = 4096.0  # Hz


def spectrum_dbfs(values):
    """(frequencies in Hz, power of each bin in dB against a full-scale sine), DC left out."""
    power = model_sndr.spectrum(values)[1:]
    frequencies = numpy.arange(1, len(power) + 1) * FRAME_RATE / len(values)
    return frequencies, 10 * numpy.log10(numpy.maximum(power, 1e-30) / (FULL_SCALE ** 2 / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("conversions")
    parser.add_argument("png")
    parser.add_argument("--channel", type=int, default=0, choices=range(model_sndr.CHANNELS))
    parser.add_argument("--frames", type=int, default=4096)
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        values = model_sndr.read(args.conversions, args.frames)[args.channel]
        figure = model_sndr.sndr_db(values, args.cycles)
    except model_sndr.ConversionError as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequencies, level = spectrum_dbfs(values)
    axes = pyplot.figure(figsize=(6.4, 3.6)).add_subplot()
    axes.semilogx(frequencies, level, linewidth=0.7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(args.title or f"Model, channel {args.channel}, 50 Hz at -1 dBFS: SNDR {figure:.1f} dB", fontsize=10)
    pyplot.tight_layout()
    pyplot.savefig(args.png, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
