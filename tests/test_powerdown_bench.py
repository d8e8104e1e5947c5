import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("powerdown_bench", ROOT / "benches" / "powerdown.py")
powerdown = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(powerdown)

VDD = 0.7
PERIOD = 250e-12
STEP = 1e-12
RESTART_DELAY = 1.3e-9


def square(time, period, delay, low=0.0, high=VDD):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, high, low)


def waves(held_phases=None, held_level=0.0, feed=2e-6):
    """Core waveforms: running at 4 GHz, held from ENTRY to ENTRY + HOLD, running again RESTART_DELAY after release.

    held_phases, when given, is the (period, low, high) at which the phase outputs keep switching while held.
    """
    entry, leave = powerdown.ENTRY, powerdown.ENTRY + powerdown.HOLD
    time = np.arange(0, leave + powerdown.RESTART, STEP)
    running = (time < entry) | (time >= leave + RESTART_DELAY)
    result = {"time": time}
    for k in range(8):
        delay = k * PERIOD / 8 + 7e-12
        restart = leave + RESTART_DELAY + k * PERIOD / 8
        value = np.where(time < entry, square(time, PERIOD, delay), square(time, PERIOD, restart))
        if held_phases:
            period, low, high = held_phases
            held = square(time, period, entry + k * period / 8, low, high)
        else:
            held = np.full_like(time, held_level)
        result[f"v(phase{k})"] = np.where(running, value, held)
    for name, ratio in (("div8", 8), ("div16", 16)):
        result[f"v({name})"] = np.where(time < entry, square(time, ratio * PERIOD, 7e-12), 0.0)
    result["v(xcore.tail)"] = np.where(running, 0.5, 1e-3)
    result["i(vtail_sense)"] = np.where(running, 600e-6, feed)
    result["i(vsupply)"] = np.where(running, -2e-3, -50e-6)
    return result


def test_quiet_power_down():
    figures = powerdown.held_figures(waves(), VDD)
    assert figures["running_ghz"] == pytest.approx(4.0, rel=1e-3)
    # a 1 ps grid places each square edge within half a step, about 0.1% of a 1 ns half window
    assert figures["running_drift_pct"] == pytest.approx(0.0, abs=0.2)
    assert figures["edges"] == 0
    assert figures["rail_distance_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["tail_mv"] == pytest.approx(1.0)
    assert figures["tail_feed_ua"] == pytest.approx(2.0)
    assert figures["supply_ua"] == pytest.approx(50.0)
    assert figures["running_supply_ua"] == pytest.approx(2000.0)
    assert figures["restart_ns"] == pytest.approx(RESTART_DELAY * 1e9, abs=0.01)


def test_a_ring_running_on_while_held():
    # the outputs switch at 460 MHz between 0.06 and 0.65 V, as a ring left on its fed tail does
    period = 2.17e-9
    figures = powerdown.held_figures(waves(held_phases=(period, 0.06, 0.65)), VDD)
    start, stop = powerdown.ENTRY + powerdown.QUIET_AFTER, powerdown.ENTRY + powerdown.HOLD
    rises = [powerdown.ENTRY + k * period / 8 + period * np.arange(20) for k in range(8)]
    expected = [int(np.count_nonzero((edges > start) & (edges < stop))) for edges in rises]
    assert expected[0] == 6 and sum(expected) > 40
    assert figures["edges"] == sum(expected)
    assert figures["phase0_edges"] == expected[0]
    assert figures["rail_distance_pct"] == pytest.approx(100 * 0.06 / VDD, rel=1e-6)


@pytest.mark.parametrize("level, distance", [(0.2, 0.2), (0.68, 0.02)])
def test_outputs_resting_off_a_rail(level, distance):
    figures = powerdown.held_figures(waves(held_level=level), VDD)
    assert figures["edges"] == 0
    assert figures["rail_distance_pct"] == pytest.approx(100 * distance / VDD, rel=1e-6)
    assert figures["phase3_level_v"] == pytest.approx(level)


def test_feed_of_either_sign_is_read_as_its_size():
    assert powerdown.held_figures(waves(feed=-30e-6), VDD)["tail_feed_ua"] == pytest.approx(30.0)


def test_no_restart_leaves_the_figure_out():
    data = waves()
    after = data["time"] >= powerdown.ENTRY + powerdown.HOLD
    for k in range(8):
        data[f"v(phase{k})"][after] = 0.0
    assert "restart_ns" not in powerdown.held_figures(data, VDD)


def test_missing_or_garbled_waveforms_fail():
    data = waves()
    del data["v(div16)"]
    with pytest.raises(KeyError):
        powerdown.held_figures(data, VDD)
    data = waves()
    data["v(phase2)"][100] = np.nan
    with pytest.raises(ValueError):
        powerdown.held_figures(data, VDD)
    data = waves()
    short = data["time"] < powerdown.ENTRY + powerdown.HOLD / 2
    with pytest.raises(ValueError):
        powerdown.held_figures({name: vector[short] for name, vector in data.items()}, VDD)


def test_band_guess_follows_the_period_line():
    from eldring import behavioural

    # periods of 0.125 ns at band 0 and 0.25 ns at band 8, 1/64 ns a band, so 4 GHz lies at band 8
    band, slope = behavioural.band_guess(4e9, 8e9, 4e9)
    assert band == 8 and slope == pytest.approx(0.125e-9 / 8)
    assert behavioural.band_guess(5.3e9, 8e9, 4e9)[0] == 4
    assert behavioural.band_guess(2e9, 8e9, 4e9)[0] == 15
    assert behavioural.band_guess(9e9, 8e9, 4e9)[0] == 0
