Design review
=============

The plan was reviewed against the specification before any circuit existed, again
by reading the plan alone, and a third time with the first transistor loop's
measured figures. Each fault below came with a worked case
that broke the plan as it then stood. The fix went into the plan, and the table
gives the test or run that covers it and its state in this repository. A status
of *open* means the covering test does not exist yet or still fails, so the fault
is on the pending list (signoff/pending). Runs LOOP3-tt, LOOP3-ss and LOOP3-ff are
loop bench runs of the code of commit 490c55c, one at each corner (build/loop3/tt_2,
ss_2 and ff_2), and runs BLOCKS2-tt, BLOCKS2-ss and BLOCKS2-ff are blocks bench runs
of the code of commit 0332ae7 (build/blocks2/tt3, ss and ff). Run CI-1 is the whole
.ci/run of commit 8afaa17 on a fresh clone, and run CI-2 the whole .ci/run of commit
cb67cb9 on a fresh clone with an empty HOME, which ended SIGNOFF OPEN with every
fault caught. Run CI-3, the whole .ci/run of commit b7a7394 on a fresh clone with
an empty HOME, printed the same figures as runs BLOCKS2 and LOOP3, caught every
fault and ended SIGNOFF OPEN.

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
     - met at tt, ss and ff (blocks bench): highest bandwidth 6.9 MHz, peaking at most 0.91 dB
   * - 2
     - The sampled loop's bandwidth is (α/√(1−α))·fref/2π, and with coarse pump
       steps the worst case reached 8.6 MHz at 275 MHz.
     - serious
     - α of 0.13, a 3-bit pump in steps of 1.12, trim over 128 cycles at codes
       16 and 240.
     - bandwidth_low and bandwidth_high rows (model)
     - met at tt, ss and ff (blocks bench): 4.6 to 6.9 MHz over the worst cases
   * - 3
     - A search at mid code alone can end one band too low, beyond the DAC's
       reach, and at the range ends no band brackets the target.
     - serious
     - The neighbouring band is counted as well and the nearer count kept. DAC
       span of at least 19% of frequency.
     - lock_time row at 225 and 275 MHz, logic-bench band-edge cases
     - met: lock time at most 3.9 µs (blocks bench, model with the logic), band-edge cases pass (logic bench)
   * - 4
     - A beta multiplier alone moves a fixed band and code by about 0.34% per
       degree, so a code locked at 25 °C reaches an end by 55 °C.
     - serious
     - A CTAT branch in the bias, bands spanning about 2.1 to 6.4 GHz at tt, band
       hop when the code reaches an end.
     - range rows, crossings run, model drift case, counter_period row
     - range rows met; the model drift case holds lock at every corner (drift_lock row); the crossings run and the counter_period row are open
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
     - open: spacing 4.15 ps, duty 2.56% worst of 20 samples at ss (run
       MISMATCH-ss); see 35
   * - 7
     - One LSB of preset error is held as about 22 ps of phase error and takes
       1024 cycles to remove in tracking, so a loop run cannot settle.
     - serious
     - The loop bench takes its preset from its own characterisation, starts in
       lock, steps the reference by 40 ps after 10 cycles and runs 45 more.
       Figures count only if the BBPD balances within ±4 over the last 20 cycles.
     - lock_typical, static_phase_error and model_agreement rows
     - lock_typical met; lock_corners and static_phase_error met at tt, ss and ff (runs LOOP3-tt, LOOP3-ss and LOOP3-ff)
   * - 8
     - A reference outage freezes the logic clocked by it, so lock cannot fall.
     - serious
     - A div16 watchdog clears lock directly and flags the ref_clk domain.
     - logic-bench outage cases
     - covered by the logic bench (reference stop and divider stop cases pass)
   * - 9
     - The accumulator and its truncation wrap at the DAC ends, a 20% frequency
       step.
     - serious
     - Saturating accumulator, truncation clamped to 0 and 255.
     - accumulator unit test (saturation at both ends), later the logic bench
     - covered by the accumulator's Icarus test and the logic bench's code-at-an-end cases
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
     - covered by the logic bench (slipping loop and noisy lock cases pass)
   * - 12
     - CI time was under-budgeted at about 275 to 320 CPU minutes.
     - moderate
     - Impulse sensitivity on one node, faults aimed at the blocks bench, budget
       of 250 CPU minutes measured by CI.
     - CI time recorded in the README
     - open: see finding 14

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
   * - S1
     - The acquisition gears move the code by at most 18 LSB, while the band
       search can leave about 100 LSB to find. A phase error beyond half a
       reference period also gives the BBPD the wrong sign.
     - serious
     - The accumulator starts at the code interpolated from the two gain-trim
       counts, the proportional path settles before the integral path is
       released, and gears change only after the decisions have reversed.
     - lock_time row (model, logic bench)
     - fixed: the sequencer starts the accumulator at the code interpolated in the square of the trim counts, settles the proportional path for 16 cycles and ends each gear on 4 reversals or 64 decisions (logic bench start_far_from_mid case, lock_time row)
   * - S2
     - A 19% DAC span leaves about 1.9% for drift after lock, while the bias may
       move the frequency by 6% from 0 to 100 °C.
     - serious
     - The DAC spans about 27% of frequency.
     - range rows, a model case that ramps temperature after lock
     - met at tt and ff, open at ss (dac_reach row, finding 16)
   * - S3
     - In tracking the code moves by 0.04 LSB in a 45-cycle run, so the loop run
       passes with the BBPD inputs swapped.
     - serious
     - The transistor loop starts one LSB below its characterised balance,
       takes eight decisions in the 2^-1 gear and then runs in the 2^-4 gear.
       The mean code over the last 20 cycles must have risen by at least
       0.5 LSB, which a swapped detector cannot do.
     - integral_correction row (loop bench)
     - fixed
   * - S4
     - The ring can latch in its even-loop DC state when power-down is released
       with all nodes low.
     - serious
     - Cross-coupled pairs sized to remove the latched state, and the oscillator
       bench releases power-down from all nodes low and from the latched state.
     - ring bench, blocks bench start-up check
     - fixed for nominal devices: ring_startup row; open with mismatch

