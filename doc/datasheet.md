# WICA datasheet

WICA converts a differential input of 1.8 V peak-to-peak (each input 0.6 V +- 0.45 V) into an 8-bit offset-binary code at 10 MS/s.
A conversion takes twelve cycles of the 120 MHz clock: three of tracking, one decision without switching, seven decisions with switching, and one in which dout loads and the DAC returns to its tracking state.
The sampling switches close at the falling clock edge in the last cycle of the frame before and open at the falling edge in cycle 2, half a cycle before the comparator fires for D7 at the start of cycle 3.
Cycle 0 of the first frame after reset starts at the third rising clock edge after rst_n is released, because the reset is synchronised by two flip-flops.

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V +- 50 mV common mode, driven from at most 200 ohm |
| vref | in | 0.9 V reference, the DAC high level |
| clk | in | 120 MHz bit clock |
| rst_n | in | asynchronous reset, active low; hold it low for at least four cycles |
| test_mode | in | selects test mode, read at cycle 0 of a frame |
| scan_en | in | shifts the scan register at every rising edge while high; read at the falling edge before cycle 0 |
| scan_in | in | scan data, MSB first |
| scan_out | out | last bit of the scan register |
| dout[7:0] | out | code, offset binary (128 for vinp - vinn just above zero) |
| dout_valid | out | high for one cycle when dout loads |
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd, vssd | supply | digital supply, 1.08 to 1.32 V |

## Reset and scan

Reset parks the channel in hold: the sampling switches are open, the DAC sits in its tracking state and the comparator is in reset, so the bootstrap capacitors charge before the first track.
While scan_en is high at the falling clock edge in the parked cycle, the channel parks in the same way and dout_valid stays low. Tracking starts at the first falling edge of a parked cycle with scan_en low, and cycle 0 follows at the next rising edge.
A scan may therefore last as long as the tester needs.

## Test-mode procedure

In test mode the channel applies a scanned code X as if its bits above the lowest set bit had been decided, fires the comparator once at the step of that lowest set bit, and returns the raw decision on dout[0] with dout_valid.
The decision is 1 when the input lies above the transition into code X.

1. Convert 16 DC inputs in normal mode and fit a line to the codes. The inputs are evenly spaced from -123.28 to +123.28 LSB in steps of 16 7/16 LSB, so each sits at a different sixteenth of an LSB within its code. The fit then gives the offset (in LSB of input) and the gain to a small fraction of an LSB. Inputs at code centres would leave the offset uncertain by half an LSB.
2. For each of the fifteen codes 128, 64, 32, 16, 8, 4, 2, 1, 192, 224, 240, 248, 252, 254 and 255, shift X into the scan register with scan_en high, then hold test_mode high.
3. Apply the input 1 LSB below the transition into X, shifted by the offset from step 1, and read dout[0] at dout_valid. It must be 0.
4. Apply the input 1 LSB above that transition and read dout[0]. It must be 1.

The transition into code X lies at (X - 128) LSB of differential input plus the offset.
The eight single-bit codes check side P's one-sided step, P's C5b to C1b and N's C6a.
The seven mirror codes check side N's one-sided step, N's C5b to C1b and P's C6a.
Together the fifteen codes see every single-half weight error of 1.5 LSB, but not two errors that cancel inside a one-sided group, where the a and b halves switch together (for example side P's C6b one LSB light with C5a one LSB heavy).
The scan register is read only at cycle 0, so the next code can be shifted in during the last test frame of the code before.

## DAC layout

Each DAC side (wica_cdac) measures 93.7 um by 72.4 um (6781 um2, figure wica_cdac.area_um2 of `signoff run signoff/wica_cdac.toml`, drawn layout).
The 127 units are 3.5 um cap_cmim squares on a 16 by 8 grid at a 5.0 um pitch.
Every half is placed point-symmetric about the array's centre, and C6a and C6b share the edge columns.
C0b, the gain trim, is a 1.15 um MIM on a full unit plate next to the centre.
A ring of 52 dummy units with both plates on vss stands 2 um off the array.

| item | where |
|---|---|
| top plate (port top) | TopMetal1, one strap a row and a spine between columns 7 and 8 |
| bottom plates | Metal5, Metal4 lines under each column, 14 Metal3 tracks below the array |
| drivers ctl13 (left) to ctl0 (right) | one row along the bottom edge, a ptap and an ntap each |
| vref, vss | Metal1 rails along the driver row, vss also feeds the dummy ring |
| ctl13 to ctl0 | Metal1 gate pads of the drivers |

The extracted top plate carries 13.9 to 14.0 fF to nodes that never switch (row cdac_top_wiring, same run), against the 4 fF that the gain budget gave the wiring.
Most of it is the extraction's substrate capacitance of TopMetal1 over the MIM area, which the Metal5 bottom plates shield in silicon.
The trim is at the smallest MIM that the rules allow, and the DAC's gain error stays within 0.3 % at every corner on the extracted layout.

The extracted units keep their mismatch draw. Two mismatch samples of the extracted DAC (`signoff sim signoff/wica.toml cdac --corner tt --samples 2 -j 2`, side N's half weights in units of 1/128 of its top plate) gave different weights:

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
