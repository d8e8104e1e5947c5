.subckt ref_buffer ref ref_clk vdd vss

* input stage
Nn1 in1 ref vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins keep the 50 ohm input load small
Np1 in1 ref vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ 3 fins put the trip point near vdd/2
Cw1 in1 vss {cwire}

* restoring stage
Nn2 in2 in1 vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt for edge rate at 0.665 V
Np2 in2 in1 vdd vdd pmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ ratio as the input stage
Cw2 in2 vss {cwire}

* predriver
Nn3 in3 in2 vss vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ fanout of about 1.5
Np3 in3 in2 vdd vdd pmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ ratio as the input stage
Cw3 in3 vss {cwire}

* output driver
Nn4 ref_clk in3 vss vss nmos_lvt l=20n nfin=5 asej={sd_area(5)} adej={sd_area(5)} psej={sd_perimeter(5)} pdej={sd_perimeter(5)} $ drives the pfd, bbpd clock and logic, about 2 fF
Np4 ref_clk in3 vdd vdd pmos_lvt l=20n nfin=7 asej={sd_area(7)} adej={sd_area(7)} psej={sd_perimeter(7)} pdej={sd_perimeter(7)} $ balanced rise and fall
.ends
