# Parked controller: comp_clk budget, clock tree and reset

The on-demand mode stops every clock of the controller while it is parked, except the free clock into sample and the core gate (sg13g2_lgcp_1). The counter, fire_d7, the four group gates and the fire gate now sit below the core gate, and the scan gate below group 0. Five things failed on the way. Every figure here is from `python3 flow/flow.py` (routed layout, work folder build/flow) or from `bash benches/ctrl_bench.sh`, on the design state named.

## comp_clk bounded from the clock port

Before, comp_clk had `set_max_delay 1.0 -ignore_clock_latency`, which starts the D7 path at fire_d7's clock pin and leaves out the latency of the gate in front of it (design review, Review of the drawn-DAC channel, CR14). The SDC now bounds comp_clk from the clock port, one bound for each clock edge, and the decision's budgets count from the port as well.

| constraint | value |
|---|---|
| comp_clk after a rising edge (D7, through fire_d7) | at most 1.4 ns |
| comp_clk after a falling edge (D6 to D0, through the fire gate) | at most 1.3 ns |
| earliest rise of comp_clk after a rising edge | at least 0.3 ns |
| decision after a rising edge (D7: 1.4 ns plus 6 ns of comparator at 0.55 V common mode) | at most 7.4 ns |
| decision after a falling edge (D6 to D0: 1.3 ns plus 1.8 ns of comparator, latch and wiring) | at most 3.1 ns |
| decision after a rising edge, earliest | 0.3 ns |

The runs on the way, worst setup slack at the slow corner with the 5 % derate:

| state | setup slack ns | failing or worst path |
|---|---|---|
| fire_d7 in group 0, bounds 1.6 ns (rise) and 1.2 ns (fall), earliest decision 0.3 ns, tree of three buffers | -0.280 | reset_sync through the reset mask to comp_clk |
| bound 1.8 ns, reset_sync path false, one tree buffer | -0.119 | decision to code[0], through three hold buffers |
| bound 1.8 ns, earliest comp_clk rise and decision 0.4 ns | -0.007 | decision to up_p7, through one hold buffer |
| bound 1.7 ns (commit d37867d) | 0.003 | fire_d7 to comp_clk |
| the same with the floorplan step reading the unused-cell list | -0.031 | fire_d7 to comp_clk |
| fire_d7 on the core clock, bound 1.5 ns, earliest 0.4 ns | 0.106 (hold -0.052) | earliest comp_clk rise, 0.40 ns at the fast corner |
| scan gate below group 0, bound 1.4 ns, earliest 0.3 ns (commit 592a0b4) | 0.090 (hold 0.031) | decision to up_n7, fire_d7 to comp_clk |

Causes:

- reset_sync masks the fire gate, so it is an input of the gate that drives comp_clk. It rises only while the fire gate is shut, so that path is declared false.
- The core gate lies both in the comp_clk path of D7 and in the clock of the registers that capture D7, but a bound from the port can't credit the shared part, so its variation is counted twice. With fire_d7 behind the core gate and the group 0 gate, comp_clk of D7 rose 1.44 ns after the port's edge at the slow corner, and the bound and the D7 capture together had about 0.02 ns to share. fire_d7 now sees every edge of the core clock (7.1 µW instead of about 3 µW), and comp_clk of D7 rises 1.06 ns and falls 1.11 ns after the port's edge.
- A decision can change only after comp_clk rises, and the earliest rise after a rising edge is D7's, so that bound is also the decision's earliest change. It is earlier than the capturing registers' clock, which reaches them through the tree, the core gate and a group gate, so hold repair puts buffers on the decision port. With fire_d7 on the core clock the earliest rise is 0.38 ns at the fast corner, and the bound of 0.3 ns leaves the decision's capture need at 0.637 ns (python3 benches/capture.py), up from 0.419 ns. The four decision_margin bars were raised to 0.64 ns.
- The floorplan step repairs setup before any later step reads the list of unused cells, and in commit d37867d it had sized the decision port's buffer up to sg13g2_buf_8. flow/pre_floorplan.tcl applies the list in that step too.
- Moving fire_d7 to the core clock gave the core gate nine sinks, one over the fanout limit of the timing report. The scan gate now sits below group 0, whose enable also holds scan_en.

Measured against the bound that it replaced, the D7 capture of commit a8d8a30 had 0.102 ns of setup slack with 1.0 ns of comp_clk, so it would have missed by about 0.15 ns with the 1.25 ns that the review measured.

## Clock tree of three buffers for two sinks

The tree step built a root and two leaf sg13g2_buf_2 for the free clock's two sinks (the core gate and the inverter in front of sample), whatever the clustering options. The leaf buffers cost 6.8 µW, half of the parked power: idle_power_uw read 20.53 µW with them, against 20 µW aimed at. flow/post_cts.tcl now moves the sinks of each leaf buffer onto the root's net and deletes the buffer, which gave 13.81 µW parked and 212.4 µW free-running (220.2 µW before) in commit d37867d.

## Reset with the clock stopped

The reset test now runs three controllers from unknown registers, with reset asserted in the clock's high phase, in its low phase, and from power-up with the clock stopped low for 40 ns. On the RTL of commit a8d8a30 it read reset_unknowns = 1 (comp_clk, in the stopped case) and two checks with comp_clk unknown in reset. The fire gate's latch has no reset and is opaque while the clock into it is low, so it kept its power-up state. reset_sync now masks the fire gate's output, and the test reads 0. The planted fault ctrl_reset_comp_clk removes the mask and reads reset_unknowns = 3, because with the core gate the latch is also unknown at the first check in the other two cases.

## Resets of the bench shorter than four cycles

The new check that every result comes from a whole track after a charging hold failed twice on the first run of ctrl_bench, with holds of 50.17 ns. The bench's own resets were shorter than the datasheet's four cycles: 3.76 cycles when a pulse started 4 ns after an edge (edges(0) still waits its 2 ns), and 3.7 cycles in the reset in the middle of a frame. The channel then samples 2.5 cycles after the release, so the hold before the next track fell below both the free-running hold (nine cycles) and a four-cycle reset. Each reset in the bench now lasts at least four cycles, and the check passes on both the present RTL and that of commit a8d8a30.

## Stale layout after a settings change

The first run with flow/pre_floorplan.tcl gave the same netlist as before, sg13g2_buf_8 included. The stock flow's make decides from the RTL and the SDC alone whether a step must run again, so a change to config.mk or to a hook script left the old layout in build/flow, and `make routed` copied it into rtl/routed as if it were new. The flow bench now empties its work folder's objects, logs, reports and results before it starts, and a rerun on commit 9251c8e gave routed views equal to the committed ones.
