# DAC bench started tracking with part-charged bootstrap capacitors

With the two-cascode sampling switch in place, cdac_gain_error read -0.305 % at ss_cold against +-0.3 %, and cdac_settling read 0.114 LSB where it had read 0.006 LSB (`signoff sim signoff/wica.toml cdac --corner tt,ss_cold,ss_hot,ff_cold -j 4`, extracted DAC, schematic switch and comparator).
The top plate was still falling 25 ns after the step.

Cause: the bench tracked from its operating point, so the bootstrap capacitors never had a hold phase to charge in. At ss_cold the switch's gate still sat at 0.65 V 9 ns into the hold, with ctop at 0.43 V. XMcharge (gate on the switch's gate) and XMupper (gate on ctop) then wait on each other, and the gate falls only by leakage, so the switch stayed half on and the top plate drifted towards the input.
The old switch, with one cascode gated from vdd, discharged its gate whatever ctop held.

Fix: the bench now holds for 8 ns before it tracks, as reset does in the channel, and takes rshunt=1e12 for the operating point of the floating top plates.
The same command then gave -0.157 % at tt, -0.082 % at ss_cold, -0.084 % at ss_hot and -0.243 % at ff_cold, with settling errors from 0.004 to 0.021 LSB.
The channel itself parks in hold through reset and holds for nine cycles between frames, so its switch never tracks from a part-charged capacitor.
