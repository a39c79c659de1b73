#!/usr/bin/env python3
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import channel, fit, mismatch, noise  # noqa: E402
from model.spice import SimulationError, deck, models_folder, read_table, read_values, run  # noqa: E402

FIT_CHARGES = (2000, 20000)  # range 1, the 5 ke- hit is kept out of every fit
RANGE2_CHARGE = 10000
CHECK_CHARGE = 5000
HIT_CHARGES = (2000, 10000)
THRESHOLD_E = 1000
HOLD_SHIFT_E = 400.0  # design value of the comparator's hold source
RAISE_RATIO = 22.0 / 55.0  # range-2 sink over the range-1 sinks, in volts at the pair's sources

PROBES = "v(xchannel.csa_out) v(xchannel.follower_out)"


# NGSPICE CONTROL
def csa_control():
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for range_, charges in ((0, FIT_CHARGES), (1, (RANGE2_CHARGE,))):
        for charge in charges:
            lines += [f"alterparam range = {range_}", f"alterparam charge = {charge}", "reset",
                      "tran 0.05n 50n", f"wrdata csa_r{range_ + 1}_{charge}.txt {PROBES}"]
    return "\n".join(lines)


CHECK = f"""
tran 0.05n 50n
meas tran check_base avg v(xchannel.csa_out) from=14n to=19n
meas tran check_peak max v(xchannel.csa_out) from=20n to=50n
echo "check $&check_base $&check_peak"
"""

# VTH is first placed from the fitted follower gain, and codes 7 and 8 are
# swept around it. The comparator's own offset is then taken out of VTH
# once, and the trip points move with VTH over the follower gain, so the
# hits run at a threshold near its target without a second sweep.
TRIP = """
alter v.xsettings.vcode dc = {code}
dc vshift -15m 95m 1m
meas dc trip{code} find v(xchannel.csa_out) when v(hit)=$half rise=1
echo "trip {code} $&trip{code}"
set trip{code} = $&trip{code}
"""


def comparator_control(vdd, vth, target, follower_gain):
    lines = ["set wr_singlescale", "set wr_vecnames", f"set half = {vdd / 2:.6f}"]
    for code in (7, 8):
        lines.append(TRIP.format(code=code))
    lines += [f"let vth_placed = {vth:.6f} + ({target:.6f} - ($trip7 + $trip8) / 2) * {follower_gain:.6f}",
              'echo "placed $&vth_placed"', "alterparam vth = $&vth_placed", "alterparam rsten = 1"]
    for charge in HIT_CHARGES:
        lines += [f"alterparam charge = {charge}", "reset", "tran 0.05n 90n",
                  f"wrdata hit_{charge}.txt v(xchannel.csa_out) v(hit) v(xchannel.rstb)"]
    return "\n".join(lines)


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


def fit_comparator(folder, log, range1, follower_gain, vdd, vth):
    placed = read_values(log, "placed", 1)[0]
    moved = (placed - vth) / follower_gain
    trips = {code: (read_values(log, f"trip {code}", 1)[0] + moved - range1.base) for code in (7, 8)}
    trips = {code: float(range1.charge(excursion)) for code, excursion in trips.items()}
    step = trips[8] - trips[7]
    if not step > 0:
        raise fit.FitError(f"code 8 trips at {trips[8]:.0f} e-, not above code 7 at {trips[7]:.0f} e-")
    threshold = (trips[7] + trips[8]) / 2

    hits = {}
    for charge in HIT_CHARGES:
        table = read_table(folder / f"hit_{charge}.txt", 4)
        time, output, hit, rstb = table.T
        level = range1.charge(output - range1.base)
        rise = fit.crossing(time, hit, vdd / 2, True, channel.ARRIVAL)
        hits[charge] = (time, level, hit, rstb, rise)
    decisions = [(time, level, rise) for time, level, _, _, rise in hits.values()]
    overdrive_charge, delay, misfit = fit.fit_decision(decisions, trips[8])

    time, level, hit, rstb, rise = hits[max(HIT_CHARGES)]
    start = fit.crossing(time, rstb, vdd / 2, False, rise)
    fall = fit.crossing(time, hit, vdd / 2, False, rise)
    stop = fit.crossing(time, rstb, vdd / 2, True, start)
    current = fit.reset_slope(time, level, start + 5e-9, fall - 2e-9)
    raise_range1 = float(np.interp(fall, time, level)) - trips[8]
    comparator = channel.Comparator(threshold, step, delay, overdrive_charge, HOLD_SHIFT_E, raise_range1, 0.0)
    reset = channel.Reset(start - rise, current, stop - fall)
    return comparator, reset, misfit, placed


