#!/usr/bin/env python3
import dataclasses
import os
import pathlib
import re
import sys
import time as clock

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import spice  # noqa: E402

TARGET_E = 1000.0
WINDOW_E = 150.0
CODES = tuple(range(16))
ZERO_CODES = (7, 8)  # half a step either side of no DAC offset
CALIBRATION_E = 5000.0
RECOVERY_E = 10000.0
ARRIVAL = 20e-9  # s, as the sensor subcircuit
RESIDUAL_AT = 80e-9  # s, 60 ns after the charge arrives
HIT_END = 119e-9  # s, HIT still high here reads as never low
NEVER_LOW_NS = 1000.0
OUT_OF_REACH = 1.2  # V on VTH, above any follower level, during the calibration hit
NUMBER = spice.NUMBER

# RAMPS
# vshift rises through a window and falls back, one code after the other,
# and the trip point is the mean of the CSA output at HIT's rise and fall.
WIDE = (-0.015, 0.095)  # V of vshift, where the sample's offset is unknown
NARROW = 0.005  # V either side of a predicted trip point, the lag of the CSA output included
RATE = 20e-3 / 1e-6  # V/s
SETTLE = 0.1e-6  # s at the low end before each ramp
CODE_EDGE = 10e-9
MAX_SPLIT = 3e-3  # V between the rising and falling trip, lag and hysteresis together
SNAPSHOT_TOLERANCE = 0.01  # V, a node that moves more between codes 8 and 7 gets no nodeset


class SearchError(Exception):
    pass


# RAMP PLAN
@dataclasses.dataclass
class Segment:
    code: int
    low: float  # V of vshift
    high: float
    start: float  # s, the code steps here
    rise: float  # s, the ramp leaves the low end
    peak: float
    end: float


def ramp_plan(windows, rate, start=0.0):
    """Segments for (code, low, high) windows, one after the other, each
    holding its low end for SETTLE before it rises and falls at the rate."""
    segments = []
    now = start
    for code, low, high in windows:
        if not high > low:
            raise SearchError(f"empty ramp window for code {code}")
        ramp = (high - low) / rate
        segments.append(Segment(code, low, high, now, now + SETTLE, now + SETTLE + ramp, now + SETTLE + 2 * ramp))
        now += SETTLE + 2 * ramp
    return segments


def pwl(points):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def ramp_sources(segments):
    """PWL vectors of vshift and of the code source. vshift moves to the
    next low end during the first half of each settling time."""
    shift = [(0.0, segments[0].low)]
    code = [(0.0, segments[0].code)]
    for segment in segments:
        if segment.start > 0:
            shift.append((segment.start + SETTLE / 2, segment.low))
            code.append((segment.start + CODE_EDGE, segment.code))
        shift += [(segment.rise, segment.low), (segment.peak, segment.high), (segment.end, segment.low)]
        code.append((segment.end, segment.code))
    return pwl(shift), pwl(code)


# INTEGRATION ON SLOW RAMPS
# SG13G2's MOS stop now and then with a timestep too small where a slow ramp
# takes HIT through its edge, and which integration goes through changes from
# sample to sample (gear stopped at ss_cold where trap went through, and one
# of 20 ss_cold samples stopped under trap). A ramp deck is tried with each
# of these in turn, and it fails only when every one stops.
RAMP_ATTEMPTS = ("method=trap", "method=gear reltol=1e-4", "method=trap reltol=1e-4")


def ramp_control(segments, name, tmax, options=RAMP_ATTEMPTS[0]):
    shift, code = ramp_sources(segments)
    # The operating point takes the dc values, not the PWL's first point.
    return "\n".join([f"option {options}", f"alter @vshift[dc] = {segments[0].low:.6g}", f"alter @v.xsettings.vcode[dc] = {segments[0].code}",
                      f"alter @vshift[pwl] = {shift}", f"alter @v.xsettings.vcode[pwl] = {code}",
                      f"tran 10n {segments[-1].end:.6g} 0 {tmax:.3g}",
                      f"wrdata {name} v(hit) v(xchannel.csa_out)"])


# NGSPICE CONTROL
# The twin computes its operating points from scratch, so it runs only two
# analyses: the calibration hit with VTH out of reach, and the ramps at a
# first guess of VTH, after which its node voltages are written for the
# sample. A sample's analyses start from them in a few iterations.
CALIBRATE = """
tran 0.25n 45n
wrdata {name} v(xchannel.csa_out) v(xchannel.follower_out)
"""

