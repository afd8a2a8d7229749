# ----------------------------------------------------------------------------
# test_model.py  known answers and refusals of the channel's model
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, blocks, chain, detector, fit, release, trim  # noqa: E402
from model.detector import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ============================================================================
# Detector
# ============================================================================

def test_first_window_carries_the_charge():
    time = chain.time_grid(20e-9, 1e-12)
    current = detector.current(time, 50e-15)
    assert np.trapezoid(current, time) == pytest.approx(50e-15, rel=1e-4)


def test_tail_fit_finds_the_three_time_constants():
    taus, error = detector.fit_tail()
    assert taus / detector.T0 == pytest.approx([1.2, 11, 120], rel=0.05)
    assert error < 0.05


# ============================================================================
# Known answers
# ============================================================================

def test_single_pole_enc_matches_closed_form():
    # Charge into Rf parallel Cf: white parallel noise gives ENC^2 = i_n^2 tau / 4, over q^2
    rf, cf, parallel = 60e3, 0.3e-12, 1e-24
    tau = rf * cf
    stage = chain.Stage(rf, (tau,))
    frequency = np.logspace(0, 12, 24001)
    variance = chain.integrate(frequency, parallel * np.abs(stage.response(frequency)) ** 2)
    per_electron = chain.ELECTRON / cf
    expected = math.sqrt(parallel * tau / 4) / chain.ELECTRON
    assert chain.enc_electrons(variance, per_electron) == pytest.approx(expected, rel=1e-3)


def test_cr_rc_crossing_matches_lambert_w():
    # A charge into tau/(C (1 + s tau)^2) gives (Q/C)(t/tau) exp(-t/tau), the CR-RC pulse
    tau, charge, c = 10e-9, 1e-15, 1e-12
    stage = chain.Stage(tau / c, (tau, tau))
    time = chain.time_grid(200e-9, 0.01e-9)
    # a triangle two steps wide, centred one step in, carries the charge
    step = time[1]
    pulse = np.zeros_like(time)
    pulse[1] = charge / step
    output = chain.response(stage, time, pulse)
    height, at = chain.peak(time, output)
    assert at - step == pytest.approx(tau, rel=0.01)
    assert height == pytest.approx(charge / c / math.e, rel=1e-3)
    analytic = -tau * lambertw(-0.3 / math.e, 0).real
    assert chain.crossing(time, output, 0.3 * height) - step == pytest.approx(analytic, rel=1e-3)


def test_response_of_one_pole_to_a_step():
    stage = chain.Stage(2.0, (5e-9,))
    time = chain.time_grid(50e-9, 0.05e-9)
    output = chain.response(stage, time, np.ones_like(time))
    assert output == pytest.approx(2.0 * (1 - np.exp(-time / 5e-9)), abs=1e-4)


def test_fit_recovers_poles_and_zero():
    truth = chain.Stage(-0.7, (11e-9, 3e-9, 0.5e-9), 45e-9)
    frequency = np.logspace(3, 9, 121)
    fitted, error = fit.fit_stage(frequency, truth.response(frequency), bench.SHAPER_GUESS, 1e4, 1e8)
    assert fitted.gain == pytest.approx(-0.7, rel=1e-4)
    assert fitted.zero == pytest.approx(45e-9, rel=1e-3)
    assert fitted.poles == pytest.approx((11e-9, 3e-9, 0.5e-9), rel=1e-2)
    assert error < 1e-3


def test_noise_fit_recovers_series_parallel_and_input_c():
    truth = chain.InputNoise(series_white=1e-18, series_flicker=1e-12, parallel=3e-25, input_c=1e-12)
    frequency = np.logspace(3, 9, 61)
    first, second = detector.detector_c(10e-12), detector.detector_c(20e-12)
    noise, flicker, error = fit.fit_input_noise(
        frequency, truth.current_density(frequency, first), truth.current_density(frequency, second),
        first, second, 1e3, 3e8)
    assert noise.input_c == pytest.approx(1e-12, rel=1e-3)
    assert noise.series_white == pytest.approx(1e-18, rel=1e-3)
    assert noise.parallel == pytest.approx(3e-25, rel=1e-3)
    assert flicker == pytest.approx(0, abs=1e-24)


def test_rice_chance_falls_with_the_window():
    wide = release.refire_chance(0.5e-3, 1e5, 1e3, 3e-3)
    narrow = release.refire_chance(0.5e-3, 1e5, 1e3, 1e-3)
    held = release.refire_chance(0.5e-3, 1e5, 1e3, 1e-3, hold=1e-6)
    assert wide < narrow
    assert held < narrow
    # no window: half the crossings expected of a level that the mean leaves
    assert release.refire_chance(1.0, 1.0, 1.0, 0.0) == pytest.approx(1 / (2 * math.sqrt(2 * math.pi)))


# ============================================================================
# Trim search
# ============================================================================

def test_search_rounds_to_the_nearest_code_without_noise():
    weights = 2.0 ** np.arange(6)
    generator = np.random.default_rng(1)
    for offset, code in ((20.4, 20), (20.6, 21), (0.2, 0), (62.7, 63)):
        assert trim.search(np.array([offset]), weights, 0.0, generator)[0] == code


def test_vote_noise_spreads_the_decision():
    sigma = trim.decision_sigma(1.0)
    # sixteen independent samples on half occupancy: about sqrt(pi/2)/4
    assert sigma == pytest.approx(math.sqrt(math.pi / 2) / 4, rel=0.15)


# ============================================================================
# Caught errors
# ============================================================================

