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

Every figure below is from one run of `signoff sim benches/crossings.toml BENCH --corner ff_hot_low,ss_cold_high,ff_passives_wcs,ss_passives_bcs -j 4` for each bench on commit a74ff38, with the DAC, the switch and the comparator extracted.
wica_decap has no bench of its own, so it is seen only through the other benches.

| row | limit | ff_hot_low | ss_cold_high | ff_passives_wcs | ss_passives_bcs |
|---|---|---|---|---|---|
| comparator_decision_055 | at most 6 ns | 0.849 | 3.137 | 0.943 | 3.882 |
| comparator_decision_066 | at most 1.5 ns | 0.649 | 1.100 | 0.576 | 1.445 |
| comparator_decision_0875 | at most 1.5 ns | 0.558 | 0.567 | 0.379 | 0.918 |
| comparator_input_capacitance | at most 6 fF | 4.48 | 5.83 | 4.55 | 5.53 |
| bootstrap_on_resistance | at most 250 ohm | 132.4 | 81.1 | 75.8 | 146.7 |
| bootstrap_output_capacitance | at most 6 fF | 5.45 | 5.54 | 5.43 | 5.54 |
| bootstrap_stress | at most 1.45 V | 1.132 | 1.394 | 1.386 | 1.146 |
| bootstrap_stress_bulk | at most 1.45 V | 1.130 | 1.392 | 1.383 | 1.145 |
| bootstrap_first_boost | at least 0.75 V | 0.916 | 1.172 | 1.162 | 0.932 |
| cdac_gain_error | within 0.3 % | -0.172 | -0.014 | -0.013 | -0.183 |
| cdac_settling | at most 0.25 LSB | 0.008 | 0.003 | 0.013 | 0.009 |

Every row is met. On the schematics of the comparator and the switch and the 3.5 um DAC units, comparator_decision_066 read 1.468 ns at ss_passives_bcs, bootstrap_stress 1.398 V at ss_cold_high, and cdac_gain_error -0.245 % at ss_passives_bcs.

The cdac rows come from `signoff sim benches/crossings.toml cdac --corner ff_hot_low,ss_cold_high,ff_passives_wcs,ss_passives_bcs -j 4`, run again after the DAC bench was made to hold before it tracks (see the design failure note on the DAC bench start). Its first run had tracked from the operating point and read -0.352 % at ss_passives_bcs.
They are on the extracted DAC.

## Misses and repairs

- bootstrap_stress at ss_cold_high first read 1.474 V, on XMswitch from vout to its gate at the first track of the bench. The load of the 1.1 V instance starts discharged, so the gate rose to vin + vdd while vout still sat 0.9 V below the input behind 200 ohm and 2.4 pF. A slower gate lets vout follow. With XMtop at 2.5u in place of 4u a one-off deck gave 1.469 V, at 2u the bench gave 1.464 V, and at 1u it gave 1.435 V, which is kept. The gate then rises in about 0.9 ns on a full-scale step, well inside the 25 ns track. The design failure note on the switch's overstress lists these attempts with the rows at the four sign-off corners.

## Channel at the ends of the input common mode

benches/crossings.toml holds two command benches that run channel_dc with the input common mode at 0.55 V and 0.65 V (`python3 benches/channel_dc.py dc --common-mode 0.55 --every-set`, and 0.65), which test every code set in test mode, and rows of their own that judge them as the sign-off rows judge channel_dc.
`make crossings` runs each at ss_cold and ss_hot, the two corners where the comparator is slowest.
The four runs below were made with `signoff sim benches/crossings.toml channel_dc_cm055 --corner ss_cold -j 1` (and channel_dc_cm065, and ss_hot) on commit a74ff38, with the DAC, the switches and the comparator extracted, the top-plate route estimate and the routed controller, without mismatch.
Each run is one simulation of 16 DC frames and 42 test-mode frames.

| input common mode | corner | code_error_lsb | test, mirror and added codes wrong | decision_margin_ns |
|---|---|---|---|---|
| 0.55 V | ss_cold | 0.462 | 0 | 1.075 |
| 0.55 V | ss_hot | 0.462 | 0 | 1.513 |
| 0.65 V | ss_cold | 0.462 | 0 | 1.340 |
| 0.65 V | ss_hot | 0.462 | 0 | 1.636 |

Every row is met: code error at most 1 LSB, no wrong decision, and a margin of at least 0.41 ns at the controller's ports (the note on the decision margin).
The model's codes equal the transistors' in all four.
On commit f883097 (schematic switch and comparator, 3.5 um units) the same runs gave code errors of 0.537 and 0.432 LSB and margins of 1.343 to 1.681 ns.
An earlier form of the bench loaded the first scan code with a frame that converted exactly 0 LSB, and at 0.55 V and ss_cold the balanced comparator then took 6.8 ns to split; every frame is now judged and none sits on a transition.

The crossings were not run again on the controller with the request input (commit 380e23a and after).
Its channel_dc runs at 0.55 V and 0.65 V also convert the frames on request, and benches/crossings.toml now judges their code error (at most 1 LSB) and the margin against the new bar of 0.64 ns, the routed capture need of that controller; the figures above stand for the controller before it.
