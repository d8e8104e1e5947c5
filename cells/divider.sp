.subckt divider clk pd div8 div16 div16b vdd vss
* clock input
Nn01 clock clk vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ slvt, 1 fin so that p0 carries little more load than the other phases
Np01 clock clk vdd vdd pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nn01

* stage 1
Np11 a1 q1 vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ slvt, 2 fins, minimum length to toggle at 11 GHz and beyond
Np12 n11 clock a1 vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11
Nn11 n11 q1 vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11
Np13 n12 clock vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11
Nn12 n12 n11 x1 vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11
Nn13 x1 clock vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11
Np14 q1 n12 vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11
Nn14 q1 clock y1 vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11
Nn15 y1 n12 vss vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as np11

* stage 2
Np21 a2 q2 vdd vdd pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ slvt, 1 fin, this stage runs at half the input rate
Np22 n21 q1 a2 vdd pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21
Nn21 n21 q2 vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21
Np23 n22 q1 vdd vdd pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21
Nn22 n22 n21 x2 vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21
Nn23 x2 q1 vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21
Np24 q2 n22 vdd vdd pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21
Nn24 q2 q1 y2 vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21
Nn25 y2 n22 vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np21

* stage 3
Np31 a3 q3 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, lower leakage on the slower dynamic nodes
Np32 n31 q2 a3 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Nn31 n31 q3 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Np33 n32 q2 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Nn32 n32 n31 x3 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Nn33 x3 q2 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Np34 q3 n32 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Nn34 q3 q2 y3 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Nn35 y3 n32 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31

* stage 4
Np41 a4 q4 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np31
Np42 n41 q3 a4 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41
Nn41 n41 q4 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41
Np43 n42 q3 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41
Nn42 n42 n41 x4 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41
Nn43 x4 q3 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41
Np44 q4 n42 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41
Nn44 q4 q3 y4 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41
Nn45 y4 n42 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as np41

* power-down
* With the clock stopped a TSPC stage's middle node floats and leaks until the stage flips, so the
* divider would count on by itself. Each hold device keeps a stage's middle node low, so with phase0
* parked at vss and clock held high every stage output rests high, and div8 and div16 rest at vss.
Nhold1 n12 pd vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ rvt, 1 fin, the least leakage and load on n12
Nhold2 n22 pd vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nhold1
Nhold3 n32 pd vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nhold1
Nhold4 n42 pd vss vss nmos_rvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nhold1

* div8 output
Nn51 div8 q3 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins drive about 1 fF of logic input
Np51 div8 q3 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nn51

* complementary div16 pair
* The transmission gate stands in for one inverter delay, so div16 and div16b cross within
* about 0.2 ps of each other at every corner.
Nn61 invert q4 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins match the delay of the pass gate
Np61 invert q4 vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nn61
Nn62 pass vdd q4 vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, always on
Np62 pass vss q4 vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nn62
Nn63 div16 pass vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins for the comparator and flop inputs
Np63 div16 pass vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ as nn63
Nn64 div16b invert vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ matched to nn63
Np64 div16b invert vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ matched to np63

Cw1 clock vss {cwire}
Cw2 a1 vss {cwire}
Cw3 n11 vss {cwire}
Cw4 n12 vss {cwire}
Cw5 x1 vss {cwire}
Cw6 y1 vss {cwire}
Cw7 q1 vss {cwire}
Cw8 a2 vss {cwire}
Cw9 n21 vss {cwire}
Cw10 n22 vss {cwire}
Cw11 x2 vss {cwire}
Cw12 y2 vss {cwire}
Cw13 q2 vss {cwire}
Cw14 a3 vss {cwire}
Cw15 n31 vss {cwire}
Cw16 n32 vss {cwire}
Cw17 x3 vss {cwire}
Cw18 y3 vss {cwire}
Cw19 q3 vss {cwire}
Cw20 a4 vss {cwire}
Cw21 n41 vss {cwire}
Cw22 n42 vss {cwire}
Cw23 x4 vss {cwire}
Cw24 y4 vss {cwire}
Cw25 q4 vss {cwire}
Cw26 invert vss {cwire}
Cw27 pass vss {cwire}
.ends
