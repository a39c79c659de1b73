import pytest

BASE = 0.38
GAIN = 32e-6  # V/e- at the CSA output
STEP = 130.0  # e- a code


def log(trim, levels, kinds=None):
    """An ngspice log of a sample whose thresholds (e-) are known."""
    kinds = kinds or {}
    lines = [f"calibration {BASE:.6e} {BASE + trim.CALIBRATION_E * GAIN:.6e} 7.1e-01 8.5e-01"]
    for code, electrons in levels.items():
        lines.append(f"code {code} {kinds.get(code, 'trip')} {BASE + electrons * GAIN:.9e}")
    return "\n".join(lines) + "\n"


def ladder(offset):
    return {code: 1000.0 + offset + (code - 7.5) * STEP for code in range(16)}


def measure(trim, text):
    base, gain = trim.parse_calibration(text)
    return trim.thresholds(trim.parse_codes(text), base, gain)


# KNOWN ANSWERS
def test_calibration_gives_baseline_and_gain(trim):
    base, gain = trim.parse_calibration(log(trim, ladder(0)))
    assert base == pytest.approx(BASE)
    assert gain == pytest.approx(GAIN, rel=1e-6)


def test_thresholds_of_a_known_ladder(trim):
    levels = measure(trim, log(trim, ladder(-310.0)))
    assert levels[0][1] == pytest.approx(1000 - 310 - 7.5 * STEP, abs=0.01)
    assert levels[15][1] == pytest.approx(1000 - 310 + 7.5 * STEP, abs=0.01)


def test_figures_of_a_known_ladder(trim):
    result = trim.figures(measure(trim, log(trim, ladder(-310.0))))
    assert result["untrimmed_e"] == pytest.approx(690.0, abs=0.01)
    assert result["code"] == 10  # 690 + 2.5 steps = 1015
    assert result["trimmed_error_e"] == pytest.approx(15.0, abs=0.01)
    assert result["trimmed_ok"] == 1


def test_a_trip_under_the_baseline_reads_negative(trim):
    levels = measure(trim, log(trim, ladder(-2200.0)))
    assert levels[0][1] < 0
    assert levels[0][1] == pytest.approx(-2175.0, abs=0.01)


def test_sample_out_of_trim_range_is_not_ok(trim):
    result = trim.figures(measure(trim, log(trim, ladder(1200.0))))
    assert result["code"] == 0
    assert result["trimmed_error_e"] == pytest.approx(1200 - 7.5 * STEP, abs=0.01)
    assert result["trimmed_ok"] == 0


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
    levels = measure(trim, log(trim, ladder(0), kinds={7: "below"}))
    with pytest.raises(trim.SearchError):
        trim.untrimmed(levels)


# MISSING OR GARBLED OUTPUT
def test_missing_middle_code_fails(trim):
    levels = ladder(0)
    del levels[7]
    with pytest.raises(trim.SearchError, match="7"):
        trim.parse_codes(log(trim, levels))


def test_search_of_the_swept_codes_only(trim):
    swept = {code: electrons for code, electrons in ladder(-310.0).items() if code in (7, 8, 9, 10, 11)}
    result = trim.figures(measure(trim, log(trim, swept)))
    assert result["code"] == 10
    assert result["trimmed_error_e"] == pytest.approx(15.0, abs=0.01)


def test_best_code_at_the_edge_of_the_swept_codes(trim):
    swept = {code: electrons for code, electrons in ladder(-310.0).items() if code in (7, 8, 9, 10)}
    result = trim.figures(measure(trim, log(trim, swept)))
    assert result["code"] == 10
    assert result["trimmed_error_e"] == pytest.approx(15.0, abs=0.01)


def test_target_not_bracketed_fails(trim):
    swept = {code: electrons for code, electrons in ladder(-310.0).items() if code in (7, 8, 9)}
    with pytest.raises(trim.SearchError, match="adjacent"):
        trim.figures(measure(trim, log(trim, swept)))


def test_target_beyond_the_lowest_code_is_bracketed(trim):
    swept = {code: electrons for code, electrons in ladder(1200.0).items() if code in (0, 1, 7, 8)}
    result = trim.figures(measure(trim, log(trim, swept)))
    assert result["code"] == 0


