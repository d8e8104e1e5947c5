# CI over its 40 minutes

CI must finish within 40 minutes on 8 cores. Four whole runs of `.ci/run` on a fresh clone have missed it.

| run | commit | time (s) | spec check (s) | fault check (s) | change before it |
|---|---|---|---|---|---|
| CI-1 | 8afaa17 | 4137 | 2191 | 1922 | every bench runs one simulation at a time |
| CI-2 | cb67cb9 | 4307 | 2408 | 1879 | loop presets from stepped balance runs; ff reruns its collapsed decks finer |
| landing CI | b34d1e3 | 5092 | not kept | not kept | none that costs time; another machine |
| CI-3 | b7a7394 | 3671 | 2056 | 1591 | simulation slots shared by every bench, side decks and band groups side by side, ff decks held finer from the start |

signoff runs the benches and corners of the spec check side by side, so that check lasts as long as its slowest bench. That is the loop bench at ff (2099 CPU s in CI-3), whose settling run must end before its transistor run can be preset from it, so its two long runs cannot overlap. The search and block decks before them already run beside each other on free slots.

The fault check gives each of the three faults two jobs, so the two faults that rerun the blocks bench take two waves of corners each. Under the band_bits_swapped patch the bands run out of order, and the blocks bench's windows, sized from band 15 and a band-0 pilot, miss the scrambled bands and are rerun, so those runs took 1390 to 1587 CPU s against 852 to 934 s without the patch.

Two changes remain that would each take several minutes off. The transistor run could be preset without the settling run, from the pump's own offset and a static error taken from the block figures, so that both long loop runs go side by side. The blocks bench could size the windows of a band that ran out of order from its own first segment instead of rerunning the group.
