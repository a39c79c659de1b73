#!/usr/bin/env python3
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import channel, fit, mismatch, noise, sensitivity  # noqa: E402
from model.spice import SimulationError, deck, models_folder, nodeset, read_table, read_values, run  # noqa: E402

FIT_CHARGES = (2000, 20000)  # range 1, the 5 ke- hit is kept out of every fit
RANGE2_CHARGE = 10000
CHECK_CHARGE = 5000
HIT_CHARGES = (2000, 10000)
THRESHOLD_E = 1000
RAISE_RATIO = 22.0 / 55.0  # range-2 sink over the range-1 sinks, in volts at the pair's sources

PROBES = "v(xchannel.csa_out) v(xchannel.follower_out)"


# NGSPICE CONTROL
def csa_control():
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for range_, charges in ((0, FIT_CHARGES), (1, (RANGE2_CHARGE,))):
        for charge in charges:
            lines += [f"alterparam range = {range_}", f"alterparam charge = {charge}", "reset",
                      "tran 0.1n 50n", f"wrdata csa_r{range_ + 1}_{charge}.txt {PROBES}"]
    return "\n".join(lines)


CHECK = f"""
tran 0.05n 50n
meas tran check_base avg v(xchannel.csa_out) from=14n to=19n
meas tran check_peak max v(xchannel.csa_out) from=20n to=50n
echo "check $&check_base $&check_peak"
"""

# TRIP POINTS
# vshift rises through a wide window and falls back at code 8 and then at
# code 7, as the trim search does it, and a code's trip point is the mean of
# the CSA output at HIT's rise and fall. VTH is then placed from them, and
# the trip points move with VTH over the follower gain.
WIDE = (-0.015, 0.095)  # V of vshift
RATE = 20e-3 / 1e-6  # V/s
MAX_SPLIT = 6e-3  # V at the CSA output between HIT's rise and fall on a ramp


# INTEGRATION ON SLOW RAMPS
# SG13G2's MOS stop now and then with a timestep too small where a slow ramp
# takes HIT through its edge, and which integration goes through changes from
# corner to corner. A ramp deck is therefore tried with each of these in turn,
# and it fails only when every one stops.
TRIP_ATTEMPTS = (("method=trap reltol=1e-4", 50e-9), ("method=gear reltol=1e-4", 20e-9), ("method=trap", 10e-9))
HOLD_ATTEMPTS = (("method=gear reltol=1e-4", 10e-9), ("method=trap reltol=1e-4", 10e-9), ("method=gear", 5e-9))


def run_ramps(folder, name, build, attempts):
    """Runs the deck that build(options, step) writes, with each integration
    in turn until one goes through a stop at a timestep too small."""
    stops = []
    for options, step in attempts:
        try:
            return run(folder, name, build(options, step))
        except SimulationError:
            log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").exists() else ""
            if "timestep too small" not in log.lower():
                raise
            stops.append(f"{options}, steps of {step * 1e9:.0f} ns")
            (folder / f"{name}.log").rename(folder / f"{name}_{len(stops)}.log")
    raise SimulationError(f"{name} stopped with a timestep too small with every integration ({'; '.join(stops)})")


def ramp_control(name, segments, source, options, step, point_source=None):
    ramp, point = sensitivity.ramp_sources(segments)
    lines = ["set wr_singlescale", "set wr_vecnames", f"option {options}",
             f"alter @{source}[dc] = {segments[0].low:.6g}", f"alter @{source}[pwl] = {ramp}"]
    if point_source:
        lines.append(f"alter @{point_source}[pwl] = {point}")
    lines += [f"tran 10n {segments[-1].end:.6g} 0 {step:.3g}", f"wrdata {name}.txt v(hit) v(xchannel.csa_out)"]
    return "\n".join(lines)


# HOLD SHIFT
# With the delay's sink bias pulled to ground through 100 ohm the reset never
# starts, so a HIT raised by a slow ramp of vshift keeps HOLD high until it
# falls. The hold shift is how much further its fall lies under its rise
# than at RSTEN low.
HOLD_WINDOW = (-0.035, 0.008)  # V of vshift about code 8's trip point
DELAY_OFF = "rdelay_off vbdly 0 100\n"


def hits_control():
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for charge in HIT_CHARGES:
        lines += [f"alterparam charge = {charge}", "reset", "tran 0.1n 90n",
                  f"wrdata hit_{charge}.txt v(xchannel.csa_out) v(hit) v(xchannel.rstb)"]
    return "\n".join(lines)


def hold_segments(shift):
    return sensitivity.ramp_plan([8], shift + HOLD_WINDOW[0], shift + HOLD_WINDOW[1], RATE, 0.5e-6)


