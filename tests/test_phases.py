import pytest

import phases

TEST = phases.Frame(*phases.MODES["test"])


def clocks_high(frame, name):
    return [clock for clock in range(frame.length) if frame.level(name, clock)]


def test_sample_window_of_the_test_length():
    assert clocks_high(TEST, "feedback") == list(range(1, 38))
    assert clocks_high(TEST, "sample") == list(range(1, 39))
    assert clocks_high(TEST, "hold")[0] == 40


@pytest.mark.parametrize("channels", [3, 4])
@pytest.mark.parametrize("mode", sorted(phases.MODES))
def test_cmfb_ends_with_a_refresh_four_clocks_before_feedback_opens(mode, channels):
    frame = phases.frame_of(mode, channels)
    refresh, transfer = clocks_high(frame, "refresh"), clocks_high(frame, "transfer")
    window = [clock for clock in transfer if clock < frame.sample_clocks]
    assert refresh[-1] > window[-1]
    assert (frame.sample_clocks - 2) - (refresh[-1] + 1) >= phases.CMFB_GUARD
    assert not set(refresh) & set(transfer)
    assert all(clock + 1 not in transfer for clock in refresh)
    assert transfer[len(window)] == frame.sample_clocks + 2


def test_slots_select_and_bias():
    assert clocks_high(TEST, "sel1") == list(range(81, 120))
    assert clocks_high(TEST, "active0") == list(range(0, 80))
    assert clocks_high(TEST, "active1") == list(range(0, 40)) + list(range(64, 120))
    assert clocks_high(TEST, "active2") == list(range(0, 40)) + list(range(104, 160))
    resets = clocks_high(TEST, "mod_reset")
    assert resets == list(range(0, 48)) + list(range(80, 88)) + list(range(120, 128))


def test_hold_only_frame_selects_nothing():
    held = phases.Frame(*phases.MODES["test"], hold_only=True, clocks=43)
    assert held.length == 43
    assert not clocks_high(held, "sel0")
    assert clocks_high(held, "active2") == list(range(43))


def test_stopped_clock_shifts_later_edges():
    plain = phases.Timeline([TEST])
    stopped = phases.Timeline([TEST], {(0, 79): 2e-6})
    assert stopped.edge(0, 79) == pytest.approx(plain.edge(0, 79))
    assert stopped.edge(0, 80) - plain.edge(0, 80) == pytest.approx(2e-6)
    assert stopped.marks()["slot_end_0_0"] - plain.marks()["slot_end_0_0"] == pytest.approx(2e-6)


def test_pwl_levels_and_edges():
    text = phases.pwl([(1e-6, 1), (2e-6, 1), (3e-6, 0)])
    assert text == "0 0 1.000000e-06 0 1.000200e-06 {vdd} 3.000000e-06 {vdd} 3.000200e-06 0"


def test_modulator_phases_do_not_overlap():
    one, two = phases.Timeline([TEST]).modulator()
    for (rise, _), (fall, _) in zip(one[::2], one[1::2]):
        assert fall - rise == pytest.approx(phases.CLOCK_PERIOD / 2 - phases.NONOVERLAP)
    assert two[0][0] - one[1][0] == pytest.approx(phases.NONOVERLAP)


@pytest.mark.parametrize("channel", [1, 2])
def test_first_judged_phase_comes_after_the_wake_up(channel):
    """In the judged frame of the settling bench, W + 8.5 clocks lie between a channel's wake edge and its first judged phase."""
    timeline = phases.settling_timeline()
    hold_start = timeline.marks()["hold_start_1"]
    steps = timeline.control(f"active{channel}")
    wake = next(time for (time, level), (_, before) in zip(steps[1:], steps) if time > hold_start and level and not before)
    one, _ = timeline.modulator()
    first = next(time for time, level in one if not level and time > timeline.marks()[f"conversion_start_1_{channel}"])
    assert first - (wake - phases.DELAY) == pytest.approx((phases.WAKE_CLOCKS + 8.5) * phases.CLOCK_PERIOD, abs=1e-12)


def test_settling_stops_the_clock_in_the_reference_frame_only():
    timeline = phases.settling_timeline()
    assert [frame.length for frame in timeline.frames] == [40, 160, 160]
    assert sorted(timeline.stops) == [(2, 79), (2, 119), (2, 159)]
    assert "hold_start_0" not in timeline.marks() and "slot_end_0_0" not in timeline.marks()


def marks(text):
    return {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in text.splitlines() if line.startswith(".param")}


