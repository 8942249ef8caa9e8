# Routed controller power above 150 µW

The controller is meant to draw at most 150 µW at typical when it converts without a break, so that the channel stays well inside its 300 µW limit. Every figure below is the flow bench's power_uw: the routed layout of wica_ctrl (6_final, stock OpenROAD flow on ihp-sg13g2), the kit's typical Liberty (1.20 V, 25 C), the routed SPEF, and the activity of the routed netlist simulated in Icarus with its SDF delays while ctrl_bench converts 128 frames of a -1 dBFS sine at 15/32 of the sample rate, with request held high. Each was made with `python3 flow/flow.py` (work folder build/flow) on the design state named in the row. The routed netlist passed its own bench (gate_failures = 0) in every row.

| design state | power µW | sequential | combinational | clock tree |
|---|---|---|---|---|
| one gate per capacitor, 9 gates, 54 registers with the DAC states registered, the flow's own clock-tree and repair settings | 594 | 158 | 203 | 234 |
| DAC controls decoded from the decisions and per-capacitor step flags, 4 group gates, comparator clock from a gate on the inverted clock, tree without delay buffers or dummy loads, no buf_8 or buf_16 | 279 | 93 | 115 | 70 |
| D7 step flags registered, a tree on the free clock only | 265 | | | |
| counter in a Gray code, which synthesis recoded as 12 one-hot registers | 275 | | | |
| Gray code kept (fsm_encoding none), no delay cells | 221 | | | |
| no port buffers, reset synchroniser in group 0, three-bit state decodes | 217 | | | |
| counter bits 2 and 3, the mode and the verdict behind the group gates | 212.9 | 91.4 | 65.2 | 56.2 |
| counter bit 1 in group 1 as well, 8 sinks on the free clock | 215.0 | | | |
| request input (commit a8d8a30) | 210.6 | | | |
| core gate under the free clock for the parked state, fire gate on the inverted core clock, comp_clk masked by reset, tree of a root and two leaf buffers | 220.2 | 91.1 | 69.5 | 59.7 |
| leaf buffers removed after the tree step, one sg13g2_buf_2 on the free clock (commit d37867d) | 212.4 | 90.9 | 68.5 | 53.0 |
| fire_d7 on the core clock for the D7 timing, scan gate below group 0 (present design, commit 592a0b4) | 212.7 | 95.1 | 67.1 | 50.4 |

The row with counter bit 1 in group 1 was reverted, because the clock-tree step still built a root and two leaf buffers for 8 sinks.

## On-demand conversion

Since commit a8d8a30 the sequencer starts each frame with request, read at the falling edge of the parked cycle. The core gate (sg13g2_lgcp_1) shuts once the channel is parked with dout_valid low, so only sample, the core gate and the tree's one buffer see the free clock. Counter bits 0 and 1, fire_d7, the four group gates and the fire gate sit below it, and the scan gate below group 0. The flow bench runs the routed netlist on four workloads of ctrl_bench, each with its own activity file: request held high, a request every 24 cycles (5 MS/s), every 120 cycles (1 MS/s), and request low for 3000 cycles after reset. The three converting runs count 128 frames each.

| workload | figure | power µW | sequential | combinational | clock tree |
|---|---|---|---|---|---|
| 10 MS/s, request held high | power_uw | 212.7 | 95.1 | 67.1 | 50.4 |
| 5 MS/s | power_5msps_uw | 115.3 | 51.1 | 33.6 | 30.6 |
| 1 MS/s | power_1msps_uw | 34.2 | 15.2 | 6.7 | 12.2 |
| parked, clock running | idle_power_uw | 13.9 | 6.4 | 0.03 | 7.5 |

All four figures are from `python3 flow/flow.py` on commit 592a0b4, routed layout, typical Liberty. When parked, the sample register draws 6.4 µW, the tree buffer 4.3 µW, the core gate 1.9 µW and the inverter that clocks sample 1.0 µW, and nothing else toggles. Each MS/s adds about 20 µW.

## Causes

- The first gated controller spent 126 µW in six clock buffers that the timing repair had sized up to sg13g2_buf_16. Repair saw comp_clk, which is made from the clock through a gate, as data behind the tree root and sped it up by sizing the root. The tree also carried 3 latency-balancing buffers and 9 dummy loads, and a gated clock of 5 sinks got 2 buffers of its own.
- Repair sized up logic buffers to delay cells (sg13g2_dlygate4sd3_1, 31 µW in one run), although no path needed delay.
- A flip-flop that sees every edge reads about 7.5 µW in this report, and a clock gate about 4 µW, both about twice the figure from the Liberty clock-pin energy alone. The fixed part of the design before the core gate was therefore about 90 µW: counter bits 0 and 1, sample, 6 gates and 3 tree buffers.
- The counter bits fan out to every cycle decode, so the fanout repair put buffers on nets that toggle in most cycles (39 sg13g2_buf_1, 16 µW).

## Fixes kept

- The DAC states are no longer registers. Eight code bits, six step flags and the two D7 step flags hold the decisions, and the controls are one gate from them. The registers of a capacitor pair change in three cycles of twelve.
- The clock-tree step builds a tree on the free clock only (`-clk_nets clk`), with no dummy loads and no insertion delay, and each gate drives its at most 8 registers itself. The tree's nets and buffers are dont_touch during repair.
- sg13g2_buf_8, sg13g2_buf_16, sg13g2_inv_8, sg13g2_inv_16 and the delay cells are not used.
- The sequence counter runs in a Gray code, and only bits 0 and 1 and fire_d7 see every edge of the core clock.
- The core gate stops every clock below it while the channel is parked, and after the tree step flow/post_cts.tcl removes the leaf buffers that the tool builds even for the free clock's two sinks, so one sg13g2_buf_2 is left.

## Still open

The present controller reads 212.7 µW routed when it converts without a break (sequential 95.1, combinational 67.1, clock tree 50.4), against the 150 µW aim. With power_analog at 41.1 µW the channel reads 253.8 µW (goal channel_power_uw, clean-clone sign-off run of commit 945655e), inside the 300 µW limit. The core gate itself costs 12.9 µW in that mode, about what the two leaf buffers cost before, so the parked state brought no saving when free-running. The largest single loads are the core gate (12.9 µW), counter bits 0 and 1 (9.2 and 8.4 µW), sample (7.8 µW), fire_d7 (7.1 µW), the four group gates (4.9 to 6.8 µW each), the tree buffer (4.3 µW) and the fire gate with its inverter (4.0 and 3.7 µW). The next levers are a decode of the counter with fewer loads on its bits and fewer gates below the core gate.

## Timing of the decoded controls

The first decoded controller missed its DAC output budget by 1.9 ns at the slow corner. The budget was 1.0 ns from the mean clock arrival, and D7's step signals fanned out to all 26 controls through a buffer tree. Registering the two D7 step flags and removing the buffers after the gates brought the routed slack to +0.09 ns with a budget of 1.5 ns. The 1.5 ns holds because the largest DAC step settles to 0.25 LSB in about 2.1 ns (the cdac bench reads 0.024 LSB at 3 ns), which leaves 2.5 ns before the comparator fires half a cycle later.
