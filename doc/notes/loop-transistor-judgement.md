# Transistor run judged in lock after the junction areas

A whole CI run of commit af69634 (run CI-5) ended with the ff transistor run six decisions out of balance before its step, so the ff static error, α and model comparison were withheld. That run was judged over cycles 2 to 7, six decisions, with a drift bound of 2 ps a cycle.

## Cause

The transistor run is preset with its reference at the settling run's static error, and the settling run has a behavioural divider. With the transistor divider the BBPD decides 2 to 4 ps later in the error that the bench measures. At ff the preset sat at −4.8 ps, seven early decisions took the 2^-4 gear half an LSB low, and the error then climbed to +9 ps. A rerun of the ff transistor run from the settling waves of CI-5 with its step moved to cycle 24 (not landed; the step cycle is the only change) showed what follows: the 2^-4 gear holds a limit cycle of about 15 cycles and ±5 to 8 ps, with the DAC code dithering between two codes.

## What was tried

Each attempt below is a loop bench run at all three corners with the settling run going on to cycle 60, so that the model can be compared over the 40 cycles after its own step.

| run | step at cycle | judged over | tt | ss | ff |
|---|---|---|---|---|---|
| LOOPJ24 (build/check, commit e5fa639) | 24 | cycles 16 to 23 | in lock, model 20.2% | in lock, step correction 1.41, model 35.1% | 8 late of 8, not in lock |
| LOOPJ16 (build/check16, commit ce9fc35) | 16 | cycles 0 to 15 | in lock, model 6.9% | in lock, model 22.3% | in lock, model 15.3% |
| LOOPJ8 (build/check8, commit ce9fc35 with the step at 8) | 8 | cycles 0 to 7 | in lock, model 6.9% | in lock, model 18.7% | in lock, model 13.8% |

A later step lets the run find its own decision point, but the limit cycle then decides where the error stands at the step. The model, replayed through the run's own decisions, follows the tt and ff responses within 7 to 15%. At ss the transistor loop takes up the first two cycles of the step 21 to 41% faster than the model and overshoots 5 to 13 ps further, whatever the window. The model compared with its own settling run at ss, with a behavioural ring and every other block in transistors, stays within 9.4%, so the extra correction comes from the transistor ring and its tail, which the model's small-signal gain does not hold. Deciding the model at the run's own static error, or anchoring it at the window's mean code, moved tt from 20.2% to 8.3% and left ss at 34 to 40% in run LOOPJ24's waves.

## Fix

The transistor run now takes its step after 8 cycles and is judged over all 8 decisions before it. Over 8 cycles, about 1/α, the mean error still leans on the preset, so the run counts as in lock only while that mean plus the drift over α stays within the 15 ps static limit, and a project row prints that sum. Project rows hold the run's ring periods at 16 in every cycle and the correction over the two cycles after the step at 0.75 to 1.4 of the model's. The model is also compared with the settling run over the 40 cycles after that run's own step, anchored at the code where it settled and deciding at its static error, and the larger of the two differences is the row's figure.

At ss the row is met at 18.7% with the step at cycle 8, and the same bench read 22.3% with the step at cycle 16, so the margin there rests on where the limit cycle stands at the step. That dependence stays open in signoff/pending (static_error_source). After the power-down fix of commit c22d067 the ss transistor run was out of lock at its step in each of three draws of the solver's step (doc/notes/powerdown-dac-feed.md). With the bias start-up sensed on ogate (commit 88712e7) it is in lock in all three and the row reads 7.6% at the bench's 3 ps step, but 24.6% at 2.9 ps (doc/notes/bias-startup-kick.md).
