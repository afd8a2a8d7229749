#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py  the model at one corner against the transistors
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, chain, detector, fit, release, trim  # noqa: E402
from model.detector import ModelError  # noqa: E402

# ============================================================================
# Settings
# ============================================================================

# The poles and zero are fitted up to 100 MHz, where SO's signal and most of
# its noise lie. Wider bands bend the few-pole forms towards the loops'
# parasitic poles and raised the model's ENC by up to 11% at tt.
FIT_LOW = 1e4
FIT_HIGH = 1e8
NOISE_HIGH = 3e8
PREAMP_GUESS = chain.Stage(57e3, (20e-9, 2e-9))
SHAPER_GUESS = chain.Stage(-0.68, (11e-9, 2e-9, 1.8e-9), 45e-9)
RISE_POLE = 1

GAIN_CHARGE = 10e-15
THRESHOLD_CHARGE = 2e-15
WALK_CHARGES = (5e-15, 10e-15, 20e-15, 50e-15, 100e-15, 200e-15, 500e-15)
WALK_SPAN = 45e-9
TAIL_CHARGE = 100e-15
TAIL_AT = 100e-9
LONG_CHARGES = (100e-15, 500e-15)
LONG_SPAN = 20e-6

# Smallest hysteresis window of the 30 mismatch samples at tt in make signoff,
# and the shortest re-arm of the one-shot over the corners (design note 3.11)
NARROW_WINDOW_FC = 0.79
SHORTEST_REARM = 0.78e-6
# The design's own bound on a second OUT pulse per hit
SECOND_PULSE_LIMIT = 1e-3

# Tube capacitances for the datasheet's ENC curve
DETECTOR_SWEEP = (2e-12, 5e-12, 10e-12, 15e-12, 20e-12, 30e-12)

OFFSET_DRAWS = 20000
SEED = 1


# ============================================================================
# Front end: ENC
# ============================================================================

def front_end(folder, header):
    front = blocks.front(folder, header)
    shaper = blocks.shaper(folder, header, front["po_v"])
    frequency = front["frequency"]
    preamp, preamp_error = fit.fit_stage(frequency, front["in_to_po"], PREAMP_GUESS, FIT_LOW, FIT_HIGH)
    pole_zero, shaper_error = fit.fit_stage(frequency, shaper["po_to_so"], SHAPER_GUESS, FIT_LOW, FIT_HIGH)
    noise, parallel_flicker, noise_error = fit.fit_input_noise(
        frequency, front["input_noise"], front["input_noise_extra"],
        detector.detector_c(), detector.detector_c(detector.TUBE_C + blocks.EXTRA_TUBE_C),
        blocks.FREQUENCY_LOW, NOISE_HIGH)
    return {
        "vbl_v": front["vbl_v"],
        "preamp": preamp,
        "pole_zero": pole_zero,
        "noise": noise,
        "parallel_flicker": parallel_flicker,
        "shaper_noise": (frequency, shaper["input_noise"]),
        "fit_errors": (preamp_error, shaper_error, noise_error),
    }


def whole_chain(front, tube_c=detector.TUBE_C):
    """IN to SO, with the preamplifier's rise for the tube's capacitance."""
    preamp = chain.with_detector(front["preamp"], front["noise"].input_c, detector.detector_c(tube_c),
                                 detector.detector_c(), RISE_POLE)
    return chain.cascade(preamp, front["pole_zero"])


def so_noise(front, frequency, tube_c=detector.TUBE_C):
    """SO's noise density: the input's noise through the chain, and the shaper's own."""
    detector_c = detector.detector_c(tube_c)
    whole = whole_chain(front, tube_c)
    at_input = front["noise"].current_density(frequency, detector_c) + front["parallel_flicker"] / frequency
    shaper_frequency, shaper_density = front["shaper_noise"]
    own = np.exp(np.interp(np.log(frequency), np.log(shaper_frequency), np.log(shaper_density)))
    return (np.abs(whole.response(frequency)) ** 2 * at_input
            + np.abs(front["pole_zero"].response(frequency)) ** 2 * own), whole


def pulse(whole, charge, stop, step=0.05e-9, tube_c=detector.TUBE_C, cut=None):
    """SO's distance from VBL for a hit, on a uniform grid from the hit's start."""
    time = chain.time_grid(stop, step)
    current = detector.current(time, charge, cut=cut) * detector.coupled_share(tube_c)
    # the current is drawn out of IN, and SO falls
    distance = -chain.response(whole, time, current)
    if distance.max() <= -distance.min():
        raise ModelError("SO rises for a hit in the model: a block's sign is swapped")
    return time, distance