Review of the first loop
------------------------

The landed transistor loop was read with its measured figures, and the revised
plan was then reviewed once more against the specification and those figures.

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
     - The ss loop run ended 14 decisions out of balance over 20 cycles, with the
       code still slewing, yet its lock rows counted as met beside a note.
     - serious
     - The loop bench prints loop.bbpd_imbalance, and a project row holds it at 4
       or less, so a run that has not settled fails.
     - loop_settled row at tt, ss and ff
     - met at tt (2), ss (0) and ff (4), runs LOOP3-tt, LOOP3-ss and LOOP3-ff; the settling run goes on from cycle 50 to the first balanced window, at most to cycle 60 (finding 28)
   * - 14
     - CI took 58 minutes on 8 cores, with up to 21 ngspice runs sharing them.
     - serious
     - Every simulation takes one of 8 slots shared by every bench process on the
       machine, so a whole sign-off run keeps at most 8 simulations going, and a
       bench runs its independent decks side by side only on free slots. The blocks bench is held to 600
       simulated oscillator periods a corner and prints its count, and the loop
       bench to 30 CPU minutes a corner by count of cycles.
     - blocks.oscillator_periods and loop.cpu_s printed, .ci/run prints its time
     - open: run CI-3 took 3671 s (spec 2056 s, faults 1591 s), over the 40-minute budget, after 4137 s in CI-1 and 4307 s in CI-2; the blocks bench simulates 424 to 583 oscillator periods a corner (runs BLOCKS2); the loop bench at ff sets the spec check's time (doc/notes/ci-time.md)
   * - 15
     - A loop run preset from an open-loop fit missed the closed loop's balance by
       over 2 LSB at ss, so the run was not in lock at its step.
     - serious
     - Every loop run is preset from one open-loop transistor run stepped
       between two neighbouring codes, measured after the bias has settled, with
       vctl held against vmid at the settling run's offset, and the reference is
       delayed to meet the transistor divider's first edge. The run prints its
       imbalance and phase drift per cycle before the step.
     - prestep_imbalance and prestep_drift rows at every corner
     - met at tt (imbalance 0, 1.17 ps a cycle), ss (0, 1.32 ps a cycle) and ff (4, 0.91 ps a cycle, at the imbalance limit), runs LOOP3-tt, LOOP3-ss and LOOP3-ff (finding 27)
   * - 16
     - At ss a band-midpoint target with the search's one-count error left 2.7%
       of DAC reach against up to 6% of drift over temperature.
     - serious
     - The DAC was widened against a smaller fixed tail source, and the bias's
       PTAT share was raised so that a fixed band and code drifts less. The
       blocks bench measures drift_pct at 0 and 100 °C and dac_reach_pct over
       band-midpoint targets with the count error.
     - dac_reach row at every corner, drift_lock row (model temperature ramp)
     - met with the reworked DAC: +10.7, +4.2 and +10.8% at tt, ss and ff (drift 1.7, 0.5 and 1.1%, runs FINAL); drift_lock met at every corner; missed at the low-passives crossing (doc/crossings.md)
   * - 17
     - The trim cannot see I_cp·R or gm against the DAC unit, and the DAC's full
       scale did not follow the bias, so α was 14% low at ff.
     - serious
     - Pump, DAC unit and transconductor degeneration come from one bias branch
       and one resistor type. The model's bandwidth rows are the worst case over
       225, 250 and 275 MHz, every band the search can pick, pump rounding and a
       trim count error of one either way.
     - gain_tracking row, bandwidth_low and bandwidth_high rows
     - bandwidth rows met over the reference sweep (see 29); gain_tracking met at ff (−4.8%), open at ss (−10.1%, runs FINAL), since the DAC unit now follows ib_dac and the row shows gm·I_cp·R falling against the bias
   * - 18
     - The DAC stepped by up to 3 LSB at its unary carries, which makes a ΣΔ tone
       that takes the jitter budget from 2.7 to 4.25 ps.
     - serious
     - Every DAC cell passes through the same switch and common-gate path as the
       split cell's sixteen slices, so a cell gives the same current split or
       whole. The model takes the measured code-to-frequency table.
     - dac_step row at every corner, jitter row (next work)
     - met: largest step 1.21, 1.29 and 1.17 LSB at tt, ss and ff with the reworked DAC (runs FINAL); 1.35 LSB at the fast, hot, low-supply crossing (doc/crossings.md)
   * - 19
     - The two-run scheme was thought to save nothing, from a cost per period
       measured at the wrong time step.
     - moderate
     - The loop bench uses whichever scheme fits its 30 CPU minutes, prints
       which and its CPU time, and names the run behind each figure.
     - loop.cpu_s printed at every corner
     - open: the loop bench took 1849, 1711 and 2109 CPU s at tt, ss and ff (runs LOOP3), and the same tt bench took 1717 to 2029 CPU s with the load on the machine; at ff the decks are held finer around every reference edge
   * - 20
     - The fitted proportional gain was 0.079 at tt and 0.034 at ss against 0.13,
       because the transconductor lost gain to headroom into a 0.52 V tail.
     - serious
     - The transconductor now sinks from and sources into the tail through
       mirrors with the whole tail voltage as headroom, and is sized so that
       α = 0.13 sits at mid pump code. The loop bench fits α from its own run.
     - alpha_agreement row at every corner, blocks.alpha_mid printed
     - α at mid pump 0.131, 0.100 and 0.163 at tt, ss and ff (blocks bench); fitted over model α 0.90, 0.90 and 0.93 at tt, ss and ff (runs LOOP3)

