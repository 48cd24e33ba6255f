"""Command bench of the real-number model: characterises the channels at the run's corner, runs the model, and checks it against fresh transistor runs."""

import argparse
import dataclasses
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy

import model_sndr
import phases
import waves

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = 3
BOLTZMANN = 1.380649e-23
HOLD_CAPACITANCE = 10e-12  # a side
CONVERSION_CLOCKS = 768  # 4096 Hz frame of three channels
FRAMES = 4096
CYCLES = 50

# CHARACTERISATION
LEVELS = (-0.6, -0.3, 0.0, 0.3, 0.6)  # differential, V
HOLD_CLOCKS = 16  # from the hold to the end of a short frame
RESIDUE_PHASES = 4  # conversion phases clocked in each slot of the residue frame
STOP = 1e-6  # clock held high after them, for the reference
DROOP_TIME = 20e-6
SETTLE = 1e-6  # droop is read from this long into the hold
READ = 200e-9  # static values are averaged over this long
DROOP_READ = 400e-9
STEP_DELAY = 10e-9  # input steps follow the first edge of a frame
STEP_RAMP = 20e-9
NOISE_FROM = 1e3  # Hz, below which correlated double sampling removes the OTA's noise
DRIFT_RECORDED = 0.032e-3  # V over a 776-clock slot at ff_hot and rate 0, run outside CI

# COMPARISON WITH THE TRANSISTORS
AGREEMENT_LEVELS = ((0.45, -0.15, -0.54), (-0.45, 0.54, 0.15))
NEUTRAL_AGREEMENT_LEVELS = (0.36, -0.24)  # channel 3, one a judged frame

SHORT = phases.Frame(40, 32, hold_only=True, clocks=40 + 3 + HOLD_CLOCKS)
TEST = phases.Frame(*phases.MODES["test"])
DROOP = phases.Frame(40, 32, hold_only=True, clocks=40 + 3)
DECKS = {3: ROOT / "benches", 4: ROOT / "benches" / "neutral"}
CORES = {3: "gotsam.sp", 4: "gotsam_neutral.sp"}


class BenchError(Exception):
    """A simulation failed, or its results can't be used."""


# PLANS

def level_set(index, channels=CHANNELS):
    """One level a channel, so that five sets give every channel every level."""
    return tuple(LEVELS[(index + 2 * channel) % len(LEVELS)] for channel in range(channels))


def frame_set(channels=CHANNELS):
    """The short, test-length and droop frames of the macro."""
    return (dataclasses.replace(SHORT, channels=channels), phases.frame_of("test", channels),
            dataclasses.replace(DROOP, channels=channels))


@dataclasses.dataclass
class Plan:
    kinds: list  # warm-up, static, residue or droop, one a frame
    levels: list  # one level a channel, each frame
    timeline: phases.Timeline
    clocked: set  # (frame, clock) with the modulator clocked
    end: float = 0.0

    @property
    def channels(self):
        return self.timeline.frames[0].channels

    def clock(self, frame, local):
        """(edge, high time) of one clock."""
        for index, number, time, high in self.timeline.clocks:
            if (index, number) == (frame, local):
                return time, high
        raise KeyError((frame, local))

    def frame_end(self, frame):
        if frame + 1 < len(self.timeline.frames):
            return self.clock(frame + 1, 0)[0]
        return self.timeline.end


def residue_clocks(frame):
    """{channel: the conversion clocks of its slot that the residue frame clocks, the last stopped}."""
    return {channel: list(range(frame.slot_start(channel) + phases.RESET_CLOCKS,
                                frame.slot_start(channel) + phases.RESET_CLOCKS + RESIDUE_PHASES))
            for channel in range(frame.channels)}


def characterisation_plan(channels=CHANNELS):
    """A warm-up frame, five short frames read in hold for the fit, a test-length frame with the modulator
    clocked in the first clocks of each slot, and a frame that holds with the clock stopped for the droop."""
    short, test, droop = frame_set(channels)
    kinds = ["warm-up", *["static"] * len(LEVELS), "residue", "droop"]
    sets = [len(LEVELS) - 1, *range(len(LEVELS)), len(LEVELS) - 1, 0]
    frames = [short, *[short] * len(LEVELS), test, droop]
    residue = kinds.index("residue")
    stops, clocked = {}, set()
    for channel, clocks in residue_clocks(test).items():
        stops[(residue, clocks[-1])] = STOP
        clocked |= {(residue, clock) for clock in range(test.slot_start(channel), clocks[-1] + 1)}
    plan = Plan(kinds, [level_set(index, channels) for index in sets], phases.Timeline(frames, stops), clocked)
    hold = plan.clock(len(frames) - 1, droop.sample_clocks)[0] + phases.DELAY
    plan.end = hold + SETTLE + DROOP_TIME + DROOP_READ + 100e-9
    return plan


