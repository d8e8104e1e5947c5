.subckt ref_buffer ref ref_clk vdd vss

* input stage
Nn1 in1 ref vss vss nmos_lvt l=20n nfin=2 $ lvt, 2 fins keep the 50 ohm input load small
Np1 in1 ref vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins put the trip point near vdd/2
Cw1 in1 vss {cwire}

* restoring stage
Nn2 in2 in1 vss vss nmos_lvt l=20n nfin=2 $ lvt for edge rate at 0.665 V
Np2 in2 in1 vdd vdd pmos_lvt l=20n nfin=3 $ ratio as the input stage
Cw2 in2 vss {cwire}

* predriver
Nn3 in3 in2 vss vss nmos_lvt l=20n nfin=3 $ fanout of about 1.5
Np3 in3 in2 vdd vdd pmos_lvt l=20n nfin=4 $ ratio as the input stage
Cw3 in3 vss {cwire}

* output driver
Nn4 ref_clk in3 vss vss nmos_lvt l=20n nfin=5 $ drives the pfd, bbpd clock and logic, about 2 fF
Np4 ref_clk in3 vdd vdd pmos_lvt l=20n nfin=7 $ balanced rise and fall
.ends