def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    models = models_folder(header.read_text())

    # CSA AND FOLLOWER
    run(folder, "csa", deck("* CSA hits for the model fit", header, netlist, root, csa_control()))
    range1, range2, follower_gain, follower_base, csa_per_electron, residuals = fit_csa(folder)

    # COMPARATOR AND RESET
    vth = follower_base + THRESHOLD_E * csa_per_electron * follower_gain
    target = range1.base + THRESHOLD_E * csa_per_electron
    control = comparator_control(vdd, vth, target, follower_gain)
    log = run(folder, "comparator", deck("* Comparator trip points and delays for the model fit", header, netlist,
                                         root, control, f"charge=0 range=0 rsten=0 mask=0 code=8 vth={vth:.6f} ramp=0"))
    comparator, reset, misfit, vth = fit_comparator(folder, log, range1, follower_gain, vdd, vth)
    comparator.raise_range2 = comparator.raise_range1 * RAISE_RATIO * range1.gain / range2.gain

    # NOISE
    run(folder, "noise", deck("* Output noise for the model", header, netlist, root, NOISE))
    spectrum = read_table(folder / "noise_spectrum.txt", 2)
    frequency, density = spectrum.T
    enc = noise.enc(frequency, density, csa_per_electron * follower_gain)
    rate = noise.crossing_rate(frequency, density)
    coefficients = mismatch.kit_coefficients(models)
    netlist_text = netlist.read_text()
    sources = mismatch.offset_sources(netlist_text, coefficients)
    offset_sigma = mismatch.offset_sigma(sources, range1.gain, follower_gain)
    step_sigma = mismatch.step_sigma(netlist_text, coefficients, comparator.step)
    model = channel.Channel(range1, range2, follower_base, follower_gain, comparator, reset, enc, rate,
                            offset_sigma, step_sigma)
    (folder / "model_parameters.json").write_text(json.dumps(model.as_dict(), indent=2) + "\n")

    # PREDICTION OF THE 5 KE- PEAK
    check = run(folder, "check", deck("* 5 ke- hit, kept out of the fit", header, netlist, root, CHECK,
                                      f"charge={CHECK_CHARGE} range=0 rsten=0 mask=0 code=8 vth=1.2 ramp=0"))
    base, peak = read_values(check, "check", 2)
    simulated = peak - base
    predicted = channel.peak(range1, CHECK_CHARGE)
    if not simulated > 0:
        raise SimulationError(f"the 5 ke- hit gave no peak ({simulated:g} V)")

    print(f"range 1: {range1.gain * 1e6:.2f} uV/e-, poles {range1.rise * 1e9:.2f} and {range1.settle * 1e9:.2f} ns, "
          f"swing {range1.swing:.2f} V, "
          f"weak pull {range1.weak_current * channel.ELECTRON * 1e9:.2f} nA over {range1.weak_voltage * 1e3:.0f} mV, "
          f"fit residual {residuals[0] * 100:.2f} % of the peak")
    print(f"range 2: {range2.gain * 1e6:.2f} uV/e-, poles {range2.rise * 1e9:.2f} and {range2.settle * 1e9:.2f} ns, fit residual {residuals[1] * 100:.2f} %")
    print(f"follower: {follower_gain:.3f} V/V, baseline {follower_base:.4f} V")
    print(f"comparator: threshold {comparator.threshold:.0f} e- (VTH {vth:.4f} V), step {comparator.step:.1f} e-, "
          f"delay {comparator.delay * 1e9:.2f} ns, decision charge {comparator.overdrive_charge * 1e9:.0f} e-.ns "
          f"(delay misfit {misfit * 1e12:.0f} ps), raise {comparator.raise_range1:.0f} e- in range 1")
    print(f"reset: {reset.current * channel.ELECTRON * 1e9:.1f} nA, starts {reset.delay * 1e9:.1f} ns after HIT, "
          f"ends {reset.release * 1e9:.1f} ns after HIT falls")
    print(f"noise: ENC {enc:.1f} e- rms, Rice rate {rate * 1e-6:.1f} MHz")
    print(f"mismatch: untrimmed spread {offset_sigma:.0f} e- rms, trim step spread {step_sigma:.1f} e- rms "
          f"(kit coefficients and netlist areas)")
    print(f"5 ke- peak: {simulated * 1e3:.3f} mV simulated, {predicted * 1e3:.3f} mV predicted")
    print(f"peak_error_pct = {abs(predicted - simulated) / simulated * 100:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, fit.FitError, mismatch.MismatchError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
