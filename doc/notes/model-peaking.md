# Peaking against the tracking step

The stretch limit on peaking is 1 dB. Taken over the sweep with half to whole oscillator noise, the model gave 1.55, 1.16 and 1.77 dB at tt, ss and ff (build/model_rows_tt, build/model_rows_ss and build/model_rows_ff, `python3 benches/blocks.py --corner tt --model tests/cases/model_tt.json` and likewise), with the tracking step at 2^-10 LSB for every pump code.

## Cause

The integral gain per cycle is the DAC's time per LSB times the tracking step times the bang-bang gain √(2/π)/σ. The trim holds α by lowering the pump code where the DAC's Hz per LSB is high, but nothing lowered the integral gain there, so its ratio to α² rose as the pump code fell. The worst cases sat at pump codes 0 and 1 with half the noise, where σ is smallest and the bang-bang gain largest. At ss, where σ is lower, every pump code up to 7 reached 1.00 dB or more.

## Attempts

Each attempt was first taken over the model's whole sweep with the tracking step changed per case, which gives bandwidth and peaking but no lock time.

| attempt | tt | ss | ff |
|---|---|---|---|
| 1. step 2^-11 at every pump code, centre 78 | 0.90 dB, 4.32 to 6.09 MHz | 0.65 dB, 4.50 to 7.00 MHz | 1.03 dB, 4.05 to 5.74 MHz |
| 2. as 1, centre 83 | 0.88 dB, 4.70 to 6.45 MHz | 0.60 dB, 4.74 to 7.47 MHz | 1.03 dB, 4.27 to 6.23 MHz |
| 3. as 2, step 2^-12 where the scaled difference is 15000 or more | 0.88 dB, 4.60 to 6.45 MHz | 0.60 dB, 4.74 to 7.47 MHz | 0.91 dB, 4.08 to 6.23 MHz |

Attempt 1 halves the integral gain everywhere and meets the limit at tt and ss. At ff the worst case stays at pump code 0 (261.5 MHz, band 12), where the DAC gain is highest. Attempt 2 raises the trim centre by about half a pump step to win back the bandwidth that the smaller step costs, but pump code 0 is already the lowest, so its cases keep the same α and the same peaking. Attempt 3 quarters the step only for the highest scaled differences and meets the limit at all three sets.

## Design

The logic takes the quarter step wherever the trim chose pump code 0 and the half step for every other code, which follows attempt 3 closely because pump code 0 starts at a scaled difference of 15035 at the fitted centre of 79 (15606 at 82). The sequencer already holds the trim's pump code, so no new signal leaves the trim.

The centre was first set to 82, the highest that keeps the slow crossing's difference of 52 counts inside the trim's range at every start code below 200. That centre rejects differences of 40 and 41 counts at mid code, where the trim is meant to accept a 4:1 spread from 40 to 160. `python3 -m eldring.trim_fit` now fits the centre under both conditions (doc/notes/logic-trim-refit.md) and gives 79. With 82 the rows read 4.36 to 6.44 MHz, 4.74 to 7.42 MHz and 4.08 to 6.23 MHz with the same peaking (build/model_final_tt, build/model_final_ss and build/model_final_ff).

The finer steps alone lengthened the lock time at ff to 5.99 µs (build/model_peak_ff). Acquisition leaves a residual code error that a 2^-12 step works off four times slower than a 2^-10 step, and lock rises only once a window balances. Tracking therefore starts with 256 cycles at 2^-10 LSB and then takes the trim's step.

| gear | step (LSB) | used |
|---|---|---|
| 3 | 2^-10 | first 256 tracking cycles |
| 4 | 2^-11 | tracking after that, pump codes 1 to 7 |
| 5 | 2^-12 | tracking after that, pump code 0 |

## Results

The blocks bench's model rows on the sets in tests/cases, with the logic as changed and the centre at 79 (model, `python3 benches/blocks.py --corner tt --model tests/cases/model_tt.json` and likewise):

| set | bandwidth (MHz) | peaking (dB) | lock time (µs) | drift ramps | run folder |
|---|---|---|---|---|---|
| tt | 4.36 to 6.20 | 0.88 | 3.87 | held | build/model_final79_tt |
| ss | 4.72 to 7.12 | 0.65 | 4.15 | held | build/model_final79_ss |
| ff | 4.04 to 6.22 | 0.91 | 3.78 | held | build/model_final79_ff |

Before the change the same rows read 4.62 to 6.67 MHz, 1.55 dB and 3.82 µs at tt, 4.73 to 7.44 MHz, 1.16 dB and 4.15 µs at ss, and 4.36 to 6.44 MHz, 1.77 dB and 3.81 µs at ff (build/model_rows_tt and likewise). The lowest bandwidth at ff, 4.04 MHz at 230.5 MHz on band 15 with pump code 0 and the whole noise, is now the tightest margin of the three rows.

The halved and quartered steps also halve or quarter the slew with which tracking follows temperature, down to 2^-12 LSB a period at pump code 0. The drift ramps of 100 K in 200 000 periods still hold lock at every set, with longest runs of 92 decisions at tt, 168 at ss and 88 at ff and no slip (build/ramps79_tt.log and likewise). None of those ramps trims to pump code 0, so the quarter step's slew is not covered by them. At ss no sweep case takes pump code 0, and at tt the ramp moves the code 24 codes in 200 000 periods, half the quarter step's slew. The logic bench's ramp and hold cases now size their ramps and waits from the tracking step in use.
