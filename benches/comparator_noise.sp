WICA comparator: input-referred noise estimate

.param vcm=0.66 vd=3.5m per=8.333n thigh=4.167n rhold=1t
.param tc=2n

* SUPPLIES
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda_r 0.5
Ldda vdda_r vdda 1n
Vssa vssa_src 0 0
Rssa vssa_src vssa_r 0.5
Lssa vssa_r vssa 1n
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd_r 0.5
Lddd vddd_r vddd 1n

* CLOCK
* The DC value holds clk high for the noise operating point, and the pulse
* drives the transient that times the integration phase.
Vclk clk_src 0 dc {vddd} pulse(0 {vddd} {tc-0.05n} 100p 100p {thigh-0.1n} {per})
Rclk clk_src clk_in 50
Xclkbuf clk clk_in vddd 0 sg13g2_buf_2

* INPUTS
Vcm cm 0 {vcm}
Vdp inp_s cm dc {vd/2} ac 1
Vdn inn_s cm {-vd/2}
Rinp inp_s inp 200
Rinn inn_s inn 200
Cinp inp 0 2.4p
Cinn inn 0 2.4p

* COMPARATOR AND LOADS
Xcomp inp inn clk outp outn vdda vssa wica_comparator
Xloadp loadp outp vddd 0 sg13g2_buf_1
Xloadn loadn outn vddd 0 sg13g2_buf_1

* OUTPUT HOLD
* For the noise run sa_p and sa_n are tied to vdd - 0.15 V, the middle of
* their swing before regeneration, through noiseless 1 mohm. The currents
* into the ties are read through ideal current-controlled sources. The ties
* reach the cell's inner nets by their flattened names, and rhold keeps them
* open in the transient.
Vholdp hold_p 0 {vdd-0.15}
Vholdn hold_n 0 {vdd-0.15}
Rholdp xcomp.sa_p hold_p {rhold} noisy=0
Rholdn xcomp.sa_n hold_n {rhold} noisy=0
Hsensep sense_p 0 Vholdp 1k
Hsensen sense_n 0 Vholdn 1k

.options method=gear reltol=1e-4

.control
* ngspice has no periodic noise analysis, so this is an estimate. With clk
* held high and the StrongARM outputs tied just below vdd, the pair runs at its
* integration-phase operating point. The input-referred density of the
* differential output current is integrated from 1 kHz to 10 MHz, and its
* white level between 10 and 100 MHz is carried flat up to 1/(2 tint), the
* noise bandwidth of an integrator open for tint. Above 100 MHz the density
* read this way rises because the held outputs remove the load that filters
* the latch devices, so it is not integrated there. tint is taken from a
* transient at 3.5 mV as the time from clk at 50 % until sa_n has fallen
* 0.3 V, which is before the PMOS pair regenerates at every corner.
compose cms values 0.55 0.66 0.875
set noise_mv = 0
let k = 0
while k < 3
  let cm = cms[k]
  set cm = "$&cm"
  alterparam vcm = $cm
  alterparam vd = 3.5m
  alterparam rhold = 1t
  reset
  tran 2p 6n
  let hclk = v(vddd_src)[0] / 2
  let trip = v(vdda_src)[0] - 0.3
  meas tran tint trig v(clk) val=$&hclk rise=1 targ v(xcomp.sa_n) val=$&trip fall=1
  let fstop = 1 / (2 * tint)
  let tint_ps = tint * 1e12
  set fstop = "$&fstop"
  set tint_ps = "$&tint_ps"

  alterparam vd = 0
  alterparam rhold = 1m
  reset
  op
  print v(xcomp.sa_p) v(xcomp.di_p) v(xcomp.tail)
  noise v(sense_p, sense_n) vdp dec 20 1k 10meg
  let low = inoise_total
  set low = "$&low"
  noise v(sense_p, sense_n) vdp dec 20 10meg 100meg
  let density2 = inoise_total^2 / 90meg
  let vn_mv = sqrt($low^2 + density2 * ($fstop - 10meg)) * 1e3
  set vn_mv = "$&vn_mv"
  echo "cm $cm: tint $tint_ps ps, input noise $vn_mv mV rms"
  if $vn_mv > $noise_mv
    set noise_mv = "$vn_mv"
  end
  setplot const
  let k = k + 1
end
echo "noise_mv = $noise_mv"
.endc
.end
