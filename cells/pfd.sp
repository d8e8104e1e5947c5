.subckt pfd ref_clk div16 up upb dn dnb vdd vss

* up flop
Npu1 xu rst vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ reset pull-down, 2 fins
Npu2 su rst vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ opens the precharge path during reset
Npu3 xu ref_clk su vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ precharge while the clock is low
Npu4 yu xu vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ clears y on reset, 3 fins against the keeper
Npu5 yu ref_clk tu vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ evaluate stack, lvt for a short clock-to-out
Npu6 tu xu vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ stack partner, same size
Cwpu1 xu vss {cwire}
Cwpu2 su vss {cwire}
Cwpu3 yu vss {cwire}
Cwpu4 tu vss {cwire}

* down flop
Npd1 xd rst vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ reset pull-down, 2 fins
Npd2 sd rst vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ opens the precharge path during reset
Npd3 xd div16 sd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ precharge while the clock is low
Npd4 yd xd vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ clears y on reset, 3 fins against the keeper
Npd5 yd div16 td vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ evaluate stack, lvt for a short clock-to-out
Npd6 td xd vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ stack partner, same size
Cwpd1 xd vss {cwire}
Cwpd2 sd vss {cwire}
Cwpd3 yd vss {cwire}
Cwpd4 td vss {cwire}

* up and upb outputs
Nqu1 up yu vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ drives one switch gate and the reset nand
Nqu2 up yu vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ balanced edges
Nqu3 yu vdd upb vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ pass gate matches the inverter delay
Nqu4 yu vss upb vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ pass gate, complementary half
Nqu5 upb up vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper also aligns the crossings
Nqu6 upb up vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper
Nqu7 up upb vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper
Nqu8 up upb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper

* dn and dnb outputs
Nqd1 dn yd vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ drives one switch gate and the reset nand
Nqd2 dn yd vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ balanced edges
Nqd3 yd vdd dnb vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ pass gate matches the inverter delay
Nqd4 yd vss dnb vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ pass gate, complementary half
Nqd5 dnb dn vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper also aligns the crossings
Nqd6 dnb dn vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper
Nqd7 dn dnb vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper
Nqd8 dn dnb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ weak keeper

* reset path
* the three inverters after the nand are the deliberate delay that sets the
* 30 to 50 ps reset pulse, so the pump is fully on at every phase error
Nr1 nr up tr vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ nand, 2 fins as the stack
Nr2 tr dn vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ nand stack partner
Nr3 nr up vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ nand pull-up, minimum
Nr4 nr dn vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ nand pull-up, minimum
Nr5 r1 nr vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ delay inverter, minimum
Nr6 r1 nr vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ delay inverter, minimum
Nr7 r2 r1 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ delay inverter, minimum
Nr8 r2 r1 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ delay inverter, minimum
Nr9 rst r2 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ drives the four reset gates
Nr10 rst r2 vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ balanced edges
Cwr1 nr vss {cwire}
Cwr2 tr vss {cwire}
Cwr3 r1 vss {cwire}
Cwr4 r2 vss {cwire}
Cwr5 rst vss {cwire}
.ends
