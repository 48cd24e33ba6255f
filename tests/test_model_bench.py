import sys

import numpy
import pytest

import model_bench
import phases
import waves
from waveforms import write

# error of channel k at input v: offset + gain v + curvature v**2 + cubic v**3
ERRORS = {0: (0.1e-3, -250e-6, 20e-6, -40e-6), 1: (-0.2e-3, -200e-6, -10e-6, 30e-6), 2: (0.05e-3, 100e-6, 0.0, -60e-6),
          3: (-0.15e-3, -300e-6, 15e-6, 50e-6)}
DROOP = {0: 2e-3, 1: 2e-3, 2: 2e-3, 3: 2e-3}  # V/s at zero input
DROOP_SLOPE = -5e-3  # V/s per V
OTHER_FRAMES = {"warm-up": 5e-3, "residue": -30e-6, "droop": 20e-6}  # extra error of frames that the fit leaves out
RESIDUE = {0: [-5e-6, 1e-6, 0.5e-6, 0.2e-6], 1: [8e-6, -2e-6, -1e-6, 0], 2: [3e-6, 2e-6, 1e-6, 1e-6],
           3: [-7e-6, 3e-6, -1e-6, 0.5e-6]}


def error(channel, level):
    offset, gain, curvature, cubic = ERRORS[channel]
    return offset + gain * level + curvature * level ** 2 + cubic * level ** 3


def synthetic(path, plan, extra=None, drop=None, garble=False, mux_error=0.0):
    """Waveforms of a run of the plan: held values from ERRORS plus an extra error for some kinds of frame, droop from
    DROOP, and VM with RESIDUE and a static mux error."""
    extra = extra or {}
    marks = []
    residue_frame = plan.kinds.index("residue") if "residue" in plan.kinds else None
    if residue_frame is not None:
        for channel, clocks in model_bench.residue_clocks(plan.timeline.frames[residue_frame]).items():
            edge, high = plan.clock(residue_frame, clocks[-1])
            marks.append((edge + high - waves.PHASE_LEAD, channel, None))
            for phase, clock in enumerate(clocks):
                marks.append((plan.clock(residue_frame, clock)[0] + phases.CLOCK_PERIOD / 2 - waves.PHASE_LEAD, channel, phase))
    special = numpy.array([instant for instant, _, _ in marks])
    starts = [0.0] + [plan.clock(frame, 0)[0] + model_bench.STEP_DELAY for frame in range(1, len(plan.kinds))] + [numpy.inf]
    steps = numpy.array(starts[1:-1])
    time = numpy.unique(numpy.concatenate([numpy.arange(0, plan.end, 20e-9), special, special - 0.2e-9, special + 0.2e-9,
                                           steps, steps - 1e-12, [plan.end]]))
    columns = {"time": time}
    droop_start = None
    if "droop" in plan.kinds:
        frame = plan.kinds.index("droop")
        droop_start = plan.clock(frame, model_bench.DROOP.sample_clocks)[0] + phases.DELAY
    for channel in range(plan.channels):
        output, source = numpy.zeros_like(time), numpy.zeros_like(time)
        for frame, levels in enumerate(plan.levels):
            inside = (time >= starts[frame]) & (time < starts[frame + 1])
            level = levels[channel]
            held = level + error(channel, level) + extra.get(plan.kinds[frame], 0.0)
            output[inside] = held
            source[inside] = level
            if plan.kinds[frame] == "droop":
                late = inside & (time > droop_start)
                output[late] += (DROOP[channel] + DROOP_SLOPE * held) * (time[late] - droop_start)
        columns[f"xdut.outp{channel}"], columns[f"xdut.outn{channel}"] = 0.9 + output / 2, 0.9 - output / 2
        columns[f"sp{channel}"], columns[f"sn{channel}"] = 0.9 + source / 2, 0.9 - source / 2
    vm = numpy.zeros_like(time)
    for instant, channel, phase in marks:
        level = plan.levels[residue_frame][channel]
        reference = level + error(channel, level) + extra.get("residue", 0.0)
        value = reference if phase is None else reference * (1 + RESIDUE[channel][phase])
        vm[numpy.abs(time - instant) <= 0.21e-9] = value * (1 + mux_error)
    columns["vmp"], columns["vmn"] = 0.9 + vm / 2, 0.9 - vm / 2
    return write(path, columns, drop, 50 if garble else None, "q")