NOISE = """
set wr_singlescale
set wr_vecnames
noise v(xchannel.follower_out) iprobe dec 20 10k 1G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
"""


# FITS
def fit_csa(folder):
    runs = []
    for charge in FIT_CHARGES:
        table = read_table(folder / f"csa_r1_{charge}.txt", 3)
        runs.append((charge, table[:, 0], table[:, 1], table[:, 2]))
    range1, residual1 = fit.fit_range1([(charge, time, output) for charge, time, output, _ in runs])
    table = read_table(folder / f"csa_r2_{RANGE2_CHARGE}.txt", 3)
    range2, residual2 = fit.fit_range2((RANGE2_CHARGE, table[:, 0], table[:, 1]), range1)
    # The follower is taken on the smallest hit, as its gain falls over a
    # large swing and the threshold lies near the baseline.
    charge, time, output, follower = runs[0]
    follower_base = fit.baseline(time, follower)
    csa_per_electron = (np.max(output) - fit.baseline(time, output)) / charge
    follower_gain = fit.follower_gain(np.max(follower) - follower_base, csa_per_electron * charge)
    return range1, range2, follower_gain, follower_base, csa_per_electron, (residual1, residual2)


def fit_trips(folder, segments, vdd):
    """Trip points of codes 8 and 7 (V at the CSA output) and the split of their crossings."""
    time, hit, output = read_table(folder / "trips.txt", 3).T
    found = {segment.point: sensitivity.segment_trip(time, hit, output, segment, vdd / 2, MAX_SPLIT)
             for segment in segments}
    if not found[8][0] > found[7][0]:
        raise fit.FitError(f"code 8 trips at {found[8][0]:.4f} V, not above code 7 at {found[7][0]:.4f} V")
    return found


def fit_hold(folder, shift, trip, split, range1, vdd):
    """Hold shift (held e-) from the ramp with the reset held off."""
    time, hit, output = read_table(folder / "hold.txt", 3).T
    (segment,) = hold_segments(shift)
    _, held = sensitivity.segment_trip(time, hit, output, segment, vdd / 2, HOLD_WINDOW[1] - HOLD_WINDOW[0])
    volts = held - split
    if not volts > 0:
        raise fit.FitError(f"HIT fell {held * 1e3:.2f} mV under its rise with HOLD high, not more than the "
                           f"{split * 1e3:.2f} mV without it")
    return float(range1.charge(trip - range1.base) - range1.charge(trip - volts - range1.base))


def fit_comparator(folder, trips, hold_shift, range1, vdd):
    charges = {code: float(range1.charge(level - range1.base)) for code, (level, split) in trips.items()}
    step = charges[8] - charges[7]
    threshold = (charges[7] + charges[8]) / 2

    hits = {}
    for charge in HIT_CHARGES:
        table = read_table(folder / f"hit_{charge}.txt", 4)
        time, output, hit, rstb = table.T
        level = range1.charge(output - range1.base)
        rise = fit.crossing(time, hit, vdd / 2, True, channel.ARRIVAL)
        hits[charge] = (time, level, hit, rstb, rise)
    decisions = [(time, level, rise) for time, level, _, _, rise in hits.values()]
    overdrive_charge, delay, misfit = fit.fit_decision(decisions, charges[8])

    time, level, hit, rstb, rise = hits[max(HIT_CHARGES)]
    start = fit.crossing(time, rstb, vdd / 2, False, rise)
    fall = fit.crossing(time, hit, vdd / 2, False, rise)
    stop = fit.crossing(time, rstb, vdd / 2, True, start)
    current = fit.reset_slope(time, level, start + 5e-9, fall - 2e-9)
    raise_range1 = float(np.interp(fall, time, level)) - charges[8]
    comparator = channel.Comparator(threshold, step, delay, overdrive_charge, hold_shift, raise_range1, 0.0)
    reset = channel.Reset(start - rise, current, stop - fall)
    return comparator, reset, misfit


