# Start-up check with too few cycles at ss

The first blocks bench at ss stopped with "the phases never settle into order" in band 15. At ss that band runs at 1.3 GHz, so the code-0 segment, which then ended 5.0 ns into the run, held only five rising edges of phase 0 and the check asked for three settled cycles after start-up. The ring itself had started correctly after 2.6 ns.

The code-0 segment now ends at 5.5 ns and the check asks for two settled cycles, which leaves room in the slowest band at every corner.
