import argparse
import json
import pathlib
import sys

import numpy as np
from scipy import optimize

from model import channel, noise

PIXELS = 64
SEED = 1
TARGET_E = 1000.0
WINDOW_E = 150.0
CODES = np.arange(16)
WALK_CHARGES = (1000, 1100, 1200, 1500, 2000, 3000, 5000, 7000, 10000, 15000, 20000)
LINEARITY_CHARGES = (500, 1000, 2000, 5000, 10000, 15000, 20000)
DOUBLE_FIRE_CHARGES = (1500, 2000, 3000, 5000)
TRIP_GRID = np.linspace(200.0, 3000.0, 15)  # held e-, where the firing threshold is found


def load(path):
    return channel.Channel.from_dict(json.loads(pathlib.Path(path).read_text()))


# CHARGE SCALES
# The model's comparator works on the charge held on the feedback capacitor,
# which a hit reaches only less its ballistic deficit and weak pull. A
# threshold is quoted as the hit charge whose peak just reaches it.
def held_at_peak(csa, charge):
    return float(csa.charge(channel.peak(csa, charge)))


def hit_charge(csa, held):
    return optimize.brentq(lambda charge: held_at_peak(csa, charge) - held, 1.0, 1e5, xtol=0.1)


# FIRING THRESHOLD
# A hit near the trip point decays under the weak feedback before the
# comparator has integrated its overdrive, so it fires only some way above
# the DC threshold. The S-curves are centred on the charge at which the
# modelled hit fires, found by bisection on a grid of trip points.
def fires(model, charge, trip, range_=1):
    return bool(channel.hit(model, charge, range_, threshold=trip, stop=150e-9).rises)


def firing_threshold(model, trip, range_=1, resolution=5.0):
    low, high = 0.5 * trip, 4.0 * trip + 2000.0
    if fires(model, low, trip, range_) or not fires(model, high, trip, range_):
        raise ValueError(f"no firing threshold between {low:.0f} and {high:.0f} e- for a trip point at {trip:.0f} e-")
    while high - low > resolution:
        middle = (low + high) / 2
        low, high = (low, middle) if fires(model, middle, trip, range_) else (middle, high)
    return (low + high) / 2


def firing_curve(model, range_=1):
    return np.array([firing_threshold(model, trip, range_) for trip in TRIP_GRID])


# S-CURVES
def matrix_thresholds(model, rng):
    """DC thresholds (hit e-) of every pixel at every code. The global VTH
    puts the matrix mean of codes 7 and 8 on the target, as the threshold
    search does for the mismatch-free channel."""
    csa = model.range1
    scale = hit_charge(csa, model.comparator.threshold) / model.comparator.threshold
    offsets = rng.normal(0.0, model.offset_sigma, PIXELS)
    steps = (model.comparator.step + rng.normal(0.0, model.step_sigma, PIXELS)) * scale
    return TARGET_E + offsets[:, None] + (CODES[None, :] - 7.5) * steps[:, None]


def firing(model, curve, thresholds):
    """Firing thresholds (hit e-) for DC thresholds (hit e-), from the curve on the trip grid."""
    trips = np.array([held_at_peak(model.range1, charge) for charge in np.ravel(thresholds)])
    if np.min(trips) < TRIP_GRID[0] or np.max(trips) > TRIP_GRID[-1]:
        raise ValueError(f"trip points from {np.min(trips):.0f} to {np.max(trips):.0f} e- leave the firing grid")
    return np.interp(trips, TRIP_GRID, curve).reshape(np.shape(thresholds))


def trim(levels):
    codes = np.argmin(np.abs(levels - TARGET_E), axis=1)
    return codes, levels[np.arange(len(levels)), codes]


def s_curves(model, thresholds, charges):
    return noise.fire_probability(charges[None, :], thresholds[:, None], model.enc)


# DOUBLE FIRING
def double_firing(model, charge, range_=1):
    """Chance that a hit fires twice at the nominal threshold, from the
    modelled CSA level between HIT's rise and the reset's start."""
    csa = model.csa(range_)
    trip = held_at_peak(csa, TARGET_E)
    result = channel.hit(model, charge, range_, threshold=trip, stop=150e-9)
    if not result.rises:
        return None
    window = (result.time >= result.rises[0]) & (result.time <= result.rises[0] + model.reset.delay)
    level = csa.charge(result.output[window] - csa.base)
    return noise.double_fire_probability(result.time[window], level, trip, model.comparator.hold_shift, model.enc,
                                         model.crossing_rate)


# TIME WALK
def walk(model, range_):
    csa = model.csa(range_)
    threshold = held_at_peak(csa, TARGET_E)
    rises = {}
    for charge in WALK_CHARGES:
        result = channel.hit(model, charge, range_, threshold=threshold, stop=150e-9)
        rises[charge] = (result.rises[0] - channel.ARRIVAL) if result.rises else None
    return rises