Review of the logic and the corners
-----------------------------------

The logic, the model and the loop at every corner were read against the specification's
rows and faults once they had run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 15 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 21
     - A band forced so that its lock code sits at 244 never locked. Near the top
       of the DAC the ring's gain per LSB is a third of the band's mean slope that
       sets the pump, so the 2^-1 gear ran the code to 255 before the phase
       turned and the sequencer set cal_fail.
     - serious
     - A start code in the top 32 codes settles the proportional path for 64
       cycles, starts acquisition in the 2^-4 gear and allows 256 decisions a
       gear. Start codes below 224, which every band search gives, run as before.
     - logic bench band_hop_top case, sequencer schedule test
     - superseded: a forced lock code past the trim's range now sets cal_fail at the trim (forced_top_out_of_trim case), and the band-hop cases start from the last code the trim accepts
   * - 22
     - The band_bits_swapped fault was not caught. The overlap figure took band
       n+1's top against band n's bottom, which stays positive when a band runs
       out of order upwards, and the patch exchanged the capacitor values but
       left the 8-unit capacitor on a 2-fin switch.
     - serious
     - The overlap is the range that two adjacent bands share, and the fault
       exchanges the switch drives of bank bits 0 and 3. The blocks bench sizes
       its windows from each bank bit's own share of the period when the bands
       run out of order, so the faulty ring is measured without reruns.
     - band_bits_swapped fault on the band_overlap row
     - caught in blocks runs of a patched copy: −102, −144 and −65 % at tt, ss and ff
   * - 23
     - At ss the loop bench printed a lock error and an integral correction from
       a settling run that had ended 20 decisions out of balance.
     - serious
     - The figures of a run that has not settled, or of a transistor run that is
       not in lock at its step, are not printed, so their rows fail.
     - loop_settled, prestep_imbalance and prestep_drift rows
     - fixed
   * - 24
     - The model's step response started at its own lock code with a zero
       residue, while the transistor run's accumulator had moved 0.44 LSB below
       its preset before the step, so the model missed the run by 28.7 % of the
       step at tt.
     - moderate
     - The model continues from the accumulator replayed through the run's own
       decisions, with its table anchored at the run's balance code.
     - model_agreement row
     - 14.6 %, 11.1 % and 12.0 % at tt, ss and ff over the 16 cycles after the step (runs LOOP3); the row names 40 cycles (signoff/pending)
   * - 25
     - The blocks bench exited with an error when a model case never locked, so a
       design result read as a failed simulation.
     - moderate
     - The bench leaves out model_lock_time_us and exits normally, so the lock
       time row fails on its own.
     - lock_time row
     - fixed
   * - 26
     - The band table's readings at codes 128 and 0 were taken about 1.3 ns after
       a step of 127 codes, while the ring's frequency still moved by 0.1 to 0.3 %
       a period, so they were 0.65 % low to 0.41 % high at tt and moved with the
       length of their segment.
     - serious
     - Each group runs its bands at code 255, then at 128, then at 0, so the code
       steps twice a group, and the measured periods start 2.5 ns after the step
       to 128, 3.5 ns after the step to 0 and 0.4 ns after a band change. The
       groups are sized from band 15 and a short band-0 run alone, so they run
       side by side.
     - a rerun of one group with every settling time doubled (build/blocks2/tt3_check)
     - fixed: readings within 0.013 % of the doubled run; every blocks row met before is met (runs BLOCKS2)
   * - 27
     - The ff transistor run was preset 0.25 LSB above its own balance, because
       it collapsed at 3 ps and was finished at 2.5 ps, where the ring runs
       0.13 LSB faster, against balance runs made at 3 ps.
     - serious
     - At ff the decks are held finer around every reference edge from their
       first attempt, and a transistor run repeated at a finer step is preset
       from balance runs repeated at that step.
     - prestep_imbalance row at ff
     - met at the limit: imbalance 4, drift 0.91 ps a cycle (run LOOP3-ff)
   * - 28
     - The ff settling run ended 6 decisions out of balance. The 40 ps step's
       early decisions move the code about 0.16 LSB in the 2^-7 gear, which
       takes about 40 cycles to come back, and the window opened 10 cycles
       after the step.
     - serious
     - The settling run goes on from cycle 50 until its last 20 decisions
       balance within 4, at most to cycle 60, and its figures are taken over
       those 20 cycles. Taking the step in the 2^-10 tracking gear was checked
       in a recursion fitted to the runs and balances fewer cases.
     - loop_settled row at every corner
     - fixed: balanced at cycles 50, 50 and 51 at tt, ss and ff (runs LOOP3)

