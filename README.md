# WICA

WICA is an 8-bit, 10 MS/s differential charge-redistribution SAR ADC on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C), the readout channel of a linear image sensor.
Two bootstrapped switches sample the inputs onto the top plates of two binary cap_cmim arrays of 128 units a side (3.8 um units, 2.85 pF a side).
The first decision needs no switching, the MSB step switches one side only, and every later bit steps up one side (higher-bit switching), so the top plates never leave the input range and the comparator's common mode stays within 0.55 to 0.875 V.
A StrongARM comparator with an SR latch decides, inverters on vref drive the bottom plates, and a synchronous controller on sg13g2_stdcell runs one conversion every twelve cycles of the 120 MHz clock.
The switches open at a falling clock edge, half a cycle before the comparator fires for the first decision.
The DAC side, the comparator and the sampling switch are each drawn by a gdstk script of their own (the DAC and the comparator's input pair common-centroid, the switch's boosted NMOS in isolated p-wells), signed off alone, and simulated extracted in every bench that holds them.
Only the register that reads the request (sample) and one clock gate see the free clock. That core gate stops the counter and every register group while the channel is parked, and each group sits behind an sg13g2_lgcp_1 gate of its own below it. The controller is routed by the stock OpenROAD flow, and the channel benches run its routed netlist in d_cosim with the delays of their corner.
A Python model, whose parameters the block decks simulate at each corner and mismatch seed, gives the linearity figures that a transistor run is too short for.
The pixel sequencer asks for each frame on the request input. Held high, request gives 10 MS/s, and without a request the channel stays parked in hold, so its power falls with the pixel rate.
A test mode lets a tester check the capacitor weights by scanning in a code and reading the comparator's raw decision.

```
 vinp ─[wica_bootstrap]─┬─ top_p ─[wica_cdac P: 128 units, 14 drivers]─ vref / vssa
                        │             │
                        │     [wica_comparator: StrongARM + SR latch] ── decision ──┐
                        │             │                                             │
 vinn ─[wica_bootstrap]─┴─ top_n ─[wica_cdac N: 128 units, 14 drivers]              │
          ▲ sample                    ▲ ctl_p[13:0], ctl_n[13:0] (kit buffers)       ▼
          └──────────────────── wica_ctrl (sg13g2_stdcell) ◄── clk, rst_n, request, test_mode, scan_en, scan_in
                                      └──► dout[7:0], dout_valid, scan_out
```

## Results

Every figure below was made by one run of `.ci/run` on a clean clone of commit 945655e with an empty HOME, which ran `signoff run` on signoff/wica_cdac.toml, wica_bootstrap.toml, wica_comparator.toml and wica.toml.
wica_bootstrap and wica_comparator ended in SIGNOFF PASS, wica_cdac and wica in SIGNOFF OPEN with every failed item on the pending list, and the whole run took 28 min 48 s of wall time on 8 cores.
In every transistor row (marked extracted) the DAC, the sampling switches and the comparator are their extracted layouts, the switches' well junctions are the kit's isolbox placed beside them, and the top-plate route between the blocks is an estimate of 2 fF a side (wica_top_route). The decoupling cells and the kit buffers are schematics with junction areas. The controller in those rows is its routed netlist on the kit's cell models in d_cosim, with the SDF of the corner's Liberty.
The model rows come from the Python model, whose parameters the same run simulated from the same extracted blocks at each corner and mismatch sample.
The rows marked logic come from the controller's RTL in Icarus, and the rows marked routed from the controller's routed layout.

