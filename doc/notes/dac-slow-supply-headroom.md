# dac: headroom at the slow supply's top codes

At ss, 100 °C and 0.665 V with the passives low, the target band's tail reaches 0.573 V at code 255, which leaves the DAC 92 mV. In the DAC of commit b9beadf the cell source had 30 mV of it, its two switches 17 mV, its common-gate device 40 mV and the level switch 5 mV. The blocks bench there (build/before/ss_low_passives, schematic, before the junction areas) read a trim count difference of 52 against the trim's floor of 57, so calibration failed in all nine model cases, with a drift of 8.6%, a reach margin of −6.7% and gain tracking at +14.0%.

The compression came from the reference rather than from the cells alone. The reference was a cell path whose common-gate device drained into the ib_dac line, far below the tail, so it stayed saturated while the cells' common-gate devices, draining into the tail, went into triode. The cells then passed less current than the reference at the same gate voltage.

| tail (V) | 0.45 | 0.50 | 0.55 | 0.573 |
|---|---|---|---|---|
| full scale, DAC of b9beadf (µA) | 824 | 694 | 529 | 440 |
| full scale, present DAC (µA) | 985 | 965 | 885 | 771 |
| present DAC, full scale over ib_dac | 35.3 | 35.0 | 34.6 | 33.7 |
| ib_dac from the bias (µA) | 27.9 | 27.6 | 25.6 | 22.9 |

These are DC operating points of the DAC with the bias cell at ss, 100 °C, 0.665 V and rscale = cscale = 0.8, with the tail held (build/exp/original_ss_low_passives and build/exp/committed_ss_low_passives, schematic). At 0.573 V codes 128 to 255 now add 384 µA against 387 µA for codes 0 to 128 at the same tail, where they added 219 against 221 µA in the old DAC but at half the current.

The cell paths now carry no common-gate device. The reference is the same path as a cell (source, three switches held on) and ends at a node held at the tail by the level shift: nref_sense and nref_copy take the reference's current at the density of nshift, and nref_copy's share is the level shift's own bias, so the node follows the tail at every corner. The gate line then settles where the reference passes its current at the cells' own drain voltage, and the cells copy it whether they are saturated or not. What remains at the top is the bias's output device, which has only about 0.15 V once the gate line has fallen that far, so ib_dac itself falls by 17% from a 0.50 V tail to 0.573 V.

Without slice common-gate devices the split cell's current is shared by the sixteen slice switches according to their drop, so the dump must sit at the tail. A follower biased from the tail at a fixed density drifted by 10 to 50 mV as the dumped share changed from one slice to sixteen, and an amplifier holding the dump came within 3 to 20 mV, which still gave steps of 1.6 to 1.9 LSB. The follower now takes its gate from a 1-fin diode on the tail fed with 1/200 of the follower's own current, so it runs at the follower's density whatever the dumped share, and a cell-sized standing source keeps it above the single slice. The slice switches are 1 fin, which puts about 50 mV across them, so the remaining 5 to 9 mV of dump offset moves a step by less than 0.2 LSB. The copy drawn from the tail costs 0.08 LSB at each carry.

The steps with nominal devices over all 256 codes, tail at 0.496 V, are 0.83 to 1.20 LSB at tt, 0.78 to 1.25 LSB at ss and 0.88 to 1.16 LSB at ff (build/exp/steps_v21_0.496_tt, _ss and _ff, the same devices without the junction areas, which a DC table does not see). The full scale over ib_dac is 36.0 at tt, 35.7 at ss and 40.0 at ff, against 35.0, 28.3 and 37.6 in the old DAC, and the tt full scale (734 µA) stays near the old 714 µA so that the trim's centre still holds there. Each unary cell still reaches the tail through its own switches only, so a carry changes nothing but switches.
