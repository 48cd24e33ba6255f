import math

import numpy
import pytest

import model_sndr

FRAMES = 4096
CYCLES = 50
AMPLITUDE = 0.5


def tone(cycles, amplitude, phase=0.0):
    return amplitude * numpy.sin(2 * math.pi * cycles * numpy.arange(FRAMES) / FRAMES + phase)


def write(path, channels, frames=FRAMES, clocks=768, garble=None):
    lines = [f"{frame} {channel} {channels[channel][frame]:.15e} {clocks}" for frame in range(frames) for channel in range(len(channels))]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_harmonic_alone():
    values = tone(CYCLES, AMPLITUDE) + tone(3 * CYCLES, AMPLITUDE * 1e-3, 0.4)
    assert model_sndr.sndr_db(values, CYCLES) == pytest.approx(60.0, abs=1e-6)


def test_noise_and_harmonic():
    noise = numpy.random.default_rng(7).normal(0.0, 100e-6, FRAMES)
    values = tone(CYCLES, AMPLITUDE) + tone(2 * CYCLES, 200e-6) + noise
    expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / (100e-6 ** 2 + 200e-6 ** 2 / 2))
    assert model_sndr.sndr_db(values, CYCLES) == pytest.approx(expected, abs=0.15)


def test_dc_is_not_counted():
    values = tone(CYCLES, AMPLITUDE) + tone(5 * CYCLES, AMPLITUDE * 1e-4)
    assert model_sndr.sndr_db(values + 0.1, CYCLES) == pytest.approx(model_sndr.sndr_db(values, CYCLES), abs=1e-6)


def test_nyquist_bin_has_its_full_power():
    values = tone(CYCLES, AMPLITUDE) + 1e-4 * (-1.0) ** numpy.arange(FRAMES)
    expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / 1e-8)
    assert model_sndr.sndr_db(values, CYCLES) == pytest.approx(expected, abs=1e-6)


def test_signal_must_be_in_its_bin():
    with pytest.raises(model_sndr.ConversionError):
        model_sndr.sndr_db(tone(CYCLES + 1, AMPLITUDE) + tone(CYCLES, 1e-3), CYCLES)


@pytest.mark.parametrize("order", [(60.0, 70.0), (70.0, 60.0)])
def test_each_channel_keeps_its_figure(tmp_path, capsys, order):
    channels = [tone(CYCLES, AMPLITUDE) + tone(3 * CYCLES, AMPLITUDE * 10 ** (-figure / 20)) for figure in order]
    channels.append(tone(CYCLES, AMPLITUDE) + tone(7 * CYCLES, AMPLITUDE * 1e-4))
    assert model_sndr.main([str(write(tmp_path / "conversions.txt", channels))]) == 0
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("sndr_db")]
    assert figures == pytest.approx([*order, 80.0], abs=1e-3)


@pytest.mark.parametrize("kind", ["missing", "garbled", "short", "order", "clocks"])
def test_bad_input_fails(tmp_path, kind):
    path = tmp_path / "conversions.txt"
    channels = [tone(CYCLES, AMPLITUDE) + tone(3 * CYCLES, 1e-4)] * 3
    if kind == "garbled":
        write(path, channels, garble=100)
    elif kind == "short":
        write(path, channels, frames=FRAMES - 1)
    elif kind == "order":
        write(path, channels)
        lines = path.read_text().split("\n")
        lines[30], lines[33] = lines[33], lines[30]
        path.write_text("\n".join(lines))
    elif kind == "clocks":
        write(path, channels)
        lines = path.read_text().split("\n")
        lines[5] = lines[5].rsplit(" ", 1)[0] + " 767"
        path.write_text("\n".join(lines))
    assert model_sndr.main([str(path)]) == 1


def test_four_channels_each_keep_their_figure(tmp_path, capsys):
    order = (60.0, 70.0, 65.0, 75.0)
    channels = [tone(CYCLES, AMPLITUDE) + tone(3 * CYCLES, AMPLITUDE * 10 ** (-figure / 20)) for figure in order]
    path = write(tmp_path / "conversions.txt", channels, clocks=576)
    assert model_sndr.main([str(path), "--channels", "4"]) == 0
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.split("\n") if line.startswith("sndr_db")]
    assert figures == pytest.approx(order, abs=1e-3)
    assert sorted(model_sndr.read(path, FRAMES, 4)) == [0, 1, 2, 3]


def test_channel_count_must_match_the_file(tmp_path):
    three = [tone(CYCLES, AMPLITUDE)] * 3
    four = [tone(CYCLES, AMPLITUDE)] * 4
    with pytest.raises(model_sndr.ConversionError, match="channel 3"):
        model_sndr.read(write(tmp_path / "four.txt", four), FRAMES)
    with pytest.raises(model_sndr.ConversionError, match="channel 3 has 0 conversions"):
        model_sndr.read(write(tmp_path / "three.txt", three), FRAMES, 4)
    assert model_sndr.main([str(tmp_path / "three.txt"), "--channels", "4"]) == 1