def agreement_levels(channels=CHANNELS):
    if channels == 3:
        return AGREEMENT_LEVELS
    return tuple((*levels, neutral) for levels, neutral in zip(AGREEMENT_LEVELS, NEUTRAL_AGREEMENT_LEVELS))


def agreement_plan(channels=CHANNELS):
    """A warm-up frame and two judged test-length frames with the modulator not clocked, as the sample_error
    bench runs them."""
    test = phases.frame_of("test", channels)
    judged = agreement_levels(channels)
    timeline = phases.Timeline([test, test, test])
    return Plan(["warm-up", "static", "static"], [judged[-1], *judged], timeline, set(), timeline.end)


# DECK FILES

def steps_text(points, start):
    """A PWL list of 0 and {vdd} levels from (time, level) steps, starting at the given level."""
    text, last = [f"0 {'{vdd}' if start else 0}"], start
    for time, value in points:
        if value != last:
            text.append(f"{time:.6e} {'{vdd}' if last else 0} {time + phases.EDGE:.6e} {'{vdd}' if value else 0}")
            last = value
    return " ".join(text)


def source_lines(name, text):
    return [f"v{name} {name} 0 pwl(", *phases.wrapped(text.split(" ")), "+ )"]


def modulator_steps(plan):
    """PHI1 and PHI2 steps: clocked where the plan says so, and otherwise PHI2 high, emptying the capacitor."""
    one, two = [], []
    for index, local, time, high in plan.timeline.clocks:
        if (index, local) in plan.clocked:
            one += [(time + phases.NONOVERLAP, 1), (time + high, 0)]
            two += [(time, 0), (time + high + phases.NONOVERLAP, 1)]
    return one, two


def phases_text(plan, title):
    lines = [f"* {title}", f".param run_end={plan.end:.6e}"]
    for name in phases.controls(plan.channels):
        lines += source_lines(name, phases.pwl(plan.timeline.control(name)))
    if plan.clocked:
        one, two = modulator_steps(plan)
        lines += source_lines("phi1", steps_text(one, 0))
        lines += source_lines("phi2", steps_text(two, 1))
    return "\n".join(lines) + "\n"


def inputs_text(plan):
    """Each channel's two sources step to the frame's level at the first edge of every frame after the first."""
    lines = ["* Input levels, one a frame"]
    for channel in range(plan.channels):
        for side, sign in (("p", 1), ("n", -1)):
            points = [(0.0, plan.levels[0][channel])]
            for frame in range(1, len(plan.levels)):
                start = plan.clock(frame, 0)[0] + STEP_DELAY
                points += [(start, plan.levels[frame - 1][channel]), (start + STEP_RAMP, plan.levels[frame][channel])]
            words = [f"{time:.6e} {0.9 + sign * level / 2:.6f}" for time, level in points]
            lines += [f"vs{side}{channel} s{side}{channel} 0 pwl(", *phases.wrapped(" ".join(words).split(" ")), "+ )"]
    return "\n".join(lines) + "\n"


def circuit_text(folder, header, netlist, channels=CHANNELS):
    """The corner and cells that signoff supplies, the top level without its own copies of the cells, and the bench blocks."""
    core = (ROOT / "circuit" / CORES[channels]).read_text()
    top = [line for line in core.split("\n") if not line.lower().startswith(".include")]
    benches = os.path.relpath(ROOT / "benches", folder)
    return "\n".join(["* Corner, cells and top level of one run of the model bench",
                      f".include {header}", f".include {netlist}", *top,
                      f".include {benches}/modulator_load.sp", f".include {benches}/sources.sp", ""])


# MEASUREMENTS

