# Accumulator missing from a loop run in a folder with capitals

A loop bench run at tt in build/loopA/tt finished its transistor run with the code held at its preset for all 26 cycles. Its log shows that d_cosim could not open the accumulator's Icarus image, at a path in which loopA had become loopa, and that the co-simulator then had no inputs or outputs. ngspice lowers the case of a .model line, the quoted sim_args included, and the run carried on with every code bit at its preset. Nothing in the log matched the runner's failure patterns, so the bench would have judged a loop with no integral path.

Every core run now refuses an accumulator image whose path has capitals, before ngspice starts, and fails when its log reports that the image could not be opened or that the co-simulator's port counts do not match. The earlier runs under build/loop3 had lower-case folders and are not affected.
