# Routed controller power above 150 µW

The controller is meant to draw at most 150 µW at typical, so that the channel stays well inside its 300 µW limit. Every figure below is the flow bench's power_uw: the routed layout of wica_ctrl (6_final, stock OpenROAD flow on ihp-sg13g2), the kit's typical Liberty (1.20 V, 25 C), the routed SPEF, and the activity of the routed netlist simulated in Icarus with its SDF delays while ctrl_bench converts 128 frames of a -1 dBFS sine at 15/32 of the sample rate. Each was made with `python3 flow/flow.py` (work folder build/flow) on the design state named in the row. The routed netlist passed its own bench (gate_failures = 0) in every row.

| design state | power µW | sequential | combinational | clock tree |
|---|---|---|---|---|
| one gate per capacitor, 9 gates, 54 registers with the DAC states registered, the flow's own clock-tree and repair settings | 594 | 158 | 203 | 234 |
| DAC controls decoded from the decisions and per-capacitor step flags, 4 group gates, comparator clock from a gate on the inverted clock, tree without delay buffers or dummy loads, no buf_8 or buf_16 | 279 | 93 | 115 | 70 |
| D7 step flags registered, a tree on the free clock only | 265 | | | |
| counter in a Gray code, which synthesis recoded as 12 one-hot registers | 275 | | | |
| Gray code kept (fsm_encoding none), no delay cells | 221 | | | |
| no port buffers, reset synchroniser in group 0, three-bit state decodes | 217 | | | |
| counter bits 2 and 3, the mode and the verdict behind the group gates (present design) | 212.9 | 91.4 | 65.2 | 56.2 |
| counter bit 1 in group 1 as well, 8 sinks on the free clock | 215.0 | | | |

The last row was reverted, because the clock-tree step still built a root and two leaf buffers for 8 sinks.

## Causes

- The first gated controller spent 126 µW in six clock buffers that the timing repair had sized up to sg13g2_buf_16. Repair saw comp_clk, which is made from the clock through a gate, as data behind the tree root and sped it up by sizing the root. The tree also carried 3 latency-balancing buffers and 9 dummy loads, and a gated clock of 5 sinks got 2 buffers of its own.
- Repair sized up logic buffers to delay cells (sg13g2_dlygate4sd3_1, 31 µW in one run), although no path needed delay.
- A flip-flop that sees every edge reads about 7.5 µW in this report, and a clock gate about 4 µW, both about twice the figure from the Liberty clock-pin energy alone. The fixed part of the present design is therefore about 90 µW: counter bits 0 and 1, sample, 6 gates and 3 tree buffers.
- The counter bits fan out to every cycle decode, so the fanout repair put buffers on nets that toggle in most cycles (39 sg13g2_buf_1, 16 µW).

## Fixes kept

- The DAC states are no longer registers. Eight code bits, six step flags and the two D7 step flags hold the decisions, and the controls are one gate from them. The registers of a capacitor pair change in three cycles of twelve.
- The clock-tree step builds a tree on the free clock only (`-clk_nets clk`), with no dummy loads and no insertion delay, and each gate drives its at most 8 registers itself. The tree's nets and buffers are dont_touch during repair.
- sg13g2_buf_8, sg13g2_buf_16, sg13g2_inv_8, sg13g2_inv_16 and the delay cells are not used.
- The sequence counter runs in a Gray code, and only bits 0 and 1 see every edge.

## Still open

The present controller reads 212.9 µW routed (sequential 91.4, combinational 65.2, clock tree 56.2), against the 150 µW aim. With power_analog at 34.4 µW the channel reads about 247 µW, inside the 300 µW limit. The next levers are a tree of a single buffer (the tool builds two levels for 8 or 9 sinks), fewer gates on the free clock, and a decode of the counter with fewer loads on its bits.

## Timing of the decoded controls

The first decoded controller missed its DAC output budget by 1.9 ns at the slow corner. The budget was 1.0 ns from the mean clock arrival, and D7's step signals fanned out to all 26 controls through a buffer tree. Registering the two D7 step flags and removing the buffers after the gates brought the routed slack to +0.09 ns with a budget of 1.5 ns. The 1.5 ns holds because the largest DAC step settles to 0.25 LSB in about 2.1 ns (the cdac bench reads 0.024 LSB at 3 ns), which leaves 2.5 ns before the comparator fires half a cycle later.
