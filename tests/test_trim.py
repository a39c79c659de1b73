import numpy as np
import pytest

BASE = 0.38
GAIN = 32e-6  # V/e- at the CSA output
STEP = 130.0  # e- a code


def trips(levels, kinds=None):
    """Trip points at the CSA output of a sample whose thresholds (e-) are known."""
    kinds = kinds or {}
    return {code: (kinds.get(code, "trip"), BASE + electrons * GAIN, 0.0) for code, electrons in levels.items()}


def ladder(offset):
    return {code: 1000.0 + offset + (code - 7.5) * STEP for code in range(16)}


def measure(trim, levels, kinds=None):
    return trim.thresholds(trips(levels, kinds), BASE, GAIN)


# KNOWN ANSWERS
def test_thresholds_of_a_known_ladder(trim):
    levels = measure(trim, ladder(-310.0))
    assert levels[0][1] == pytest.approx(1000 - 310 - 7.5 * STEP, abs=0.01)
    assert levels[15][1] == pytest.approx(1000 - 310 + 7.5 * STEP, abs=0.01)


def test_figures_of_a_known_ladder(trim):
    result = trim.figures(measure(trim, ladder(-310.0)))
    assert result["untrimmed_e"] == pytest.approx(690.0, abs=0.01)
    assert result["code"] == 10  # 690 + 2.5 steps = 1015
    assert result["trimmed_error_e"] == pytest.approx(15.0, abs=0.01)
    assert result["trimmed_ok"] == 1


def test_a_trip_under_the_baseline_reads_negative(trim):
    levels = measure(trim, ladder(-2200.0))
    assert levels[0][1] == pytest.approx(-2175.0, abs=0.01)


def test_sample_out_of_trim_range_is_not_ok(trim):
    result = trim.figures(measure(trim, ladder(1200.0)))
    assert result["code"] == 0
    assert result["trimmed_error_e"] == pytest.approx(1200 - 7.5 * STEP, abs=0.01)
    assert result["trimmed_ok"] == 0


def hit_pulse(rise, fall, stop=120e-9):
    time = np.arange(0.0, stop, 0.1e-9)
    hit = np.where((time > rise) & (time < fall), 1.2, 0.0)
    out = BASE + 0.3 * np.exp(-np.clip(time - 20e-9, 0, None) / 10e-9) * (time > 20e-9)
    return time, hit, out


def test_calibration_of_a_known_hit(trim):
    time = np.linspace(0.0, 45e-9, 901)
    shape = np.exp(-((time - 30e-9) / 4e-9) ** 2) * (time > 20e-9)
    out, follower = BASE + 5000 * GAIN * shape, 0.8 + 5000 * 0.9 * GAIN * shape
    base, gain, follower_base, follower_gain = trim.calibration(time, out, follower)
    assert base == pytest.approx(BASE, abs=1e-9)
    assert gain == pytest.approx(GAIN, rel=1e-4)
    assert follower_gain == pytest.approx(0.9 * GAIN, rel=1e-4)


def test_peak_between_coarse_samples(trim):
    time = np.array([0, 10, 20, 25, 29, 33, 40]) * 1e-9
    values = 1.0 - ((time - 30.5e-9) / 10e-9) ** 2
    assert trim.top(time, values) == pytest.approx(1.0, abs=1e-9)
    assert np.max(values) < 0.998


def test_crossings_take_both_edges(trim):
    time, hit, out = hit_pulse(25e-9, 70e-9)
    rises, falls = trim.spice.crossings(time, hit, 0.6)
    assert rises == [pytest.approx(25e-9, abs=0.1e-9)]
    assert falls == [pytest.approx(70e-9, abs=0.1e-9)]


# RAMPS
def ramp(trim, trip, lag=20e-9, code=8, low=-0.015, high=0.095):
    """A ramp of the plan whose comparator trips at the given vshift, a lag late both ways."""
    segment = trim.ramp_plan([(code, low, high)], trim.RATE, start=0.5e-6)[0]
    time = np.linspace(0.0, segment.end, 200001)
    shift = np.array([trim.spice.level_at(segment, moment) if moment >= segment.rise else low for moment in time])
    late = np.array([trim.spice.level_at(segment, moment - lag) if moment - lag >= segment.rise else low for moment in time])
    hit = np.where(late > trip, 1.2, 0.0)
    return segment, time, hit, BASE + shift