| Row | Limit | Figure (worst) | Where | Netlist | Status |
|---|---|---|---|---|---|
| sndr_typical: SNDR, 32 conversions of a -1 dBFS sine near Nyquist | at least 44 dB | 50.36 dB | tt | extracted | met |
| sndr: the same at every corner | at least 44 dB | 48.64 dB (50.36 tt, 49.02 ss_hot, 50.36 ff_cold) | ss_cold | extracted | met |
| dc_code_error: 16 DC inputs after offset and gain are removed, 2 mismatch seeds | at most 1 LSB | 0.512 LSB | ss_hot seed 2 (0.425 to 0.512 over all) | extracted | met |
| test_mode: wrong test-mode decisions, 2 mismatch seeds | at most 0 | 0 | every corner | extracted | met |
| ripple_spread: 16 conversions under 20 mV square supply ripple | at most 1 LSB | 0 LSB | every corner | extracted | met |
| model_sndr: model, -1 dBFS near Nyquist, 8 mismatch seeds | at least 44 dB | 48.32 dB | ff_cold seed 1 (48.41 tt, 48.54 ss_cold, 48.42 ss_hot) | model | met |
| model_dnl: model, code density of a ramp, 8 mismatch seeds | at most 0.6 LSB | 0.380 LSB | ss_cold seed 6 (0.341 tt, 0.376 ss_hot, 0.333 ff_cold) | model | met |
| model_missing_codes: the same ramp | at most 0 | 0 | every corner and seed | model | met |
| agreement: model against transistor codes on the 16 DC inputs | at most 1 LSB | 1 LSB | tt and ff_cold (0 at ss_cold and ss_hot) | model and extracted | met |
| model_sndr_3mhz (stretch): model near 3 MHz | at least 47 dB | 48.42 dB | tt seed 1 | model | met |
| power_analog (stretch): vdda, vref and vddd at 10 MS/s | at most 300 uW | 41.1 uW | tt | extracted | met |
| power_controller (stretch): routed controller on a converting run | at most 300 uW | 212.7 uW | typical | routed | met |
| goal channel_power_uw: power_analog plus power_controller | at most 300 uW | 253.8 uW | tt | extracted and routed | met |
| power_analog_5msps (own, stretch): vdda, vref and vddd, a request every second frame | at most 300 uW | 20.5 uW | tt | extracted | met |
| power_analog_1msps (own, stretch): the same, a request every tenth frame | at most 50 uW | 7.07 uW | tt | extracted | met |
| power_controller_1msps (own, stretch): routed controller, a request every tenth frame | at most 50 uW | 34.2 uW | typical | routed | met |
| ctrl_idle_power (own): routed controller parked with the clock running, request held low | at most 20 uW | 13.9 uW | typical | routed | met |
| goal channel_power_1msps_uw (own): power_analog_1msps plus power_controller_1msps | at most 50 uW | 41.2 uW | tt | extracted and routed | met |
| request_code_error (own): 9 DC inputs, a free-running frame from reset and 8 frames on request after 0 to 20 parked cycles, against the line of the same corner's 16 free-running DC codes | at most 1 LSB | 0.528 LSB | ss_cold and ss_hot (0.467 tt and ff_cold) | extracted | met |
| ctrl_setup_slack: slow and fast corners, 5 % derate | at least 0 ns | 0.091 ns | slow | routed | met |
| ctrl_hold_slack: the same | at least 0 ns | 0.031 ns | fast | routed | met |
| ctrl_drc, ctrl_antenna | at most 0 | 0, 0 | | routed | met |
| ctrl_failures, ctrl_reset_unknowns: controller bench and reset test | at most 0 | 0, 0 | | logic | met |
| ctrl_routed_failures (own): the controller bench on the routed netlist | at most 0 | 0 | typical | routed | met |
| ctrl_scan_hold (own): unparked edges in a 400-edge scan | at most 0 | 0 | | logic | met |
| mirror_codes (own): wrong decisions at the seven mirror codes, no mismatch | at most 0 | 0 | every corner | extracted | met |
| test_codes_errors (own): wrong decisions at the six added production codes, 2 mismatch seeds | at most 0 | 0 | tt | extracted | met |
| decision_margin_sine (own): decision at the controller's port to its capture edge | at least 0.64 ns | 1.297 ns | ss_cold (2.366 tt, 1.479 ss_hot, 2.925 ff_cold) | extracted | met |
| decision_margin_dc (own): the same, channel_dc without mismatch and its frames on request | at least 0.64 ns | 1.016 ns | ss_cold | extracted | met |
| decision_margin_dc_mismatch (own): the same, 2 mismatch seeds | at least 0.64 ns | 1.097 ns | ss_cold seed 2 | extracted | met |
| decision_margin_ripple (own): the same, ripple bench | at least 0.64 ns | 1.793 ns | ss_cold | extracted | met |
| d7_clock_delay (own): switch open to D7 comparator clock | at least 300 ps | 4355 ps | ff_cold | extracted | met |
| comparator_decision_055 (own): decision time, 3.5 mV at 0.55 V | at most 6 ns | 3.88 ns | ss_cold | extracted | met |
| comparator_decision_066 (own): the same at 0.66 V | at most 1.5 ns | 1.445 ns | ss_cold | extracted | met |
| comparator_decision_0875 (own): the same at 0.875 V | at most 1.5 ns | 0.918 ns | ss_cold | extracted | met |
| comparator_input_capacitance (own) | at most 6 fF | 5.53 fF | ss_cold | extracted | met |
| comparator_offset_change (own): 0.55 V against 0.875 V, 8 seeds | at most 2.1 mV | 3.625 mV (3.075 tt, 2.625 ff_cold) | ss_cold seed 6 and ss_hot | extracted | **missed**, pending |
| comparator_noise (own): .noise estimate | at most 0.6 mV rms | 0.548 mV rms | ss_hot | extracted | met |
| cdac_gain_error (own): DAC step with switch and comparator on the top plate | within ±0.3 % | -0.181 % | ff_cold (-0.015 to -0.091 elsewhere) | extracted | met |
| cdac_settling (own): largest step 3 ns after it starts | at most 0.25 LSB | 0.021 LSB | ff_cold | extracted | met |
| bootstrap_on_resistance (own): worst over 0.15 to 1.05 V | at most 250 ohm | 148.7 ohm | ss_hot | extracted | met |
| bootstrap_output_capacitance (own) | at most 6 fF | 5.57 fF | ss_hot | extracted | met |
| bootstrap_sfdr (own): held signal, 4.6875 MHz, -1 dBFS | at least 60 dB | 68.1 dB | ff_cold | extracted | met |
| bootstrap_stress (own): largest voltage between drain, gate and source, or across the capacitor | at most 1.45 V | 1.384 V | ff_cold | extracted | met |
| bootstrap_stress_bulk (own): largest voltage between a bulk or well and any other terminal | at most 1.45 V | 1.381 V | ff_cold | extracted | met |
| bootstrap_first_boost (own): gate boost in the first track after a four-cycle reset | at least 0.75 V | 0.949 V | ss_hot | extracted | met |
| comparator_systematic_offset (own, wica_comparator): offset without mismatch at 0.55 V and 0.875 V | at most 0.3 mV | 0.059 mV | ss_cold | extracted | met |
| bootstrap_block_on_resistance (own, wica_bootstrap): on-resistance in the first track | at most 250 ohm | 151.5 ohm | ss_hot | extracted | met |
| cdac_top_wiring (own, wica_cdac): top-plate capacitance to nodes that never switch | at most 4 fF | 15.29 fF | ff_cold | extracted | **missed**, pending |

