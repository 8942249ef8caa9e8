# Drawn comparator decides too slowly at 0.66 V

The comparator must decide within 1.5 ns at 3.5 mV and 0.66 V common mode at every corner (row comparator_decision_066).
With its layout extracted it takes 1.733 ns at ss_cold (`signoff sim signoff/wica.toml comparator --corner ss_cold`, extracted layout), against 1.468 ns on the schematic as it stood before the drawing.
The first drawing took 1.759 ns, and shorter input, di and sa wiring brought it only to 1.729 and 1.733 ns.
A faster output latch and a stronger first inverter now meet the row at every corner (see Fix).

## Cause

Two things add up.

- The schematic with the pair in two fingers (ng=2, as drawn) reads 1.546 ns at ss_cold, against 1.4665 ns with the same devices in one finger (`signoff sim signoff/wica.toml comparator --corner ss_cold --schematic`). The kit's wrapper adds its estimate of layout fringe capacitance to schematic devices (pre_layout=1), and that estimate differs with the finger count. Extracted devices carry pre_layout=0.
- The wiring. The extracted netlist with every wiring capacitor removed decides in 1.274 ns, so the drawn wires cost 0.46 ns.

The wiring's share was split by removing one group of wiring capacitors at a time from a copy of the extracted netlist and rerunning the 0.66 V transient in ngspice (layout before sa moved to Metal4, 1.729 ns with all wiring):

| wiring removed | decision |
|---|---|
| none | 1.729 ns |
| all | 1.274 ns |
| output stage (sai, sab, outp, outn, np, nn) | 1.488 ns |
| sa_n and sa_p | 1.516 ns |
| di_n and di_p | 1.692 ns |
| sai only | 1.615 ns |
| outp, outn, np and nn only | 1.608 ns |
| sa_n to sa_p only | 1.664 ns |

The same runs timed each node from clk at 50 % to the node at half supply, for the slowest decision:

| node | extracted | no wiring |
|---|---|---|
| di | 0.30 ns | 0.24 ns |
| sa | 0.80 ns | 0.61 ns |
| sai | 1.27 ns | 0.97 ns |
| sab | 1.43 ns | 1.10 ns |
| first output | 1.56 ns | 1.18 ns |
| second output | 1.73 ns | 1.27 ns |

The slowest decision is the second output of the SR latch, and the largest single step is the first inverter's weak PMOS charging sai (0.83 fF of wiring).
The sa nets carry about 2.1 fF of wiring each plus 1.0 fF between them, mostly the drain strips through the 1.45 um gap between the NMOS and PMOS rows, the cross-coupling wires and the riser to the first inverter.

## Attempts

Each attempt below was simulated on a copy of the extracted netlist at ss_cold, with the 0.66 V transient of the comparator deck run alone in ngspice and timed as the deck times it (worst edge of outp).
They are not drawn, except the last.

| attempt | change | decision |
|---|---|---|
| 1 | NAND PMOS 1u | 1.670 ns |
| 2 | NAND PMOS 1u and NMOS 1.2u | 1.660 ns |
| 3 | first inverter PMOS 0.4u | 1.658 ns |
| 4 | tail 0.5u | 1.612 ns |
| 5 | tail 0.5u and NAND PMOS 1u | 1.553 ns |
| 6 | output stage wiring halved | 1.613 ns |
| 7 | output stage wiring removed | 1.485 ns |
| 8 | outp to outn coupling removed | 1.681 ns |
| 9 | sa wiring halved | 1.621 ns |
| 10 | first inverter PMOS 0.6u | 1.588 ns |
| 11 | first inverter PMOS 0.8u | 1.556 ns |
| 12 | first inverter PMOS 1.2u | 1.534 ns |
| 13 | attempt 12 with NAND PMOS 1u and NMOS 1.2u | 1.470 ns |
| 14 | NOR latch straight on sai, second inverter dropped, first inverter PMOS 0.8u | 1.460 ns |
| 15 | cross-coupled inverters set by NMOS on sai, second inverter dropped, first inverter PMOS 0.8u | 1.420 ns |
| 16 | driver latch (see Fix) with 0.6u drivers and 0.3u keepers, first inverter PMOS 0.3u | 1.603 ns |
| 17 | attempt 16 with pull-ups 1u and first inverter PMOS 0.8u | 1.383 ns |
| 18 | driver latch as drawn: first inverter PMOS 0.7u, second inverter 0.3u and 0.3u, pull-ups and keeper PMOS 0.5u, pull-downs and keeper NMOS 0.4u | 1.411 ns |

