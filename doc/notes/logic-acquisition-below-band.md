# Acquisition with the reference below a forced band

In acquisition the two detectors must agree on the sign of the phase error. The tristate PFD pairs each reference edge with one divided edge and drives the proportional path over a whole reference period either way. The BBPD takes the divided edge nearest the reference edge, so it sees only half a period either way. The proportional path alone holds a ring that is a fraction x too fast with the divided edge x / alpha of a divider period early (`model.proportional_lag`). While that is under a half, the BBPD calls the ring early and the integral path lowers the code. Past a half, the nearest divided edge is the next one, the BBPD calls the ring late and the integral path raises the code. The code then climbs until the pump holds dn for nearly the whole period, where the loop locks at 16 times the reference on a code whose own frequency is alpha too high.

In normal operation the trim's start code keeps the divided edge within 0.06, 0.22 and 0.16 of a period at tt, ss and ff over the reference sweep, every band the search can pick and every count reading. These are model figures from the parameter sets in tests/cases and the model's trim rules, and `tests/test_model.py` holds them under a half.

## What failed

A first version of the code-end case forced band 0 at tt at code 25, the lowest lock code that its trim accepts. After the trim it set the reference 2% below band 0's code-0 frequency. The sequencer did not fail. The code rose to 39 and lock went high (build/final/logic_ace, model with the logic).

## Cause

The case's premise was wrong, and the logic did what it must with the decisions it was given. The reference did move as the case meant. The ring at band 0 and code 0 runs at 4314.5 MHz, 2.04% above 16 times the new reference of 264.263 MHz. The band stayed forced at 0 throughout, and the sequencer did not search again.

The step was taken from the start code, though, not from code 0. At code 25 the ring is 10.7% above the new target, while alpha at the trim's pump code 0 is 0.169. The proportional path therefore held the divided edge 0.63 of a period early, and the BBPD took the next edge. The gears raised the code from 25 to 39, where a full-period dn pulse removes the ring's excess. There one divided edge arrives each reference period and the decisions balance, so the lock detector cannot tell this state from lock. The logic sees only the BBPD's decision and the divided edges, so it has no means to detect it.

No bottom code that a band's trim accepts at tt is near enough code 0 for this step. Band 0 accepts codes from 25 up, and at code 25 and pump code 0 a reference at band 0's code-0 frequency is already held 0.50 of a period away. The other bands' lowest accepted codes lie further from their code 0. At ss the trim accepts band 1 at code 16, which is why acquisition_code_end runs there, at 0.465 of a period.

A rebuilt attempt, repeated with the pump forced to each code, confirms the boundary at half a period (build/acq_pump_sweep, start code 28, model with the logic). The rebuilt attempt at code 25 gave the first version's figures exactly (build/acq_attempt25: start code 25, last code 39, lock high in 1771 of 2000 periods, sequencer in track). Both runs used temporary cases in a copy of the tree, which are not part of the bench.

| pump code | divided edge at the start code (period) | result | last code |
| --- | --- | --- | --- |
| trim's (0), start code 27 | -0.68 | lock high in 1776 periods | 39.8 |
| 0 | -0.71 | lock high in 1776 periods | 39.8 |
| 1 | -0.65 | lock high in 1786 periods | 43.4 |
| 2 | -0.57 | lock high in 1770 periods | 48.1 |
| 3 | -0.51 | lock high in 1795 periods | 53.3 |
| 4 | -0.45 | cal_fail from acquisition at code 0 | 0 |
| 5 | -0.41 | cal_fail from acquisition at code 0 | 0 |
| 6 | -0.37 | cal_fail from acquisition at code 0 | 0 |
| 7 | -0.33 | cal_fail from acquisition at code 0 | 0 |

In every false lock the ring's excess at the last code is 0.98 to 1.00 of alpha.

## Fix

The RTL is unchanged. The case acquisition_below_band forces band 0 at tt at code 27 and also forces pump code 7, so that the step below code 0 is held at 0.33 of a period. Acquisition must then run the code to 0 and fail with cal_fail, with the band still forced and lock never high. Both code-end cases now fail when the step would be held at half a period or more, because they would not test the code end. The case passes, as do the other 33 (build/logic_below_band_final, model with the logic).
