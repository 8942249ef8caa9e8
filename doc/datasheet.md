# WICA datasheet

WICA is an 8-bit, 10 MS/s differential charge-redistribution SAR ADC on IHP SG13G2 with the 1.2 V sg13_lv devices.
It is the readout channel of a linear image sensor and sits beside the pixel sequencer's logic, which asks for each frame on the request input.
Two bootstrapped switches, whose boosted NMOS sit in isolated p-wells that follow the input in track, sample the inputs onto two binary cap_cmim arrays of 128 units a side, a StrongARM comparator with an SR latch decides, and a synchronous controller on sg13g2_stdcell runs the conversion.
The first decision needs no switching, the MSB step switches one side only, and every later bit steps up one side, so both top plates stay within the input range.
A test mode lets a production tester check the capacitor weights with a few dozen frames instead of a linearity ramp.

| parameter | value |
|---|---|
| resolution | 8 bit, offset binary |
| conversion rate | up to 10 MS/s, one frame of twelve 120 MHz cycles for each request |
| input range | 1.8 V peak-to-peak differential (each input 0.6 V +- 0.45 V), 1 LSB = 7.03 mV |
| input common mode | 0.6 V +- 50 mV |
| reference | 0.9 V on vref, the DAC high level |
| supplies | vdda and vddd 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| DAC | 2.85 pF a side, 3.8 um cap_cmim units, drawn common-centroid |

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V +- 50 mV common mode, driven from at most 200 ohm |
| vref | in | 0.9 V reference, the DAC high level |
| clk | in | 120 MHz bit clock |
| rst_n | in | asynchronous reset, active low; hold it low for at least four cycles |
| request | in | asks for a frame, read at the falling clock edge of the parked cycle (cycle 11); held high, the channel converts at 10 MS/s |
| test_mode | in | selects test mode, read at cycle 0 of a frame |
| scan_en | in | shifts the scan register at every rising edge while high; read with request, which it overrides |
| scan_in | in | scan data, MSB first |
| scan_out | out | last bit of the scan register |
| dout[7:0] | out | code, offset binary (128 for vinp - vinn just above zero) |
| dout_valid | out | high for one cycle when dout loads |
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | digital supply, 1.08 to 1.32 V |

## Frame timing

A conversion takes twelve cycles of the 120 MHz clock: three of tracking, one decision without switching, seven decisions with switching, and one in which dout loads and the DAC returns to its tracking state.
The sampling switches close at the falling clock edge in cycle 11, at which request is read, and open at the falling edge in cycle 2, half a cycle before the comparator fires for D7 at the start of cycle 3.
The diagram shows request held high, so cycle 11 is also the last cycle of the frame before.
D7 needs no DAC step, so its comparator clock stays high for the whole of cycle 3.
Every later decision is made in the low half of its cycle, and the DAC step that it sets starts at the next rising edge.

```
cycle      11    0     1     2     3     4     5     6     7     8     9     10    11
clk        |‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__
sample     ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________________________________________________________
comp_clk   ________________________|‾‾‾‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|_____
decides                             D7    D6    D5    D4    D3    D2    D1    D0
DAC         track                        |MSB  |C6 dn|C5 up|C4 up|C3 up|C2 up|C1 up|track
dout_valid ________________________________________________________________________|‾‾‾‾‾
dout                                                                               |code
```

| cycle | DAC state, stepped at the start of the cycle by the decision before |
|---|---|
| 11 and 0 to 3 | tracking state: C6 half a at vref, every other half at vssa, on both sides |
| 4 | MSB step: the side with the lower input (N if D7 = 1) steps C6 to C1 up by one state and takes C0a to vref, which is vref/2 in all |
| 5 | C6 of side P (D6 = 1) or N (D6 = 0) steps down by one state (vref/4) |
| 6 to 10 | C5 to C1 of side N (decision 1) or P (decision 0) step up by one state |
| 11 | dout loads with dout_valid, and the DAC returns to its tracking state |