def mean(time, value, start, stop):
    """Time average of a waveform over a window."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"the window {start:.4e} to {stop:.4e} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, value)
    return float(numpy.trapezoid(values, points) / (stop - start))


def static_readings(data, plan):
    """[(frame, channel, source, held)] of every static read of a run."""
    time, found = data["time"], []
    for frame, kind in enumerate(plan.kinds):
        for channel in range(plan.channels):
            if kind in ("warm-up", "static") and plan.timeline.frames[frame].hold_only:
                stop = plan.frame_end(frame)
                start = stop - READ
            elif kind in ("warm-up", "static", "residue"):
                last = plan.timeline.frames[frame].slot_start(channel) + plan.timeline.frames[frame].slot_clocks - 1
                edge, high = plan.clock(frame, last)
                stop = edge + high
                start = stop - READ
            elif kind == "droop":
                start = plan.clock(frame, plan.timeline.frames[frame].sample_clocks)[0] + phases.DELAY + SETTLE
                stop = start + DROOP_READ
            else:
                raise BenchError(f"frame {frame} is of an unknown kind {kind}")
            output = data[f"xdut.outp{channel}"] - data[f"xdut.outn{channel}"]
            source = data[f"sp{channel}"] - data[f"sn{channel}"]
            found.append((frame, channel, mean(time, source, start, stop), mean(time, output, start, stop)))
    return found


def droop_rates(data, plan):
    """{channel: (held value, rate of change in V/s)} over the droop frame's hold."""
    frame = plan.kinds.index("droop")
    early = plan.clock(frame, plan.timeline.frames[frame].sample_clocks)[0] + phases.DELAY + SETTLE
    late = early + DROOP_TIME
    found = {}
    for channel in range(plan.channels):
        output = data[f"xdut.outp{channel}"] - data[f"xdut.outn{channel}"]
        before = mean(data["time"], output, early, early + DROOP_READ)
        after = mean(data["time"], output, late, late + DROOP_READ)
        found[channel] = (before, (after - before) / DROOP_TIME)
    return found


def residues(data, plan):
    """{channel: (held value, [VM at the end of each clocked conversion phase less the held value])}.

    VM is read PHASE_LEAD ahead of each modulator phase's end. The held value is the channel's own
    output at the end of the last phase, whose clock stays high for STOP, so a static error of the
    mux is part of the residue."""
    frame = plan.kinds.index("residue")
    time, vm = data["time"], data["vmp"] - data["vmn"]
    found = {}
    for channel, clocks in residue_clocks(plan.timeline.frames[frame]).items():
        edge, high = plan.clock(frame, clocks[-1])
        output = data[f"xdut.outp{channel}"] - data[f"xdut.outn{channel}"]
        reference = float(waves.at(time, output, edge + high - waves.PHASE_LEAD))
        ends = [plan.clock(frame, clock)[0] + phases.CLOCK_PERIOD / 2 - waves.PHASE_LEAD for clock in clocks]
        found[channel] = (reference, [float(waves.at(time, vm, end)) - reference for end in ends])
    return found


def fit_errors(readings, channels=CHANNELS):
    """{channel: (offset, gain_error, curvature, cubic, rms of the fit's residue)} from (source, held) pairs."""
    found = {}
    for channel in range(channels):
        pairs = sorted((source, held) for _, number, source, held in readings if number == channel)
        levels = numpy.array([source for source, _ in pairs])
        if len(numpy.unique(numpy.round(levels, 3))) < 5:
            raise BenchError(f"channel {channel} has {len(pairs)} readings at fewer than five levels, too few for a cubic fit")
        errors = numpy.array([held - source for source, held in pairs])
        cubic, curvature, gain, offset = numpy.polyfit(levels, errors, 3)
        rest = errors - numpy.polyval([cubic, curvature, gain, offset], levels)
        found[channel] = (offset, gain, curvature, cubic, float(numpy.sqrt(numpy.mean(rest ** 2))))
    return found


def droop_fit(rates):
    """{channel: (droop at zero input, droop per volt)}, the slope shared by the channels, which hold different levels."""
    held = numpy.array([rates[channel][0] for channel in sorted(rates)])
    rate = numpy.array([rates[channel][1] for channel in sorted(rates)])
    if numpy.ptp(held) < 0.1:
        raise BenchError("the droop frame holds nearly the same level in every channel, so the slope can't be found")
    slope = numpy.polyfit(held, rate, 1)[0]
    return {channel: (rate[channel] - slope * held[channel], slope) for channel in sorted(rates)}


