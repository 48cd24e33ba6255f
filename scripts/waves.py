"""Waveforms that ngspice writes with wrdata, and the edges and windows read from them."""

import math
import os
from pathlib import Path

import numpy


PHASE_LEAD = 0.5e-9


class WaveError(Exception):
    """The waveform file is missing, garbled or lacks what the measurement needs."""


def run_file(name, argv):
    """The data file named on the command line, else the one in the signoff run folder."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError(f"no file given and SIGNOFF_DIR is not set, so {name} can't be found")
    return Path(folder) / name


def channels_option(argv):
    """(channels, the other words) from an optional --channels 3 or 4 in argv; 3 when it is absent."""
    if "--channels" not in argv:
        return 3, argv
    place = argv.index("--channels")
    value = argv[place + 1] if place + 1 < len(argv) else None
    if value not in ("3", "4"):
        raise WaveError(f"--channels is 3 or 4, not {value!r}")
    return int(value), argv[:place] + argv[place + 2:]


def read(path, needed, scale="time"):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != scale:
        raise WaveError(f"{path}: the first line is not a header starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise WaveError(f"{path} holds fewer than two samples")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise WaveError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: {scale} runs backwards")
    found = {name.lower(): table[:, index] for index, name in enumerate(names)}
    if missing := [name for name in [scale, *needed] if name not in found]:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    return found


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, interpolated."""
    above = value > level
    index = numpy.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, instants):
    return numpy.interp(instants, time, value)


def high_intervals(time, value, level):
    """(start, end) of each stretch where value is above level; one still high at the end ends there."""
    rises = list(crossings(time, value, level, True))
    falls = list(crossings(time, value, level, False))
    if value[0] > level:
        rises.insert(0, time[0])
    if value[-1] > level:
        falls.append(time[-1])
    if len(rises) != len(falls):
        raise WaveError("edges of a logic signal do not pair up")
    return list(zip(rises, falls))


def overlap(first, second):
    """Intersections of two lists of intervals."""
    found = []
    for start, end in first:
        for other_start, other_end in second:
            low, high = max(start, other_start), min(end, other_end)
            if low < high:
                found.append((low, high))
    return found


def phase_ends(time, phi1, level):
    """Instants at which VM is read for each modulator sampling phase.

    VM is read PHASE_LEAD before PHI1 falls through half the supply: the modulator's
    sampling switch starts to open before that crossing and throws its charge onto VM."""
    return crossings(time, phi1, level, False) - PHASE_LEAD


def logic_level(value):
    """Half the logic high of a 0 to VDD signal."""
    level = 0.5 * float(numpy.max(value))
    if not level > 0.3 or math.isnan(level):
        raise WaveError("a logic signal never rises above 0.6 V")
    return level
