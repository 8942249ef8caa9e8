# Channel benches too slow for CI

A 1 us slice of the channel with a 20 ps time step and reltol=1e-4 had not finished after 16 CPU minutes at tt, where the plan assumed one CPU minute a microsecond.

Cause: the XSPICE devices force trtol to 1, so the step is set by the local error at every edge. The maximum step and the tight reltol added to that, and the decoupling cells and output buffers added device evaluations that the function does not need.

Fix: a 100 ps maximum step with reltol=2e-3 (the codes of the 32-conversion sine were the same as with 1e-3), one MOS device a decoupling unit in place of four, and no kit buffer on dout, dout_valid and scan_out, which leave the channel for logic. The measured rate is in the README.

## Extracted DAC and corners

With the drawn DAC extracted, the mismatch samples and every row at four corners, one clean-clone CI run took 30 min 39 s of wall time and 210 CPU minutes on 8 cores, over the 25 minutes planned. The channel benches were 180 of those CPU minutes (channel_sine 8.4 CPU minutes at tt, channel_dc 8 to 9 a run, from `ps` samples of that run).

Cause: XSPICE sets the truncation-error tolerance trtol to 1 whenever a code model is in the circuit, so every channel run took about 74,000 time points for 3.3 us. KLU in place of SPARSE gave no gain (440.7 against 439.4 CPU s for the sine deck at tt).

A first fix set xtrtol=7, the usual SPICE value, in the channel rig. Run alone at tt, the sine deck took 217 CPU s against 439 (xtrtol=3 took 295), with the same 32 codes and SNDR (48.11 dB) and a decision margin of 3.26 ns against 3.15 ns. The whole clean-clone CI then took 18 min 55 s, but dc_code_error read 1.0015 LSB at ff_cold, mismatch sample 1 (limit 1 LSB), where the run with trtol at 1 had read 0.471 LSB. The DC inputs sit at every sixteenth of an LSB within their codes, so the nearest lies 0.2 mV from a transition, and the coarser time step moved one such decision.

Fix: the tolerance is back at 1. The next clean-clone CI, with comparator_offset at every corner as well, took 25 min 40 s and 178 CPU minutes, the channel runs 20 to 40 % faster each than in the first, for a reason we did not find. Shortening the channel runs without loosening their accuracy is still open.

## Model, flow and production codes

With the model, the routed controller and the bench of the added test codes, the clean-clone CI of commit 1eeea98 took 30 min 10 s and 201 CPU minutes, just over the 30 minutes aimed at, and at the 200 CPU minutes that keep a run on a two-core machine well inside two hours.
The channel benches were 138 of those CPU minutes, and their time steps are left as above.

Fix: four block benches had their maximum time step set far below what they resolve, because a transient's maximum step defaults to its print step. Each was run at two or three corners with the old and the new step (`signoff sim signoff/wica.toml BENCH --corner CORNER -j 2`, schematic blocks and extracted DAC):

| bench | old step | new step | figures | CPU time |
|---|---|---|---|---|
| comparator_offset | 10 ps | 50 ps | the same trip points on all 8 seeds at tt, ss_hot and ff_cold | 165 s against 281 s for 8 seeds at tt |
| bootstrap | 20 ps | 50 ps | on-resistance, hold capacitance and stress within 0.01 % at tt and ff_cold, stress 1.4345 V against 1.4347 V at ss, 1.32 V, -40 C | 38 to 47 s against 80 to 84 s |
| bootstrap_sfdr | 20 ps | 50 ps | 71.40 dB against 71.33 dB at tt, 69.87 dB at ff_cold both | 33 to 38 s against about 52 s |
| cdac | 5 ps | 20 ps | gain error the same to 0.0001 %, settling 0.0237 LSB against 0.0239 LSB at ff_cold | 36 to 37 s against about 54 s |

Together they save about 13 CPU minutes of a CI run, 5 of them in the planted fault on the switch, which reruns the bootstrap bench.
In the sign-off run that followed (commit 145b99b) the worst offset change at ss_cold read 2.5 mV against 2.45 mV, one step of the bench's 0.05 mV resolution; the other corners read as before.
That run took 34 min 41 s and 224 CPU minutes, because every channel bench, and the comparator bench, which did not change, took 15 to 30 % more CPU time than an hour before. Shortening the channel runs without loosening their accuracy is still open.