def residue_fit(found):
    """{channel: [residue per volt of held value, each phase]}."""
    table = {}
    for channel, (reference, values) in found.items():
        if abs(reference) < 0.1:
            raise BenchError(f"channel {channel} holds {reference:.4f} V in the residue frame, too little to scale its residue")
        table[channel] = [value / reference for value in values]
    return table


def noise_figures(log, channels=CHANNELS):
    """{(configuration, channel): V rms} from the lines that the noise deck echoes."""
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 4 and words[0] == "noise" and words[1] in ("sample", "hold"):
            try:
                channel, value = int(words[2]), float(words[3])
            except ValueError:
                raise BenchError(f"the noise deck printed {line.strip()!r}") from None
            if not value > 0 or not math.isfinite(value):
                raise BenchError(f"the noise deck printed a noise of {value}")
            found[(words[1], channel)] = value
    missing = [(kind, channel) for kind in ("sample", "hold") for channel in range(channels) if (kind, channel) not in found]
    if missing:
        raise BenchError(f"the noise deck printed no figure for {missing}")
    return found


def conversion_weight(frequency, clocks=CONVERSION_CLOCKS, period=phases.CLOCK_PERIOD):
    """Power gain of the mean of one sample a clock over a conversion."""
    angle = numpy.pi * numpy.asarray(frequency, dtype=float) * period
    below = clocks * numpy.sin(angle)
    gain = numpy.ones_like(angle)
    away = numpy.abs(below) > 1e-9
    gain[away] = numpy.sin(clocks * angle[away]) / below[away]
    return gain ** 2


def conversion_noise(frequency, density, clocks=CONVERSION_CLOCKS, period=phases.CLOCK_PERIOD):
    """V rms in the mean of one conversion, from the hold noise density in V/rtHz.

    The density is interpolated on logarithmic scales onto a linear grid that resolves the
    weighting's lobes and keeps the spectrum's own points, and the grid is taken in blocks to
    bound the memory."""
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise BenchError("the hold noise spectrum holds fewer than two points")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0) or numpy.any(frequency <= 0):
        raise BenchError("the hold noise spectrum holds a density or frequency that is not positive")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise BenchError("the hold noise spectrum's frequencies do not rise")
    step = 1 / (32 * clocks * period)  # a 32nd of the first null
    log_frequency, log_power = numpy.log(frequency), 2 * numpy.log(density)
    edges = numpy.arange(frequency[0], frequency[-1], step * 1_000_000)
    total = 0.0
    for start in edges:
        stop = min(start + step * 1_000_000, frequency[-1])
        inside = frequency[(frequency > start) & (frequency < stop)]
        grid = numpy.union1d(numpy.append(numpy.arange(start, stop, step), stop), inside)
        power = numpy.exp(numpy.interp(numpy.log(grid), log_frequency, log_power))
        total += float(numpy.trapezoid(power * conversion_weight(grid, clocks, period), grid))
    return math.sqrt(total)


def hold_spectrum(path):
    """(frequency, V/rtHz) of one channel's hold noise, as the noise deck writes it."""
    data = waves.read(path, ["onoise_spectrum"], scale="frequency")
    return data["frequency"], data["onoise_spectrum"]


def parameter_lines(errors, droops, table, noise):
    lines = []
    for channel in sorted(errors):
        offset, gain, curvature, cubic, _ = errors[channel]
        lines += [f"offset {channel} {offset:.9e}", f"gain_error {channel} {gain:.9e}",
                  f"curvature {channel} {curvature:.9e}", f"cubic {channel} {cubic:.9e}",
                  f"droop {channel} {droops[channel][0]:.9e}", f"droop_slope {channel} {droops[channel][1]:.9e}"]
    static = list(lines)
    for channel in sorted(errors):
        lines += [f"sample_noise {channel} {noise[('sample', channel)]:.9e}",
                  f"conversion_noise {channel} {noise[('conversion', channel)]:.9e}"]
        lines += [f"residue{channel} {phase} {value:.9e}" for phase, value in enumerate(table[channel])]
    return "\n".join(static) + "\n", "\n".join(lines) + "\n"


def model_errors(path, plan):
    """{(frame, channel): the model's held value less the level}, from a run of the driver at the plan's levels."""
    found = model_sndr.read(path, len(plan.levels), plan.channels)
    return {(frame, channel): float(found[channel][frame]) - plan.levels[frame][channel]
            for frame in range(len(plan.levels)) for channel in range(plan.channels)}


