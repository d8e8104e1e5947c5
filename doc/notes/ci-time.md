# CI over its 40 minutes

CI aims to finish within 40 minutes on 8 cores and must within 80. Several whole runs of `.ci/run` on a fresh clone have missed the aim, as the runs below show.

| run | commit | time (s) | spec check (s) | fault check (s) | change before it |
|---|---|---|---|---|---|
| CI-1 | 8afaa17 | 4137 | 2191 | 1922 | every bench runs one simulation at a time |
| CI-2 | cb67cb9 | 4307 | 2408 | 1879 | loop presets from stepped balance runs; ff reruns its collapsed decks finer |
| landing CI | b34d1e3 | 5092 | not kept | not kept | none that costs time; another machine |
| CI-3 | b7a7394 | 3671 | 2056 | 1591 | simulation slots shared by every bench, side decks and band groups side by side, ff decks held finer from the start |

signoff runs the benches and corners of the spec check side by side, so that check lasts as long as its slowest bench. That is the loop bench at ff (2099 CPU s in CI-3), whose settling run must end before its transistor run can be preset from it, so its two long runs cannot overlap. The search and block decks before them already run beside each other on free slots.

The fault check gives each of the three faults two jobs, so the two faults that rerun the blocks bench take two waves of corners each. Under the band_bits_swapped patch the bands run out of order, and the blocks bench's windows, sized from band 15 and a band-0 pilot, miss the scrambled bands and are rerun, so those runs took 1390 to 1587 CPU s against 852 to 934 s without the patch.

Two changes remain that would each take several minutes off. The transistor run could be preset without the settling run, from the pump's own offset and a static error taken from the block figures, so that both long loop runs go side by side. The blocks bench could size the windows of a band that ran out of order from its own first segment instead of rerunning the group.

## Whole runs after CI-3

A whole `.ci/run` of commit c8b9ffa on a fresh clone with an empty HOME (run CI-7) took 1898 s on 8 cores, within the 40-minute aim. Its spec check took 1192 s and its fault check 682 s, and it ended SIGNOFF OPEN with every fault caught: the logic bench failed 28 of 34 cases under accumulator_sign, the worst band overlap read −97 to −31% under band_bits_swapped and the highest bandwidth 10.7 to 11.6 MHz under pump_mirror_ratio. Its loop figures equal those of runs LOOPJ8, with 1043, 1047 and 1187 CPU s at tt, ss and ff, and its blocks bench took 440 to 504 CPU s a corner. A second whole run on a fresh clone of commit b7cb1fa, which changes the loop bench's code but not its figures (run CI-8), printed the same figures and took 2419 s, 19 s over the aim, with the spec check at 1630 s and the loop bench at 1423 to 1624 CPU s on the same work. A whole run of commit 03ed9f4 on a fresh clone with an empty HOME (run CI-9), the first with the mismatch bench, took 2539 s, 139 s over the aim, with the spec check at 1621 s and the fault check at 888 s. It ended SIGNOFF OPEN with all three faults caught, and its mismatch bench ran at ss alone in 2811 CPU s beside the loop benches, with the figures of run MISMATCH-ss. A whole run of commit 4baa0b5 on a fresh clone with an empty HOME (run CI-10), whose cells are those of CI-9, took 2112 s, within the aim, with the spec check at 1247 s and the fault check at 841 s, and ended SIGNOFF OPEN with all three faults caught. The two loop runs of a corner still follow each other, since the transistor run is preset from the settling run's offset and static error. Run CI-6 of the tree before the junction areas took 2172 s, and runs CI-1 to CI-3 took 4137, 4307 and 3671 s (table above). The whole transistor loop at tt takes 2533 CPU s.

Run CI-11, the whole `.ci/run` of commit 27e5ce5 on a fresh clone with an empty HOME, took 2282 s (spec check 1544 s, fault check 707 s) and ended SIGNOFF OPEN with every fault caught and every failing row on the pending list. Its loop bench, which reads each decision at the falling edge of ref_clk, printed every loop figure of runs LOOPJ8-tt, LOOPJ8-ss and LOOPJ8-ff to the digits of the README's table of that time.

Run CI-12, the whole `.ci/run` of commit 234a437 on a fresh clone with an empty HOME, the first with the power-down bench, took 4795 s (spec check 3087 s, fault check 1644 s) and ended SIGNOFF OPEN with every fault caught, every failing row on the pending list and 365 unit tests passed. Its measured figures equal those of runs LOOPJ8, FINAL, MISMATCH-ss and PD-MAIN in the README's tables of that time. The machine it ran on took about twice the CPU time of CI-11 for the same work (blocks bench 1155 to 1288 CPU s a corner, loop bench 2683 to 3063, mismatch bench 5834, fault check 1644 s against 707), and the power-down bench took 353 to 667 CPU s at each of its six conditions.

Runs CI-13 (commit 86178ce) and CI-14 (commit 6ed1953), each on a fresh clone with an empty HOME on a machine about twice as fast as CI-12's, took 2146 s and 2537 s (spec check 1524 s and fault check 982 s in CI-14), and ended SIGNOFF OPEN with all three faults caught and 365 unit tests passed.

Runs CI-15 (commit fa503f8) and CI-16 (commit 6f68574), each on a fresh clone with an empty HOME, took 2330 s and 2388 s (spec check 1556 s and fault check 806 s in CI-16) and ended SIGNOFF OPEN with all three faults caught and 365 unit tests passed.

Run CI-17, the whole `.ci/run` of commit 00e3b06 on a fresh clone with an empty HOME, took 2988 s, over the 40-minute aim and within the 80-minute ceiling. Its spec check took 2118 s and its fault check 833 s, and it ended SIGNOFF OPEN with every failing row on the pending list, all three faults caught and 376 unit tests passed. The spec check is now bound by the CPU time of all its benches on the eight slots rather than by the loop bench alone: the mismatch bench took 5210 CPU s against 2811 in CI-9, because it now releases each of its 20 parts' bias for 40 ns and, with the bias start-up sensed on ogate, waits longer for each part's ring to start (2828 oscillator periods against 2017, doc/notes/bias-startup-kick.md); the loop bench took 1541, 1716 and 1884 CPU s at tt, ss and ff, the blocks bench 788 to 923 CPU s a corner and the power-down bench 147 to 293 CPU s a condition.