Cycle 0 of the first frame after reset starts at the third rising clock edge after rst_n is released, because the reset is synchronised by two flip-flops.

## Conversion on request

In normal operation the pixel sequencer holds request high, and the channel converts every twelve cycles at 10 MS/s as in the frame diagram above.
Every row of the results is judged in that state.

To convert one pixel at a time, the sequencer raises request for one clock cycle.
The controller reads request at the falling clock edge of the parked cycle (cycle 11), where it also reads scan_en.
A high request starts a frame there. sample rises at that edge, cycle 0 follows at the next rising edge, and the switches open at the falling edge in cycle 2, 2.5 cycles (20.83 ns) after the edge that read the request.
The frame then runs as above, dout_valid is high in the cycle after cycle 10, and the controller returns to cycle 11, where it reads request again.
With request low at that edge the channel stays parked in hold as in reset: sample is low, the DAC sits in its tracking state and the comparator clock is low.
The sampling instant is therefore fixed relative to the request, and a frame may follow the one before after any whole number of parked cycles.
Like scan_en, request must change 0.3 to 2.0 ns after the rising clock edge at the controller, the budget that the controller's timing constraints give the sequencer's inputs.

```
cycle      11    11    0     1     2     3     4           10    11    11
clk        |‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__|‾‾|__  ... |‾‾|__|‾‾|__|‾‾|__
request    ______|‾‾‾‾‾|_____________________________  ... __________________
sample     _________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______________  ... __________________
comp_clk   ______________________________|‾‾‾‾‾|__|‾‾  ... |__|‾‾|___________
dout_valid __________________________________________  ... ______|‾‾‾‾‾|_____
```

rst_n overrides every other input at once.
scan_en high at the falling edge of the parked cycle parks the channel whatever request is, so a scan never starts a frame.
test_mode starts nothing. It is read at cycle 0 of a frame that request started.

| rst_n | scan_en at the falling edge of cycle 11 | request at that edge | channel |
|---|---|---|---|
| low | any | any | reset, parked in hold |
| high | high | any | parked in hold, and the scan register shifts at every rising edge |
| high | low | low | parked in hold |
| high | low | high | a frame starts, in test mode if test_mode is high at cycle 0 |

### Power on request

The channel's power falls with the rate of requests, since a parked channel has no frame to switch.
The analog part (vdda, vref and vddd, which feeds the kit buffers between the controller and the analog blocks) comes from the transistor benches, channel_sine at 10 MS/s and channel_rate with a request every second frame (5 MS/s) and every tenth frame (1 MS/s). channel_rate converts a DC input on request and averages over whole request periods, leaving out the first period of each rate.
The controller's part comes from the flow bench, with the activity of the routed netlist converting at the same rates and with request held low.

| rate | analog, transistors | controller, routed | channel |
|---|---|---|---|
| 10 MS/s (request held high) | 41.1 uW | 212.7 uW | 253.8 uW (goal at most 300 uW) |
| 5 MS/s | 20.5 uW | 115.3 uW | 135.8 uW |
| 1 MS/s | 7.07 uW | 34.2 uW | 41.2 uW (goal at most 50 uW) |
| parked (request low) | 3.71 uW | 13.9 uW | 17.6 uW |

Every figure comes from the clean-clone sign-off run of commit 945655e at tt: rows power_analog, power_analog_5msps, power_analog_1msps, power_controller, power_controller_1msps and ctrl_idle_power, the flow bench's power_5msps_uw and channel_rate's parked_uw. The analog part is simulated with the DAC, the switches and the comparator extracted and the decoupling cells, the top-plate route and the kit buffers as schematics; the controller part is the routed layout.
In channel_rate the four conversions came at the requested frames with code 86 for an input in the middle of code 86.
The parked analog figure is channel_rate's average over the parked cycles of the measured 1 MS/s period, from the cycle after dout_valid to the next request, and the parked controller figure is the flow bench's run of 3000 cycles with request low after reset.
Per conversion the analog blocks take about 3.4 pJ and the controller about 20 pJ over their parked power, so the channel's power is close to a straight line in the rate.