def characterise(path, plan):
    """Static readings, error fits, droop and residue from the characterisation run's waveforms."""
    channels = range(plan.channels)
    data = waves.read(path, [f"xdut.out{side}{channel}" for side in "pn" for channel in channels]
                      + [f"s{side}{channel}" for side in "pn" for channel in channels] + ["vmp", "vmn"])
    readings = static_readings(data, plan)
    errors = fit_errors([reading for reading in readings if plan.kinds[reading[0]] == "static"], plan.channels)
    return readings, errors, droop_fit(droop_rates(data, plan)), residue_fit(residues(data, plan))


def compare(path, plan):
    """{(frame, channel): sampled-value error} of each judged frame of the comparison run."""
    channels = range(plan.channels)
    data = waves.read(path, [f"xdut.out{side}{channel}" for side in "pn" for channel in channels]
                      + [f"s{side}{channel}" for side in "pn" for channel in channels])
    return {(frame, channel): held - source for frame, channel, source, held in static_readings(data, plan)
            if plan.kinds[frame] == "static"}


# RUNS

class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = []

    def __call__(self, name, command, log):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / log, "w") as handle:
            result = subprocess.run(command, cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu.append((name, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime))
        text = (self.folder / log).read_text(errors="replace")
        errors = [line.strip() for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))]
        if result.returncode or errors:
            raise BenchError(f"{name} failed (exit {result.returncode}), see {self.folder / log}: {'; '.join(errors[:3])}")
        return text

    def spice(self, name, deck, origin=DECKS[CHANNELS]):
        (self.folder / deck).write_text((origin / deck).read_text())
        return self(name, ["ngspice", "-b", deck], deck.replace(".sp", ".log"))


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench with them")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]), int(seed)


