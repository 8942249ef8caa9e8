# Channel benches too slow for CI

A 1 us slice of the channel with a 20 ps time step and reltol=1e-4 had not finished after 16 CPU minutes at tt, where the plan assumed one CPU minute a microsecond.

Cause: the XSPICE devices force trtol to 1, so the step is set by the local error at every edge. The maximum step and the tight reltol added to that, and the decoupling cells and output buffers added device evaluations that the function does not need.

Fix: a 100 ps maximum step with reltol=2e-3 (the codes of the 32-conversion sine were the same as with 1e-3), one MOS device a decoupling unit in place of four, and no kit buffer on dout, dout_valid and scan_out, which leave the channel for logic. The measured rate is in the README.

## Extracted DAC and corners

With the drawn DAC extracted, the mismatch samples and every row at four corners, one clean-clone CI run took 30 min 39 s of wall time and 210 CPU minutes on 8 cores, over the 25 minutes planned. The channel benches were 180 of those CPU minutes (channel_sine 8.4 CPU minutes at tt, channel_dc 8 to 9 a run, from `ps` samples of that run).

Cause: XSPICE sets the truncation-error tolerance trtol to 1 whenever a code model is in the circuit, so every channel run took about 74,000 time points for 3.3 us. KLU in place of SPARSE gave no gain (440.7 against 439.4 CPU s for the sine deck at tt).

Fix: the channel rig sets xtrtol=7, the usual SPICE value. Run alone at tt, the sine deck took 217 CPU s against 439 (xtrtol=3 took 295). The 32 codes were the same, the SNDR the same 48.11 dB, and the decision margin read 3.26 ns against 3.15 ns (3.21 ns with xtrtol=3).
