import numpy
import pytest

import frame_error
import waves
from waveforms import VDD, logic, write

PERIOD = 80e-9
SAMPLE_CLOCKS, RESET_CLOCKS, CONVERSION_CLOCKS = 10, 2, 4
SLOT = RESET_CLOCKS + CONVERSION_CLOCKS
SLOPES = (2e3, -3e3, 1e3, -1.5e3)  # V/s of each differential source


def make(path, frames=3, errors=None, drop=None, garble=False, spike=0.0, channels=3):
    """errors maps (frame, channel, conversion clock) to the error of VM at the end of that phase."""
    errors = errors or {}
    idle = 2 ** frame_error.code_bits(channels) - 1
    frame_clocks = SAMPLE_CLOCKS + channels * SLOT
    slopes = SLOPES[:channels]
    start = 100e-9
    time = numpy.arange(0, start + frames * frame_clocks * PERIOD + 200e-9, 1e-9)
    clock = lambda frame, index: start + (frame * frame_clocks + index) * PERIOD
    feedback, resets, codes = [], [], {code: [] for code in range(idle + 1)}
    for frame in range(frames):
        feedback.append((clock(frame, 1), clock(frame, SAMPLE_CLOCKS - 2)))
        resets.append((clock(frame, 0), clock(frame, SAMPLE_CLOCKS)))
        codes[idle].append((clock(frame, 0), clock(frame, SAMPLE_CLOCKS)))
        for channel in range(channels):
            slot = SAMPLE_CLOCKS + channel * SLOT
            resets.append((clock(frame, slot), clock(frame, slot + RESET_CLOCKS)))
            codes[channel].append((clock(frame, slot), clock(frame, slot + SLOT)))
    phases = [(t + 2e-9, t + PERIOD / 2) for t in start + numpy.arange(frames * frame_clocks) * PERIOD]
    columns = {"time": time}
    for channel, slope in enumerate(slopes):
        columns[f"sp{channel}"] = 0.9 + 0.5 * slope * time
        columns[f"sn{channel}"] = 0.9 - 0.5 * slope * time
    vm = 0.25 * numpy.sin(time / 7e-9)  # nonsense outside the judged instants
    for frame in range(frames):
        instant = clock(frame, SAMPLE_CLOCKS - 2)
        for channel, slope in enumerate(slopes):
            slot = SAMPLE_CLOCKS + channel * SLOT
            for index in range(RESET_CLOCKS, SLOT):
                low, high = phases[frame * frame_clocks + slot + index]
                error = errors.get((frame, channel, index - RESET_CLOCKS), 0.0)
                vm[(time >= low + 10e-9) & (time <= high + 5e-9)] = slope * instant + error
                vm[(time >= high - 0.5e-9) & (time <= high + 5e-9)] += spike
    columns["vmp"], columns["vmn"] = 0.9 + vm / 2, 0.9 - vm / 2
    columns["feedback"] = logic(time, feedback)
    columns["phi1"] = logic(time, phases)
    columns["mod_reset"] = logic(time, resets)
    code = sum(channel * (logic(time, spans) > 0) for channel, spans in codes.items())
    for bit in range(frame_error.code_bits(channels)):
        columns[f"channel{bit}"] = VDD * ((code // 2 ** bit) % 2)
    return write(path, columns, drop, 40 if garble else None)


def figures(capsys):
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("error_mv")]


def test_known_errors(tmp_path, capsys):
    path = make(tmp_path / "frame.dat", errors={(2, 1, 1): 0.4e-3, (1, 2, 3): -0.7e-3})
    assert frame_error.main(["x", "--frames", "3", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.0, 0.4, 0.7], abs=5e-3)


def test_first_frame_is_not_judged(tmp_path, capsys):
    path = make(tmp_path / "frame.dat", errors={(0, 0, 2): 50e-3, (2, 0, 0): 0.3e-3})
    assert frame_error.main(["x", "--frames", "3", str(path)]) == 0
    assert figures(capsys)[0] == pytest.approx(0.3, abs=5e-3)


@pytest.mark.parametrize("order", [(0.2e-3, 0.6e-3), (0.6e-3, 0.2e-3)])
def test_worst_in_either_order(tmp_path, capsys, order):
    path = make(tmp_path / "frame.dat", errors={(1, 0, 0): order[0], (1, 0, 3): order[1], (2, 0, 1): -order[0]})
    assert frame_error.main(["x", "--frames", "3", str(path)]) == 0
    assert figures(capsys)[0] == pytest.approx(0.6, abs=5e-3)


def test_sample_instant_is_the_feedback_falling_edge(tmp_path):
    data = waves.read(make(tmp_path / "frame.dat"), frame_error.SIGNALS)
    found = frame_error.errors(data, 3)
    assert max(abs(error) for pairs in found.values() for _, error in pairs) < 5e-6


def test_judged_phases_are_the_conversion_clocks(tmp_path):
    found = frame_error.errors(waves.read(make(tmp_path / "frame.dat"), frame_error.SIGNALS), 3)
    assert [len(found[channel]) for channel in range(3)] == [2 * CONVERSION_CLOCKS] * 3


@pytest.mark.parametrize("kind", ["missing", "garbled", "column", "two_frames"])
def test_bad_input_fails(tmp_path, kind):
    path = tmp_path / "frame.dat"
    if kind == "garbled":
        make(path, garble=True)
    elif kind == "column":
        make(path, drop="phi1")
    elif kind == "two_frames":
        make(path, frames=2)
    assert frame_error.main(["x", "--frames", "3", str(path)]) == 1


def test_vm_is_read_before_the_modulator_switch_opens(tmp_path, capsys):
    """The modulator's own switch throws charge onto VM as PHI1 falls; that kick is not the channel's."""
    path = make(tmp_path / "frame.dat", errors={(1, 1, 2): 0.2e-3}, spike=3e-3)
    assert frame_error.main(["x", "--frames", "3", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.0, 0.2, 0.0], abs=5e-3)


def test_two_frames_judge_the_second(tmp_path, capsys):
    path = make(tmp_path / "frame.dat", frames=2, errors={(0, 0, 2): 3e-3, (1, 0, 1): 0.3e-3, (1, 2, 1): -0.5e-3})
    assert frame_error.main(["x", "--frames", "2", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.3, 0.0, 0.5], abs=5e-3)


@pytest.mark.parametrize("argv", [["--frames", "2"], ["--frames", "one"], ["--frames", "1"], []])
def test_frame_count_must_match_and_be_given(tmp_path, argv):
    path = make(tmp_path / "frame.dat", frames=3)
    assert frame_error.main(["x", *argv, str(path)]) == 1


def test_one_frame_is_judged_without_warm_up(tmp_path, capsys):
    path = make(tmp_path / "frame.dat", frames=1, errors={(0, 0, 3): -0.45e-3, (0, 1, 0): 0.25e-3})
    assert frame_error.main(["x", "--frames", "1", "--warm-up", "0", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.45, 0.25, 0.0], abs=5e-3)


@pytest.mark.parametrize("order", [(0.2e-3, -0.6e-3), (-0.6e-3, 0.2e-3)])
def test_without_warm_up_every_frame_counts_in_either_order(tmp_path, capsys, order):
    path = make(tmp_path / "frame.dat", frames=2, errors={(0, 2, 1): order[0], (1, 2, 2): order[1]})
    assert frame_error.main(["x", "--warm-up", "0", "--frames", "2", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.0, 0.0, 0.6], abs=5e-3)


@pytest.mark.parametrize("argv", [["--frames", "1", "FILE"], ["--frames", "1", "--warm-up", "1", "FILE"],
                                  ["--frames", "1", "--warm-up", "-1", "FILE"], ["--frames", "1", "--warm-up", "none", "FILE"],
                                  ["--frames", "1", "FILE", "--warm-up"], ["--frames", "2", "--warm-up", "0", "FILE"]])
def test_one_frame_needs_no_warm_up_and_a_matching_count(tmp_path, argv):
    path = make(tmp_path / "frame.dat", frames=1)
    assert frame_error.main(["x", *(str(path) if word == "FILE" else word for word in argv)]) == 1


def test_four_channels(tmp_path, capsys):
    path = make(tmp_path / "frame.dat", frames=2, channels=4, errors={(1, 3, 2): -0.6e-3, (1, 1, 0): 0.2e-3})
    assert frame_error.main(["x", "--frames", "2", "--channels", "4", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.0, 0.2, 0.0, 0.6], abs=5e-3)


def test_four_channels_judge_every_conversion_clock(tmp_path):
    data = waves.read(make(tmp_path / "frame.dat", channels=4), frame_error.signals(4))
    found = frame_error.errors(data, 3, channels=4)
    assert [len(found[channel]) for channel in range(4)] == [2 * CONVERSION_CLOCKS] * 4


@pytest.mark.parametrize("value", ["5", "four", None])
def test_channels_other_than_three_or_four_fail(tmp_path, value):
    path = make(tmp_path / "frame.dat", channels=4)
    argv = ["x", "--frames", "3", str(path), "--channels"] + ([value] if value else [])
    assert frame_error.main(argv) == 1