@pytest.fixture(scope="module")
def plan():
    return model_bench.characterisation_plan()


@pytest.fixture(scope="module")
def measured(plan, tmp_path_factory):
    path = synthetic(tmp_path_factory.mktemp("levels") / "model_levels.dat", plan, extra=OTHER_FRAMES)
    return model_bench.characterise(path, plan)


def test_every_channel_sees_every_level_in_like_frames(plan):
    used = [levels for kind, levels in zip(plan.kinds, plan.levels) if kind == "static"]
    for channel in range(3):
        assert sorted(levels[channel] for levels in used) == sorted(model_bench.LEVELS)
    assert {plan.timeline.frames[frame] for frame, kind in enumerate(plan.kinds) if kind == "static"} == {model_bench.SHORT}
    assert plan.levels[0] != plan.levels[1]


def test_error_fit_recovers_the_polynomial(measured):
    _, errors, _, _ = measured
    for channel in range(3):
        assert errors[channel][:4] == pytest.approx(ERRORS[channel], abs=1e-7)
        assert errors[channel][4] < 1e-8


@pytest.mark.parametrize("kind", ["warm-up", "residue", "droop"])
def test_other_frames_are_read_but_not_fitted(measured, plan, kind):
    readings, errors, _, _ = measured
    found = [held - source - error(channel, source) for frame, channel, source, held in readings if plan.kinds[frame] == kind]
    assert len(found) == 3
    assert found == pytest.approx([OTHER_FRAMES[kind]] * 3, abs=1e-6 if kind == "droop" else 1e-8)
    for channel in range(3):
        assert errors[channel][0] == pytest.approx(ERRORS[channel][0], abs=1e-9)
        assert errors[channel][2] == pytest.approx(ERRORS[channel][2], abs=1e-8)


def test_sampled_error_has_its_sign(measured, plan):
    readings, _, _, _ = measured
    for frame, channel, source, held in readings:
        if plan.kinds[frame] == "static":
            assert held - source == pytest.approx(error(channel, source), abs=1e-8)


def test_droop_rate_and_slope(measured):
    _, _, droops, _ = measured
    for channel in range(3):
        assert droops[channel][0] == pytest.approx(DROOP[channel], rel=1e-3)
        assert droops[channel][1] == pytest.approx(DROOP_SLOPE, rel=1e-3)


def test_droop_keeps_each_channels_rate():
    rates = {0: (-0.6, 5e-3), 1: (0.0, -1e-3), 2: (0.6, 1e-3)}
    found = model_bench.droop_fit(rates)
    for channel, (held, rate) in rates.items():
        assert found[channel][0] + found[channel][1] * held == pytest.approx(rate)
    assert found[0][1] == pytest.approx(-4e-3 / 1.2)


def test_residue_of_each_phase(measured):
    _, _, _, table = measured
    for channel in range(3):
        assert table[channel] == pytest.approx(RESIDUE[channel], abs=1e-9)


def test_static_mux_error_is_part_of_the_residue(tmp_path, plan):
    path = synthetic(tmp_path / "model_levels.dat", plan, mux_error=-20e-6)
    _, _, _, table = model_bench.characterise(path, plan)
    for channel in range(3):
        assert table[channel] == pytest.approx([(1 + value) * (1 - 20e-6) - 1 for value in RESIDUE[channel]], abs=1e-9)


@pytest.mark.parametrize("kind", ["missing", "garbled", "column"])
def test_bad_waveforms_fail(tmp_path, plan, kind):
    path = tmp_path / "model_levels.dat"
    if kind != "missing":
        synthetic(path, plan, garble=kind == "garbled", drop="vmn" if kind == "column" else None)
    with pytest.raises(waves.WaveError):
        model_bench.characterise(path, plan)


