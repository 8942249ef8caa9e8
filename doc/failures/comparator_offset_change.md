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

## Attempt 4 at every corner

The offset bench now precedes each measured decision with one of the other sign, so a latch that keeps its previous state would move the trip point found.
It gives the same worst seed at tt as the bench that repeated one input (2.9 mV), so the StrongARM shows no such hysteresis.
Worst of 8 seeds, `signoff sim signoff/wica.toml comparator_offset --corner CORNER`, schematic:

| corner | worst offset change | seeds over 2.1 mV |
|---|---|---|
| tt | 2.9 mV | 3 |
| ss_cold | 2.85 mV | 3 |
| ss_hot | 3.9 mV | 3 |
| ff_cold | 2.7 mV | 1 |

## Further attempts

Each starts from attempt 4. The offset change is the worst of 8 seeds at tt, and the decision time at 0.66 V comes from the comparator bench at ss_cold (limit 1.5 ns, 1.472 ns now).

| attempt | change | worst offset change | decision at 0.66 V, ss_cold |
|---|---|---|---|
| 8 | tail 0.4u | 2.65 mV | 1.576 ns |
| 9 | latch NMOS 2u/0.39u | 2.85 mV | 1.528 ns |
| 10 | latch PMOS 2u/0.39u | 3.25 mV | 1.575 ns |
| 11 | pair 2.5u/0.13u (input capacitance 4.84 fF at tt) | 2.8 mV | 1.364 ns |
| 12 | pair 2.5u/0.13u and tail 0.4u, kept for the noise row | 2.5 mV | 1.468 ns |

Attempt 12 is the present circuit, because it meets the noise row at every corner and the decision rows.
Its offset change, worst of 8 seeds (`signoff sim signoff/wica.toml comparator_offset --corner CORNER`, schematic):

| corner | worst offset change |
|---|---|
| tt | 2.5 mV |
| ss_hot | 3.4 mV |
| ss_cold | 2.45 mV (2.5 mV with the bench's 50 ps step, sign-off run of commit 145b99b) |
| ff_cold | 2.1 mV, met |

The row stands unmet on the pending list with these figures (met only at ff_cold, with no margin). The next StrongARM step is a larger pair with a shorter evaluation of the pair's drains, traded against the 6 fF input budget.

## Drawn comparator

The drawn comparator (pair in two fingers a device, common-centroid, with the present sizes) was simulated extracted on 8 seeds at ss_hot (`signoff sim signoff/wica.toml comparator_offset --corner ss_hot --samples 8`, extracted layout).
Its offset change is 0.475 to 5.175 mV, with 4 seeds over 2.1 mV, against 3.375 mV worst and 3 seeds over on the schematic.
The offsets themselves spread from -9.8 to 14.7 mV at 0.55 V.
The extracted devices draw their mismatch one finger at a time, so these seeds are not the schematic's, and 8 seeds do not separate the two.
Without mismatch the drawn comparator's offset is at most 0.066 mV at either common mode (see the note on the drawn comparator's systematic offset), so the drawing adds no offset change of its own that the row could see.

With the driver latch and the 0.7u first-inverter PMOS (see the note on the drawn comparator's decision time), the same command gives 0.525 to 3.625 mV, with 1 seed over 2.1 mV (extracted layout).
The offsets spread from -17.9 to 7.5 mV at 0.55 V, so these seeds again draw differently from the earlier ones.
