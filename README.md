# WICA

WICA is an 8-bit, 10 MS/s differential charge-redistribution SAR ADC on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C), the readout channel of a linear image sensor.
Two bootstrapped switches sample the inputs onto the top plates of two binary cap_cmim arrays of 128 units a side (3.8 um units, 2.85 pF a side).
The first decision needs no switching, the MSB step switches one side only, and every later bit steps up one side (higher-bit switching), so the top plates never leave the input range and the comparator's common mode stays within 0.55 to 0.875 V.
A StrongARM comparator with an SR latch decides, inverters on vref drive the bottom plates, and a synchronous controller on sg13g2_stdcell runs one conversion every twelve cycles of the 120 MHz clock.
The switches open at a falling clock edge, half a cycle before the comparator fires for the first decision.
The DAC side, the comparator and the sampling switch are each drawn by a gdstk script of their own (the DAC and the comparator's input pair common-centroid, the switch's boosted NMOS in isolated p-wells), signed off alone, and simulated extracted in every bench that holds them.
Only the controller's sequence counter, sample and its clock gates see every clock edge, and every other register group sits behind an sg13g2_lgcp_1 gate. The controller is routed by the stock OpenROAD flow, and the channel benches run its routed netlist in d_cosim with the delays of their corner.
A Python model, whose parameters the block decks simulate at each corner and mismatch seed, gives the linearity figures that a transistor run is too short for.
A test mode lets a tester check the capacitor weights by scanning in a code and reading the comparator's raw decision.

```
 vinp ─[wica_bootstrap]─┬─ top_p ─[wica_cdac P: 128 units, 14 drivers]─ vref / vssa
                        │             │
                        │     [wica_comparator: StrongARM + SR latch] ── decision ──┐
                        │             │                                             │
 vinn ─[wica_bootstrap]─┴─ top_n ─[wica_cdac N: 128 units, 14 drivers]              │
          ▲ sample                    ▲ ctl_p[13:0], ctl_n[13:0] (kit buffers)       ▼
          └──────────────────── wica_ctrl (sg13g2_stdcell) ◄── clk, rst_n, test_mode, scan_en, scan_in
                                      └──► dout[7:0], dout_valid, scan_out
```

## Results

