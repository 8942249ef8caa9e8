# Sampling switch added too much capacitance to the top plate

A 10 um switch gave 6.5 fF on vout in hold at tt and ss_cold (bootstrap bench, schematic), against the 6 fF that the top-plate budget allows.

Cause: overlap and drain junction grow with width, and a single finger puts the whole drain on vout.

Fix: 8 um in two fingers with vout on the shared inner drain. The switch now adds 5.2 fF, and the on-resistance stays within its budget at every corner.
