import math
import pathlib

import numpy as np
import pytest

from model import channel, fit, matrix, mismatch, noise, sensitivity, spice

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
    time = np.linspace(0, 15e-9, 151)
    rates = {charge: noise.double_fire_probability(time, np.full_like(time, charge), 1000, 400, 130, 7.7e7)
             for charge in charges}
    low, high = sorted(charges)
    assert rates[low] > rates[high] > 0
    margin = 1200 - 600
    assert rates[1200] == pytest.approx(15e-9 * 7.7e7 * math.exp(-0.5 * (margin / 130) ** 2), rel=1e-3)


def test_double_firing_takes_the_decayed_level():
    time = np.linspace(0, 15e-9, 151)
    held = noise.double_fire_probability(time, np.full_like(time, 1500.0), 1000, 400, 130, 7.7e7)
    decayed = noise.double_fire_probability(time, np.linspace(1500.0, 1100.0, 151), 1000, 400, 130, 7.7e7)
    assert decayed > 10 * held


def test_double_firing_without_a_hold_fails():
    with pytest.raises(ValueError):
        noise.double_fire_probability([0.0], [1500.0], 1000, 400, 130, 7.7e7)


# FIRING THRESHOLD
def test_firing_threshold_meets_the_trip_point_when_the_decision_is_instant():
    model = channel_model(overdrive_charge=1e-15, delay=0.1e-9)
    model.range1.weak_current = 0.0
    assert matrix.firing_threshold(model, 1000.0) == pytest.approx(1000.0, abs=10)


def test_firing_threshold_rises_with_the_decision_charge():
    quick = matrix.firing_threshold(channel_model(overdrive_charge=1000e-9), 1000.0)
    slow = matrix.firing_threshold(channel_model(overdrive_charge=10000e-9), 1000.0)
    assert 1000 < quick < slow


# MISMATCH
def test_kit_coefficients(cases):
    assert mismatch.kit_coefficients(cases / "model_kit") == {"nmos": 0.004, "pmos": 0.002, "rppd": 0.015}


def test_step_spread_of_a_known_netlist(cases):
    netlist = (cases / "model_netlist.spice").read_text()
    assert mismatch.step_sigma(netlist, {"nmos": 0.004, "pmos": 0.002}, 130.0) == pytest.approx(1.3, rel=1e-9)


def test_mismatch_of_a_missing_kit_fails(cases):
    with pytest.raises(OSError):
        mismatch.kit_coefficients(cases / "nokit")


# SENSITIVITY
@pytest.fixture
def netlist(cases):
    return (cases / "model_sensitivity.spice").read_text()


def test_devices_of_a_known_netlist(netlist):
    found = sensitivity.devices(netlist)
    names = [(device.cell, device.name) for device in found]
    assert ("comparator", "XD0") not in names  # a dummy
    assert len(found) == 13 and names[-1] == ("follower", "XM2")
    byname = {device.name: device for device in found if device.cell == "comparator"}
    assert byname["XM5"].length == pytest.approx(0.75e-6) and byname["XM6"].multiplier == 2
    assert byname["XM4"].group != byname["XM5"].group  # a mirror's two sides stay apart
    assert byname["XR1"].kind == "rppd" and byname["XR1"].gate == "src1"
    coefficients = {"nmos": 0.004, "pmos": 0.002, "rppd": 0.015}
    assert sensitivity.sigma(byname["XM1"], coefficients) == pytest.approx(2e-3)
    assert sensitivity.sigma(byname["XM6"], coefficients) == pytest.approx(0.002 / 1.0)


def test_offsets_go_in_series_with_the_gate(netlist):
    found = {device.name: device for device in sensitivity.devices(netlist) if device.cell == "comparator"}
    text = sensitivity.perturbed(netlist, {found["XM1"].index: [(1, 1e-3)], found["XR2"].index: [(4, 0.01)]})
    lines = text.splitlines()
    assert lines[0] == ".global mmsel"
    assert f"XM1 D1 mm_{found['XM1'].index} SRC1 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1" in lines
    assert f"bmm_{found['XM1'].index} mm_{found['XM1'].index} INP v=(abs(v(mmsel) - 1) < 0.5 ? 0.001 : 0)" in lines
    assert any(line.startswith(f"bmm_{found['XR2'].index} mm_{found['XR2'].index} TAIL v=(")
               and line.endswith(f"*v(SRC2, mm_{found['XR2'].index})") for line in lines)
    assert "XM2 D2 INN SRC2 VSS sg13_lv_nmos w=4u l=1u ng=1 m=1" in lines