Review of the trim, the lock detector and the crossings
-------------------------------------------------------

The logic, the model and the corner runs were read again by reviewers who had no
part in them, with the revised plan, and the blocks bench was run at four
crossings of the specification's ranges. Runs FINAL-tt, FINAL-ss and FINAL-ff are
blocks bench runs of the merged tree at each corner (build/final/tt, ss and ff),
which wrote the parameter sets in tests/cases/; the trim's tables and centre were
then refitted on those sets (``python3 -m eldring.trim_fit``) and the model rows run
again on them (build/final/model_tt, model_ss and model_ff, model). Runs LOOPJ8
are loop bench runs of commit ce9fc35 with the transistor run's step at cycle 8,
as committed in b9a77bb (build/check8/tt, ss and ff, schematic). Run MISMATCH-ss
is the mismatch bench's run of commit 4fa9da4 at ss with seeds 1 to 20
(build/mismatch_ss, schematic, bandwidth from the model), which findings 34 to 36
and 40 cite.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 15 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 29
     - The bandwidth rows were taken at 225, 250 and 275 MHz only. Swept in
       0.5 MHz steps with the band that the logic picks, ss reached 8.64 MHz,
       because α falls about 2:1 along a band while the trim sees the chord
       between codes 16 and 240, and the pump bounds truncated.
     - serious
     - The trim scales its count difference by a fixed table of the local to
       mean slope, indexed by the start code, and rounds the pump code to the
       nearest step. The rows are the worst over 225 to 275 MHz in 0.5 MHz
       steps, every band the search can pick, every count reading and half to
       whole oscillator noise.
     - bandwidth_low, bandwidth_high, peaking and lock_time rows
     - met: bandwidth 4.34 to 6.21, 4.10 to 6.22 and 4.14 to 5.84 MHz, lock
       time 3.90, 3.74 and 4.12 µs at tt, ss and ff (model, build/final/model_*)
   * - 30
     - The model's band candidates missed bands that the logic picks, since the
       logic compares truncated counts and gives a tie to the faster band.
     - serious
     - The model runs the search's own steps on floor and floor+1 of every
       window's count.
     - Icarus test of rtl/band_search.sv against the model on 55 count tables
       and 200 random window sequences (tests/test_logic.py)
     - fixed
   * - 31
     - The rows were taken at the budget's oscillator noise, their best case,
       since the bang-bang gain goes as 1/σ.
     - moderate
     - The rows take the worst over half to whole oscillator noise.
     - peaking and bandwidth_high rows
     - bandwidth met; peaking (stretch) 1.12 dB at ss (signoff/pending); the
       impulse-sensitivity estimate is not built
   * - 32
     - Lock stayed high through a cycle slip and through a standing 250 ps
       error in hold.
     - serious
     - In tracking any period without exactly one divided edge between falling
       reference edges is a slip, and a run of 512 same-sign decisions clears
       lock, in hold too.
     - logic bench slip_after_lock, slip_whole_cycle and hold_temperature_step
       cases, detector test in Icarus
     - fixed: lock falls 4 periods after the slip and 515 after the hold step
   * - 33
     - The transistor run cannot show lock or its own static error, and its
       count of 16 ring periods a cycle is held by no row.
     - serious
     - The transistor run is judged over all 8 decisions before its step and
       counts as in lock only while its mean error plus its drift over α stays
       within the 15 ps static limit. Rows hold its ring periods at 16 and its
       correction over the two cycles after the step at 0.75 to 1.4 of the
       model's, and the model is also compared over the 40 cycles after the
       settling run's own step.
     - prestep_imbalance, static_error_bound, ring_periods_low and _high,
       step_correction and model_agreement rows
     - fixed: in lock at every corner, static bound 9.7, 14.6 and 12.8 ps,
       model 6.9, 18.7 and 13.8% at tt, ss and ff (runs LOOPJ8). The static
       error still comes from the transistor run's preset window, not from a
       run settled with the transistor divider (a settling run through the
       transistor divider did not settle at ss,
       doc/notes/loop-settling-transistor-divider.md), and the ss comparison
       depends on the step's cycle (50)
   * - 34
     - Under 12 mV offsets at ss the DAC steps back by up to 0.89 LSB, in 8 of
       20 samples. The dump follower's single devices put the dump up to 71 mV
       from the tail, which reverses the first slice of a group or a carry, and
       three cells change switch and level device at 64, 128 and 192.
     - serious
     - Each unary cell gets its own switches and level devices, so a carry
       changes only switches, and the dump follower is written as repeated
       copies.
     - dac_monotonic row (mismatch bench)
     - open: −0.89 LSB (run MISMATCH-ss). A trial DC table with that fix gave
       0.54 LSB worst over the same seeds but took the DAC from 312 to 770
       devices and the blocks bench's CPU time up by about 75%
   * - 35
     - Every ring device is one 18 to 32-fin instance and each buffer's first
       stage one fin, so the worst of 20 samples at ss reaches 4.15 ps of
       spacing error. Runs with offsets on one cell at a time show the buffers'
       first stages setting most of it.
     - serious
     - Ring devices as repeated instances of a few fins with their own junction
       areas, buffer first stages as repeated pairs, node loads kept.
     - phase_spacing and duty_cycle rows (mismatch bench)
     - open: 4.15 ps (run MISMATCH-ss). A trial with 2 to 4-fin ring instances
       and six first-stage pairs gave 1.29 ps and 1.56% but raised the blocks
       bench's CPU time by about 55%
   * - 36
     - The pump's cascaded single-instance mirrors, the transconductor's diodes
       and the bias outputs draw one offset each, and the trim cannot see
       gm·I_cp·R. In 20 samples at ss the pump current at code 4 spans 6.0 to
       29.1 µA and the trim fails in 11.
     - serious
     - Those mirrors as repeated instances, or a trim step that sees
       gm·I_cp·R.
     - mismatch_bandwidth_low and _high project rows (mismatch bench)
     - open: not printed (run MISMATCH-ss). Repeated units cut the spread of
       gm·I_cp·R over the DAC's feed from 40.7 to 9.5% rms in a trial, still
       short of the window, and moved the ff lock time to 5.27 µs
   * - 37
     - A detector that falls on a one-sided 64-cycle window drops lock in a
       healthy loop, 13 to 16% of whose windows at ss lie outside 16 to 48.
     - serious
     - Lock falls on a slip, a run of 512, a code at an end or loss of
       reference, never on one window.
     - logic bench locked_ss_noise case (20 000 periods at ss with the model's
       noise)
     - fixed: no fall, longest run 75
   * - 38
     - None of the local-trim variants first proposed held the rows.
     - serious
     - The two count windows stay, with the slope table and a start-code offset
       table, both fitted at tt by eldring.trim_fit.
     - bandwidth rows over the sweep
     - met (see 29)
   * - 39
     - CI cannot reach 40 minutes as structured, because the fault check reran
       whole band groups under band_bits_swapped and the loop's two long runs
       went in series.
     - serious
     - The blocks bench reruns only the segments that are too short, sized from
       their own periods.
     - .ci/run's printed time
     - partly fixed: run CI-7 took 1898 s (spec 1192 s, faults 682 s) and run
       CI-8 of the same work 2419 s, over the aim; the loop runs of a corner
       still go in series (signoff/pending, ci_time)
   * - 40
     - The mismatch bench as planned does not fit its CPU time, and signoff
       refuses a mismatch run on this kit.
     - serious
     - The bench writes each device's delvtrand itself from the seed, cell,
       instance and device, takes the DAC at DC, releases each part once at
       its own band and code after one probe run, and is held to 3000
       simulated oscillator periods.
     - mismatch_periods project row; the bench's printed CPU time
     - met: 1952 periods and 2762 CPU s for the nominal characterisation and
       20 samples at ss (run MISMATCH-ss)
   * - 41
     - No junction capacitance was simulated, since no device gave ASEJ, ADEJ,
       PSEJ or PDEJ.
     - serious
     - Every device takes its areas and perimeters from one rule of fin pitch and
       contacted source and drain length (netlists/junction.sp), which
       spice.netlist() puts ahead of every netlist.
     - tests/test_junction.py; every blocks row
     - fixed: top band at ss 5.20 GHz, overlap 36.6% (run FINAL-ss)
   * - 42
     - At ss with the passives low the trim's count difference fell under the
       range and calibration failed in every case, because the DAC's top codes
       were compressed, and the blocks bench stopped at ss and 0 °C.
     - serious
     - DAC cells with no common-gate device, copying a reference held at the
       tail. The trim's range is set on the scaled difference. The pump deck
       repeats finer after a collapse. make crossings runs every block bench at
       the four crossings.
     - doc/crossings.md; calibration_low_passives row
     - partly fixed: every bench runs to its end at every crossing and the reach
       at ss is met (4.15%), but gain tracking (−10.1% at ss) and the
       low-passives crossing still miss (signoff/pending)

