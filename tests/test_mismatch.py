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


def test_every_own_cell_is_matched_by_default_and_kit_cells_are_not():
    kit = NETLIST.replace("xother n1 0 other", "xother n1 0 other\nxgate 0 n1 n2 n3 INVx1_ASAP7_75t_R").replace(
        ".subckt other a vss", ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\nNMkit Y A VSS VSS nmos_rvt l=20n nfin=1\n.ends\n"
        ".subckt other a vss")
    text, offsets = mismatch.apply(kit, seed=2, sigma=0.012)
    assert {device for _, device, _ in offsets} == {"Nleft", "Nright", "Nalone", "Nother"}
    assert "xgate 0 n1 n2 n3 INVx1_ASAP7_75t_R" in text


def test_a_device_keeps_its_offset_in_another_wrapper():
    _, alone = mismatch.apply(NETLIST, seed=4, sigma=0.012, cells=("pair",))
    wrapped = NETLIST.replace("xtop n1 n2 n3 0 top", "xbench n1 n2 n3 0 bench").replace(
        ".subckt other a vss", ".subckt bench a b c vss\nxtop a b c vss top\n.ends\n.subckt other a vss")
    _, inside = mismatch.apply(wrapped, seed=4, sigma=0.012, cells=("pair",))
    assert [value for _, _, value in alone] == [value for _, _, value in inside]
    assert [path for path, _, _ in inside][0] == "xbench.xtop.xfirst"
    assert mismatch.offset(4, "pair", "xfirst", "Nleft", 0.012) == alone[0][2]
