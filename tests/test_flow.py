import pytest


def timing(setup_slow, hold_slow, setup_fast, hold_fast, antennas=0):
    return (f"setup slow {setup_slow}\nhold slow {hold_slow}\n"
            f"setup fast {setup_fast}\nhold fast {hold_fast}\nantennas {antennas}\n")


# TIMING REPORT
def test_known_report(flow, cases):
    report = flow.read_report(cases / "flow_timing.rpt")
    assert flow.parse_timing(report) == (31.2046, 0.1873, 0)


def test_worst_setup_either_corner(flow):
    assert flow.parse_timing(timing(-0.5, 1.0, 2.0, 1.0))[0] == -0.5
    assert flow.parse_timing(timing(2.0, 1.0, -0.5, 1.0))[0] == -0.5


def test_worst_hold_either_corner(flow):
    assert flow.parse_timing(timing(5.0, 0.3, 5.0, -0.1))[1] == -0.1
    assert flow.parse_timing(timing(5.0, -0.1, 5.0, 0.3))[1] == -0.1


def test_antenna_count(flow):
    assert flow.parse_timing(timing(5.0, 0.3, 5.0, 0.2, antennas=3))[2] == 3


def test_missing_corner_fails(flow, cases):
    with pytest.raises(flow.ReportError, match="setup at fast"):
        flow.parse_timing(flow.read_report(cases / "flow_timing_no_corner.rpt"))


def test_garbled_report_fails(flow, cases):
    with pytest.raises(flow.ReportError):
        flow.parse_timing(flow.read_report(cases / "flow_timing_garbled.rpt"))


@pytest.mark.parametrize("text", [
    "",
    timing(5.0, 0.3, 5.0, 0.2).replace("antennas 0\n", ""),
    timing(5.0, 0.3, 5.0, 0.2, antennas="-1"),
    timing(5.0, 0.3, 5.0, "nan"),
    timing(5.0, 0.3, 5.0, 0.2) + "hold fast 0.5\n",
    timing(5.0, 0.3, 5.0, 0.2).replace("slow", "nokit"),
])
def test_incomplete_report_fails(flow, text):
    with pytest.raises(flow.ReportError):
        flow.parse_timing(text)


def test_missing_report_fails(flow, tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "timing.rpt")


# DRC REPORT
def test_clean_drc_report(flow):
    assert flow.count_drc("") == 0


def test_known_drc_report(flow, cases):
    assert flow.count_drc(flow.read_report(cases / "flow_drc.rpt")) == 2


def test_garbled_drc_report_fails(flow, cases):
    with pytest.raises(flow.ReportError):
        flow.count_drc(flow.read_report(cases / "flow_drc_garbled.rpt"))