![channel power against conversion rate at typical](power_rate.png)

The plot is drawn by `python3 doc/plot_power.py build/signoff/wica/spec/values.csv flow=build/signoff/wica/spec/flow/tt/command.log` from that run.

## Results

The figures below come from one sign-off run of the whole channel on a clean clone of commit 945655e (`.ci/run`, which runs `signoff run` on signoff/wica_cdac.toml, wica_bootstrap.toml, wica_comparator.toml and wica.toml), unless a row names another run.
In every transistor row the DAC, the sampling switches and the comparator are their extracted layouts, the switches' well junctions are the kit's isolbox at the level above, the top-plate route between the blocks is an estimate of 2 fF a side, and the decoupling cells and the kit buffers are schematics with junction areas. The controller in those rows is the routed netlist on the kit's cell models, with the SDF of the slow Liberty at ss_cold and ss_hot, the fast one at ff_cold and the typical one at tt.
Model rows come from the Python model, with parameters that the same run simulated from the same extracted blocks at each corner and mismatch seed.
Rows marked logic come from the controller's RTL in Icarus, and rows marked routed from the controller's routed layout.

| row | condition | limit | worst figure | where | source |
|---|---|---|---|---|---|
| sndr_typical | 32 conversions of a -1 dBFS sine at 4.6875 MHz | at least 44 dB | 50.36 dB | tt | extracted |
| sndr | the same at every corner | at least 44 dB | 48.64 dB | ss_cold (50.36 tt, 49.02 ss_hot, 50.36 ff_cold) | extracted |
| dc_code_error | 16 DC inputs after offset and gain are removed, 2 mismatch seeds | at most 1 LSB | 0.512 LSB | ss_hot seed 2 | extracted |
| test_mode | wrong decisions at the single-bit codes, 2 mismatch seeds | 0 | 0 | every corner | extracted |
| mirror_codes | wrong decisions at the mirror codes, no mismatch | 0 | 0 | every corner | extracted |
| test_codes_errors | wrong decisions at the six added production codes, 2 mismatch seeds | 0 | 0 | tt only | extracted |
| ripple_spread | 16 conversions under 20 mV square supply ripple | at most 1 LSB | 0 LSB | every corner | extracted |
| model_sndr | -1 dBFS sine near Nyquist, 4096 conversions, 8 mismatch seeds | at least 44 dB | 48.32 dB | ff_cold seed 1 | model |
| model_dnl | code density of a ramp of 256 points per LSB, 8 mismatch seeds | at most 0.6 LSB | 0.380 LSB | ss_cold seed 6 | model |
| model_missing_codes | the same ramp | 0 | 0 | every corner and seed | model |
| model_sndr_3mhz | -1 dBFS sine near 3 MHz, 8 mismatch seeds (stretch) | at least 47 dB | 48.42 dB | tt seed 1 | model |
| agreement | model against transistor codes on the 16 DC inputs | at most 1 LSB | 1 LSB | tt and ff_cold | model and extracted |
| power_analog | vdda, vref and vddd at 10 MS/s | at most 300 uW | 41.1 uW | tt | extracted |
| power_controller | routed controller with the activity of a converting run | at most 300 uW | 212.7 uW | typical | routed |
| channel_power_uw | power_analog plus power_controller | at most 300 uW | 253.8 uW | typical | extracted and routed |
| power_analog_5msps | vdda, vref and vddd, a request every second frame (stretch) | at most 300 uW | 20.5 uW | tt | extracted |
| power_analog_1msps | the same, a request every tenth frame (stretch) | at most 50 uW | 7.07 uW | tt | extracted |
| power_controller_1msps | routed controller, a request every tenth frame (stretch) | at most 50 uW | 34.2 uW | typical | routed |
| ctrl_idle_power | routed controller parked with the clock running, request held low | at most 20 uW | 13.9 uW | typical | routed |
| channel_power_1msps_uw (goal) | power_analog_1msps plus power_controller_1msps | at most 50 uW | 41.2 uW | typical | extracted and routed |
| request_code_error | 9 DC inputs, a free-running frame from reset and 8 frames on request after 0 to 20 parked cycles, against the line of the same corner's 16 free-running DC codes | at most 1 LSB | 0.528 LSB | ss_cold and ss_hot | extracted |
| decision_margin_sine, _dc, _dc_mismatch, _ripple | decision at the controller's port to the edge that captures it | at least 0.64 ns | 1.016 ns | ss_cold, channel_dc | extracted |
| d7_clock_delay | switch open to D7 comparator clock | at least 300 ps | 4355 ps | ff_cold | extracted |
| comparator_decision_066 | 3.5 mV at 0.66 V common mode | at most 1.5 ns | 1.445 ns | ss_cold | extracted |
| comparator_offset_change | 0.55 V against 0.875 V common mode, 8 seeds | at most 2.1 mV | 3.625 mV, **missed** | ss_cold seed 6 and ss_hot | extracted |
| comparator_noise | input-referred, an estimate from .noise | at most 0.6 mV rms | 0.548 mV rms | ss_hot | extracted |
| comparator_systematic_offset | no mismatch, 0.55 V and 0.875 V common mode | at most 0.3 mV | 0.059 mV | ss_cold | extracted |
| cdac_gain_error | DAC step with switch and comparator on the top plate | within +-0.3 % | -0.181 % | ff_cold | extracted |
| bootstrap_on_resistance | worst over 0.15 to 1.05 V | at most 250 ohm | 148.7 ohm | ss_hot | extracted |
| bootstrap_sfdr | held signal, 4.6875 MHz, -1 dBFS | at least 60 dB | 68.1 dB | ff_cold | extracted |
| bootstrap_stress, bootstrap_stress_bulk | largest voltage between any two terminals of the switch's devices | at most 1.45 V | 1.384 V, 1.381 V | ff_cold | extracted |
| bootstrap_first_boost | first track after a four-cycle reset | at least 0.75 V | 0.949 V | ss_hot | extracted |
| ctrl_setup_slack, ctrl_hold_slack | slow and fast corners, 5 % derate | at least 0 ns | 0.091 ns, 0.031 ns | slow, fast | routed |
| ctrl_drc, ctrl_antenna | detailed routing | 0 | 0, 0 | | routed |
| ctrl_failures, ctrl_reset_unknowns | controller bench and reset test | 0 | 0, 0 | | logic |

