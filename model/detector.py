# ----------------------------------------------------------------------------
# detector.py  drift-tube hit current and its tail fit
# ----------------------------------------------------------------------------
import math

import numpy as np
from scipy.optimize import least_squares

T0 = 5e-9
RISE = 0.5e-9
CHARGE_WINDOW = 20e-9
TUBE_C = 10e-12
COUPLING_C = 470e-12

# Weights of the three exponentials, held fixed in the fit
TAIL_WEIGHTS = (0.79, 0.185, 0.024)
TAIL_SPAN = 1e-6


class ModelError(ValueError):
    pass


def k_for_charge(charge, t0=T0, rise=RISE, window=CHARGE_WINDOW):
    """k of i = k/(t+t0) such that the first `window`, rise included, carries `charge`."""
    if charge <= 0:
        raise ModelError("charge must be positive")
    rising = (rise - t0 * math.log((rise + t0) / t0)) / rise
    return charge / (rising + math.log((window + t0) / (rise + t0)))


def current(time, charge, cut=None, t0=T0, rise=RISE):
    """i(t) = k/(t+t0) with a linear rise, and zero after `cut` if one is given."""
    time = np.asarray(time, dtype=float)
    envelope = np.clip(time / rise, 0.0, 1.0)
    if cut is not None:
        envelope = np.where(time > cut, 0.0, envelope)
    return k_for_charge(charge, t0, rise) * envelope / (np.maximum(time, 0.0) + t0)


def coupled_share(tube_c=TUBE_C, coupling_c=COUPLING_C):
    """Share of the tube current that reaches the virtual ground at IN."""
    return coupling_c / (coupling_c + tube_c)


def detector_c(tube_c=TUBE_C, coupling_c=COUPLING_C):
    """Capacitance that the tube and its coupling capacitor put on IN."""
    return tube_c * coupling_c / (tube_c + coupling_c)


# ============================================================================
# Tail fit
# ============================================================================

def fit_tail(t0=T0, weights=TAIL_WEIGHTS, span=TAIL_SPAN, points=2001):
    """Time constants of sum(w_k exp(-t/tau_k)) fitted to 1/(1+t/t0) over the span."""
    time = np.linspace(0.0, span, points)
    target = 1.0 / (1.0 + time / t0)
    weights = np.asarray(weights)

    def residual(log_tau):
        return np.exp(-time[:, None] / np.exp(log_tau)) @ weights - target

    start = np.log(np.array([1.2, 11.0, 120.0]) * t0)
    result = least_squares(residual, start, method="lm")
    if not result.success:
        raise ModelError(f"tail fit did not converge: {result.message}")
    taus = np.sort(np.exp(result.x))
    return taus, float(np.max(np.abs(residual(np.log(taus)))))