def error_pct(value, reference):
    """Distance of the model's figure from the transistors', in % of theirs."""
    if not reference > 0 or not value > 0:
        raise ModelError("figures to compare must be positive")
    return abs(value - reference) / reference * 100


def spread(values):
    """Largest less smallest, whatever their order."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a spread needs two or more finite values")
    return float(values.max() - values.min())


def model_enc(front, tube_c=detector.TUBE_C):
    frequency = np.logspace(3, 10, 1401)
    density, whole = so_noise(front, frequency, tube_c)
    time, distance = pulse(whole, GAIN_CHARGE, 400e-9, tube_c=tube_c)
    peak, _ = chain.peak(time, distance)
    per_electron = peak / (GAIN_CHARGE / chain.ELECTRON)
    return chain.enc_electrons(chain.integrate(frequency, density), per_electron), peak / GAIN_CHARGE


# ============================================================================
# Tail
# ============================================================================

def tail(whole):
    """SO 100 ns after 100 fC as a share of the peak, whole and from each exponential."""
    taus, _ = detector.fit_tail()
    time, distance = pulse(whole, TAIL_CHARGE, 400e-9)
    peak, _ = chain.peak(time, distance)
    share = detector.coupled_share()
    k = detector.k_for_charge(TAIL_CHARGE)
    envelope = np.clip(time / detector.RISE, 0, 1)
    parts = []
    for weight, tau in zip(detector.TAIL_WEIGHTS, taus):
        current = share * envelope * k / detector.T0 * weight * np.exp(-time / tau)
        parts.append(-np.interp(TAIL_AT, time, chain.response(whole, time, current)) / peak * 100)
    return np.interp(TAIL_AT, time, distance) / peak * 100, taus, parts


# ============================================================================
# Walk
# ============================================================================

def walk(folder, header, whole, gain, disc, level):
    """OUT's walk: the model's SO waveforms into the discriminator's transistors."""
    # the walk bench's trip point is taken with hysteresis on, as here
    threshold = disc["fire_v"] + THRESHOLD_CHARGE * gain
    start = 20e-9
    waveforms, crossings = [], []
    for charge in WALK_CHARGES:
        time, distance = pulse(whole, charge, WALK_SPAN, step=0.05e-9)
        crossings.append(chain.crossing(time, distance, THRESHOLD_CHARGE * gain))
        # every PWL point is a breakpoint, so the source gets one each 0.5 ns
        waveforms.append((np.concatenate([[0.0], time[::10] + start]), np.concatenate([[0.0], distance[::10]])))
    if any(value is None for value in crossings):
        raise ModelError("a hit of the walk never reaches the threshold in the model")
    rises = blocks.disc_delays(folder, header, level, threshold, waveforms, start, start + WALK_SPAN,
                               (disc["dac_a"], disc["dac_b"]))
    delays = np.array(rises) - start
    return {
        "walk_ns": spread(delays) * 1e9,
        "walk_chain_ns": spread(crossings) * 1e9,
        "delays": delays,
        "disc_delays": delays - np.array(crossings),
    }


# ============================================================================
# Offset after trim
# ============================================================================

def offset(disc, gain, sigma):
    """Residual offset over offsets spread evenly across the middle of the range."""
    weights = trim.bit_weights(disc["pair_v"]) / gain
    noise = sigma / gain
    generator = np.random.default_rng(SEED)
    span = weights.sum()
    offsets = generator.uniform(0.25 * span, 0.75 * span, OFFSET_DRAWS)
    left, _ = trim.residual(offsets, weights, noise, generator)
    quiet, _ = trim.residual(offsets, weights, 0.0, generator)
    return {
        "lsb_fc": span / (2 ** trim.BITS - 1) * 1e15,
        "step_error_lsb": np.max(np.abs(weights / (span / (2 ** trim.BITS - 1)) - 2.0 ** np.arange(trim.BITS))),
        "offset_quiet_fc": np.max(np.abs(quiet)) * 1e15,
        "offset_trim_fc": np.quantile(np.abs(left), 0.99865) * 1e15,
        "vote_sigma_fc": trim.decision_sigma(noise) * 1e15,
    }


