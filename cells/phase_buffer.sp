.subckt phase_buffer in out vdd vss
* ac coupling and self bias
* The ring swings between vss and v(tail), and tail is not a port, so the first stage is AC coupled
* and held at its own trip point by rf. The driver has nearly the same p:n ratio, so it trips at the
* centre of the first stage's swing whatever v(tail) is.
Cc in gate {2e-15*cscale}
Rf mid gate {500e3*rscale}

* first stage
Nn1 mid gate vss vss nmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ slvt for gain at mid rail, 1 fin keeps the load on the ring near 0.4 fF
Np1 mid gate vdd vdd pmos_slvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ as nn1, p:n of 1 puts the trip point near vdd/2

* driver
Nn2 out mid vss vss nmos_slvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ slvt, 3 fins drive the 3 fF sampler with about 20 ps edges
Np2 out mid vdd vdd pmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ slvt, 2 fins, with np3 matches nn2
Np3 out mid vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin trims the pull-up by about 4% to centre the duty cycle

Cw1 gate vss {cwire}
Cw2 mid vss {cwire}
.ends
