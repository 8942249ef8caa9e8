# Drawn comparator decides too slowly at 0.66 V

The comparator must decide within 1.5 ns at 3.5 mV and 0.66 V common mode at every corner (row comparator_decision_066).
With its layout extracted it takes 1.733 ns at ss_cold (`signoff sim signoff/wica.toml comparator --corner ss_cold`, extracted layout), against 1.468 ns on the schematic as it stood before the drawing.
The first drawing took 1.759 ns, and shorter input, di and sa wiring brought it only to 1.729 and 1.733 ns.
The row stands on the pending list.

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

## Sizes tried on the extracted netlist

These were tried in the same copy of the netlist and are not drawn.

| change | decision |
|---|---|
| NAND PMOS 1u | 1.670 ns |
| NAND PMOS 1u and NMOS 1.2u | 1.660 ns |
| first inverter PMOS 0.4u | 1.658 ns |
| tail 0.5u | 1.612 ns |
| tail 0.5u and NAND PMOS 1u | 1.553 ns |

No change of size alone reaches 1.5 ns.
A larger tail also raises the noise, which reads 0.551 mV at ss_hot on the extracted layout against 0.6 mV (`signoff sim signoff/wica.toml comparator_noise --corner ss_hot`), and the offset change.

## Next steps

- Draw the output stage compactly: the inverters and NAND gates now span 2.4 um from PMOS to NMOS, and the SR latch's cross wires run 7.7 um on Metal3.
- Shorten sa: a smaller gap between the latch rows and the first inverter beside the latch.
- Then trade the tail against the noise row's margin on the extracted layout.
