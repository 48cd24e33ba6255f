import numpy
import pytest

import startup_time
from waveforms import write

RAMP = 10e-6
PERIOD = 100e-9


def make(path, common_mode_settles=14e-6, bias_settles=12e-6, channel=1, bump=None, drop=None, never=False, channels=3):
    time = numpy.arange(0, 40e-6, 10e-9)
    columns = {"time": time, "supply": 1.8 * numpy.minimum(time / RAMP, 1),
               "clk": 1.8 * ((time % PERIOD) >= PERIOD / 2)}
    for index in range(channels):
        columns[f"icm{index}"] = 0.9 + 0 * time
        columns[f"ocm{index}"] = 0.9 + 0.002 * numpy.sin(time / 1e-7)
        # a kick within each clock, gone before the next rising edge
        columns[f"ocm{index}"] += 0.03 * ((time % PERIOD) < 20e-9)
        columns[f"ib{index}"] = 10e-6 + 0 * time
    columns[f"ocm{channel}"] = numpy.where(time < common_mode_settles, 1.5, columns[f"ocm{channel}"])
    columns[f"ib{channel}"] = numpy.where(time < bias_settles, 9.0e-6, 10e-6)
    if bump:
        columns[f"ocm{channel}"] = numpy.where((time > bump) & (time < bump + 2 * PERIOD), 0.95, columns[f"ocm{channel}"])
    if never:
        columns["ocm2"] = columns["ocm2"] + 0.05
    if drop:
        del columns[drop]
    return write(path, columns)


def figure(capsys):
    return float(capsys.readouterr().out.split("=")[1])


@pytest.mark.parametrize("common_mode, bias, expected", [(14e-6, 12e-6, 4.05), (12e-6, 17e-6, 7.05)])
def test_the_later_condition_sets_the_time(tmp_path, capsys, common_mode, bias, expected):
    path = make(tmp_path / "startup.dat", common_mode_settles=common_mode, bias_settles=bias)
    assert startup_time.main(["x", str(path)]) == 0
    assert figure(capsys) == pytest.approx(expected, abs=0.011)


def test_a_late_excursion_counts(tmp_path, capsys):
    path = make(tmp_path / "startup.dat", bump=25e-6)
    assert startup_time.main(["x", str(path)]) == 0
    assert figure(capsys) == pytest.approx(15.25, abs=0.011)


def test_within_tolerance_is_settled(tmp_path, capsys):
    path = make(tmp_path / "startup.dat", common_mode_settles=0, bias_settles=0)
    assert startup_time.main(["x", str(path)]) == 0
    assert figure(capsys) == pytest.approx(0.0, abs=0.02)


def test_kicks_inside_a_clock_do_not_count(tmp_path, capsys):
    path = make(tmp_path / "startup.dat", common_mode_settles=0, bias_settles=0)
    assert startup_time.main(["x", str(path)]) == 0
    assert figure(capsys) == pytest.approx(0.0, abs=0.11)


@pytest.mark.parametrize("kind", ["missing", "column", "never"])
def test_bad_input_fails(tmp_path, kind):
    path = tmp_path / "startup.dat"
    if kind == "column":
        make(path, drop="ib2")
    elif kind == "never":
        make(path, never=True)
    assert startup_time.main(["x", str(path)]) == 1


def test_four_channels_wait_for_the_fourth(tmp_path, capsys):
    path = make(tmp_path / "startup.dat", common_mode_settles=16e-6, bias_settles=12e-6, channel=3, channels=4)
    assert startup_time.main(["x", "--channels", "4", str(path)]) == 0
    assert figure(capsys) == pytest.approx(6.05, abs=0.011)


def test_three_channels_read_no_fourth(tmp_path, capsys):
    path = make(tmp_path / "startup.dat", common_mode_settles=16e-6, bias_settles=12e-6, channel=3, channels=4)
    assert startup_time.main(["x", str(path)]) == 0
    assert figure(capsys) == pytest.approx(0.0, abs=0.11)


def test_four_channel_run_needs_its_fourth_bias_copy(tmp_path):
    path = make(tmp_path / "startup.dat", channels=4, drop="ib3")
    assert startup_time.main(["x", "--channels", "4", str(path)]) == 1


def test_four_channel_run_of_a_three_channel_file_fails(tmp_path):
    path = make(tmp_path / "startup.dat")
    assert startup_time.main(["x", "--channels", "4", str(path)]) == 1


@pytest.mark.parametrize("argv", [["--channels"], ["--channels", "2"]])
def test_channels_other_than_three_or_four_fail(tmp_path, argv):
    path = make(tmp_path / "startup.dat")
    assert startup_time.main(["x", str(path), *argv]) == 1
