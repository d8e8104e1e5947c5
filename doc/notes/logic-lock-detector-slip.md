# Lock through a slip and a standing error

The lock detector kept lock high through faults that the plan says must clear it. After lock at 250 MHz (tt set), a reference 13.5% fast for 14 periods carries the divided edge past the falling reference edge, and at 15% the phase detector pairs the next edge for good, a whole-cycle slip. In both cases lock stayed high for the 256 periods that the case watches. In hold, a 20 K step that slows the ring left every decision late and a standing phase error of 244 ps, and lock stayed high for the 1024 periods watched.

## Cause

In tracking the detector judged slips by the acquisition rule, a running difference of divided and reference edges that had to reach two. A single missed edge left the difference at -1 without a pulse. Lock was set at the end of a balanced window and cleared only by a slip or by leaving tracking, so nothing cleared it on one-sided decisions. Clearing lock on a one-sided window would not do either. In 20 000 locked periods at ss with the model's noise, 13.1% of the 64-period windows fall outside 16 to 48 late, and a detector that clears lock on such a window drops lock in 2560 of those periods.

## Fix

In tracking a slip is any period whose count of divided edges between falling reference edges is other than one. A counter of same-sign decisions runs in tracking and in hold, and at 512 it clears lock and holds the window in reset until the decision reverses. A slip also clears lock and restarts the window.

Restarting the window alone was not enough. After the 15% slip, lock rose again 71 periods after it fell, while the phase error in the window before it had been 159 ps. The decisions reverse once the error crosses zero, but the fast reference was still running then, and when it returned the error stood at 200 ps and decayed over 34 periods of late decisions. Those periods and the balanced ones after them made a window within 16 to 48 late. Waiting for the first reversal after the slip failed for the same reason. After a slip or a run, the first balanced window is therefore spent on the recovery, and lock rises at the end of the next one, at least 128 periods after the fault. The first lock after acquisition is unchanged.

The band hop cases ran the code to an end with a temperature step of 40 K. The step leaves the decisions one-sided for as long as the 2^-10 gear takes to slew the code, so lock now falls on the run after 515 periods, well before the code reaches its end. band_hop_top and band_hop_bottom now ramp the temperature at half the tracking gear's slew over the flattest step of the range, so lock falls at the end code, and band_hop_after_run keeps the 40 K step and checks that lock falls on the run and that the band hops once the code arrives.

## Results

In the logic bench run build/logic/final (model with the logic), all 31 cases pass with 0 unknown outputs after reset. Lock falls 4 periods after the first unmatched count in both slip cases and rises again after 1.08 and 0.77 µs. In hold it falls 515 periods after the step and stays low for the rest of the 1024 periods in hold. The 20 000 locked periods at ss give a longest run of 75 decisions and a worst phase error of 11.7 ps without a fall of lock. The bench took 37 s of CPU time (45 s in an earlier run of the same code), against 17 s for the 25 cases before (build/logic/base). With the detector as it was before (build/logic/oldrtl and build/logic/slipold), slip_after_lock, slip_whole_cycle, hold_temperature_step and band_hop_after_run fail, and with lock cleared on every unbalanced window (build/logic/windowrtl) locked_ss_noise fails. The accumulator_sign fault, applied to a copy (build/logic/fault), fails 28 of the 31 cases.

The slip case was also run with the reference 12.5 to 20% fast for 14 periods at the tt, ss and ff sets and two noise seeds each. Lock fell within 4 periods of the first unmatched count and rose again with a settled phase error in all 30 runs, after 0.51 to 1.34 µs (build/scratch/out).

The same hold step at the ss and ff sets dropped lock after 515 and 512 periods, with standing errors of 453 and 91 ps. Locked runs of 100 000 periods at ss, 30 000 at tt and 30 000 at ff, each with another noise seed, kept lock throughout, with longest runs of 80, 51 and 33 decisions (build/scratch/out, second run).
