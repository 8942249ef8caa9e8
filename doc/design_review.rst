Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan.
Each finding below gives the failing case, its severity, the change that answers it and the bench or run that
covers it now. A case whose test is not built yet says so and stands on the pending list (signoff/pending).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A top-plate parasitic of 20 to 37 fF on a 1.28 pF array puts the transition into code 1 up to 3.7 LSB
       away from its ideal place, so test-mode decisions at 1 LSB either side go wrong.
     - high
     - Unit of 19 fF (2.42 pF a side). C0b is drawn as the gain trim so that C0b and the parasitic make one unit.
       The switch adds at most 6 fF, the comparator at most 6 fF, the wiring estimate is 4 fF.
     - Rows cdac_gain_error, bootstrap_output_capacitance and comparator_input_capacitance, locked row test_mode.
   * - DR2
     - D7 is decided at the input common mode (0.55 V at worst), where the StrongARM needs about 3 ns at
       ss_cold. An unresolved StrongARM leaves the SR latch stale and the code sticks near 127 or 128.
     - high
     - comp_clk rises with the edge that starts cycle 3 and stays high for the whole cycle, so D7 gets nearly
       8 ns. The channel benches print decision_margin_ns.
     - Rows comparator_decision_055, _066 and _0875; decision_margin_sine; decision_margin_ns of channel_dc
       and channel_ripple is printed.
   * - DR3
     - A counter reset to cycle 0 would sample through reset with an uncharged bootstrap capacitor.
     - high
     - Reset parks the channel in hold (sample low, DAC in its tracking state, comparator in reset). Every
       channel bench holds rst_n low for more than four cycles and counts the first frame.
     - ctrl_bench (sample low throughout reset), first_boost_v of the bootstrap bench, the first frame of
       channel_sine and channel_dc.
   * - DR4
     - Mode and scan changes in mid-frame apply half-shifted codes and mark the frame valid.
     - medium
     - test_mode and the scan register are read only at cycle 0, scan_en only at the falling edge before it.
       X = 0 converts normally.
     - ctrl_bench toggles test_mode, scan_en and rst_n at every cycle of a frame with codes 0, single-bit,
       mirror and several bits.
   * - DR5
     - The eight single-bit codes check only side P and N's C6a, so a missing C3b on side N passes.
     - medium
     - The seven mirror codes 192 to 255 check the rest, and the production procedure uses all fifteen.
     - Row mirror_codes (channel_dc's run without mismatch at every corner), ctrl_bench.
   * - DR6
     - The comparator offset moves between the D7 common mode and the later ones, which lands on the
       code-128 transition, and the model's ramp noise adds code-density DNL.
     - medium
     - Offset change of at most 2.1 mV (0.3 LSB) on every one of 8 seeds; the model's ramp takes at
       least 256 points per LSB.
     - Row comparator_offset_change (8 seeds), and the locked row model_dnl. The model takes the trip point
       at 0.55, 0.7 and 0.875 V on the same draws and reads at worst 0.377 LSB (ss_hot) from a ramp of 256
       points per LSB.
   * - DR7
     - The compute budget contradicted itself and left out the block decks, the model runs and the faults.
     - medium
     - The CPU time of each channel bench is measured and recorded in the README, and vddd has a damped
       decap of 20 pF.
     - README benchmark table, CI wall time. A model run with its three block decks takes 13 to 18 CPU s,
       so its 32 runs take about 8 CPU minutes (the model note).

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A scan that holds scan_en high for milliseconds at 85 C lets the boosted gate leak away while the
       channel tracks, and the first frame after the scan decides on a stale top plate with dout_valid high.
     - high
     - While scan_en is high at the falling edge of the parked cycle the channel parks in hold exactly as in
       reset, and it starts tracking at the first such edge with scan_en low, so the bootstrap capacitor is
       recharged before every track.
     - Row ctrl_scan_hold: ctrl_bench holds scan_en high for 400 edges and counts every edge after the
       first frame at which sample or comp_clk is high or the DAC has left its tracking state; with the
       scan term taken out of the frame start in a copy of the controller, 356 of its 388 checked edges
       failed.

Findings on the first channel
-----------------------------

The channel that converted at typical was read as a whole: netlists, controller, benches and measurements, a
waveform of channel_sine at ss_cold, one sign-off run and short block decks at ss_cold and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - Every register of the controller sees every edge of the 120 MHz clock. Routed and simulated on a
       converting run, the controller as first written draws 741 uW at typical, 2.5 times the whole
       channel's 300 uW.
     - high
     - Six sg13g2_lgcp_1 gates (the scan register, four groups of capacitor pairs and mode, and the
       comparator clock on the inverted clock). Only counter bits 0 and 1, sample and the gates see every
       edge. The DAC states are no longer registers: each control is one gate from the code register and
       per-capacitor step flags, whose inputs change only at edges that step the DAC or start a frame, so
       a glitch falls in settling or tracking time. dout is the code register held until the next D7. The
       counter runs in a Gray code. Routed at typical with the activity of a converting run, the controller
       went from 594 to 212.9 uW over six versions (the design failure note on the controller's power),
       against the 150 uW aim of the plan.
     - The flow bench's power_uw (row power_controller, goal channel_power_uw at most 300 uW), rows
       ctrl_setup_slack, ctrl_hold_slack, ctrl_drc and ctrl_antenna, ctrl_bench and the reset test on the
       gated RTL with the kit's cell models, row ctrl_routed_failures (the same bench on the routed netlist), the planted fault ctrl_gate_enable (a gate enable that leaves
       out cycle 9), and channel_sine with the gated controller in d_cosim.
   * - CR2
     - The D7 comparator clock rose with the edge that opened the switch, 3 ps before sample at ss_cold,
       so the comparator integrated an input that was still tracking.
     - medium
     - sample is a falling-edge register. It falls half a cycle before cycle 3 and rises half a cycle
       before cycle 0, which keeps three cycles of tracking and the whole of cycle 3 for D7.
     - Row d7_clock_delay (channel_sine, at least 300 ps at every corner), row decision_margin_sine at every
       corner, and ctrl_bench, which checks sample at every falling edge.
   * - CR3
     - At ff_cold the bootstrap cascode saw 1.755 V drain to source at every track start, two devices saw
       1.38 V at the hold edge, and ctop fell 0.385 V below vdda, forward-biasing XMcharge's drain.
     - high
     - A second cascode (XMupper, gate on ctop) shares the discharge, XMpre holds their middle node at vdd
       in track, and XMassist lifts cbot towards the input as the track starts. The NMOS with a gate or
       drain on the boosted nodes sit in isolated p-wells, on cbot and, for XMcascode, on mid.
     - Row bootstrap_stress (largest voltage between drain, gate, source and capacitor terminals over track
       and hold, inputs 0.15 and 1.1 V and a full-scale step in hold, at most 1.45 V at every corner) and
       row bootstrap_stress_bulk (every pair to a bulk or well, the same limit). The crossing at ss,
       1.32 V, -40 C read 1.474 V until XMtop was cut to 1u, and 1.398 V (bulk 1.370 V) with the wells
       (the corner-crossing results and the design failure note on the switch's bulk stress).
   * - CR4
     - The 16 DC inputs sat at code centres, so the fit could not see errors below half an LSB and the
       offset that placed the test-mode inputs was good only to half an LSB.
     - medium
     - The inputs are evenly spaced over +-123.28 LSB in steps of 16 7/16 LSB, each at its own sixteenth
       of an LSB within its code. The test-mode inputs and the datasheet's procedure use the fitted offset.
     - Locked rows dc_code_error and test_mode at every corner with two mismatch samples; unit tests of
       the input set and the fit.
   * - CR5
     - decision_margins looked for a flip of the decision only between firing and capture, so a latch
       that flipped after the capture edge read as a good margin.
     - medium
     - The measurement searches to the next firing and compares the level at the capture edge with the
       StrongARM's final state.
     - The late-flip case in the measurement's unit tests (reads -0.2 ns).
   * - CR6
     - The fifteen test codes miss two errors that cancel inside a one-sided group (P's C6b one LSB light
       with C5a one LSB heavy moves 125 transitions and none of the fifteen codes).
     - medium
     - The production set adds 177, 124, 237, 119, 219 and 110 to the fifteen codes. They were chosen on
       the model's switching sequence so that every single-half error of 1.5 LSB and every pair of 1 LSB
       errors on two halves (1352 cases, 312 of them compensating) moves a tested transition. The fifteen
       alone miss the 84 pairs inside a one-sided group. The datasheet states what the set sees and misses.
     - model/test_codes.py and its unit tests, which also reproduce the two cases of this finding; row
       test_codes_errors (channel_dc's two mismatch runs at tt, the six added codes in test mode after the
       single-bit codes, extracted DAC).
   * - CR7
     - At ss_cold comparator_input_capacitance read 16.4 fF on the winning side at 0.55 V, and
       tdec_066 read 1.47 ns against 1.5 ns.
     - medium
     - The bench was at fault for the capacitance. Its window also caught about 0.12 fC that the comparator
       moves with no input step, so each window is now integrated with and without the step. The decision
       time was met (1.47 ns), and the input pair since widened to 2.5 um for the noise row keeps it at 1.47 ns.
     - Rows comparator_input_capacitance and comparator_decision_055, _066 and _0875 at every corner.
   * - CR8
     - comparator_offset read the second of two identical decisions, which hides a latch that keeps its
       last state.
     - low
     - Each measured decision is preceded by one of the other sign.
     - Row comparator_offset_change (8 seeds at every corner).
   * - CR9
     - power_analog left out vddd, which feeds the 36 kit buffers of the channel.
     - low
     - channel_sine's power_uw counts vdda, vref and vddd.
     - Row power_analog and goal channel_power_uw (the goal waits for the flow).
   * - CR10
     - No channel bench decided D7 at the lowest input common mode, where D7 takes 3.87 ns at ss_cold.
     - low
     - channel_dc takes its input common mode as an option.
     - The corner crossings at ss_cold with 0.55 V and 0.65 V input common mode (the note Corner crossings).

Changes to the plan made with the flow
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - case
     - change
     - severity
     - reason
     - covered by
   * - F1
     - The DAC controls leave the controller up to 1.5 ns after the mean clock arrival at the slow corner,
       against the 0.6 ns of the plan's budget.
     - low
     - Even a bare flip-flop misses 0.6 ns at 1.08 V and 125 C. The largest DAC step settles to 0.25 LSB in
       about 2.1 ns (0.024 LSB at 3 ns), which leaves room before the comparator fires half a cycle later.
     - The flow's SDC and rows ctrl_setup_slack and ctrl_hold_slack; row cdac_settling.
   * - F2
     - The channel benches run the controller's RTL at zero delay in d_cosim, while the routed comp_clk lags
       the clock port by about 0.5 ns and the controls by up to 1.5 ns more at the slow corner.
     - medium
     - Every channel bench runs the routed netlist, committed in rtl/routed by make routed from the stock
       flow, on the kit's cell models in d_cosim, with the SDF of the slow Liberty at ss_cold and ss_hot,
       the fast one at ff_cold and the typical one at tt. The sign-off run compares the committed netlist
       and SDFs with those its flow bench builds. The d_cosim output delay is 150 ps, because shorter ones
       dropped output edges (design failure note on the routed controller in d_cosim).
     - Every channel row at every corner, with the routed controller; the rebuilt check of the sign-off run.


Findings on the drawn-DAC channel
---------------------------------

The channel with the extracted DAC, the model, the gated routed controller and the datasheet was read as a whole,
with a clean-clone CI run, waveforms of channel_sine at ss_hot, the routed controller's timing and power, and
channel_dc at 0.55 V input common mode on the present design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR11
     - At ss_cold and 0.55 V common mode channel_dc printed decision_margin_ns = -6.78 ns: the frame that
       loaded the first scan code converted exactly 0 LSB, and the balanced comparator took 6.8 ns to split.
       No row read channel_dc's margin, and the 0 ns bar of decision_margin_sine was below what the routed
       capture path needs.
     - medium
     - channel_dc is one simulation in which every frame is judged (no loading frame). The margin is taken
       at the controller's ports, and a decision that leaves the decision input unchanged counts the
       slowest move to the port of its run. Every margin bar is the slowest capture path from the
       decision port at the slow corner with the 5 % derate, 0.41 ns then and 0.64 ns for the controller
       with the request input (the note on the decision margin).
     - Rows decision_margin_sine, decision_margin_ripple, decision_margin_dc and decision_margin_dc_mismatch
       at every corner; a unit test that fails if a bar falls below benches/capture.py's path; the corner
       crossings at 0.55 V and 0.65 V at ss_cold and ss_hot.
   * - CR12
     - The top-plate route from the DAC to the switch and the comparator was in no netlist, and
       cdac_gain_error read -0.261 % at ff_cold against -0.3 %.
     - medium
     - The route is estimated at 2 fF a side (wica_top_route) in the channel, the cdac bench and the model's
       DAC deck, and C0b is dropped so that the parasitic alone terminates the array. With the drawn switch
       and comparator the gain error still read -0.29 % at ff_cold, so the unit grew to a 3.8 um square
       (22.3 fF), which matches the top plate's parasitic at typical: -0.181 % at ff_cold and -0.015 to
       -0.091 % elsewhere (the design failure note on the top-plate wiring).
     - Row cdac_gain_error at every corner with the extracted DAC, switch and comparator and the route
       estimate; wica_cdac's own sign-off (DRC, LVS, the plate-gap fault).
   * - CR13
     - The pending reason of cdac_top_wiring laid the whole excess on the extraction, although only the
       share that grows with the MIM area under a continuous Metal5 plate is an artefact.
     - medium
     - Arrays of n x n units on one continuous Metal5 plate were extracted (benches/mim_extraction.py):
       0.361 fF for a lone unit, 1.84, 4.45 and 8.69 fF for n = 3, 6 and 10, so about 0.53 fF per unit of
       side and 27 to 34 aF per unit. The pending reason gives the artefact (3.5 to 4.4 fF of a side) and
       the real fringe (about 10 fF). The row and its limit stand.
     - signoff/pending; the design failure note on the top-plate wiring; `make mim_extraction`.
   * - CR14
     - comp_clk is bounded by a set_max_delay that ignores the clock latency of the gate that clocks
       fire_d7, so the D7 clock path is 1.19 ns at the slow corner against the 1.0 ns that the D7 input
       budget assumes.
     - low
     - comp_clk is bounded from the clock port through the tree and the gates, 1.4 ns after a rising edge
       (D7, through fire_d7) and 1.3 ns after a falling edge (D6 to D0, through the fire gate), and its
       earliest rise after a rising edge is at least 0.3 ns. The decision's budgets count from the clock
       port as well: 7.4 ns after a rising edge for D7 (1.4 ns plus 6 ns of comparator at 0.55 V common
       mode), 3.1 ns after a falling edge for D6 to D0, and no change before 0.3 ns. fire_d7 now sees every
       edge of the core clock, so comp_clk of D7 rises 1.06 ns and falls 1.11 ns after the clock port's
       edge at the slow corner with the derate, and rises at the earliest 0.38 ns after it at the fast corner.
     - Rows ctrl_setup_slack and ctrl_hold_slack (0.090 ns and 0.031 ns, `python3 flow/flow.py` on commit
       592a0b4); the decision margin bars, raised to the 0.637 ns capture need of that layout.
   * - CR15
     - A reset with the clock stopped low leaves comp_clk unknown, because the fire gate's latch has no reset
       and is opaque while clk is low.
     - low
     - reset_sync masks the fire gate's output, so comp_clk is low throughout reset in either clock phase.
       The reset test runs three controllers from unknown registers: reset asserted in the clock's high
       phase, in its low phase, and from power-up with the clock stopped low for 40 ns. The RTL before
       the mask read reset_unknowns = 1 on that test.
     - ctrl_reset with those cases, row ctrl_reset_unknowns (0); planted fault ctrl_reset_comp_clk.
   * - CR16
     - first_boost_v, the only start from an empty bootstrap capacitor, was printed but judged by no row.
     - low
     - The bootstrap bench holds four cycles (the shortest reset) before its first track, and a row judges
       the first boost. Its bar of 0.75 V is the boost at which the extracted switch's on-resistance would
       reach 250 ohm at ss_cold, with the resistance taken as proportional to 1/(boost - Vt).
     - Row bootstrap_first_boost at every corner (extracted switch).
   * - CR17
     - The clean-clone CI took 31 min 28 s, at its 30-minute aim before any further drawn block.
     - medium
     - channel_dc runs its DC and test frames in one ngspice process, which stops after the DC frames,
       sets the test inputs' shift from their offset and resumes: 5.7 % fewer time points with the same
       codes. A longer time step is still open (the design failure note on the channel run time). With the
       extracted comparator and switches in every bench, the clean-clone run of commit a74ff38 took
       28 min 24 s and 180 CPU minutes on 8 cores. With the conversion on request the frames on request
       run as a simulation beside channel_dc's run without mismatch, and the model's decks, the DAC
       deck's sweep in two parts, run at once, which brought the clean-clone run of commit 945655e to
       28 min 48 s and 203 CPU minutes (the design failure note on the channel run time).
     - The README's CPU table; CI wall time on a clean clone.