def test_plan_times_and_sources(trim):
    first, second = trim.ramp_plan([(8, 0.0, 0.02), (7, 0.01, 0.02)], 20e-3 / 1e-6, start=0.5e-6)
    assert first.rise == pytest.approx(0.6e-6) and first.peak == pytest.approx(1.6e-6)
    assert second.start == pytest.approx(first.end) and second.end == pytest.approx(first.end + 1.1e-6)
    shift, code = trim.ramp_sources([first, second])
    assert shift.startswith("[ 0 0 ") and " 1.6e-06 0.02 " in shift
    assert code.startswith("[ 0 8 ") and code.endswith(f"{second.end:.6g} 7 ]")


def test_plan_refuses_an_empty_window(trim):
    with pytest.raises(trim.SearchError):
        trim.ramp_plan([(8, 0.02, 0.02)], trim.RATE)


def test_ramp_trip_cancels_the_lag(trim):
    segment, time, hit, out = ramp(trim, 0.040)
    kind, volts, shift = trim.segment_trip(time, hit, out, segment, 0.6)
    assert kind == "trip"
    assert volts == pytest.approx(BASE + 0.040, abs=2e-6)
    assert shift == pytest.approx(0.040, abs=2e-6)


@pytest.mark.parametrize("trip, kind, volts", [(-0.030, "below", BASE - 0.015), (0.120, "above", BASE + 0.095)])
def test_trip_outside_the_window_is_a_bound(trim, trip, kind, volts):
    segment, time, hit, out = ramp(trim, trip)
    found = trim.segment_trip(time, hit, out, segment, 0.6)
    assert found[0] == kind and found[1] == pytest.approx(volts, abs=1e-6)


def test_slow_comparator_fails(trim):
    segment, time, hit, out = ramp(trim, 0.040, lag=100e-9)  # 2 mV each way
    with pytest.raises(trim.SearchError, match="not slow enough"):
        trim.segment_trip(time, hit, out, segment, 0.6)


def test_chattering_hit_fails(trim):
    segment, time, hit, out = ramp(trim, 0.040)
    hit[(time > segment.peak) & (time < segment.peak + 5e-9)] = 0.0
    with pytest.raises(trim.SearchError, match="expected once each"):
        trim.segment_trip(time, hit, out, segment, 0.6)


def test_hit_that_never_falls_fails(trim):
    segment, time, hit, out = ramp(trim, 0.040)
    hit[time > segment.peak] = 1.2
    with pytest.raises(trim.SearchError):
        trim.segment_trip(time, hit, out, segment, 0.6)


def test_code_ramped_twice_fails(trim):
    segment, time, hit, out = ramp(trim, 0.040)
    with pytest.raises(trim.SearchError, match="twice"):
        trim.ramp_trips(time, hit, out, [segment, segment], 0.6)


# PLACEMENT AND NEIGHBOURS
def test_placement_moves_vth_by_the_missing_charge(trim):
    found = {7: ("trip", BASE + 1100 * GAIN, 0.0), 8: ("trip", BASE + 1300 * GAIN, 0.0)}
    assert trim.placed_vth(0.8, found, BASE, GAIN, 0.9 * GAIN) == pytest.approx(0.8 - 200 * 0.9 * GAIN)


def test_placement_needs_both_middle_codes(trim):
    with pytest.raises(trim.SearchError, match="code 7"):
        trim.placed_vth(0.8, {7: ("above", 0.5, 0.1), 8: ("trip", 0.42, 0.04)}, BASE, GAIN, GAIN)
    with pytest.raises(trim.SearchError, match="code 8"):
        trim.placed_vth(0.8, {7: ("trip", 0.41, 0.03)}, BASE, GAIN, GAIN)


@pytest.mark.parametrize("offset, codes", [(-310.0, [9, 10, 11]), (310.0, [4, 5, 6]), (0.0, [9])])
def test_neighbours_of_a_known_ladder(trim, offset, codes):
    levels = ladder(offset)
    found = {code: ("trip", BASE + levels[code] * GAIN, levels[code] * GAIN) for code in (7, 8)}
    windows = trim.neighbours(found, BASE, GAIN)
    assert [code for code, low, high in windows] == codes
    for code, low, high in windows:
        assert (low + high) / 2 == pytest.approx(levels[code] * GAIN, abs=1e-9)
        assert high - low == pytest.approx(2 * trim.NARROW)


def test_neighbours_of_a_falling_ladder_fail(trim):
    found = {7: ("trip", BASE + 1100 * GAIN, 0.035), 8: ("trip", BASE + 1000 * GAIN, 0.032)}
    with pytest.raises(trim.SearchError, match="not above"):
        trim.neighbours(found, BASE, GAIN)


