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

All figures below come from the schematic (no block is drawn yet, and the DAC's top-plate wiring is a 4 fF estimate).
They were made by `signoff run signoff/wica.toml` on this revision unless the row names a `signoff sim` run.

RESULTS_TABLE

The whole list of open items, with their reasons, is in signoff/pending, and CI prints it.

## Running

Run the channel converting a -1 dBFS sine near Nyquist at the typical corner, and print its 32 codes and its SNDR (about 6 CPU minutes):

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

CPU_TABLE
