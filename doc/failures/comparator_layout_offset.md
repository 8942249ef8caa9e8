# Drawn comparator had a systematic offset

The drawn comparator must show at most 0.3 mV of offset without mismatch, at 0.55 V and 0.875 V common mode (row comparator_systematic_offset, deck comparator_systematic).
The first drawing read 0.83 to 2.36 mV (`signoff run signoff/wica_comparator.toml -j 2`, extracted layout, worst at ff_cold).

Cause: di_n carried 0.22 fF more capacitance than di_p.
Most of it (0.19 fF, to vss) came from the dummy gates, which sat beside the di_n strips at both row ends, because each side of the pair was one island (di_n, A, tail, B, di_p).
The rest came from di_n's bus on the track nearer the latch.
The offset follows the imbalance at about 12 to 14 mV per fF, so the two nets must agree within about 0.02 fF.

## Attempts

| attempt | change | offset, worst of four corners | di_n less di_p |
|---|---|---|---|
| 1 | one island a side, dummy gates beside di_n | 2.36 mV | +0.22 fF |
| 2 | one island a finger, tail strips at the row ends beside the dummies | 0.75 mV | +0.076 fF |
| 3 | buses twisted on the centre line, di_p over a Metal4 bridge | -0.38 mV | -0.028 fF |
| 4 | attempt 3 with the twist mirrored (di_n over the bridge) | 1.04 mV | +0.089 fF |
| 5 | attempt 3 with di_n's bus 0.25 um longer at each end | 0.09 mV | +0.003 fF |

Attempts 3 and 4 show that the bridge itself adds about 0.06 fF to the net that takes it.
Every figure comes from the same command, extracted layout.

## Fix

Every finger of the pair is an island of its own (tail, B, di_p and di_n, A, tail from the centre outward), so the dummy gates face tail strips.
Each side's own di runs on the upper bus track, the buses swap on the centre line, and di_n's bus runs further out at both ends to balance the Metal4 bridge of di_p.
The length of that trim is set from extraction.
After the inputs moved to poly bars and the latch moved inward, the trim went from 0.25 um to 0.45 um a side (0.33 to 0.36 mV at 0.25 um, 0.38 to 0.55 mV at 0.7 um).
The present layout reads 0.053 mV at tt, 0.028 mV at ss_cold, 0.041 mV at ss_hot and 0.066 mV at ff_cold, and the block signs off.
