# Blocks bench exit on a model case that never locks

Under the band_bits_swapped fault at ff, the model never locked at 275 MHz, and the blocks bench printed its figures and then exited with status 1. signoff reads a non-zero exit as a failed simulation, so a design result would have counted as a crash, which is no catch for a fault.

The cause was the bench treating the model's failure to lock like a simulator error. A loop that never locks is a result. The bench now leaves out model_lock_time_us, says why on stderr and exits 0, so the lock-time row fails on its own. A patched blocks run at ff then exited 0 with a band overlap of −65%.
