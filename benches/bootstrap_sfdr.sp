wica_bootstrap differential pair, held-signal SFDR at 4.6875 MHz and -1 dBFS

.options method=gear reltol=1e-4

* SUPPLIES
Vvdd vdd_source 0 {vdd}
Lvdd vdd_source vdd_pin 1n
Rvdd vdd_pin vdda 0.5
Vvddd vddd_source 0 {vddd}
Lvddd vddd_source vddd_pin 1n
Rvddd vddd_pin vddd 0.5
Xdecap_a vdda 0 wica_decap
Xdecap_d vddd 0 wica_decap

* SAMPLE CLOCK
* Four bit cycles of hold come first, as after reset, and the first frame counts.
Vclock clock_source 0 pulse(0 {vddd} 33.33n 100p 100p 24.9n 100n)
Rclock clock_source clock_in 50
Xbuffer sample clock_in vddd 0 sg13g2_buf_4

* INPUTS
* 15 cycles in 32 frames, each side 0.6 V +- 0.4 V
Vsinep sinep 0 sin(0.6 0.4 4.6875meg)
Vsinen sinen 0 sin(0.6 -0.4 4.6875meg)
Rsourcep sinep vinp 200
Rsourcen sinen vinn 200

* SWITCHES AND TOP PLATES
Xswitchp vinp outp sample vdda 0 cbot_p mid_p wica_bootstrap
Xwell_cbot_p cbot_p vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_p mid_p vdda 0 isolbox l=6.7u w=6.1u
Xswitchn vinn outn sample vdda 0 cbot_n mid_n wica_bootstrap
Xwell_cbot_n cbot_n vdda 0 isolbox l=12.34u w=8.1u
Xwell_mid_n mid_n vdda 0 isolbox l=6.7u w=6.1u
Xdacp outp 0 cap_cmim w=43.5u l=43.5u mm_ok=1
Xdacn outn 0 cap_cmim w=43.5u l=43.5u mm_ok=1
* comparator input and top-plate wiring, estimated
Cwirep outp 0 10f
Cwiren outn 0 10f

* POWER AND HELD SIGNAL
* Power is measured inside the control block because a .meas param line is
* evaluated a second time after the block ends and fails there.
.control
save v(outp) v(outn) i(Vvdd) v(vdd_source)
tran 50p 3230n

* the switches draw from vdda alone, averaged over thirty whole frames
meas tran ivdd avg i(Vvdd) from=128.33n to=3128.33n
meas tran vsupply avg v(vdd_source) from=128.33n to=3128.33n
let power = -ivdd*vsupply*1e6
echo "power_uw = $&power"

* held values are read 70 ns into each hold (start 128.33 ns, period 100 ns, 32 frames)
wrdata held.txt v(outp)-v(outn)
.endc

.end
