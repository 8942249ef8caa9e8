.subckt wica_bootstrap vin vout sample vdd vss

* In track the gate and ctop sit at vin + vdd (up to 2.25 V at ff_cold), yet no
* gate-source, gate-drain or drain-source voltage exceeds vdd in steady state.
* Only at the sample edges does XMcascode briefly see up to 1.75 V drain-source.
* The n-wells of XMcharge and XMtop ride on ctop.

* HOLD DRIVE
XMinvp sample_b sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinvn sample_b sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOOTSTRAP CAPACITOR
* The bottom plate (MINUS) goes to cbot, which is always driven hard, so its own
* parasitic never loads the boosted node.
XCboot ctop cbot cap_cmim w=16u l=16u mm_ok=1 ; 0.39 pF, 12x the 31 fF on the boosted node
XMcharge vdd gate ctop ctop sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tops up ctop well inside the hold
XMground cbot sample_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRACK PATH
XMtop gate pgate ctop ctop sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gate up in under 1 ns
XMbottom cbot gate vin vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkick pgate sample cbot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts XMtop while cbot is still low
XMfollow pgate gate cbot vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds pgate at vin above vdd - Vt
XMrelease pgate sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE DISCHARGE
XMcascode gate vdd mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; keeps XMoff below vdd
XMoff mid sample_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SWITCH
* Two fingers put vout on the shared inner drain, which keeps the hold load near
* 5.2 fF.
XMswitch vout gate vin vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 166 ohm at ss_cold and vin 1.05 V
.ends
