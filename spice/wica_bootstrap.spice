.subckt wica_bootstrap vin vout sample vdd vss cbot mid

* In track the gate and ctop sit at vin + vdd (up to 2.3 V at ff_cold). No device
* sees more than 1.45 V between any two terminals at any edge, or more than vdd in
* steady state. The n-wells of XMcharge and XMtop ride on ctop, and the NMOS with a
* gate or drain on the boosted nodes sit in isolated p-wells.

* HOLD DRIVE
XMinvp sample_b sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinvn sample_b sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOTSTRAP CAPACITOR
* The bottom plate (MINUS) goes to cbot, which is always driven hard, so its own
* parasitic never loads the boosted node.
XCboot ctop cbot cap_cmim w=16u l=16u mm_ok=1 ; 0.39 pF, 12x the 31 fF on the boosted node
XMcharge vdd gate ctop ctop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tops up ctop well inside the hold

* BOTTOM PLATE
* XMassist lifts cbot towards vin as soon as the track starts, before the gate
* turns XMbottom on. Left floating there, cbot was pulled 0.33 V below vss by the
* charge that ctop hands to the gate, and ctop fell 0.4 V below vdd, which
* forward-biased XMcharge's drain against its well.
XMground cbot sample_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMassist cbot sample vin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; wider lifts ctop faster than the gate of XMcharge

* TRACK PATH
XMtop gate pgate ctop ctop sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; slow enough for vout to follow a full-scale step
XMbottom cbot gate vin cbot sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkick pgate sample cbot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts XMtop while cbot is still low
XMfollow pgate gate cbot cbot sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds pgate at vin above vdd - Vt
XMrelease pgate sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE DISCHARGE
* A single cascode on vdd had 1.75 V across it at every edge, because its source
* can't rise above vdd - Vt while the gate is at vin + vdd. XMupper takes its
* gate from ctop, so in track it sits as a diode below the gate and in the
* discharge its source stays one Vgs below ctop. The 2.3 V from the gate to vss
* is then shared by XMupper, XMcascode and XMoff. XMpre holds mid at vdd in
* track. Both cascodes are wide so that the gate still falls in about 100 ps,
* which the held SFDR needs.
XMupper gate ctop upper cbot sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMcascode upper vdd mid mid sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMpre mid sample_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff mid sample_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SWITCH
* Two fingers put vout on the shared inner drain, which keeps the hold load near
* 5.6 fF extracted.
XMswitch vout gate vin cbot sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 149 ohm at ss_hot and vin 1.05 V, extracted

* ISOLATED P-WELLS
* XMbottom, XMfollow, XMupper and XMswitch share a p-well tied to cbot over a deep
* n-well on vdd. In track the well is at vin, so their gate and drain stay within
* vdd of their bulk. In hold it is at vss, below every n+ node whatever the input
* does. At the edges cbot follows the gate, and the gate-to-well voltage is
* XMbottom's gate-to-drain voltage. A well switch of its own would either fall
* after cbot and forward-bias cbot's junctions, or before the gate and overstress it.
* XMcascode has a p-well of its own on mid, which is vdd in track and vss in hold.
* In the well on cbot its source was forward-biased by 0.64 V at the hold edge,
* because XMoff pulls mid down before XMground pulls cbot.
*
* Each well is drawn as the hole of an NWell ring on vdd over nBuLay. The
* extraction holds no junction for it, and the kit's isolbox can't sit in this
* cell without failing LVS, so cbot and mid are ports and the level above adds
* one isolbox for each ring (12.34 x 8.10 um on cbot, 6.70 x 6.10 um on mid).
.ends
