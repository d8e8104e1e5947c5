.subckt oscillator band_n0 band_n1 band_n2 band_n3 pd_n code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7
+ div8 div16 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 vdd vss ring_vss

* logic inputs
xdrive_band0 vss vdd band_n0 band0 INVx1_ASAP7_75t_R
xdrive_band1 vss vdd band_n1 band1 INVx1_ASAP7_75t_R
xdrive_band2 vss vdd band_n2 band2 INVx1_ASAP7_75t_R
xdrive_band3 vss vdd band_n3 band3 INVx1_ASAP7_75t_R
xdrive_pd vss vdd pd_n pd INVx1_ASAP7_75t_R
xdrive_code0 vss vdd code_n0 code0 INVx1_ASAP7_75t_R
xdrive_code1 vss vdd code_n1 code1 INVx1_ASAP7_75t_R
xdrive_code2 vss vdd code_n2 code2 INVx1_ASAP7_75t_R
xdrive_code3 vss vdd code_n3 code3 INVx1_ASAP7_75t_R
xdrive_code4 vss vdd code_n4 code4 INVx1_ASAP7_75t_R
xdrive_code5 vss vdd code_n5 code5 INVx1_ASAP7_75t_R
xdrive_code6 vss vdd code_n6 code6 INVx1_ASAP7_75t_R
xdrive_code7 vss vdd code_n7 code7 INVx1_ASAP7_75t_R

* tail feeds, proportional path at rest
xloop_filter vctl vmid vdd vss loop_filter
xvtoi vctl vmid ib_vtoi tail vdd vss vtoi
xdac code0 code1 code2 code3 code4 code5 code6 code7 pd ib_dac tail vdd vss dac
xbias pd ib_tail ib_dac ib_vtoi ib_cp vdd vss bias
* the pump's input diode stands in for the pump, which is off in these runs
Npump_diode ib_cp ib_cp vdd vdd pmos_lvt l=40n nfin=4 asej={sd_area(4)} adej={sd_area(4)} psej={sd_perimeter(4)} pdej={sd_perimeter(4)}

* ring on its own ground return, so its whole tail current can be read
xring band0 band1 band2 band3 pd ib_tail tail p0 p1 p2 p3 p4 p5 p6 p7 vdd ring_vss ring

* phase outputs and divider
xphase_buffer0 p0 pd phase0 vdd vss phase_buffer
xphase_buffer1 p1 pd phase1 vdd vss phase_buffer
xphase_buffer2 p2 pd phase2 vdd vss phase_buffer
xphase_buffer3 p3 pd phase3 vdd vss phase_buffer
xphase_buffer4 p4 pd phase4 vdd vss phase_buffer
xphase_buffer5 p5 pd phase5 vdd vss phase_buffer
xphase_buffer6 p6 pd phase6 vdd vss phase_buffer
xphase_buffer7 p7 pd phase7 vdd vss phase_buffer
xdivider phase0 pd div8 div16 div16b vdd vss divider
cdivider_load div16b vss {cwire}

* sampler loads
csampler0 phase0 vss {csampler}
csampler1 phase1 vss {csampler}
csampler2 phase2 vss {csampler}
csampler3 phase3 vss {csampler}
csampler4 phase4 vss {csampler}
csampler5 phase5 vss {csampler}
csampler6 phase6 vss {csampler}
csampler7 phase7 vss {csampler}

* wiring
cwire_tail tail vss {cwire}
cwire_vctl vctl vss {cwire}
cwire_vmid vmid vss {cwire}
cwire_ib_tail ib_tail vss {cwire}
cwire_ib_dac ib_dac vss {cwire}
cwire_ib_vtoi ib_vtoi vss {cwire}
cwire_ib_cp ib_cp vss {cwire}
cwire_band0 band0 vss {cwire}
cwire_band1 band1 vss {cwire}
cwire_band2 band2 vss {cwire}
cwire_band3 band3 vss {cwire}
cwire_pd pd vss {cwire}
cwire_code0 code0 vss {cwire}
cwire_code1 code1 vss {cwire}
cwire_code2 code2 vss {cwire}
cwire_code3 code3 vss {cwire}
cwire_code4 code4 vss {cwire}
cwire_code5 code5 vss {cwire}
cwire_code6 code6 vss {cwire}
cwire_code7 code7 vss {cwire}
cwire_p0 p0 vss {cwire}
cwire_p1 p1 vss {cwire}
cwire_p2 p2 vss {cwire}
cwire_p3 p3 vss {cwire}
cwire_p4 p4 vss {cwire}
cwire_p5 p5 vss {cwire}
cwire_p6 p6 vss {cwire}
cwire_p7 p7 vss {cwire}
.ends oscillator
