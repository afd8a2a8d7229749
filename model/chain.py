# ----------------------------------------------------------------------------
# chain.py  poles and zero of the channel, signal and noise
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.signal import lfilter

from model.detector import ModelError

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


@dataclass(frozen=True)
class Stage:
    """gain (1 + s tau_zero) / prod(1 + s tau_k): a transimpedance or a voltage gain."""

    gain: float
    poles: tuple
    zero: float = 0.0

    def __post_init__(self):
        if not math.isfinite(self.gain) or self.gain == 0:
            raise ModelError("a stage needs a finite, non-zero gain")
        if not self.poles or any(not tau > 0 for tau in self.poles):
            raise ModelError("a stage needs positive time constants")
        if self.zero < 0:
            raise ModelError("the zero's time constant must not be negative")

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = self.gain * (1 + s * self.zero)
        for tau in self.poles:
            value = value / (1 + s * tau)
        return value


def cascade(*stages):
    """One stage for several in series."""
    gain = math.prod(stage.gain for stage in stages)
    zeros = [stage.zero for stage in stages if stage.zero > 0]
    if len(zeros) > 1:
        raise ModelError("the chain holds one zero")
    poles = tuple(tau for stage in stages for tau in stage.poles)
    return Stage(gain, poles, zeros[0] if zeros else 0.0)


# ============================================================================
# Time domain
# ============================================================================

def residues(stage):
    """Impulse response h(t) = sum r_k exp(-t/tau_k), one residue a pole."""
    taus = np.array(stage.poles, dtype=float)
    # coinciding poles are pulled apart by a part in 10^4, well below any fit's error
    for index in range(1, taus.size):
        while np.any(np.abs(taus[index] - taus[:index]) < 1e-4 * taus[index]):
            taus[index] *= 1 + 2e-4
    result = []
    for index, tau in enumerate(taus):
        pole = -1.0 / tau
        others = np.prod([1 + pole * other for j, other in enumerate(taus) if j != index])
        result.append(stage.gain * (1 + pole * stage.zero) / (tau * others))
    return taus, np.array(result)


def response(stage, time, current):
    """Output for an input sampled on a uniform `time` grid, taken as linear between samples."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size != current.size or time.size < 2:
        raise ModelError("time and input must be one-dimensional and of one length")
    step = time[1] - time[0]
    if not step > 0 or np.any(np.abs(np.diff(time) - step) > 1e-6 * step):
        raise ModelError("time must rise in equal steps")
    taus, weights = residues(stage)
    output = np.zeros_like(time)
    for tau, weight in zip(taus, weights):
        # exact convolution of one exponential with a piecewise-linear input
        decay = math.exp(-step / tau)
        older = tau * tau * (1 - decay) / step - tau * decay
        newer = tau * (1 - decay) - older
        state = lfilter([newer, older], [1.0, -decay], current)
        # the filter counts a sample before zero; the input starts at time[0]
        state -= newer * current[0] * decay ** np.arange(time.size)
        output += weight * state
    return output


def time_grid(stop, step=0.05e-9):
    return np.arange(0.0, stop + 0.5 * step, step)


def peak(time, output):
    index = int(np.argmax(np.abs(output)))
    return abs(output[index]), time[index]


def crossing(time, output, level):
    """First time that |output| reaches `level`, interpolated; None if it never does."""
    magnitude = np.abs(output)
    above = np.nonzero(magnitude >= level)[0]
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - magnitude[index - 1]) / (magnitude[index] - magnitude[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def release(time, output, level):
    """Time after the peak at which |output| falls back through `level`, and its slope there."""
    magnitude = np.abs(output)
    top = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[top:] < level)[0]
    if below.size == 0:
        return None, None
    index = top + below[0]
    fraction = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    at = time[index - 1] + fraction * (time[index] - time[index - 1])
    slope = (magnitude[index] - magnitude[index - 1]) / (time[index] - time[index - 1])
    return at, slope


# ============================================================================
# Noise
# ============================================================================

@dataclass(frozen=True)
class InputNoise:
    """Noise at the preamplifier's input node, in the two classic parts."""

    series_white: float     # V^2/Hz at M1's gate
    series_flicker: float   # V^2 (density series_flicker / f)
    parallel: float         # A^2/Hz into IN
    input_c: float          # IN's own capacitance, gate and feedback included

    def current_density(self, frequency, detector_c):
        """Equivalent current at IN, A^2/Hz: i_n^2 + e_n^2 (omega C_total)^2."""
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        series = self.series_white + self.series_flicker / frequency
        return self.parallel + series * (omega * (self.input_c + detector_c)) ** 2


def parallel_density(resistance, temperature_c):
    """Thermal current noise of a resistor, A^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / resistance


def integrate(frequency, density):
    """Integral of a density over log-spaced frequency points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("the noise spectrum is not usable")
    return float(np.trapezoid(density, frequency))


def enc_electrons(output_variance, peak_per_electron):
    """ENC: rms output noise over the peak that one electron gives."""
    if not output_variance > 0 or not peak_per_electron > 0:
        raise ModelError("noise and gain must be positive")
    return math.sqrt(output_variance) / peak_per_electron


def with_detector(stage, input_c, detector_c, nominal_detector_c, rise_index):
    """The preamplifier's closed-loop rise grows with the capacitance on IN."""
    poles = list(stage.poles)
    poles[rise_index] *= (input_c + detector_c) / (input_c + nominal_detector_c)
    return replace(stage, poles=tuple(poles))
