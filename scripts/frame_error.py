"""Whole-frame error: VM at the end of each modulator sampling phase against the source at the sample instant."""

import sys

import numpy

import waves

SIGNALS = ["vmp", "vmn", "sp0", "sn0", "sp1", "sn1", "sp2", "sn2", "feedback", "phi1", "mod_reset", "channel0", "channel1"]
CHANNELS = 3


def conversion_windows(data, level):
    """{channel: [(start, end)]} where CHANNEL names it and MOD_RESET is low."""
    time = data["time"]
    code = (data["channel0"] > level).astype(float) + 2 * (data["channel1"] > level)
    running = waves.high_intervals(time, -data["mod_reset"], -level)
    return {channel: waves.overlap(waves.high_intervals(time, (code == channel).astype(float), 0.5), running)
            for channel in range(CHANNELS)}


def errors(data, frames, warm_up=1):
    """{channel: [(time, error in V)]} over every frame after the first warm_up, of a run of the given number of frames."""
    time, level = data["time"], waves.logic_level(data["feedback"])
    instants = waves.crossings(time, data["feedback"], level, False)
    if len(instants) != frames:
        raise waves.WaveError(f"{len(instants)} sample instants (feedback falling) where {frames} frames need {frames}")
    phase_ends = waves.phase_ends(time, data["phi1"], level)
    windows = conversion_windows(data, level)
    vm = data["vmp"] - data["vmn"]
    found = {channel: [] for channel in range(CHANNELS)}
    for frame, instant in enumerate(instants[warm_up:], warm_up):
        after = instants[frame + 1] if frame + 1 < len(instants) else time[-1]
        for channel in range(CHANNELS):
            source = waves.at(time, data[f"sp{channel}"] - data[f"sn{channel}"], instant)
            ends = [end for start, stop in windows[channel] if instant < start and stop <= after
                    for end in phase_ends if start < end < stop]
            if not ends:
                raise waves.WaveError(f"frame {frame + 1} has no modulator phase in a conversion window of channel {channel}")
            found[channel] += [(end, float(waves.at(time, vm, end) - source)) for end in ends]
    return found


def whole(text, least):
    number = int(text)
    if number < least:
        raise ValueError
    return number


def main(argv):
    usage = "frame_error: usage: frame_error.py --frames N [--warm-up K] [frame.dat]"
    options, rest = {}, [argv[0]]
    words = iter(argv[1:])
    for word in words:
        if word in ("--frames", "--warm-up"):
            options[word] = next(words, None)
        else:
            rest.append(word)
    if options.get("--frames") is None or ("--warm-up" in options and options["--warm-up"] is None):
        print(usage, file=sys.stderr)
        return 1
    try:
        frames = whole(options["--frames"], 1)
        warm_up = whole(options.get("--warm-up", "1"), 0)
        if warm_up >= frames:
            raise ValueError
    except ValueError:
        print(f"frame_error: --frames needs a whole number of at least 1 and --warm-up a smaller one of at least 0, "
              f"not {options['--frames']!r} and {options.get('--warm-up', '1')!r}", file=sys.stderr)
        return 1
    try:
        data = waves.read(waves.run_file("frame.dat", rest), SIGNALS)
        found = errors(data, frames, warm_up)
    except waves.WaveError as error:
        print(f"frame_error: {error}", file=sys.stderr)
        return 1
    for channel, pairs in found.items():
        worst = max(pairs, key=lambda pair: abs(pair[1]))
        print(f"channel {channel}: {len(pairs)} phases judged, worst {worst[1] * 1e3:+.4f} mV at {worst[0] * 1e6:.3f} us")
    for channel, pairs in found.items():
        print(f"error_mv = {max(abs(error) for _, error in pairs) * 1e3:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