Every figure below was made by one run of `.ci/run` on a clean clone of commit bcd326b with an empty HOME, which ran `signoff run signoff/wica_cdac.toml` and then `signoff run signoff/wica.toml`.
Both ended in SIGNOFF OPEN, with every failed item on the pending list, and the whole run took 26 min 45 s of wall time on 8 cores.
In every transistor row the DAC is the extracted layout, while the sampling switch, the comparator, the decoupling cells and the kit buffers are schematics with junction areas. The controller in those rows is its routed netlist on the kit's cell models in d_cosim, with the SDF of the corner's Liberty.
The model rows come from the Python model, whose parameters the same run simulated from the extracted DAC and the schematics of the switch and comparator at each corner and mismatch sample.
The rows marked logic come from the controller's RTL in Icarus, and the rows marked routed from the controller's routed layout.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| sndr_typical: SNDR, 32 conversions of a -1 dBFS sine near Nyquist | at least 44 dB | 49.87 dB | tt | met |
| sndr: the same at every corner | at least 44 dB | 49.25 dB (49.87 tt, 50.80 ss_cold, 51.07 ff_cold) | ss_hot | met |
| dc_code_error: 16 DC inputs after offset and gain are removed, 2 mismatch seeds | at most 1 LSB | 0.512 LSB | ss_cold seed 2 (0.428 to 0.512 over all) | met |
| test_mode: wrong test-mode decisions, 2 mismatch seeds | at most 0 | 0 | every corner | met |
| ripple_spread: 16 conversions under 20 mV square supply ripple | at most 1 LSB | 0 LSB | every corner | met |
| model_sndr: model, -1 dBFS near Nyquist, 8 mismatch seeds | at least 44 dB | 48.37 dB | ss_hot seed 5 (48.46 tt, 48.57 ss_cold, 48.49 ff_cold) | met |
| model_dnl: model, code density of a ramp, 8 mismatch seeds | at most 0.6 LSB | 0.373 LSB | ss_hot seed 4 (0.300 tt, 0.277 ss_cold, 0.245 ff_cold) | met |
| model_missing_codes: the same ramp | at most 0 | 0 | every corner and seed | met |
| agreement: model against transistor codes on the 16 DC inputs | at most 1 LSB | 1 LSB | every corner | met |
| model_sndr_3mhz (stretch): model near 3 MHz | at least 47 dB | 48.49 dB | tt seed 5 | met |
| power_analog (stretch): vdda, vref and vddd at 10 MS/s | at most 300 uW | 37.2 uW | tt | met |
| power_controller (stretch): routed controller on a converting run | at most 300 uW | 212.9 uW | routed, typical | met |
| goal channel_power_uw: power_analog plus power_controller | at most 300 uW | 250.1 uW | tt | met |
| ctrl_setup_slack: routed, slow and fast corners, 5 % derate | at least 0 ns | 0.089 ns | routed, slow (0.692 fast) | met |
| ctrl_hold_slack: the same | at least 0 ns | 0.066 ns | routed, fast (0.148 slow) | met |
| ctrl_drc, ctrl_antenna: routed controller | at most 0 | 0, 0 | routed | met |
| ctrl_failures, ctrl_reset_unknowns: controller RTL in Icarus | at most 0 | 0, 0 | logic | met |
| ctrl_routed_failures (own): the controller bench on the routed netlist with its typical delays | at most 0 | 0 | routed, typical | met |
| mirror_codes (own): wrong decisions at the seven mirror codes, no mismatch | at most 0 | 0 | every corner | met |
| test_codes_errors (own): wrong decisions at the six added production codes, 2 mismatch seeds | at most 0 | 0 | tt | met |
| decision_margin_sine (own): resolution to capturing edge | at least 0 ns | 1.72 ns | ss_cold (2.62 tt) | met |
| d7_clock_delay (own): switch open to D7 comparator clock | at least 300 ps | 4352 ps | ff_cold | met |
| ctrl_scan_hold (own): unparked edges in a 400-edge scan | at most 0 | 0 | logic | met |
| comparator_decision_055 (own): decision time, 3.5 mV at 0.55 V | at most 6 ns | 3.47 ns | ss_cold | met |
| comparator_decision_066 (own): the same at 0.66 V | at most 1.5 ns | 1.47 ns | ss_cold | met |
| comparator_decision_0875 (own): the same at 0.875 V | at most 1.5 ns | 1.02 ns | ss_cold | met |
| comparator_input_capacitance (own) | at most 6 fF | 5.07 fF | ff_cold | met |
| comparator_offset_change (own): 0.55 V against 0.875 V, 8 seeds | at most 2.1 mV | 3.375 mV (2.525 tt, 2.475 ss_cold, 2.075 ff_cold) | ss_hot seed 4 | **missed**, pending |
| comparator_noise (own): .noise estimate | at most 0.6 mV rms | 0.596 mV rms | ss_hot | met |
| cdac_gain_error (own): DAC step with switch and comparator on the top plate | within ±0.3 % | -0.261 % | ff_cold (-0.096 to -0.171 elsewhere) | met |
| cdac_settling (own): largest step 3 ns after it starts | at most 0.25 LSB | 0.024 LSB | ff_cold | met |
| bootstrap_on_resistance (own): worst over 0.15 to 1.05 V | at most 250 ohm | 131 ohm | ss_hot | met |
| bootstrap_output_capacitance (own) | at most 6 fF | 5.24 fF | ss_hot | met |
| bootstrap_sfdr (own): held signal, 4.6875 MHz, -1 dBFS | at least 60 dB | 69.5 dB | ff_cold | met |
| bootstrap_stress (own): largest voltage between drain, gate and source, or across the capacitor | at most 1.45 V | 1.363 V | ff_cold | met |
| bootstrap_stress_bulk (own): largest voltage between a bulk or well and any other terminal | at most 1.45 V | 1.363 V | ff_cold | met |
| cdac_top_wiring (own, wica_cdac): top-plate capacitance to nodes that never switch, extracted | at most 4 fF | 13.97 fF | ff_cold | **missed**, pending (tool) |