# THRESHOLD SPREAD
def spread(folder, header, netlist, root, vdd, vth, shift, coefficients, rest):
    """Threshold variance at the CSA output (V2) of each device group, from
    one DC sweep of offsets with the comparator's output held."""
    text = netlist.read_text()
    devices = sensitivity.devices(text)
    cell, decision = sensitivity.decision_node(text, (pathlib.Path(root) / "spice/channel.spice").read_text())
    path = folder / "sensitivity_netlist.spice"
    path.write_text(sensitivity.perturbed(text, sensitivity.sweep_offsets(devices)))
    control = f"alter vshift dc = {shift:.6f}\n" + sensitivity.sweep_control(devices, "vth", "xchannel.follower_out",
                                                                            "xchannel.csa_out", vdd, vth)
    nodes = folder / "sensitivity_nodes.spice"
    nodes.write_text(nodeset(rest, exclude={decision.lower()}))
    body = deck("* Threshold sensitivity of every device", header, path, root, control,
                f"charge=0 range=0 rsten=0 mask=0 code=8 vth={vth:.6f} ramp=0", nodes)
    body = body.replace(".control", sensitivity.bench_lines(devices, decision, vdd / 2) + ".control", 1)
    log = run(folder, "sensitivity", body)
    switching = read_values(log, "switching", 1)[0]
    tripping = read_values(log, "tripping", 1)[0]
    if not 0 < switching < vdd:
        raise sensitivity.SensitivityError(f"HIT crosses half the supply with the comparator's output at "
                                           f"{switching:.3f} V")
    weights, small_gain, _, common_mode = sensitivity.weights(read_table(folder / "sensitivity.txt", 5), devices)
    with open(folder / "sensitivity_weights.txt", "w") as table:
        table.write("cell device kind weight sigma_mv\n")
        for device in devices:
            table.write(f"{device.cell} {device.name} {device.kind} {weights[device.index]:.5f} "
                        f"{sensitivity.sigma(device, coefficients) * 1e3:.4f}\n")
    return (sensitivity.variances(devices, weights, coefficients), devices, small_gain, tripping - vth, switching,
            common_mode)