def run(folder, temperature, seed, channels=CHANNELS):
    runner = Runner(folder)
    decks = DECKS[channels]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "model_circuit.sp").write_text(circuit_text(folder, header, netlist, channels))

    # characterisation
    plan = characterisation_plan(channels)
    (folder / "model_levels_phases.sp").write_text(phases_text(plan, "Model characterisation phases"))
    (folder / "model_levels_inputs.sp").write_text(inputs_text(plan))
    runner.spice("characterisation", "model_levels.sp", decks)
    readings, errors, droops, table = characterise(folder / "model_levels.dat", plan)
    for frame, channel, source, held in readings:
        print(f"characterisation: frame {frame} ({plan.kinds[frame]}), channel {channel}: "
              f"{source:+.4f} V held with an error of {(held - source) * 1e3:+.4f} mV")
    for channel in range(channels):
        offset, gain, curvature, cubic, rest = errors[channel]
        print(f"channel {channel}: offset {offset * 1e3:+.4f} mV, gain error {gain * 1e6:+.1f} ppm, "
              f"curvature {curvature * 1e6:+.1f} ppm/V, cubic {cubic * 1e6:+.1f} ppm/V2, fit residue {rest * 1e6:.2f} uV rms; "
              f"droop {droops[channel][0] * 1e3:+.3f} mV/s and {droops[channel][1] * 1e3:+.3f} mV/s per V; "
              f"residue per volt of the conversion phases {', '.join(f'{value * 1e6:+.1f}' for value in table[channel])} ppm")

    print(f"The settling residue comes from the first {RESIDUE_PHASES} conversion phases of each slot of one test-length "
          f"frame, each channel at one level, against the channel's output with the clock stopped. The model holds the "
          f"residue of the last characterised phase for the rest of the conversion. It leaves out the slow drift over a "
          f"full conversion, recorded outside CI at {DRIFT_RECORDED * 1e3:.3f} mV over a 776-clock slot at ff_hot and "
          f"rate 0, and any residue that is not in proportion to the held value.")
    if channels == 4:
        print(f"That drift was recorded on the three-channel frame. No full {phases.frame_of('4096', 4).slot_clocks}-clock slot "
              f"of the four-channel frame was run for it.")

    # noise
    # A conversion of the four-channel frame is 576 clocks, so its mean removes less of the hold noise.
    clocks = phases.frame_of("4096", channels).conversion_clocks
    noise = noise_figures(runner.spice("noise", "model_noise.sp", decks), channels)
    for channel in range(channels):
        frequency, density = hold_spectrum(folder / f"model_noise_hold{channel}.dat")
        noise[("conversion", channel)] = conversion_noise(frequency, density, clocks)
    thermal = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / HOLD_CAPACITANCE)
    sampled = ", ".join(f"{noise['sample', channel] * 1e6:.1f}" for channel in range(channels))
    held = ", ".join(f"{noise['hold', channel] * 1e6:.1f}" for channel in range(channels))
    averaged = ", ".join(f"{noise['conversion', channel] * 1e6:.2f}" for channel in range(channels))
    print(f"The noise is an estimate, not a simulation: ngspice's devices are silent in transient, so .noise of each "
          f"channel in sample (across the hold pair, to 10 GHz) and in hold (on VM, to {frequency[-1] / 1e9:.0f} GHz), "
          f"integrated from {NOISE_FROM / 1e3:.0f} kHz at {temperature:.0f} C, sets the noise that the model draws from "
          f"fixed seeds. In sample it gives {sampled} uV rms against {thermal * 1e6:.1f} uV of kT/C for 2 x 10 pF, and in hold {held} uV rms at each "
          f"modulator phase. The hold spectrum weighted by the mean of {clocks} samples, one at the end of "
          f"each modulator phase, leaves {averaged} uV rms in a conversion.")

    # model
    static, full = parameter_lines(errors, droops, table, noise)
    (folder / "model_static.txt").write_text(static)
    (folder / "model_parameters.txt").write_text(full)
    sources = [str(ROOT / "rtl" / "gotsam_sequencer.sv"), str(ROOT / "model" / "gotsam_model.sv"), str(ROOT / "model" / "gotsam_model_tb.sv")]
    runner("model compilation", ["iverilog", "-g2012", f"-Pgotsam_model_tb.CHANNELS={channels}", "-o", "model_tb.vvp", *sources],
           "model_compile.log")
    runner(f"model over {FRAMES} frames", ["vvp", "-n", "model_tb.vvp", "+parameters=model_parameters.txt", f"+seed={seed}",
                                           f"+frames={FRAMES}", "+output=conversions.txt"], "model_run.log")
    conversions = model_sndr.read(folder / "conversions.txt", FRAMES, channels)
    figures = [model_sndr.sndr_db(conversions[channel], CYCLES) for channel in range(channels)]

    # comparison with fresh transistor runs
    check = agreement_plan(channels)
    (folder / "model_agreement_phases.sp").write_text(phases_text(check, "Model comparison phases"))
    (folder / "model_agreement_inputs.sp").write_text(inputs_text(check))
    (folder / "model_agreement_levels.txt").write_text("".join(" ".join(f"{level}" for level in levels) + "\n" for levels in check.levels))
    runner.spice("comparison with transistors", "model_agreement.sp", decks)
    measured = compare(folder / "model_agreement.dat", check)
    runner("model at the comparison levels", ["vvp", "-n", "model_tb.vvp", "+parameters=model_static.txt", "+test_length",
                                               "+levels=model_agreement_levels.txt", "+output=model_agreement.txt"], "model_agreement_run.log")
    predicted = model_errors(folder / "model_agreement.txt", check)

    # figures
    for channel, figure in enumerate(figures):
        print(f"channel {channel}: SNDR of the model {figure:.2f} dB over {FRAMES} conversions of 50 Hz at -1 dBFS")
    for (frame, channel), error in sorted(measured.items()):
        print(f"channel {channel} at {check.levels[frame][channel]:+.2f} V, sampled-value error: transistors, extracted "
              f"channels with schematic bias and mux "
              f"{error * 1e3:+.4f} mV, model {predicted[(frame, channel)] * 1e3:+.4f} mV")
    for name, seconds in runner.cpu:
        print(f"{name}: {seconds:.1f} s of CPU")
    print(f"whole bench: {sum(seconds for _, seconds in runner.cpu):.1f} s of CPU in its simulations")
    for figure in figures:
        print(f"sndr_db = {figure:.3f}")
    for key in sorted(measured):
        print(f"agreement_mv = {abs(predicted[key] - measured[key]) * 1e3:.5f}")


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channels", type=int, choices=sorted(DECKS), default=CHANNELS, help="channels of the macro")
    args = parser.parse_args(argv)
    try:
        folder, temperature, seed = environment()
        run(folder, temperature, seed, args.channels)
    except (BenchError, waves.WaveError, model_sndr.ConversionError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