# RECOVERY
def test_recovery_of_a_known_hit(trim):
    time, hit, out = hit_pulse(25e-9, 70e-9)
    low_ns, residual = trim.recovery(time, hit, out, BASE, GAIN, 0.6)
    assert low_ns == pytest.approx(50.0, abs=0.1)
    assert residual == pytest.approx(0.3 * np.exp(-6) / GAIN, rel=1e-3)


def test_recovery_takes_the_last_fall(trim):
    time, hit, out = hit_pulse(25e-9, 70e-9)
    hit[(time > 40e-9) & (time < 45e-9)] = 0.0
    assert trim.recovery(time, hit, out, BASE, GAIN, 0.6)[0] == pytest.approx(50.0, abs=0.1)


def test_hit_still_high_reads_never_low(trim):
    time, hit, out = hit_pulse(25e-9, 200e-9)
    assert trim.recovery(time, hit, out, BASE, GAIN, 0.6)[0] == 1000


def test_hit_that_never_rises_fails(trim):
    time, hit, out = hit_pulse(200e-9, 300e-9)
    with pytest.raises(trim.SearchError, match="never"):
        trim.recovery(time, hit, out, BASE, GAIN, 0.6)


def test_short_recovery_run_fails(trim):
    time, hit, out = hit_pulse(25e-9, 70e-9, stop=100e-9)
    with pytest.raises(trim.SearchError, match="stops"):
        trim.recovery(time, hit, out, BASE, GAIN, 0.6)


# NODESET
NODES = """* Intermediate Transient Solution
* Circuit: * threshold trim search
.ic v(vdd) = 1.08
.ic v(xchannel.csa_out) = 0.38
.ic v(xchannel.trimb3) = 1.08
"""


def test_nodeset_leaves_the_code_nodes_out(trim):
    nodes = trim.read_nodes(NODES)
    names = ["time", "vdd", "xchannel.csa_out", "xchannel.trimb3", "vdd#branch"]
    rows = np.array([[0.0, 1.08, 0.380, 1.08, 0.0], [1e-6, 1.08, 0.381, 1.08, 0.0], [2e-6, 1.08, 0.382, 0.0, 0.0]])
    text = trim.nodeset(names, rows, [1e-6, 2e-6], nodes)
    assert text == ".nodeset v(vdd) = 1.08\n.nodeset v(xchannel.csa_out) = 0.381\n"
    reverse = trim.nodeset(names, rows, [2e-6, 1e-6], nodes)
    assert ".nodeset v(xchannel.csa_out) = 0.382\n" in reverse and "trimb3" not in reverse


def test_node_missing_from_the_snapshot_fails(trim):
    rows = np.array([[0.0, 1.08], [1e-6, 1.08]])
    with pytest.raises(trim.SearchError, match="missing"):
        trim.nodeset(["time", "vdd"], rows, [0.0, 1e-6], trim.read_nodes(NODES))


@pytest.mark.parametrize("text", ["", "* only a title\n", ".ic v(vdd) = high\n", ".ic vdd 1.08\n"])
def test_garbled_node_file_fails(trim, text):
    with pytest.raises(trim.SearchError):
        trim.read_nodes(text)


def test_garbled_snapshot_fails(trim, tmp_path):
    path = tmp_path / "twin_nodes.txt"
    path.write_text("time vdd hit\n0 1.08 0\n1e-9 1.08\n2e-9 1.08 0\n")
    with pytest.raises((trim.SearchError, ValueError)):
        trim.read_snapshot(path)
    path.write_text("")
    with pytest.raises(trim.SearchError):
        trim.read_snapshot(path)


# BEST CODE IN BOTH ORDERS
@pytest.mark.parametrize("near, far", [(960.0, 1060.0), (1040.0, 940.0)])
def test_best_code_is_the_nearest_in_either_order(trim, near, far):
    forward = {3: ("trip", near), 4: ("trip", far)}
    backward = {4: ("trip", near), 3: ("trip", far)}
    assert trim.best_code(forward) == 3
    assert trim.best_code(dict(reversed(list(backward.items())))) == 4


def test_a_bound_is_never_chosen(trim):
    levels = {5: ("below", 1001.0), 6: ("trip", 1300.0), 7: ("above", 999.0)}
    assert trim.best_code(levels) == 6


def test_untrimmed_needs_both_middle_codes(trim):
    with pytest.raises(trim.SearchError):
        trim.untrimmed(measure(trim, ladder(0), kinds={7: "below"}))
    levels = measure(trim, ladder(0))
    del levels[8]
    with pytest.raises(trim.SearchError):
        trim.untrimmed(levels)