The sine bench also printed an SFDR of 51.3 dB at ss_cold (56.7 tt and ff_cold, 52.5 ss_hot), which no row judges.
agreement reads 1 LSB at tt and ff_cold: at tt the model's codes of two inputs lie one code from the transistors' (87 and 168 against 86 and 169). The nearest DC input lies 1/32 of an LSB (0.2 mV) from a transition, so a difference of that size between model and transistors moves a code.
The comparator's offset moves by up to 3.625 mV between the common modes of D7 and of the later decisions, against the 2.1 mV that the offset budget allows. The model takes the offset at the common mode of each decision from the same mismatch draws, and its DNL stays within 0.38 LSB at every corner.
The decision margin is taken at the controller's decision port, and its bar is the slowest routed capture path from that port at the slow corner with the 5 % derate (0.637 ns).

## Plots

The transistor channel at tt converts a -1 dBFS sine near Nyquist (channel_sine in the sign-off run above, extracted DAC, switches and comparator, plotted by `python3 doc/plot_sine.py --wave RUN/channel_sine/tt/waves.txt`).
The 32 codes are read in phase order, which folds them into one period of the input.
The run gave an SNDR of 50.36 dB and an SFDR of 56.7 dB.

![channel_sine codes and spectrum at tt](sine_tt.png)

