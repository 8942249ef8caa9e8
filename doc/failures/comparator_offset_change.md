# Comparator offset moves with common mode

The StrongARM's offset must move by at most 2.1 mV (0.3 LSB) between the D7 common mode (0.55 V) and the later ones (0.875 V) on every one of 8 seeds.
The first sizing (tail 4u, cross-coupled devices 1u/0.13u) moved it by up to 10.5 mV at ss_cold (comparator_offset bench, 8 seeds, schematic).

Cause: at 0.875 V the pair's drains must fall about 0.5 V before the cross-coupled NMOS conduct, which pushes the pair into triode. The latch mismatch then reaches the input with little gain in front of it. Splitting the mismatch by device group showed a sigma of 6.6 mV for the latch against about 1.5 mV for the pair.

Attempts, worst seed of 8 at ss_cold unless stated:

| attempt | change | worst offset change |
|---|---|---|
| 1 | tail 4u, latch 1u/0.13u | 10.5 mV |
| 2 | tail 1u | 6.95 mV |
| 3 | tail 0.5u | 5.15 mV |
| 4 | tail 0.5u, latch 2u/0.26u (the present circuit) | 2.85 mV at ss_cold, 2.7 mV at ff_cold, 2.9 mV at tt |
| 5 | attempt 4 with the pair at L = 0.18u | 3.5 mV |
| 6 | attempt 4 with latch 3u/0.26u | 2.6 mV, but 1.78 ns at 0.66 V (limit 1.5 ns) |
| 7 | attempt 4 with the pair at 3u/0.13u | 2.6 mV, 5.7 fF input capacitance |

A double-tail comparator (a preamplifier integrating onto its drain nodes, then a separate latch) met the row with 1.2 mV worst at ss_cold and 0.8 mV at tt, with 12.5 uW at tt.
It is not used, because the specification names a StrongARM comparator.

The row stands unmet on the pending list with its best figure. The next StrongARM step is a larger pair with a shorter evaluation of the pair's drains, traded against the 6 fF input budget.
