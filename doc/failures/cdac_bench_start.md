# DAC bench started tracking with part-charged bootstrap capacitors

With the two-cascode sampling switch in place, cdac_gain_error read -0.305 % at ss_cold against +-0.3 %, and cdac_settling read 0.114 LSB where it had read 0.006 LSB (`signoff sim signoff/wica.toml cdac --corner tt,ss_cold,ss_hot,ff_cold -j 4`, extracted DAC, schematic switch and comparator).
The top plate was still falling 25 ns after the step.

Cause: the bench tracked from its operating point, so the bootstrap capacitors never had a hold phase to charge in. At ss_cold the switch's gate still sat at 0.65 V 9 ns into the hold, with ctop at 0.43 V. XMcharge (gate on the switch's gate) and XMupper (gate on ctop) then wait on each other, and the gate falls only by leakage, so the switch stayed half on and the top plate drifted towards the input.
The old switch, with one cascode gated from vdd, discharged its gate whatever ctop held.

Fix: the bench now takes its operating point in track, holds from 0.5 ns to 8 ns, as reset does in the channel, then tracks to 20 ns. A first try that held from the start lost the operating point at tt and ff_cold (the top plates float in hold), and ngspice fell back to a transient start.
`signoff sim signoff/wica.toml cdac --corner tt,ss_cold,ss_hot,ff_cold -j 4` then gave -0.171 % at tt, -0.100 % at ss_cold, -0.097 % at ss_hot and -0.261 % at ff_cold, with settling errors from 0.0001 to 0.024 LSB (extracted DAC, schematic switch and comparator).
The channel itself parks in hold through reset and holds for nine cycles between frames, so its switch never tracks from a part-charged capacitor.
