import numpy as np

from .errors import IlisizeError

# A gain whose slope is within 0.02 of -1, 20 +- 0.4 dB a decade, is in its 20 dB per decade region. On a single pole
# f |h21| is 1% under fT where the slope is -0.98, and closer where it is nearer -1, which is where it is read.
SLOPE_TOLERANCE = 0.02


def current_gain(y11, y21):
    return np.asarray(y21) / np.asarray(y11)


def unilateral_gain(y11, y12, y21, y22):
    """Mason's U from the two-port admittances. Where the denominator is not positive U is undefined and
    comes back as NaN."""
    y11, y12, y21, y22 = (np.asarray(value, dtype=complex) for value in (y11, y12, y21, y22))
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.abs(y21 - y12) ** 2 / denominator
    return np.where(denominator > 0, gain, np.nan)


def extrapolate(frequencies, gain, tolerance=SLOPE_TOLERANCE):
    """The frequency at which a gain magnitude that falls 20 dB a decade reaches 1, read as f |gain| at the
    point of the sweep whose slope is nearest -1. Returns that figure and the frequency it was read at."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequencies.ndim != 1 or len(frequencies) < 3 or magnitude.shape != frequencies.shape:
        raise IlisizeError(f"a gain needs at least 3 points at as many frequencies, not {magnitude.shape} at {frequencies.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.all(np.diff(frequencies) > 0)):
        raise IlisizeError("the frequencies of a gain must be positive and rising")
    usable = np.isfinite(magnitude) & (magnitude > 0)
    logarithm = np.log10(np.where(usable, magnitude, np.nan))
    slope = np.gradient(logarithm, np.log10(frequencies))
    distance = np.abs(slope + 1)
    inside = np.isfinite(distance) & (distance <= tolerance)
    if not inside.any():
        steepest = np.nanmin(slope) if np.isfinite(slope).any() else np.nan
        raise IlisizeError(f"the gain has no 20 dB per decade region from {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz "
                           f"(steepest slope {20 * steepest:.1f} dB a decade)")
    best = int(np.argmin(np.where(inside, distance, np.inf)))
    return frequencies[best] * magnitude[best], frequencies[best]


def transit_frequency(frequencies, y11, y21):
    return extrapolate(frequencies, current_gain(y11, y21))


def maximum_oscillation_frequency(frequencies, y11, y12, y21, y22):
    # U is a power gain, so its square root falls 20 dB a decade
    return extrapolate(frequencies, np.sqrt(unilateral_gain(y11, y12, y21, y22)))
