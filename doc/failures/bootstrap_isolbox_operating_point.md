# Operating point of the bootstrap bench with the kit's well junctions

Once the switch was drawn, its p-wells became ports, and every bench that holds it adds the kit's isolbox for each ring (12.34 x 8.10 um on cbot, 6.70 x 6.10 um on mid).
The bootstrap bench then found no operating point at ff_cold: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with nan on every supply node (`signoff sim signoff/wica.toml bootstrap --corner ff_cold`, extracted switch, shunt of 1 Tohm).
The same bench converged at ss_hot and ss_cold, and bootstrap_sfdr, which has no shunt at all, converged at ss_cold, tt and ff_cold.

## Attempts

One-off copies of the deck that signoff wrote for ff_cold, cut to 2 ns, run with signoff's start-up file:

| change | operating point |
|---|---|
| none (shunt 1 Tohm, noopiter) | failed |
| without noopiter | failed |
| gminsteps=200 srcsteps=200 | failed |
| itl1=1000 itl6=1000 | failed |
| shunt 100 Gohm | converged by dynamic gmin stepping |
| shunt 10 Gohm | converged by dynamic gmin stepping |

## Fix

The bench's shunt is now 100 Gohm, an operating-point option that leaves the devices as the kit has them.
On the hold capacitor it draws at most 6 pA, which moves the droop over a hold by less than 0.2 uV and the hold capacitance by less than 0.01 fF.
With it the bench converges at ss_hot, ss_cold and ff_cold. Against 1 Tohm, the figures at ss_hot and ss_cold move by at most 0.02 ohm, 0.0003 fF, 1.2 mV of first boost and 4.2 mV of stress (1.160 to 1.164 V at ss_cold).

## The model's switch deck

The model's switch deck (model_bootstrap, no shunt) then found no operating point at ss_cold for mismatch samples 1, 4, 6 and 7, with the same trouble in the isolbox diode of the well on cbot (clean-clone sign-off runs of commits 09a7326 and 2057b0e, extracted switch).
It takes the same 100 Gohm shunt, and `signoff sim signoff/wica.toml model --corner ss_cold --samples 8 -j 4` then gave a value at every sample (model_sndr 48.54 dB worst, model_dnl 0.380 LSB worst).
