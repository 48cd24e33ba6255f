"""Hold settling: VM at the end of each modulator sampling phase against VM with the clock stopped high in a later frame."""

import sys

import numpy

import waves

def signals(channels=3):
    return ["vmp", "vmn", "phi1", "hold", *[f"sel{channel}" for channel in range(channels)], "mod_reset"]


SIGNALS = signals()
BLANKING = 1.0e-6  # judged from this long after the hold begins


def judged(data, channels=3):
    """[(channel, window, reference, [(time, error in V)])] for each channel's conversion window of the judged frame.

    The reference frame is the last hold with the clock stopped inside it, and the judged frame is
    the hold just before it, whose clock runs throughout. Each channel's reference is VM at the end
    of the stopped phase in its window of the reference frame."""
    time, level = data["time"], waves.logic_level(data["phi1"])
    vm = data["vmp"] - data["vmn"]
    holds = waves.high_intervals(time, data["hold"], level)
    phases = waves.high_intervals(time, data["phi1"], level)
    usual = numpy.median([end - start for start, end in phases])
    stops = [(start, end) for start, end in phases if end - start > 3 * usual]
    stopped = [number for number, (low, high) in enumerate(holds) if any(low < start < high for start, _ in stops)]
    if not stopped:
        raise waves.WaveError("no hold has a stopped clock, so there is no reference frame")
    if stopped[-1] == 0 or stopped[-1] - 1 in stopped:
        raise waves.WaveError("the hold before the reference frame is missing or has a stopped clock")
    reference_hold, judged_hold = holds[stopped[-1]], holds[stopped[-1] - 1]
    running = waves.high_intervals(time, -data["mod_reset"], -level)
    found = []
    for channel in range(channels):
        windows = waves.overlap(waves.high_intervals(time, data[f"sel{channel}"], level), running)
        mine = [window for window in windows if judged_hold[0] <= window[0] < judged_hold[1]]
        theirs = [window for window in windows if reference_hold[0] <= window[0] < reference_hold[1]]
        if len(mine) != 1 or len(theirs) != 1:
            raise waves.WaveError(f"channel {channel} has {len(mine)} conversion windows in the judged frame and "
                                  f"{len(theirs)} in the reference frame where each needs one")
        inside = [one for one in stops if theirs[0][0] < one[0] and one[1] < theirs[0][1]]
        if len(inside) != 1:
            raise waves.WaveError(f"channel {channel} has {len(inside)} stopped phases in its reference window where it needs one")
        reference = float(waves.at(time, vm, inside[0][1] - waves.PHASE_LEAD))
        start, stop = mine[0]
        ends = [end - waves.PHASE_LEAD for _, end in phases if judged_hold[0] + BLANKING <= end and start < end < stop]
        if not ends:
            raise waves.WaveError(f"no judged phase for channel {channel}")
        found.append((channel, (start, stop, judged_hold[0]), reference, [(end, float(waves.at(time, vm, end)) - reference) for end in ends]))
    return found


def judged_in_place(data, channels=3):
    """As judged, for a run of one slot: each window with a stopped clock is judged up to the stop against it."""
    time, level = data["time"], waves.logic_level(data["phi1"])
    vm = data["vmp"] - data["vmn"]
    holds = waves.high_intervals(time, data["hold"], level)
    phases = waves.high_intervals(time, data["phi1"], level)
    usual = numpy.median([end - start for start, end in phases])
    stops = [(start, end) for start, end in phases if end - start > 3 * usual]
    running = waves.high_intervals(time, -data["mod_reset"], -level)
    found = []
    for channel in range(channels):
        for start, stop in waves.overlap(waves.high_intervals(time, data[f"sel{channel}"], level), running):
            inside = [one for one in stops if start < one[0] and one[1] <= stop]
            began = [low for low, high in holds if low <= start < high]
            if len(inside) != 1 or not began:
                continue
            reference = float(waves.at(time, vm, inside[0][1] - waves.PHASE_LEAD))
            ends = [end - waves.PHASE_LEAD for _, end in phases if began[0] + BLANKING <= end and start < end < inside[0][0]]
            if ends:
                found.append((channel, (start, stop, began[0]), reference, [(end, float(waves.at(time, vm, end)) - reference) for end in ends]))
    if not found:
        raise waves.WaveError("no conversion window holds a stopped clock with judged phases before it")
    return found


def main(argv):
    in_place = "--in-place" in argv
    argv = [word for word in argv if word != "--in-place"]
    try:
        channels, argv = waves.channels_option(argv)
    except waves.WaveError as error:
        print(f"settling_error: {error}", file=sys.stderr)
        return 1
    try:
        data = waves.read(waves.run_file("settling.dat", argv), signals(channels))
        found = judged_in_place(data, channels) if in_place else judged(data, channels)
    except waves.WaveError as error:
        print(f"settling_error: {error}", file=sys.stderr)
        return 1
    worst = {}
    for channel, (start, stop, began), reference, pairs in found:
        print(f"--- channel {channel} slot: hold from {began * 1e6:.3f} us, conversion {start * 1e6:.3f} to {stop * 1e6:.3f} us, "
              f"stopped-clock VM {'in the same slot' if in_place else 'of the next frame'} {reference:+.6f} V")
        for end, error in pairs:
            print(f"    phase ending {end * 1e6:9.3f} us  error {error * 1e3:+.4f} mV")
        worst[channel] = max([worst.get(channel, 0.0)] + [abs(error) for _, error in pairs])
    for channel in sorted(worst):
        print(f"error_mv = {worst[channel] * 1e3:.6f}")
    if in_place:
        # Over a full slot the held value may drift while the residue stays, so the drift from
        # the first judged phase to the last is printed as a figure of its own.
        for channel, _, _, pairs in found:
            print(f"drift_mv = {abs(pairs[-1][1] - pairs[0][1]) * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
