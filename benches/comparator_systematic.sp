WICA comparator: systematic offset at 0.55 V and 0.875 V common mode

.param vcm=0.55 vd=0 vpre=0 per=16.667n thigh=7n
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
Vclk clk_src 0 pulse(0 {vddd} {tc-0.05n} 100p 100p {thigh-0.1n} {per})
Rclk clk_src clk_in 50
Xclkbuf clk clk_in vddd 0 sg13g2_buf_2

* INPUTS
* The input moves from vpre to vd in the reset phase after the first decision.
Vcm cm 0 {vcm}
Vdp inp_s cm pwl(0 {vpre/2} {tc+thigh+0.2n} {vpre/2} {tc+thigh+0.25n} {vd/2})
Vdn inn_s cm pwl(0 {-vpre/2} {tc+thigh+0.2n} {-vpre/2} {tc+thigh+0.25n} {-vd/2})
Rinp inp_s inp 200
Rinn inn_s inn 200
Cinp inp 0 2.4p
Cinn inn 0 2.4p

* COMPARATOR AND LOADS
Xcomp inp inn clk outp outn vdda vssa wica_comparator
Xloadp loadp outp vddd 0 sg13g2_buf_1
Xloadn loadn outn vddd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(outp) v(outn)

.control
* Successive approximation on the differential input over +-3.2 mV in 10 steps
* (6.25 uV) at each common mode. A trip point at either end of its range fails
* the run. Each step is a fresh transient of two decisions, and the second is
* read before clk falls. The first decision is taken at the mirrored input moved
* 5 mV further from zero, so each decision follows one of the other sign.
compose cms values 0.55 0.875
compose pers values 16.667n 8.333n
compose highs values 7n 4.167n
let tc = 2n
let span = 3.2m
let offsets = vector(2)
let k = 0
while k < 2
  let cm = cms[k]
  let per = pers[k]
  let high = highs[k]
  let tread = tc + per + high - 0.2n
  let tstop = tread + 0.1n
  alterparam vcm = $&cm
  alterparam per = $&per
  alterparam thigh = $&high
  let low = -span
  let high_end = span
  let step = 0
  while step < 10
    let mid = (low + high_end) / 2
    let pre = -mid - 5m
    if mid < 0
      let pre = -mid + 5m
    end
    alterparam vd = $&mid
    alterparam vpre = $&pre
    reset
    tran 50p $&tstop
    meas tran vp find v(outp) at=$&tread
    meas tran vn find v(outn) at=$&tread
    if vp > vn
      let high_end = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  if low eq -span
    echo "Error: trip point at the low end of its search range at $&cm V"
  end
  if high_end eq span
    echo "Error: trip point at the high end of its search range at $&cm V"
  end
  let offsets[k] = (low + high_end) / 2 * 1e3
  let k = k + 1
end
let offset_055_mv = offsets[0]
let offset_0875_mv = offsets[1]
let systematic_mv = abs(offsets[0])
if abs(offsets[1]) > systematic_mv
  let systematic_mv = abs(offsets[1])
end
echo "offset_055_mv = $&offset_055_mv"
echo "offset_0875_mv = $&offset_0875_mv"
echo "systematic_mv = $&systematic_mv"
.endc
.end
