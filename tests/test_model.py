import math
import pathlib

import numpy as np
import pytest

from model import channel, fit, mismatch, noise, spice

GAIN = 30e-6  # V/e-


def ideal(rise=1e-13, settle=1e-13, swing=1e6, weak_current=0.0, weak_voltage=0.02, gain=GAIN):
    return channel.Csa(0.38, gain, rise, settle, swing, weak_current, weak_voltage)


def channel_model(**comparator):
    values = dict(threshold=1000.0, step=130.0, delay=2e-9, overdrive_charge=5000e-9, hold_shift=400.0,
                  raise_range1=300.0, raise_range2=120.0)
    values.update(comparator)
    csa = ideal(rise=3e-9, settle=1.5e-9, weak_current=2.4e10)
    return channel.Channel(csa, ideal(gain=GAIN / 2, rise=2e-9, settle=1e-9, weak_current=2.4e10), 0.72, 0.8,
                           channel.Comparator(**values), channel.Reset(15e-9, 2.8e11, 0.0), 130.0, 7.7e7)


# CSA KNOWN ANSWERS
def test_ideal_integrator_peak_is_gain_times_charge():
    assert channel.peak(ideal(), 5000) == pytest.approx(5000 * GAIN, rel=1e-3)


def test_hit_current_carries_the_charge():
    time = channel.time_grid(30e-9, 0.001e-9)
    assert np.trapezoid(channel.hit_current(time, 5000), time) == pytest.approx(5000, rel=1e-3)


def test_step_through_a_known_rc():
    rise = 4e-9
    csa = ideal(rise=rise)
    time = channel.time_grid(60e-9, 0.01e-9)
    output = channel.csa_transient(csa, time, 5000) - csa.base
    centre = channel.ARRIVAL + 0.65e-9  # the pulse is symmetric, short against the RC
    for delay in (rise, 2 * rise, 5 * rise):
        expected = 5000 * GAIN * -math.expm1(-delay / rise)
        assert np.interp(centre + delay, time, output) == pytest.approx(expected, rel=0.01)


def test_compression_lowers_the_output_and_inverts():
    csa = ideal(swing=2.0)
    assert csa.output(10000) == pytest.approx(0.3 / 1.15, rel=1e-9)
    assert csa.charge(csa.output(10000)) == pytest.approx(10000, rel=1e-9)


def test_weak_pull_discharges_towards_the_baseline():
    csa = ideal(weak_current=2e10)
    assert csa.weak_pull(0.3) == pytest.approx(2e10, rel=1e-6)
    assert csa.weak_pull(0.02) > 0 > csa.weak_pull(-0.02)
    time = channel.time_grid(80e-9)
    output = channel.csa_transient(csa, time, 2000)
    assert output[-1] < np.max(output)


# FITS
def test_range1_fit_recovers_known_parameters():
    truth = channel.Csa(0.38, 31e-6, 3.3e-9, 1.7e-9, 9.0, 2.4e10, 0.02)
    time = np.arange(0.0, 50e-9, 0.05e-9)
    runs = [(charge, time, channel.csa_transient(truth, time, charge)) for charge in (2000, 20000)]
    found, residual = fit.fit_range1(runs)
    assert found.gain == pytest.approx(truth.gain, rel=0.01)
    assert channel.peak(found, 5000) == pytest.approx(channel.peak(truth, 5000), rel=0.005)
    assert residual < 0.01


def test_crossing_takes_the_asked_edge():
    time = np.linspace(0, 10e-9, 1001)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    assert fit.crossing(time, pulse, 0.6, True) == pytest.approx(2e-9, abs=0.02e-9)
    assert fit.crossing(time, pulse, 0.6, False) == pytest.approx(6e-9, abs=0.02e-9)
    with pytest.raises(spice.SimulationError):
        fit.crossing(time, pulse, 0.6, True, after=7e-9)


def synthetic_hit(charge, trip, overdrive_charge, delay):
    time = np.arange(0.0, 80e-9, 0.02e-9)
    level = charge * np.clip((time - 20e-9) / 8e-9, 0, 1)
    decided = fit.decision_time(time, level, trip, overdrive_charge)
    return time, level, decided + delay


@pytest.mark.parametrize("order", [(2000, 10000), (10000, 2000)])
def test_decision_fit_in_both_orders(order):
    runs = [synthetic_hit(charge, 1000.0, 6000e-9, 2.5e-9) for charge in order]
    charge, delay, misfit = fit.fit_decision(runs, 1000.0)
    assert charge == pytest.approx(6000e-9, rel=0.02)
    assert delay == pytest.approx(2.5e-9, abs=0.05e-9)


