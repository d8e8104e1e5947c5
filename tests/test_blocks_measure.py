import numpy as np
import pytest

from eldring import measure

GHZ = 1e9
CODES = np.arange(256)


def band(bottom, top):
    """A band rising from bottom at code 0 through their mean at code 128 to top at code 255."""
    return np.interp(CODES, [0, 128, 255], [bottom, (bottom + top) / 2, top])


def ladder(mids, span=0.2):
    """Bands with the given mid-code frequencies, each spanning span of its mid frequency."""
    return np.array([band(mid * (1 - span / 2), mid * (1 + span / 2)) for mid in mids])


# lock code and reach

def test_lock_code_interpolates():
    row = band(3.0 * GHZ, 5.54 * GHZ)
    assert measure.lock_code(row, 4.0 * GHZ) == pytest.approx(128 / 1.27, abs=1e-9)
    assert measure.lock_code(row, 3.0 * GHZ) == 0.0


def test_lock_code_outside_band_fails():
    with pytest.raises(ValueError):
        measure.lock_code(band(3.0 * GHZ, 3.9 * GHZ), 4.0 * GHZ)


def test_reach_is_the_nearer_end():
    # 4.0 GHz in a band from 3.8 to 4.6 GHz: 5% below, 15% above
    assert measure.reach(band(3.8 * GHZ, 4.6 * GHZ), 4.0 * GHZ) == pytest.approx(5.0)
    assert measure.reach(band(3.4 * GHZ, 4.2 * GHZ), 4.0 * GHZ) == pytest.approx(5.0)
    assert measure.reach(band(3.7 * GHZ, 4.1 * GHZ), 4.0 * GHZ) == pytest.approx(2.5)


def test_reach_outside_band_is_negative():
    assert measure.reach(band(4.2 * GHZ, 4.8 * GHZ), 4.0 * GHZ) == pytest.approx(-5.0)


# band search

def test_search_picks_nearest_band():
    table = ladder([4.6 * GHZ, 4.2 * GHZ, 3.8 * GHZ])
    assert measure.search_bands(table, 4.25 * GHZ) == [1]
    assert measure.search_bands(table, 3.7 * GHZ) == [2]


def test_search_count_error_adds_the_farther_band():
    table = ladder([4.6 * GHZ, 4.2 * GHZ, 3.8 * GHZ])
    # 4.03 GHz is 0.23 GHz from band 2 and 0.17 GHz from band 1, within one count (63 MHz)
    assert measure.search_bands(table, 4.03 * GHZ) == [1, 2]
    assert measure.search_bands(table, 4.03 * GHZ, count_error=0) == [1]


def test_reach_targets_include_skewed_midpoints():
    table = ladder([4.4 * GHZ, 3.8 * GHZ])
    targets = measure.reach_targets(table, 3.6 * GHZ, 4.4 * GHZ, points=3)
    pair = 8.2 * GHZ
    for expected in (3.6 * GHZ, 4.0 * GHZ, 4.4 * GHZ, pair / 2, pair / (2 - 1 / 64), pair / (2 + 1 / 64)):
        assert np.min(np.abs(targets - expected)) < 1.0


# worst reach, with a known answer

def test_dac_reach_known_answer():
    # bands of 20% span with mids of 3.8 and 4.4 GHz. At 8.2/(2 - 1/64) GHz the lower band is exactly one
    # count farther than the upper, so the search can still end there, 47.7 MHz below its 4.18 GHz top.
    table = ladder([4.4 * GHZ, 3.8 * GHZ])
    worst, target, chosen = measure.dac_reach(table, 3.6 * GHZ, 4.4 * GHZ, points=5)
    skewed = 8.2 * GHZ / (2 - 1 / 64)
    assert target == pytest.approx(skewed)
    assert chosen == 1
    assert worst == pytest.approx(100 * (4.18 * GHZ - skewed) / skewed)
    assert worst == pytest.approx(1.155, abs=0.001)


