.subckt bias pd ib_tail ib_dac ib_vtoi ib_cp vdd vss

* ptat core
Ncore_n ngate ngate vss vss nmos_lvt l=20n nfin=2
* lvt 2 fins, weak inversion at 5 uA
Nwide_a pgate ngate nsrc vss nmos_lvt l=20n nfin=2
Nwide_b pgate ngate nsrc vss nmos_lvt l=20n nfin=2
Nwide_c pgate ngate nsrc vss nmos_lvt l=20n nfin=2
Nwide_d pgate ngate nsrc vss nmos_lvt l=20n nfin=2
* four repeated 2-fin devices give the 4:1 ratio
Rptat nsrc vss {14.5e3*rscale}
Ncore_p pgate pgate vdd vdd pmos_lvt l=40n nfin=2
* lvt double length for mirror accuracy
Nfeed_p ngate pgate vdd vdd pmos_lvt l=40n nfin=2
* matches the diode

* ctat branch
Nvgs_p vfold pgate vdd vdd pmos_lvt l=40n nfin=2
* ptat copy sets the current of the vgs device
Nvgs_n vfold vref vss vss nmos_lvt l=20n nfin=16
* lvt 16 fins, deep weak inversion so that its gate voltage falls with temperature
Nfollow vfold_b vfold vref vss nmos_slvt l=20n nfin=2
* slvt 2 fins to keep vfold below vdd minus the copy's saturation
Rctat vref vss {31e3*rscale}
Nctat_p vfold_b vfold_b vdd vdd pmos_lvt l=40n nfin=2
* lvt double length, mirror diode

* sum and outputs
Nsum_a ogate pgate vdd vdd pmos_lvt l=40n nfin=2
Nsum_b ogate vfold_b vdd vdd pmos_lvt l=40n nfin=2
* both lvt 2 fins, unity copies
Nout_n ogate ogate vss vss nmos_lvt l=40n nfin=2
* lvt double length, 2 fins
Ntail_n ib_tail ogate vss vss nmos_lvt l=40n nfin=4
Ndac_n ib_dac ogate vss vss nmos_lvt l=40n nfin=4
Nvtoi_n ib_vtoi ogate vss vss nmos_lvt l=40n nfin=4
Ncp_n ib_cp ogate vss vss nmos_lvt l=40n nfin=4
* twice the diode gives 20 uA

* gate filters
Cpgate pgate vdd {10e-15*cscale}
Cogate ogate vss {10e-15*cscale}
Cngate ngate vss {10e-15*cscale}
Cfold vfold vss {5e-15*cscale}

* start-up
Nup_a up_a pd vdd vdd pmos_rvt l=40n nfin=1
Nup_b kick ngate up_a vdd pmos_rvt l=40n nfin=1
* rvt double length, nearly off once ngate has risen
Nsense kick ngate vss vss nmos_lvt l=20n nfin=2
Nkick pgate kick vss vss nmos_lvt l=20n nfin=1

* power-down
Ninv_p pdb pd vdd vdd pmos_lvt l=20n nfin=1
Ninv_n pdb pd vss vss nmos_lvt l=20n nfin=1
* plain inverter for the enable
Nhold_p pgate pdb vdd vdd pmos_lvt l=20n nfin=1
Nhold_f vfold_b pdb vdd vdd pmos_lvt l=20n nfin=1
Nhold_n ngate pd vss vss nmos_lvt l=20n nfin=1
Nhold_o ogate pd vss vss nmos_lvt l=20n nfin=1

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