The three drawn blocks pass the kit's DRC with no error and match their schematics in LVS: the DAC side (area 7469 um2), the comparator (200 um2) and the switch (2245 um2).
The comparator's input pair is common-centroid (ABBA with dummies), and its latch pairs, reset devices and sa and di routing are mirror images about the clock's centre line. Its systematic offset of at most 0.059 mV shows that the drawing adds almost nothing to the offset change, which stays on the pending list with its best figure; its failure note records twelve sizings, the drawing and the new output latch.
The drawing first moved comparator_decision_066 to 1.733 ns at ss_cold. The output latch now switches the falling output one gate after the first inverters, which brought it to 1.445 ns (design failure note on the drawn comparator's decision time).
The switch's boosted NMOS sit in isolated p-wells drawn as NWell rings on vdda over nBuLay, which a check of our own (layout/wells.py) finds closed, tied and tapped, since DRC and LVS pass a ring gap, a floating ring and a missing tie.
cdac_top_wiring misses its 4 fF. Extracted MIM arrays on one continuous Metal5 plate (`make mim_extraction`) show that only 27 to 34 aF a unit, about 3.5 to 4.4 fF of a side, is an artefact of the extraction, and the rest is fringe at the array's edge and through the plate gaps. The DAC's unit therefore grew to 3.8 um, so that the top plate's parasitic terminates the array in place of C0b, and the gain error is -0.181 % at worst.
The decision-margin bars are the routed controller's slowest capture path from the decision port at the slow corner with the 5 % derate, 0.637 ns (note on the decision margin).
The rebuilt check found the committed routed netlist and SDFs equal to those that the build wrote with the flow.
The six planted faults were caught: bootstrap_switch_width (the switch's schematic and drawing narrowed) by bootstrap_on_resistance, cdac_half_order by model_dnl, ctrl_gate_enable, ctrl_request_ignored (request not read) and ctrl_parked_gate (the core gate left open while parked) by ctrl_failures, and ctrl_reset_comp_clk (comp_clk not masked in reset) by ctrl_reset_unknowns. The layout fault cdac_plate_gap was caught by the rule script in wica_cdac.toml.
The sine bench also printed an SFDR of 51.3 dB at ss_cold (56.7 tt and ff_cold, 52.5 ss_hot), which no row judges. tt and ff_cold gave the same 32 codes.
agreement reads 1 LSB at tt and ff_cold: at tt two of the 16 model codes lie one code from the transistors' (87 and 168 against 86 and 169). The nearest DC input lies 1/32 LSB (0.2 mV) from a transition.
The model's ramp overdrives each end by 8 LSB, since the extracted comparator's offset reaches -18.7 mV in one mismatch sample (design failure note on the model ramp).
The corner crossings (`make crossings`, outside CI) are recorded in doc/crossings.md.

The channel converts one frame for each request (datasheet, section "Conversion on request"), and every row above other than the ones on requests is judged with request held high.
channel_rate converts a DC input on request, two frames at 5 MS/s and two at 1 MS/s at tt, checks that every conversion came at its requested frame with the input's code (86 in each), and averages the power over the request periods after the first of each rate. The same run drew 3.71 uW in the parked cycles of the 1 MS/s period.
The flow bench takes the routed controller's power from the activity of its routed netlist on the same patterns: 212.7 uW free-running, 115.3 uW at 5 MS/s, 34.2 uW at 1 MS/s and 13.9 uW parked. The free-running figure stays above the 150 uW that the plan aims at (design failure note on the controller's power).
The frames on request are a simulation of their own beside channel_dc's run without mismatch at each corner: reset, one free-running frame, then 8 frames after gaps of 20, 0, 1, 6, 0, 13, 2 and 4 parked cycles. Their codes (5 250 32 223 59 196 87 168 114 at every corner) lie within 0.53 LSB of the line of the same corner's 16 free-running DC codes, every frame sampled where its request put it, and no parked cycle fired the comparator.

![channel power against conversion rate at typical](doc/power_rate.png)

The whole list of open items, with their reasons, is in signoff/pending, and CI prints it.

![wica_cdac layout](doc/wica_cdac_layout.png)

![wica_comparator layout](doc/wica_comparator_layout.png)

![wica_bootstrap layout](doc/wica_bootstrap_layout.png)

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

Plot the channel power at typical against conversion rate from a sign-off run's results into doc/power_rate.png (needs matplotlib):

    python3 doc/plot_power.py build/signoff/wica/spec/values.csv flow=build/signoff/wica/spec/flow/tt/command.log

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
Every figure is with the extracted DAC, switches and comparator.

| Bench (simulated time) | tt | ss_cold |
|---|---|---|
| channel_sine (3.32 us: 0.32 us of reset, 30 conversions and the last codes) | 7.8 | 8.1 |
| channel_dc, one mismatch seed (one simulation: 16 DC inputs, then the 8 single-bit codes in test mode, and at tt the 6 added codes) | 8.9 and 8.8 | 7.0 and 7.2 |
| channel_dc, the run without mismatch (16 DC inputs and the 7 mirror codes in one simulation; beside it the simulation of the frames on request; then the model's block decks) | 6.2 + 2.8 | 6.5 + 2.9 |
| channel_ripple | 4.0 | 4.2 |
| channel_rate (2.47 us: reset, two request periods at 5 MS/s and two at 1 MS/s), at tt only | 3.2 | |

Over the four corners the channel benches took 148 CPU minutes of the run's 203 (user 12036 s and system 131 s, from `/usr/bin/time -v`).
The build before the sign-off runs the flow once for the routed views while the three blocks are signed off, and the flow bench runs it again.
The sign-off of wica spent 23.2 minutes on its rows and 3.6 on its planted faults, and the whole clean-clone run took 28 min 48 s of wall time, within the 30 minutes that CI aims at. The two runs before it, on the same design, took 29 min 43 s and 30 min 27 s (design failure note on the channel run time).
The run before the drawn comparator and switch, of commit bcd326b, took 26 min 45 s and 178 CPU minutes. The extracted blocks cost little CPU time, and channel_dc's single simulation saved about 5 % of its own (design failure note on the channel run time).
Unchanged benches have taken up to 30 % more CPU time from one clean-clone run to the next on this machine.