def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    models = models_folder(header.read_text())
    coefficients = mismatch.kit_coefficients(models)

    # SOLUTION AT REST
    run(folder, "rest", deck("* Channel at rest", header, netlist, root, "op\nwrnodev rest.ic"))
    nodes = folder / "rest_nodes.spice"
    nodes.write_text(nodeset((folder / "rest.ic").read_text()))

    # CSA AND FOLLOWER
    run(folder, "csa", deck("* CSA hits for the model fit", header, netlist, root, csa_control(), nodes=nodes))
    range1, range2, follower_gain, follower_base, csa_per_electron, residuals = fit_csa(folder)

    # TRIP POINTS AND VTH
    vth = follower_base + THRESHOLD_E * csa_per_electron * follower_gain
    target = range1.base + THRESHOLD_E * csa_per_electron
    segments = sensitivity.ramp_plan([8, 7], *WIDE, RATE, 0.5e-6)

    # A second solution at rest, with VTH near its place, for the decks that
    # hold the comparator there.
    run(folder, "near", deck("* Channel at rest, VTH near its place", header, netlist, root, "op\nwrnodev near.ic",
                             f"charge=0 range=0 rsten=0 mask=0 code=8 vth={vth:.6f} ramp=0"))
    near = folder / "near_nodes.spice"
    near.write_text(nodeset((folder / "near.ic").read_text()))

    run_ramps(folder, "trips", lambda options, step: deck(
        "* Comparator trip points for the model fit", header, netlist, root,
        ramp_control("trips", segments, "vshift", options, step, "v.xsettings.vcode"),
        f"charge=0 range=0 rsten=0 mask=0 code=8 vth={vth:.6f} ramp=0", near), TRIP_ATTEMPTS)
    trips = fit_trips(folder, segments, vdd)
    mean = (trips[7][0] + trips[8][0]) / 2
    placed = vth + (target - mean) * follower_gain
    trips = {code: (level + (placed - vth) / follower_gain, split) for code, (level, split) in trips.items()}
    shift = trips[8][0] - range1.base

    # THRESHOLD SPREAD
    # The sweep finds code 8's trip point on VTH with the CSA output at code 8's
    # level, which takes out the common-mode error of the placement above.
    groups, devices, small_gain, moved, switching, common_mode = spread(
        folder, header, netlist, root, vdd, placed, shift, coefficients, (folder / "near.ic").read_text())
    placed += moved

    # DECISION, RESET AND HOLD SHIFT
    run(folder, "hits", deck("* Comparator delays and reset for the model fit", header, netlist, root, hits_control(),
                             f"charge=0 range=0 rsten=1 mask=0 code=8 vth={placed:.6f} ramp=0", near))
    run_ramps(folder, "hold", lambda options, step: deck(
        "* Hold shift for the model fit", header, netlist, root,
        ramp_control("hold", hold_segments(shift), "vshift", options, step),
        f"charge=0 range=0 rsten=1 mask=0 code=8 vth={placed:.6f} ramp=0", near).replace(
            ".control", DELAY_OFF + ".control", 1), HOLD_ATTEMPTS)
    hold_shift = fit_hold(folder, shift, trips[8][0], trips[8][1], range1, vdd)
    comparator, reset, misfit = fit_comparator(folder, trips, hold_shift, range1, vdd)
    comparator.raise_range2 = comparator.raise_range1 * RAISE_RATIO * range1.gain / range2.gain

    # NOISE
    run(folder, "noise", deck("* Output noise for the model", header, netlist, root, NOISE, nodes=nodes))
    spectrum = read_table(folder / "noise_spectrum.txt", 2)
    frequency, density = spectrum.T
    enc = noise.enc(frequency, density, csa_per_electron * follower_gain)
    rate = noise.crossing_rate(frequency, density)
    netlist_text = netlist.read_text()
    step_sigma = mismatch.step_sigma(netlist_text, coefficients, comparator.step)

    # PREDICTION OF THE 5 KE- PEAK
    check = run(folder, "check", deck("* 5 ke- hit, kept out of the fit", header, netlist, root, CHECK,
                                      f"charge={CHECK_CHARGE} range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0", nodes))
    base, peak = read_values(check, "check", 2)
    simulated = peak - base
    predicted = channel.peak(range1, CHECK_CHARGE)
    if not simulated > 0:
        raise SimulationError(f"the 5 ke- hit gave no peak ({simulated:g} V)")

    # The spread is read in electrons through the 5 ke- peak, as the trim search does.
    total = sum(groups.values())
    offset_sigma = float(np.sqrt(total)) / (simulated / CHECK_CHARGE)
    model = channel.Channel(range1, range2, follower_base, follower_gain, comparator, reset, enc, rate,
                            offset_sigma, step_sigma)
    (folder / "model_parameters.json").write_text(json.dumps(model.as_dict(), indent=2) + "\n")
    with open(folder / "model_spread.txt", "w") as table:
        table.write("cell gate drain kind share_pct sigma_e\n")
        for (cell, gate, drain, kind), part in sorted(groups.items(), key=lambda item: -item[1]):
            table.write(f"{cell} {gate} {drain} {kind} {part / total * 100:.3f} "
                        f"{np.sqrt(part) / (simulated / CHECK_CHARGE):.1f}\n")

    print(f"range 1: {range1.gain * 1e6:.2f} uV/e-, poles {range1.rise * 1e9:.2f} and {range1.settle * 1e9:.2f} ns, "
          f"swing {range1.swing:.2f} V, "
          f"weak pull {range1.weak_current * channel.ELECTRON * 1e9:.2f} nA over {range1.weak_voltage * 1e3:.0f} mV, "
          f"fit residual {residuals[0] * 100:.2f} % of the peak")
    print(f"range 2: {range2.gain * 1e6:.2f} uV/e-, poles {range2.rise * 1e9:.2f} and {range2.settle * 1e9:.2f} ns, "
          f"fit residual {residuals[1] * 100:.2f} %")
    print(f"follower: {follower_gain:.3f} V/V over a hit, {small_gain:.3f} V/V small-signal, "
          f"baseline {follower_base:.4f} V")
    print(f"comparator: threshold {comparator.threshold:.0f} e- (VTH {placed:.4f} V), step {comparator.step:.1f} e-, "
          f"crossings {trips[8][1] * 1e3:.2f} mV apart at code 8, "
          f"delay {comparator.delay * 1e9:.2f} ns, decision charge {comparator.overdrive_charge * 1e9:.0f} e-.ns "
          f"(delay misfit {misfit * 1e12:.0f} ps), raise {comparator.raise_range1:.0f} e- in range 1")
    print(f"reset: {reset.current * channel.ELECTRON * 1e9:.1f} nA, starts {reset.delay * 1e9:.1f} ns after HIT, "
          f"ends {reset.release * 1e9:.1f} ns after HIT falls")
    print(f"noise: ENC {enc:.1f} e- rms, Rice rate {rate * 1e-6:.1f} MHz")
    print(f"sensitivity: {len(devices)} devices, comparator output held at {switching:.3f} V, trip point "
          f"{moved * 1e3:+.2f} mV from the first placement, input answered {common_mode:.3f} times as much as VTH")
    print(f"hold shift: {comparator.hold_shift:.0f} e-")
    for (cell, gate, drain, kind), part in sorted(groups.items(), key=lambda item: -item[1]):
        if part > 0.01 * total:
            print(f"  {cell} {kind} gate {gate} drain {drain}: {part / total * 100:.1f} % of the variance")
    print(f"5 ke- peak: {simulated * 1e3:.3f} mV simulated, {predicted * 1e3:.3f} mV predicted")
    print(f"trim step spread {step_sigma:.1f} e- rms")
    print(f"untrimmed_e = {offset_sigma:.4g}")
    print(f"peak_error_pct = {abs(predicted - simulated) / simulated * 100:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, fit.FitError, mismatch.MismatchError, sensitivity.SensitivityError, KeyError, OSError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
