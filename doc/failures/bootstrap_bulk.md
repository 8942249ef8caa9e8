# Sampling switch bulk stress

The NMOS of the sampling switch whose gate or drain sits on the boosted nodes had their bulk on vss.
In track their gate reaches vin + vdd, so the gate-to-bulk voltage was 2.29 V at ff_cold with the input at 1.1 V, against the 1.45 V that the architecture allows between any two terminals.
The bootstrap bench printed it as bulk_max_v and no row judged it (`signoff sim signoff/wica.toml bootstrap --corner ff_cold -j 2`, schematic, before the change).

| device | pair | voltage at ff_cold, input 1.1 V |
|---|---|---|
| XMupper | ctop to bulk | 2.29 V |
| XMswitch, XMbottom, XMfollow | gate to bulk | 2.28 V |
| XMcascode | drain (upper) to bulk | 1.91 V |

## Fix

XMswitch, XMbottom, XMfollow and XMupper sit in an isolated p-well (an n-well ring over nBuLay, which the kit's LVS deck derives as iso_pwell) whose bulk is tied to cbot.
XMbottom holds cbot at vin in track and XMground holds it at vss in hold, so the well needs no switch of its own.

- In track the well is at vin, and the gate, ctop and upper stay within about vdd of it.
- In hold the well is at vss, below vout, vin and every other n+ node in it, whatever the input does.
- At both edges cbot moves with the gate, so the gate-to-well voltage equals XMbottom's gate-to-drain voltage, which bootstrap_stress already holds.

A well with its own small switch does worse at the hold edge.
If it falls after cbot, the drains on cbot are forward-biased against it, and if it falls before the gate, the gate-to-well voltage rises towards vin + vdd.

XMcascode has a p-well of its own on its source mid, which XMpre holds at vdd in track and XMoff pulls to vss in hold.
In the well on cbot its source was forward-biased by up to 0.64 V for about 0.1 ns at every hold edge, because XMoff pulls mid down before XMground pulls cbot.

The junction of each p-well to its deep n-well is a kit cparasitic at the kit's zero-bias value for the box (0.97 fF/um2 inside the 1.05 um ring and 0.44 fF/um along it): 79 fF on cbot for a 12 x 9 um box and 19 fF on mid for 7 x 5 um.
These are estimates, like wire loads, and go when the cell is drawn.
The deep n-wells sit on vdd, so their junctions to the substrate load only the supply and are left out.
The kit's isolbox diode was tried first and stalled the operating point (attempts 1 and 2).
A copy of it with the breakdown emission coefficient nbv raised from 0.1 to 1 converged in the same deck.

Without body effect the switch's on-resistance falls from 180 to 131 ohm at ss_hot. The hold capacitance is unchanged (5.16 to 5.24 fF), because the drain junction faces cbot at vss in hold, as it faced vss before.

## Stepped input

The bootstrap bench has a third stress instance, whose input steps between 0.15 V and 1.1 V in the middle of every hold, up and down in turn.
Each track then starts with vout 0.95 V away from the input.
In hold the well on cbot never rises above vout or vin, and its margin is smallest, 7 mV, while sample falls (attempt 3, ss_cold, ss_hot and ff_cold).
At the track start cbot rises ahead of vout, which forward-biases XMswitch's drain by up to 0.26 V (attempt 3, the four corners).

## Attempts

Every figure comes from the schematic, with `signoff sim signoff/wica.toml BENCH --corner CORNER` for the benches bootstrap and bootstrap_sfdr.

| attempt | change | bulk_max_v | stress_max_v | forward_max_v | held SFDR | corners |
|---|---|---|---|---|---|---|
| 0 | bulk on vss | 2.290 V | 1.367 V | 0.15 V | 69.9 dB (from the note "Sampling switch overstressed its devices") | ff_cold |
| 1 | one p-well on cbot for the five NMOS, kit isolbox of 12 x 9 um; stepped input; bench shunt 1 Tohm | no value | no value | no value | 72.2 dB | ff_cold, operating point failed |
| 1 | the same with a 10 Gohm shunt | 1.371 V | 1.371 V | 0.64 V (XMcascode, mid below cbot) | 72.2 to 81.2 dB | tt, ss_cold, ss_hot, ff_cold |
| 2 | XMcascode in a well of its own on mid (isolbox 6 x 5 um), shunt 10 Gohm | 1.362 V | 1.362 V | 0.37 V | 70.2 dB | the four corners; bootstrap_sfdr failed its operating point at ss_cold |
| 3 | both well junctions as kit cparasitic, shunt back at 1 Tohm | 1.363 V | 1.363 V | 0.36 V | 69.5 to 75.5 dB | the four corners |

Attempt 1 met every row at the four corners and gave 52.2 dB SNDR in channel_sine at ss_cold.
Its operating point converged only with the bench shunt at 10 Gohm, and whether it converged depended on the shunt and on the deck.
Attempt 2 kept the 10 Gohm shunt.

The operating points were checked on one-off copies of the decks that signoff wrote, cut to 2 ns and run at tt, ss_cold, ss_hot, ff_cold and ss_cold_high.
With attempt 3 every one converged: bootstrap (shunt back at 1 Tohm) and bootstrap_sfdr, both also with the switch-width fault applied, cdac and channel_sine.

## Present circuit

Attempt 3, schematic:

| corner | on-resistance | hold capacitance | stress | bulk | forward | held SFDR |
|---|---|---|---|---|---|---|
| tt | 92.8 ohm | 5.20 fF | 1.256 V | 1.245 V | 0.28 V | 71.8 dB |
| ss_cold | 114.5 ohm | 5.22 fF | 1.204 V | 1.133 V | 0.36 V | 75.4 dB |
| ss_hot | 131.1 ohm | 5.24 fF | 1.197 V | 1.117 V | 0.26 V | 75.5 dB |
| ff_cold | 73.0 ohm | 5.16 fF | 1.363 V | 1.363 V | 0.29 V | 69.5 dB |

The largest bulk pairs are now at the swing of the supply itself: XMkick from pgate to vss, and XMcascode from its gate on vdd to its well on mid in hold.
In the well on cbot the largest pair at ff_cold is XMfollow's pgate to bulk, 1.350 V.
The largest forward bias is XMcascode's drain (upper) below its well at the track start, because XMpre lifts mid to vdd before the gate has charged upper.

The channel still converts. channel_sine at ss_cold reads 52.22 dB SNDR, 2.45 ns decision margin, 4146 ps D7 clock delay and 29.79 uW, against 48.90 dB, 2.43 ns, 4146 ps and 29.31 uW with the switch's bulk on vss (`signoff sim signoff/wica.toml channel_sine --corner ss_cold`, schematic switch and comparator, extracted DAC).

The corner crossing ss_cold_high gives 1.398 V stress, 1.370 V bulk and 0.38 V forward (`signoff sim benches/crossings.toml bootstrap --corner ss_cold_high -j 2`).
With the switch-width fault applied to a copy, the bootstrap bench at ss_cold reads 1227 ohm, so the fault is still caught.

## Operating point of the planted switch fault

In the first sign-off run with the wells (clean clone of commit 2a6262d), the planted fault bootstrap_switch_width (XMswitch at 0.8u) was not caught: the bootstrap bench at tt found no operating point, after direct Newton, gmin stepping and source stepping had all failed, so the run gave no value.
With the first Newton run skipped (option noopiter), gmin and source stepping still failed on the patched switch, and ngspice's transient operating point then converged, where before it had stopped with a time step too small.
On the real switch the same option lets gmin stepping converge at tt, ss_cold and ss_hot, while ff_cold takes the transient operating point (sign-off run of commit bcd326b, whose report notes this fallback for the bootstrap bench, and for bootstrap_sfdr at ss_cold).
Both benches hold for four bit cycles, as after reset, before the first track, and read no figure before it.
With the option, the bench on the patched switch reads 758 to 1401 ohm at the four corners, and on the real switch it gives the same on-resistance, hold capacitance, stress and bulk figures as that sign-off run, to the printed digits (`signoff sim signoff/wica.toml bootstrap --corner tt,ss_cold,ss_hot,ff_cold -j 4`, on copies with and without the patch).

## Start of the DAC bench

In the same sign-off run, cdac_gain_error read -0.2997 % at ss_cold (limit 0.3 %) and cdac_settling 0.119 LSB, against -0.10 % and 0.002 LSB with the switch before the wells.
The bench takes its operating point in track and gave the bootstrap capacitors a first hold of 7.5 ns.
With the wells, ctop was still only 0.34 V above cbot at the end of the following track, so at the start of the measured hold the gate discharged through XMupper, whose gate is ctop, for about 15 ns, and the switch still conducted when the DAC stepped.
The channel holds four cycles in reset before its first track, and its later holds last nine cycles.
The bench's first hold is now 32.5 ns, as in reset, and the DAC bench then reads -0.096 % and 0.008 LSB at ss_cold, with the other corners unchanged (`signoff sim signoff/wica.toml cdac --corner tt,ss_cold,ss_hot,ff_cold -j 3`, extracted DAC).

## Drawn wells

The switch is now drawn, and the estimates XWell and XWellmid are gone.
Each well is the hole of an NWell ring on vdd over nBuLay, 12.34 x 8.10 um on cbot and 6.70 x 6.10 um on mid (outer sides).
The extraction holds no well junction, so cbot and mid are ports, and every deck that holds the switch adds the kit's isolbox for each ring.
The stress post reads those junctions from the outer nets (its --junction arguments), so bulk_max_v and forward_max_v still cover them.
With the extracted switch the largest well junction voltage is 1.105 V (mid to vdda) and its forward bias 0.024 V at ss_hot, and the rows read 1.144 V stress and 1.141 V bulk at ss_hot, 1.164 V and 1.147 V at ss_cold, and 1.384 V and 1.381 V at ff_cold (`signoff sim signoff/wica.toml bootstrap --corner CORNER`).
The note "Operating point of the bootstrap bench with the kit's well junctions" has the bench option that the isolbox needs at ff_cold.
