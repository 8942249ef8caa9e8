# Channel operating point failed

The first channel run stopped before time zero: gmin and source stepping failed, and every node went to NaN (channel_sine deck, tt, schematic).

Cause: two things together. The controller's outputs are unknown until its reset acts, so the bridges drove the kit buffers at mid-supply, and in hold the top plates and the bootstrap nodes have no DC path. Either the comparator or the switches alone converged.

Fix: the bridges to the analog side put an unknown logic level out as 0 V, so the channel starts in hold with defined controls, and the channel decks give every node 1e12 ohm to ground (rshunt). That leaks 1 pA, under 0.1 uV on a top plate over a conversion.
