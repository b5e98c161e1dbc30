import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise  # noqa: E402
from pllmeas import params as paramfile  # noqa: E402
from pllmeas.waves import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
FILTER = dict(cs=2e-12, c2=3.4e-12, r1=3.0e3, c1=266e-12, r3=10.0, c3=1e-15)


def continuous_margin(icp_fref, k, cs, c2, r1, c1):
    """Crossover and margin of Icp*fref*k*Z(s)/s with Z the R1-C1 zero and Cs + C2 pole."""
    shunt = cs + c2
    gain = icp_fref * k / (c1 + shunt)
    zero = r1 * c1
    pole = r1 * c1 * shunt / (c1 + shunt)
    low, high = 1e4, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        omega = 2 * math.pi * middle
        size = gain * math.hypot(1, omega * zero) / (omega**2 * math.hypot(1, omega * pole))
        low, high = (middle, high) if size > 1 else (low, middle)
    omega = 2 * math.pi * low
    return low, math.degrees(math.atan(omega * zero) - math.atan(omega * pole))


def test_fast_sampling_matches_the_continuous_loop():
    # a reference 100 times faster with 100 times less current keeps Icp*fref and loses the sampling
    loop = noise.Loop(icp=1e-6, k=0.5, fvco=1e12, fref=5e9, share_ron=1.0, **FILTER)
    crossover, margin = continuous_margin(1e-6 * 5e9, 0.5, 2e-12, 3.4e-12, 3.0e3, 266e-12)
    figures = loop.margins()
    assert figures["crossover"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_double_pump_current_moves_the_crossover():
    base = noise.Loop(icp=100e-6, k=0.5, fvco=617e6, fref=50e6, share_ron=200.0, **FILTER).margins()
    double = noise.Loop(icp=200e-6, k=0.5, fvco=617e6, fref=50e6, share_ron=200.0, **FILTER).margins()
    assert double["crossover"] / base["crossover"] == pytest.approx(1.8, abs=0.25)
    assert double["bw"] > 1.5 * base["bw"]


def test_window_nodes_take_their_share_of_the_pump_charge():
    halved = noise.Loop(icp=50e-6, k=0.5, fvco=617e6, fref=50e6, share_ron=200.0, **FILTER).margins()
    shared = noise.Loop(icp=100e-6, k=0.5, fvco=617e6, fref=50e6, share_ron=200.0, window_cap=FILTER["cs"],
                        **FILTER).margins()
    assert shared["crossover"] == pytest.approx(halved["crossover"], rel=1e-6)
    assert shared["pm_deg"] == pytest.approx(halved["pm_deg"], abs=1e-6)


def test_sampling_costs_half_a_reference_period_of_phase():
    loop = noise.Loop(icp=100e-6, k=0.5, fvco=617e6, fref=50e6, share_ron=1.0, **FILTER)
    figures = loop.margins()
    _, margin = continuous_margin(100e-6 * 50e6, 0.5, 2e-12, 3.4e-12, 3.0e3, 266e-12)
    delay = 360 * figures["crossover"] / 50e6 / 2
    assert figures["pm_deg"] == pytest.approx(margin - delay, abs=1.5)
    assert figures["pm_deg"] < margin - 0.5 * delay


def test_wrong_loop_sign_has_no_margin():
    loop = noise.Loop(icp=-100e-6, k=0.5, fvco=617e6, fref=50e6, share_ron=200.0, **FILTER)
    assert loop.margins()["pm_deg"] < 0


def test_pump_noise_reads_as_charge_over_icp():
    # 1e-21 A^2/Hz for 1 ns a cycle: each cycle's charge has a variance of 5e-31 C^2, an error of
    # 5e-23 s^2 at 100 uA, spread as 2 * 5e-23 / 50 MHz over the band
    density = noise.charge_density(1e-21, 1e-9, 100e-6, 50e6)
    assert density == pytest.approx(2 * (1e-21 / 2 * 1e-9) / (100e-6)**2 / 50e6, rel=1e-9)
    assert density == pytest.approx(2e-30, rel=1e-9)


def test_white_density_integrates_to_its_width():
    freqs = np.linspace(10e3, 25e6, 1001)
    assert noise.integrate(freqs, np.full(freqs.size, 4e-30)) == pytest.approx(math.sqrt(4e-30 * (25e6 - 10e3)), rel=1e-9)


def test_periodogram_of_white_samples():
    rng = np.random.default_rng(5)
    samples = rng.normal(0, 2e-12, 1 << 15)
    density = noise.periodogram(samples, 50e6, np.linspace(1e6, 20e6, 50))
    assert np.mean(density) == pytest.approx(2 * (2e-12)**2 / 50e6, rel=0.1)


def write_record(path, cycles=4096, amplitude=1e-12, header="time phase_error q gain band vctrl vco_error locked"):
    time = np.arange(cycles) / 50e6
    error = amplitude * np.sin(2 * np.pi * 1e6 * time) + 3e-9 + 1e-6 * time
    rows = [f"{t:.9e} 0 0 16 4 0.9 {e:.6e} {int(i > 100)}" for i, (t, e) in enumerate(zip(time, error))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_record_tone_gives_its_rms(tmp_path):
    # a 1 MHz tone of 1 ps amplitude is 0.707 ps rms, once the offset and drift are removed
    freqs = np.logspace(4, math.log10(25e6), 4000)
    density = noise.record_density(write_record(tmp_path / "r.txt"), freqs)
    assert noise.integrate(freqs, density) == pytest.approx(1e-12 / math.sqrt(2), rel=0.1)


def test_record_without_its_columns_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.record_density(write_record(tmp_path / "r.txt", header="time phase_error q"), np.array([1e5, 1e6]))
    with pytest.raises(MeasureError):
        noise.record_density(tmp_path / "missing.txt", np.array([1e5, 1e6]))


def test_record_with_text_fails(tmp_path):
    path = write_record(tmp_path / "r.txt")
    path.write_text(path.read_text().replace("16 4", "sixteen 4", 1))
    with pytest.raises(MeasureError):
        noise.record_density(path, np.array([1e5, 1e6]))


def feed_lines(band, vctrl, tau, cin=0.0):
    """The feed's response as a single pole of time constant tau, with a transconductance of
    0.5 mS, and an input capacitance cin."""
    lines = []
    for freq in np.logspace(4, 8, 41):
        response = -0.5e-3 / (1 + 2j * np.pi * freq * tau)
        lines.append(f"feed_ac {band} {vctrl:.4f} {freq:.6e} {response.real:.6e} {response.imag:.6e} "
                     f"0 {2 * np.pi * freq * cin:.6e}")
    return lines


def curve_params(tmp_path, k_by_band, bottoms=None, tau=0.0, cin=0.0):
    """Bands of f = f0 exp(k (v - 0.55)), each starting at its own f0."""
    lines = ["corner tt", "vdd 1.8", "temp 27", "fref 50e6"]
    bottoms = bottoms or {0: 420e6, 1: 520e6, 2: 650e6}
    for band, k in k_by_band.items():
        for vctrl in np.linspace(0.55, 1.25, 8):
            lines.append(f"osc {band} {vctrl:.4f} {bottoms[band] * math.exp(k * (vctrl - 0.55)):.6e}")
        for vctrl in (0.55, 1.25):
            lines += feed_lines(band, vctrl, tau, cin)
    for vpump in (0.55, 1.25):
        lines.append(f"pump 16 {vpump} 100e-6 100e-6")
    lines += ["cs 2e-12", "r1 3e3", "c1 266e-12", "c2 3.4e-12", "r3 10e3", "c3 1.1e-12", "share_ron 200",
              "window_cap 0"]
    path = tmp_path / "p.txt"
    path.write_text("\n".join(lines) + "\n")
    return paramfile.read(path)


def test_lock_point_reads_the_curve(tmp_path):
    params = curve_params(tmp_path, {0: 0.5, 1: 0.5, 2: 0.5})
    band, vctrl, k = noise.lock_point(noise.curves(params), 617.28e6)
    assert band == 1
    assert vctrl == pytest.approx(0.55 + math.log(617.28 / 520) / 0.5, abs=2e-3)
    assert k == pytest.approx(0.5, rel=0.01)


def test_feed_pole_is_fitted_and_costs_its_phase_at_crossover(tmp_path):
    params = curve_params(tmp_path, {0: 0.5, 1: 0.5, 2: 0.5}, tau=8e-9)
    assert noise.tuning_lag(params, 1, 0.8) == pytest.approx(8e-9, rel=0.01)
    _, _, _, _, lagged = noise.loop_cases(params)[1]
    plain = noise.Loop(**{**lagged.__dict__, "lag": 0.0}).margins()
    figures = lagged.margins()
    cost = math.degrees(math.atan(2 * math.pi * plain["crossover"] * 8e-9))
    assert plain["pm_deg"] - figures["pm_deg"] == pytest.approx(cost, abs=0.6)


def test_feed_input_adds_to_the_third_pole_capacitor(tmp_path):
    params = curve_params(tmp_path, {0: 0.5, 1: 0.5, 2: 0.5}, cin=0.1e-12)
    assert noise.feed_input_cap(params, 1, 0.8) == pytest.approx(0.1e-12, rel=1e-3)
    _, _, _, _, loop = noise.loop_cases(params)[1]
    assert loop.c3 == pytest.approx(1.2e-12, rel=1e-3)


@pytest.mark.parametrize("gains", [(0.3, 0.6), (0.6, 0.3)])
def test_window_end_takes_the_worst_band_in_either_order(tmp_path, gains):
    # both bands start inside 500 to 800 MHz; the smaller k lies further from 2 MHz
    params = curve_params(tmp_path, {0: gains[0], 1: gains[1]}, bottoms={0: 520e6, 1: 600e6})
    low = noise.window_cases(params)[0]
    assert low[0] == "window low"
    assert low[1] == (0 if gains[0] < gains[1] else 1)
    assert low[4].k == pytest.approx(0.3, rel=0.02)


def test_ring_density_from_a_flat_sensitivity(tmp_path):
    """Eight nodes of white current noise S with a constant ISF h give 8 h^2 S / (2 pi f)^2."""
    fvco = 617e6
    rows = {"isf": [], "ring_noise": [], "feed_gain": [(fvco, 0.0)], "feed_noise": []}
    for phase in np.linspace(0, 1, 8, endpoint=False):
        rows["isf"].append((fvco, phase, 2e3))
        for freq in (1e3, 1e6, 1e9, 1e10):
            rows["ring_noise"].append((fvco, phase, freq, 1e-24))
    for freq in (1e3, 1e10):
        rows["feed_noise"].append((fvco, freq, 1e-24))
    params = paramfile.Params(rows)
    freqs = np.array([1e5, 1e6])
    ring, feed = noise.oscillator_density(params, fvco, freqs)
    assert ring == pytest.approx(8 * 2e3**2 * 1e-24 / (2 * np.pi * freqs)**2, rel=1e-6)
    assert np.all(feed == 0)


@pytest.mark.parametrize("text", ["fref fifty\n", "frequency 50e6\n", "fref 50e6\nfref 40e6\n", "hold_ron pump 1e3\n",
                                  "window_charge 1e-14\n", "window_cap 1e-13\nwindow_cap 2e-13\n"])
def test_parameter_file_rejects_garbage(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        paramfile.read(path)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("\n".join(["corner ss", paramfile.line("fref", 50e6), paramfile.line("hold_ron", "zero", 1e3),
                               paramfile.line("osc", 3, 0.9, 6.1e8), paramfile.line("window_cap", 6e-13),
                               paramfile.line("window_charge", 1.2e-14, -8e-15)]) + "\n")
    params = paramfile.read(path)
    assert params["corner"] == "ss"
    assert params.value("fref") == 50e6
    assert params.value("hold_ron_zero") == 1e3
    assert params.table("osc") == [(3.0, 0.9, 6.1e8)]
    assert params.value("window_cap") == 6e-13
    assert params.table("window_charge") == [(1.2e-14, -8e-15)]



@pytest.mark.parametrize("key", ["window_cap", "feed_ac"])
def test_loop_needs_each_measured_part(tmp_path, key):
    curve_params(tmp_path, {0: 0.5})
    path = tmp_path / "p.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(key)))
    with pytest.raises(MeasureError):
        noise.loop_cases(paramfile.read(path))
