# Logic cases on the sets of the reworked DAC

With the parameter sets written after the DAC rework and the trim refitted on them, three logic cases failed (build/final/logic, on the tree of commit f9af509). None of the three found a fault in the logic.

The forced band whose lock code lies past the trim's range at the top found no such code at tt. The reworked DAC keeps its top codes as steep as its middle ones, so the slope table holds every top code of every band at tt and ff, and only the ss set fails codes from 241 up. The bottom still fails below codes 17 to 64 at tt. Both forced-range cases, and the code-end case, now take the first parameter set (tt, then ss, then ff) on which their premise exists, and fail when none has it.

The code-end case needs a faster band whose trim accepts a lock code of 16. At tt none does (band 0 accepts 25 and up), while at ss band 1 does. A first attempt forced band 0 at code 25 at tt and then dropped the reference 2% below band 0's code-0 frequency. The sequencer did not fail: the code rose to 39 and lock went high (build/final/logic_ace). The step from code 25 was held past half a divider period by the proportional path, where the BBPD takes the next edge, so the case's premise did not hold. The note Acquisition with the reference below a forced band gives the cause and the case that replaced it.

The temperature ramp case asked the code to move by 0.5 LSB over a 5 K ramp. The reworked DAC's drift at tt is 1.7% over 100 K, so the ramp asks for only 0.40 LSB. The case now requires 0.6 of the swing that the set's own drift asks for, and moved 0.45 LSB.
