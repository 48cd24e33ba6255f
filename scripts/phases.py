"""Types out the PWL phase sources of the block benches, and the logic bench's table, from the sequencer's frame table."""

import argparse
import dataclasses
import sys

CLOCK_PERIOD = 1 / 12.582912e6
EDGE = 0.2e-9  # standard-cell output edge
DELAY = 0.3e-9  # clock edge to flip-flop output
NONOVERLAP = 2.0e-9  # modulator phases
START = 1e-6

MODES = {"4096": (744, 768), "1024": (3048, 3072), "test": (40, 32)}
NEUTRAL_MODES = {"4096": (736, 576), "1024": (3040, 2304), "test": (40, 32)}  # four channels
RESET_CLOCKS = 8
WAKE_CLOCKS = 16  # every channel but 0 reaches full bias this long before its slot
CMFB_GUARD = 4


def controls(channels=3):
    """The sequencer's phase outputs in the order of the logic bench's table."""
    return (["sample", "feedback", "hold"] + [f"sel{k}" for k in range(channels)]
            + [f"active{k}" for k in range(channels)] + ["refresh", "transfer", "mod_reset"])


CONTROLS = controls()


def frame_of(mode, channels=3):
    """The frame of a mode for the three-channel or the four-channel macro."""
    return Frame(*(NEUTRAL_MODES if channels == 4 else MODES)[mode], channels=channels)


@dataclasses.dataclass(frozen=True)
class Frame:
    sample_clocks: int
    conversion_clocks: int
    hold_only: bool = False  # no conversion slots: every channel holds at full bias, nothing selected
    clocks: int = 0  # cut the frame short after this many clocks
    channels: int = 3

    @property
    def slot_clocks(self):
        return RESET_CLOCKS + self.conversion_clocks

    @property
    def length(self):
        return self.clocks or self.sample_clocks + self.channels * self.slot_clocks

    def slot_start(self, channel):
        return self.sample_clocks + channel * self.slot_clocks

    def last_refresh(self):
        """Last refresh clock: it ends CMFB_GUARD clocks or more before feedback opens, in step with the CLK/4 pattern."""
        latest = self.sample_clocks - 2 - CMFB_GUARD - 1
        return latest - (latest - 1) % 4

    def level(self, name, clock):
        """The value of a control during one clock of the frame, as the sequencer drives it."""
        ns = self.sample_clocks
        if name == "sample":
            return 1 <= clock <= ns - 2
        if name == "feedback":
            return 1 <= clock <= ns - 3
        if name == "hold":
            return clock >= ns
        if name == "refresh":
            return 1 <= clock <= self.last_refresh() and clock % 4 == 1
        if name == "transfer":
            return 1 <= clock < self.last_refresh() and clock % 4 == 3 or clock >= ns + 2
        if name == "mod_reset":
            return clock < ns or self.hold_only or (clock - ns) % self.slot_clocks < RESET_CLOCKS
        if name.startswith("sel"):
            start = self.slot_start(int(name[-1]))
            return not self.hold_only and start + 1 <= clock < start + self.slot_clocks
        if name.startswith("active"):
            channel = int(name[-1])
            start = self.slot_start(channel) - (WAKE_CLOCKS if channel else 0)
            return clock < ns or self.hold_only or start <= clock < self.slot_start(channel) + self.slot_clocks
        raise KeyError(name)


@dataclasses.dataclass
class Timeline:
    """Every clock of a run: its frame, its clock in the frame, its rising edge and its high time."""

    frames: list
    stops: dict = dataclasses.field(default_factory=dict)  # (frame, clock): extra high time, the clock stopped high

    def __post_init__(self):
        self.clocks, now = [], START
        for index, frame in enumerate(self.frames):
            for clock in range(frame.length):
                high = CLOCK_PERIOD / 2 + self.stops.get((index, clock), 0.0)
                self.clocks.append((index, clock, now, high))
                now += high + CLOCK_PERIOD / 2
        self.end = now

    def edge(self, frame, clock):
        return next(time for index, local, time, _ in self.clocks if (index, local) == (frame, clock))

    def control(self, name):
        return [(time + DELAY, int(self.frames[index].level(name, clock))) for index, clock, time, _ in self.clocks]

    def modulator(self):
        """PHI1 while CLK is high and PHI2 while it is low, each inside a non-overlap."""
        one, two = [], []
        for number, (_, _, time, high) in enumerate(self.clocks):
            fall = time + high
            rise = self.clocks[number + 1][2] if number + 1 < len(self.clocks) else fall + CLOCK_PERIOD / 2
            one += [(time + NONOVERLAP, 1), (fall, 0)]
            two += [(fall + NONOVERLAP, 1), (rise, 0)]
        return one, two

    def marks(self):
        """Named instants for the decks' measures."""
        found = {"phases_end": self.end}
        for index, frame in enumerate(self.frames):
            found[f"sample_instant_{index}"] = self.edge(index, frame.sample_clocks - 2) + DELAY
            if frame.length > frame.sample_clocks:
                found[f"hold_start_{index}"] = self.edge(index, frame.sample_clocks) + DELAY
            for channel in range(frame.channels):
                start = frame.slot_start(channel)
                if not frame.hold_only and start + frame.slot_clocks <= frame.length:
                    found[f"conversion_start_{index}_{channel}"] = self.edge(index, start + RESET_CLOCKS)
                    last = start + frame.slot_clocks - 1
                    found[f"slot_end_{index}_{channel}"] = self.edge(index, last) + CLOCK_PERIOD / 2 + self.stops.get((index, last), 0.0)
        return found