The model takes its half weights, comparator offset and noise (a .noise estimate), held-signal distortion and supply coupling from the block decks at each corner and mismatch sample. Those decks simulate the extracted DAC, switches and comparator.
In the sign-off run above the lowest SNDR near Nyquist was 48.32 dB at ff_cold seed 1, and the largest |DNL| was 0.380 LSB at ss_cold seed 6, with no missing code at any corner.
The plot rebuilds both records from that run's deck logs and checks them against the figures that the run printed (`python3 doc/plot_model.py --sine-run RUN/model/ff_cold_sample_1 --ramp-run RUN/model/ss_cold_sample_6`, where RUN is build/signoff/wica/spec).

![model spectrum and DNL and INL at the worst corners](model_worst.png)

| corner | lowest SNDR (dB) | largest DNL (LSB) |
|---|---|---|
| tt | 48.41 | 0.341 |
| ss_cold | 48.54 | 0.380 |
| ss_hot | 48.42 | 0.376 |
| ff_cold | 48.32 | 0.333 |

The routed controller (`make controller_picture`, which runs the stock OpenROAD flow and renders its 6_final.gds) holds 35 registers and 7 sg13g2_lgcp_1 clock gates. Only sample, which reads the request, and the core gate see the free clock, through a tree of one sg13g2_buf_2. The core gate stops the counter, the four group gates and the fire gate while the channel is parked, and the scan gate sits below group 0.
The comparator clock is timed from the clock port through the tree and the gates: it must rise within 1.4 ns of a rising edge (D7) and within 1.3 ns of a falling edge (D6 to D0), and never before 0.3 ns. The decision's budgets count from the same port, 7.4 ns after a rising edge for D7 (6 ns of comparator at 0.55 V common mode) and 3.1 ns after a falling edge for D6 to D0. The routed layout meets them with 0.091 ns of setup slack at the slow corner and 0.031 ns of hold slack at the fast corner (the flow bench of the run above).

![routed controller](wica_ctrl_layout.png)

## Reset and scan

Reset parks the channel in hold: the sampling switches are open, the DAC sits in its tracking state and the comparator is in reset, so the bootstrap capacitors charge before the first track.
rst_n acts at once, in either clock phase and with the clock stopped, from power-up too: the reset synchroniser masks the comparator clock, so the comparator never evaluates during reset.
While scan_en is high at the falling clock edge in the parked cycle, the channel parks in the same way and dout_valid stays low, whatever request is. Tracking starts at the first falling edge of a parked cycle with scan_en low and request high, and cycle 0 follows at the next rising edge.
A scan may therefore last as long as the tester needs.

## Test mode

In test mode the channel applies a scanned code X as if its bits above the lowest set bit had been decided, fires the comparator once at the step of that lowest set bit, and returns the raw decision on dout[0] with dout_valid.
The decision is 1 when the input lies above the transition into code X, which lies at (X - 128) LSB of differential input plus the channel's offset.
Each transition is set by the weights of the capacitor halves that are at vref when the comparator fires, so a weight error moves every transition that holds the half.

### Procedure

1. Convert 16 DC inputs in normal mode and fit a line to the codes. The inputs are evenly spaced from -123.28 to +123.28 LSB in steps of 16 7/16 LSB, so each sits at a different sixteenth of an LSB within its code. The fit then gives the offset (in LSB of input) and the gain to a small fraction of an LSB. Inputs at code centres would leave the offset uncertain by half an LSB.
2. For each of the 21 production codes below, shift X into the scan register with scan_en high, then hold test_mode high.
3. Apply the input 1 LSB below the transition into X, shifted by the offset from step 1, and read dout[0] at dout_valid. It must be 0.
4. Apply the input 1 LSB above that transition and read dout[0]. It must be 1.

