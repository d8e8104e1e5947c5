import numpy as np
import pytest

from eldring import characterise, mismatch, spice

NS = 1e-9


def waves(overshoot=0.02, tau=0.5 * NS, ripple=0.0):
    """ogate rising to 0.38 V with an overshoot decaying at tau, currents following it, pgate with a late ripple."""
    time = np.arange(0, 25 * NS + 1e-15, 5e-12)
    since = np.clip(time - characterise.RELEASE_AT, 0, None)
    ogate = np.where(time < characterise.RELEASE_AT, 0.0, 0.38 + overshoot * np.exp(-since / tau))
    current = 20e-6 * (1 + overshoot * np.exp(-since / tau))
    pgate = 0.34 + ripple / 2 * np.sin(2 * np.pi * 0.95e9 * time)
    return time, pgate, ogate, {"tail": current, "dac": -current}


def test_overshoot_settling_and_ripple_of_a_known_decay():
    overshoot, settle, ripple = characterise.release_figures(*waves(0.02, 0.5 * NS, 0.004))

    # the current is within 0.1% once 0.02 exp(-t/tau) falls below 1e-3
    assert overshoot == pytest.approx(0.02, rel=1e-2)
    assert settle == pytest.approx(0.5 * NS * np.log(20), abs=10e-12)
    assert ripple == pytest.approx(0.004, rel=1e-3)


def test_a_settled_run_reads_zero():
    overshoot, settle, ripple = characterise.release_figures(*waves(0.0))
    assert (overshoot, settle, ripple) == pytest.approx((0.0, 0.0, 0.0), abs=1e-12)


def test_a_short_run_or_a_dead_output_fails():
    time, pgate, ogate, currents = waves()
    keep = time < 20 * NS
    with pytest.raises(spice.SimulationError):
        characterise.release_figures(time[keep], pgate[keep], ogate[keep], {"tail": currents["tail"][keep]})
    with pytest.raises(spice.SimulationError):
        characterise.release_figures(time, pgate, ogate, {"tail": 0 * time})


RING = """.subckt ring band0 pd ib_tail tail p0 vdd vss
Ndiode ib_tail ib_tail vdd vdd pmos_lvt l=40n nfin=16 $ diode
Nsource tail ib_tail vdd vdd pmos_lvt l=40n nfin=336
Noff ib_tail pdb vdd vdd pmos_lvt l=20n nfin=2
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
    assert devices == ["Ndiode", "Nsource", "Noff", "Cw_pdb"]
    assert "Nkeep" in text

    with pytest.raises(spice.SimulationError):
        characterise.tail_source_cell(RING.replace(".subckt ring", ".subckt rung"))