def test_netlist_without_devices_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.devices(".subckt empty A B\nR1 A B 1k\n.ends\n")


def test_decision_node_follows_the_netlist(netlist, cases):
    channel_text = (cases / "model_channel.spice").read_text()
    assert sensitivity.decision_node(netlist, channel_text) == ("comparator", "xchannel.decision")


def test_output_that_is_also_a_gate_fails(netlist):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.output_net(netlist.replace("XMC VDD SRC2", "XMC VDD X"), "comparator")


def test_channel_with_two_cells_on_vth_fails(cases):
    channel_text = (cases / "model_channel.spice").read_text().replace("VBSF VDD VSS follower", "VTH VDD VSS follower")
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.threshold_instance(channel_text)


def sweep_table(weights, per_volt=2e-6, gain=0.9, common_mode=1.3, reference=0.0, last=None):
    """A sweep with known weights (CSA volts a volt of offset) of the gate
    offsets, VTH and feedback steps of a millivolt, and the comparator at its
    trip point, answering its input common_mode times as much as VTH."""
    per_output = -per_volt * gain * common_mode
    rows = [[0, reference, 0.75, 0.75, 0.42]]
    for index, weight in enumerate(weights, start=1):
        rows.append([index, reference - per_output * sensitivity.OFFSET * weight, 0.75, 0.75, 0.42])
    count = len(weights)
    rows.append([count + 1, reference + per_volt * 1e-3, 0.751, 0.75, 0.42])
    rows.append([count + 2, reference + per_output * 1e-3, 0.75, 0.75 + gain * 1e-3, 0.421])
    rows.append([count + 3, reference if last is None else last, 0.75, 0.75, 0.42])
    return np.array(rows, dtype=float)


def mos_devices(count):
    return [sensitivity.Device(index, "comparator", f"XM{index}", "nmos", ("d", "g", "s", "b"), 1e-6, 1e-6, 1.0)
            for index in range(1, count + 1)]


def test_weights_of_a_known_sweep():
    found = mos_devices(3)
    weights, gain, off_trip, common_mode = sensitivity.weights(sweep_table([1.0, -2.5, 0.0]), found)
    assert gain == pytest.approx(0.9)
    assert [weights[index] for index in (1, 2, 3)] == pytest.approx([1.0, -2.5, 0.0], abs=1e-9)
    assert off_trip == pytest.approx(0.0)
    assert common_mode == pytest.approx(1.3)


def test_sweep_whose_input_and_vth_agree_in_sign_fails():
    table = sweep_table([1.0, 2.0])
    table[4, 1] = -table[4, 1]
    with pytest.raises(sensitivity.SensitivityError, match="same way"):
        sensitivity.weights(table, mos_devices(2))


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_variance_adds_by_group_in_both_orders(order):
    found = mos_devices(2)
    found[1].nets = ("x", "g", "s", "b")
    weights = dict(zip((1, 2), order))
    groups = sensitivity.variances(found, weights, {"nmos": 0.004})
    assert sorted(groups.values()) == pytest.approx([(0.004 * 1.0) ** 2, (0.004 * 3.0) ** 2])
    assert max(groups, key=groups.get)[2] == ("d/s" if order[0] == 3.0 else "s/x")


def test_fingers_with_drain_and_source_swapped_share_a_group():
    found = mos_devices(2)
    found[1].nets = (found[0].nets[2], found[0].nets[1], found[0].nets[0], found[0].nets[3])
    groups = sensitivity.variances(found, {1: 1.0, 2: 1.0}, {"nmos": 0.004})
    assert len(groups) == 1


def test_output_given_as_an_extracted_source_is_found(netlist):
    swapped = netlist.replace("XM9 X VBCMP VSS VSS", "XM9 VSS VBCMP X VSS")
    assert swapped != netlist
    assert sensitivity.output_net(swapped, "comparator") == sensitivity.output_net(netlist, "comparator")


def test_sweep_with_a_missing_point_fails():
    with pytest.raises(sensitivity.SensitivityError, match="solved"):
        sensitivity.weights(sweep_table([1.0, 2.0])[:-1], mos_devices(2))


def test_sweep_that_left_its_solution_fails():
    with pytest.raises(sensitivity.SensitivityError, match="reference"):
        sensitivity.weights(sweep_table([1.0, 2.0], last=5e-9), mos_devices(2))


def test_sweep_away_from_the_trip_point_fails():
    table = sweep_table([1.0, 2.0], reference=2e-6 * 2e-3)
    with pytest.raises(sensitivity.SensitivityError, match="trip point"):
        sensitivity.weights(table, mos_devices(2))


