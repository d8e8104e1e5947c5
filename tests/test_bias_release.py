import numpy as np
import pytest

from eldring import characterise, mismatch, spice

NS = 1e-9


def waves(overshoot=0.02, tau=0.5 * NS, ripple=0.0, ripple_tau=None, drift=0.0, drift_tau=45 * NS):
    """ogate rising to 0.38 V with an overshoot decaying at tau, currents following it, and pgate with a ripple
    near 0.95 GHz (decaying at ripple_tau when given) on a slow settling of size drift at drift_tau."""
    time = np.arange(0, characterise.RELEASE_STOP + 1e-15, 5e-12)
    since = np.clip(time - characterise.RELEASE_AT, 0, None)
    ogate = np.where(time < characterise.RELEASE_AT, 0.0, 0.38 + overshoot * np.exp(-since / tau))
    current = 20e-6 * (1 + overshoot * np.exp(-since / tau))
    envelope = 1.0 if ripple_tau is None else np.exp(-since / ripple_tau)
    pgate = 0.34 + ripple / 2 * envelope * np.sin(2 * np.pi * 0.95e9 * time) + drift * np.exp(-since / drift_tau)
    return time, pgate, ogate, {"tail": current, "dac": -current}


def test_overshoot_settling_and_ripple_of_a_known_decay():
    release = characterise.release_figures(*waves(0.02, 0.5 * NS, 0.004))

    # the current is within 0.1% once 0.02 exp(-t/tau) falls below 1e-3
    assert release.overshoot == pytest.approx(0.02, rel=1e-2)
    assert release.settle == pytest.approx(0.5 * NS * np.log(20), abs=10e-12)
    assert release.ripple == pytest.approx(0.004, rel=1e-3)
    assert release.currents["tail"] == pytest.approx(20e-6, rel=1e-9)


def test_a_settled_run_reads_zero_and_holds_no_cycle():
    release = characterise.release_figures(*waves(0.0))
    assert (release.overshoot, release.settle, release.ripple) == pytest.approx((0.0, 0.0, 0.0), abs=1e-12)
    assert release.swings == pytest.approx((0.0, 0.0), abs=1e-12)
    assert not release.cycling


def test_a_swing_that_keeps_its_size_is_a_limit_cycle():
    release = characterise.release_figures(*waves(ripple=0.0235))
    # the fit takes up part of the window's last part period, so the swing reads up to a tenth high
    assert release.swings == pytest.approx((0.0235, 0.0235), rel=0.1)
    assert release.cycling


def test_a_swing_that_halves_within_a_window_is_no_cycle():
    # over 10 ns a decay at 10 ns keeps exp(-1) = 0.37 of the swing
    release = characterise.release_figures(*waves(ripple=0.0235, ripple_tau=10 * NS))
    assert release.swings[1] / release.swings[0] == pytest.approx(np.exp(-1), rel=5e-2)
    assert not release.cycling


def test_a_slow_settling_is_no_cycle_and_shows_as_drift():
    # a core that still moves 13 mV in 10 ns at 10 ns and settles at 45 ns
    drift = 13e-3 / (np.exp(-10 / 45) - np.exp(-20 / 45))
    release = characterise.release_figures(*waves(drift=drift))
    assert not release.cycling
    assert max(release.swings) < characterise.CYCLE_FLOOR
    expected = drift * (np.exp(-34.8 / 45) - np.exp(-24.8 / 45))
    assert release.drift == pytest.approx(expected, rel=2e-2)


def test_a_small_swing_below_the_floor_is_no_cycle():
    release = characterise.release_figures(*waves(ripple=characterise.CYCLE_FLOOR / 2))
    assert not release.cycling


def test_a_short_run_or_a_dead_output_fails():
    time, pgate, ogate, currents = waves()
    keep = time < 30 * NS
    with pytest.raises(spice.SimulationError):
        characterise.release_figures(time[keep], pgate[keep], ogate[keep], {"tail": currents["tail"][keep]})
    with pytest.raises(spice.SimulationError):
        characterise.release_figures(time, pgate, ogate, {"tail": 0 * time})


RING = """.subckt ring band0 pd ib_tail tail p0 vdd vss
Ndiode ib_tail ib_tail vdd vdd pmos_lvt l=40n nfin=16 $ diode
Nsource tail ib_tail vdd vdd pmos_lvt l=40n nfin=336
Npd_n pdb pd vss vss nmos_rvt l=20n nfin=1
Noff ib_tail pdb vdd vdd pmos_lvt l=20n nfin=2
Nclamp tail pd vss vss nmos_slvt l=20n nfin=16
Nclear0 p0 pd vss vss nmos_lvt l=20n nfin=1
Nmain0a_n p0 p0 vss vss nmos_slvt l=40n nfin=26
Cfix0 p0 vss 6.6f
Cw_pdb pdb vss 0.15f
.ends
.subckt other a b
Nkeep a b vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_the_tail_source_cell_keeps_the_tail_source_and_its_names():
    text = characterise.tail_source_cell(RING)
    ring = mismatch.SUBCKT.search(text)
    devices = [line.split()[0] for line in ring.group(2).splitlines()]
    assert ring.group(1) == "ring"
    assert devices == ["Ndiode", "Nsource", "Npd_n", "Noff", "Nclamp", "Cw_pdb"]
    assert "Nkeep" in text

    with pytest.raises(spice.SimulationError):
        characterise.tail_source_cell(RING.replace(".subckt ring", ".subckt rung"))


def test_the_release_deck_holds_the_core_instances_and_releases_power_down(monkeypatch):
    monkeypatch.setattr(spice, "header", lambda: "* corner header\n")
    deck = characterise.bias_release_deck(0.475)
    for line in ("xbias pd bias_tail bias_dac bias_vtoi bias_cp vdd vss bias",
                 "xdac code0 code1 code2 code3 code4 code5 code6 code7 pd ib_dac tail vdd vss dac",
                 "xring band0 band1 band2 band3 pd ib_tail tail p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring",
                 "vtail tail 0 0.475"):
        assert line in deck.splitlines()
    assert f".tran 1p {characterise.RELEASE_STOP:g} 0 {characterise.RELEASE_STEP:g} uic" in deck
    assert deck.count("vcp_on cp_on 0 ") == 1
