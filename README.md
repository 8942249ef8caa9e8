# WICA

WICA is an 8-bit, 10 MS/s differential charge-redistribution SAR ADC on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C), the readout channel of a linear image sensor.
Two bootstrapped switches sample the inputs onto the top plates of two binary cap_cmim arrays of 128 units a side.
The first decision needs no switching, the MSB step switches one side only, and every later bit steps up one side (higher-bit switching), so the top plates never leave the input range and the comparator's common mode stays within 0.55 to 0.875 V.
A StrongARM comparator with an SR latch decides, inverters on vref drive the bottom plates, and a synchronous controller on sg13g2_stdcell runs one conversion every twelve cycles of the 120 MHz clock.
The switches open at a falling clock edge, half a cycle before the comparator fires for the first decision.
Each DAC side is drawn common-centroid by a gdstk script and simulated extracted in every bench that holds it.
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

Every figure below was made by one run of `.ci/run` on a clean clone of this revision with an empty HOME, which ran `signoff run signoff/wica_cdac.toml` and then `signoff run signoff/wica.toml`.
Both ended in SIGNOFF OPEN, with every failed item on the pending list, and the whole run took 25 min 40 s of wall time on 8 cores.
In every transistor row the DAC is the extracted layout, while the sampling switch, the comparator, the decoupling cells and the kit buffers are schematics with junction areas.
The rows marked logic come from the controller's RTL in Icarus.

| Row | Limit | Figure (worst) | Where | Status |
|---|---|---|---|---|
| sndr_typical: SNDR, 32 conversions of a -1 dBFS sine near Nyquist | at least 44 dB | 48.11 dB | tt | met |
| sndr: the same at every corner | at least 44 dB | 48.11 dB (48.91 ss_cold, 49.25 ss_hot, 49.62 ff_cold) | tt | met |
| dc_code_error: 16 DC inputs after offset and gain are removed, 2 mismatch seeds | at most 1 LSB | 0.476 LSB | tt seed 1 (0.459 to 0.476 over all) | met |
| test_mode: wrong test-mode decisions, 2 mismatch seeds | at most 0 | 0 | every corner | met |
| ripple_spread: 16 conversions under 20 mV square supply ripple | at most 1 LSB | 0 LSB | every corner | met |
| power_analog (stretch): vdda, vref and vddd at 10 MS/s | at most 300 uW | 34.4 uW | tt | met |
| ctrl_failures, ctrl_reset_unknowns: controller RTL in Icarus | at most 0 | 0, 0 | logic | met |
| mirror_codes (own): wrong decisions at the seven mirror codes | at most 0 | 0 | every corner | met |
| decision_margin_sine (own): resolution to capturing edge | at least 0 ns | 2.32 ns | ss_cold (3.15 tt) | met |
| d7_clock_delay (own): switch open to D7 comparator clock | at least 300 ps | 4143 ps | ss_hot | met |
| ctrl_scan_hold (own): unparked edges in a 400-edge scan | at most 0 | 0 | logic | met |
| comparator_decision_055 (own): decision time, 3.5 mV at 0.55 V | at most 6 ns | 3.47 ns | ss_cold | met |
| comparator_decision_066 (own): the same at 0.66 V | at most 1.5 ns | 1.47 ns | ss_cold | met |
| comparator_decision_0875 (own): the same at 0.875 V | at most 1.5 ns | 1.02 ns | ss_cold | met |
| comparator_input_capacitance (own) | at most 6 fF | 5.07 fF | ff_cold | met |
| comparator_offset_change (own): 0.55 V against 0.875 V, 8 seeds | at most 2.1 mV | 3.4 mV (2.5 tt, 2.45 ss_cold, 2.1 ff_cold) | ss_hot seed 4 | **missed**, pending |
| comparator_noise (own): .noise estimate | at most 0.6 mV rms | 0.596 mV rms | ss_hot | met |
| cdac_gain_error (own): DAC step with switch and comparator on the top plate | within ±0.3 % | -0.261 % | ff_cold (-0.097 to -0.171 elsewhere) | met |
| cdac_settling (own): largest step 3 ns after it starts | at most 0.25 LSB | 0.024 LSB | ff_cold | met |
| bootstrap_on_resistance (own): worst over 0.15 to 1.05 V | at most 250 ohm | 183 ohm | ss_hot | met |
| bootstrap_output_capacitance (own) | at most 6 fF | 5.24 fF | ss_hot | met |
| bootstrap_sfdr (own): held signal, 4.6875 MHz, -1 dBFS | at least 60 dB | 67.3 dB | ff_cold | met |
| bootstrap_stress (own): largest voltage between drain, gate and source, or across the capacitor | at most 1.45 V | 1.39 V | ff_cold | met |
| cdac_top_wiring (own, wica_cdac): top-plate capacitance to nodes that never switch, extracted | at most 4 fF | 13.97 fF | ff_cold | **missed**, pending (tool) |

