"""SNDR of each channel from the conversions that the model's driver writes, one line each: frame, channel, mean of VM, clocks."""

import argparse
import math
import sys
from pathlib import Path

import numpy

CHANNELS = 3


class ConversionError(Exception):
    """The conversions file is missing, garbled, short or not what the measurement needs."""


def read(path, frames, channels=CHANNELS):
    """{channel: array of the mean VM of each conversion, in frame order}."""
    path = Path(path)
    if not path.is_file():
        raise ConversionError(f"{path} does not exist")
    found = {channel: [] for channel in range(channels)}
    clocks = set()
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            frame, channel, value, count = int(words[0]), int(words[1]), float(words[2]), int(words[3])
        except ValueError:
            raise ConversionError(f"{path}:{number}: not a line of frame, channel, value and clocks: {line.strip()[:60]!r}") from None
        if channel not in found or not math.isfinite(value) or count < 1:
            raise ConversionError(f"{path}:{number}: channel {channel}, value {value} or clock count {count} is out of range")
        if frame != len(found[channel]):
            raise ConversionError(f"{path}:{number}: frame {frame} of channel {channel} is out of order")
        found[channel].append(value)
        clocks.add(count)
    for channel, values in found.items():
        if len(values) != frames:
            raise ConversionError(f"{path}: channel {channel} has {len(values)} conversions where {frames} are needed")
    if len(clocks) != 1:
        raise ConversionError(f"{path}: conversions of unequal length ({sorted(clocks)} clocks)")
    return {channel: numpy.array(values) for channel, values in found.items()}


def spectrum(values):
    """Power in each bin of a real record, one-sided, without a window."""
    transform = numpy.fft.rfft(values) / len(values)
    power = numpy.abs(transform) ** 2
    power[1:] *= 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(values, cycles):
    """The signal bin against every other bin but DC, for a coherent record of the given number of cycles."""
    power = spectrum(values)
    if not 0 < cycles < len(power) - 1:
        raise ConversionError(f"{cycles} cycles do not fit a record of {len(values)} values")
    strongest = 1 + int(numpy.argmax(power[1:]))
    if strongest != cycles:
        raise ConversionError(f"the strongest bin is {strongest}, not the signal's bin {cycles}")
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        raise ConversionError("the record holds nothing but the signal, so its SNDR is not defined")
    return 10 * math.log10(power[cycles] / rest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("conversions")
    parser.add_argument("--frames", type=int, default=4096)
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--channels", type=int, choices=(3, 4), default=CHANNELS)
    args = parser.parse_args(argv)
    try:
        found = read(args.conversions, args.frames, args.channels)
        figures = [sndr_db(found[channel], args.cycles) for channel in range(args.channels)]
    except ConversionError as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    for figure in figures:
        print(f"sndr_db = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
