.subckt ring band0 band1 band2 band3 pd ib_tail tail p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* fixed tail source
Ndiode ib_tail ib_tail vdd vdd pmos_lvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ lvt, 16 fins near weak inversion so the copy stays saturated at 120 mV, l=40n for flicker noise
Nsource tail ib_tail vdd vdd pmos_lvt l=40n nfin=336 asej={sd_area(336)} adej={sd_area(336)} psej={sd_perimeter(336)} pdej={sd_perimeter(336)} $ 21 times ndiode for 410 uA, same flavour and length

* power-down
Npd_n pdb pd vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ rvt, 1 fin, static logic only
Npd_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ rvt, 1 fin, static logic only
Noff ib_tail pdb vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins, holds ib_tail at vdd against the 20 uA sink so nsource is off
Nclamp tail pd vss vss nmos_slvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ slvt, 16 fins, holds tail low in power-down, at 81 to 165 mV while the DAC still feeds it 210 to 605 uA
Nclear0 p0 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, holds the node at vss and adds little load when off
Nclear1 p1 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nclear0
Nclear2 p2 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nclear0
Nclear3 p3 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nclear0
Nclear4 p4 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nclear0
Nclear5 p5 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nclear0
Nclear6 p6 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nclear0
Nclear7 p7 pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nclear0

* stage 0
Nmain0a_n p1 p4 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ slvt for the 0.46 V swing, 26 fins put v(tail) near 0.46 V at 560 uA, l=40n for flicker noise
Nmain0a_p p1 p4 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ slvt, 32 fins to match the fall time of nmain0a_n, l=40n for flicker noise
Nmain0b_n p5 p0 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ as nmain0a_n
Nmain0b_p p5 p0 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ as nmain0a_p
Ncross0a_n p5 p1 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ slvt, 18 fins (0.7 of the main inverter) so no latched state exists, l=40n for flicker noise
Ncross0a_p p5 p1 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ slvt, 22 fins (0.7 of the main inverter), l=40n for flicker noise
Ncross0b_n p1 p5 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ as ncross0a_n
Ncross0b_p p1 p5 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ as ncross0a_p

* stage 1
Nmain1a_n p2 p5 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ as nmain0a_n
Nmain1a_p p2 p5 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ as nmain0a_p
Nmain1b_n p6 p1 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ as nmain0a_n
Nmain1b_p p6 p1 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ as nmain0a_p
Ncross1a_n p6 p2 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ as ncross0a_n
Ncross1a_p p6 p2 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ as ncross0a_p
Ncross1b_n p2 p6 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ as ncross0a_n
Ncross1b_p p2 p6 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ as ncross0a_p

* stage 2
Nmain2a_n p3 p6 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ as nmain0a_n
Nmain2a_p p3 p6 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ as nmain0a_p
Nmain2b_n p7 p2 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ as nmain0a_n
Nmain2b_p p7 p2 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ as nmain0a_p
Ncross2a_n p7 p3 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ as ncross0a_n
Ncross2a_p p7 p3 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ as ncross0a_p
Ncross2b_n p3 p7 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ as ncross0a_n
Ncross2b_p p3 p7 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ as ncross0a_p

* stage 3
Nmain3a_n p4 p7 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ as nmain0a_n
Nmain3a_p p4 p7 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ as nmain0a_p
Nmain3b_n p0 p3 vss vss nmos_slvt l=40n nfin=26 asej={sd_area(26)} adej={sd_area(26)} psej={sd_perimeter(26)} pdej={sd_perimeter(26)} $ as nmain0a_n
Nmain3b_p p0 p3 tail tail pmos_slvt l=40n nfin=32 asej={sd_area(32)} adej={sd_area(32)} psej={sd_perimeter(32)} pdej={sd_perimeter(32)} $ as nmain0a_p
Ncross3a_n p0 p4 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ as ncross0a_n
Ncross3a_p p0 p4 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ as ncross0a_p
Ncross3b_n p4 p0 vss vss nmos_slvt l=40n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ as ncross0a_n
Ncross3b_p p4 p0 tail tail pmos_slvt l=40n nfin=22 asej={sd_area(22)} adej={sd_area(22)} psej={sd_perimeter(22)} pdej={sd_perimeter(22)} $ as ncross0a_p

* fixed node capacitance
Cfix0 p0 vss {6.6e-15*cscale}
Cfix1 p1 vss {6.6e-15*cscale}
Cfix2 p2 vss {6.6e-15*cscale}
Cfix3 p3 vss {6.6e-15*cscale}
Cfix4 p4 vss {6.6e-15*cscale}
Cfix5 p5 vss {6.6e-15*cscale}
Cfix6 p6 vss {6.6e-15*cscale}
Cfix7 p7 vss {6.6e-15*cscale}

