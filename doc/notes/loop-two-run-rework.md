# Two-run loop bench rework not taken

The loop bench's transistor run cannot show lock or its own static error. It judges its pre-step balance over 6 decisions, its reference is placed at the settling run's static error, which 6 cycles read straight back, and a drift bound of 2 ps a cycle allows 15 to 20 ps of held error. The model comparison covers 16 cycles after the step, while the model_agreement row names 40.

A rework was built and run at tt and ss with the junction areas and the DAC before its rework. The settling run's behavioural ring drove the transistor divider, so the static error came from a run with the transistor divider and detectors, and the run went on at least 40 cycles after its step for the longer model comparison. The transistor run was preset from two detector runs (reference buffer, PFD, BBPD, pump, filter, divider and bias, the divider clocked at 4 GHz), which gave the BBPD's decision point and the pump current there, so both long runs could go side by side. It was judged in lock over 8 decisions with a drift bound of 1.3 ps a cycle, and new rows held its ring periods at 16 a cycle and its step correction within 0.75 to 1.4 of the model's.

At tt the settling run balanced at cycle 67 (imbalance 4, lock error 7.8 ps, static error 2.7 ps), but the model over its 40 cycles missed by 22.7% of the step, because the model's anchor code was taken with vctl at vmid while the loop held it 0.22 mV below. At ss the settling run ended at cycle 70 with its decisions 8 out of balance, so its rows failed, and ff was not run. Both corners took about 3200 and 2700 CPU s against the bench's 1800.

The bench stays as it was, because every loop row that the old bench meets would have failed at ss. The items stay in signoff/pending under transistor_lock_rows and model_agreement_cycles. The anchor fix (balance found with vctl at the detector runs' offset) recomputed the tt comparison at 13.8% from the saved waves, but was not rerun, and the ss imbalance was not examined.
