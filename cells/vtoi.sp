.subckt vtoi vctl vmid ib_vtoi tail vdd vss

* bias from ib_vtoi
Nref_p ib_vtoi ib_vtoi vdd vdd pmos_lvt l=20n nfin=4
* lvt 4 fins, matches the other consumers of the bias
Ncopy_p nbias ib_vtoi vdd vdd pmos_lvt l=20n nfin=4
* unity copy, 20 uA
Nbias_n nbias nbias vss vss nmos_slvt l=40n nfin=5
Nsink_a src_a nbias vss vss nmos_slvt l=40n nfin=10
Nsink_b src_b nbias vss vss nmos_slvt l=40n nfin=10
* slvt double length, 40 uA into each side of the pair
Nsink_s sum nbias vss vss nmos_slvt l=40n nfin=2
* 8 uA, the copies into the sum node add about 2 uA at balance

* degenerated pair
Nin_a load_a vctl src_a vss nmos_slvt l=20n nfin=24
Nin_b load_b vmid src_b vss nmos_slvt l=20n nfin=24
* slvt 24 fins, weak inversion leaves the sinks 0.1 V at vmid
Rdeg src_a src_b {9.5e3*rscale}
Nload_a load_a load_a vdd vdd pmos_lvt l=40n nfin=8
Nload_b load_b load_b vdd vdd pmos_lvt l=40n nfin=8
* lvt 8 fins, diode loads at 40 uA

* subtraction at the sum node
Nfold_a fold load_a vdd vdd pmos_lvt l=40n nfin=8
Nfold_n fold fold vss vss nmos_lvt l=40n nfin=8
Nfold_s sum fold vss vss nmos_lvt l=40n nfin=8
* side a copied twice so that it leaves the sum node
Nfeed_b sum load_b vdd vdd pmos_lvt l=40n nfin=8
* side b copied once into the sum node

* output into tail
Nsum_a sum sum vdd vdd pmos_slvt l=40n nfin=4
Nsum_b sum sum vdd vdd pmos_slvt l=40n nfin=4
Nout_1 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_2 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_3 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_4 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_5 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_6 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_7 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_8 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_9 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_10 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_11 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_12 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_13 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_14 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_15 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_16 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_17 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_18 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_19 tail sum vdd vdd pmos_slvt l=40n nfin=4
Nout_20 tail sum vdd vdd pmos_slvt l=40n nfin=4
* slvt 10:1 on the sum diode, deep weak inversion and double length for headroom and output resistance with tail at 0.58 V

Cw1 nbias vss {cwire}
Cw2 src_a vss {cwire}
Cw3 src_b vss {cwire}
Cw4 load_a vss {cwire}
Cw5 load_b vss {cwire}
Cw6 fold vss {cwire}
Cw7 sum vss {cwire}
.ends