In signoff/wica_cdac.toml the drawn DAC passes the kit's DRC with no error and matches its schematic in LVS (area 6781 um2).
Its top-plate wiring figure misses for two reasons. The extraction gives the bare units 8.2 fF of substrate capacitance, which the Metal5 bottom plates shield in silicon, and the straps, spine and dummy ring add about 5.8 fF more. The design failure note on the top-plate wiring has the eight layouts tried.
The sampling switch's NMOS with a gate or drain on the boosted nodes sit in isolated p-wells, which follow the input in track and sit at vssa in hold, so the pairs to the bulk stay within 1.45 V as well. The well junctions are estimates until the switch is drawn (design failure note on the switch's bulk stress).
The rebuilt check found the committed routed netlist and SDFs equal to those that the build wrote with the flow.
The three planted faults were caught: bootstrap_switch_width by bootstrap_on_resistance at every corner, cdac_half_order (two DAC halves swapped in the DAC's generator, so schematic and layout still match) by model_dnl, and ctrl_gate_enable (a clock-gate enable that leaves out cycle 9) by ctrl_failures. The layout fault cdac_plate_gap was caught by the rule script in wica_cdac.toml.
The sine bench also printed an SFDR of 53.9 dB at ss_hot (55.6 tt, 55.7 ss_cold, 57.2 ff_cold), which no row judges.
agreement is met at its limit: at every corner the model puts the two outermost DC inputs one code inward of the transistors (5 and 250 against 4 and 251), and at three corners one or two codes in between differ by one too. The nearest DC input lies 1/32 LSB (0.2 mV) from a transition, so a difference of that size between model and transistors moves a code.
The report notes that the operating points of the switch benches converged only by ngspice's transient fallback at some corners (bootstrap at ff_cold, bootstrap_sfdr at ss_cold). Both benches hold for four bit cycles before their first track.
The row power_analog counts vdda, vref and vddd, although its locked description still names vdda and vref only.
The controller's power is above the 150 uW that the plan aims at, and the design failure note on the controller's power has the six versions that were routed.
The corner crossings (`make crossings`, outside CI) are recorded in doc/crossings.md, and every block row holds there.

The whole list of open items, with their reasons, is in signoff/pending, and CI prints it.

![wica_cdac layout](doc/wica_cdac_layout.png)

![wica_ctrl routed](doc/wica_ctrl_layout.png)

## Running

Run the channel converting a -1 dBFS sine near Nyquist at the typical corner, and print its 32 codes and its SNDR (about 7 CPU minutes):

    make sine

Run the unit tests, the layout rule scripts and the whole sign-off, as CI does:

    make check

Run the controller through the stock OpenROAD flow with its timing, routed power and a picture of the routed layout (about 2 CPU minutes, results in build/flow):

    make controller_picture

After a change to the RTL, the SDC or the flow settings, write the routed netlist and its three SDFs into rtl/routed, where the channel benches read them, and commit them (about 2 CPU minutes). The sign-off run fails while they differ from those its flow bench builds:

    make routed

Render the three drawn blocks into doc/ (needs KLayout's Python module):

    make picture

Extract small MIM arrays on one Metal5 plate and print their top plates' capacitance to the substrate, the extraction's share of the DAC's top-plate wiring (outside CI, seconds):

    make mim_extraction

Choose the production test codes on the model's switching sequence and print what they can't see:

    python3 model/test_codes.py

Run each block's shortest bench at the corner crossings and the channel at 0.55 V and 0.65 V input common mode (outside CI):

    make crossings

The sign-off uses `signoff`, a tool that the project needs and that is installed on the machine; it is not part of this repository.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Tools

ngspice 45 with d_cosim and Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic and netgen, Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy, pytest and gdstk, GNU make, and `signoff`.
The plot scripts under doc/ also need matplotlib, which CI does not use.
`.ci/run` installs the Python packages and stops at once if a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; wica_cdac.spice is typed out by make_cdac.py, wica.spice is the channel, wica_top_route.spice the estimate of the top-plate route |
| rtl/ | wica_ctrl.sv, the d_cosim wrapper, and in routed/ the routed netlist with its SDFs, written by `make routed` |
| flow/ | the controller's configuration, SDC and script for the stock OpenROAD flow, its timing and power steps |
| model/ | the converter's Python model, its bench and parameter step, and the choice of the production test codes |
| layout/ | the gdstk scripts of wica_cdac, wica_comparator and wica_bootstrap, the rule script for LU.b and wide-line spacing, and the isolated-well check |
| benches/ | ngspice decks, the channel bench scripts and measurements, the controller's testbench, the corner crossings |
| signoff/ | wica.toml, the locked wica.limits.toml, wica_cdac.toml, wica_comparator.toml, wica_bootstrap.toml, pending |
| doc/ | datasheet, model note, design review table, corner crossings, design failure notes, the plots and their scripts |
| tests/ | unit tests of the measurements, the model, the flow's report readers and the layout scripts, planted faults in faults/ |

## Simulation cost

CPU minutes of each ngspice process of the channel benches, read from `ps` every 5 s during the clean-clone run that made the results above (8 cores, 8 processes at a time, one thread each; a process's last seconds before it ended are not counted).
Every figure is with the extracted DAC.

| Bench (simulated time) | tt | ss_cold |
|---|---|---|
| channel_sine (3.32 us: 0.32 us of reset, 30 conversions and the last codes) | 7.8 | 8.1 |
| channel_dc, one mismatch seed (dc.sp, 16 DC inputs, then test.sp with the 8 single-bit codes, and at tt the 6 added codes) | 9.2 and 9.0 | 7.2 and 7.2 |
| channel_dc, the run without mismatch (dc.sp, 16 DC inputs, the model's three block decks, then test.sp with the 7 mirror codes) | 6.4 | 6.6 |
| channel_ripple | 4.2 | 4.4 |

Over the four corners the channel benches took 136 CPU minutes, the block benches 15 (comparator_offset 6.0 of them, 32 runs) and the planted faults about 6. The model's runs are too short for this sampling to count them fully.
The build before the sign-off runs the flow once for the routed views (about 2 CPU minutes), and the flow bench runs it again.
The whole clean-clone run took 26 min 45 s of wall time and 178 CPU minutes (user 10581 s and system 115 s, from `/usr/bin/time -v`), 20 min 56 s of it in the spec check and 3 min 48 s in the faults check, where the model's 32 runs of the planted DAC fault take two processes at a time.
This is within the 30 minutes that CI aims at, and over the 25 minutes that the plan's CPU table counted.
A clean-clone run of commit 4819f4d, which changed only comments, documents and the text of a pending reason, gave the same figures in 28 min 28 s and 191 CPU minutes.
The run before, of commit 145b99b, took 34 min 41 s and 224 CPU minutes, and the design failure note on the channel run time says what changed since. Unchanged benches have taken up to 30 % more CPU time from one clean-clone run to the next on this machine.
