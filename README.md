# WICA

WICA is an 8-bit, 10 MS/s differential charge-redistribution SAR ADC on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C), the readout channel of a linear image sensor.
Two bootstrapped switches sample the inputs onto the top plates of two binary cap_cmim arrays of 128 units a side.
The first decision needs no switching, the MSB step switches one side only, and every later bit steps up one side (higher-bit switching), so the top plates never leave the input range and the comparator's common mode stays within 0.55 to 0.875 V.
A StrongARM comparator with an SR latch decides, inverters on vref drive the bottom plates, and a synchronous controller on sg13g2_stdcell runs one conversion every twelve cycles of the 120 MHz clock.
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

Every figure below was made by one run of `signoff run signoff/wica.toml` on the circuits of this revision, which ended in SIGNOFF OPEN with 19 of 29 specification items passed and every failed item on the pending list.
The transistor figures come from the schematic (no block is drawn yet, and the DAC's top-plate wiring is a 4 fF estimate); the rows marked logic come from the controller's RTL in Icarus.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| sndr_typical: SNDR, 32 conversions of a -1 dBFS sine near Nyquist | at least 44 dB | 48.07 dB | tt | met |
| sndr: the same at every corner | at least 44 dB | 48.07 dB (48.84 ss_cold, 49.55 ss_hot, 50.39 ff_cold) | tt worst | met |
| dc_code_error: 16 DC inputs after offset and gain are removed, 2 mismatch seeds | at most 1 LSB | 0.61 LSB | tt seed 1, ff_cold seed 1 | met |
| test_mode: wrong test-mode decisions, 2 mismatch seeds | at most 0 | 0 | every corner | met |
| ripple_spread: 16 conversions under 20 mV square supply ripple | at most 1 LSB | 0 LSB | every corner | met |
| power_analog (stretch): vdda and vref at 10 MS/s | at most 300 uW | 19.7 uW | tt | met |
| ctrl_failures, ctrl_reset_unknowns: controller RTL in Icarus | at most 0 | 0, 0 | logic | met |
| mirror_codes (own): wrong decisions at the seven mirror codes | at most 0 | 0 | tt | met |
| decision_margin_sine (own): resolution to capturing edge | at least 0 ns | 3.19 ns (2.58 ss_cold, 2.68 ss_hot, 3.48 ff_cold, printed only) | tt | met |
| ctrl_scan_hold (own): unparked edges in a 400-edge scan | at most 0 | 0 | logic | met |
| comparator_decision_055 (own): decision time, 3.5 mV at 0.55 V | at most 6 ns | 1.30 ns | tt | met |
| comparator_decision_066 (own): the same at 0.66 V | at most 1.5 ns | 0.79 ns | tt | met |
| comparator_decision_0875 (own): the same at 0.875 V | at most 1.5 ns | 0.59 ns | tt | met |
| comparator_input_capacitance (own) | at most 6 fF | 3.89 fF | tt | met |
| comparator_offset_change (own): 0.55 V against 0.875 V, 8 seeds | at most 2.1 mV | 2.9 mV (0.15 to 2.9) | tt seed 3 | **missed**, pending |
| comparator_noise (own): .noise estimate | at most 0.6 mV rms | 0.615 mV rms | tt | **missed**, pending |
| cdac_gain_error (own): DAC step with switch and comparator on the top plate | within ±0.3 % | -0.048 % | tt | met |
| cdac_settling (own): largest step 3 ns after it starts | at most 0.25 LSB | 0.015 LSB | tt | met |
| bootstrap_on_resistance (own): worst over 0.15 to 1.05 V | at most 250 ohm | 118 ohm | tt | met |
| bootstrap_output_capacitance (own) | at most 6 fF | 5.2 fF | tt | met |
| bootstrap_sfdr (own): held signal, 4.6875 MHz, -1 dBFS | at least 60 dB | 72.5 dB | tt | met |

Not measured yet, and on the pending list: the model rows (model_sndr, model_dnl, model_missing_codes, agreement), the routed controller's rows (ctrl_setup_slack, ctrl_hold_slack, ctrl_drc, ctrl_antenna) and the goal channel_power_uw.
The stretch rows model_sndr_3mhz and power_controller are printed as not measured for the same reasons.
The sine bench also printed an SFDR of 54.4 dB at tt (54.3 to 55.6 dB over the corners), which no row judges.

The whole list of open items, with their reasons, is in signoff/pending, and CI prints it.

## Running

Run the channel converting a -1 dBFS sine near Nyquist at the typical corner, and print its 32 codes and its SNDR (about 7 CPU minutes):

    make sine

Run the unit tests and the whole sign-off, as CI does:

    make check

The sign-off uses `signoff`, a tool that the project needs and that is installed on the machine; it is not part of this repository.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Tools

ngspice 45 with d_cosim and Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`.
`.ci/run` installs the Python packages and stops at once if a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file; wica_cdac.spice is typed out by make_cdac.py, wica.spice is the channel |
| rtl/ | wica_ctrl.sv and the d_cosim wrapper |
| benches/ | ngspice decks, the channel bench scripts and measurements, the controller's testbench |
| signoff/ | wica.toml, the locked wica.limits.toml, pending |
| doc/ | design review table, design failure notes |
| tests/ | unit tests of the measurements |

## Simulation cost

CPU minutes of each ngspice process of the channel benches, read from `ps` every 5 s during the run of `signoff run signoff/wica.toml` that made the results above (8 cores, 8 processes at a time, one thread each; a process's last seconds before it ended are not counted):

| Bench (simulated time) | tt | ss_cold |
|---|---|---|
| channel_sine (3.32 us: 0.32 us of reset, 30 conversions and the last codes) | 7.1 | 7.9 |
| channel_dc, one mismatch seed (dc.sp, 16 DC inputs, then test.sp, 16 test-mode decisions) | 3.4 + 3.0 | 3.6 + 3.0 |
| channel_dc, the run without mismatch that the agreement row reads | 3.9 + 3.3 | 4.2 + 3.3 |
| channel_ripple | 4.0 | 3.9 |
| channel_mirror | 4.2 | not run (tt only) |

A slice of the channel at ss_cold, the sine deck of that run stopped at 0.32 us and at 1.32 us and run alone with `/usr/bin/time`, took 49.7 and 184.1 CPU s: 2.2 CPU minutes a simulated microsecond of converting, where the plan assumed one.

The whole sign-off run took 20 min 58 s of wall time and 143 CPU minutes (user 8545 s, system 56 s, from `/usr/bin/time -v`) on 8 cores; on a machine with 2 cores the same run needs about 72 minutes.
The whole of CI, `.ci/run` on a clean clone with an empty HOME (Python packages, the pending list, the unit tests and the same sign-off run), took 21 min 46 s of wall time on the same 8 cores and gave the same figures.
