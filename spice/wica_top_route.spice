.subckt wica_top_route top vss
* Estimate until the channel is drawn. The two DAC sides are stacked as mirror images with their
* free edges facing, and the switches and the comparator sit on the line between them. Each top
* plate then leaves its spine on TopMetal2, 2 um wide and about 18 um long (8 um over the dummy
* ring, 10 um into the strip): 1.2 fF of fringe and area to the substrate by the kit's extraction
* rules, 0.3 fF over the ring's Metal5 and TopMetal1, and about 0.3 fF for the via stacks down to
* the comparator gates and the switch. Its resistance, under 1 ohm, is left out.
Cest_route top vss 2f
.ends wica_top_route
