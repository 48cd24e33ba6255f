"""Ring ratio of a small step in hold: two successive ring extrema after the largest excursion."""

import sys

import numpy

import waves

WINDOW = 20e-9  # before the kick and at the end of the run, for the initial and final values
SETTLED = 2e-4  # of the step: largest move between the two halves of either window
THRESHOLD = 0.01  # of the step: a smaller swing past the final value is no ring
FLOOR = 1e-4  # of the step: smaller lobes are numerical noise
SPACING = 0.25  # largest mismatch of the extrema spacing against the half period


class Lobe:
    """A stretch of the response on one side of its final value, with its extremum."""

    def __init__(self, time, deviation, first, last):
        peak = first + int(numpy.argmax(abs(deviation[first:last + 1])))
        self.first, self.last = first, last
        self.time, self.value = time[peak], deviation[peak]


def lobes(time, deviation, floor):
    """Lobes in order. Samples within floor of the final value belong to no lobe and end none."""
    outside = numpy.nonzero(abs(deviation) > floor)[0]
    found = []
    for index in outside:
        if found and numpy.sign(deviation[index]) == numpy.sign(deviation[found[-1][1]]):
            found[-1][1] = index
        else:
            found.append([index, index])
    return [Lobe(time, deviation, first, last) for first, last in found]


def crossing(time, deviation, before, after):
    """Instant at which the response passes its final value between two lobes.

    Noise within the floor can cross several times; the middle of the first and last crossing is taken."""
    span = slice(before.last, after.first + 1)
    instants = waves.crossings(time[span], deviation[span], 0.0, deviation[after.first] > 0)
    if not len(instants):
        raise waves.WaveError("two lobes of opposite sign have no crossing between them")
    return 0.5 * (instants[0] + instants[-1])


def window_mean(time, value, start, stop):
    """(mean, move from the first half to the second) of value over a window."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 4:
        raise waves.WaveError(f"fewer than four samples from {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns")
    samples = value[inside]
    half = len(samples) // 2
    drift = samples[half:].mean() - samples[:half].mean()
    return samples.mean(), drift


def measure(data):
    """(ratio, report lines) of one run."""
    time, output, kicks = data["time"], data["output"], data["kick"]
    kick = kicks[0]
    if numpy.ptp(kicks) > 1e-15:
        raise waves.WaveError("the kick column is not one instant")
    if not time[0] <= kick - WINDOW or not kick + 2 * WINDOW <= time[-1]:
        raise waves.WaveError(f"the record from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns does not hold "
                              f"{WINDOW * 1e9:.0f} ns before the kick at {kick * 1e9:.1f} ns and twice that after it")
    before, before_drift = window_mean(time, output, kick - WINDOW, kick - 1e-12)
    final, final_drift = window_mean(time, output, time[-1] - WINDOW, time[-1])
    step = final - before

    after = time >= kick
    time, deviation = time[after], output[after] - final
    largest = numpy.max(abs(deviation))
    if not abs(step) >= 0.01 * largest:
        raise waves.WaveError(f"the kick leaves a step of {step * 1e3:.4g} mV against excursions of {largest * 1e3:.4g} mV")
    for name, drift in (("before the kick", before_drift), ("at the end of the run", final_drift)):
        if abs(drift) > SETTLED * abs(step):
            raise waves.WaveError(f"the output moves by {drift * 1e6:.3g} uV within {WINDOW * 1e9:.0f} ns {name}, "
                                  f"more than {SETTLED:.0e} of the {step * 1e3:.4g} mV step")

    report = [f"step {step * 1e3:+.4f} mV, from {before * 1e3:+.4f} to {final * 1e3:+.4f} mV"]
    found = lobes(time, deviation, FLOOR * abs(step))
    biggest = max(range(len(found)), key=lambda number: abs(found[number].value))
    for lobe in found[:biggest + 1]:
        report.append(f"feedthrough {lobe.value * 1e3:+.4f} mV at {(lobe.time - kick) * 1e9:.2f} ns after the kick")
    ring = found[biggest + 1:biggest + 3]

    swing = max([abs(lobe.value) for lobe in found[biggest + 1:]], default=0.0)
    if swing < THRESHOLD * abs(step):
        report.append(f"no ring: the response passes its final value by {100 * swing / abs(step):.3f} % of the step "
                      f"at most, under {100 * THRESHOLD:.0f} %")
        return 0.0, report
    first = ring[0]
    if abs(first.value) < THRESHOLD * abs(step):
        raise waves.WaveError(f"the first swing past the final value is {first.value * 1e3:+.4g} mV and a later one is "
                              f"{swing * 1e3:.4g} mV, so the response is no decaying ring")
    if len(ring) < 2:
        report.append(f"no ring: one swing of {first.value * 1e3:+.4f} mV past the final value, and none after it")
        return 0.0, report
    second = ring[1]

    half_period = crossing(time, deviation, first, second) - crossing(time, deviation, found[biggest], first)
    spacing = second.time - first.time
    report.append(f"ring {first.value * 1e3:+.4f} mV at {(first.time - kick) * 1e9:.2f} ns and "
                  f"{second.value * 1e3:+.4f} mV at {(second.time - kick) * 1e9:.2f} ns, {spacing * 1e9:.2f} ns apart, "
                  f"half period {half_period * 1e9:.2f} ns from the crossings of the final value")
    if abs(spacing / half_period - 1) > SPACING:
        raise waves.WaveError(f"the two extrema after the largest are {spacing * 1e9:.2f} ns apart where the crossings "
                              f"give a half period of {half_period * 1e9:.2f} ns, so they are not one ring")
    return abs(second.value / first.value), report


def main(argv):
    try:
        ratio, report = measure(waves.read(waves.run_file("ring.dat", argv), ["output", "kick"]))
    except waves.WaveError as error:
        print(f"ring_ratio: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    print(f"ring_ratio_pct = {100 * ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
