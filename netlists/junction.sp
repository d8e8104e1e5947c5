* source and drain junction geometry of every device
* Each source and each drain is a rectangle nfin fin pitches wide and one contacted length long, the gate
* pitch of 54 nm less the 20 nm gate (ASAP7 PDK Design Rule Manual, release 1p7, section 3.3 rule FIN.S.1 and
* section 3.4 rules GATE.W.1 and GATE.S.1). The perimeter is the whole rectangle's.
.param sd_fin_pitch=27n sd_length=34n
.func sd_area(n) {n*sd_fin_pitch*sd_length}
.func sd_perimeter(n) {2*(n*sd_fin_pitch + sd_length)}