The scan register is read only at cycle 0, so the first code can be shifted in during the last of the 16 conversions, and each later code during the last test frame of the code before.
The whole procedure takes 16 conversions and 42 test frames, about 5.8 us at 10 MS/s.

| codes | transitions (LSB) | halves that they check |
|---|---|---|
| 128 | 0 | the comparator alone |
| 64, 32, 16, 8, 4, 2, 1 | -64, -96, -112, -120, -124, -126, -127 | side P's one-sided step, P's C5b to C1b and N's C6a |
| 192, 224, 240, 248, 252, 254, 255 | +64, +96, +112, +120, +124, +126, +127 | side N's one-sided step, N's C5b to C1b and P's C6a |
| 177, 124, 237, 119, 219, 110 | +49, -4, +109, -9, +91, -18 | the halves of each one-sided group against one another |

### What the codes detect

The one-sided step switches C6b and the a halves of C5 to C0 of one side together, so the fifteen single-bit and mirror codes see that group only as a whole.
The six added codes were chosen on the model's switching sequence (`python3 model/test_codes.py`) so that each half of a group is at vref in a different set of tested transitions.
A weight error is counted in LSB, one LSB being 1/128 of a side's top-plate capacitance.
An error case is seen when it moves at least one tested transition, and every case below moves one by at least the size of its error.

| error case | cases | seen by the 21 codes | seen by the fifteen |
|---|---|---|---|
| one half 1.5 LSB heavy or light (13 switching halves a side) | 52 | 52 | 52 |
| one half 1 LSB light and another half of the same side 1 LSB heavy | 312 | 312 | 228 |
| any other pair of halves, 1 LSB each, either sign, either side | 988 | 988 | 988 |

