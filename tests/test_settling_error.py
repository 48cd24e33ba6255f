import numpy
import pytest

import settling_error
from waveforms import logic, write

PERIOD = 80e-9
RESET_CLOCKS, CONVERSION_CLOCKS = 2, 20
STOP = 2e-6
REFERENCES = (0.6, -0.6, 0.3, -0.3)


def make(path, errors=None, stops=(True, True, True, True), drop=None, reference_errors=None, judged_stop=False, channels=3):
    """A judged frame with its clock running, then a reference frame with the clock stopped at each slot end.

    errors maps (channel, conversion clock) to the error of VM at the end of that phase of the judged
    frame, and reference_errors the same for the reference frame outside its stopped phases."""
    errors, reference_errors = errors or {}, reference_errors or {}
    now, holds, slots, phases = 200e-9, [], [], []
    for frame in range(2):
        holds.append([now, None])
        frame_slots = []
        for channel in range(channels):
            slot = []
            for index in range(RESET_CLOCKS + CONVERSION_CLOCKS):
                last = index == RESET_CLOCKS + CONVERSION_CLOCKS - 1
                stopped = stops[channel] if frame == 1 else judged_stop and channel == 1
                high = PERIOD / 2 + (STOP if stopped and last else 0)
                slot.append((now, now + high))
                now += high + PERIOD / 2
            frame_slots.append(slot)
        holds[-1][1] = now
        now += 4 * PERIOD  # sample window of the next frame, hold low
        slots.append(frame_slots)
    time = numpy.arange(0, now + 100e-9, 1e-9)
    vm = 0.3 * numpy.cos(time / 5e-9)
    for frame, frame_slots in enumerate(slots):
        offsets = errors if frame == 0 else reference_errors
        for channel, slot in enumerate(frame_slots):
            for index, (start, end) in enumerate(slot):
                phases.append((start + 2e-9, end))
                last = index == len(slot) - 1
                error = offsets.get((channel, index - RESET_CLOCKS), 0.0) if index >= RESET_CLOCKS and not (frame and last) else 0.0
                vm[(time >= start + 10e-9) & (time <= end + 5e-9)] = REFERENCES[channel] + error
    every = [slot for frame_slots in slots for slot in frame_slots]
    columns = {"time": time, "vmp": 0.9 + vm / 2, "vmn": 0.9 - vm / 2, "phi1": logic(time, phases),
               "hold": logic(time, [tuple(hold) for hold in holds]),
               "mod_reset": logic(time, [(slot[0][0], slot[RESET_CLOCKS][0]) for slot in every])}
    for channel in range(channels):
        columns[f"sel{channel}"] = logic(time, [(frame_slots[channel][1][0], frame_slots[channel][-1][1] + PERIOD / 2)
                                                for frame_slots in slots])
    if drop:
        del columns[drop]
    return write(path, columns)


def figures(capsys):
    return [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("error_mv")]


def test_known_errors(tmp_path, capsys):
    path = make(tmp_path / "settling.dat", errors={(0, 15): 0.15e-3, (1, 12): -0.25e-3, (2, 18): 0.05e-3})
    assert settling_error.main(["x", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.15, 0.25, 0.05], abs=1e-3)


def test_phases_within_a_microsecond_of_hold_are_not_judged(tmp_path, capsys):
    path = make(tmp_path / "settling.dat", errors={(0, 0): 5e-3, (0, 1): 5e-3, (0, 16): 0.1e-3})
    assert settling_error.main(["x", str(path)]) == 0
    assert figures(capsys)[0] == pytest.approx(0.1, abs=1e-3)


def test_slots_after_the_first_are_judged_whole(tmp_path, capsys):
    path = make(tmp_path / "settling.dat", errors={(1, 0): 0.3e-3})
    assert settling_error.main(["x", str(path)]) == 0
    assert figures(capsys)[1] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("order", [(0.1e-3, 0.4e-3), (0.4e-3, 0.1e-3)])
def test_worst_in_either_order(tmp_path, capsys, order):
    path = make(tmp_path / "settling.dat", errors={(2, 3): order[0], (2, 9): -order[1]})
    assert settling_error.main(["x", str(path)]) == 0
    assert figures(capsys)[2] == pytest.approx(0.4, abs=1e-3)


def test_reference_is_the_stopped_clock_value(tmp_path, capsys):
    """A residue common to every phase must show, not cancel against a reference taken from the phases."""
    errors = {(1, index): 0.4e-3 for index in range(CONVERSION_CLOCKS)}
    path = make(tmp_path / "settling.dat", errors=errors, reference_errors=errors)
    assert settling_error.main(["x", str(path)]) == 0
    assert figures(capsys)[1] == pytest.approx(0.4, abs=1e-3)


