cdac_wiring: top-plate wiring capacitance of the drawn DAC side

* The DAC holds every bottom plate at vss while its top plate is stepped by 0.1 V. The charge is
* compared with that of its drawn capacitors placed bare, so what remains is the top plate's wiring.
Vvref vref 0 {vref}
Vlow low 0 0
Xdac top low low low low low low low low low low low low low low vref 0 wica_cdac
Vtop top 0 pwl(0 0.4 1n 0.4 2n 0.5)

* BARE CAPACITORS
* The trim's side must equal the drawn one (TRIM_SIDE_UM of the DAC's generator).
Vbare bare 0 pwl(0 0.4 1n 0.4 2n 0.5)
XCunits bare 0 cap_cmim w=3.5u l=3.5u m=127 mm_ok=0
XCtrim bare 0 cap_cmim w=2.4u l=2.4u mm_ok=0

.tran 10p 4n
.meas tran top_charge integ i(Vtop) from=0.5n to=4n
.meas tran bare_charge integ i(Vbare) from=0.5n to=4n
.meas tran top_ff param='-top_charge/0.1*1e15'
.meas tran wiring_ff param='(bare_charge-top_charge)/0.1*1e15'
.end
