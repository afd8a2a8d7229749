# ----------------------------------------------------------------------------
# release.py  chance of a second pulse at DOUT's release
# ----------------------------------------------------------------------------
import math

import numpy as np
from scipy.special import erfc

from model.chain import integrate
from model.detector import ModelError


def noise_moments(frequency, density):
    """rms of the noise and of its time derivative, from a density in V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    sigma = math.sqrt(integrate(frequency, density))
    slope = math.sqrt(integrate(frequency, (2 * np.pi * frequency) ** 2 * density))
    return sigma, slope


def refire_chance(sigma, sigma_slope, tail_slope, window, hold=0.0):
    """Expected up-crossings of the fire level after the release, from `hold` on.

    Rice's rate (sigma'/sigma)/(2 pi) exp(-d^2/(2 sigma^2)) for a level d
    above the noise's mean, with d = window + |tail_slope| t as the tail
    falls away from the release level, integrated over t. Below about 0.1 it
    is the chance of a second pulse per hit.
    """
    if not sigma > 0 or not sigma_slope > 0 or tail_slope == 0 or window < 0 or hold < 0:
        raise ModelError("noise, slope and window must be positive")
    speed = abs(tail_slope)
    start = (window + speed * hold) / (sigma * math.sqrt(2))
    return sigma_slope / (2 * math.pi * speed) * math.sqrt(math.pi / 2) * erfc(start)
