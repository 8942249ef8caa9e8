# Wiring of the first switch drawing

The first drawing of wica_bootstrap took every source, drain and tap up to one Metal3 track a net above the device row, every gate down to a second channel below it, and joined the nets that need both channels by Metal2 columns at the left end of the cell.
It passed DRC and LVS, but `signoff extract signoff/wica_bootstrap.toml wica_bootstrap` gave these wiring loads:

| net | wiring | main neighbours |
|---|---|---|
| gate | 35.2 fF | pgate 11.9 fF, ctop 9.1 fF, sample_b 6.4 fF, upper 3.5 fF |
| ctop | 29.9 fF | gate, vss 7.5 fF, vdd 6.7 fF |
| vout | 2.5 fF | vin 2.2 fF |

The boosted node carries about 31 fF of devices against the 0.39 pF boot capacitor, so 35 fF more on the gate would cost about 6 % of the boost.
The 2.5 fF on vout, added to the 5.24 fF of the devices in hold (schematic, ss_hot), would exceed the 6 fF of bootstrap_output_capacitance.

## Cause

- vout had a column and a track of its own, which ran beside vin's columns and across the other tracks.
- The boosted nets spanned the whole cell twice, because their devices sat at both ends and the columns that join the two channels were at the far left.
- XMupper's gate column ran 7 um beside its two source columns to a track far above.

## Fix

- vout is labelled on XMswitch's drain strip and has no wire of its own. The strip is contacted over its middle 1.5 um only, which shortens the Metal1 beside the two source strips.
- The devices on the boosted nets sit together: the well on mid, then the well on cbot with XMupper, XMfollow, XMbottom and XMswitch, then the n-well on ctop. The columns that join the two channels stand in the gaps next to their devices.
- The tracks nearest the devices are upper, gate and ctop, and the track pitch is 0.9 um.

The extracted wiring is now 10.4 fF on gate, 13.5 fF on ctop and 0.39 fF on vout (0.33 fF of it to vin).
The switch then reads 148.7 ohm, 5.57 fF, 1.144 V stress and 1.141 V bulk at ss_hot, 133.6 ohm, 5.54 fF, 1.164 V and 1.147 V at ss_cold, and 79.2 ohm, 5.43 fF, 1.384 V and 1.381 V at ff_cold, against 131.1 ohm, 5.24 fF and 1.363 V worst on the schematic (`signoff sim signoff/wica.toml bootstrap --corner CORNER`, extracted switch).
The held SFDR is 72.5 dB at ss_cold, 68.8 dB at tt and 66.7 dB at ff_cold (`signoff sim signoff/wica.toml bootstrap_sfdr --corner CORNER`, extracted switch), against 69.5 dB at ff_cold on the schematic.