TWIN_GUESS = """
meas tran guess_base avg v(xchannel.follower_out) from=14n to=19n
meas tran guess_peak max v(xchannel.follower_out) from=20n to=45n
let guess = guess_base + {target} * (guess_peak - guess_base) / {charge}
echo "guess $&guess"
alter @vth[dc] = $&guess
"""

QUIET = "alter @i.xsensor.ihit[pulse] = [ 0 0 20n 0.3n 0.3n 0.7n 1 ]"


def header_lines():
    return ["set wr_singlescale", "set wr_vecnames"]


def twin_control(segments, options=RAMP_ATTEMPTS[0]):
    return "\n".join(header_lines() + [CALIBRATE.format(name="twin_calibration.txt"),
                                       TWIN_GUESS.format(target=TARGET_E, charge=CALIBRATION_E), QUIET,
                                       ramp_control(segments, "twin_ramps.txt", 50e-9, options),
                                       "wrdata twin_nodes.txt all", "wrnodev twin_nodes.ic"])


def sample_control(segments, vth, name="sample", options=RAMP_ATTEMPTS[0]):
    """Calibration hit with VTH stepped out of reach after 1 ns (the operating
    point stays on the twin's nodes), then the ramps at the placed VTH."""
    lines = header_lines()
    if name == "sample":
        lines += [f"alter @vth[pwl] = [ 0 {vth!r} 1n {vth!r} 2n {OUT_OF_REACH} ]",
                  CALIBRATE.format(name="sample_calibration.txt"), f"alter @vth[pwl] = [ 0 {vth!r} 1 {vth!r} ]"]
    lines += [QUIET, ramp_control(segments, f"{name}_ramps.txt", 50e-9, options)]
    return "\n".join(lines)


RECOVERY = """
set wr_singlescale
set wr_vecnames
tran 0.1n 120n
wrdata recovery.txt v(hit) v(xchannel.csa_out)
"""


def deck(header, netlist, root, control, parameters, nodeset=None):
    text = spice.deck("* Threshold trim search", header, netlist, root, control, parameters=parameters)
    if nodeset is not None:
        text = text.replace(".control", f".include {nodeset}\n.control", 1)
    return text


def parameters(charge=0.0, rsten=0, code=8, vth=OUT_OF_REACH):
    return f"charge={charge:g} range=0 rsten={rsten} mask=0 code={code} vth={vth!r} ramp=0"


def run(folder, name, text):
    started = clock.monotonic()
    try:
        log = spice.run(folder, name, text)
    except spice.SimulationError as error:
        raise SearchError(str(error)) from error
    print(f"{name}: {clock.monotonic() - started:.1f} s")
    return log


def run_ramps(folder, name, build):
    """Runs the deck that build(options) writes with each integration in turn,
    until one goes through without a timestep too small."""
    stops = []
    for options in RAMP_ATTEMPTS:
        try:
            return run(folder, name, build(options))
        except SearchError:
            log = folder / f"{name}.log"
            if not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
            stops.append(options)
            log.rename(folder / f"{name}_{len(stops)}.log")
    raise SearchError(f"{name} stopped with a timestep too small with every integration ({'; '.join(stops)})")


def table(path, columns):
    try:
        return spice.read_table(path, columns)
    except spice.SimulationError as error:
        raise SearchError(str(error)) from error


def plain_header(text):
    """The mismatch-free twin of a mismatch header: the same corner without
    mismatch, so the sample's title line and seed go too, and every sample of
    a corner has the same twin."""
    text = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    text = re.sub(r"(?m)^\*.*\n", "", text)
    return re.sub(r"(?im)^(\.option\b.*?)\s*\bseed\s*=\s*\S+", r"\1", text)


# MEASUREMENT
def check_log(text):
    """Refuse a run whose operating point fell back to a transient or whose measure failed."""
    try:
        spice.check_log(text, "the search")
    except spice.SimulationError as error:
        raise SearchError(str(error)) from error


