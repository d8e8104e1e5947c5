import tomllib

import pytest

from eldring import spice


def test_crossing_takes_its_base_corner_with_the_overrides(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_RSCALE", raising=False)
    monkeypatch.setenv("ELDRING_CORNER", "ss_low_passives")
    header = spice.header()
    assert "7nm_SS.pm" in header
    assert ".temp 100" in header and ".param vdd=0.665" in header
    assert ".param rscale=0.8" in header and ".param cscale=0.8" in header
    assert spice.parameter("rscale") == pytest.approx(0.8)
    assert spice.parameter("fref") == pytest.approx(250e6)


def test_every_crossing_changes_its_base_corner():
    table = spice.corners()
    for crossing in tomllib.loads(spice.CROSSINGS.read_text())["crossing"]:
        entry, base = table[crossing["name"]], table[crossing["corner"]]
        assert entry["process"] == base["process"]
        assert (entry["temp"], entry["vdd"], entry["params"]) != (base["temp"], base["vdd"], base["params"])


def test_signoff_corner_wins_over_a_crossing(monkeypatch):
    monkeypatch.setenv("ELDRING_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert spice.corner_name() == "ss"
    assert spice.parameter("temp") == pytest.approx(100)
