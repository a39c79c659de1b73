#!/usr/bin/env python3
import pathlib
import re
import sys

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CODES = range(16)
CHARGES = (1000, 2000, 5000, 10000, 20000)


class PlotError(Exception):
    pass


# READING THE WAVES RUN
def figure_lines(text, prefix, pattern):
    """Matches of every log line that starts with the prefix; any other form fails."""
    for line in text.splitlines():
        if line.startswith(prefix):
            match = re.fullmatch(pattern, line)
            if not match:
                raise PlotError(f"unreadable line: {line!r}")
            yield match


def trim_transfer(text):
    """Threshold in electrons of each of the 16 codes, from lines 'trim code N: X e-'."""
    found = {int(match[1]): float(match[2])
             for match in figure_lines(text, "trim code", rf"trim code (\d+): ({NUMBER}) e-\s*")}
    missing = [code for code in CODES if code not in found]
    if missing:
        raise PlotError(f"no threshold for codes {missing}")
    return [found[code] for code in CODES]


def walk(text):
    """HIT's delay after the charge arrives, {range: [(charge, ns)]}, from lines 'walk range R charge Q: T ns'."""
    found = {}
    for match in figure_lines(text, "walk range", rf"walk range ([01]) charge (\d+): ({NUMBER}) ns\s*"):
        found.setdefault(int(match[1]), []).append((int(match[2]), float(match[3])))
    if sorted(found) != [0, 1]:
        raise PlotError("the time walk of both ranges is not in the log")
    return {key: sorted(points) for key, points in found.items()}


def split_hits(data, count=len(CHARGES)):
    """Rows (time, volts) of hits appended one after another, cut where the time falls back."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 2:
        raise PlotError("the waveform file holds no time and voltage columns")
    starts = [0] + [index + 1 for index in np.flatnonzero(np.diff(data[:, 0]) < 0)]
    if len(starts) != count:
        raise PlotError(f"expected {count} hits in the waveform file, found {len(starts)}")
    ends = starts[1:] + [len(data)]
    return [data[start:end, :2] for start, end in zip(starts, ends)]


# PLOTS
def main(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    log = (folder / "run.log").read_text()
    hits = {key: split_hits(np.loadtxt(folder / f"csa_r{key}")) for key in (0, 1)}

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for key, axis in zip((0, 1), axes):
        for charge, wave in zip(CHARGES, hits[key]):
            axis.plot(wave[:, 0] * 1e9, wave[:, 1], label=f"{charge // 1000} ke-")
        axis.set_title(f"range {key + 1}")
        axis.set_xlabel("time (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("CSA output (V)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_csa.png", dpi=90)

    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    axis.plot(list(CODES), trim_transfer(log), "o-")
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold (e-)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_trim.png", dpi=90)

    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    for key, points in walk(log).items():
        charges, delays = zip(*points)
        axis.plot(np.array(charges) / 1000, delays, "o-", label=f"range {key + 1}")
    axis.set_xlabel("charge (ke-)")
    axis.set_ylabel("HIT delay (ns)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_walk.png", dpi=90)


if __name__ == "__main__":
    try:
        main(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]))
    except (PlotError, OSError, ValueError, IndexError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