def test_sample_error_judges_its_only_frame():
    found = marks(phases.sample_error())
    frame = phases.Timeline([TEST])
    assert "sample_instant_1" not in found
    assert found["slot_end_0_2"] == pytest.approx(frame.marks()["slot_end_0_2"], abs=1e-11)
    assert found["phases_end"] == pytest.approx(phases.START + 160 * phases.CLOCK_PERIOD, abs=1e-11)


def test_skew_keeps_a_rising_and_a_falling_frame():
    found = marks(phases.skew())
    assert found["sample_instant_1"] - found["sample_instant_0"] == pytest.approx(160 * phases.CLOCK_PERIOD, abs=1e-11)
    assert "slot_end_1_2" in found


def test_droop_phases_keep_their_first_frame():
    found = marks(phases.droop())
    assert found["hold_start_1"] - found["hold_start_0"] == pytest.approx(160 * phases.CLOCK_PERIOD, abs=1e-11)


def test_channel_runs_three_frames_cut_after_slot_0():
    found = marks(phases.channel())
    assert [name for name in found if name.startswith("slot_end")] == ["slot_end_0_0", "slot_end_1_0", "slot_end_2_0"]
    assert found["phases_end"] == pytest.approx(phases.START + 3 * 80 * phases.CLOCK_PERIOD, abs=1e-11)


def test_table_rows_of_the_test_length():
    lines = phases.table("test").splitlines()
    assert lines[0].split()[1:] == phases.CONTROLS
    rows = lines[1:]
    assert len(rows) == 160 and all(len(row) == len(phases.CONTROLS) for row in rows)
    assert rows[0] == "000000111001"
    assert rows[37] == "110000111001"
    assert rows[38] == "100000111001"
    assert rows[81] == "001010010011"


@pytest.mark.parametrize("channels", [3, 4])
@pytest.mark.parametrize("mode", sorted(phases.MODES))
def test_table_follows_the_frame_levels(mode, channels):
    frame = phases.frame_of(mode, channels)
    rows = phases.table(mode, channels).splitlines()[1:]
    assert len(rows) == frame.length
    for name, column in zip(phases.controls(channels), zip(*rows)):
        assert [int(bit) for bit in column] == [int(frame.level(name, clock)) for clock in range(frame.length)]


def test_table_command(capsys):
    phases.main(["table", "4096"])
    assert capsys.readouterr().out == phases.table("4096")
    phases.main(["table", "test", "--channels", "4"])
    assert capsys.readouterr().out == phases.table("test", 4)


# FOUR-CHANNEL FRAME

@pytest.mark.parametrize("mode, length, last_hold", [("4096", 3072, 2336), ("1024", 12288, 9248), ("test", 200, 160)])
def test_four_channel_frame_keeps_its_length(mode, length, last_hold):
    frame = phases.frame_of(mode, 4)
    lines = phases.table(mode, 4).splitlines()
    assert lines[0].split()[1:] == phases.controls(4)
    assert len(lines) - 1 == frame.length == length
    assert all(len(row) == 14 for row in lines[1:])
    hold = clocks_high(frame, "hold")
    assert len(hold) == last_hold and hold[-1] == length - 1
    assert hold[0] == frame.sample_clocks == length - last_hold
    assert clocks_high(frame, "sel3")[-1] == length - 1


@pytest.mark.parametrize("mode", sorted(phases.NEUTRAL_MODES))
def test_four_channel_slots_and_wake_up(mode):
    frame = phases.frame_of(mode, 4)
    window, slot = frame.sample_clocks, frame.slot_clocks
    for channel in range(4):
        start = window + channel * slot
        assert clocks_high(frame, f"sel{channel}") == list(range(start + 1, start + slot))
        wake = start - (phases.WAKE_CLOCKS if channel else slot)
        awake = list(range(window)) + list(range(max(wake, window), start + slot))
        assert clocks_high(frame, f"active{channel}") == awake
    resets = clocks_high(frame, "mod_reset")
    assert resets == list(range(window + 8)) + [clock for k in (1, 2, 3) for clock in range(window + k * slot, window + k * slot + 8)]


def test_four_channel_test_length_rows():
    frame = phases.frame_of("test", 4)
    assert clocks_high(frame, "active3") == list(range(0, 40)) + list(range(144, 200))
    rows = phases.table("test", 4).splitlines()[1:]
    assert rows[0] == "00000001111001"
    assert rows[143] == "00100100010010"
    assert rows[144] == "00100100011010"
    assert rows[161] == "00100010001011"


@pytest.mark.parametrize("argv", [["table"], ["table", "2048"], ["droop", "test"]])
def test_table_command_refuses_a_wrong_mode(argv):
    with pytest.raises(SystemExit):
        phases.main(argv)
