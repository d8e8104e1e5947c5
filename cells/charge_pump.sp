.subckt charge_pump up upb dn dnb pump0 pump1 pump2 cp_on ib_cp vctl vdd vss

* code and enable logic
xlogic1 vss vdd cp_on cp_off INVx1_ASAP7_75t_R $ kit cell, static control levels only
xlogic2 vss vdd pump2 cp_on enable2b NAND2xp33_ASAP7_75t_R $ kit cell, static control levels only
xlogic3 vss vdd pump0 enable0b INVx1_ASAP7_75t_R $ kit cell, static control levels only
Cwl1 cp_off vss {cwire}
Cwl2 enable2b vss {cwire}
Cwl3 enable0b vss {cwire}

* input diode
Nb0s sb0 vss vdd vdd pmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ dummy switch, matches the stage legs
Nb0 ib_cp ib_cp sb0 vdd pmos_lvt l=80n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ 80 nm and twice the fins of a 40 nm mirror, so the code ratios move less with vdd
Cwb0 sb0 vss {cwire}

* stage for pump2
Nb1as sb1a cp_off vdd vdd pmos_lvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)} $ enable switch, scaled with its leg
Nb1a n1 ib_cp sb1a vdd pmos_lvt l=80n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)} $ base leg, 7/8 of the input
Nb1bs sb1b enable2b vdd vdd pmos_lvt l=20n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)} $ switch scaled with its leg
Nb1b n1 ib_cp sb1b vdd pmos_lvt l=80n nfin=10 asej={sd_area(10)} adej={sd_area(10)} psej={sd_perimeter(10)} pdej={sd_perimeter(10)} $ pump2 leg, 5/7 of the base for an effective 1.12^4
Cwb1 sb1a vss {cwire}
Cwb2 sb1b vss {cwire}
Cwb3 n1 vss {cwire}

Nn1s sn1 vdd vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ dummy switch
Nn1 n1 n1 sn1 vss nmos_lvt l=80n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ diode, 80 nm as every mirror of the code chain
Cwn1 sn1 vss {cwire}

* stage for pump1
Nb2as sb2a vdd vss vss nmos_lvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)} $ dummy switch
Nb2a p2 n1 sb2a vss nmos_lvt l=80n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)} $ base leg, 7/8
Nb2bs sb2b pump1 vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ switch scaled with its leg
Nb2b p2 n1 sb2b vss nmos_lvt l=80n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ pump1 leg, 2/7 for an effective 1.12^2
Cwb4 sb2a vss {cwire}
Cwb5 sb2b vss {cwire}
Cwb6 p2 vss {cwire}

Np2s sp2 vss vdd vdd pmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ dummy switch
Np2 p2 p2 sp2 vdd pmos_lvt l=80n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ diode
Cwp2 sp2 vss {cwire}

* stage for pump0
Nb3as sb3a vss vdd vdd pmos_lvt l=20n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)} $ dummy switch
Nb3a n3 p2 sb3a vdd pmos_lvt l=80n nfin=14 asej={sd_area(14)} adej={sd_area(14)} psej={sd_perimeter(14)} pdej={sd_perimeter(14)} $ base leg, 7/8
Nb3bs sb3b enable0b vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ switch scaled with its leg
Nb3b n3 p2 sb3b vdd pmos_lvt l=80n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ pump0 leg, 1/7 for an effective 1.12
Cwb7 sb3a vss {cwire}
Cwb8 sb3b vss {cwire}
Cwb9 n3 vss {cwire}

Nn3s sn3 vdd vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ dummy switch
Nn3 n3 n3 sn3 vss nmos_lvt l=80n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ diode
Cwn3 sn3 vss {cwire}

* up source bias
Nb4s sb4 vdd vss vss nmos_lvt l=20n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perimeter(20)} pdej={sd_perimeter(20)} $ dummy switch
Nb4 vbp n3 sb4 vss nmos_lvt l=80n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perimeter(20)} pdej={sd_perimeter(20)} $ 20/16 sets 13 uA at code 0
Nvbp vbp vbp vdd vdd pmos_lvt l=40n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)} $ 16 fins so the 12-fin source is 3/4 of it
Nvbpoff vbp cp_on vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ holds the source off while disabled
Cwb10 sb4 vss {cwire}
Cwb11 vbp vss {cwire}

* up source and steering
Nup nu vbp vdd vdd pmos_lvt l=40n nfin=12 asej={sd_area(12)} adej={sd_area(12)} psej={sd_perimeter(12)} pdej={sd_perimeter(12)} $ 12 fins keep it in weak inversion, saturated at 0.15 V
Nupon vctl upb nu vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)} $ steering switch, sized as the nmos pair
Nupdump dump up nu vdd pmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)} $ same as its pair
Cwu1 nu vss {cwire}

* down sink and steering
Ndn nd vbn vss vss nmos_lvt l=40n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perimeter(20)} pdej={sd_perimeter(20)} $ 20 fins keep it saturated near 0.15 V at ss, 40 nm for output resistance
Ndnon vctl dn nd vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)} $ steering switch, 6 fins for a small drop at ss
Ndndump dump dnb nd vss nmos_lvt l=20n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)} $ same as its pair
Cwd1 nd vss {cwire}

* dump node and matching amplifier
* the amplifier trims the sink until the idle currents cancel at dump, and dump
* follows a filtered vctl, so ro of the sources drops out of the up/down match
Cdump dump vss {1e-12*cscale}
Rsense vctl vsense {100e3*rscale}
Csense vsense vss {200e-15*cscale}
Nota1 oa dump ta vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ slvt, the pair must work with vctl at 0.18 V
Nota2 ob vsense ta vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ slvt, as its pair
Nota3s sta vdd vss vss nmos_lvt l=20n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perimeter(20)} pdej={sd_perimeter(20)} $ dummy switch
Nota3 ta n3 sta vss nmos_lvt l=80n nfin=20 asej={sd_area(20)} adej={sd_area(20)} psej={sd_perimeter(20)} pdej={sd_perimeter(20)} $ tail scales with the code current
Nota4 oa oa vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ diode load keeps one high-impedance node
Nota5 ob ob vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ diode load
Nota6 vbn oa vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ copies the dump-side current of the nmos pair
Nota7s stp vss vdd vdd pmos_lvt l=20n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ dummy switch
Nota7 tp p2 stp vdd pmos_lvt l=80n nfin=18 asej={sd_area(18)} adej={sd_area(18)} psej={sd_perimeter(18)} pdej={sd_perimeter(18)} $ tail of the pmos pair, near the nmos tail
Nota8 vss dump tp vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ pmos pair takes over when the nmos tail runs out near 0.2 V
Nota9 vbn vsense tp vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ feeds the bias diode directly
Nvbn vbn vbn vss vss nmos_lvt l=40n nfin=17 asej={sd_area(17)} adej={sd_area(17)} psej={sd_perimeter(17)} pdej={sd_perimeter(17)} $ each pair alone can still reach the up current at 20/17
Nvbnoff vbn cp_off vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ holds the sink off while disabled
Cwa1 oa vss {cwire}
Cwa2 ob vss {cwire}
Cwa3 ta vss {cwire}
Cwa4 sta vss {cwire}
Cwa5 vbn vss {cwire}
Cwa6 vsense vss {cwire}
Cwa7 tp vss {cwire}
Cwa8 stp vss {cwire}
Cwa9 dump vss {cwire}
.ends
