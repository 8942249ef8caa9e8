# Comparator offset moved with common mode

The first sizing (tail 4u, cross-coupled devices 1u/0.13u) moved its offset by up to 10.5 mV between 0.55 V and 0.875 V common mode at ss_cold (comparator_offset bench, 8 seeds, schematic), against 2.1 mV.

Cause: the cross-coupled latch devices dominate the offset at 0.875 V, where the pair gives little gain before regeneration. Splitting the mismatch by device group showed a sigma of 6.6 mV for the latch against about 1.5 mV for the pair.

Fix so far: a smaller tail (0.5u) and longer, wider latch devices (2u/0.26u) brought the worst seed to 2.85 mV. Three seeds of eight still miss at ss_cold and one at ff_cold, so the row stands on the pending list with the attempts recorded there.