# LINEARITY
def linearity(model, range_):
    csa = model.csa(range_)
    reference = channel.peak(csa, 5000) / 5000
    return {charge: (channel.peak(csa, charge) / (charge * reference) - 1) * 100 for charge in LINEARITY_CHARGES}


# PLOTS
def plot_s_curves(path, charges, before, after):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, curves, title in ((axes[0], before, "code 8"), (axes[1], after, "trimmed")):
        for curve in curves:
            axis.plot(charges, curve, linewidth=0.5, color="tab:blue")
        axis.axvline(TARGET_E, color="black", linewidth=0.7)
        axis.set_title(f"8x8 matrix, {title}", fontsize=9)
        axis.set_xlabel("hit charge (e-)")
    axes[0].set_ylabel("firing probability")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def plot_walk(path, walks):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(5, 3))
    for range_, rises in walks.items():
        found = [(charge, rise * 1e9) for charge, rise in rises.items() if rise is not None]
        axis.plot(*zip(*found), marker="o", markersize=3, label=f"range {range_}")
    axis.set_xscale("log")
    axis.set_xlabel("hit charge (e-)")
    axis.set_ylabel("HIT rise after arrival (ns)")
    axis.set_title("Time walk at a 1.0 ke- threshold (model)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Matrix figures of the channel model")
    parser.add_argument("parameters", help="model_parameters.json written by the model bench")
    parser.add_argument("--plots", help="folder for model_scurves.png and model_walk.png")
    options = parser.parse_args(arguments)
    model = load(options.parameters)
    rng = np.random.default_rng(SEED)

    curve = firing_curve(model)
    levels = matrix_thresholds(model, rng)
    codes, trimmed = trim(levels)
    untrimmed = firing(model, curve, levels[:, 8])
    trimmed_firing = firing(model, curve, trimmed)
    print(f"ENC {model.enc:.1f} e- rms, untrimmed spread {model.offset_sigma:.0f} e- rms (sensitivity-weighted kit "
          f"coefficients), trim step {model.comparator.step:.0f} e- held")
    for trip, charge in zip(TRIP_GRID, curve):
        print(f"firing threshold at a trip point of {trip:.0f} e- held: {charge:.0f} e-")
    print(f"DC threshold at code 8: mean {levels[:, 8].mean():.0f} e-, spread {levels[:, 8].std():.0f} e- rms")
    print(f"firing threshold at code 8: mean {untrimmed.mean():.0f} e-, spread {untrimmed.std():.0f} e- rms, "
          f"{np.mean(np.abs(untrimmed - TARGET_E) <= WINDOW_E) * 100:.0f} % within {WINDOW_E:.0f} e- of "
          f"{TARGET_E:.0f} e-")
    print(f"trimmed DC threshold: mean {trimmed.mean():.0f} e-, spread {trimmed.std():.0f} e- rms, worst "
          f"{np.max(np.abs(trimmed - TARGET_E)):.0f} e- from the target, codes {codes.min()} to {codes.max()}, "
          f"{np.mean(np.abs(trimmed - TARGET_E) <= WINDOW_E) * 100:.0f} % within {WINDOW_E:.0f} e-")
    print(f"trimmed firing threshold: mean {trimmed_firing.mean():.0f} e-, spread {trimmed_firing.std():.0f} e- rms, "
          f"{np.mean(np.abs(trimmed_firing - TARGET_E) <= WINDOW_E) * 100:.0f} % within {WINDOW_E:.0f} e- of "
          f"{TARGET_E:.0f} e-")

    walks = {range_: walk(model, range_) for range_ in (1, 2)}
    for range_, rises in walks.items():
        for charge, rise in rises.items():
            text = "does not fire" if rise is None else f"{rise * 1e9:.2f} ns"
            print(f"walk range {range_}, {charge} e-: {text}")
        if rises[2000] is not None and rises[10000] is not None:
            print(f"walk range {range_}, 2 to 10 ke-: {(rises[2000] - rises[10000]) * 1e9:.2f} ns")

    for range_ in (1, 2):
        for charge, error in linearity(model, range_).items():
            print(f"linearity range {range_}, {charge} e-: {error:+.2f} % of the 5 ke- gain")

    for charge in DOUBLE_FIRE_CHARGES:
        probability = double_firing(model, charge)
        text = "does not fire" if probability is None else f"{probability:.2e} a hit"
        print(f"double firing, {charge} e-: {text}")

    if options.plots:
        folder = pathlib.Path(options.plots)
        charges = np.linspace(0, 3000, 601)
        plot_s_curves(folder / "model_scurves.png", charges, s_curves(model, untrimmed, charges),
                      s_curves(model, trimmed_firing, charges))
        plot_walk(folder / "model_walk.png", walks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
