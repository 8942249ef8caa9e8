# Comparator input capacitance read too high at ss_cold

At ss_cold the comparator bench read 16.4 fF on the winning input at 0.55 V common mode, against 6 fF, while the losing input read 3.5 fF and every window at 0.66 V and 0.875 V read 3.6 to 3.8 fF (`signoff sim signoff/wica.toml comparator --corner ss_cold`, schematic).

Cause: the bench, not the circuit.
The bench takes the input capacitance as the charge that flows into the input in a 1 ns window around a 10 mV step, divided by the step.
That charge also holds whatever the comparator moves through its gates on its own in the window.
At 0.55 V and ss_cold the decision takes 3.9 ns, and with the 0.1 pF test load the pair's drains are still moving 5.7 ns after clk rises, when the window opens.
That brought 0.12 fC into the winning input with no step at all.

Fix: every window is integrated twice, once with the step and once without it, and only the difference counts.
The circuit was not changed for this row.

| corner | 0.55 V winning | 0.55 V losing | 0.66 V | 0.875 V | reset | row figure |
|---|---|---|---|---|---|---|
| tt | 3.50 fF | 3.49 fF | 3.70 fF | 3.87 fF | 2.12 fF | 3.87 fF |
| ss_cold | 4.67 fF | 3.17 fF | 3.61 fF | 3.80 fF | 2.11 fF | 4.67 fF |
| ss_hot | 3.29 fF | 3.28 fF | 3.53 fF | 3.72 fF | 2.10 fF | 3.72 fF |
| ff_cold | 3.76 fF | 3.75 fF | 3.92 fF | 4.06 fF | 2.15 fF | 4.06 fF |

The figures come from `signoff sim signoff/wica.toml comparator --corner CORNER` on the schematic, with the pair at 2u and the tail at 0.5u.
Since then the pair was widened to 2.5u for the noise row (see the note on the comparator noise), and the row figure is now 4.84 fF at tt, 4.75 fF at ss_cold, 4.64 fF at ss_hot and 5.07 fF at ff_cold, from the same command.
The winning input at 0.55 V and ss_cold still reads 1 fF above the others, with the comparator in a different state late in a slow decision, and it lies within the 6 fF row.

The reset-phase figure fell from about 3.4 fF to 2.1 fF with the fix, which shows that the old reset windows also held charge that the step did not cause.