def test_too_few_levels_fail(tmp_path, plan):
    few = model_bench.Plan(plan.kinds, [(0.3, -0.3, 0.6)] * len(plan.levels), plan.timeline, plan.clocked, plan.end)
    with pytest.raises(model_bench.BenchError):
        model_bench.characterise(synthetic(tmp_path / "model_levels.dat", few), few)


def test_comparison_judges_each_slot_after_a_warm_up(tmp_path):
    check = model_bench.agreement_plan()
    assert check.kinds == ["warm-up", "static", "static"]
    assert check.levels[1:] == list(model_bench.AGREEMENT_LEVELS) and check.levels[0] != check.levels[1]
    found = model_bench.compare(synthetic(tmp_path / "model_agreement.dat", check, extra={"warm-up": 5e-3}), check)
    assert sorted(found) == [(frame, channel) for frame in (1, 2) for channel in range(3)]
    for (frame, channel), value in found.items():
        assert value == pytest.approx(error(channel, check.levels[frame][channel]), abs=1e-9)


def test_comparison_levels_are_new():
    assert not {level for levels in model_bench.AGREEMENT_LEVELS for level in levels} & set(model_bench.LEVELS)


def test_modulator_clocks_only_in_the_residue_slots(plan):
    one, two = model_bench.modulator_steps(plan)
    rises = [time for time, level in one if level]
    assert len(rises) == 3 * (phases.RESET_CLOCKS + model_bench.RESIDUE_PHASES)
    frame = plan.kinds.index("residue")
    first, last = plan.clock(frame, model_bench.TEST.slot_start(0))[0], plan.clock(frame + 1, 0)[0]
    assert all(first < time < last for time in rises)
    text = model_bench.phases_text(plan, "test")
    assert "vphi2 phi2 0 pwl(\n+ 0 {vdd}" in text


def test_inputs_step_at_each_frame(plan):
    text = model_bench.inputs_text(plan)
    words = [word for word in text.split("vsp0 sp0 0 pwl(")[1].split(")")[0].split() if word != "+"]
    times, values = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    expected = [plan.levels[0][0]] + [level for frame in range(1, len(plan.levels)) for level in (plan.levels[frame - 1][0], plan.levels[frame][0])]
    assert values == pytest.approx([0.9 + level / 2 for level in expected])
    assert times[1::2] == pytest.approx([plan.clock(frame, 0)[0] + model_bench.STEP_DELAY for frame in range(1, len(plan.levels))])


def test_noise_lines():
    log = "\n".join([f"noise sample {channel} {40e-6 + channel * 1e-6}" for channel in range(3)]
                    + [f"noise hold {channel} {130e-6}" for channel in range(3)] + ["noise sample 0 done"])
    found = model_bench.noise_figures(log.replace("noise sample 0 done", ""))
    assert found[("sample", 2)] == pytest.approx(42e-6)
    assert found[("hold", 1)] == pytest.approx(130e-6)


@pytest.mark.parametrize("log", ["noise sample 0 4e-5\nnoise sample 1 4e-5\nnoise hold 0 1e-4",
                                 "\n".join(f"noise {kind} {channel} 0" for kind in ("sample", "hold") for channel in range(3)),
                                 "\n".join(f"noise {kind} {channel} x" for kind in ("sample", "hold") for channel in range(3)),
                                 "\n".join(f"noise {kind} one 4e-5" for kind in ("sample", "hold"))])
def test_noise_lines_missing_or_garbled_fail(log):
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(log)


def test_parameter_file_holds_every_channel():
    errors = {channel: (*ERRORS[channel], 0.0) for channel in range(3)}
    droops = {channel: (DROOP[channel], DROOP_SLOPE) for channel in range(3)}
    noise = {(kind, channel): 1e-4 for kind in ("sample", "hold") for channel in range(3)}
    noise.update({("conversion", channel): 8e-6 + channel * 1e-6 for channel in range(3)})
    static, full = model_bench.parameter_lines(errors, droops, RESIDUE, noise)
    assert "sample_noise" not in static and "residue" not in static
    names = [line.split()[0] for line in full.strip().split("\n")]
    assert names.count("offset") == 3 and names.count("residue2") == len(RESIDUE[2])
    assert f"conversion_noise 1 {9e-6:.9e}" in full
    assert f"gain_error 0 {-250e-6:.9e}" in full


