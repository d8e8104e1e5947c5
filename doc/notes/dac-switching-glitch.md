# dac: glitch at a unary change

When code[7:4] changes, the first-level switches of a cell are driven by decode signals of different depth (code7_n from one inverter, equal1_76_n from an inverter and a NAND), so for about one gate delay no switch of the cell conducts. The drain charges up and is released into the tail when the late switch closes, and the drain steps couple into ib_dac through the source overlap capacitance. At ss the 128 to 127 change shows peaks of about -36 and +57 LSB lasting some 20 ps. The net charge of every step checked is below 0.6 fC, against 4.3 fC for one LSB held for a reference cycle, so the ring sees less than a code step's worth. The current is back within 0.5 LSB after about 200 ps at tt and ff, but at ss the 127 to 128 carry leaves a slow tail of about 1 LSB at 300 ps and takes 543 ps. Decode gates with 2-fin pull-downs, meant to turn a switch on before its partner turns off, made little difference. Larger 12-fin steering switches made the tail current ring at about 25 GHz for the whole dwell, so the switches stay at 8 fins.

In the present cell an off cell goes to spill through its own common-gate device, so its drain moves by about 10 mV at a unary change instead of 0.15 V. A version in which off cells had no path at all let their drains rise to vdd and jump 85 mV. At ss the split node and the drain of the new split cell still take about 300 ps to settle after the change into code 192, which is why the testbench's 200 ps dwell reads the carries wrongly (dac-bench-method.md).
