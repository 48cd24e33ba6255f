import pytest

import plot_spectrum
from test_model_sndr import tone, write


def test_full_scale_sine_is_zero_dbfs():
    frequencies, level = plot_spectrum.spectrum_dbfs(tone(50, 0.6) + tone(400, 0.6 * 10 ** (-1 / 20)))
    assert frequencies[49] == pytest.approx(50.0) and frequencies[399] == pytest.approx(400.0)
    assert level[49] == pytest.approx(0.0, abs=1e-9)
    assert level[399] == pytest.approx(-1.0, abs=1e-9)


def test_plot_is_written(tmp_path):
    channels = [tone(50, 0.5) + tone(150, 1e-4)] * 3
    path = write(tmp_path / "conversions.txt", channels)
    assert plot_spectrum.main([str(path), str(tmp_path / "spectrum.png"), "--channel", "2"]) == 0
    assert (tmp_path / "spectrum.png").stat().st_size > 1000


def test_bad_input_fails(tmp_path):
    channels = [tone(50, 0.5)] * 3
    path = write(tmp_path / "conversions.txt", channels, frames=100)
    assert plot_spectrum.main([str(path), str(tmp_path / "spectrum.png")]) == 1
    assert not (tmp_path / "spectrum.png").exists()