def test_failed_commands_fail(tmp_path):
    runner = model_bench.Runner(tmp_path)
    runner("quiet", [sys.executable, "-c", "print('fine')"], "quiet.log")
    assert runner.cpu[0][0] == "quiet"
    with pytest.raises(model_bench.BenchError):
        runner("exit", [sys.executable, "-c", "raise SystemExit(3)"], "exit.log")
    with pytest.raises(model_bench.BenchError):
        runner("error", [sys.executable, "-c", "print('Error: no such vector')"], "error.log")


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1



# FOUR CHANNELS

@pytest.fixture(scope="module")
def neutral_plan():
    return model_bench.characterisation_plan(4)


@pytest.fixture(scope="module")
def neutral_measured(neutral_plan, tmp_path_factory):
    path = synthetic(tmp_path_factory.mktemp("neutral") / "model_levels.dat", neutral_plan, extra=OTHER_FRAMES)
    return model_bench.characterise(path, neutral_plan)


def test_neutral_plan_gives_every_channel_every_level(neutral_plan):
    assert neutral_plan.channels == 4
    assert all(frame.channels == 4 for frame in neutral_plan.timeline.frames)
    used = [levels for kind, levels in zip(neutral_plan.kinds, neutral_plan.levels) if kind == "static"]
    for channel in range(4):
        assert sorted(levels[channel] for levels in used) == sorted(model_bench.LEVELS)
    assert [levels[:3] for levels in neutral_plan.levels] == model_bench.characterisation_plan().levels
    residue = neutral_plan.timeline.frames[neutral_plan.kinds.index("residue")]
    assert residue == phases.frame_of("test", 4) and residue.length == 200


def test_neutral_fit_droop_and_residue(neutral_measured):
    readings, errors, droops, table = neutral_measured
    assert sorted({channel for _, channel, _, _ in readings}) == [0, 1, 2, 3]
    for channel in range(4):
        assert errors[channel][:4] == pytest.approx(ERRORS[channel], abs=1e-7)
        assert droops[channel][0] == pytest.approx(DROOP[channel], rel=1e-3)
        assert droops[channel][1] == pytest.approx(DROOP_SLOPE, rel=1e-3)
        assert table[channel] == pytest.approx(RESIDUE[channel], abs=1e-9)


def test_neutral_phases_drive_the_fourth_slice(neutral_plan):
    text = model_bench.phases_text(neutral_plan, "test")
    assert "vsel3 sel3 0 pwl(" in text and "vactive3 active3 0 pwl(" in text
    assert "vsel3" not in model_bench.phases_text(model_bench.characterisation_plan(), "test")
    rises = [time for time, level in model_bench.modulator_steps(neutral_plan)[0] if level]
    assert len(rises) == 4 * (phases.RESET_CLOCKS + model_bench.RESIDUE_PHASES)


def test_neutral_input_lines(neutral_plan):
    text = model_bench.inputs_text(neutral_plan)
    names = [line.split()[0] for line in text.split("\n") if line.startswith("vs")]
    assert names == [f"vs{side}{channel}" for channel in range(4) for side in "pn"]
    words = [word for word in text.split("vsn3 sn3 0 pwl(")[1].split(")")[0].split() if word != "+"]
    assert float(words[1]) == pytest.approx(0.9 - neutral_plan.levels[0][3] / 2)


