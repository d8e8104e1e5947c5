# vtoi: one side of a pair cannot give the required transconductance

A current taken from one side of a differential pair and mirrored into the tail changes by at most half the device gm/Id per volt, about 14 /V even in deep weak inversion and far less once degenerated. The target is 1.4 mS on a 100 uA standing current, which is 14 /V, so that form cannot meet it. The output is instead taken from a sum node that receives a fixed 8 uA sink, a copy of one side and the negative of the other, so the pair contributes only its difference current and the standing current is set by the bias. The transfer must still reach zero current at about 71 mV below vmid, because 100 uA and 1.4 mS leave no current beyond that point. Below about -60 mV the output therefore flattens towards zero, which is monotonic but no longer linear.