The work itself found these faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 15 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 43
     - After a whole-cycle slip, lock rose 71 periods later while the phase error
       in the window before had reached 159 ps.
     - serious
     - After a slip or a run the first balanced window is spent on the recovery,
       and lock rises at the end of the next.
     - logic bench slip_whole_cycle case, detector test
     - fixed
   * - 44
     - With the slope table alone, 3 of 404 start-ups at tt never locked, since
       the start code missed the lock code by 20 to 30 codes and the loop
       settled in a false balance.
     - serious
     - A fixed start-code offset table, fitted with the slope table, moves the
       interpolated start code.
     - lock_time row with every start phase (blocks --every-phase)
     - fixed on the sets before the DAC rework: 404 of 404 lock at every corner
   * - 45
     - A band hop from the bottom of a band trimmed the next slower band, whose
       lock code there sits near code 25, where the trim fails, so the loop set
       cal_fail on a good reference. After a divider stop the search counted
       empty windows and kept a wrong band.
     - serious
     - A code at an end after lock returns to start-up and searches again, and
       the sequencer waits for divided edges before it searches.
     - logic bench band_hop_bottom and reference-loss cases
     - fixed
   * - 46
     - Peaking reached 1.55, 1.16 and 1.77 dB at low pump codes, where the
       integral gain follows the DAC's high gain per LSB and the trimmed pump
       does not.
     - moderate (stretch row)
     - Tracking steps of 2^-12 LSB at pump code 0 and 2^-11 elsewhere, after 256
       cycles at 2^-10.
     - peaking row
     - open: 0.84, 1.12 and 0.98 dB after the DAC rework (model,
       build/final/model_*)
   * - 47
     - The model's drift ramp judged lock without the detector's slip and run
       rules.
     - moderate
     - The ramp applies both rules.
     - drift_lock row
     - fixed: held at every corner (model)
   * - 48
     - A loop run in a folder with capitals ran with its code held at the preset,
       because ngspice lowers the case of the d_cosim image's path and nothing
       reported it.
     - serious
     - Core runs refuse such a path and fail when the co-simulator did not
       start.
     - tests/test_cosim.py
     - fixed
   * - 49
     - A reference stepped after the trim so far below a forced band's start
       code that the proportional path holds it past half a divider period
       makes the BBPD take the next edge, and the loop false-locks with the pump
       on for the whole period (band 0 at tt, code 25, reference 2% below code 0).
     - moderate
     - None in the logic, which cannot see the PFD's pulse. The trim's start
       code keeps normal acquisition within 0.06, 0.22 and 0.16 of a period at
       tt, ss and ff (model), and the code-end cases refuse a step held at half
       a period or more.
     - logic bench acquisition_below_band and acquisition_code_end cases,
       tests/test_model.py
     - held by margin, not detected
   * - 50
     - The transistor run's 2^-4 gear holds a limit cycle of about 15 cycles and
       ±5 to 8 ps, and at ss the transistor loop takes up the first two cycles
       of the 40 ps step 21 to 41% faster than the model. The ss comparison read
       18.7, 22.3 and 35.1% with the step at cycles 8, 16 and 24.
     - moderate
     - None yet. The model's proportional gain is small-signal, and its
       settling-run comparison at ss, with a behavioural ring, stays at 9.4%.
     - model_agreement row
     - open (signoff/pending, static_error_source)
   * - 51
     - At ss with the passives low, 20 of 113 model start-ups never raised lock
       and 38 raised it 62 to 70 codes above the lock code. The trim's start
       code lies 24 to 39 codes above the lock code and the top pump code gives
       α of 0.041 to 0.073, so the proportional path holds the divided edge
       0.32 to 0.57 of a period early, beyond half in 33 start-ups (the false
       lock of finding 49). Eight more entered tracking 1.3 to 3.8 LSB off
       because a gear ended on its count with one-sided decisions.
     - serious (crossing)
     - None taken. A start code 32 codes lower with a gear that keeps its step
       while its last 32 decisions are one-sided locks all 113 (slowest
       5.11 µs, model), and the gear rule alone leaves 42 that never lock. The
       start code needs a trim that follows the bend of the tuning curve, or
       more gain at the top pump code.
     - model rows at ss_low_passives (blocks --model)
     - open (signoff/pending, crossings_run)

