"""Start-up time: from the end of the supply ramp until every output common mode and bias copy has settled."""

import sys

import numpy

import waves

COMMON_MODE_TOLERANCE = 10e-3  # V from the input common mode
BIAS_TOLERANCE = 0.02  # of the final bias current
LEAD = 1e-9  # before each rising clock edge


def settle_time(data, channels=3):
    """Seconds from the end of the ramp to the first clock after which every condition holds.

    The conditions are read once a clock, just before its rising edge, so that the kicks of
    the CMFB switches within a clock do not count as unsettled."""
    time, supply = data["time"], data["supply"]
    ramp_end = time[numpy.argmax(supply >= 0.999 * supply.max())]
    instants = waves.crossings(time, data["clk"], waves.logic_level(data["clk"]), True) - LEAD
    instants = instants[instants > time[0]]
    if len(instants) < 2:
        raise waves.WaveError("the clock has fewer than two rising edges")
    good = numpy.ones_like(instants, dtype=bool)
    for channel in range(channels):
        error = waves.at(time, data[f"ocm{channel}"] - data[f"icm{channel}"], instants)
        good &= abs(error) <= COMMON_MODE_TOLERANCE
        copy, final = waves.at(time, data[f"ib{channel}"], instants), data[f"ib{channel}"][-1]
        if not abs(final) > 0:
            raise waves.WaveError(f"the bias copy of channel {channel} ends at zero")
        good &= abs(copy - final) <= BIAS_TOLERANCE * abs(final)
    if not good[-1]:
        raise waves.WaveError("the outputs or bias copies have not settled by the end of the run")
    failing = numpy.nonzero(~good)[0]
    first = instants[failing[-1] + 1] if len(failing) else instants[0]
    return max(0.0, first - ramp_end)


def signals(channels=3):
    return ["supply", "clk"] + [f"{name}{channel}" for name in ("icm", "ocm", "ib") for channel in range(channels)]


def main(argv):
    try:
        channels, argv = waves.channels_option(argv)
    except waves.WaveError as error:
        print(f"startup_time: {error}", file=sys.stderr)
        return 1
    try:
        found = settle_time(waves.read(waves.run_file("startup.dat", argv), signals(channels)), channels)
    except waves.WaveError as error:
        print(f"startup_time: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {found * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
