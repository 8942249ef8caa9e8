# Model ramp and noise transient with the drawn comparator

With the comparator drawn and extracted, a clean-clone sign-off run of commit 09a7326 gave no value for the model rows at mismatch sample 5 of every corner, and channel_dc at ss_cold stopped in the model's comparator deck.

- The ramp ran 2 LSB past each end of full scale. The extracted comparator draws its mismatch finger by finger, and sample 5 now has an offset of -17.9 to -18.7 mV (2.7 LSB), so the ramp never reached code 0 and the code density could not be taken.
- The noise estimate of the model's comparator deck times the integration from the clock to sa_n falling by 0.3 V in a 2 ns transient. At ss_cold and 0.55 V, with the larger first-inverter PMOS on sa, sa_n took longer than that, the measurement failed and the deck stopped.

Fix: the ramp overdrives each end by 8 LSB, and the deck's transient runs for 6 ns, as the comparator's own noise bench does.
`signoff sim signoff/wica.toml model --corner tt --samples 8 -j 4` then gave model_dnl 0.341 LSB worst and no missing code, and `--corner ss_cold --samples 0` ran the deck through (schematic decoupling and buffers, extracted DAC, switch and comparator).