The 84 compensating pairs that the fifteen miss are exactly those with both halves in one one-sided group (for example side P's C6b one LSB light with C5a one LSB heavy, which moves 125 of the 255 transitions).

The set does not see:

- An error of the top plate's parasitic capacitance, which terminates the array in place of a unit that never switches. It changes only the gain, which step 1 measures.
- An error too small to move a tested transition past a test input. The test inputs lie 1 LSB from each transition, so a part fails only when a transition moves by more than about 1 LSB, and the offset's uncertainty and the comparator's noise blur that edge. A compensating pair of exactly 1 LSB moves its transitions by exactly 1 LSB onto a test input, so the test fails it reliably only when it is larger.
- Errors on three or more halves that cancel on every tested transition.
- A comparator offset that moves between common modes, which shifts transitions in the same way as a weight error and is not told apart from one.

The transistor benches apply every code of the set: the single-bit codes in the row test_mode at every corner with two mismatch seeds, the mirror codes in mirror_codes at every corner without mismatch, and the six added codes in test_codes_errors at tt with the same two seeds.

## DAC layout

Each DAC side (wica_cdac) measures 99.1 um by 75.4 um (7469 um2, figure wica_cdac.area_um2 of `signoff run signoff/wica_cdac.toml` in the sign-off run above, drawn layout).
The 127 units are 3.8 um cap_cmim squares on a 16 by 8 grid at a 5.3 um pitch.
Every half is placed point-symmetric about the array's centre, and C6a and C6b share the edge columns.
The site next to the centre that held the gain trim keeps a unit's plate with no MIM, held at vss by its driver, so that it shields like the other sites. The top plate's parasitic capacitance terminates the array in place of a unit that never switches.
A ring of 52 dummy units with both plates on vss stands 2 um off the array.

| item | where |
|---|---|
| top plate (port top) | TopMetal1, one strap a row and a spine between columns 7 and 8 |
| bottom plates | Metal5, Metal4 lines under each column, 14 Metal3 tracks below the array |
| drivers ctl13 (left) to ctl0 (right) | one row along the bottom edge, a ptap and an ntap each |
| vref, vss | Metal1 rails along the driver row, vss also feeds the dummy ring |
| ctl13 to ctl0 | Metal1 gate pads of the drivers |

The extracted top plate carries 15.25 to 15.29 fF to nodes that never switch (row cdac_top_wiring, same run), against the 4 fF that the gain budget gave the wiring.
About 3.5 to 4.4 fF of it is the extraction's substrate capacitance of the MIM area under a continuous Metal5 plate, which the plate shields in silicon, and the rest is fringe at the array's edge and through the gaps between the plates.
With that parasitic, the switch, the comparator and a 2 fF estimate of the route between them, the gain error stays within -0.18 % at every corner.

The extracted units keep their mismatch draw. Two mismatch samples of the extracted DAC with its earlier 3.5 um units and C0b (`signoff sim signoff/wica.toml cdac --corner tt --samples 2 -j 2` on commit bcd326b, not rerun with the 3.8 um units), side N's half weights in units of 1/128 of its top plate) gave different weights:

| half | no mismatch | sample 1 | sample 2 |
|---|---|---|---|
| C6b | 31.917 | 31.926 | 31.916 |
| C6a | 31.918 | 31.926 | 31.923 |
| C5a | 15.961 | 15.962 | 15.954 |
| C5b | 15.961 | 15.948 | 15.961 |
| C4a | 7.984 | 7.986 | 7.993 |
| C4b | 7.985 | 7.975 | 7.979 |
| C3a | 4.006 | 4.005 | 4.007 |
| C3b | 4.008 | 4.011 | 4.013 |
| C2a | 2.007 | 2.009 | 2.003 |
| C2b | 2.008 | 2.007 | 2.010 |
| C1a | 1.004 | 1.004 | 1.004 |
| C1b | 1.004 | 1.003 | 1.006 |

![wica_cdac layout](wica_cdac_layout.png)

## Comparator layout

The comparator (wica_comparator) measures 10.8 um by 18.5 um (200 um2, figure wica_comparator.area_um2 of `signoff run signoff/wica_comparator.toml`, drawn layout).
The input pair is drawn common-centroid, each device in two fingers in the order ABBA, with dummy gates on vss at the row ends.
The cross-coupled pairs, the reset devices and the output stage are mirror images about the vertical centre line, the clock enters on that line, and sa_p, sa_n, di_p and di_n are routed as mirror images.
The di buses change sides on the centre line, so di_p crosses on a short Metal4 bridge, and di_n's bus runs 0.45 um longer at each end to carry the same capacitance.
Without mismatch the extracted comparator's offset is at most 0.059 mV at 0.55 V and 0.875 V common mode (row comparator_systematic_offset, limit 0.3 mV, every corner).

![wica_comparator layout](wica_comparator_layout.png)

## Switch layout

Each sampling switch (wica_bootstrap) measures 54.2 um by 41.5 um (2245 um2, figure wica_bootstrap.area_um2 of `signoff run signoff/wica_bootstrap.toml`, drawn layout).
XMupper, XMfollow, XMbottom and XMswitch sit in an isolated p-well on cbot (ring 12.34 um by 8.10 um), and XMcascode in one on mid (6.70 um by 6.10 um), each the hole of an NWell ring on vdda over nBuLay with a p+ tap inside and a substrate tie outside.
XMcharge and XMtop sit in an n-well on ctop, and the 0.39 pF boot capacitor is a 16 um cap_cmim.
vout is the shared inner drain of XMswitch's two fingers and has no wire of its own.
The extraction holds no junction for the wells, so cbot and mid are ports, and the channel places the kit's isolbox for each ring beside the switch.
A rule script of the project's own checks that every ring is closed and tied to vdda, that a contacted tap lies inside and that a substrate tie lies outside, which DRC and LVS do not see.

![wica_bootstrap layout](wica_bootstrap_layout.png)

