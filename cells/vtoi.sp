.subckt vtoi vctl vmid ib_vtoi tail vdd vss

* pair sinks from ib_vtoi
Nref_p ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ diode for the 20 uA bias
Ncopy_p nbias ib_vtoi vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ half copy, 10 uA
Nbias_n nbias nbias vss vss nmos_lvt l=40n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perimeter(20)} pdej={sd_perimeter(20)} $ 0.5 uA a fin, weak inversion so the sinks saturate near 0.1 V
Nsink_a src_a nbias vss vss nmos_lvt l=40n nfin=60 asej={sd_area(60)} adej={sd_area(60)} psej={sd_perimeter(60)} pdej={sd_perimeter(60)} $ 30 uA, three times the diode
Nsink_b src_b nbias vss vss nmos_lvt l=40n nfin=60 asej={sd_area(60)} adej={sd_area(60)} psej={sd_perimeter(60)} pdej={sd_perimeter(60)} $ as nsink_a

* degenerated pair
Nin_a drain_a vctl src_a vss nmos_slvt l=20n nfin=160 asej={sd_area(160)} adej={sd_area(160)} psej={sd_perimeter(160)} pdej={sd_perimeter(160)} $ slvt, 160 fins keep vgs near 0.1 V at 0.665 V and 100 C, so the sink keeps 0.1 V with vctl at vmid - 150 mV
Nin_b drain_b vmid src_b vss nmos_slvt l=20n nfin=160 asej={sd_area(160)} adej={sd_area(160)} psej={sd_perimeter(160)} pdej={sd_perimeter(160)} $ as nin_a
Rdeg src_a src_b {7.6e3*rscale}
* 7.6 kohm with the 9:1 halves gives 1.9 mS at tt, which puts alpha near 0.13 at mid pump code

* vctl side sources into tail
Nload_a drain_a drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)} $ slvt, 72 fins hold the copies in weak inversion, saturated with the tail 0.15 V below vdd
Nup_1 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)} $ nine repeated copies of the diode, so the mirror ratio averages
Nup_2 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}
Nup_3 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}
Nup_4 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}
Nup_5 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}
Nup_6 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}
Nup_7 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}
Nup_8 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}
Nup_9 tail drain_a vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)}

* vmid side sinks from tail
Nload_b drain_b drain_b vdd vdd pmos_slvt l=40n nfin=72 asej={sd_area(72)} adej={sd_area(72)} psej={sd_perimeter(72)} pdej={sd_perimeter(72)} $ matches nload_a so both pair drains sit at the same level
Nturn_p turn drain_b vdd vdd pmos_slvt l=40n nfin=67 asej={sd_area(67)} adej={sd_area(67)} psej={sd_perimeter(67)} pdej={sd_perimeter(67)} $ 67 of 72 fins offset the sinks' higher drain voltage, so the rest current stays near zero as the ptat standing current grows with temperature
Nturn_n turn turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ the sink has the whole tail voltage, so it runs in moderate inversion
Ndown_1 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ nine repeated copies, as the sources
Ndown_2 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Ndown_3 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Ndown_4 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Ndown_5 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Ndown_6 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Ndown_7 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Ndown_8 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
Ndown_9 tail turn vss vss nmos_lvt l=40n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}

Cw1 nbias vss {cwire}
Cw2 src_a vss {cwire}
Cw3 src_b vss {cwire}
Cw4 drain_a vss {cwire}
Cw5 drain_b vss {cwire}
Cw6 turn vss {cwire}
.ends