In signoff/wica_cdac.toml the drawn DAC passes the kit's DRC with no error and matches its schematic in LVS (area 6781 um2).
Most of its top-plate wiring figure is the extraction's substrate capacitance of TopMetal1 over the MIM area, which the Metal5 bottom plates shield in silicon. The design failure note on the top-plate wiring has the eight layouts tried.
bootstrap_stress judges drain, gate, source and capacitor pairs of the switch. The pairs to the bulk are printed (2.28 V at ff_cold in the same run) and stand on the pending list.
The sine bench also printed an SFDR of 52.8 dB at tt (54.1 to 54.7 dB at the other corners), which no row judges.
The row power_analog counts vdda, vref and vddd, although its locked description still names vdda and vref only.

Not measured yet, and on the pending list: the model rows (model_sndr, model_dnl, model_missing_codes, agreement), the routed controller's rows (ctrl_setup_slack, ctrl_hold_slack, ctrl_drc, ctrl_antenna) and the goal channel_power_uw.
The stretch rows model_sndr_3mhz and power_controller are printed as not measured for the same reasons.
The corner crossings (`make crossings`, outside CI) are recorded in doc/crossings.md. One case misses there (bootstrap_stress at ss, 1.32 V, -40 C reads 1.474 V) and stands on the pending list.

The whole list of open items, with their reasons, is in signoff/pending, and CI prints it.

![wica_cdac layout](doc/wica_cdac_layout.png)

## Running

Run the channel converting a -1 dBFS sine near Nyquist at the typical corner, and print its 32 codes and its SNDR (about 7 CPU minutes):

    make sine

Run the unit tests, the layout rule script and the whole sign-off, as CI does:

    make check

Run each block's shortest bench at the corner crossings and the channel at 0.55 V and 0.65 V input common mode (outside CI):

    make crossings

The sign-off uses `signoff`, a tool that the project needs and that is installed on the machine; it is not part of this repository.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Tools

ngspice 45 with d_cosim and Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout, Magic and netgen, Python 3 with numpy, pytest and gdstk, GNU make, and `signoff`.
`.ci/run` installs the Python packages and stops at once if a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; wica_cdac.spice is typed out by make_cdac.py, wica.spice is the channel |
| rtl/ | wica_ctrl.sv and the d_cosim wrapper |
| layout/ | the gdstk script of wica_cdac and the rule script for LU.b and wide-line spacing |
| benches/ | ngspice decks, the channel bench scripts and measurements, the controller's testbench, the corner crossings |
| signoff/ | wica.toml, the locked wica.limits.toml, wica_cdac.toml, pending |
| doc/ | datasheet, design review table, corner crossings, design failure notes, the layout picture and its script |
| tests/ | unit tests of the measurements and the layout scripts, planted faults in faults/ |

## Simulation cost

CPU minutes of each ngspice process of the channel benches, read from `ps` every 5 s during the clean-clone run that made the results above (8 cores, 8 processes at a time, one thread each; a process's last seconds before it ended are not counted).
Every figure is with the extracted DAC.

| Bench (simulated time) | tt | ss_cold |
|---|---|---|
| channel_sine (3.32 us: 0.32 us of reset, 30 conversions and the last codes) | 7.0 | 7.1 |
| channel_dc, one mismatch seed (dc.sp, 16 DC inputs, then test.sp, 16 test-mode decisions) | 3.5 + 3.0 | 3.9 + 2.9 |
| channel_dc, the run without mismatch that the agreement row reads | 3.4 + 2.7 | 3.3 + 2.7 |
| channel_ripple | 3.8 | 3.8 |
| channel_mirror (dc.sp, 8 DC inputs, then mirror.sp, 14 decisions) | 1.6 + 2.4 | 1.5 + 2.4 |

Over the four corners the channel benches took 138 CPU minutes, the block benches 30 (comparator_offset 14.6 of them, 32 runs) and the planted faults 5.
The whole clean-clone run took 25 min 40 s of wall time and 178 CPU minutes (user 10701 s, from `/usr/bin/time -v`).
An earlier clean-clone run, before comparator_offset ran at every corner and with the DAC bench tracking from its operating point, took 30 min 39 s and 210 CPU minutes, with the channel runs 20 to 40 % slower each. We did not find the cause of that difference.