def test_sweep_whose_vth_step_did_nothing_fails():
    table = sweep_table([1.0, 2.0])
    table[3, 2] = table[0, 2]
    with pytest.raises(sensitivity.SensitivityError, match="threshold line"):
        sensitivity.weights(table, mos_devices(2))


# RAMPS
def ramp_case(up=0.420, down=0.418):
    segment = sensitivity.ramp_plan([8], 0.40, 0.44, 20e-3 / 1e-6, 0.1e-6)[0]
    time = np.linspace(0.0, segment.end + 0.1e-6, 20001)
    level = np.array([sensitivity.spice.level_at(segment, moment) for moment in time])
    rising = time <= segment.peak
    hit = np.where((rising & (level > up)) | (~rising & (level > down)), 1.2, 0.0)
    return time, hit, level, segment


def test_ramp_trip_is_the_mean_of_both_crossings():
    time, hit, level, segment = ramp_case()
    trip, split = sensitivity.segment_trip(time, hit, level, segment, 0.6, 5e-3)
    assert trip == pytest.approx(0.419, abs=2e-5)
    assert split == pytest.approx(2e-3, abs=4e-5)


def test_ramp_that_never_trips_fails():
    time, hit, level, segment = ramp_case(up=0.45, down=0.45)
    with pytest.raises(sensitivity.SensitivityError, match="over"):
        sensitivity.segment_trip(time, hit, level, segment, 0.6, 5e-3)


def test_ramp_with_a_wide_split_fails():
    time, hit, level, segment = ramp_case(up=0.430, down=0.410)
    with pytest.raises(sensitivity.SensitivityError, match="apart"):
        sensitivity.segment_trip(time, hit, level, segment, 0.6, 5e-3)


def test_ramp_that_starts_high_fails():
    time, hit, level, segment = ramp_case(up=0.39, down=0.39)
    with pytest.raises(sensitivity.SensitivityError, match="under"):
        sensitivity.segment_trip(time, hit, level, segment, 0.6, 5e-3)


# INTEGRATION FALLBACK
def fake_runs(monkeypatch, model_bench, logs):
    """The bench's run, replaced by one that writes each log in turn and
    fails on every one but an empty log."""
    tried = []

    def run(folder, name, text):
        log = logs[len(tried)]
        tried.append(text)
        (folder / f"{name}.log").write_text(log)
        if log:
            raise spice.SimulationError(f"ngspice stopped with exit code 1 in {name}")
        return "done"

    monkeypatch.setattr(model_bench, "run", run)
    return tried


STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.6e-06\n"


def test_ramps_retry_each_integration(monkeypatch, model_bench, tmp_path):
    tried = fake_runs(monkeypatch, model_bench, [STOP, STOP, ""])
    assert model_bench.run_ramps(tmp_path, "hold", lambda options, step: options, model_bench.HOLD_ATTEMPTS) == "done"
    assert tried == [options for options, step in model_bench.HOLD_ATTEMPTS]
    assert (tmp_path / "hold_1.log").exists() and (tmp_path / "hold_2.log").exists()


def test_ramps_that_stop_every_time_fail(monkeypatch, model_bench, tmp_path):
    fake_runs(monkeypatch, model_bench, [STOP, STOP, STOP])
    with pytest.raises(spice.SimulationError, match="every integration"):
        model_bench.run_ramps(tmp_path, "hold", lambda options, step: options, model_bench.HOLD_ATTEMPTS)


def test_ramps_that_fail_otherwise_are_not_retried(monkeypatch, model_bench, tmp_path):
    tried = fake_runs(monkeypatch, model_bench, ["Error: unknown subckt\n", ""])
    with pytest.raises(spice.SimulationError):
        model_bench.run_ramps(tmp_path, "trips", lambda options, step: options, model_bench.TRIP_ATTEMPTS)
    assert len(tried) == 1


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


def test_nodeset_of_a_wrnodev_file():
    text = "* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n" + "".join(f".ic v(n{index}) = 0.{index}\n"
                                                                          for index in range(12))
    lines = spice.nodeset(text, exclude={"n3"}).splitlines()
    assert lines[0] == ".nodeset v(vdd) = 1.2" and len(lines) == 12 and ".nodeset v(n3) = 0.3" not in lines
    with pytest.raises(spice.SimulationError):
        spice.nodeset(text + ".ic v(n1 = 0.1\n")


def test_header_without_a_library_fails():
    with pytest.raises(spice.SimulationError):
        spice.models_folder("* tt\n.temp 27\n.param vdd=1.2\n")
