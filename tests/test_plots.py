import numpy as np
import pytest


def trim_log(codes):
    return "".join(f"trim code {code}: {100.0 * code - 150:.3f} e-\n" for code in codes)


def test_trim_transfer_in_code_order(plots):
    text = trim_log(reversed(range(16)))
    assert plots.trim_transfer(text) == [100.0 * code - 150 for code in range(16)]


def test_trim_transfer_needs_every_code(plots):
    with pytest.raises(plots.PlotError):
        plots.trim_transfer(trim_log(range(15)))


def test_garbled_trim_line_fails(plots):
    with pytest.raises(plots.PlotError):
        plots.trim_transfer(trim_log(range(16)) + "trim code 3:  e-\n")


def test_walk_sorted_by_charge(plots):
    text = ("walk range 0 charge 10000: 7.9 ns\nwalk range 0 charge 2000: 17.4 ns\n"
            "walk range 1 charge 3000: 27.0 ns\n")
    assert plots.walk(text) == {0: [(2000, 17.4), (10000, 7.9)], 1: [(3000, 27.0)]}


def test_walk_of_a_hit_that_never_fired_fails(plots):
    with pytest.raises(plots.PlotError):
        plots.walk("walk range 0 charge 2000:  ns\nwalk range 1 charge 3000: 27.0 ns\n")


def test_walk_needs_both_ranges(plots):
    with pytest.raises(plots.PlotError):
        plots.walk("walk range 0 charge 2000: 17.4 ns\n")


def test_split_hits_at_each_time_reset(plots):
    time = np.linspace(0, 1e-7, 11)
    data = np.vstack([np.column_stack([time, np.full(11, float(hit))]) for hit in range(5)])
    hits = plots.split_hits(data)
    assert [wave[0, 1] for wave in hits] == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert all(len(wave) == 11 for wave in hits)


def test_split_hits_with_a_hit_missing_fails(plots):
    time = np.linspace(0, 1e-7, 11)
    data = np.vstack([np.column_stack([time, np.zeros(11)]) for _ in range(4)])
    with pytest.raises(plots.PlotError):
        plots.split_hits(data)


def test_split_hits_of_an_empty_file_fails(plots):
    with pytest.raises(plots.PlotError):
        plots.split_hits(np.zeros((0,)))
