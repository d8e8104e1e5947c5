# vtoi: source half losing gain with the tail near the supply

The first push-pull version mirrored the vctl side into the tail through 36-fin slvt PMOS copies at about 0.8 µA a fin. Its gain at ss with the tail at 0.48 V was 3.8% lower than at tt once scaled by rscale, against the ±5% that the whole proportional path may drift relative to the DAC's unit current. Splitting the output into its two halves showed that the pair itself tracked within 1%, and that the source half's mirror ratio fell from 8.8 at tt to 8.4 at ss and to 7.9 with the tail at 0.52 V. At 0.665 V the copies had only about 0.18 V, and at that current density they were not deep enough in weak inversion to stay saturated.

The diode and its nine copies went to 72 fins each, which halves the current density. The source half's ratio is now 8.9 at tt and 8.8 at ss, and gm times rscale at ss is within 1.5% of tt. The bandwidth of the stage fell from 6.9 to 5.4 GHz at tt, which leaves the step delay at 34 ps against the loop filter's 150 ps.
