.subckt eldring_core ref band_n0 band_n1 band_n2 band_n3 pump_n0 pump_n1 pump_n2 cp_on_n pd_n code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 code_n7 ref_clk late div8 div16 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 vdd vss

* logic inputs, each through a kit inverter
xdrive_band0 vss vdd band_n0 band0 INVx1_ASAP7_75t_R
xdrive_band1 vss vdd band_n1 band1 INVx1_ASAP7_75t_R
xdrive_band2 vss vdd band_n2 band2 INVx1_ASAP7_75t_R
xdrive_band3 vss vdd band_n3 band3 INVx1_ASAP7_75t_R
xdrive_pump0 vss vdd pump_n0 pump0 INVx1_ASAP7_75t_R
xdrive_pump1 vss vdd pump_n1 pump1 INVx1_ASAP7_75t_R
xdrive_pump2 vss vdd pump_n2 pump2 INVx1_ASAP7_75t_R
xdrive_cp_on vss vdd cp_on_n cp_on INVx1_ASAP7_75t_R
xdrive_pd vss vdd pd_n pd INVx1_ASAP7_75t_R
xdrive_code0 vss vdd code_n0 code0 INVx1_ASAP7_75t_R
xdrive_code1 vss vdd code_n1 code1 INVx1_ASAP7_75t_R
xdrive_code2 vss vdd code_n2 code2 INVx1_ASAP7_75t_R
xdrive_code3 vss vdd code_n3 code3 INVx1_ASAP7_75t_R
xdrive_code4 vss vdd code_n4 code4 INVx1_ASAP7_75t_R
xdrive_code5 vss vdd code_n5 code5 INVx1_ASAP7_75t_R
xdrive_code6 vss vdd code_n6 code6 INVx1_ASAP7_75t_R
xdrive_code7 vss vdd code_n7 code7 INVx1_ASAP7_75t_R

* reference path
xref_buffer ref ref_clk vdd vss ref_buffer

* proportional path
xpfd ref_clk div16 up upb dn dnb vdd vss pfd
xcharge_pump up upb dn dnb pump0 pump1 pump2 cp_on ib_cp vctl vdd vss charge_pump
xloop_filter vctl vmid vdd vss loop_filter
xvtoi vctl vmid ib_vtoi tail vdd vss vtoi

* integral path
xbbpd ref_clk div16 div16b late vdd vss bbpd
xdac code0 code1 code2 code3 code4 code5 code6 code7 pd ib_dac tail vdd vss dac

* oscillator, phase outputs and divider
xring band0 band1 band2 band3 pd ib_tail tail p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
xphase_buffer0 p0 pd phase0 vdd vss phase_buffer
xphase_buffer1 p1 pd phase1 vdd vss phase_buffer
xphase_buffer2 p2 pd phase2 vdd vss phase_buffer
xphase_buffer3 p3 pd phase3 vdd vss phase_buffer
xphase_buffer4 p4 pd phase4 vdd vss phase_buffer
xphase_buffer5 p5 pd phase5 vdd vss phase_buffer
xphase_buffer6 p6 pd phase6 vdd vss phase_buffer
xphase_buffer7 p7 pd phase7 vdd vss phase_buffer
xdivider phase0 pd div8 div16 div16b vdd vss divider

* bias
xbias pd ib_tail ib_dac ib_vtoi ib_cp vdd vss bias

* sampler loads
csampler0 phase0 vss {csampler}
csampler1 phase1 vss {csampler}
csampler2 phase2 vss {csampler}
csampler3 phase3 vss {csampler}
csampler4 phase4 vss {csampler}
csampler5 phase5 vss {csampler}
csampler6 phase6 vss {csampler}
csampler7 phase7 vss {csampler}

* wiring between blocks
cwire_ref_clk ref_clk vss {cwire}
cwire_late late vss {cwire}
cwire_div8 div8 vss {cwire}
cwire_div16 div16 vss {cwire}
cwire_div16b div16b vss {cwire}
cwire_up up vss {cwire}
cwire_upb upb vss {cwire}
cwire_dn dn vss {cwire}
cwire_dnb dnb vss {cwire}
cwire_vctl vctl vss {cwire}
cwire_vmid vmid vss {cwire}
cwire_tail tail vss {cwire}
cwire_ib_tail ib_tail vss {cwire}
cwire_ib_dac ib_dac vss {cwire}
cwire_ib_vtoi ib_vtoi vss {cwire}
cwire_ib_cp ib_cp vss {cwire}
cwire_band0 band0 vss {cwire}
cwire_band1 band1 vss {cwire}
cwire_band2 band2 vss {cwire}
cwire_band3 band3 vss {cwire}
cwire_pump0 pump0 vss {cwire}
cwire_pump1 pump1 vss {cwire}
cwire_pump2 pump2 vss {cwire}
cwire_cp_on cp_on vss {cwire}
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
.ends eldring_core
