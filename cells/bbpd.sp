.subckt bbpd ref_clk div16 div16b late vdd vss

* divider buffers
* two stages delay the divider edge by about the sense amplifier's aperture, which puts
* the decision on the ref_clk edge where the pfd balances
Nbuf_a1n div16_mid div16 vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, a light first stage keeps the load on the divider small
Nbuf_a1p div16_mid div16 vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, matches nbuf_a1n for equal edges
Nbuf_a2n div16_delayed div16_mid vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins, drives the 3-fin input device with a sharp edge
Nbuf_a2p div16_delayed div16_mid vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins, matches nbuf_a2n
Nbuf_b1n div16b_mid div16b vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ mirror of nbuf_a1n
Nbuf_b1p div16b_mid div16b vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ mirror of nbuf_a1p
Nbuf_b2n div16b_delayed div16b_mid vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ mirror of nbuf_a2n
Nbuf_b2p div16b_delayed div16b_mid vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ mirror of nbuf_a2p

* clocked tail and input pair
Ntail tail ref_clk vss vss nmos_lvt l=20n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)} $ lvt and 4 fins so the tail opens early on a 20 ps clock edge with three devices stacked
Nin_a node_a div16_delayed tail vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ lvt, 3 fins, minimum length for a short aperture
Nin_b node_b div16b_delayed tail vss nmos_lvt l=20n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)} $ same as nin_a, mirror of it

* regenerative pair
Nlat_a out_a out_b node_a vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins, fast regeneration at 0.7 V while keeping out_a light
Nlat_b out_b out_a node_b vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ mirror of nlat_a
Nlatp_a out_a out_b vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins, restores the winning output to vdd
Nlatp_b out_b out_a vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ mirror of nlatp_a

* precharge while ref_clk is low
Npre_a out_a ref_clk vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ lvt, 2 fins, outputs back at vdd well inside the 2 ns low phase
Npre_b out_b ref_clk vdd vdd pmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)} $ mirror of npre_a
Npre_na node_a ref_clk vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ lvt, 1 fin, clears the memory of the last decision on the internal node
Npre_nb node_b ref_clk vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)} $ mirror of npre_na

* set-reset latch, both inputs high during precharge hold the state
Xset vss vdd out_b early late NAND2xp5_ASAP7_75t_R
Xreset vss vdd out_a late early NAND2xp5_ASAP7_75t_R

* wiring
Cw1 div16_mid vss {cwire}
Cw2 div16_delayed vss {cwire}
Cw3 div16b_mid vss {cwire}
Cw4 div16b_delayed vss {cwire}
Cw5 tail vss {cwire}
Cw6 node_a vss {cwire}
Cw7 node_b vss {cwire}
Cw8 out_a vss {cwire}
Cw9 out_b vss {cwire}
Cw10 early vss {cwire}
.ends
