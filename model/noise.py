import numpy as np
from scipy import integrate, special


def rms(frequency, density):
    """Integrated noise (V rms) of an output density in V/sqrt(Hz)."""
    return float(np.sqrt(integrate.trapezoid(density ** 2, frequency)))


def enc(frequency, density, volts_per_electron):
    return rms(frequency, density) / volts_per_electron


def crossing_rate(frequency, density):
    """Rice's rate of upward zero crossings (Hz) of Gaussian noise with this density."""
    power = density ** 2
    return float(np.sqrt(integrate.trapezoid(frequency ** 2 * power, frequency)
                         / integrate.trapezoid(power, frequency)))


def level_crossings(rate, sigma, margin):
    """Rice's rate of crossings of a level that lies margin above the mean."""
    return rate * np.exp(-0.5 * (margin / sigma) ** 2)


# DOUBLE FIRING
# From HIT's rise until the reset starts the trip point sits hold_shift
# under the threshold, while the CSA output decays under the weak feedback.
# The hit fires twice when the noise takes the output under that lowered
# trip point within the hold and back over the threshold. The first crossing
# is the rarer one and stands for the pair, counted at Rice's rate for the
# margin at each moment.
def double_fire_probability(time, level, threshold, hold_shift, sigma, rate):
    """Chance of a second HIT for the level (e-) on the time grid of the hold."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if len(time) < 2 or len(time) != len(level):
        raise ValueError("the hold needs a level at two moments or more")
    margin = np.maximum(level - (threshold - hold_shift), 0.0)
    expected = integrate.trapezoid(level_crossings(rate, sigma, margin), time)
    return float(-np.expm1(-expected))


def fire_probability(charge, threshold, sigma):
    """S-curve: chance that a hit of this charge crosses a threshold with Gaussian jitter."""
    return 0.5 * special.erfc((threshold - np.asarray(charge, dtype=float)) / (sigma * np.sqrt(2)))
