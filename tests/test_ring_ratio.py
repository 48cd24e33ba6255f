import numpy
import pytest

import ring_ratio
from waveforms import write

KICK = 50e-9
STEP = -1.7e-3
RING = 150e6  # damped ring frequency, Hz


def second_order(time, damping, ring=RING):
    """Unit step response of a second-order loop with the given damping and damped ring frequency."""
    omega = 2 * numpy.pi * ring
    decay = damping * omega / numpy.sqrt(1 - damping**2) if damping < 1 else None
    if decay is None:
        slow, fast = omega * (damping - numpy.sqrt(damping**2 - 1)), omega * (damping + numpy.sqrt(damping**2 - 1))
        return 1 - (fast * numpy.exp(-slow * time) - slow * numpy.exp(-fast * time)) / (fast - slow)
    return 1 - numpy.exp(-decay * time) * (numpy.cos(omega * time) + decay / omega * numpy.sin(omega * time))


def spike(time, height, rise=0.1e-9, fall=0.3e-9):
    shape = numpy.exp(-time / fall) - numpy.exp(-time / rise)
    return height * shape / shape.max()


def make(path, after, sign=1, length=150e-9, drop=None, garble=False):
    """A run of the bench: flat before the kick, then STEP times the given response of the time since the kick."""
    time = numpy.arange(0, KICK + length, 0.05e-9)
    since = numpy.maximum(time - KICK, 0)
    output = sign * numpy.where(time < KICK, 0.0, STEP * after(since))
    columns = {"time": time, "output": output, "kick": KICK + 0 * time}
    return write(path, columns, drop, 300 if garble else None)


def ratio(capsys):
    lines = [line for line in capsys.readouterr().out.split("\n") if line.startswith("ring_ratio_pct")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def expected(damping):
    return 100 * numpy.exp(-numpy.pi * damping / numpy.sqrt(1 - damping**2))


@pytest.mark.parametrize("sign", [1, -1])
def test_sixty_degree_damping_reads_its_ring(tmp_path, capsys, sign):
    path = make(tmp_path / "ring.dat", lambda t: second_order(t, 0.614), sign)
    assert ring_ratio.main(["x", str(path)]) == 0
    assert ratio(capsys) == pytest.approx(8.7, abs=0.05)


@pytest.mark.parametrize("damping", [0.45, 0.75])
def test_ratio_follows_the_damping(tmp_path, capsys, damping):
    path = make(tmp_path / "ring.dat", lambda t: second_order(t, damping))
    assert ring_ratio.main(["x", str(path)]) == 0
    assert ratio(capsys) == pytest.approx(expected(damping), rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_overdamped_response_reads_zero(tmp_path, capsys, sign):
    path = make(tmp_path / "ring.dat", lambda t: second_order(t, 1.5), sign)
    assert ring_ratio.main(["x", str(path)]) == 0
    assert ratio(capsys) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_only_tail_reads_zero(tmp_path, capsys, sign):
    def after(t):
        return 1 - numpy.exp(-t / 2e-9) + numpy.random.default_rng(7).uniform(-1e-3, 1e-3, len(t)) * (t > 0)
    path = make(tmp_path / "ring.dat", after, sign)
    assert ring_ratio.main(["x", str(path)]) == 0
    assert ratio(capsys) == 0


@pytest.mark.parametrize("overshoot, reading", [(0.9, 0.0), (1.2, 1.2)])
def test_a_swing_under_one_percent_of_the_step_reads_zero(tmp_path, capsys, overshoot, reading):
    logarithm = numpy.log(overshoot / 100)
    damping = -logarithm / numpy.sqrt(numpy.pi**2 + logarithm**2)
    path = make(tmp_path / "ring.dat", lambda t: second_order(t, damping))
    assert ring_ratio.main(["x", str(path)]) == 0
    assert ratio(capsys) == pytest.approx(reading, abs=0.02)


def test_a_later_swing_larger_than_the_first_fails(tmp_path):
    def after(t):
        return 1 - numpy.exp(-t / 0.5e-9) + spike(numpy.maximum(t - 5e-9, 0), 0.005) - spike(numpy.maximum(t - 9e-9, 0), 0.03)
    path = make(tmp_path / "ring.dat", after)
    assert ring_ratio.main(["x", str(path)]) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_feedthrough_spike_ahead_of_a_ring(tmp_path, capsys, sign):
    """The spike goes the wrong way, as the kick through the hold pair does, and is printed apart."""
    path = make(tmp_path / "ring.dat", lambda t: second_order(t, 0.614) - spike(t, 3.5), sign)
    assert ring_ratio.main(["x", str(path)]) == 0
    out = capsys.readouterr().out
    feedthrough = [line for line in out.split("\n") if line.startswith("feedthrough")]
    assert len(feedthrough) == 1
    height = float(feedthrough[0].split()[1])
    assert height == pytest.approx(-sign * STEP * 1e3 * 4.5, rel=0.03)
    figure = float(out.split("ring_ratio_pct =")[1])
    assert figure == pytest.approx(8.7, abs=0.1)


def test_largest_excursion_after_a_smaller_one(tmp_path, capsys):
    """A small spike past the final value comes first; the ring is read after the larger one that follows."""
    def after(t):
        return second_order(t, 0.614) + spike(t, 2.0, 0.05e-9, 0.1e-9) - spike(numpy.maximum(t - 0.6e-9, 0), 3.5)
    path = make(tmp_path / "ring.dat", after)
    assert ring_ratio.main(["x", str(path)]) == 0
    out = capsys.readouterr().out
    assert len([line for line in out.split("\n") if line.startswith("feedthrough")]) == 3
    assert float(out.split("ring_ratio_pct =")[1]) == pytest.approx(8.7, abs=0.1)


def test_extrema_that_are_no_half_period_apart_fail(tmp_path):
    """A slow tail on the side of the largest excursion carries the second swing away from the ring."""
    path = make(tmp_path / "ring.dat", lambda t: second_order(t, 0.6) - 0.1 * numpy.exp(-t / 5e-9) * (1 - numpy.exp(-t / 1e-9)))
    assert ring_ratio.main(["x", str(path)]) == 1


@pytest.mark.parametrize("fault", ["missing", "garbled", "no kick", "no output", "short", "unsettled", "no step"])
def test_bad_input_fails(tmp_path, fault):
    path = tmp_path / "ring.dat"
    if fault == "missing":
        pass
    elif fault == "garbled":
        make(path, lambda t: second_order(t, 0.614), garble=True)
    elif fault == "no kick":
        make(path, lambda t: second_order(t, 0.614), drop="kick")
    elif fault == "no output":
        make(path, lambda t: second_order(t, 0.614), drop="output")
    elif fault == "short":
        make(path, lambda t: second_order(t, 0.614), length=30e-9)
    elif fault == "unsettled":
        make(path, lambda t: second_order(t, 0.614) + t / 1e-6)
    else:
        make(path, lambda t: spike(t, 3.5))
    assert ring_ratio.main(["x", str(path)]) == 1