def test_gain_off_by_two_is_caught():
    assert bench.error_pct(2 * 1336.0, 1336.0) == pytest.approx(100)
    assert bench.error_pct(1336.0, 2 * 1336.0) == pytest.approx(50)
    assert bench.error_pct(1336.0 / 2, 1336.0) > 15


def test_model_enc_follows_a_doubled_gain_only_in_the_noise():
    # A stage whose gain doubles raises the noise and the peak alike: ENC stays
    stage = chain.Stage(57e3, (20e-9, 2e-9))
    doubled = chain.Stage(114e3, (20e-9, 2e-9))
    frequency = np.logspace(3, 10, 701)
    time = chain.time_grid(300e-9)
    current = detector.current(time, 10e-15)
    results = []
    for gain_stage in (stage, doubled):
        variance = chain.integrate(frequency, 1e-24 * np.abs(gain_stage.response(frequency)) ** 2)
        height, _ = chain.peak(time, chain.response(gain_stage, time, current))
        results.append(chain.enc_electrons(variance, height / (10e-15 / chain.ELECTRON)))
    assert results[0] == pytest.approx(results[1], rel=1e-9)


def test_swapped_sign_is_refused():
    inverted = chain.Stage(-57e3 * 0.68, (20e-9, 2e-9, 11e-9, 4e-9), 45e-9)
    with pytest.raises(ModelError, match="sign"):
        bench.pulse(chain.Stage(57e3 * 0.68, (20e-9, 2e-9, 11e-9, 4e-9), 45e-9), 10e-15, 100e-9)
    bench.pulse(inverted, 10e-15, 100e-9)


def test_swapped_dac_step_is_refused():
    steps = {32: 0.0, 33: 1e-4, 34: 2e-4, 36: 4e-4, 40: 8e-4, 48: 16e-4, 0: 32e-4}
    with pytest.raises(ModelError, match="raise"):
        trim.bit_weights(steps)


@pytest.mark.parametrize("values", [[3.0, 9.5, 4.0], [9.5, 4.0, 3.0], [4.0, 3.0, 9.5]])
def test_spread_in_any_order(values):
    assert bench.spread(values) == pytest.approx(6.5)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_in_both_orders(order):
    time = np.arange(5.0)
    values = np.array([0.0, 2.0, 7.0, 3.0, 1.0])[::order]
    assert chain.peak(time, values) == (7.0, 2.0)


# ============================================================================
# Refused input
# ============================================================================

def test_missing_block_output_is_refused(tmp_path):
    with pytest.raises(blocks.measure.MeasureError, match="no such file"):
        blocks.read_complex(tmp_path / "front_ac.txt", 2)


def test_garbled_block_output_is_refused():
    with pytest.raises(blocks.measure.MeasureError):
        blocks.read_complex(CASES / "wrdata_garbled.txt", 1)


def test_unusable_response_is_refused():
    frequency = np.logspace(3, 9, 61)
    response = np.full(frequency.shape, np.nan, dtype=complex)
    with pytest.raises(ModelError):
        fit.fit_stage(frequency, response, bench.SHAPER_GUESS, 1e4, 1e8)


def test_noise_that_ignores_the_detector_is_refused():
    frequency = np.logspace(3, 9, 61)
    flat = np.full(frequency.shape, 1e-24)
    with pytest.raises(ModelError, match="grow"):
        fit.fit_input_noise(frequency, flat, flat, 9.8e-12, 19e-12, 1e3, 3e8)


def test_uneven_time_grid_is_refused():
    stage = chain.Stage(1.0, (1e-9,))
    with pytest.raises(ModelError, match="equal steps"):
        chain.response(stage, np.array([0.0, 1e-9, 3e-9]), np.ones(3))


# ============================================================================
# Dispersion
# ============================================================================

def synthetic_run(folder, samples=12):
    from model import dispersion
    for corner in dispersion.CORNERS:
        (folder / "trim" / corner).mkdir(parents=True)
        (folder / "trim" / corner / "command.log").write_text(
            "range_fc = 14.5\npre_offset_fc = 0.1\n")
        (folder / "model" / corner).mkdir(parents=True)
        (folder / "model" / corner / "command.log").write_text(
            "noise_mv = 0.47\ngain_transistor_mv_fc = 2.2\n")
    generator = np.random.default_rng(3)
    for index in range(samples):
        path = folder / "trim" / f"tt_sample_{index}"
        path.mkdir()
        (path / "command.log").write_text(
            f"pre_offset_fc = {generator.normal(0, 1.8):.4f}\nhyst_width_fc = 1.3\n"
            f"offset_fc = 0.1\noffset_held_fc = 0.3\nlsb_fc = {0.23 * (1 + 0.02 * generator.normal()):.5f}\n")


def test_dispersion_over_many_channels(tmp_path):
    from model import dispersion
    synthetic_run(tmp_path)
    corners, samples = dispersion.read_run(tmp_path)
    result = dispersion.simulate(corners, samples, channels=10000)
    assert np.quantile(np.abs(result["left"]), 0.99865) < 0.5
    assert all(share < 0.01 for share in result["saturated"].values())


def test_dispersion_refuses_a_missing_run(tmp_path):
    from model import dispersion
    assert dispersion.main(["--run", str(tmp_path / "nowhere")]) == 1


def test_dispersion_refuses_a_garbled_log(tmp_path):
    from model import dispersion
    synthetic_run(tmp_path)
    (tmp_path / "trim" / "tt" / "command.log").write_text("range_fc = fourteen\n")
    assert dispersion.main(["--run", str(tmp_path)]) == 1
