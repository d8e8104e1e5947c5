# dac: LSB against the bias current over corners

The DAC's LSB must follow ib_dac over the corners as the pump and the transconductor do. With the tail at its operating level (0.496 V) the operating points give an LSB of 0.140 ib_dac at tt and 0.118 ib_dac at ss, 16% lower, because at 0.665 V the cells, switches and common-gate devices share only 0.17 V and the cells run well below saturation.

| attempt | LSB / ib_dac at ss, tail 0.496 V | full scale at ss, tail 0.547 V | result |
|---|---|---|---|
| replica reference: one cell path with ib_dac taken below its common-gate device (kept) | 0.118 (tt 0.140) | 419 uA | the reference's common-gate device drains into the ib_dac line at about 0.35 V and stays saturated, while the cells' drain into the tail with 40 to 70 mV, so the reference runs at a lower drain voltage than the cells |
| a second common-gate device (slvt, at the level shift's density) below the reference's, to hold its drain at the tail level | about 6% higher (577 against 544 uA full scale) | 462 uA, no change | its drain stayed 35 mV below the tail at 0.496 V, because the level shift's current, a plain copy of ib_dac, grows as ib_dac falls |
| the same with the level shift and the dump's standing current taken from a replica of the reference path | about 7% higher | 361 uA, ib_dac at 0.08 V | the reference then demands more drive than the source can give at the highest tail, and the dump fell 23 to 44 mV below the tail |

The first row is the cell as it stands. The remaining difference is set by the slow corner's supply against the tail level, and the trim and the proportional path's sizing must carry it.