def test_neutral_comparison_levels(tmp_path):
    check = model_bench.agreement_plan(4)
    assert [levels[:3] for levels in check.levels] == model_bench.agreement_plan().levels
    assert [levels[3] for levels in check.levels[1:]] == list(model_bench.NEUTRAL_AGREEMENT_LEVELS)
    assert not set(model_bench.NEUTRAL_AGREEMENT_LEVELS) & set(model_bench.LEVELS)
    found = model_bench.compare(synthetic(tmp_path / "model_agreement.dat", check, extra={"warm-up": 5e-3}), check)
    assert sorted(found) == [(frame, channel) for frame in (1, 2) for channel in range(4)]
    for (frame, channel), value in found.items():
        assert value == pytest.approx(error(channel, check.levels[frame][channel]), abs=1e-9)


def test_neutral_readout_of_the_model(tmp_path):
    check = model_bench.agreement_plan(4)
    lines = [f"{frame} {channel} {levels[channel] + 1e-4 * (channel + 1):.12e} 32"
             for frame, levels in enumerate(check.levels) for channel in range(4)]
    (tmp_path / "model_agreement.txt").write_text("\n".join(lines) + "\n")
    found = model_bench.model_errors(tmp_path / "model_agreement.txt", check)
    assert sorted(found) == [(frame, channel) for frame in range(3) for channel in range(4)]
    assert found[(2, 3)] == pytest.approx(4e-4)
    with pytest.raises(model_bench.model_sndr.ConversionError):
        model_bench.model_errors(tmp_path / "model_agreement.txt", model_bench.agreement_plan())


def test_neutral_noise_lines_need_channel_3():
    log = "\n".join(f"noise {kind} {channel} 1e-4" for kind in ("sample", "hold") for channel in range(3))
    assert len(model_bench.noise_figures(log)) == 6
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_figures(log, 4)
    found = model_bench.noise_figures(log + "\nnoise sample 3 4e-5\nnoise hold 3 1.2e-4", 4)
    assert found[("hold", 3)] == pytest.approx(1.2e-4)


def test_neutral_parameter_file():
    errors = {channel: (*ERRORS[channel], 0.0) for channel in range(4)}
    droops = {channel: (DROOP[channel], DROOP_SLOPE) for channel in range(4)}
    noise = {(kind, channel): 1e-4 for kind in ("sample", "hold", "conversion") for channel in range(4)}
    static, full = model_bench.parameter_lines(errors, droops, RESIDUE, noise)
    names = [line.split()[0] for line in full.strip().split("\n")]
    assert names.count("offset") == 4 and names.count("residue3") == len(RESIDUE[3])
    assert f"cubic 3 {50e-6:.9e}" in static


@pytest.mark.parametrize("channels, core", [(3, "gotsam"), (4, "gotsam_neutral")])
def test_circuit_takes_the_core_of_the_macro(tmp_path, channels, core):
    text = model_bench.circuit_text(tmp_path, "header.spice", "cells.spice", channels)
    assert f".subckt {core} " in text.lower()
    assert (".subckt gotsam_neutral " in text.lower()) == (channels == 4)
    assert [line for line in text.split("\n") if line.lower().startswith(".include")][:2] == \
        [".include header.spice", ".include cells.spice"]


@pytest.mark.parametrize("channels", [3, 4])
def test_decks_write_what_the_bench_reads(channels):
    folder = model_bench.DECKS[channels]
    outputs = [f"xdut.out{side}{channel}" for side in "pn" for channel in range(channels)]
    sources = [f"s{side}{channel}" for side in "pn" for channel in range(channels)]
    for deck, needed in (("model_levels.sp", outputs + sources + ["vmp", "vmn"]), ("model_agreement.sp", outputs + sources)):
        text = (folder / deck).read_text()
        written = next(line for line in text.split("\n") if line.startswith("wrdata")).split()[2:]
        assert sorted(written) == sorted(needed)
        assert ("gotsam_neutral" in text) == (channels == 4)
    noise = (folder / "model_noise.sp").read_text()
    listed = " ".join(str(channel) for channel in range(channels))
    assert noise.count(f"foreach channel {listed}\n") == 3
    assert all(f"alterparam on{channel}=0" in noise for channel in range(channels))


