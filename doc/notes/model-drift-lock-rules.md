# Drift ramp judged by the lock detector's rules

The drift_lock row comes from model.temperature_ramp, which locks the model at one end of 0 to 100 °C, ramps the temperature to the other end and back over 200 000 reference cycles each way, and reports whether lock was held. It judged lock only by the code staying off 0 and 255 and the phase error staying within a quarter period. Since the lock detector now clears lock on any slip in tracking and on a run of 512 decisions of one sign, a ramp could pass in the model while the logic would have dropped lock.

The ramp now feeds each cycle to a copy of the detector's tracking rules. A slip is a period whose count of divided edges between falling reference edges is other than one, and a run is 512 decisions of one sign. Either ends the ramp as not held, and the result gives the longest run and the number of slips. The code and phase error rules stay as they were. A hand-made ramp near the tracking gear's slew shows the difference, since the code follows it and the error stays near 12 ps while the decisions run 570 periods one-sided, so the old rules held lock and the new ones do not.

On the sets in tests/cases, both ramps hold lock at tt, ss and ff with no slip. The longest runs are 84 and 65 decisions at tt, 97 and 58 at ss and 67 and 81 at ff (model, build/ramps_tt.log and likewise, from the same calls that the blocks bench makes). The blocks bench's model rows give model_drift_lock_held = 1 at all three sets (build/model_rows_tt, build/model_rows_ss and build/model_rows_ff).