Attempts 6 to 9 show that drawing alone cannot meet the row with any margin. An output stage with no wiring at all still gives 1.485 ns, and halving the output stage's or the sa wiring saves about 0.11 ns each.
The first inverter's PMOS was weak so that it would not trip in the StrongARM's common-mode dip.
The losing sa dips to 0.57 V at ss_cold and 0.75 V at ff_cold at 0.66 V common mode, and with a 0.8u PMOS the losing sai rises by only 0.02 V and 0.09 V, so the PMOS can be much wider.

## Fix

The NAND latch is replaced by a driver latch, drawn in the same place with the same count of devices.
Each output is pulled up by a 0.5u PMOS on its own side's sab and pulled down by a 0.4u NMOS on the other side's sai, and a cross-coupled inverter pair (0.5u and 0.4u) holds the state through reset.
The falling output now moves one gate after sai, where the NAND latch moved it two gates after sab.
The first inverter's PMOS is 0.7u, and the second inverter is 0.3u and 0.3u because sab now drives one pull-up only.
The function is that of the NAND latch, except that an unresolved StrongARM that brought both sai up would leave both outputs fighting near mid-supply, where the NAND latch held both high.

In the drawing, the output cell keeps the NAND's PMOS row (own output, sab, vdd, other output, own output) and its NMOS row becomes other output, sai, vss, other output, own output.
The keeper's gate runs through both rows, and the driver gates are split, with the pull-down's gate pad fed by sai on Metal2.
The first inverter's PMOS hangs below the row so that its gate pad keeps clear of the Activ.
Each output leaves its own side on Metal3 from the PMOS strap and crosses the centre line, outp below the output stage and outn above it, so the two no longer run side by side.

Figures of the drawn circuit (`signoff sim signoff/wica.toml BENCH --corner CORNER`, extracted layout unless stated):

| row | corner | figure | limit |
|---|---|---|---|
| comparator_decision_066 | ss_cold | 1.445 ns | 1.5 ns |
| comparator_decision_066 | ss_hot | 1.157 ns | 1.5 ns |
| comparator_decision_066 | tt | 0.768 ns | 1.5 ns |
| comparator_decision_066 | ff_cold | 0.576 ns | 1.5 ns |
| comparator_decision_066 | ss_cold, schematic | 1.275 ns | 1.5 ns |
| comparator_decision_055 | ss_cold | 3.88 ns | 6 ns |
| comparator_decision_0875 | ss_cold | 0.918 ns | 1.5 ns |
| comparator_input_capacitance | ss_cold | 5.53 fF | 6 fF |
| comparator_noise | ss_hot | 0.548 mV | 0.6 mV |
| comparator_offset_change, 8 seeds | ss_hot | 3.625 mV worst, 1 seed over | 2.1 mV |

BENCH is comparator, comparator_noise, or comparator_offset with --samples 8, and the schematic figure adds --schematic.
The offset change was 5.175 mV worst with 4 seeds over before, but the seeds draw their mismatch per extracted device, so the two sets are not the same draws.
In the drawn comparator the losing sai rises by at most 0.17 V in the dip (ff_cold, 0.875 V common mode), well below the pull-down's threshold. This comes from the comparator deck's transients at all three common modes, rerun in ngspice on the extracted netlist with sa and sai saved, at ss_cold, tt and ff_cold.
The block still signs off alone with a systematic offset of at most 0.059 mV (`signoff run signoff/wica_comparator.toml -j 2`, at ss_cold).
