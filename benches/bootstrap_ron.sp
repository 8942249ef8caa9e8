wica_bootstrap alone: on-resistance in the first track after four cycles of hold

.options method=gear reltol=1e-4
.options rshunt=1e12 noopiter

* SUPPLY AND SAMPLE
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdda 0.5
Vsample sample_source 0 pulse(0 {vddd} 33.33n 100p 100p 24.9n 100n)
Rsample sample_source sample 50

* SWITCHES
* Each switch has the kit's junction of its two drawn wells, with l and w the rings' outer sides.
.param iprobe=100u
Vin1 in1 0 0.15
Vin2 in2 0 0.6
Vin3 in3 0 1.05
Xon1 in1 out1 sample vdda 0 cbot1 mid1 wica_bootstrap
Xon2 in2 out2 sample vdda 0 cbot2 mid2 wica_bootstrap
Xon3 in3 out3 sample vdda 0 cbot3 mid3 wica_bootstrap
Xwell_cbot1 cbot1 vdda 0 isolbox l=12.34u w=8.1u
Xwell_cbot2 cbot2 vdda 0 isolbox l=12.34u w=8.1u
Xwell_cbot3 cbot3 vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid1 mid1 vdda 0 isolbox l=6.7u w=6.1u
Xwell_mid2 mid2 vdda 0 isolbox l=6.7u w=6.1u
Xwell_mid3 mid3 vdda 0 isolbox l=6.7u w=6.1u
Xload1 out1 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload2 out2 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xload3 out3 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Iprobe1 out1 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe2 out2 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)
Iprobe3 out3 0 pulse(0 {iprobe} 140n 1n 1n 15n 100n)

.control
save v(in1) v(out1) v(in2) v(out2) v(in3) v(out3)
tran 50p 160n
let drops = vector(3)
foreach n 1 2 3
  let drop = v(in$n) - v(out$n)
  meas tran found find drop at=155n
  let drops[$n - 1] = found
end
let ron_015_ohm = drops[0] / 100u
let ron_060_ohm = drops[1] / 100u
let ron_105_ohm = drops[2] / 100u
let ron_max_ohm = vecmax(drops) / 100u
echo "ron_015_ohm = $&ron_015_ohm"
echo "ron_060_ohm = $&ron_060_ohm"
echo "ron_105_ohm = $&ron_105_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
.endc

.end