def test_reference_frame_phases_are_not_judged(tmp_path, capsys):
    path = make(tmp_path / "settling.dat", errors={(0, 10): 0.12e-3}, reference_errors={(0, 5): 3e-3, (2, 2): 3e-3})
    assert settling_error.main(["x", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.12, 0.0, 0.0], abs=1e-3)


@pytest.mark.parametrize("kind", ["missing", "column", "no_stop", "no_reference", "judged_stop"])
def test_bad_input_fails(tmp_path, kind):
    path = tmp_path / "settling.dat"
    if kind == "column":
        make(path, drop="hold")
    elif kind == "no_stop":
        make(path, stops=(True, False, True))
    elif kind == "no_reference":
        make(path, stops=(False, False, False))
    elif kind == "judged_stop":
        make(path, judged_stop=True)
    assert settling_error.main(["x", str(path)]) == 1


def make_slot(path, errors=None, stopped=True):
    """One hold in which each channel's slot ends with the clock stopped, as in a one-slot run."""
    errors = errors or {}
    now, slots, phases = 200e-9, [], []
    for channel in range(3):
        slot = []
        for index in range(RESET_CLOCKS + CONVERSION_CLOCKS):
            high = PERIOD / 2 + (STOP if stopped and index == RESET_CLOCKS + CONVERSION_CLOCKS - 1 else 0)
            slot.append((now, now + high))
            now += high + PERIOD / 2
        slots.append(slot)
    time = numpy.arange(0, now + 100e-9, 1e-9)
    vm = 0.3 * numpy.cos(time / 5e-9)
    for channel, slot in enumerate(slots):
        for index, (start, end) in enumerate(slot):
            phases.append((start + 2e-9, end))
            error = errors.get((channel, index - RESET_CLOCKS), 0.0) if RESET_CLOCKS <= index < len(slot) - 1 else 0.0
            vm[(time >= start + 10e-9) & (time <= end + 5e-9)] = REFERENCES[channel] + error
    columns = {"time": time, "vmp": 0.9 + vm / 2, "vmn": 0.9 - vm / 2, "phi1": logic(time, phases),
               "hold": logic(time, [(200e-9, now + 1)]),
               "mod_reset": logic(time, [(slot[0][0], slot[RESET_CLOCKS][0]) for slot in slots])}
    for channel, slot in enumerate(slots):
        columns[f"sel{channel}"] = logic(time, [(slot[1][0], slot[-1][1] + PERIOD / 2)])
    return write(path, columns)


def test_in_place_reference_is_the_stop_at_the_slot_end(tmp_path, capsys):
    errors = {(0, index): 0.05e-3 * index / CONVERSION_CLOCKS for index in range(CONVERSION_CLOCKS)}
    errors[(2, 7)] = -0.3e-3
    path = make_slot(tmp_path / "settling.dat", errors=errors)
    assert settling_error.main(["x", "--in-place", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.05 * (CONVERSION_CLOCKS - 2) / CONVERSION_CLOCKS, 0.0, 0.3], abs=1e-3)


def test_in_place_prints_the_drift_from_first_to_last_phase(tmp_path, capsys):
    errors = {(1, index): -0.2e-3 + 0.25e-3 * index / (CONVERSION_CLOCKS - 2) for index in range(CONVERSION_CLOCKS)}
    path = make_slot(tmp_path / "settling.dat", errors=errors)
    assert settling_error.main(["x", "--in-place", str(path)]) == 0
    drifts = [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("drift_mv")]
    assert drifts == pytest.approx([0.0, 0.25, 0.0], abs=1e-3)


def test_in_place_without_a_stop_fails(tmp_path):
    path = make_slot(tmp_path / "settling.dat", stopped=False)
    assert settling_error.main(["x", "--in-place", str(path)]) == 1


def test_four_channels(tmp_path, capsys):
    path = make(tmp_path / "settling.dat", errors={(3, 14): -0.18e-3, (0, 15): 0.07e-3}, channels=4)
    assert settling_error.main(["x", "--channels", "4", str(path)]) == 0
    assert figures(capsys) == pytest.approx([0.07, 0.0, 0.0, 0.18], abs=1e-3)


def test_four_channel_run_needs_its_fourth_select(tmp_path):
    path = make(tmp_path / "settling.dat", channels=4, drop="sel3")
    assert settling_error.main(["x", "--channels", "4", str(path)]) == 1


@pytest.mark.parametrize("argv", [["--channels"], ["--channels", "2"]])
def test_channels_other_than_three_or_four_fail(tmp_path, argv):
    path = make(tmp_path / "settling.dat")
    assert settling_error.main(["x", str(path), *argv]) == 1
