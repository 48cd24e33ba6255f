import math
import subprocess
from pathlib import Path

import pytest

import model_sndr

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDE = 0.6 * 10 ** (-1 / 20)
LEVELS = [(0.1, -0.2, 0.3), (0.4, 0.5, -0.6)]
NEUTRAL_LEVELS = [(0.1, -0.2, 0.3, -0.45), (0.4, 0.5, -0.6, 0.25)]
CONVERSION = 768 / 12.582912e6  # s
CLOCK = 1 / 12.582912e6  # s


def compile_driver(folder, channels):
    sources = [ROOT / "rtl" / "gotsam_sequencer.sv", ROOT / "model" / "gotsam_model.sv", ROOT / "model" / "gotsam_model_tb.sv"]
    arguments = ["iverilog", "-g2012", "-o", str(folder / "model_tb.vvp"), *map(str, sources)]
    if channels != 3:
        arguments.insert(2, f"-Pgotsam_model_tb.CHANNELS={channels}")
    subprocess.run(arguments, check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    return compile_driver(tmp_path_factory.mktemp("model"), 3)


@pytest.fixture(scope="module")
def neutral(tmp_path_factory):
    return compile_driver(tmp_path_factory.mktemp("neutral"), 4)


def run(folder, parameters=None, levels=LEVELS, frames=None, seed=None, extra=(), channels=3):
    arguments = ["vvp", "-n", str(folder / "model_tb.vvp"), f"+output={folder / 'conversions.txt'}", *extra]
    if levels:
        (folder / "levels.txt").write_text("".join(" ".join(map(str, row)) + "\n" for row in levels))
        arguments.append(f"+levels={folder / 'levels.txt'}")
    if parameters is not None:
        (folder / "parameters.txt").write_text(parameters)
        arguments.append(f"+parameters={folder / 'parameters.txt'}")
    if frames:
        arguments.append(f"+frames={frames}")
    if seed:
        arguments.append(f"+seed={seed}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode:
        return None
    return model_sndr.read(folder / "conversions.txt", frames or len(levels), channels)


def clock_counts(folder):
    return {int(line.split()[3]) for line in (folder / "conversions.txt").read_text().split("\n") if line.strip()}


def test_ideal_without_parameters(driver):
    found = run(driver)
    for frame, row in enumerate(LEVELS):
        for channel, level in enumerate(row):
            assert found[channel][frame] == pytest.approx(level, abs=1e-12)


def test_held_value_follows_its_polynomial(driver):
    found = run(driver, "offset 0 1e-4\ngain_error 1 -2e-3\ncurvature 2 1e-3\ncubic 0 -5e-3\n")
    for frame, (first, second, third) in enumerate(LEVELS):
        assert found[0][frame] == pytest.approx(first + 1e-4 - 5e-3 * first ** 3, abs=1e-12)
        assert found[1][frame] == pytest.approx(second * (1 - 2e-3), abs=1e-12)
        assert found[2][frame] == pytest.approx(third + 1e-3 * third ** 2, abs=1e-12)


@pytest.mark.parametrize("slot, extra", [(776, ()), (40, ("+test_length",))])
def test_droop_grows_with_the_hold(driver, slot, extra):
    """Channel 2 converts two slots after channel 0, so the same droop moves it further."""
    found = run(driver, "droop 0 10\ndroop 2 10\n", levels=[(0.2, 0.0, 0.2)], extra=extra)
    first, last = found[0][0] - 0.2, found[2][0] - 0.2
    assert first > 0 and last > 0
    assert last - first == pytest.approx(10 * 2 * (slot / 12.582912e6), rel=1e-3)


def test_residue_of_each_phase(driver):
    """Phase 0 carries 2000 ppm and every later phase the last entry, 100 ppm, of the held value."""
    found = run(driver, "residue1 0 2e-3\nresidue1 1 1e-4\n", levels=[(0.0, 0.5, 0.0)])
    assert found[1][0] == pytest.approx(0.5 * (1 + (2e-3 + 767 * 1e-4) / 768), abs=1e-12)


def test_noise_is_seeded(driver):
    rows = [(0.1, 0.2, 0.3)] * 40
    once = run(driver, "sample_noise 0 1e-3\nconversion_noise 1 1e-3\n", levels=rows, seed=5)
    again = run(driver, "sample_noise 0 1e-3\nconversion_noise 1 1e-3\n", levels=rows, seed=5)
    other = run(driver, "sample_noise 0 1e-3\nconversion_noise 1 1e-3\n", levels=rows, seed=6)
    assert list(once[0]) == list(again[0]) and list(once[0]) != list(other[0])
    assert 0.5e-3 < (once[0] - 0.1).std() < 2e-3 and 0.5e-3 < (once[1] - 0.2).std() < 2e-3
    assert (once[2] == 0.3).all()


def test_sines_are_held_one_frame_apart(driver):
    """Channel 1 lags channel 0 by 120 degrees, and each frame's sample is 1/4096 s after the last."""
    found = run(driver, levels=None, frames=3)
    assert found[0] + found[1] + found[2] == pytest.approx([0, 0, 0], abs=1e-12)
    sines = [found[0][frame] for frame in range(3)]
    cosines = [-(found[0][frame] + 2 * found[1][frame]) / math.sqrt(3) for frame in range(3)]
    assert [math.hypot(*pair) for pair in zip(sines, cosines)] == pytest.approx([AMPLITUDE] * 3)
    angles = [math.atan2(*pair) for pair in zip(sines, cosines)]
    assert [angles[1] - angles[0], angles[2] - angles[1]] == pytest.approx([2 * math.pi * 50 / 4096] * 2, rel=1e-6)


@pytest.mark.parametrize("parameters", ["offset 3 1e-4\n", "bogus 0 1\n", "offset x\n", None])
def test_bad_parameter_file_fails(driver, parameters):
    if parameters is None:
        arguments = ["vvp", "-n", str(driver / "model_tb.vvp"), "+parameters=" + str(driver / "missing.txt"),
                     f"+output={driver / 'unused.txt'}"]
        assert subprocess.run(arguments, capture_output=True).returncode != 0
    else:
        assert run(driver, parameters) is None


# FOUR CHANNELS

def test_explicit_three_channels_match_the_default(driver, tmp_path):
    compile_driver(tmp_path, 3)
    parameters = "offset 0 1e-4\nsample_noise 1 1e-3\nconversion_noise 2 1e-3\nresidue0 0 1e-3\n"
    assert [list(values) for values in run(tmp_path, parameters, seed=3).values()] == \
        [list(values) for values in run(driver, parameters, seed=3).values()]


def test_neutral_ideal_without_parameters(neutral):
    found = run(neutral, levels=NEUTRAL_LEVELS, channels=4)
    for frame, row in enumerate(NEUTRAL_LEVELS):
        for channel, level in enumerate(row):
            assert found[channel][frame] == pytest.approx(level, abs=1e-12)
    assert clock_counts(neutral) == {576}


def test_neutral_conversions_at_the_test_length(neutral):
    run(neutral, levels=NEUTRAL_LEVELS, channels=4, extra=("+test_length",))
    assert clock_counts(neutral) == {32}


def test_neutral_channel_follows_its_own_parameters(neutral):
    parameters = "offset 3 1e-4\ngain_error 3 -2e-3\ncubic 3 -5e-3\ncurvature 2 1e-3\n"
    found = run(neutral, parameters, levels=NEUTRAL_LEVELS, channels=4)
    for frame, (first, _, third, fourth) in enumerate(NEUTRAL_LEVELS):
        assert found[0][frame] == pytest.approx(first, abs=1e-12)
        assert found[2][frame] == pytest.approx(third + 1e-3 * third ** 2, abs=1e-12)
        assert found[3][frame] == pytest.approx(fourth * (1 - 2e-3) + 1e-4 - 5e-3 * fourth ** 3, abs=1e-12)


@pytest.mark.parametrize("slot, extra", [(584, ()), (40, ("+test_length",))])
def test_neutral_droop_grows_over_three_slots(neutral, slot, extra):
    """Channel 3 converts three slots after channel 0."""
    found = run(neutral, "droop 0 10\ndroop 3 10\n", levels=[(0.2, 0.0, 0.0, 0.2)], extra=extra, channels=4)
    first, last = found[0][0] - 0.2, found[3][0] - 0.2
    assert first > 0 and last > 0
    assert last - first == pytest.approx(10 * 3 * slot * CLOCK, rel=1e-3)


def test_neutral_residue_over_a_shorter_conversion(neutral):
    found = run(neutral, "residue3 0 2e-3\nresidue3 1 1e-4\n", levels=[(0.0, 0.0, 0.0, 0.5)], channels=4)
    assert found[3][0] == pytest.approx(0.5 * (1 + (2e-3 + 575 * 1e-4) / 576), abs=1e-12)
    assert found[0][0] == 0.0


def test_neutral_noise_is_seeded_per_channel(neutral):
    rows = [(0.1, 0.2, 0.3, 0.4)] * 40
    parameters = "sample_noise 3 1e-3\nconversion_noise 3 1e-3\n"
    once = run(neutral, parameters, levels=rows, seed=5, channels=4)
    again = run(neutral, parameters, levels=rows, seed=5, channels=4)
    assert list(once[3]) == list(again[3])
    assert 1e-3 < (once[3] - 0.4).std() < 2.5e-3
    assert all((once[channel] == rows[0][channel]).all() for channel in range(3))


def test_neutral_sine_leads_channel_0_by_a_quarter_period(neutral):
    """The three phases still sum to zero, and channel 3 is the cosine of channel 0's angle."""
    found = run(neutral, levels=None, frames=3, channels=4)
    assert found[0] + found[1] + found[2] == pytest.approx([0, 0, 0], abs=1e-12)
    cosines = [-(found[0][frame] + 2 * found[1][frame]) / math.sqrt(3) for frame in range(3)]
    assert list(found[3]) == pytest.approx(cosines, abs=1e-12)
    assert [math.hypot(found[0][frame], found[3][frame]) for frame in range(3)] == pytest.approx([AMPLITUDE] * 3)
    angles = [math.atan2(found[0][frame], found[3][frame]) for frame in range(3)]
    assert [angles[1] - angles[0], angles[2] - angles[1]] == pytest.approx([2 * math.pi * 50 / 4096] * 2, rel=1e-6)


@pytest.mark.parametrize("parameters", ["offset 4 1e-4\n", "residue4 0 1e-3\n"])
def test_neutral_bad_channel_fails(neutral, parameters):
    assert run(neutral, parameters, levels=NEUTRAL_LEVELS, channels=4) is None


def test_three_channels_refuse_channel_3(driver):
    assert run(driver, "residue3 0 1e-3\n") is None


def test_levels_must_fill_four_channels(neutral):
    assert run(neutral, levels=LEVELS, channels=4) is None
