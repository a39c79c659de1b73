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
# under the threshold, so the hit fires twice when the noise takes the
# output under that lowered trip point within the hold and back over the
# threshold. The first crossing is the rarer one and stands for the pair.
def double_fire_probability(charge, threshold, hold_shift, hold_time, sigma, rate):
    margin = charge - (threshold - hold_shift)
    expected = hold_time * level_crossings(rate, sigma, margin)
    return float(-np.expm1(-expected))


def fire_probability(charge, threshold, sigma):
    """S-curve: chance that a hit of this charge crosses a threshold with Gaussian jitter."""
    return 0.5 * special.erfc((threshold - np.asarray(charge, dtype=float)) / (sigma * np.sqrt(2)))
