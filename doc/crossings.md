# Corner crossings

The sign-off corners pair slow devices with low supply and fast devices with high supply, with passives that follow the devices.
Before the corners count as closed, each block's shortest bench also runs where the specification's ranges cross those pairings.
`make crossings` runs them through benches/crossings.py, which reads benches/crossings.toml (the sign-off configuration plus the corners below and the channel runs).
CI never runs it, and `make crossings CROSSINGS_OPTIONS=--blocks-only` leaves out the channel.

| corner | devices | vdd | temp | passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_passives_wcs | ff | 1.32 V | -40 C | wcs |
| ss_passives_bcs | ss | 1.08 V | -40 C | bcs |

## Block benches

Every figure below is from the schematic, one run of `signoff sim benches/crossings.toml BENCH --corner CORNER` for each bench and corner.
The comparator rows were run on its present pair (2.5u, tail 0.4u). The bootstrap rows are those of the switch with its boosted NMOS in isolated p-wells, from one run of `signoff sim benches/crossings.toml bootstrap --corner ff_hot_low,ss_cold_high,ff_passives_wcs,ss_passives_bcs -j 2` (the switch of commit ffef29c); before the wells, with XMtop at 1u, they read 153.1, 96.7, 88.0 and 185.1 ohm and a stress of 1.153, 1.435, 1.392 and 1.236 V.
wica_decap has no bench of its own, so it is seen only through the other benches.

| row | limit | ff_hot_low | ss_cold_high | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|
| comparator_decision_055 | at most 6 ns | 0.912 | 2.803 | 1.005 | 3.473 |
| comparator_decision_066 | at most 1.5 ns | 0.718 | 1.094 | 0.616 | 1.468 |
| comparator_decision_0875 | at most 1.5 ns | 0.640 | 0.613 | 0.425 | 1.019 |
| comparator_input_capacitance | at most 6 fF | 4.96 | 4.75 | 5.07 | 4.75 |
| bootstrap_on_resistance | at most 250 ohm | 118.3 | 74.1 | 71.2 | 120.2 |
| bootstrap_output_capacitance | at most 6 fF | 5.17 | 5.22 | 5.16 | 5.22 |
| bootstrap_stress | at most 1.45 V | 1.150 | 1.398 | 1.368 | 1.177 |
| bootstrap_stress_bulk | at most 1.45 V | 1.116 | 1.370 | 1.369 | 1.134 |
| cdac_gain_error | within 0.3 % | -0.241 | -0.080 | -0.081 | -0.245 |
| cdac_settling | at most 0.25 LSB | 0.009 | 0.004 | 0.015 | 0.002 |

The cdac rows come from `signoff sim benches/crossings.toml cdac --corner ff_hot_low,ss_cold_high,ff_passives_wcs,ss_passives_bcs -j 4`, run again after the DAC bench was made to hold before it tracks (see the design failure note on the DAC bench start). Its first run had tracked from the operating point and read -0.352 % at ss_passives_bcs.
They are on the extracted DAC.

## Misses and repairs

- bootstrap_stress at ss_cold_high first read 1.474 V, on XMswitch from vout to its gate at the first track of the bench. The load of the 1.1 V instance starts discharged, so the gate rose to vin + vdd while vout still sat 0.9 V below the input behind 200 ohm and 2.4 pF. A slower gate lets vout follow. With XMtop at 2.5u in place of 4u a one-off deck gave 1.469 V, at 2u the bench gave 1.464 V, and at 1u it gave 1.435 V, which is kept. The gate then rises in about 0.9 ns on a full-scale step, well inside the 25 ns track. The design failure note on the switch's overstress lists these attempts with the rows at the four sign-off corners.

## Channel at the ends of the input common mode

benches/crossings.toml holds two command benches that run channel_dc with the input common mode at 0.55 V and 0.65 V (`python3 benches/channel_dc.py dc --common-mode 0.55 --every-set`, and 0.65), which test every code set in test mode, and rows of their own that judge them as the sign-off rows judge channel_dc.
`make crossings` runs each at ss_cold and ss_hot, the two corners where the comparator is slowest.
The four runs below were made with `signoff sim benches/crossings.toml channel_dc_cm055 --corner ss_cold -j 1` (and channel_dc_cm065, and ss_hot) on commit f883097, with the extracted DAC, the schematic switch and comparator, the top-plate route estimate and the routed controller, without mismatch.
Each run is one simulation of 16 DC frames and 42 test-mode frames (about 10.5 CPU min).

| input common mode | corner | code_error_lsb | test, mirror and added codes wrong | decision_margin_ns |
|---|---|---|---|---|
| 0.55 V | ss_cold | 0.537 | 0 | 1.343 |
| 0.55 V | ss_hot | 0.537 | 0 | 1.669 |
| 0.65 V | ss_cold | 0.432 | 0 | 1.566 |
| 0.65 V | ss_hot | 0.432 | 0 | 1.681 |

Every row is met: code error at most 1 LSB, no wrong decision, and a margin of at least 0.41 ns at the controller's ports (the note on the decision margin).
The model's codes differ from the transistors' by at most 1 LSB in all four.
At 0.55 V and ss_cold the worst margin is 1.343 ns with a held decision's port delay of 0.938 ns; counted from the StrongARM's resolution alone it would read 1.566 ns.
An earlier form of the bench loaded the first scan code with a frame that converted exactly 0 LSB, and at 0.55 V and ss_cold the balanced comparator then took 6.8 ns to split; every frame is now judged and none sits on a transition.
