# Converter model

The model in model/ converts an input decision by decision, switching the DAC halves exactly as wica_ctrl does.
Its parameters are never typed in. The command bench `model` simulates three block decks at the run's corner and mismatch sample, builds the parameters from what they print, and then converts a sine near Nyquist, a sine near 3 MHz and a fine ramp.

## Equations

The switch samples the differential input v with slope s and holds

    held = a0 + a1 v + a3 v^3 + b1 s + b3 v^2 s + n_ktc

where n_ktc is Gaussian with variance kT/C_p + kT/C_n, the top-plate capacitances of both sides.
Each side has 13 switching halves (C6a to C1b and C0a) with weights w in units of 1/128 of that side's whole top-plate capacitance, parasitic included.
A half whose bottom plate moves from the tracking state to vref moves its top plate by w/128 of vref, so

    top_p = vcm + held/2 + vref * sum over P halves of (state - track) * w_p / 128
    top_n = vcm - held/2 + vref * sum over N halves of (state - track) * w_n / 128

The gain alpha of a side is the sum of its 13 weights over 127, so the parasitic acts through the weights and needs no term of its own.
Each decision is

    D = (top_p - top_n - vos((top_p + top_n)/2) + n_comparator + k_supply * (ripple(t_decision) - ripple(t_sample))) > 0

with the comparator's trip point vos interpolated linearly over the common mode of that decision.
The common mode does not depend on the input, only on the DAC state, so it is 0.6 V at D7, 0.825 V after the one-sided step, 0.7125 V after C6 steps down, and then climbs back towards 0.825 V.

The switching follows wica_ctrl: D7 with no switching, the lower side's every capacitor one state up (C0a to vref), C6 of the higher side one state down, then C5 to C1 of side N (D = 1) or P (D = 0) one state up.
In test mode the bits of the scan code above its lowest set bit are applied as if decided, and the comparator's decision at the lowest set bit is returned.
`model.converter.transition` gives the input at which that decision turns, the transition into the code.
The unit tests reproduce the review's per-half cases (P's C6b one LSB light with C5a one LSB heavy moves 125 transitions and none of the fifteen test codes).
Random draws use fixed seeds.

## Parameters

| parameter | deck | how |
|---|---|---|
| half weights w_p, w_n | benches/model_dac.sp | both extracted DAC sides in hold, with the sampling switches open and the comparator in reset on the top plates; AC at 1 MHz on vref with one more half at vref in each run |
| top-plate capacitance, kT/C | benches/model_dac.sp | impedance of each top plate to an AC current |
| supply coupling k_supply | benches/model_dac.sp | differential top-plate voltage per volt of AC on vdda plus that on vddd |
| trip point vos at 0.55, 0.7 and 0.875 V | benches/model_comparator.sp | bisection over +-51.2 mV in 9 transients of one decision each (0.2 mV resolution) |
| comparator noise (an estimate) | benches/model_comparator.sp | .noise at the integration-phase operating point, as in the comparator's noise bench, largest of the three common modes |
| a0, a1, a3, b1, b3 | benches/model_bootstrap.sp | the switch pair on eight frames of a 4.6875 MHz sine, 0.8 V peak differential, least-squares fit to the held values |

The comparator deck holds the same instances as the comparator's offset bench, so a sample draws the same mismatch in both.
Over the 8 samples at tt its trip points at 0.55 and 0.875 V lie within 0.15 mV of that bench's (for example -14.1 and -12.9 mV against -14.125 and -12.975 mV on sample 1), from `signoff sim signoff/wica.toml comparator_offset --corner tt -j 2`.
The ripple is the square of the ripple row (20 mV peak-to-peak at 2.71 MHz on vdda and vddd).
A deck that ngspice fails, or a figure that is missing or unreadable, stops the bench with an error.

## Records

| figure | record |
|---|---|
| sndr_db | 4096 conversions of a -1 dBFS sine with 2047 cycles (4.9976 MHz), coherent |
| sndr_3mhz_db | the same with 1229 cycles (3.0005 MHz) |
| dnl_max_lsb, inl_max_lsb, missing_codes | code density of a ramp of 256 points per LSB from -136 to +136 LSB, inner codes 1 to 254 |

Every record carries comparator noise, kT/C, the held-signal distortion and the supply ripple.

## Results