def test_dac_reach_five_bands():
    table = ladder([4.6 * GHZ, 4.3 * GHZ, 4.0 * GHZ, 3.7 * GHZ, 3.4 * GHZ], span=0.3)
    worst, target, chosen = measure.dac_reach(table, 3.6 * GHZ, 4.4 * GHZ)
    skewed = 7.7 * GHZ / (2 - 1 / 64)
    assert chosen == 3
    assert target == pytest.approx(skewed)
    assert worst == pytest.approx(100 * (3.7 * 1.15 * GHZ - skewed) / skewed)


def test_dac_reach_worst_in_either_band_order():
    # one narrow band sets the worst, wherever it sits in the table
    narrow_middle = np.array([band(4.05 * GHZ, 4.95 * GHZ), band(3.9 * GHZ, 4.1 * GHZ), band(3.2 * GHZ, 3.8 * GHZ)])
    narrow_last = np.array([band(4.2 * GHZ, 4.8 * GHZ), band(3.6 * GHZ, 4.4 * GHZ), band(3.45 * GHZ, 3.55 * GHZ)])
    middle = measure.dac_reach(narrow_middle, 3.6 * GHZ, 4.4 * GHZ, count_error=0)
    last = measure.dac_reach(narrow_last, 3.6 * GHZ, 4.4 * GHZ, count_error=0)

    # both worst cases sit at the 3.75 GHz midpoint, 3.9 GHz bottom and 3.55 GHz top
    assert middle[1] == pytest.approx(3.75 * GHZ) and last[1] == pytest.approx(3.75 * GHZ)
    assert middle[2] == 1 and last[2] == 2
    assert middle[0] == pytest.approx(-4.0)
    assert last[0] == pytest.approx(-16 / 3)


# garbled tables

@pytest.mark.parametrize("garble", ["nan", "falling", "flat", "shape", "negative", "text"])
def test_garbled_table_fails(garble):
    table = ladder([4.4 * GHZ, 3.8 * GHZ])
    if garble == "nan":
        table[1, 40] = np.nan
    elif garble == "falling":
        table[0] = table[0][::-1]
    elif garble == "flat":
        table[1, 100] = table[1, 99]
    elif garble == "shape":
        table = table[0]
    elif garble == "negative":
        table = -table
    elif garble == "text":
        table = [["fast"] * 256, ["slow"] * 256]
    with pytest.raises(ValueError):
        measure.dac_reach(table, 3.6 * GHZ, 4.4 * GHZ)


def test_reach_targets_need_ordered_limits():
    with pytest.raises(ValueError):
        measure.reach_targets(ladder([4.0 * GHZ]), 4.4 * GHZ, 3.6 * GHZ)


# block deck helpers

def test_segment_means_cancel_alternating_current():
    from eldring import characterise
    time = np.arange(0, 101) * 1e-12
    value = 5e-6 + 1e-6 * (-1) ** np.arange(101)
    means = characterise._segment_means(time, value, [0.0, 20e-12], [100e-12, 60e-12])
    np.testing.assert_allclose(means, [5e-6, 5e-6], rtol=0, atol=1e-9)


def test_segment_means_of_a_ramp():
    from eldring import characterise
    time = np.linspace(0, 1e-9, 11)
    means = characterise._segment_means(time, 2 * time / 1e-9, [0.0, 0.5e-9], [1e-9, 1e-9])
    np.testing.assert_allclose(means, [1.0, 1.5])


def test_segment_means_need_points():
    from eldring import characterise
    with pytest.raises(characterise.spice.SimulationError):
        characterise._segment_means(np.linspace(0, 1e-9, 11), np.ones(11), [0.41e-9], [0.49e-9])


def test_decision_switch_found():
    from eldring import characterise
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0]) * 1e-12
    assert characterise._switch(errors, np.array([0, 0, 0, 1, 1], bool), "test") == (0.0, 1e-12)
    assert characterise._switch(errors, np.array([0, 1, 1, 1, 1], bool), "test") == (-2e-12, -1e-12)


@pytest.mark.parametrize("late", [[0, 0, 0, 0, 0], [1, 1, 1, 1, 1], [0, 1, 0, 1, 1], [1, 1, 0, 0, 0]])
def test_decision_switch_garbled(late):
    from eldring import characterise
    with pytest.raises(characterise.spice.SimulationError):
        characterise._switch(np.arange(5) * 1e-12, np.array(late, bool), "test")