def test_a_falling_ladder_fails(trim):
    falling = {code: 1000.0 - (code - 7.5) * STEP for code in range(16)}
    with pytest.raises(trim.SearchError, match="not above"):
        trim.figures(measure(trim, log(trim, falling)))


def test_missing_calibration_fails(trim):
    text = log(trim, ladder(0)).split("\n", 1)[1]
    with pytest.raises(trim.SearchError):
        trim.parse_calibration(text)


def test_garbled_code_line_fails(trim, cases):
    with pytest.raises(trim.SearchError, match="unreadable"):
        trim.parse_codes((cases / "trim_garbled.log").read_text())


def test_repeated_code_fails(trim):
    text = log(trim, ladder(0)) + "code 4 trip 3.9e-01\n"
    with pytest.raises(trim.SearchError, match="twice"):
        trim.parse_codes(text)


def test_empty_output_fails(trim):
    with pytest.raises(trim.SearchError):
        trim.parse_codes("")
    with pytest.raises(trim.SearchError):
        trim.parse_placed("")


def test_transient_fallback_fails(trim, cases):
    with pytest.raises(trim.SearchError, match="transient"):
        trim.check_log((cases / "trim_fallback.log").read_text())


def test_failed_measure_fails(trim, cases):
    with pytest.raises(trim.SearchError, match="measure"):
        trim.check_log((cases / "trim_failed_measure.log").read_text())


def test_clean_log_passes(trim):
    trim.check_log(log(trim, ladder(0)))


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


# PLACEMENT SHARED BY THE SAMPLES OF A CORNER
def placement_inputs(tmp_path):
    root = tmp_path / "root"
    for name in ("benches/sensor.spice", "benches/bias.spice", "benches/settings.spice",
                 "spice/channel.spice", "benches/fixture.spice"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"* {name}\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss_mismatch\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csa\n.ends\n")
    return root, header, netlist


def test_placement_runs_once_a_corner(trim, tmp_path, monkeypatch):
    root, header, netlist = placement_inputs(tmp_path)
    runs = []
    monkeypatch.setattr(trim, "run", lambda folder, name, text: runs.append(text) or "placed 0.7125\n")
    found = []
    for sample in ("ss_cold_sample_1", "ss_cold_sample_2"):
        folder = tmp_path / "trim" / sample
        folder.mkdir(parents=True)
        found.append(trim.placed_vth(folder, header, netlist, root))
    assert found == [0.7125, 0.7125]
    assert len(runs) == 1
    assert "mos_ss_mismatch" not in runs[0] and "mos_ss" in (tmp_path / "trim" / "ss_cold_sample_1" / "nominal_header.spice").read_text()


def test_placement_key_follows_every_input(trim):
    key = trim.placement_key("h", "n", ["a", "b"])
    assert key == trim.placement_key("h", "n", ["a", "b"])
    assert len({key, trim.placement_key("H", "n", ["a", "b"]), trim.placement_key("h", "N", ["a", "b"]),
                trim.placement_key("h", "n", ["b", "a"]), trim.placement_key("hn", "", ["a", "b"])}) == 5


def test_placement_file_reads_its_number(trim, tmp_path):
    path = tmp_path / "placement"
    path.write_text("0.70125\n")
    assert trim.read_placed(path) == 0.70125


@pytest.mark.parametrize("text", ["", "placed\n", "0.7 0.8\n", "nan-ish\n"])
def test_garbled_placement_file_fails(trim, tmp_path, text):
    path = tmp_path / "placement"
    path.write_text(text)
    with pytest.raises(trim.SearchError):
        trim.read_placed(path)


def test_missing_placement_input_fails(trim, tmp_path):
    root, header, netlist = placement_inputs(tmp_path)
    (root / "benches/bias.spice").unlink()
    folder = tmp_path / "trim" / "tt_sample_1"
    folder.mkdir(parents=True)
    with pytest.raises(OSError):
        trim.placed_vth(folder, header, netlist, root)
