import numpy as np
import pytest

from eldring import mismatch

NETLIST = """title
.subckt pair a b vss
Nleft a a vss vss nmos_lvt l=20n nfin=2 $ two fins
Nright b a vss vss nmos_lvt l=20n
+ nfin=2
.ends
.subckt top a b c vss
xfirst a b vss pair
xsecond b c vss pair
Nalone c c vss vss nmos_lvt l=20n nfin=1
.ends
.subckt other a vss
Nother a a vss vss nmos_lvt l=20n nfin=1
.ends
xtop n1 n2 n3 0 top
xother n1 0 other
.end
"""


def test_each_instance_gets_its_own_copy_and_offsets():
    text, offsets = mismatch.apply(NETLIST, seed=3, sigma=0.012, cells=("pair",))
    assert [(path, device) for path, device, _ in offsets] == [
        ("xtop.xfirst", "Nleft"), ("xtop.xfirst", "Nright"), ("xtop.xsecond", "Nleft"), ("xtop.xsecond", "Nright")]
    assert len({value for _, _, value in offsets}) == 4
    assert ".subckt pair__xtop__xfirst a b vss" in text
    assert ".subckt pair__xtop__xsecond a b vss" in text
    assert "xtop n1 n2 n3 0 top__xtop" in text
    assert "xother n1 0 other\n" in text
    assert text.count("delvtrand=") == 4
    assert "nfin=2 delvtrand=" in text and "$ two fins" in text


def test_unmatched_devices_carry_no_offset():
    text, _ = mismatch.apply(NETLIST, seed=3, sigma=0.012, cells=("pair",))
    for line in text.splitlines():
        if line.startswith(("Nalone", "Nother")):
            assert "delvtrand" not in line


def test_a_seed_gives_the_same_sample_and_another_seed_another():
    first = mismatch.apply(NETLIST, seed=5, sigma=0.012, cells=("pair",))
    again = mismatch.apply(NETLIST, seed=5, sigma=0.012, cells=("pair",))
    other = mismatch.apply(NETLIST, seed=6, sigma=0.012, cells=("pair",))
    assert first == again
    assert first[1] != other[1]


def test_offsets_have_the_given_sigma():
    many = NETLIST.replace("xsecond b c vss pair", "\n".join(f"x{k} b c vss pair" for k in range(2000)))
    _, offsets = mismatch.apply(many, seed=1, sigma=0.012, cells=("pair",))
    values = np.array([value for _, _, value in offsets])
    assert len(values) == 4002
    assert abs(values.std() - 0.012) < 0.0006
    assert abs(values.mean()) < 0.0006


def test_refuses_a_missing_cell_an_unused_cell_and_a_second_offset():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, seed=1, sigma=0.012, cells=("nokit_cell",))
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("xtop n1 n2 n3 0 top\n", ""), seed=1, sigma=0.012, cells=("pair",))
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST.replace("nfin=1\n.ends\n.subckt other", "nfin=1 delvtrand=0.01\n.ends\n.subckt other"),
                       seed=1, sigma=0.012, cells=("top",))
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(NETLIST, seed=1, sigma=0.0, cells=("pair",))