Worst of the 8 mismatch samples of each row, from `signoff sim signoff/wica.toml model --corner CORNER -j 2`.
The figures come from the model, with parameters from the extracted DAC and the schematics of the switch and comparator.

| corner | sndr_db | dnl_max_lsb | missing_codes | sndr_3mhz_db | inl_max_lsb |
|---|---|---|---|---|---|
| tt | 48.42 | 0.280 | 0 | 48.42 | 0.262 |
| ss_cold | 48.52 | 0.264 | 0 | 48.54 | 0.240 |
| ss_hot | 48.37 | 0.377 | 0 | 48.40 | 0.320 |
| ff_cold | 48.32 | 0.243 | 0 | 48.39 | 0.281 |

The limits are 44 dB, 0.6 LSB and no missing code (47 dB for the 3 MHz stretch figure, at tt only).
These figures predate the drawn switch and comparator and the 3.8 um DAC unit. With all three extracted, the clean-clone sign-off run of commit a74ff38 gave a lowest SNDR of 48.32 dB (ff_cold seed 1), a largest DNL of 0.380 LSB (ss_cold seed 6) and no missing code; its trip points span -18.7 to +8.3 mV over the samples.
An ideal 8-bit converter gives 48.9 dB on the same sine, so comparator noise, mismatch and distortion together cost about 0.5 dB.

Over the same runs the comparator's trip point spans -14.3 to +9.3 mV over the samples, the noise estimate 0.40 to 0.62 mV rms, kT/C 0.049 to 0.060 mV rms, and the DAC gain error -0.09 % (ss) to -0.26 % (ff_cold).

## Agreement with the transistors

channel_dc converts its 16 DC inputs on transistors (extracted DAC) and then runs the three decks and the model on the same inputs, with the model's noise left out because devices are silent in a transient.
`signoff sim signoff/wica.toml channel_dc --corner C --samples 0 -j 1`, the run without mismatch:

| corner | model_diff_lsb | transistor codes that differ | model codes |
|---|---|---|---|
| tt | 1 | 53 at -73.969 LSB, 202 at +73.969 LSB | 54, 201 |
| ss_cold | 1 | 53 at -73.969 LSB, 202 at +73.969 LSB | 54, 201 |

The other 14 codes agree. Both differing inputs lie 0.03 LSB from the ideal transition at 74 LSB. The model's held inputs lie 0.004 LSB (tt) and 0.075 LSB (ss_cold) below its transition into 202, and 0.018 and 0.049 LSB beyond its transition into 54, so model and transistors disagree only on which side of a transition an input falls.
The row agreement (at most 1 LSB) is met at both corners with no margin.

## Cost

One model run at ff_cold without mismatch took 13.4 CPU seconds (`/usr/bin/time python3 model/bench.py` in a run folder of that corner): the DAC deck 3.8 s, the comparator deck 6.8 s, the switch deck 3.0 s and the records under 1 s.
The eight samples of `signoff sim signoff/wica.toml model --corner CORNER -j 2` took 114 s (tt), 119 s (ss_cold), 111 s (ss_hot) and 147 s (ff_cold) of CPU, extraction included, so the 32 runs of the model rows take about 8 CPU minutes and the rerun of the planted fault as much again.
In channel_dc the decks and the model add about 14 CPU seconds to the run without mismatch. They are not run in the mismatch samples.

## Planted fault

tests/faults/cdac_half_order.patch lists the small halves of spice/make_cdac.py with their a halves first, so ctl4 drives C1a's one unit and ctl3 C2b's two.
Schematic and layout both follow the table, so LVS still matches (netgen: circuits match uniquely).
On a copy of the tree with the patch and the fault's build, `signoff sim signoff/wica.toml model --corner tt --samples 2 -j 2` read dnl_max_lsb 1.06 LSB, 33 missing codes and 42.3 dB, against 0.28 LSB, none and 48.4 dB on the clean tree.

## Limits of the model

- DAC settling and the comparator's decision time are not modelled. The rows cdac_settling and decision_margin_sine cover them on transistors.
- The weights are taken with the top plates at 0.6 V, so the voltage dependence of the parasitic is left out.
- The supply coupling is taken with the comparator in reset. The StrongARM's own response to a supply step while it evaluates is not in it.
- A mismatch sample of the model's decks is a draw of those decks, not of the channel. The agreement with the transistors is therefore judged in the run without mismatch.
