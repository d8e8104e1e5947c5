# vtoi: gain lost at the slow corner

The first transconductor took its output from a sum node and sourced it into the tail through a 10:1 PMOS mirror. Its bench gave 1.47 mS at tt but 0.98 mS at ss with the tail at 0.45 V and 0.61 mS with the tail at 0.58 V, and the output fell to nearly zero below vctl − vmid = −70 mV at every corner. The pair's NMOS sinks sat about 0.1 V above ground at vmid, so at 0.665 V they left saturation as soon as vctl fell, and the output PMOS devices lost saturation as the tail rose towards the 0.665 V supply. The loop measured a proportional gain 2.4 times lower at ss than at tt.

The transconductor is now a push-pull stage. A degenerated NMOS pair runs from two 30 µA sinks, its vctl side is mirrored 9:1 as a source into the tail and its vmid side is turned around and mirrored 9:1 as a sink from the tail, so the rest current nearly cancels and each half only carries its share of the ±150 mV swing. The pair devices have 160 fins each, which keeps their gate-source voltage near 0.1 V at 0.665 V and 100 °C, so the sinks keep about 0.1 V with vctl at vmid − 150 mV. The sink half has the whole tail voltage as headroom. The pair's sinks take a PTAT-only current from the bias, because the device term of the degeneration (2nV_T/I) is then a resistance in ratio with the bias's PTAT resistor and the gain follows the degeneration resistor over process and temperature.

The degeneration resistor is 7.6 kΩ, and the turn-around copy of the vmid side has 67 fins against 72 so that the rest current is within 2 µA of zero. With the bias block feeding it, the testbench gives 1.90 mS at tt, 1.56 mS at ss and 2.41 mS at ff with the tail at 0.48 V, so gm times rscale stays within 1.5% of tt at ss and ff. Over vctl − vmid = ±150 mV the chord gain stays within 0.97 to 1.03 of the small-signal value and the incremental gain within 0.93 to 1.07, and a 40 mV move of the tail changes the gain by at most 2%. The slow corner at 0 °C (1.54 mS, incremental gain down to 0.91 at the ends) and the fast corner at 100 °C and 0.665 V (2.36 mS) were also run.