Review of the junction-area, trim, lock and mismatch work
---------------------------------------------------------

The landed junction areas, trim, lock detector and mismatch bench were read by reviewers who had no
part in them. Findings 52 to 65 came with the mismatch bench's first run (run MISMATCH-ss), and 66 to 69
with a review of the revised trim. The matching trials for 56 to 65 were made on commit 43c80ed and again on commit 1faaeea, and
are described in doc/notes/matching-integration.md and the notes it names. Of them only the loop bench's
reading of the decisions landed. Findings 70 to 72 came with the second attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 15 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 52
     - The bandwidth and peaking rows sample the lock code's fraction on a 0.5
       MHz grid. With the fraction free the worst case reaches 6.49, 6.55 and
       6.29 MHz and 1.08, 1.22 and 1.24 dB at tt, ss and ff.
     - moderate
     - Each case taken at its worst fraction.
     - model test, bandwidth and peaking rows
     - open (the gain trim that measures α comes first)
   * - 53
     - The highest bandwidth crosses 8 MHz at about 0.16 times the budget's
       oscillator noise, because the bang-bang gain goes as 1/σ.
     - serious until the jitter estimate exists
     - Rows over half to the whole of the impulse-sensitivity estimate.
     - jitter work's model rows
     - open (signoff/pending, jitter)
   * - 54
     - α falls 4 to 5 times along a band as β falls, and the start-code table
       is a fit of the nominal curve.
     - serious under mismatch
     - The trim measures α near the lock code.
     - mismatch bandwidth rows
     - open (signoff/pending)
   * - 55
     - The trim cannot see a part's proportional gain. Over 20 samples at ss
       gm·I_cp·R over the DAC unit runs from 0.29 to 1.69 of nominal and the
       trim fails in 11.
     - serious
     - A held-pump count window at the start code, on a proportional path that
       can be held.
     - mismatch bandwidth rows
     - open (signoff/pending, mismatch_bandwidth_low)
   * - 56
     - The transconductor's single-instance loads, turn mirror and diodes put
       −261 to +298 µA of rest current into the tail at ss.
     - moderate
     - Those devices as repeated units, the sinks and pair too.
     - feed bench runs FEED-ss-0 and FEED-ss-2
       (doc/notes/tail-feed-matching.md)
     - trial: FEED-2 rebuilt on 1faaeea meets every loop row at ss and tt (runs
       LOOPREAD-ss and LOOPREAD-tt) but takes the ff transistor run out of
       lock, 15.41 ps against 15 (doc/notes/loop-ff-tail-feed.md); not landed
   * - 57
     - The DAC bench's highest tail is 0.544 V at ss while the crossings reach
       0.593 V, where the steps run 0.68 to 1.34 LSB.
     - moderate
     - A second DAC table at the blocks bench's highest tail, held by the step
       row.
     - dac_step row (blocks bench)
     - trial: the held-pair trial DAC holds 1.05 to 1.08 LSB at the highest
       tail at tt, ss and ff in the merged trial M2
       (doc/notes/matching-integration.md); not landed with that DAC
   * - 58
     - The kit's standard cells carry no junction areas.
     - minor
     - The rule's areas written onto every kit cell device, with a test over
       every device of every deck.
     - tests/test_junction.py
     - open: part of the merged trial M2, whose loop runs did not finish
       (signoff/pending, kit_junction_areas)
   * - 59
     - The pending list and notes cited a worktree and branches that are not in
       the repository.
     - moderate
     - Runs named by name and commit, trials described precisely enough to
       redo.
     - signoff/pending and doc/notes
     - fixed
   * - 60
     - The pump_mirror_ratio patch said that the pump current doubles at every
       code.
     - minor
     - The patch says what it does, as measured.
     - tests/faults/pump_mirror_ratio.patch
     - fixed: up 1.67 to 1.94 times, down 1.43 to 1.88 times, up and down up to
       27% apart at vmid (tt, ss, ff)
   * - 61
     - At ss with the passives low the model raises lock in 38 of 113 start-ups
       in a false lock.
     - serious at that crossing
     - A start code nearer the lock code, and a lock detector that sees the
       pump still on at the falling reference edge.
     - calibration_low_passives, a logic case
     - open (signoff/pending, crossings_run)
   * - 62
     - The mismatch bench reads its first segment 2.6 ns after power-down, 5 to
       8% fast, because the bias's start-up overshoot holds ogate 25 mV high
       for several ns.
     - serious
     - Readings only after the ring has settled, each judged by its drift.
     - run TAILSETTLE-ss (doc/notes/mismatch-tail-settling.md), trial bench run
       MISMATCH2-ss
     - open: the bias start-up of finding 71 removes the overshoot (112.7 to
       0.0 mV at ss); the settled bench took 3189 periods on the old cells and
       about 3540 on the merged trial against 3000 (signoff/pending,
       mismatch_settling)
   * - 63
     - The phase buffers carry most of the spacing error, and the ring's main
       devices nearly as much.
     - serious
     - Buffer first stages as four 1-fin pairs, drivers as 1-fin units, ring
       main devices as four units and cross-coupled devices as two.
     - phase_spacing and duty_cycle rows; trial runs RB-T0 to RB-T3
       (doc/notes/ring-buffer-matching.md)
     - trial: rebuilt on 1faaeea with every blocks row met at tt, ss and ff
       (runs RB-BLOCKS-tt-2, -ss-2, -ff-2); in the merged trial M2 seeds 1 to 7
       read 0.73 to 2.18 ps from settled readings; not landed
   * - 64
     - The samples whose trim fails have a high fixed feed into the tail, from
       single-instance tail source and transconductor devices.
     - serious
     - Those devices as repeated units.
     - feed bench runs FEED-ss-0 to FEED-ss-2
     - trial: total feed at code 0 σ 168 to 77 µA at ss, the rest now set by
       the bias core; not landed (row 56)
   * - 65
     - The DAC steps backwards in 8 of 20 samples, from the dump follower's
       single devices and the shared level devices.
     - serious
     - Per-cell switches and a bank of sixteen 1-fin levels for each cell, four
       follower units.
     - dac_monotonic row; trial run DAC-v4a
     - trial: held pairs keep the carries at 0.81 to 0.83 LSB and converge at
       ff (run BLOCKS-ff-held), M2 seeds 1 to 7 step no less than 0.45 LSB, but
       the loop bench's ff transients crawl with that DAC under KLU (run
       KLUCHECK-ff, doc/notes/dac-ff-operating-point.md); not landed
   * - 66
     - The held pump does not measure the loop's α, because vmid is a 10 kΩ
       source and the pump's matching amplifier rails.
     - serious
     - A low-impedance vmid, a pump that holds, a held-window bench.
     - held-window project row
     - open
   * - 67
     - The held window is not paid for in lock time.
     - serious
     - Faster divided clock in the trim's windows, reuse of the search's count.
     - lock_time row
     - open
   * - 68
     - At ss with the passives low an honest α trim fails, since gm·I_cp·R is
       −20.3% there.
     - serious at that crossing
     - Pump current of the form V/R through R's resistor type.
     - calibration_low_passives
     - open
   * - 69
     - The plan quoted stale numbers for R, Cs, I_cp·R and α.
     - moderate
     - Plan corrected, held window at pump code 5 or below.
     - held-window row
     - open
   * - 70
     - The loop bench read each decision 20 ps before the falling edge of
       ref_clk, where the accumulator reads it at the edge, and so counted a
       settling run 6 out of balance that the accumulator had stopped at 4.
     - serious
     - Decisions read at the edge, and the accumulator replayed through them
       against the sampled codes.
     - loop bench, runs LOOPREADMAIN-ss and LOOPREADMAIN-ff
       (doc/notes/loop-settling-decision-read.md)
     - fixed
   * - 71
     - With seed 17's offsets the bias's start-up stays on and closes a
       second loop through pgate, which oscillates.
     - serious
     - Start-up sensed on ogate by an 8-fin slvt device, slow kick.
     - runs MISMATCHBIAS-ss, MISMATCHFIX2-ss
       (doc/notes/bias-startup-kick.md)
     - fixed (88712e7)
   * - 72
     - The loop bench's transients at ff crawl under KLU with the held-pair
       trial DAC.
     - serious
     - Not found yet.
     - run KLUCHECK-ff (doc/notes/dac-ff-operating-point.md)
     - open (signoff/pending, dac_monotonic)
   * - 73
     - In power-down the DAC fed the tail 210 to 605 µA; outputs left the
       rails or switched.
     - serious
     - DAC off, buffers parted from their rails, divider stages held.
     - runs PD-MAIN, PDL, LOOPPD
     - fixed (c22d067)
   * - 74
     - The README gave neither the core inputs' active-low polarity nor what
       the bandwidth figure computes.
     - minor
     - Both stated in the README.
     - README, Logic and Results
     - fixed
