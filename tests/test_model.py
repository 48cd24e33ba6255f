import math
import subprocess
from pathlib import Path

import pytest

import model_sndr

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDE = 0.6 * 10 ** (-1 / 20)
LEVELS = [(0.1, -0.2, 0.3), (0.4, 0.5, -0.6)]
CONVERSION = 768 / 12.582912e6  # s


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [ROOT / "rtl" / "gotsam_sequencer.sv", ROOT / "model" / "gotsam_model.sv", ROOT / "model" / "gotsam_model_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model_tb.vvp"), *map(str, sources)], check=True, capture_output=True)
    return folder


def run(folder, parameters=None, levels=LEVELS, frames=None, seed=None, extra=()):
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
    return model_sndr.read(folder / "conversions.txt", frames or len(levels))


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
