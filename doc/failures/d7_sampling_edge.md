# D7 comparator clock rose with the sampling edge

In the first channel, sample fell and the D7 comparator clock rose on the same rising clock edge, the one that starts cycle 3. In channel_sine at ss_cold the comparator clock crossed half supply 3 ps before sample did, and the switch's gate fell below the top plate plus a threshold 135 to 150 ps later (design review, Review of the first channel, CR2). A large-input D7 resolves 220 to 280 ps after the edge, so the comparator integrated an input that was still tracking, and the later bits can't correct a wrong D7.

Cause: both registers (fire_d7 and sample) were clocked by the same edge, with nothing to hold the comparator clock back until the switch is open.

Fix: sample is now a falling-edge register. It rises in the second half of the parked cycle and falls in the second half of cycle 2, so tracking still lasts three cycles and D7 keeps the whole of cycle 3. The register also starts the frame, so scan_en is read at that falling edge. The channel_sine row d7_clock_delay (at least 300 ps at every corner) measures the time from sample falling at the switch to comp_clk rising at the comparator.

Figures after the fix, schematic DAC, from `signoff sim signoff/wica.toml channel_sine --corner tt,ss_cold -j 2` and the same command with `--corner ff_cold`:

| corner | d7_clock_delay_ps | decision_margin_ns | sndr_db |
|---|---|---|---|
| tt | 4154 | 2.83 | 50.2 |
| ss_cold | 4149 | 2.49 | 49.5 |
| ff_cold | 4159 | 3.42 | 47.6 |

The sign-off run of the first channel had read 48.07 dB at tt, 48.84 dB at ss_cold and 50.39 dB at ff_cold. With the switch opening half a cycle earlier, ff_cold reads 47.63 dB (`--corner ff_cold`, same bench). Moves of this size are expected from the 32-point record alone. An ideal quantizer sampling the same sine of 113.6 LSB amplitude at the bench's instants gives 47.4 to 53.7 dB as the first instant moves from 86 to 94.5 ns, and the residuals of a three-parameter sine fit to the codes stay within 0.8 LSB at all three corners.