# ============================================================================
# Second pulse at DOUT's release
# ============================================================================

def second_pulse(whole, gain, disc, sigma, sigma_slope):
    window_fc = (disc["release_v"] - disc["fire_v"]) / gain * 1e15
    figures = {"window_fc": window_fc, "noise_mv": sigma * 1e3}
    for charge in LONG_CHARGES:
        time, distance = pulse(whole, charge, LONG_SPAN, step=0.5e-9)
        label = f"{charge * 1e15:.0f}fc"
        for name, window in (("", window_fc), ("_narrow", NARROW_WINDOW_FC)):
            level = (THRESHOLD_CHARGE * 1e15 - window) * 1e-15 * gain
            at, slope = chain.release(time, distance, level)
            if at is None:
                # DOUT stays high for the whole span: there is no release to judge
                figures[f"held_{label}{name}_us"] = LONG_SPAN * 1e6
                continue
            if not name:
                figures[f"release_{label}_us"] = at * 1e6
                figures[f"tail_slope_{label}_mv_us"] = abs(slope) * 1e-3
            window_v = window * 1e-15 * gain
            figures[f"second_dout_{label}{name}"] = release.refire_chance(sigma, sigma_slope, slope, window_v)
            figures[f"second_out_{label}{name}"] = release.refire_chance(sigma, sigma_slope, slope, window_v,
                                                                          hold=SHORTEST_REARM)
    figures["second_out_limit"] = SECOND_PULSE_LIMIT
    return figures


# ============================================================================
# Bench
# ============================================================================

def main():
    folder = Path(blocks.spicerun.environment("SIGNOFF_DIR"))
    header = blocks.spicerun.corner_header()

    front = front_end(folder, header)
    enc, gain = model_enc(front)
    channel = blocks.channel_enc(folder, header, GAIN_CHARGE)
    sigma, sigma_slope = release.noise_moments(channel["frequency"], channel["so_noise"])
    transistor_enc = sigma / (channel["gain_v_per_c"] * chain.ELECTRON)

    whole = whole_chain(front)
    disc = blocks.disc_static(folder, header, front["vbl_v"])
    walk_figures = walk(folder, header, whole, gain, disc, front["vbl_v"])
    tail_pct, taus, tail_parts = tail(whole)

    figures = {
        "enc_err_pct": error_pct(enc, transistor_enc),
        "enc_e": enc,
        "enc_transistor_e": transistor_enc,
        "gain_mv_fc": gain * 1e-12,
        "gain_transistor_mv_fc": channel["gain_v_per_c"] * 1e-12,
        "series_nv": math.sqrt(front["noise"].series_white) * 1e9,
        "parallel_pa": math.sqrt(front["noise"].parallel) * 1e12,
        "input_pf": front["noise"].input_c * 1e12,
        "preamp_gain_kohm": front["preamp"].gain * 1e-3,
        "tau_feedback_ns": front["preamp"].poles[0] * 1e9,
        "tau_rise_ns": front["preamp"].poles[1] * 1e9,
        "tau_zero_ns": front["pole_zero"].zero * 1e9,
    }
    for index, tau in enumerate(front["pole_zero"].poles):
        figures[f"tau_shaper{index + 1}_ns"] = tau * 1e9
    figures["fit_error_pct"] = max(front["fit_errors"]) * 100
    for tube_c in DETECTOR_SWEEP:
        figures[f"enc_{tube_c * 1e12:.0f}pf_e"] = model_enc(front, tube_c)[0]
    for index, charge in enumerate(WALK_CHARGES):
        figures[f"delay_{charge * 1e15:.0f}fc_ns"] = walk_figures["delays"][index] * 1e9
    figures["walk_ns"] = walk_figures["walk_ns"]
    figures["walk_chain_ns"] = walk_figures["walk_chain_ns"]
    figures.update(offset(disc, gain, sigma))
    figures["tail_pct"] = tail_pct
    figures["tail_transistor_10fc_pct"] = channel["tail_pct"]
    for index, tau in enumerate(taus):
        figures[f"tail_tau{index + 1}_ns"] = tau * 1e9
    for name, part in zip(("fast", "middle", "slow"), tail_parts):
        figures[f"tail_{name}_pct"] = part
    figures.update(second_pulse(whole, gain, disc, sigma, sigma_slope))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, blocks.measure.MeasureError, blocks.spicerun.SpiceError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