def test_bench_refuses_other_channel_counts(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--channels", "4"]) == 1
    with pytest.raises(SystemExit):
        model_bench.main(["--channels", "5"])


# CONVERSION NOISE

FS = 12.582912e6
NULL = FS / 768


def band(low, high, density=1e-6, top=1e8):
    """A flat band of noise on a floor of 1e-15 V/rtHz from 1 kHz to top."""
    frequency = [1e3, low * (1 - 1e-9), low, high, high * (1 + 1e-9), top]
    values = [1e-15, 1e-15, density, density, 1e-15, 1e-15]
    if low <= 1e3:
        frequency, values = frequency[2:], values[2:]
    return numpy.array(frequency), numpy.array(values)


def test_conversion_weight_at_known_frequencies():
    weight = model_bench.conversion_weight(numpy.array([0.0, NULL, 1.5 * NULL, FS / 2, FS, 2 * FS + NULL]))
    assert weight[0] == pytest.approx(1.0)
    assert weight[1] == pytest.approx(0.0, abs=1e-12)
    assert weight[2] == pytest.approx((2 / (3 * numpy.pi)) ** 2, rel=1e-3)
    assert weight[3] == pytest.approx(0.0, abs=1e-12)
    assert weight[4] == pytest.approx(1.0)
    assert weight[5] == pytest.approx(0.0, abs=1e-9)


def test_white_noise_averages_over_every_clock():
    top = 80 * FS
    frequency = numpy.logspace(3, numpy.log10(top), 141)
    found = model_bench.conversion_noise(frequency, numpy.full_like(frequency, 100e-9))
    assert found == pytest.approx(100e-9 * (top / 768) ** 0.5, rel=5e-3)


def test_noise_below_the_first_null_is_not_averaged():
    found = model_bench.conversion_noise(*band(1e3, 2e3))
    assert 0.975 < found / (1e-6 * 1e3 ** 0.5) < 0.994


def test_noise_at_the_clock_aliases_to_the_mean():
    found = model_bench.conversion_noise(*band(FS - 1e3, FS + 1e3))
    assert 0.99 < found / (1e-6 * 2e3 ** 0.5) <= 1.0


def test_noise_at_the_first_null_is_removed():
    found = model_bench.conversion_noise(*band(NULL - 250, NULL + 250))
    assert found < 0.02 * 1e-6 * 500 ** 0.5


@pytest.mark.parametrize("fault", ["negative", "nan", "falling", "short"])
def test_bad_hold_spectrum_fails(fault):
    frequency, density = band(1e3, 2e3)
    if fault == "negative":
        density[1] = -1e-6
    elif fault == "nan":
        density[1] = numpy.nan
    elif fault == "falling":
        frequency = frequency[::-1]
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(model_bench.BenchError):
        model_bench.conversion_noise(frequency, density)


def test_hold_spectrum_file(tmp_path):
    frequency, density = band(1e3, 2e3)
    write(tmp_path / "hold.dat", {"frequency": frequency, "onoise_spectrum": density})
    found = model_bench.hold_spectrum(tmp_path / "hold.dat")
    assert found[1] == pytest.approx(density)
    with pytest.raises(waves.WaveError):
        model_bench.hold_spectrum(tmp_path / "missing.dat")
    (tmp_path / "nan.dat").write_text("frequency onoise_spectrum\n1e3 1e-7\n2e3 -nan\n")
    with pytest.raises(waves.WaveError):
        model_bench.hold_spectrum(tmp_path / "nan.dat")
    write(tmp_path / "time.dat", {"time": frequency, "onoise_spectrum": density})
    with pytest.raises(waves.WaveError):
        model_bench.hold_spectrum(tmp_path / "time.dat")


def test_four_channel_conversion_averages_over_576_clocks():
    top = 80 * FS
    frequency = numpy.logspace(3, numpy.log10(top), 141)
    found = model_bench.conversion_noise(frequency, numpy.full_like(frequency, 100e-9), clocks=576)
    assert found == pytest.approx(100e-9 * (top / 576) ** 0.5, rel=5e-3)
    assert model_bench.conversion_weight(numpy.array([FS / 576]), clocks=576)[0] == pytest.approx(0.0, abs=1e-12)