def test_reset_slope_has_its_sign():
    time = np.linspace(0, 40e-9, 401)
    level = 10000 - 2.8e11 * np.clip(time - 10e-9, 0, None)
    assert fit.reset_slope(time, level, 15e-9, 35e-9) == pytest.approx(2.8e11, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.reset_slope(time, -level, 15e-9, 35e-9)


# WHOLE HIT
def test_hit_fires_once_and_resets():
    result = channel.hit(channel_model(), 10000)
    assert len(result.rises) == 1 and len(result.falls) == 1
    assert result.falls[0] > result.rises[0] + 15e-9


def test_hit_under_threshold_does_not_fire():
    assert channel.hit(channel_model(), 800).rises == []


@pytest.mark.parametrize("charges", [(2000, 10000), (10000, 2000)])
def test_walk_sign(charges):
    model = channel_model()
    rises = {charge: channel.hit(model, charge).rises[0] for charge in charges}
    assert rises[2000] > rises[10000] + 1e-9


# NOISE
def test_white_noise_rms_and_rice_rate():
    frequency = np.linspace(0, 100e6, 100001)
    density = np.full_like(frequency, 1e-8)
    assert noise.rms(frequency, density) == pytest.approx(1e-8 * math.sqrt(100e6), rel=1e-6)
    assert noise.crossing_rate(frequency, density) == pytest.approx(100e6 / math.sqrt(3), rel=1e-4)
    assert noise.enc(frequency, density, 25e-6) == pytest.approx(1e-4 / 25e-6, rel=1e-6)


def test_s_curve_half_at_threshold_and_rises():
    assert noise.fire_probability(1000, 1000, 130) == pytest.approx(0.5)
    assert noise.fire_probability(1130, 1000, 130) == pytest.approx(0.8413, abs=1e-4)
    assert noise.fire_probability(870, 1000, 130) == pytest.approx(0.1587, abs=1e-4)


@pytest.mark.parametrize("charges", [(1200, 1500), (1500, 1200)])
def test_double_firing_falls_with_charge(charges):
    low, high = sorted(charges)
    rates = {charge: noise.double_fire_probability(charge, 1000, 400, 15e-9, 130, 7.7e7) for charge in charges}
    assert rates[low] > rates[high] > 0
    margin = 1200 - 600
    assert rates[1200] == pytest.approx(15e-9 * 7.7e7 * math.exp(-0.5 * (margin / 130) ** 2), rel=1e-3)


# MISMATCH
def test_mismatch_of_a_known_netlist(cases):
    coefficients = mismatch.kit_coefficients(cases / "model_kit")
    assert coefficients == {"nmos": 0.004, "pmos": 0.002}
    netlist = (cases / "model_netlist.spice").read_text()
    sources = mismatch.offset_sources(netlist, coefficients)
    assert [round(sigma * 1e3, 6) for role, sigma, behind in sources] == [2, 2, 1, 1, 0.5, 2, 1]
    expected = math.sqrt((4 + 4 + 1 + 1 + 0.25) / 0.64 + 4 + 1) * 1e-3 / GAIN
    assert mismatch.offset_sigma(sources, GAIN, 0.8) == pytest.approx(expected, rel=1e-9)
    assert mismatch.step_sigma(netlist, coefficients, 130.0) == pytest.approx(1.3, rel=1e-9)


def test_mismatch_of_a_missing_kit_fails(cases):
    with pytest.raises(OSError):
        mismatch.kit_coefficients(cases / "nokit")


def test_netlist_without_a_cell_fails(cases):
    netlist = (cases / "model_netlist.spice").read_text().replace(".subckt follower", ".subckt buffer")
    with pytest.raises(mismatch.MismatchError):
        mismatch.offset_sources(netlist, {"nmos": 0.004, "pmos": 0.002})


# SIMULATION OUTPUTS
def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "csa_r1_2000.txt", 3)


def test_garbled_output_fails(cases):
    with pytest.raises(spice.SimulationError, match="garbled"):
        spice.read_table(cases / "model_garbled.txt", 3)


def test_wrong_column_count_fails(cases):
    with pytest.raises(spice.SimulationError, match="columns"):
        spice.read_table(cases / "model_garbled.txt", 4)


@pytest.mark.parametrize("name", ["model_failed.log", "model_fallback.log"])
def test_failed_run_logs_fail(cases, name):
    with pytest.raises(spice.SimulationError):
        spice.check_log((cases / name).read_text())


def test_missing_or_repeated_log_line_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_values("check 0.38\n", "check", 2)
    with pytest.raises(spice.SimulationError):
        spice.read_values("check 0.38 0.53\ncheck 0.38 0.53\n", "check", 2)
    assert spice.read_values("check 0.38 0.53\n", "check", 2) == [0.38, 0.53]


def test_simulator_that_stops_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "deck", "* empty\n.end\n", ngspice="false")
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "deck", "* empty\n.end\n", ngspice=str(tmp_path / "nokit-ngspice"))


def test_models_folder_is_where_the_header_library_lies():
    header = "* tt\n.lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n.temp 27\n"
    assert spice.models_folder(header) == pathlib.Path("/kit/libs.tech/ngspice/models")


def test_header_without_a_library_fails():
    with pytest.raises(spice.SimulationError):
        spice.models_folder("* tt\n.temp 27\n.param vdd=1.2\n")
