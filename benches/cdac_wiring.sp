cdac_wiring: top-plate capacitance of the drawn DAC side that does not switch

* All bottom plates but the C0b site's sit at vref. The top plate is stepped by 0.1 V first, which
* gives the whole top-plate capacitance, then vref is stepped by 0.1 V, which gives the part
* that switches. The rest is the top plate's wiring to nodes that never move.
Vvref vref 0 pwl(0 0.9 5n 0.9 6n 1.0)
Vlow low 0 0
Vhigh high 0 {vdd}
Xdac top low low low low low low low low low low low low low high vref 0 wica_cdac
Vtop top 0 pwl(0 0.4 1n 0.4 2n 0.5)

* BARE CAPACITORS
* Their side must equal the drawn one (UNIT_SIDE_UM of the DAC's generator).
Vbare bare 0 pwl(0 0.4 1n 0.4 2n 0.5)
XCunits bare 0 cap_cmim w=3.8u l=3.8u m=127 mm_ok=0

.options method=gear reltol=1e-4
.tran 10p 10n
.meas tran total_charge integ i(Vtop) from=0.5n to=4.5n
.meas tran switched_charge integ i(Vtop) from=4.5n to=10n
.meas tran units_charge integ i(Vbare) from=0.5n to=4.5n
.meas tran top_ff param='-total_charge/0.1*1e15'
.meas tran switched_ff param='switched_charge/0.1*1e15'
.meas tran fringe_ff param='(switched_charge+units_charge)/0.1*1e15'
.meas tran wiring_ff param='-(total_charge+switched_charge)/0.1*1e15'
.end