* band capacitor bank
* An off switch leaves its net floating. The net's level drifts with leakage over tens of nanoseconds, which moves the frequency by less than 0.02%.
Cbank0_0 p0 bank0_0 {2.55e-15*cscale}
Nswitch0_0 bank0_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins a unit capacitor keep the series resistance far below its reactance at 6.4 GHz
Cw_bank0_0 bank0_0 vss {cwire}
Cbank1_0 p1 bank1_0 {2.55e-15*cscale}
Nswitch1_0 bank1_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nswitch0_0
Cw_bank1_0 bank1_0 vss {cwire}
Cbank2_0 p2 bank2_0 {2.55e-15*cscale}
Nswitch2_0 bank2_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nswitch0_0
Cw_bank2_0 bank2_0 vss {cwire}
Cbank3_0 p3 bank3_0 {2.55e-15*cscale}
Nswitch3_0 bank3_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nswitch0_0
Cw_bank3_0 bank3_0 vss {cwire}
Cbank4_0 p4 bank4_0 {2.55e-15*cscale}
Nswitch4_0 bank4_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nswitch0_0
Cw_bank4_0 bank4_0 vss {cwire}
Cbank5_0 p5 bank5_0 {2.55e-15*cscale}
Nswitch5_0 bank5_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nswitch0_0
Cw_bank5_0 bank5_0 vss {cwire}
Cbank6_0 p6 bank6_0 {2.55e-15*cscale}
Nswitch6_0 bank6_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nswitch0_0
Cw_bank6_0 bank6_0 vss {cwire}
Cbank7_0 p7 bank7_0 {2.55e-15*cscale}
Nswitch7_0 bank7_0 band0 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nswitch0_0
Cw_bank7_0 bank7_0 vss {cwire}
Cbank0_1 p0 bank0_1 {5.1e-15*cscale}
Nswitch0_1 bank0_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_0, 2 units
Cw_bank0_1 bank0_1 vss {cwire}
Cbank1_1 p1 bank1_1 {5.1e-15*cscale}
Nswitch1_1 bank1_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_1
Cw_bank1_1 bank1_1 vss {cwire}
Cbank2_1 p2 bank2_1 {5.1e-15*cscale}
Nswitch2_1 bank2_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_1
Cw_bank2_1 bank2_1 vss {cwire}
Cbank3_1 p3 bank3_1 {5.1e-15*cscale}
Nswitch3_1 bank3_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_1
Cw_bank3_1 bank3_1 vss {cwire}
Cbank4_1 p4 bank4_1 {5.1e-15*cscale}
Nswitch4_1 bank4_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_1
Cw_bank4_1 bank4_1 vss {cwire}
Cbank5_1 p5 bank5_1 {5.1e-15*cscale}
Nswitch5_1 bank5_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_1
Cw_bank5_1 bank5_1 vss {cwire}
Cbank6_1 p6 bank6_1 {5.1e-15*cscale}
Nswitch6_1 bank6_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_1
Cw_bank6_1 bank6_1 vss {cwire}
Cbank7_1 p7 bank7_1 {5.1e-15*cscale}
Nswitch7_1 bank7_1 band1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nswitch0_1
Cw_bank7_1 bank7_1 vss {cwire}
Cbank0_2 p0 bank0_2 {10.2e-15*cscale}
Nswitch0_2 bank0_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_0, 4 units
Cw_bank0_2 bank0_2 vss {cwire}
Cbank1_2 p1 bank1_2 {10.2e-15*cscale}
Nswitch1_2 bank1_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_2
Cw_bank1_2 bank1_2 vss {cwire}
Cbank2_2 p2 bank2_2 {10.2e-15*cscale}
Nswitch2_2 bank2_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_2
Cw_bank2_2 bank2_2 vss {cwire}
Cbank3_2 p3 bank3_2 {10.2e-15*cscale}
Nswitch3_2 bank3_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_2
Cw_bank3_2 bank3_2 vss {cwire}
Cbank4_2 p4 bank4_2 {10.2e-15*cscale}
Nswitch4_2 bank4_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_2
Cw_bank4_2 bank4_2 vss {cwire}
Cbank5_2 p5 bank5_2 {10.2e-15*cscale}
Nswitch5_2 bank5_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_2
Cw_bank5_2 bank5_2 vss {cwire}
Cbank6_2 p6 bank6_2 {10.2e-15*cscale}
Nswitch6_2 bank6_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_2
Cw_bank6_2 bank6_2 vss {cwire}
Cbank7_2 p7 bank7_2 {10.2e-15*cscale}
Nswitch7_2 bank7_2 band2 vss vss nmos_lvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)} $ as nswitch0_2
Cw_bank7_2 bank7_2 vss {cwire}
Cbank0_3 p0 bank0_3 {20.4e-15*cscale}
Nswitch0_3 bank0_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_0, 8 units
Cw_bank0_3 bank0_3 vss {cwire}
Cbank1_3 p1 bank1_3 {20.4e-15*cscale}
Nswitch1_3 bank1_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_3
Cw_bank1_3 bank1_3 vss {cwire}
Cbank2_3 p2 bank2_3 {20.4e-15*cscale}
Nswitch2_3 bank2_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_3
Cw_bank2_3 bank2_3 vss {cwire}
Cbank3_3 p3 bank3_3 {20.4e-15*cscale}
Nswitch3_3 bank3_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_3
Cw_bank3_3 bank3_3 vss {cwire}
Cbank4_3 p4 bank4_3 {20.4e-15*cscale}
Nswitch4_3 bank4_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_3
Cw_bank4_3 bank4_3 vss {cwire}
Cbank5_3 p5 bank5_3 {20.4e-15*cscale}
Nswitch5_3 bank5_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_3
Cw_bank5_3 bank5_3 vss {cwire}
Cbank6_3 p6 bank6_3 {20.4e-15*cscale}
Nswitch6_3 bank6_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_3
Cw_bank6_3 bank6_3 vss {cwire}
Cbank7_3 p7 bank7_3 {20.4e-15*cscale}
Nswitch7_3 bank7_3 band3 vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ as nswitch0_3
Cw_bank7_3 bank7_3 vss {cwire}

Cw_pdb pdb vss {cwire}
.ends
