# ----------------------------------------------------------------------------
# fit.py  poles, zero and noise densities from block runs
# ----------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares, nnls

from model.chain import InputNoise, Stage
from model.detector import ModelError


def band(frequency, low, high):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"fewer than 8 points between {low:g} and {high:g} Hz")
    return inside


def fit_stage(frequency, measured, guess, low, high):
    """The stage of `guess`'s form closest to a measured response, in log magnitude and phase.

    The sign of the gain is the measured one at the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if frequency.shape != measured.shape or not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise ModelError("the response to fit is not usable")
    inside = band(frequency, low, high)
    sign = 1.0 if measured[inside][0].real > 0 else -1.0
    has_zero = guess.zero > 0
    start = [math.log(abs(guess.gain))] + [math.log(tau) for tau in guess.poles]
    if has_zero:
        start.append(math.log(guess.zero))

    def stage(values):
        poles = tuple(np.exp(values[1:1 + len(guess.poles)]))
        zero = float(np.exp(values[-1])) if has_zero else 0.0
        return Stage(sign * math.exp(values[0]), poles, zero)

    def residual(values):
        ratio = stage(values).response(frequency[inside]) / measured[inside]
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise ModelError(f"stage fit did not converge: {result.message}")
    fitted = stage(result.x)
    fitted = replace(fitted, poles=tuple(sorted(fitted.poles, reverse=True)))
    error = float(np.max(np.abs(residual(result.x))))
    return fitted, error


def fit_input_noise(frequency, density, density_extra, detector_c, detector_c_extra, low, high):
    """Series and parallel noise at IN from the equivalent input current at two detector capacitances.

    Each run gives S(f) = a + b/f + omega^2 (c + d/f): the parallel noise
    (white and flicker) and the series noise times the total capacitance
    squared. The ratio of the two runs' c is ((C_in + C_2)/(C_in + C_1))^2.
    """
    inside = band(frequency, low, high)
    frequency = np.asarray(frequency, dtype=float)[inside]
    omega = 2 * np.pi * frequency
    basis = np.stack([np.ones_like(frequency), 1 / frequency, omega ** 2, omega ** 2 / frequency], axis=1)
    terms = []
    for spectrum in (density, density_extra):
        spectrum = np.asarray(spectrum, dtype=float)[inside]
        if np.any(~np.isfinite(spectrum)) or np.any(spectrum <= 0):
            raise ModelError("the input noise spectrum is not usable")
        # relative weights, so every decade counts alike
        coefficients, _ = nnls(basis / spectrum[:, None], np.ones_like(spectrum))
        terms.append(coefficients)
    (white, flicker, series_c, series_flicker_c), (_, _, series_c_extra, _) = terms
    if not series_c > 0 or not series_c_extra > series_c:
        raise ModelError("the series noise does not grow with the detector capacitance")
    ratio = math.sqrt(series_c_extra / series_c)
    input_c = (detector_c_extra - ratio * detector_c) / (ratio - 1)
    if not input_c > 0:
        raise ModelError(f"input capacitance from the noise fit is {input_c:g} F")
    total = input_c + detector_c
    noise = InputNoise(series_white=series_c / total ** 2, series_flicker=series_flicker_c / total ** 2,
                       parallel=white, input_c=input_c)
    fitted = noise.current_density(frequency, detector_c) + flicker / frequency
    error = float(np.max(np.abs(np.log(fitted / np.asarray(density, dtype=float)[inside]))))
    return noise, flicker, error
