import numpy as np
from scipy import optimize

from model import channel
from model.spice import SimulationError

BASELINE_WINDOW = (14e-9, 19e-9)


class FitError(Exception):
    pass


def baseline(time, output):
    window = (time >= BASELINE_WINDOW[0]) & (time <= BASELINE_WINDOW[1])
    if not np.any(window):
        raise SimulationError("no samples in the baseline window")
    return float(np.mean(output[window]))


def resample(time, values, grid):
    return np.interp(grid, time, values)


# CSA
# The simulated waveforms are compared with the model from the charge's
# arrival on, on the model's own grid. Range 1 is fitted on two charges,
# which fixes the gain, the swing and the weak pull; range 2 shares the
# swing and the weak pull in volts, as they belong to the output stage
# and the feedback device, and takes its gain and rise from one charge.
def csa_residuals(csa, runs, grid):
    residuals = []
    for charge, time, output in runs:
        model = channel.csa_transient(csa, grid, charge)
        simulated = resample(time, output, grid)
        scale = max(abs(np.max(simulated) - csa.base), 1e-3)
        window = grid >= channel.ARRIVAL
        residuals.append((model[window] - simulated[window]) / scale)
    return np.concatenate(residuals)


def fit_range1(runs, step=0.05e-9, stop=50e-9):
    grid = np.arange(0.0, stop, step)
    base = np.mean([baseline(time, output) for charge, time, output in runs])
    first = min(runs, key=lambda run: run[0])
    gain_guess = (np.max(first[2]) - base) / first[0]

    def build(values):
        gain, rise, settle, swing, weak_current, weak_voltage = values
        return channel.Csa(base, gain, rise, settle, swing, weak_current, weak_voltage)

    guess = [gain_guess, 2e-9, 1e-9, 2.0, 2e10, 0.04]
    lower = [gain_guess * 0.5, 0.05e-9, 0.05e-9, 0.2, 0.0, 5e-3]
    upper = [gain_guess * 2.0, 20e-9, 20e-9, 100.0, 1e11, 0.5]
    result = optimize.least_squares(lambda values: csa_residuals(build(values), runs, grid),
                                    guess, bounds=(lower, upper), x_scale="jac", max_nfev=200)
    if not result.success:
        raise FitError(f"the range-1 CSA fit did not converge: {result.message}")
    return build(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_range2(run, range1, step=0.05e-9, stop=50e-9):
    grid = np.arange(0.0, stop, step)
    charge, time, output = run
    base = baseline(time, output)
    gain_guess = (np.max(output) - base) / charge

    def build(values):
        gain, rise, settle = values
        return channel.Csa(base, gain, rise, settle, range1.swing, range1.weak_current, range1.weak_voltage)

    result = optimize.least_squares(lambda values: csa_residuals(build(values), [run], grid),
                                    [gain_guess, range1.rise, range1.settle],
                                    bounds=([gain_guess * 0.5, 0.05e-9, 0.05e-9], [gain_guess * 2, 20e-9, 20e-9]),
                                    x_scale="jac", max_nfev=100)
    if not result.success:
        raise FitError(f"the range-2 CSA fit did not converge: {result.message}")
    return build(result.x), float(np.sqrt(np.mean(result.fun ** 2)))


def follower_gain(follower_excursion, csa_excursion):
    """Follower gain from the peak excursions of one hit at both ends."""
    gain = follower_excursion / csa_excursion
    if not 0.3 < gain < 1.2:
        raise FitError(f"follower gain of {gain:.3f} V/V is not a follower's")
    return float(gain)


# COMPARATOR AND RESET
def crossing(time, values, level, rising=True, after=0.0):
    """First time after the given one at which the values cross the level."""
    above = values > level
    edges = np.flatnonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))
    edges = edges[time[edges] >= after]
    if not len(edges):
        raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after * 1e9:.1f} ns")
    index = edges[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def decision_time(time, level, trip, overdrive_charge):
    """Time at which the overdrive integral over the trip point reaches the charge."""
    step = np.diff(time, prepend=time[0])
    overdrive = np.clip(level - trip, 0, None)
    integral = np.cumsum(overdrive * step)
    reached = np.flatnonzero(integral >= overdrive_charge)
    if not len(reached):
        return None
    return float(time[reached[0]])


def fit_decision(runs, trip):
    """Decision charge and delay from two hits of unequal overdrive: each run
    gives (time, level in e-, HIT's rise). The delay must come out the same
    for both, which fixes the charge."""
    if len(runs) != 2:
        raise FitError("the comparator delay fit takes exactly two hits")

    def delays(charge):
        found = []
        for time, level, rise in runs:
            decided = decision_time(time, level, trip, charge)
            if decided is None or decided > rise:
                return None
            found.append(rise - decided)
        return found

    def gap(charge):
        found = delays(charge)
        return None if found is None else found[0] - found[1]

    small, large = sorted(runs, key=lambda run: np.max(run[1]))
    largest = decision_time(small[0], small[1], trip, 0.0)
    if largest is None:
        raise FitError("the smaller hit never crossed its trip point")
    integral = np.cumsum(np.clip(small[1] - trip, 0, None) * np.diff(small[0], prepend=small[0][0]))
    top = float(np.interp(small[2], small[0], integral))
    charges = np.linspace(0.0, top, 200)
    gaps = [gap(charge) for charge in charges]
    usable = [(charge, value) for charge, value in zip(charges, gaps) if value is not None]
    if not usable:
        raise FitError("no decision charge gives both hits a delay")
    sign_change = [(a, b) for a, b in zip(usable, usable[1:]) if a[1] * b[1] <= 0]
    if sign_change:
        (low, _), (high, _) = sign_change[0]
        charge = optimize.brentq(lambda value: gap(value), low, high) if low != high else low
    else:
        charge = min(usable, key=lambda item: abs(item[1]))[0]
    found = delays(charge)
    return float(charge), float(np.mean(found)), float(abs(found[0] - found[1]))


def reset_slope(time, level, start, end):
    """Reset current (e-/s) from the straight part of the ramp."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 5:
        raise SimulationError("the reset ramp is too short to fit")
    slope = np.polyfit(time[window], level[window], 1)[0]
    if not slope < 0:
        raise FitError(f"the CSA output does not fall during the reset (slope {slope:.3g} e-/s)")
    return float(-slope)
