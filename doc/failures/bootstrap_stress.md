# Sampling switch overstressed its devices

The first sampling switch put 1.77 V between drain and source of XMcascode at the hold edge with the input at 1.1 V, against the 1.45 V that the architecture allows at any edge (ff_cold, schematic).
At the track edge cbot fell 0.33 V below vss, which put 1.65 V from gate to source on XMkick, and ctop fell 0.41 V below vdd, which forward-biased the drain of XMcharge against its n-well.

The figures below come from a one-off deck holding only the two stress instances of the bootstrap bench (input at 0.15 V and 1.1 V, 200 ohm, a DAC side as load) at ff_cold, schematic, measured by benches/stress.py as the bootstrap bench does.
SFDR is the held differential signal of the bootstrap_sfdr deck at ff_cold.

## Causes

- A cascode with its gate on vdd can't lift its source above vdd - Vt, about 0.85 V at ff_cold. With the gate node at vin + vdd (2.3 V), it has 1.45 V or more across it whenever it conducts, and more once XMoff has pulled mid to ground.
- At the track edge XMground lets go of cbot before XMbottom holds it. The charge that ctop hands to the gate then comes out of cbot's own parasitic, so cbot and ctop dip together.

## Attempts

| attempt | change | stress | SFDR |
|---|---|---|---|
| 0 | first circuit | 1.77 V, XMcascode | 69.3 dB |
| 1 | XMpre holds mid at vdd in track, XMassist (gate on sample) lifts cbot at the track edge, XMground 0.3u/0.5u | 1.85 V, XMcascode at the hold edge | not run |
| 2 | attempt 1 with XMoff 0.4u | 1.69 V, XMcascode | not run |
| 3 | XMground back to 2u, XMoff 0.3u, so cbot drags the gate down by vin before the slow discharge | 1.435 V | 55.7 dB (50.3 dB at tt) |
| 4 | attempt 3 with XMoff 0.6u and 1u | 1.54 V and 1.63 V | 59.2 dB and 63.4 dB |
| 5 | XMoff gated by a NOR of sample and cbot, so the gate discharges only once cbot is low | 1.53 V, mid kicked above vdd | 54.3 dB |
| 6 | a second cascode XMupper above XMcascode with its gate on ctop, XMoff 2u again | 1.444 V | 63.3 dB |
| 7 | attempt 6 with both cascodes 4u | 1.437 V | 67.4 dB |
| 8 | attempt 7 with XMassist 1u | 1.43 V | 67.3 dB |
| 9 | attempt 8 with XMtop 2.5u, at ss, 1.32 V, -40 C (corner crossing ss_cold_high) | 1.469 V, XMswitch from vout to gate | not run |
| 10 | XMtop 2u, ss_cold_high | 1.464 V | not run |
| 11 | XMtop 1u (the present circuit), ss_cold_high | 1.435 V | 69.9 dB |

Attempts 3 to 5 show that the gate must fall fast and at once at the hold edge.
While the switch stays on with cbot already falling, XMbottom draws the input down through the switch, and the held signal loses 5 to 15 dB of SFDR.

## Fix

The gate discharges through two cascodes in series.
XMupper takes its gate from ctop, so in track it sits as a diode just below the boosted gate, and in the discharge its source stays one Vgs below ctop while XMcascode holds mid one Vgs below vdd.
The gate-to-vss voltage is then shared by XMupper, XMcascode and XMoff, and the discharge is as fast as before.
XMassist lifts cbot towards vin as soon as sample rises, so cbot no longer dips below vss and ctop stays within 0.2 V of vdd.

At the corner crossing of slow devices with high supply and cold (ss_cold_high), attempt 8 still put 1.474 V across XMswitch from vout to gate at a track that starts with vout 0.9 V below a 1.1 V input. The gate rose to vin + vdd in about 0.3 ns while vout lagged behind 200 ohm and the DAC side. XMtop at 1u slows the gate's rise to about 0.9 ns on such a step, so vout follows it. The held SFDR only depends on the hold edge and is unchanged or better.

The bootstrap bench holds the row bootstrap_stress at every corner, and the other rows of the switch still hold (`signoff sim signoff/wica.toml bootstrap --corner CORNER -j 2` and the same for bootstrap_sfdr, schematic, attempt 11):

| corner | stress | on-resistance | hold capacitance | held SFDR |
|---|---|---|---|---|
| tt | 1.286 V | 120.9 ohm | 5.20 fF | 71.3 dB |
| ss_cold | 1.265 V | 172.0 ohm | 5.22 fF | 74.5 dB |
| ss_hot | 1.236 V | 179.6 ohm | 5.24 fF | 74.5 dB |
| ff_cold | 1.367 V | 91.4 ohm | 5.16 fF | 69.9 dB |

The corner crossings give 1.153 V (ff_hot_low), 1.435 V (ss_cold_high), 1.392 V (ff_passives_wcs) and 1.236 V (ss_passives_bcs), all recorded in the corner-crossing results.

The bench's record starts at 20 ns, because its discharged start rings vdda up to 1.5 V in the first 5 ns.

## Remaining

- At the hold edge XMground still pulls cbot down while XMbottom is on for the last part of the gate's fall. The input source supplies that current for about 100 ps, and the held SFDR stays within its row at every corner.
- The NMOS with a gate or drain on the boosted nodes have since moved into isolated p-wells, and their bulk pairs are judged by the row bootstrap_stress_bulk. The note "Sampling switch bulk stress" has that change and the switch's present figures.
