# Top-plate wiring of the drawn DAC over its budget

The drawn DAC side carries 13.3 to 14.0 fF from its top plate to nodes that never switch (vss and the trim's bottom plate), against the 4 fF that the gain budget gives the wiring (row cdac_top_wiring, `signoff run signoff/wica_cdac.toml -j 2`, extracted, all four corners).
With the 7 fF of the sampling switch and the comparator, Cp is about 21 fF, more than the 0.85 of a unit (about 16.5 fF) that the trim can absorb, so the trim can't make C0b + Cp one unit.

Cause: most of it is how Magic extracts a MIM.
Magic gives the substrate capacitance of the MIM area, and of TopMetal1 over it, to the top plate, although the Metal5 bottom plate lies between them and the substrate.
The PCell's units alone, with no strap, spine or dummy, already read 8.2 fF to vss (a trial layout of separate units, extracted with `signoff extract signoff/wica_cdac.toml`).
The rest came from the dummy ring on vss beside the array (3.9 fF at 0.3 um) and from TopMetal1 edges over the gaps.

Attempts, each extracted with `signoff extract signoff/wica_cdac.toml`:

| layout | top plate to vss |
|---|---|
| first cut: 0.6 um plate gaps, spine in a 2.3 um centre gap, ring at 0.6 um | 17.6 fF |
| 0.3 um plate gaps, spine over the centre columns | 15.3 fF |
| straps 1.64 um wide (least TopMetal1 width) | 15.7 fF |
| straps 3.36 um wide | 15.2 fF |
| Metal4 patch under every unit (a trial) | no change |
| dummy ring set back by 0.7 um | 13.7 fF |
| dummy ring set back by 2.0 um (kept) | 12.2 fF |
| straps run past the end plates to balance C6a and C6b (kept) | 12.8 fF |

Fix so far: the trim is cut to the smallest MIM the rules allow (1.15 um), and the gain error then holds at every corner (extracted, `signoff sim signoff/wica.toml cdac --corner CORNER -j 1`):

| corner | cdac_gain_error | cdac_settling |
|---|---|---|
| tt | -0.150 % | 0.013 LSB |
| ss_cold | -0.080 % | 0.006 LSB |
| ss_hot | -0.078 % | 0.001 LSB |
| ff_cold | -0.238 % | 0.024 LSB |

The trim has no range left, so a later rise in Cp (comparator or switch) can only be met in the layout.

## How much of it is the extraction

We drew small arrays of the DAC's unit (3.5 um MIM at a 5 um pitch) on one continuous Metal5 plate, which shields all of the substrate under them, with a TopMetal1 pad a unit joined by straps, and extracted them with `signoff extract` (`make mim_extraction`, benches/mim_extraction.py, extracted layout):

| cell | units | top plate to substrate |
|---|---|---|
| one unit | 1 | 0.361 fF |
| its TopMetal1 pad alone over a Metal5 plate | 0 | 0.347 fF |
| 3 x 3 array | 9 | 1.837 fF |
| 6 x 6 array | 36 | 4.453 fF |
| 10 x 10 array | 100 | 8.686 fF |

A line a n + b n^2 through the three arrays gives a = 0.53 fF per unit of side and b = 34 aF per unit (with a constant term as well, 0.63 fF and 27 aF).
The MIM area itself adds only 14 aF to a lone unit.
Only the share that grows with the area is an artefact of the extraction, because the continuous plate leaves no field line from the top plate to the substrate: 27 to 34 aF a unit, about 3.5 to 4.4 fF for the 128 units of a DAC side.
The rest of the 13.97 fF, about 10 fF, is fringe at the array's edge and through the 0.3 um gaps between the units' plates, which reaches vss in silicon too.
So the row is missed by the drawing even without the tool's share, and its limit stands.

## Route to the switch and the comparator

The top plate's route from the DAC's spine to the switch and the comparator is in no layout until the channel is drawn, so it is estimated in wica_top_route (2 fF a side, 18 um of TopMetal2 between two sides stacked as mirror images) and placed on both top plates in the channel, the cdac bench and the model's DAC deck.
With the trim still in place, those 2 fF would move cdac_gain_error at ff_cold by about 0.09 %, to about -0.35 %, past its limit.

Fix: C0b is dropped, so the top plate's parasitic alone terminates the array. Its site keeps the unit plate and the driver, held at vss by ctl0, so that it shields like every other site.
`signoff sim signoff/wica.toml cdac --corner ff_cold,ss_cold,tt,ss_hot -j 1`, extracted DAC, schematic switch and comparator:

| corner | with C0b, no route (commit 30633f8) | no C0b, 2 fF route (commit 0040ba7) | cdac_settling (0040ba7) |
|---|---|---|---|
| tt | -0.171 % | -0.167 % | 0.013 LSB |
| ss_cold | -0.096 % | -0.085 % | 0.008 LSB |
| ss_hot | -0.097 % | -0.086 % | 0.001 LSB |
| ff_cold | -0.261 % | -0.265 % | 0.024 LSB |

`signoff run signoff/wica_cdac.toml -j 1` on commit 0040ba7 gave no DRC error, an LVS match, 13.99 to 14.03 fF on cdac_top_wiring and the planted plate-gap fault caught.

The row holds, but with 0.035 % to spare at ff_cold, not the 0.1 % that the drawn switch and comparator need, which will add a few fF of their own wiring.
At ff_cold the top plate carries 1.34 units (22.8 fF against a 17.0 fF unit), and every further fF costs 0.046 %.
Within 0.2 % the top plate may carry 1.26 units, so with 3 fF more from the drawn blocks the unit must reach about 20.5 fF at ff_cold (a side of about 3.9 um), or the DAC's own 14 fF of wiring must shrink by about 4.4 fF.
The next section takes the larger unit.

## Larger unit

With the drawn switch and comparator in the cdac bench as well, the gain error at ff_cold read -0.2895 % (`signoff sim signoff/wica.toml cdac --corner ff_cold`, extracted DAC, switch and comparator, 3.5 um units), 0.01 % inside its limit.
The top plate then carried about 23.3 fF at ff_cold against a unit of 17.0 fF.
The gain error is about -(Cp - Cu)/(128 Cu), and the passives' corners alone move Cu by ±10 %, which spreads it by about 0.2 % between ff_cold and the slow corners, so the only way to centre it is a unit that matches Cp at typical.

Fix: the unit is a 3.8 um square (22.3 fF at typical, 2.85 pF a side) on a 5.3 um pitch, with the drivers unchanged.
The clean-clone sign-off run of commit 2057b0e gave (extracted DAC, switch and comparator):

| corner | cdac_gain_error | cdac_settling |
|---|---|---|
| tt | -0.091 % | 0.008 LSB |
| ss_cold | -0.015 % | 0.016 LSB |
| ss_hot | -0.018 % | 0.006 LSB |
| ff_cold | -0.181 % | 0.021 LSB |

The larger array also raises power_analog by about 4 uW and the top-plate wiring of the side to 15.25 to 15.29 fF (row cdac_top_wiring, `signoff run signoff/wica_cdac.toml`), because the array's edge is longer.
The switch's benches load it with 2.85 pF in place of 2.42 pF.
