import numpy as np
import pytest

from pllmeas.charge import integral, slot_charges
from pllmeas.waves import MeasureError


def test_integral_of_constant():
    time = np.linspace(0, 4, 9)
    assert integral(time, np.full(9, 2.0), 1.0, 3.0) == pytest.approx(4.0)


def test_integral_interpolates_ends_between_samples():
    time = np.linspace(0, 2, 5)
    assert integral(time, time, 0.3, 1.7) == pytest.approx((1.7**2 - 0.3**2) / 2)


def test_integral_keeps_sign():
    time = np.linspace(0, 1, 11)
    assert integral(time, -3 * np.ones(11), 0, 1) == pytest.approx(-3.0)


def test_slot_charges_in_order():
    time = np.linspace(0, 4, 4001)
    current = np.where((time > 1.2) & (time < 1.5), 1.0, 0.0)
    current += np.where((time > 2.1) & (time < 2.3), -2.0, 0.0)
    charges = slot_charges(time, current, 1.0, 0, 4)
    assert charges == pytest.approx([0.0, 0.3, -0.4, 0.0], abs=2e-3)


def test_slot_charges_from_later_slot():
    time = np.linspace(0, 4, 4001)
    current = np.where(time < 2, 0.0, 1.0 + time)
    charges = slot_charges(time, current, 1.0, 2, 2)
    assert charges == pytest.approx([3.5, 4.5], abs=1e-3)


def test_slot_beyond_waveform_raises():
    time = np.linspace(0, 3, 31)
    with pytest.raises(MeasureError):
        slot_charges(time, np.ones(31), 1.0, 2, 2)


def test_bad_inputs_raise():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        integral(time, np.ones(10), 0, 1)
    with pytest.raises(MeasureError):
        integral(time, np.ones(11), 0.5, 0.5)
    with pytest.raises(MeasureError):
        slot_charges(time, np.ones(11), 0.1, 0, 0)
    with pytest.raises(MeasureError):
        integral([0.0], [1.0], 0, 1)
