# Model parameters from the block benches took four times the run budget

A model run, block simulations included, may take at most 30 CPU seconds, because the model rows run 32 times in CI and the planted fault reruns them.
Taking the parameters from the existing block benches would have cost about 150 CPU seconds a run at tt (`signoff sim signoff/wica.toml BENCH --corner tt`, extracted DAC, schematic switch and comparator):

| bench | CPU seconds |
|---|---|
| cdac (85 ns transient, 5 ps steps, side N's half weights only) | 58 |
| bootstrap_sfdr (32 frames, 20 ps steps) | 58 |
| comparator_offset (24 transients, per sample) | about 27 |
| comparator_noise | 5 |

Cause: every figure the model needs was taken from a long transient, although the half weights are a capacitance ratio and the offset needs one decision a step.

Fix: three decks written for the model.

- benches/model_dac.sp holds both extracted DAC sides with the switches open and the comparator in reset, and reads the half weights from AC runs at 1 MHz with vref as the source, one more half at vref in each run. Its weights agree with the cdac bench's to 0.001 unit at tt (31.917 against 31.917 for C6b of side N), and it also gives side P, the plate capacitance and the supply coupling, in 3.6 CPU seconds.
- benches/model_comparator.sp bisects the trip point at three common modes with one decision a transient, 50 ps steps and reltol=1e-3. On seed 5 at 0.875 V it gave -11.3 mV as reltol=1e-4 with 10 ps steps did, in 1.8 CPU seconds for 8 steps against 3.9. It adds the noise estimate of the comparator's noise bench, 6.5 CPU seconds in all.
- benches/model_bootstrap.sp runs the switch pair for eight frames with reltol=1e-3 and 100 ps steps. Its held values differ from reltol=1e-4 with 50 ps steps by at most 0.19 mV, almost all of it gain, in 3.4 CPU seconds against 6.4.

A whole model run then takes 13.4 CPU seconds at ff_cold without mismatch (`/usr/bin/time python3 model/bench.py` in a run folder of that corner), and the eight samples of `signoff sim signoff/wica.toml model --corner CORNER -j 2` took 110 to 142 CPU seconds, extraction included.