def pwl(points):
    """A PWL list with 0 and {vdd} levels from (time, level) steps, each step EDGE long."""
    text, last = ["0 0"], 0
    for time, value in points:
        if value != last:
            text.append(f"{time:.6e} {'{vdd}' if last else 0} {time + EDGE:.6e} {'{vdd}' if value else 0}")
            last = value
    return " ".join(text)


def wrapped(words, width=96):
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def write(timeline, title, modulator=True):
    lines = [f"* {title}", "* Typed out by scripts/phases.py; edit that script, not this file."]
    lines += [f".param {name}={value:.6e}" for name, value in timeline.marks().items()]
    sources = [(name, timeline.control(name)) for name in controls(timeline.frames[0].channels)]
    if modulator:
        sources += zip(("phi1", "phi2"), timeline.modulator())
    for name, steps in sources:
        lines.append(f"v{name} {name} 0 pwl(")
        lines += wrapped(pwl(steps).split(" "))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def settling(channels=3):
    """A sample window, then the judged frame with its clock running, then the frame that gives the references.

    The inputs are DC, so every frame holds the same values. In the reference frame the clock
    stops high for 2 us at the last conversion clock of each slot. A stop in the judged frame
    would give the next channel 2 us more to recover from its wake-up, so none is made there.
    The first frame after the operating point samples up to 25 uV away from the frames after it
    at ff_hot, which the reference would take for a settling error, so a sample window runs first."""
    return write(settling_timeline(channels),
                 "Settling phases: a sample window, then two test-length frames, the first judged, the clock stopped high at each slot end of the second")


def settling_timeline(channels=3):
    frame = frame_of("test", channels)
    window = dataclasses.replace(frame, clocks=frame.sample_clocks)
    stops = {(2, frame.slot_start(channel) + frame.slot_clocks - 1): 2e-6 for channel in range(channels)}
    return Timeline([window, frame, frame], stops)


def sample_error(channels=3):
    """One frame with the modulator clock stopped; each channel is judged at the end of its slot."""
    frame = frame_of("test", channels)
    return write(Timeline([frame]), "Sample-error phases: one test-length frame, modulator not clocked", modulator=False)


def skew(channels=3):
    """Two frames with the modulator clock stopped, for the ramps that rise in the first and fall in the second."""
    frame = frame_of("test", channels)
    return write(Timeline([frame, frame]), "Skew phases: two test-length frames, modulator not clocked", modulator=False)


def droop(channels=3):
    """A frame, then a sample window and a hold that the deck runs on with the clock stopped.

    Every channel stays at full bias, so a change of its output is a loss of held charge. At hold
    bias the output also moves with the bias state, and that returns when the channel wakes. The
    first frame stays: without it the droop at ff_hot, 1.62 V and rate 1 moved by about a tenth."""
    frame = frame_of("test", channels)
    held = dataclasses.replace(frame, hold_only=True, clocks=frame.sample_clocks + 3)
    return write(Timeline([frame, held]), "Droop phases: a test-length frame, then a sample window and an endless hold at full bias",
                 modulator=False)


def channel(channels=3):
    """Three test-length frames cut after slot 0, for channel 0 alone, modulator not clocked."""
    frame = frame_of("test", channels)
    cut = dataclasses.replace(frame, clocks=frame.slot_start(1))
    return write(Timeline([cut] * 3), "Channel phases: three test-length frames cut after slot 0, modulator not clocked", modulator=False)


def slot(mode, channels=3):
    """One frame of a full mode, cut after slot 0, with the clock stopped high for 2 us at its last clock."""
    frame = frame_of(mode, channels)
    cut = dataclasses.replace(frame, clocks=frame.slot_start(1))
    return write(Timeline([cut], {(0, cut.length - 1): 2e-6}),
                 f"Slot phases: sample window and slot 0 of a {mode} frame, the clock stopped high at the slot's last clock")


def table(mode, channels=3):
    """One line of control bits for each clock of a frame, in the order of controls(), for $readmemb."""
    frame = frame_of(mode, channels)
    names = controls(channels)
    lines = ["// " + " ".join(names)]
    lines += ["".join(str(int(frame.level(name, clock))) for name in names) for clock in range(frame.length)]
    return "\n".join(lines) + "\n"


SCENARIOS = {"settling": settling, "sample_error": sample_error, "skew": skew, "droop": droop, "channel": channel,
             "slot_4096": lambda channels: slot("4096", channels), "slot_1024": lambda channels: slot("1024", channels)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scenario", choices=sorted(SCENARIOS) + ["table"])
    parser.add_argument("mode", nargs="?", choices=sorted(MODES), help="frame mode of the table")
    parser.add_argument("--channels", type=int, choices=(3, 4), default=3, help="channels of the macro")
    args = parser.parse_args(argv)
    if args.scenario == "table":
        if args.mode is None:
            parser.error("table needs a mode")
        sys.stdout.write(table(args.mode, args.channels))
    elif args.mode is not None:
        parser.error(f"{args.scenario} takes no mode")
    else:
        sys.stdout.write(SCENARIOS[args.scenario](args.channels))


if __name__ == "__main__":
    main()
