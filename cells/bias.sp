.subckt bias pd ib_tail ib_dac ib_vtoi ib_cp vdd vss

* ptat core
Ncore_n ngate ngate vss vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
* lvt 2 fins, weak inversion at 5 uA
Nwide_a pgate ngate nsrc vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nwide_b pgate ngate nsrc vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nwide_c pgate ngate nsrc vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
Nwide_d pgate ngate nsrc vss nmos_lvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
* four repeated 2-fin devices give the 4:1 ratio
Rptat nsrc vss {14.5e3*rscale}
Ncore_p pgate pgate vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
* lvt double length for mirror accuracy
Nfeed_p ngate pgate vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
* matches the diode

* ctat branch
Nvgs_p vfold pgate vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
* ptat copy sets the current of the vgs device
Nvgs_n vfold vref vss vss nmos_lvt l=20n nfin=16 asej={sd_area(16)} adej={sd_area(16)} psej={sd_perimeter(16)} pdej={sd_perimeter(16)}
* lvt 16 fins, deep weak inversion so that its gate voltage falls with temperature
Nfollow vfold_b vfold vref vss nmos_slvt l=20n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
* slvt 2 fins to keep vfold below vdd minus the copy's saturation
Rctat vref vss {31e3*rscale}
Nctat_p vfold_b vfold_b vdd vdd pmos_lvt l=40n nfin=2 asej={sd_area(2)} adej={sd_area(2)} psej={sd_perimeter(2)} pdej={sd_perimeter(2)}
* lvt double length, mirror diode

* sum and outputs
Nsum_a ogate pgate vdd vdd pmos_lvt l=40n nfin=11 asej={sd_area(11)} adej={sd_area(11)} psej={sd_perimeter(11)} pdej={sd_perimeter(11)}
Nsum_b ogate vfold_b vdd vdd pmos_lvt l=40n nfin=3 asej={sd_area(3)} adej={sd_area(3)} psej={sd_perimeter(3)} pdej={sd_perimeter(3)}
* ptat weighted 11:3 against ctat so that a fixed band and code holds its frequency over 0 to 100 C
Nout_n ogate ogate vss vss nmos_lvt l=40n nfin=6 asej={sd_area(6)} adej={sd_area(6)} psej={sd_perimeter(6)} pdej={sd_perimeter(6)}
* lvt double length, 6 fins so that the 4-fin outputs give 20 uA at 25 C
Ntail_n ib_tail ogate vss vss nmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Ndac_n ib_dac ogate vss vss nmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
Ncp_n ib_cp ogate vss vss nmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}
* two thirds of the diode's 30 uA
Nvtoi_n ib_vtoi ngate vss vss nmos_lvt l=20n nfin=11 asej={sd_area(11)} adej={sd_area(11)} psej={sd_perimeter(11)} pdej={sd_perimeter(11)}
* ptat alone, 5.5 times the core diode. The transconductor's device gm is then a resistance
* in ratio with rptat, so its gain tracks the degeneration resistor over process and temperature.

* gate filters
Cpgate pgate vdd {5e-15*cscale}
Cogate ogate vss {10e-15*cscale}
Cngate ngate vss {5e-15*cscale}
* 5 fF on the core's gates, so the core settles within a few ns of the release
Cfold vfold vss {5e-15*cscale}

* start-up
Nup_a up_a pd vdd vdd pmos_rvt l=40n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nup_b kick ogate up_a vdd pmos_rvt l=40n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
* rvt double length, nearly off once ogate has risen
Nsense kick ogate vss vss nmos_slvt l=20n nfin=8 asej={sd_area(8)} adej={sd_area(8)} psej={sd_perimeter(8)} pdej={sd_perimeter(8)}
* slvt 8 fins on ogate, which follows pgate at once, so the kick ends well below the operating point
* and stays off in a part whose core runs at a quarter of its nominal current
Nkick pgate kick vss vss nmos_rvt l=80n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
* rvt 80 nm, a slow pull so that ogate can end the kick before pgate passes its operating point at ff

* power-down
Ninv_p pdb pd vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Ninv_n pdb pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
* plain inverter for the enable
Nhold_p pgate pdb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nhold_f vfold_b pdb vdd vdd pmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nhold_n ngate pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}
Nhold_o ogate pd vss vss nmos_lvt l=20n nfin=1 asej={sd_area(1)} adej={sd_area(1)} psej={sd_perimeter(1)} pdej={sd_perimeter(1)}

Cw1 ngate vss {cwire}
Cw2 pgate vss {cwire}
Cw3 nsrc vss {cwire}
Cw4 ogate vss {cwire}
Cw5 kick vss {cwire}
Cw6 up_a vss {cwire}
Cw7 pdb vss {cwire}
Cw8 vfold vss {cwire}
Cw9 vfold_b vss {cwire}
Cw10 vref vss {cwire}
.ends
