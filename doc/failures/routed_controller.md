# Routed controller in d_cosim dropped DAC control edges

The channel benches run the routed netlist of wica_ctrl in d_cosim, on the kit's cell models in Icarus, with the SDF of the corner's Liberty (slow at ss_cold and ss_hot, fast at ff_cold, typical at tt). Before, they ran the RTL at zero delay. The routed netlist and its SDFs are committed in rtl/routed by `make routed`, and the sign-off run compares them with the ones that its flow bench builds.

## What failed

The first runs used the same d_cosim output delay as the zero-delay image (50 ps), from `signoff sim signoff/wica.toml channel_sine --corner ss_cold -j 2` and the same with `--corner ff_cold`, extracted DAC:

| corner | sndr_db | decision_margin_ns | d7_clock_delay_ps | note |
|---|---|---|---|---|
| ss_cold | 44.91 | 1.96 | 4633 | codes of negative inputs about 1 LSB low |
| ff_cold | none | none | none | ngspice stopped on 56 "time reversal in Icarus Shim VPI" errors |

The zero-delay RTL had read 48.90 dB at ss_cold and 47.92 dB at ff_cold in the last sign-off run.

We ran the bench's own deck for 1.2 us at ss_cold with the DAC controls and top plates saved, and with the same routed image built to dump its ports to a VCD. Every decision agreed with the sign of the settled top-plate difference, but after the one-sided step of side P the difference was 1.06 LSB short of 64 LSB. C0a of side P (ctl_p1) fell in Icarus at 603.4 and 1003.4 ns, and it never fell on the analog side at those times. Its other falls, and those of the RTL image, all arrived.

## Cause

The simulator bridge loses events, and the circuit is not at fault. d_cosim passes an output on at its Icarus time plus its delay only when the current time point lies within that delay of the output. Otherwise it cuts the time step back to the output and discards the input events of the rest of the step. An output of the routed netlist falls between two time points because of its own delays, so this path is taken often, while the zero-delay image only changes its outputs at the time of an input edge.

## Fix

The routed model card in the channel's netlist now has a 150 ps delay, above the benches' 100 ps time step. We tried two values on the full 3.32 us channel_sine deck at ss_cold with the VCD image:

| d_cosim delay | control edges lost | sndr_db |
|---|---|---|
| 100 ps | 3 of 936 (ctl_p11, ctl_p9, ctl_p7 at 2303.4 ns, one code read 0 in place of 14) | 30.52 |
| 150 ps | 0 of 934 | 48.40 |

The bridges (50 ps in, 150 ps in d_cosim, half of the 50 ps edge out) now add 225 ps to every path through the controller. Sample, comp_clk and the DAC controls all shift together, so the DAC's settling time before each firing and d7_clock_delay are unchanged by it, and decision_margin_ns reads 225 ps less than the routed netlist would give.

Figures with the fix, the DAC extracted and the other blocks schematic, from `signoff sim signoff/wica.toml channel_sine --corner ss_cold -j 2` and the same with `--corner ff_cold`:

| corner | sndr_db | sfdr_db | decision_margin_ns | d7_clock_delay_ps | power_uw |
|---|---|---|---|---|---|
| ss_cold | 48.40 | 51.86 | 1.68 | 4634 | 32.0 |
| ff_cold | 51.07 | 57.16 | 3.10 | 4352 | 46.3 |

The same bench at `--corner tt` and `--corner ss_hot` (`-j 1`) read 51.07 and 48.85 dB, decision_margin_ns 2.66 and 1.76, d7_clock_delay_ps 4455 and 4629, and power_uw 36.8 and 32.4.

The ff_cold run had no time-reversal error. The sampling instant moves with the routed delay of sample (about 0.75 ns at the slow Liberty), and a 32-point record moves by a few dB with its sampling instants alone (design failure note on the D7 sampling edge), so a small change against the zero-delay figures says little on its own.
