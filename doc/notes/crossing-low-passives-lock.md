# Start-ups without lock at ss with the passives low

At ss, 100 °C and 0.665 V with rscale = cscale = 0.8 (crossing ss_low_passives), the model rows of the blocks bench on the refitted trim (run FINAL-ss_low_passives, build/final/ss_low_passives) never raised lock in 20 of the 113 lock-time start-ups. The rows were run again from its parameter set with the logic in Icarus and no circuit run (`ELDRING_CORNER=ss_low_passives python3 benches/blocks.py --model build/model_ss_low_passives.json --folder build/slp_model`, model), and gave the same 20 start-ups. A second run with the trace of the logic harness, extended for the run by the lock detector's slip, run, window and late count (build/slp_trace2, model), gives the figures below. The extension was not committed.

## What the loop does

In all 20 the sequencer ends in TRACK, cal_fail is low and the code never reaches an end (the highest is 226). The lock detector is right every time. The loop is not in lock.

| start-up | band | start code | lock code | α at start | code entering TRACK | what keeps lock low |
| --- | --- | --- | --- | --- | --- | --- |
| 228.5 MHz, phase 12 | 7 | 176 | 145.2 | 0.052 | 209.2 | 22 slips, windows 53 to 55 late |
| 243 MHz, phase 4 | 6 | 184 | 154.8 | 0.048 | 216.9 | 27 slips, 3 balanced windows each followed by a slip |
| 252.5 MHz, phase 12 | 5 | 159 | 120.3 | 0.056 | 191.7 | 33 slips, each after one balanced window |
| 231 MHz, phase 0 | 7 | 189 | 161.2 | 0.046 | 159.9 | run of 512 for 1544 periods, every window 64 late |

Twelve of the 20 ran away, as at 228.5 MHz. The trim starts the code 31 codes above the lock code with pump code 7, which gives α = 0.052. The proportional path alone would hold the divided edge 0.40 of a reference period early there, and its 16 settling cycles brought the error from 0.69 only to 0.54 of a period. Past half a period the BBPD samples the next divided edge and reads late while the PFD sees the divider early, so all 64 decisions of the 2^-1 gear were late and raised the code to 208, and the finer gears took it to 211. The loop then sits where the PFD holds dn for most of each period and the ring runs about 1% fast. A divided edge slips about every 90 periods, which clears lock and restarts the window, and a balanced window right after a slip is spent on the recovery.

The other eight entered TRACK 1.3 to 3.8 LSB from the lock code and settled too slowly, as at 231 MHz. The 2^-1 gear ended on its 64 decisions at 156.9, past the lock code. The 2^-4 gear reversed once early and then rose to 159.4 by the end of its 64 decisions, and the 2^-7 gear added 0.5 LSB, so TRACK began 1.3 LSB low. The proportional path held a steady error of 66 ps there and every decision was late. The run of 512 kept the window in reset while the 2^-10 and 2^-11 steps worked off the 1.3 LSB, which takes about 2500 periods, and the run ended at 12 µs with the code at 161.0.

## Lock raised away from the lock code

The same runaway happened in 38 of the 93 start-ups that did raise lock. There lock rose with the integral 62 to 70 codes above the lock code and the PFD error near −0.94 of a period, after 2.9 to 11.3 µs. Over the last 64 periods the ring ran between −0.02% and +1.3% from its target. The divided edge then moves less than half a period in a window, so a window can hold exactly 64 divided edges and balanced decisions while the phase drifts through zero, and where the frequency error is nil the loop holds that state with the pump on for nearly the whole period. The lock detector cannot tell this state from lock, since it sees only the BBPD and the divided edges. In the model rows at tt, ss and ff (build/base_tt, base_ss and base_ff) every start-up raised lock within 1 LSB of its lock code.

## Cause

The cause is the proportional gain at the trim's start code. The BBPD pulls in only while the proportional path alone holds the divided edge within half a period, that is while the start code's frequency error stays under α/2.

| set | start code less lock code | α at start code | proportional lag at start code (periods) | pump codes |
| --- | --- | --- | --- | --- |
| tt | −3.5 to 0.9 | 0.106 to 0.123 | −0.01 to 0.05 | 0 to 2 |
| ss | 3.6 to 13.8 | 0.096 to 0.115 | −0.20 to −0.05 | 1 to 5 |
| ff | 2.9 to 7.2 | 0.096 to 0.111 | −0.14 to −0.06 | 1 to 2 |
| ss_low_passives | 24.3 to 39.0 | 0.041 to 0.073 | −0.57 to −0.32 | 7 |

The figures are over the lock-time start-ups of each set (model). At this crossing α is about half that at tt. The trim takes the top pump code in every start-up and cannot raise it further, which is the known shortfall of gm·I_cp·R against the DAC's unit (−20.3%, doc/crossings.md). The start code also lies 24 to 39 codes above the lock code, because the tuning curve bends more here than at tt, where the trim's offset table was fitted. In 33 of the 113 start-ups the lag at the start code is beyond half a period, so no rule applied after the trim can start the BBPD on the right side.

## Trials

Each trial ran the same model rows at this crossing (model), on a copy of the tree under build/ with the change, or for the pump on a copy of the parameter set with every pump current 1.25 times higher (build/model_slp_gain125.json). A start-up is counted as locked only when lock rose within 10 codes of its lock code.

| trial | folder | locked | slowest | lock far from the lock code | never, run away | never, near the lock code |
| --- | --- | --- | --- | --- | --- | --- |
| as committed | build/slp_trace | 55 | 11.91 µs | 38 | 12 | 8 |
| start code 32 codes lower | build/exp_offset/build/run | 102 | 9.02 µs | 0 | 0 | 11 |
| pump currents 1.25 times higher | build/slp_gain125 | 86 | 11.19 µs | 0 | 8 | 19 |
| gear rule | build/exp_gear/build/run | 63 | 5.06 µs | 8 | 42 | 0 |
| gear rule, start code 32 codes lower | build/exp_gear_offset/build/run | 113 | 5.11 µs | 0 | 0 | 0 |
| 64 settling cycles at pump code 7 | build/exp_settle/build/run | 66 | 11.63 µs | 31 | 2 | 14 |
| 64 settling cycles and the gear rule | build/exp_settle_gear/build/run | 80 | 5.36 µs | 9 | 24 | 0 |

In the gear rule a gear does not end on its decision count while its last 32 decisions have had one sign. It keeps its step and starts its count again, and it still ends on reversals as before. This removes the slow settling after the gears, and with a start code near the lock code every start-up locks. The same rule at tt, ss and ff (build/gear_tt, gear_ss and gear_ff, model) left the slowest lock at 3.90 µs at tt, moved it from 3.74 to 3.77 µs at ss and from 4.12 to 4.10 µs at ff. The logic bench with the gear rule (build/exp_gear/build/logic_gear) passed its 34 cases, as the committed logic did (build/logic_base), and only lock_ff_225 changed, from 3.77 to 3.80 µs. Neither logic rule makes every start-up lock here. With both, 33 start-ups still fail, 32 of them among the 33 whose lag at the start code is beyond half a period, so the RTL is unchanged.

## What would fix it

Lock at this crossing needs a start code whose frequency lies within about α/2 of the target, or more proportional gain at the top pump code. The first needs a trim that follows the bend of the tuning curve, for instance a third count at the interpolated start code. The second is the circuit's gain tracking. With either, the gear rule is still needed to bring the slowest lock near 5 µs.
