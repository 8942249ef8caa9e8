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
     - Rows comparator_decision_055, _066 and _0875; decision_margin_sine; decision_margin_ns of channel_dc,
       channel_ripple and channel_mirror is printed.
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
     - test_mode, scan_en and the scan register are read only at cycle 0. X = 0 converts normally.
     - ctrl_bench toggles test_mode, scan_en and rst_n at every cycle of a frame with codes 0, single-bit,
       mirror and several bits.
   * - DR5
     - The eight single-bit codes check only side P and N's C6a, so a missing C3b on side N passes.
     - medium
     - The seven mirror codes 192 to 255 check the rest, and the production procedure uses all fifteen.
     - Row mirror_codes (channel_mirror), ctrl_bench.
   * - DR6
     - The comparator offset moves between the D7 common mode and the later ones, which lands on the
       code-128 transition, and the model's ramp noise adds code-density DNL.
     - medium
     - Offset change of at most 2.1 mV (0.3 LSB) on every one of 8 seeds; the model's ramp takes at
       least 256 points per LSB.
     - Row comparator_offset_change (8 seeds). The model and its DNL row are not built yet.
   * - DR7
     - The compute budget contradicted itself and left out the block decks, the model runs and the faults.
     - medium
     - The CPU time of each channel bench is measured and recorded in the README, and vddd has a damped
       decap of 20 pF.
     - README benchmark table, CI wall time.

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
     - While scan_en is high at cycle 0 the channel parks in hold exactly as in reset, and it starts tracking
       at cycle 0 after scan_en is low, so the bootstrap capacitor is recharged before every track.
     - Row ctrl_scan_hold: ctrl_bench holds scan_en high for 400 edges and counts every edge after the
       first frame at which sample or comp_clk is high or the DAC has left its tracking state; with the
       scan term taken out of the frame start in a copy of the controller, 356 of its 388 checked edges
       failed.
