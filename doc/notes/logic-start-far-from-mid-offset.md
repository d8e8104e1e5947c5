# Lock code far from mid code

The start_far_from_mid case builds bands 15.8% apart around the target, so that the nearest band runs 7.6% away from the target at mid code. It then required the lock at least 70 codes from mid. That number came from the provisional DAC span. On the regenerated tt set the DAC covers 35 to 50% of the frequency, and 7.6% is only 37 codes below mid and 49 codes above it, so the loop locked at code 91 and the case failed although the logic did what the case intends.

The case now reads the expected lock code from the table that it built, for the band the search chose, and requires the integral code within 2 codes of it. It also requires the search to pick one of the two bands 7.6% from the target. On the tt set the loop locks at code 91.05 against an expected 91.0.
