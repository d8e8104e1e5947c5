.subckt phase_buffer in pd out vdd vss
* ac coupling and self bias
* The ring swings between vss and v(tail), and tail is not a port, so the first stage is AC coupled
* and held at its own trip point by rf. The driver has nearly the same p:n ratio, so it trips at the
* centre of the first stage's swing whatever v(tail) is.
Cc in gate {2e-15*cscale}
Rf mid gate {500e3*rscale}

* first stage
Nn1 mid gate foot vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ slvt for gain at mid rail, 1 fin keeps the load on the ring near 0.4 fF
Np1 mid gate head vdd pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nn1, p:n of 1 puts the trip point near vdd/2

* power-down
* A header and a footer part the first stage from its rails, and npark holds mid at vdd, so out rests at
* vss and rf takes gate to vdd. Nothing is added on gate, the node that loads the ring through cc.
Nfoot foot run vss vss nmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ slvt, 4 fins; with 8 fins the power-down fix ran the ring 0.10% fast at ss, band 1, with 4 fins 0.036%
Nhead head pd vdd vdd pmos_slvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ as nfoot
Npark mid run vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, holds mid at vdd in power-down, little load on mid
Nrun_n run pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, a static control
Nrun_p run pd vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nrun_n

* driver
Nn2 out mid vss vss nmos_slvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ slvt, 3 fins drive the 3 fF sampler with about 20 ps edges
Np2 out mid vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ slvt, 2 fins, with np3 matches nn2
Np3 out mid vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin trims the pull-up by about 4% to centre the duty cycle

Cw1 gate vss {cwire}
Cw2 mid vss {cwire}
Cw3 foot vss {cwire}
Cw4 head vss {cwire}
Cw5 run vss {cwire}
.ends