def window_mean(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise SearchError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(np.mean(np.interp(np.linspace(start, stop, 21), time, values)))


def top(time, values):
    """Peak after the charge arrives, from a parabola through the highest
    sample and its neighbours, as the time step there may be coarse."""
    after = np.flatnonzero(time >= ARRIVAL)
    if len(after) < 3:
        raise SearchError("the calibration run ends before the hit")
    index = after[np.argmax(values[after])]
    if index in (after[0], len(values) - 1):
        return float(values[index])
    offsets = time[index - 1:index + 2] - time[index]
    curvature, slope, level = np.polyfit(offsets, values[index - 1:index + 2], 2)
    if not curvature < 0:
        return float(values[index])
    centre = np.clip(-slope / (2 * curvature), offsets[0], offsets[-1])
    return float(level + slope * centre + curvature * centre ** 2)


def calibration(time, out, follower):
    """Baseline and gain (V/e-) of the CSA output and of the follower from the 5 ke- hit."""
    base_out = window_mean(time, out, 14e-9, 19e-9)
    base_follower = window_mean(time, follower, 14e-9, 19e-9)
    gain_out = (top(time, out) - base_out) / CALIBRATION_E
    gain_follower = (top(time, follower) - base_follower) / CALIBRATION_E
    if not gain_out > 0 or not gain_follower > 0:
        raise SearchError(f"the calibration hit gave no gain ({gain_out:g} and {gain_follower:g} V/e-)")
    return base_out, float(gain_out), base_follower, float(gain_follower)


def segment_trip(time, hit, out, segment, half):
    """(kind, CSA output, vshift) of one ramp. A trip under the window reads
    below with the output at the low end, one over it above with the output
    at the top, so neither is ever taken for a found trip."""
    during = (time >= segment.rise) & (time <= segment.end)
    if np.count_nonzero(during) < 4:
        raise SearchError(f"the ramp of code {segment.code} holds too few samples")
    level_at = lambda moment: float(np.interp(moment, time, out))  # noqa: E731
    if np.interp(segment.rise, time, hit) > half:
        return "below", level_at(segment.rise), segment.low
    rises, falls = spice.crossings(time[during], hit[during], half)
    if not rises and not falls:
        return "above", level_at(segment.peak), segment.high
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise SearchError(f"HIT crossed {len(rises)} times up and {len(falls)} times down on the ramp of code "
                          f"{segment.code}, expected once each")
    up, down = level_at(rises[0]), level_at(falls[0])
    if abs(up - down) > MAX_SPLIT:
        raise SearchError(f"code {segment.code} trips {(up - down) * 1e3:.2f} mV apart rising and falling, "
                          "so the ramp is not slow enough to stand for a DC sweep")
    return "trip", (up + down) / 2, (spice.level_at(segment, rises[0]) + spice.level_at(segment, falls[0])) / 2


def ramp_trips(time, hit, out, segments, half):
    """Each segment's trip point: {code: (kind, volts, shift)}."""
    found = {}
    for segment in segments:
        if segment.code in found:
            raise SearchError(f"code {segment.code} is ramped twice")
        found[segment.code] = segment_trip(time, hit, out, segment, half)
    return found


def recovery(time, hit, out, base_out, gain_out, half):
    """Comparator-low time (ns) and residual (e-) of the 10 ke- hit, as the recovery bench measures them."""
    if time[-1] < HIT_END:
        raise SearchError(f"the recovery run stops at {time[-1] * 1e9:.1f} ns")
    rises, falls = spice.crossings(time, hit, half)
    rises = [moment for moment in rises if moment >= ARRIVAL]
    if not rises:
        raise SearchError("the 10 ke- hit never made HIT rise")
    if np.interp(HIT_END, time, hit) > half:
        low_ns = NEVER_LOW_NS
    else:
        falls = [moment for moment in falls if moment > rises[0]]
        if not falls:
            raise SearchError("HIT is low at the end but never fell after the hit")
        low_ns = (falls[-1] - ARRIVAL) * 1e9
    residual = abs(float(np.interp(RESIDUAL_AT, time, out)) - base_out) / gain_out
    return low_ns, residual


# NODESET
def read_nodes(text):
    """Node voltages of a wrnodev file: {name: volts}."""
    try:
        nodes = {node: float(volts) for node, volts in spice.node_voltages(text)}
    except spice.SimulationError as error:
        raise SearchError(str(error)) from error
    if not nodes:
        raise SearchError("the twin wrote no node voltages")
    return nodes


def read_snapshot(path):
    """Names and rows of a wrdata file of every vector."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise SearchError(f"{pathlib.Path(path).name} is empty")
    names = lines[0].split()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SearchError(f"{pathlib.Path(path).name} is garbled")
    return names, rows


def nodeset(names, rows, moments, nodes, tolerance=SNAPSHOT_TOLERANCE):
    """Nodeset lines at the first moment, of the nodes that stay put between
    the moments. The code's own nodes (bits, their inverses, the DAC sources)
    move between codes 8 and 7 and are left to the solver, because a nodeset
    held at the wrong code drives the operating point into gmin stepping."""
    time = rows[:, 0]
    columns = {name: index for index, name in enumerate(names)}
    lines = []
    for node in nodes:
        if node not in columns:
            raise SearchError(f"node {node} of the twin is missing from its snapshot")
        levels = [float(np.interp(moment, time, rows[:, columns[node]])) for moment in moments]
        if max(levels) - min(levels) <= tolerance:
            lines.append(f".nodeset v({node}) = {levels[0]:.9g}")
    if len(lines) < len(nodes) // 2:
        raise SearchError(f"only {len(lines)} of {len(nodes)} twin nodes hold still between codes")
    return "\n".join(lines) + "\n"


# THRESHOLDS AND FIGURES
def thresholds(codes, base_out, gain):
    """Threshold in electrons of each code: trip point less baseline, over the gain."""
    return {code: (kind, (volts - base_out) / gain) for code, (kind, volts, *rest) in codes.items()}


def best_code(levels, target=TARGET_E):
    """The code whose found threshold lies nearest the target; the lower code on a tie."""
    found = [(abs(electrons - target), code) for code, (kind, electrons) in levels.items() if kind == "trip"]
    if not found:
        raise SearchError("no code has its trip point inside its ramp")
    return min(found)[1]


def untrimmed(levels):
    kinds = {levels[code][0] for code in ZERO_CODES if code in levels}
    if kinds != {"trip"} or any(code not in levels for code in ZERO_CODES):
        raise SearchError(f"codes {ZERO_CODES} have no trip point inside their ramps")
    return sum(levels[code][1] for code in ZERO_CODES) / len(ZERO_CODES)


def check_ladder(levels):
    """The found trip points must rise with the code, or the DAC or the search is broken."""
    found = sorted((code, electrons) for code, (kind, electrons) in levels.items() if kind == "trip")
    for (low_code, low), (high_code, high) in zip(found, found[1:]):
        if not high > low:
            raise SearchError(f"code {high_code} trips at {high:.0f} e-, not above code {low_code} at {low:.0f} e-")


def check_bracket(levels, target=TARGET_E):
    """The target must lie between two adjacent found codes, or beyond an end code."""
    found = {code: electrons for code, (kind, electrons) in levels.items() if kind == "trip"}
    if found.get(CODES[0], target) > target or found.get(CODES[-1], target) < target:
        return
    for code in CODES[:-1]:
        if code in found and code + 1 in found and found[code] <= target <= found[code + 1]:
            return
    raise SearchError(f"no two adjacent codes found either side of {target:.0f} e-")


def figures(levels, target=TARGET_E, window=WINDOW_E):
    check_ladder(levels)
    check_bracket(levels, target)
    code = best_code(levels, target)
    error = levels[code][1] - target
    return {"trimmed_ok": int(abs(error) <= window), "untrimmed_e": untrimmed(levels),
            "trimmed_error_e": error, "code": code}


def middle(trips):
    """Codes 7 and 8 must both be found, as everything after is placed from them."""
    for code in ZERO_CODES:
        if code not in trips or trips[code][0] != "trip":
            kind = trips[code][0] if code in trips else "missing"
            raise SearchError(f"code {code} has no trip point on its wide ramp ({kind})")
    return trips[7], trips[8]


def placed_vth(guess, trips, base_out, gain_out, gain_follower, target=TARGET_E):
    """VTH that puts the mean threshold of codes 7 and 8 on the target, the
    trip points moving with VTH over the follower gain."""
    (_, trip7, _), (_, trip8, _) = middle(trips)
    mean = ((trip7 + trip8) / 2 - base_out) / gain_out
    return float(guess + (target - mean) * gain_follower)


def neighbours(trips, base_out, gain_out, target=TARGET_E):
    """Narrow windows around the predicted best code and its two neighbours,
    codes 7 and 8 aside, from the step between 7 and 8."""
    (_, trip7, shift7), (_, trip8, shift8) = middle(trips)
    if not trip8 > trip7:
        raise SearchError(f"code 8 trips at {trip8:.4f} V, not above code 7 at {trip7:.4f} V")
    level = base_out + target * gain_out
    centre = int(np.clip(7 + np.floor((level - trip7) / (trip8 - trip7) + 0.5), 1, 14))
    windows = []
    for code in (centre - 1, centre, centre + 1):
        if code in ZERO_CODES:
            continue
        shift = shift7 + (code - 7) * (shift8 - shift7)
        windows.append((code, shift - NARROW, shift + NARROW))
    return windows


# SEARCH
def twin(folder, header, netlist, root, half):
    plain = folder / "twin_header.spice"
    plain.write_text(plain_header(header.read_text()))
    segments = ramp_plan([(8, *WIDE), (7, *WIDE)], RATE, start=0.5e-6)
    log = run_ramps(folder, "twin", lambda options: deck(plain, netlist, root, twin_control(segments, options),
                                                          parameters(CALIBRATION_E)))
    guess = logged(log, "guess")
    base_out, gain_out, _, gain_follower = calibration(*table(folder / "twin_calibration.txt", 3).T)
    time, hit, out = table(folder / "twin_ramps.txt", 3).T
    vth = placed_vth(guess, ramp_trips(time, hit, out, segments, half), base_out, gain_out, gain_follower)
    names, rows = read_snapshot(folder / "twin_nodes.txt")
    nodes = read_nodes((folder / "twin_nodes.ic").read_text())
    (folder / "twin_nodes.spice").write_text(nodeset(names, rows, [segments[-1].end, segments[0].end], nodes))
    return vth, folder / "twin_nodes.spice"


def logged(log, key):
    found = re.findall(rf"(?m)^{key} ({NUMBER})\s*$", log)
    if len(found) != 1:
        raise SearchError(f"expected one line {key!r} in the log, found {len(found)}")
    return float(found[0])


def main():
    started = clock.monotonic()
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2

    # MISMATCH-FREE TWIN
    vth, nodes = twin(folder, header, netlist, root, half)
    placed = clock.monotonic()

    # CODES 7 AND 8
    wide = ramp_plan([(8, *WIDE), (7, *WIDE)], RATE, start=0.5e-6)
    run_ramps(folder, "sample", lambda options: deck(header, netlist, root, sample_control(wide, vth, "sample", options),
                                                     parameters(CALIBRATION_E, vth=vth), nodes))
    base_out, gain, _, _ = calibration(*table(folder / "sample_calibration.txt", 3).T)
    time, hit, out = table(folder / "sample_ramps.txt", 3).T
    trips = ramp_trips(time, hit, out, wide, half)

    # NEIGHBOURS OF THE BEST CODE
    narrow = ramp_plan(neighbours(trips, base_out, gain), RATE, start=0.5e-6)
    run_ramps(folder, "neighbours", lambda options: deck(header, netlist, root,
                                                         sample_control(narrow, vth, "neighbours", options),
                                                         parameters(CALIBRATION_E, vth=vth), nodes))
    time, hit, out = table(folder / "neighbours_ramps.txt", 3).T
    trips.update(ramp_trips(time, hit, out, narrow, half))
    levels = thresholds(trips, base_out, gain)
    result = figures(levels)

    # 10 KE- HIT AT THE TRIMMED CODE
    run(folder, "recovery", deck(header, netlist, root, RECOVERY,
                                 parameters(RECOVERY_E, rsten=1, code=result["code"], vth=vth), nodes))
    time, hit, out = table(folder / "recovery.txt", 3).T
    low_ns, residual = recovery(time, hit, out, base_out, gain, half)

    print(f"VTH placed at {vth:.5f} V on the mismatch-free channel ({placed - started:.1f} s)")
    print(f"baseline {base_out:.5f} V, gain {gain * 1e6:.2f} uV/e- at the CSA output")
    for code, (kind, electrons) in sorted(levels.items()):
        print(f"code {code:2d}: {electrons:8.1f} e-" + ("" if kind == "trip" else f" ({kind} its ramp)"))
    print(f"sample searched in {clock.monotonic() - started:.1f} s")
    for name, value in list(result.items()) + [("recovery_low_ns", low_ns), ("recovery_residual_e", residual)]:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, KeyError, OSError, ValueError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