def test_search_of_the_swept_codes_only(trim):
    swept = {code: electrons for code, electrons in ladder(-310.0).items() if code in (7, 8, 9, 10, 11)}
    result = trim.figures(measure(trim, swept))
    assert result["code"] == 10
    assert result["trimmed_error_e"] == pytest.approx(15.0, abs=0.01)


def test_best_code_at_the_edge_of_the_swept_codes(trim):
    swept = {code: electrons for code, electrons in ladder(-310.0).items() if code in (7, 8, 9, 10)}
    result = trim.figures(measure(trim, swept))
    assert result["code"] == 10


def test_target_not_bracketed_fails(trim):
    swept = {code: electrons for code, electrons in ladder(-310.0).items() if code in (7, 8, 9)}
    with pytest.raises(trim.SearchError, match="adjacent"):
        trim.figures(measure(trim, swept))


def test_target_beyond_the_lowest_code_is_bracketed(trim):
    swept = {code: electrons for code, electrons in ladder(1200.0).items() if code in (0, 1, 7, 8)}
    assert trim.figures(measure(trim, swept))["code"] == 0


def test_a_falling_ladder_fails(trim):
    falling = {code: 1000.0 - (code - 7.5) * STEP for code in range(16)}
    with pytest.raises(trim.SearchError, match="not above"):
        trim.figures(measure(trim, falling))


# LOGS
def test_transient_fallback_fails(trim, cases):
    with pytest.raises(trim.SearchError, match="transient"):
        trim.check_log((cases / "trim_fallback.log").read_text())


def test_failed_measure_fails(trim, cases):
    with pytest.raises(trim.SearchError, match="measure"):
        trim.check_log((cases / "trim_failed_measure.log").read_text())


def test_missing_output_table_fails(trim, tmp_path):
    with pytest.raises(trim.SearchError):
        trim.table(tmp_path / "sample_ramps.txt", 3)


def test_garbled_output_table_fails(trim, cases):
    with pytest.raises(trim.SearchError, match="garbled"):
        trim.table(cases / "trim_garbled.log", 3)


# HEADER
def test_plain_header_drops_the_mismatch_and_the_sample(trim):
    def header(sample):
        return (f"* ss_cold sample {sample}\n"
                ".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n"
                ".lib /kit/cornerRES.lib res_wcs_mismatch\n"
                ".lib /kit/cornerDIO.lib dio_ss\n"
                f".option seed={sample} method=gear itl1=400\n"
                ".temp -20\n")
    plain = trim.plain_header(header(2))
    assert "mos_ss\n" in plain and "res_wcs\n" in plain and "dio_ss\n" in plain
    assert "mismatch" not in plain and "seed" not in plain and "sample" not in plain
    assert ".option method=gear itl1=400\n" in plain and ".temp -20\n" in plain
    assert trim.plain_header(header(17)) == plain


# INTEGRATION RETRIES
def fake_runs(trim, monkeypatch, folder, outcomes):
    """Each call of run takes the next outcome: a log text that passes, or
    one that is written beside the deck and fails."""
    tried = []

    def run(folder_, name, text):
        tried.append(text)
        passed, log = outcomes[len(tried) - 1]
        (folder / f"{name}.log").write_text(log)
        if not passed:
            raise trim.SearchError(f"ngspice stopped in {name}")
        return log

    monkeypatch.setattr(trim, "run", run)
    return tried


def test_ramps_retry_on_a_timestep_too_small(trim, monkeypatch, tmp_path):
    tried = fake_runs(trim, monkeypatch, tmp_path, [(False, "Error: timestep too small"), (True, "done")])
    assert trim.run_ramps(tmp_path, "sample", lambda options: options) == "done"
    assert tried == list(trim.RAMP_ATTEMPTS[:2])
    assert (tmp_path / "sample_1.log").read_text() == "Error: timestep too small"


def test_ramps_fail_at_once_on_another_error(trim, monkeypatch, tmp_path):
    tried = fake_runs(trim, monkeypatch, tmp_path, [(False, "Error: no such vector"), (True, "done")])
    with pytest.raises(trim.SearchError):
        trim.run_ramps(tmp_path, "sample", lambda options: options)
    assert len(tried) == 1


def test_ramps_fail_when_every_integration_stops(trim, monkeypatch, tmp_path):
    stops = [(False, "Error: Timestep too small")] * len(trim.RAMP_ATTEMPTS)
    fake_runs(trim, monkeypatch, tmp_path, stops)
    with pytest.raises(trim.SearchError, match="every integration"):
        trim.run_ramps(tmp_path, "twin", lambda options: options)
