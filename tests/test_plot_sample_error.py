import pytest

import plot_sample_error

LOG = """characterisation: frame 0 (warm-up), channel 0: -0.6000 V held with an error of +0.1493 mV
characterisation: frame 1 (static), channel 0: -0.3000 V held with an error of +0.0731 mV
characterisation: frame 2 (static), channel 1: +0.6000 V held with an error of -0.1472 mV
characterisation: frame 6 (residue), channel 0: +0.6000 V held with an error of -0.2119 mV
channel 0 at +0.45 V, sampled-value error: transistors, extracted channels with schematic bias and mux -0.1089 mV, model -0.1072 mV
channel 2 at -0.54 V, sampled-value error: transistors +0.1328 mV, model +0.1345 mV
"""


def test_reads_levels_and_errors_of_the_static_frames_only():
    characterised, compared = plot_sample_error.points(LOG)
    assert characterised == [(-0.3, 0.0731), (0.6, -0.1472)]
    assert compared == [(0.45, -0.1089), (-0.54, 0.1328)]


def test_takes_the_transistor_figure_and_not_the_model_figure():
    _, compared = plot_sample_error.points(LOG)
    assert (0.45, -0.1072) not in compared


@pytest.mark.parametrize("text", ["", LOG.split("channel 0 at")[0], "channel 0: garbled\n"])
def test_a_log_without_both_kinds_of_line_fails(text):
    with pytest.raises(ValueError):
        plot_sample_error.points(text)
