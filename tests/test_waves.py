import numpy as np
import pytest

from pllmeas.waves import MeasureError, crossings, duty_cycle, frequency, read_wrdata


def square(freq=617.28e6, duty=0.5, cycles=40, points=200):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    phase = (time * freq) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_frequency_of_known_square():
    time, value = square()
    assert frequency(time, value, 0.9) == pytest.approx(617.28e6, rel=1e-3)


def test_duty_of_known_square_both_ways():
    time, value = square(duty=0.3)
    assert duty_cycle(time, value, 0.9) == pytest.approx(0.3, abs=0.01)
    assert duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=0.01)


def test_falling_crossings_are_not_rising():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    assert np.allclose(crossings(time, value, 1.0, True), [0.5, 2.5])
    assert np.allclose(crossings(time, value, 1.0, False), [1.5])


def test_too_few_edges_raises():
    time, value = square(cycles=1)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9)


def test_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "w.data"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    waves = read_wrdata(path, ["a", "b"])
    assert np.allclose(waves["b"], time * 3)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.data", ["a"])
    bad = tmp_path / "bad.data"
    bad.write_text("0 1\n1 x\n")
    with pytest.raises(MeasureError):
        read_wrdata(bad, ["a"])
    short = tmp_path / "short.data"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(MeasureError):
        read_wrdata(short, ["a"])
