# Settling run through the transistor divider

The transistor run takes its reference placement from the settling run's static error, and that run has a behavioural divider, so the transistor run starts a few ps from its own decision point (loop-transistor-judgement.md). The settling run was therefore rebuilt with the behavioural ring driving the transistor divider's input, the phase buffers left out, and its reference aligned to the divider's first edge after 3 ns by a run of the same deck without the reference, as the transistor run is aligned. That trial changed only the settling deck of benches/loop.py and was not landed. Its static error is then that of a loop with the transistor divider and detectors. The bench ran once at each corner (runs DIV-tt, DIV-ss and DIV-ff, schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| settling run, cycles and imbalance over its last 20 | 65, 4 | 70, 16 | 60, 2 |
| settling run's static error (ps) | 1.08 | none, not settled | 2.25 |
| transistor run, imbalance and drift before the step (ps a cycle) | 2, 0.001 | 0, 1.35 | 4, 0.22 |
| static error plus drift over α (ps) | 2.07 | 14.59 | 4.95 |
| model against the transistor run, 16 cycles (%) | 17.2 | 20.1 | 3.6 |
| model against the settling run, 40 cycles (%) | 9.1 | none | 10.6 |
| CPU time of the bench (s) | 1355 | 1398 | 1464 |

At tt and ff the transistor run now starts at its own decision point and holds it, with no drift to speak of. At ss the settling run does not balance by cycle 70. After the 40 ps step its error comes back only to −2 to −7 ps in the 2^-7 gear and stays early of the BBPD's decision point, near +4 ps, for about 40 cycles, so its last 20 decisions are 18 early and 2 late. The transistor run's comparison at ss also read 20.1%, over the row's limit, as it did with the step at cycle 16 (eldring:spec:model_agreement in signoff/pending). The change was not taken, and the settling run keeps its behavioural divider.
