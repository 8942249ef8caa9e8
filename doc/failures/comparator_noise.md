# Comparator noise above its budget

The comparator's input-referred noise must stay within 0.6 mV rms, a .noise estimate (see the comparator_noise deck for how the integration phase is held).
The StrongARM as first drawn (tail 0.5u, pair 2u/0.13u, latch 2u/0.26u) gave the following, worst over 0.55, 0.66 and 0.875 V common mode (`signoff sim signoff/wica.toml comparator_noise --corner CORNER`, schematic):

| corner | noise |
|---|---|
| tt | 0.615 mV |
| ss_cold | 0.473 mV |
| ss_hot | 0.678 mV |
| ff_cold | 0.566 mV |

Cause: the estimate falls with the pair's gm and with the integration time, and both were set by the offset-change row and the decision-time rows first.
A smaller tail integrates longer but slows the decision at 0.66 V, which has 28 ps to spare at ss_cold (1.472 ns against 1.5 ns).
A wider pair adds input capacitance, which counts in the DAC's top-plate parasitic that the C0b trim is cut for.

## Attempts

Each attempt changes one thing in the present circuit and is read with the comparator_noise deck at tt and ss_hot, with the decision time at 0.66 V from the comparator deck at ss_cold.

| attempt | change | noise tt | noise ss_hot | decision at 0.66 V, ss_cold |
|---|---|---|---|---|
| 1 | tail 0.4u | 0.587 mV | 0.634 mV | 1.576 ns |
| 2 | latch NMOS 2u/0.39u | 0.611 mV | 0.678 mV | 1.528 ns |
| 3 | latch PMOS 2u/0.39u | 0.606 mV | 0.668 mV | 1.575 ns |
| 4 | pair 2.5u/0.13u (input capacitance 4.84 fF at tt) | 0.564 mV | 0.643 mV | 1.364 ns |
| 5 | pair 2.5u/0.13u and tail 0.4u (the present circuit) | 0.536 mV | 0.596 mV | 1.468 ns |

The same circuits are the further attempts on the offset change, whose figures are in the note on that row.

## Fix

Attempt 5 is the present circuit. The wider pair raises gm and speeds the decision, which pays for the smaller tail's longer integration.
The noise row is met at every corner (`signoff sim signoff/wica.toml comparator_noise --corner CORNER`, schematic):

| corner | noise |
|---|---|
| tt | 0.536 mV |
| ss_cold | 0.415 mV |
| ss_hot | 0.596 mV |
| ff_cold | 0.496 mV |

The price is input capacitance. The comparator now adds 4.84 fF to each top plate at tt, where it added 3.87 fF, and the C0b trim of the DAC was cut with the old figure.
