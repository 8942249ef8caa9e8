# Channel benches too slow for CI

A 1 us slice of the channel with a 20 ps time step and reltol=1e-4 had not finished after 16 CPU minutes at tt, where the plan assumed one CPU minute a microsecond.

Cause: the XSPICE devices force trtol to 1, so the step is set by the local error at every edge. The maximum step and the tight reltol added to that, and the decoupling cells and output buffers added device evaluations that the function does not need.

Fix: a 100 ps maximum step with reltol=2e-3 (the codes of the 32-conversion sine were the same as with 1e-3), one MOS device a decoupling unit in place of four, and no kit buffer on dout, dout_valid and scan_out, which leave the channel for logic. The measured rate is in the README.