## Mirror and production codes in channel_dc

The run of 145b99b was over the 30 minutes. Its channel runs each spent about 70 ns in reset and 8 DC conversions before any mirror or added code was tested, in benches of their own, and its run without mismatch at every corner tested the single-bit codes, which no row read there.

Fix, with no change to any time step or tolerance:

- The run of channel_dc without mismatch, which the row agreement needs at every corner, tests the mirror codes after its 16 DC conversions (row mirror_codes), using the offset of those 16.
- The two mismatch runs at tt test the six added production codes after the single-bit codes (row test_codes_errors, now on two seeds).
- channel_mirror and channel_codes are gone. Over the four corners that saves about 100 simulated frames, some 25 CPU minutes.
- The trip-point searches of comparator_offset and of the model's comparator deck start from a range about the trip point at the first common mode. The resolution is unchanged, and a trip point at either end of its range fails the run.
- The model's DAC deck skips the first Newton run of its 15 operating points, which never converged there, and prints the same values in half the time.

`signoff sim signoff/wica.toml channel_dc --corner tt -j 1` then gave the same DC codes and figures on both seeds as the run of 145b99b, with no wrong decision at the mirror codes (run without mismatch) and at the added codes (seed 2; seed 1 ran before they moved there).
The routed controller in d_cosim, which came in the same run, adds about 8 % to each channel run (3.9 against 3.6 CPU minutes for 1.2 us of channel_sine at ss_cold).
The clean-clone run of commit bcd326b took 26 min 45 s and 178 CPU minutes, against 34 min 41 s and 224 CPU minutes before.

## One simulation for channel_dc

Each channel_dc run was two ngspice processes: dc.sp with reset and the 16 DC frames, then test.sp with reset again, a frame that loaded the first scan code and the test-mode frames.
The test inputs needed the offset of the DC frames, which is why the run was split, and the loading frame converted an input of exactly 0 LSB, on the 127/128 transition.

Fix: one process. The deck stops at cycle 1 of the frame after the DC frames, where all 16 DC codes are out, calls channel_dc.py to fit their offset from the waveforms so far, sets two series sources (Vshift_p, Vshift_n) to it with alter, and resumes.
The first code is shifted in during the last DC frame, which reads scan_en only at its cycle 0, so test mode starts with the next frame and every frame of the run is judged.
The run checks that the shift ngspice applied is the one that its own DC codes give.
Every DC code, offset, gain error, code error and test-mode decision stayed the same as with the two processes (design of commit 30633f8, extracted DAC):

| run | before: dc.sp + test.sp | after: one process |
|---|---|---|
| tt, no mismatch | 3.70 + 2.50 CPU min, 77130 time points | 5.92 CPU min, 72668 time points |
| ss_cold, no mismatch | 3.68 + 2.65 CPU min, 76890 time points | 6.13 CPU min, 72479 time points |
| ss_cold, seed 1 | 3.93 + 2.97 CPU min, 80371 time points | 6.38 CPU min, 75755 time points |
| ss_cold, seed 2 | 3.62 + 2.95 CPU min, 80383 time points | 6.32 CPU min, 75840 time points |
| whole bench at ss_cold, 3 runs with the model's block decks | 1218.5 s user | 1152.1 s user |

The CPU minutes are `ps` samples every 5 s (the last seconds of a process are not counted), and the user times are from `/usr/bin/time -v signoff sim signoff/wica.toml channel_dc --corner ss_cold -j 1`, with a second simulation running beside it.
A run takes 5.7 % fewer time points, and about 5 % less CPU time, which is within the spread between two runs of the same bench on this machine.
The mismatch runs at tt, which test 14 codes, took 3.50 + 4.82 and 3.50 + 4.80 CPU min before and 7.95 and 8.02 CPU min after, with the same codes and decisions on both seeds (1009 s user for the two seeds before, 1320 s for the whole bench with its run without mismatch after, which took 5.67 CPU min).
On the design of commit f883097 (the route estimate, no C0b), channel_sine at ss_cold gave the same SNDR (50.796 dB) and power (32.46 uW) as before, in 7.42 CPU min, and channel_ripple 3.83 CPU min.

