# dac: split cell current and the carry step

The nominal transfer at tt with the tail at 0.45 V is monotonic, but every carry from a code ending in 15 steps by 4.7 LSB and each slice steps by about 0.8 LSB. The split node sits about 0.19 V above the slice gate bias (0.41 V), so the split cell's source has only 0.1 V across it while a fully switched cell has about 0.25 V. With the strong drain-induced barrier lowering of these devices, the split cell delivers about 9.4 uA against 12.1 uA for a full cell. Monotonicity is not affected, because the split cell only ever gives less than a full cell, but DNL at the carries is +3.7 LSB and INL is about 3.5 LSB. Lowering the slice bias would give the split cell more headroom, but then the slices into the tail leave saturation at high tail voltage, so the bias must be chosen against the tail range the ring needs.
