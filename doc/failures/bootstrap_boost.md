# Bootstrap capacitor too small for the switch resistance

The first sampling switch had a bootstrap capacitor of 8 x 8 um (about 97 fF), near four times the gate load that the plan named.
At ss_cold the gate boost reached only 0.82 V, and the on-resistance at 1.05 V input was 439 ohm against the 250 ohm budget (bootstrap bench, schematic, ss_cold).

Cause: the boosted node carries about 31 fF (switch gate and the devices hung on it), so charge sharing cost a quarter of vdd, and the body effect at high input took more.

Fix: a 16 x 16 um cap_cmim (0.39 pF, about 12 times the boosted node). The boost is now 1.0 V at 1.08 V supply, and the worst on-resistance is 174 ohm at ss_hot (schematic, `signoff sim signoff/wica.toml bootstrap --corner ss_hot`), 118 ohm at tt in the run of `signoff run signoff/wica.toml` that the README reports.
