import numpy as np
import pytest

from pllmeas.pump import detector_slope, fit_qsweep, read_points
from pllmeas.waves import MeasureError


def test_read_points_in_order():
    text = "noise\nqsweep_point -1.5 2e-15\nqsweep_detector 1 -1.5e-13\nqsweep_point 0.25 -3e-15\n"
    assert read_points(text, "qsweep_point") == [(-1.5, 2e-15), (0.25, -3e-15)]
    assert read_points(text, "qsweep_detector") == [(1.0, -1.5e-13)]


def test_read_points_garbled_fails():
    with pytest.raises(MeasureError):
        read_points("qsweep_point 0.5\n", "qsweep_point")
    with pytest.raises(MeasureError):
        read_points("qsweep_point 0.5 abc\n", "qsweep_point")


def test_detector_slope_keeps_sign_in_both_orders():
    assert detector_slope([(-1.0, 150e-15), (1.0, -150e-15)]) == pytest.approx(-150e-15, rel=1e-9)
    assert detector_slope([(1.0, -150e-15), (-1.0, 150e-15)]) == pytest.approx(-150e-15, rel=1e-9)


def test_detector_slope_needs_both_runs():
    with pytest.raises(MeasureError):
        detector_slope([(1.0, -150e-15)])


def test_fit_recovers_known_parts():
    q = np.linspace(-2, 2, 17)
    bump = np.where(q == 0.5, 1e-15, 0.0)
    charge = 2e-15 - 3e-15 * q + 4e-15 * np.abs(q) + bump
    fit = fit_qsweep(q, charge, -150e-15)
    assert fit["linear"] == pytest.approx(-3e-15, abs=0.2e-15)
    assert fit["absolute"] == pytest.approx(4e-15, abs=0.2e-15)
    assert fit["gain"] == pytest.approx(1 - 3e-15 / 150e-15, abs=2e-3)
    assert np.argmax(fit["residual"]) == list(q).index(0.5)
    assert fit["residual"][list(q).index(0.5)] == pytest.approx(1e-15, abs=0.2e-15)


def test_fit_gain_above_one_when_dad_sources_more():
    q = np.linspace(-2, 2, 9)
    charge = 0.1 * 150e-15 * q
    assert fit_qsweep(q, charge, -150e-15)["gain"] == pytest.approx(1.1)


def test_fit_rejects_one_sided_or_short_input():
    with pytest.raises(MeasureError):
        fit_qsweep([0.1, 0.2, 0.3, 0.4, 0.5], [0, 0, 0, 0, 0], -1.0)
    with pytest.raises(MeasureError):
        fit_qsweep([-1, 1], [0, 0], -1.0)
