Design review
=============

The plan was reviewed against the specification before any circuit existed, and
again later by reading the plan alone. Each fault below came with a worked case
that broke the plan as it then stood. The fix went into the plan, and the table
gives the test or run that covers it and its state in this repository. A status
of *open* means the covering test does not exist yet or still fails, so the fault
is on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 15 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - An integral step of 2^-6 LSB per decision is as strong as the proportional
       path, giving about 9.8 MHz and 3.4 dB of peaking at tt.
     - serious
     - Gears of 2^-1, 2^-4 and 2^-7 LSB, then 2^-10 LSB in tracking, on an
       accumulator of 8 integer and 12 fractional bits.
     - bandwidth_high and peaking rows (model)
     - open
   * - 2
     - The sampled loop's bandwidth is (α/√(1−α))·fref/2π, and with coarse pump
       steps the worst case reached 8.6 MHz at 275 MHz.
     - serious
     - α of 0.13, a 3-bit pump in steps of 1.12, trim over 128 cycles at codes
       16 and 240.
     - bandwidth_low and bandwidth_high rows (model)
     - open
   * - 3
     - A search at mid code alone can end one band too low, beyond the DAC's
       reach, and at the range ends no band brackets the target.
     - serious
     - The neighbouring band is counted as well and the nearer count kept. DAC
       span of at least 19% of frequency.
     - lock_time row at 225 and 275 MHz, logic-bench band-edge cases
     - open
   * - 4
     - A beta multiplier alone moves a fixed band and code by about 0.34% per
       degree, so a code locked at 25 °C reaches an end by 55 °C.
     - serious
     - A CTAT branch in the bias, bands spanning about 2.1 to 6.4 GHz at tt, band
       hop when the code reaches an end.
     - range rows, crossings run, model drift case, counter_period row
     - open
   * - 5
     - A 4+4 segmented DAC is monotonic in only about 38% of mismatch samples.
     - serious
     - 15 unary cells with the next cell split 16 ways, so every code step adds
       current.
     - dac_monotonic row (mismatch bench)
     - open
   * - 6
     - Ring mismatch alone can use up the 3 ps spacing limit at ss.
     - serious (estimate)
     - Budget of 0.6 ps rms for the ring and 0.4 ps rms for the buffers, devices
       that must average written as repeated instances.
     - phase_spacing and duty_cycle rows (mismatch bench)
     - open
   * - 7
     - One LSB of preset error is held as about 22 ps of phase error and takes
       1024 cycles to remove in tracking, so a loop run cannot settle.
     - serious
     - The loop bench takes its preset from its own characterisation, starts in
       lock, steps the reference by 40 ps after 10 cycles and runs 45 more.
       Figures count only if the BBPD balances within ±4 over the last 20 cycles.
     - lock_typical, static_phase_error and model_agreement rows
     - lock rows met at tt, ss and ff (loop bench), the ss run not settled by the ±4 rule; the two-run scheme is open
   * - 8
     - A reference outage freezes the logic clocked by it, so lock cannot fall.
     - serious
     - A div16 watchdog clears lock directly and flags the ref_clk domain.
     - logic-bench outage cases
     - open
   * - 9
     - The accumulator and its truncation wrap at the DAC ends, a 20% frequency
       step.
     - serious
     - Saturating accumulator, truncation clamped to 0 and 255.
     - accumulator unit test (saturation at both ends), later the logic bench
     - covered by the accumulator's Icarus test
   * - 10
     - Headroom was budgeted at ss and 100 °C only, while FinFETs at 0.665 V can
       be slowest cold.
     - serious
     - Headroom and the top band's reach budgeted at ss and 0.665 V at 0 and
       100 °C.
     - crossings run at ss and 0 °C
     - open
   * - 11
     - The lock detector can raise lock on a slipping loop.
     - serious
     - Lock after 64 tracking cycles with early and late within 32 and equal edge
       counts, falling on a slip, a code at an end or loss of reference.
     - logic-bench noise and slip cases
     - open
   * - 12
     - CI time was under-budgeted at about 275 to 320 CPU minutes.
     - moderate
     - Impulse sensitivity on one node, faults aimed at the blocks bench, budget
       of 250 CPU minutes measured by CI.
     - CI time recorded in the README
     - open: the bench times are recorded, a whole CI run is not yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 15 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 13
     - The acquisition gears move the code by at most 18 LSB, while the band
       search can leave about 100 LSB to find. A phase error beyond half a
       reference period also gives the BBPD the wrong sign.
     - serious
     - The accumulator starts at the code interpolated from the two gain-trim
       counts, the proportional path settles before the integral path is
       released, and gears change only after the decisions have reversed.
     - lock_time row (model, logic bench)
     - open
   * - 14
     - A 19% DAC span leaves about 1.9% for drift after lock, while the bias may
       move the frequency by 6% from 0 to 100 °C.
     - serious
     - The DAC spans about 27% of frequency.
     - range rows, a model case that ramps temperature after lock
     - open: the DAC spans 20 to 25% of frequency, short of 27%
   * - 15
     - In tracking the code moves by 0.04 LSB in a 45-cycle run, so the loop run
       passes with the BBPD inputs swapped.
     - serious
     - The transistor loop starts one LSB below its characterised balance,
       takes eight decisions in the 2^-1 gear and then runs in the 2^-4 gear.
       The mean code over the last 20 cycles must have risen by at least
       0.5 LSB, which a swapped detector cannot do.
     - integral_correction row (loop bench)
     - fixed
   * - 16
     - The ring can latch in its even-loop DC state when power-down is released
       with all nodes low.
     - serious
     - Cross-coupled pairs sized to remove the latched state, and the oscillator
       bench releases power-down from all nodes low and from the latched state.
     - ring bench, blocks bench start-up check
     - fixed for nominal devices: ring_startup row; open with mismatch
