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
DOUBLE_FIRE_CHARGES = (1200, 1300, 1400, 1500)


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


# S-CURVES
def matrix_thresholds(model, rng):
    """Thresholds (hit e-) of every pixel at every code. The global VTH puts
    the matrix mean of codes 7 and 8 on the target, as the threshold search
    does for the mismatch-free channel."""
    csa = model.range1
    scale = hit_charge(csa, model.comparator.threshold) / model.comparator.threshold
    offsets = rng.normal(0.0, model.offset_sigma, PIXELS) * scale
    steps = (model.comparator.step + rng.normal(0.0, model.step_sigma, PIXELS)) * scale
    return TARGET_E + offsets[:, None] + (CODES[None, :] - 7.5) * steps[:, None]


def trim(levels):
    codes = np.argmin(np.abs(levels - TARGET_E), axis=1)
    return codes, levels[np.arange(len(levels)), codes]


def s_curves(model, thresholds, charges):
    return noise.fire_probability(charges[None, :], thresholds[:, None], model.enc)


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

    levels = matrix_thresholds(model, rng)
    untrimmed = levels[:, 8]
    codes, trimmed = trim(levels)
    print(f"ENC {model.enc:.1f} e- rms, untrimmed spread {model.offset_sigma:.0f} e- rms at the CSA output "
          f"(kit coefficients), trim step {model.comparator.step:.0f} e- held")
    print(f"code 8: mean {untrimmed.mean():.0f} e-, spread {untrimmed.std():.0f} e- rms, "
          f"{np.mean(np.abs(untrimmed - TARGET_E) <= WINDOW_E) * 100:.0f} % within {WINDOW_E:.0f} e- of {TARGET_E:.0f} e-")
    print(f"trimmed: mean {trimmed.mean():.0f} e-, spread {trimmed.std():.0f} e- rms, worst {np.max(np.abs(trimmed - TARGET_E)):.0f} e- "
          f"from the target, codes {codes.min()} to {codes.max()}, "
          f"{np.mean(np.abs(trimmed - TARGET_E) <= WINDOW_E) * 100:.0f} % within {WINDOW_E:.0f} e-")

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
        probability = noise.double_fire_probability(charge, TARGET_E, model.comparator.hold_shift, model.reset.delay,
                                                    model.enc, model.crossing_rate)
        print(f"double firing, {charge} e-: {probability:.2e} a hit")

    if options.plots:
        folder = pathlib.Path(options.plots)
        charges = np.linspace(0, 2000, 401)
        plot_s_curves(folder / "model_scurves.png", charges, s_curves(model, untrimmed, charges),
                      s_curves(model, trimmed, charges))
        plot_walk(folder / "model_walk.png", walks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
