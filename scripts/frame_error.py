"""Whole-frame error: VM at the end of each modulator sampling phase against the source at the sample instant."""

import sys

import numpy

import waves

def signals(channels=3):
    """Columns of the deck's output: VM, each source, and the sequencer lines, CHANNEL least significant bit first."""
    sources = [f"{side}{channel}" for channel in range(channels) for side in ("sp", "sn")]
    code = [f"channel{bit}" for bit in range(code_bits(channels))]
    return ["vmp", "vmn", *sources, "feedback", "phi1", "mod_reset", *code]


def code_bits(channels):
    """Bits of CHANNEL, which is all ones while no channel is on VM: 2 for three channels, 3 for four."""
    return channels.bit_length()


SIGNALS = signals()


def conversion_windows(data, level, channels=3):
    """{channel: [(start, end)]} where CHANNEL names it and MOD_RESET is low."""
    time = data["time"]
    code = sum((2 ** bit) * (data[f"channel{bit}"] > level).astype(float) for bit in range(code_bits(channels)))
    running = waves.high_intervals(time, -data["mod_reset"], -level)
    return {channel: waves.overlap(waves.high_intervals(time, (code == channel).astype(float), 0.5), running)
            for channel in range(channels)}


def errors(data, frames, warm_up=1, channels=3):
    """{channel: [(time, error in V)]} over every frame after the first warm_up, of a run of the given number of frames."""
    time, level = data["time"], waves.logic_level(data["feedback"])
    instants = waves.crossings(time, data["feedback"], level, False)
    if len(instants) != frames:
        raise waves.WaveError(f"{len(instants)} sample instants (feedback falling) where {frames} frames need {frames}")
    phase_ends = waves.phase_ends(time, data["phi1"], level)
    windows = conversion_windows(data, level, channels)
    vm = data["vmp"] - data["vmn"]
    found = {channel: [] for channel in range(channels)}
    for frame, instant in enumerate(instants[warm_up:], warm_up):
        after = instants[frame + 1] if frame + 1 < len(instants) else time[-1]
        for channel in range(channels):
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
    usage = "frame_error: usage: frame_error.py --frames N [--warm-up K] [--channels 3|4] [frame.dat]"
    options, rest = {}, [argv[0]]
    words = iter(argv[1:])
    for word in words:
        if word in ("--frames", "--warm-up", "--channels"):
            options[word] = next(words, None)
        else:
            rest.append(word)
    if options.get("--frames") is None or any(word in options and options[word] is None for word in ("--warm-up", "--channels")):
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
    if options.get("--channels", "3") not in ("3", "4"):
        print(f"frame_error: --channels is 3 or 4, not {options['--channels']!r}", file=sys.stderr)
        return 1
    channels = int(options.get("--channels", "3"))
    try:
        data = waves.read(waves.run_file("frame.dat", rest), signals(channels))
        found = errors(data, frames, warm_up, channels)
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
