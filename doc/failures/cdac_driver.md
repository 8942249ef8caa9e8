# DAC drivers too slow at ss_cold

The first drivers of C6 (NMOS 2.4 um, PMOS 6 um) gave a 10 to 90 % rise of 1.4 ns on the bottom plate at ss_cold, a time constant of 0.65 ns against the 0.3 ns budget (a one-off deck, schematic).

Cause: the PMOS has only vref (0.9 V) of gate drive, about 0.4 V over its threshold at ss_cold.

Fix: about 0.1 um of NMOS and 0.4 um of PMOS a unit (C6: 3.2 um and 12.8 um in four fingers). The time constant is now 0.32 ns at ss_cold in the same deck, and the largest step is within 0.02 LSB of its final value 3 ns after it starts (cdac bench, tt).
