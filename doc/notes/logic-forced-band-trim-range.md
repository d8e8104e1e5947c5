# Forced bands outside the trim's range, and the band hop

With the slope table in the gain trim, the range check acts on the count difference scaled by the local slope at the start code. It fails a band when even pump code 0 or 7 would leave the bandwidth outside 4 to 8 MHz. The logic bench then failed four cases (build/logic/base). band_hop_top, band_hop_bottom and band_hop_after_run forced band 7 or band 5 at tt with the lock code at 244 or 12, and acquisition_code_end forced band 5 with the lock code at 16. In each the trim set cal_fail before any lock. The model's rule agrees. At 244 the scaled difference is 3649 against a lowest accepted value of 4516, and at 12 it is 24752 against a highest of 22071.

## Forced band outside the range

A forced band gets the same trim as a searched one, and cal_fail is the designed outcome when that band's lock code lies where no pump code holds the bandwidth. The plan lists an out-of-range trim among the calibration failures, after which lock never rises. Locking anyway would put out a loop whose bandwidth the trim has judged outside the specification's limits, and near the top of the DAC it also acquires poorly. With the trim centre at 78, in the tt set the trim accepts lock codes from about 48 to 233 in bands 4 to 15, and from 6 in the two fastest bands. The search keeps the lock code within roughly 91 to 177.

The two forced cases stay in the bench as forced_top_out_of_trim and forced_bottom_out_of_trim. Each forces the same band and lock code as before (244 and 12) and checks that lock never rises within 5 µs, that the sequencer fails from the trim, that cal_fail and the status bit are set, and that the model's rule also fails the counts that the RTL read.

## Band hop

For hop coverage, band_hop_top, band_hop_bottom and band_hop_after_run now force the same bands at the lock code nearest the DAC's end that the model's trim accepts at every count reading, moved two codes inwards (231 at the top and 50 at the bottom on the tt set). The temperature ramp or step then runs the code to its end as before.

At the bottom this exposed a real fault. The sequencer hopped one band towards the end and trimmed again, and the frequency of band 5 at code 0 lies at code 25 in band 6, where the trim fails. A hop from the bottom therefore ended in cal_fail on a good reference. The tuning curve is steep at low codes, so a band step there spans only about 25 codes, against about 75 near the top. With the one-band hop in place (build/logic/oldseq), band_hop_bottom ends in the failed state with cal_fail after the hop.

The plan says the search runs again when the code reaches an end after lock, and the sequencer now does that. It goes back to start-up, so the search picks the band whose mid-code count is nearest the target at the new temperature, and the trim follows. After the hop from the bottom of band 5 the search picks band 10 (lock code 138 in the model), and after the hop from the top of band 7 it picks band 5 (lock code 124). A forced band, or a code at the end of band 0 or 15, still sets cal_fail. The cases now check that lock falls at the end code (or on the run after the step), that a new search ends, that the band it picks is one the model's search can pick at that temperature and differs from the forced band, and that the loop locks there and stays locked.

acquisition_code_end needs a start code within the 2^-1 gear's reach of code 0. Only the two fastest bands have a trim that accepts a lock code of 16, so the case now forces the nearest band faster than the search's pick whose trim accepts it (band 1 on the tt set, start code 15). It still checks that the code reaches 0 in acquisition and the sequencer fails from there.

## Results

In build/logic/hop (model with the logic) the six cases pass. band_hop_top locks on band 7 in 2.26 µs, lock falls at code 255 and the search picks band 5, which locks in 2.05 µs. band_hop_bottom locks in 2.39 µs, lock falls at code 0 and band 10 locks in 2.42 µs. band_hop_after_run drops lock 515 periods after the step and relocks on band 5 in 2.70 µs. The forced cases read counts of 166 and 255 and of 260 and 396, and both fail from the trim. The whole bench then passes its 33 cases with 0 unknown outputs after reset (build/logic/task1, 99 s of CPU time).

After the tracking-step change of doc/notes/model-peaking.md, with the centre at 79, the bench again passes all 33 cases with 0 unknown outputs (build/logic/final79, 257 s of CPU time). The hop cases then force lock codes 231 and 46, and relock after the hop on bands 5 and 10 in 2.28 and 2.37 µs.