The other channel benches are unchanged: channel_sine took 7.67 and 7.42 CPU min at tt and ss_cold, channel_ripple 3.88 and 4.50 CPU min (`ps` samples of `signoff sim signoff/wica.toml BENCH --corner CORNER -j 1`, commit 30633f8).
channel_sine's last frame starts to convert its first input again, and channel_ripple converts a 17th frame at a code centre; cutting both would save about 1 % and 6 % of their time.

Still open: a longer time step. 16 % of the time points of a DC run sit at the 100 ps maximum step, about 40 % of the simulated time, but the d_cosim output delay (150 ps) must stay well above that step, and a longer delay moves every control and comparator clock.
The saved vectors are those that the measurements read.

## With the drawn comparator and switches

With the DAC, the switches and the comparator all extracted, the clean-clone run of commit a74ff38 took 28 min 24 s of wall time and 180 CPU minutes, and the channel benches 130 CPU minutes over the four corners (`ps` samples, the README's CPU table).
channel_sine took 7.5 and 8.0 CPU minutes at tt and ss_cold, as on the schematic blocks, so the extracted blocks' wiring capacitors cost little.

## Conversion on request

The first clean-clone run with the request input, of commit 492b076, took 37 min 20 s of wall time and 204 CPU minutes (user 11975 s, system 134 s), over the 30 minutes.

- channel_dc's run without mismatch converted 8 DC inputs on request after parked gaps within its one simulation, which took it from about 6.5 to 9.5 CPU minutes at each corner. The sign-off starts its benches in the order of their rows, and these four runs, which agreement and mirror_codes ask for, started about 15 minutes into the rows, so they ended them.
- channel_rate's rows came last in the configuration, so its 3.5 CPU-minute run started last and ran alone.
- The planted faults took 9 min 40 s after the rows. A fault's run signs off its one row with one job, and cdac_half_order runs the model at 4 corners and 8 seeds, 32 runs of 13 to 28 s one after another. In each, the model's three block decks ran one after another, and the DAC deck alone took 15 to 19 s at tt (16 operating points, each by gmin stepping) against about 3 s at the other corners.

Fix, with no change to a time step, a tolerance, a row, a corner or a seed:

- The frames on request are a simulation of their own, started beside the run without mismatch: reset, one free-running frame, then the 8 frames on request. `signoff sim signoff/wica.toml channel_dc --corner ss_cold --samples 0` took 6 min 31 s of wall time against 9 min 5 s, and 555 s of user time against 540 s.
- The model's decks run at once, and the DAC deck's sweep is two processes (`ngspice -D upper_halves` for controls 13 to 7, `-D lower_halves` for the rest, the plate capacitance and the coupling). At tt, sample 1, both parts printed exactly the values of the whole deck, and two tt samples of the model bench took 18.9 s against 50.7 s with one job.
- channel_rate's rows stand first among the project's own rows.

The clean-clone run of commit 380e23a then took 29 min 43 s and 205 CPU minutes (user 12158 s, system 132 s): 23.5 minutes of rows and 4.2 of planted faults in the sign-off of wica, and about 2 minutes of build and block sign-offs before it.
That is within the 30 minutes by only 17 s, and the channel runs have varied by up to 30 % from one run to the next on this machine.

The next run, of commit 351c3ba, with the unit tests and rule scripts beside the flow, took 30 min 27 s: its channel runs took 102 CPU minutes in channel_dc against 95, on the same design.
The model's comparator deck then became two processes as well (`-D offset_search`, `-D noise_estimate`, the same trip points and noise at ss_cold, sample 1), which took a model run at ss_cold from about 6.5 s to 4.9 s, so the fault cdac_half_order now ends with bootstrap_switch_width (3.5 minutes each).
The clean-clone run of commit 945655e took 28 min 48 s and 203 CPU minutes: 23.2 minutes of rows and 3.6 of planted faults, with every figure as in the run of 380e23a.
The margin to 30 minutes is still about one run-to-run spread, and a shorter channel run without a looser time step is still open.

