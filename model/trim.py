# ----------------------------------------------------------------------------
# trim.py  offset after the six-step search
# ----------------------------------------------------------------------------
import numpy as np
from scipy.stats import binom, norm

from model.detector import ModelError

BITS = 6
MID_CODE = 32
SAMPLES = 16
HALF = SAMPLES // 2


def bit_weights(pair_v):
    """Each bit's step at the pair, from the mid code and the codes one bit away."""
    try:
        base = pair_v[MID_CODE]
        weights = [pair_v[MID_CODE ^ (1 << bit)] - base for bit in range(BITS - 1)]
        weights.append(base - pair_v[0])
    except KeyError as error:
        raise ModelError(f"no step for code {error}") from None
    weights = np.array(weights)
    if np.any(weights <= 0):
        raise ModelError("a bit's step does not raise the trim voltage")
    return weights


def levels(weights, codes):
    """Trim voltage of each code against code 0."""
    codes = np.asarray(codes)
    weights = np.asarray(weights)
    return sum(((codes >> bit) & 1) * weights[..., bit] for bit in range(BITS))


def search(offset, weights, noise, generator, samples=SAMPLES):
    """Six steps from the MSB, each kept on half occupancy of `samples` noisy comparisons.

    `offset` is what the code must cancel, against code 0, in the units of
    `weights` and `noise`. The half unit moved during the search rounds to
    the nearest code. Returns the final codes.
    """
    offset = np.asarray(offset, dtype=float)
    half_unit = 0.5 * np.asarray(weights).sum(axis=-1) / (2 ** BITS - 1)
    code = np.zeros(offset.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        excess = offset - levels(weights, trial) + half_unit
        high = generator.binomial(samples, norm.cdf(excess / noise) if noise > 0 else (excess > 0) * 1.0)
        code = np.where(high >= HALF, trial, code)
    return code


def residual(offset, weights, noise, generator):
    """Offset left after the search, and the codes found."""
    code = search(offset, weights, noise, generator)
    return offset - levels(weights, code), code


def decision_sigma(noise, samples=SAMPLES):
    """Spread of one step's decision point: the offset at which the vote keeps the bit
    with a chance of 16% or 84%."""
    grid = np.linspace(-4, 4, 8001) * noise
    keep = binom.sf(HALF - 1, samples, norm.cdf(grid / noise))
    return 0.5 * (np.interp(0.84, keep, grid) - np.interp(0.16, keep, grid))
