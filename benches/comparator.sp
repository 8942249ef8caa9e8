WICA comparator: decision time, input capacitance and power

.param vcm=0.66 vd=3.5m per=8.333n thigh=4.167n cload=2.4p cstep=0
.param tc=2n
.param ta3={tc+2*per+thigh-1.1n} tb3={tc+2*per+(per+thigh)/2}
.param ta4={tc+3*per+thigh-1.1n} tb4={tc+3*per+(per+thigh)/2}
.param tstop={tc+5*per}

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
* The differential input flips sign in every reset phase, so every decision moves outp.
Vcm cm 0 {vcm}
Vdp inp_d cm pulse({vd/2} {-vd/2} {tc+thigh+0.2n} 50p 50p {per-50p} {2*per})
Vdn inn_s cm pulse({-vd/2} {vd/2} {tc+thigh+0.2n} 50p 50p {per-50p} {2*per})
Vstep inp_s inp_d pwl(0 0 {ta3} 0 {ta3+20p} {cstep} {tb3} {cstep} {tb3+20p} 0
+ {ta4} 0 {ta4+20p} {cstep} {tb4} {cstep} {tb4+20p} 0)
Rinp inp_s inp_l 200
Rinn inn_s inn 200
Cinp inp_l 0 {cload}
Cinn inn 0 {cload}
Vprobe inp_l inp 0

* COMPARATOR AND LOADS
Xcomp inp inn clk outp outn vdda vssa wica_comparator
Xloadp loadp outp vddd 0 sg13g2_buf_1
Xloadn loadn outn vddd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(clk) v(outp) v(vdda_src) v(vddd_src) i(vdda) i(vprobe)

.control
* Input charge is taken against a 10 mV step with a light input load, well
* after each decision and well inside each reset phase.
compose cms values 0.55 0.66 0.875
compose pers values 16.667n 8.333n 8.333n
compose highs values 7n 4.167n 4.167n
compose names values 055 066 0875
let tc = 2n
let cin_ff = 0
let ta3 = 0
let tb3 = 0
let ta4 = 0
let tb4 = 0
let k = 0
while k < 3
  let cm = cms[k]
  let per = pers[k]
  let high = highs[k]
  let tstop = tc + 5 * per
  let ta3 = tc + 2 * per + high - 1.1n
  let tb3 = tc + 2 * per + (per + high) / 2
  let ta4 = ta3 + per
  let tb4 = tb3 + per
  alterparam vcm = $&cm
  alterparam per = $&per
  alterparam thigh = $&high
  alterparam cload = 2.4p
  alterparam cstep = 0
  reset
  tran 5p $&tstop

  * DECISION TIMES
  let hclk = v(vddd_src)[0] / 2
  let hout = v(vdda_src)[0] / 2
  let worst = 0
  let n = 2
  while n <= 5
    let td = tc + (n - 1) * per
    let tdec = 1
    meas tran tdec trig v(clk) val=$&hclk rise=$&n targ v(outp) val=$&hout td=$&td cross=1
    if tdec > worst
      let worst = tdec
    end
    let n = n + 1
  end
  let worst_ns = worst * 1e9
  if k = 0
    echo "tdec_055_ns = $&worst_ns"
  end
  if k = 1
    echo "tdec_066_ns = $&worst_ns"
    let from = tc + per
    meas tran iavg avg i(vdda) from=$&from to=$&tstop
    let power_uw = -iavg * 2 * hout * 8 / 12 * 1e6
    echo "power_uw = $&power_uw"
  end
  if k = 2
    echo "tdec_0875_ns = $&worst_ns"
  end

  * INPUT CHARGE
  * The charge in each window is taken with and without the step, and only the
  * difference counts, because at 0.55 V and ss_cold the pair's drains are
  * still settling in the window and move charge through the gates on their own.
  alterparam cload = 0.1p
  alterparam cstep = 0
  reset
  tran 5p $&tstop
  let t1 = ta3 - 0.2n
  let t2 = ta3 + 0.8n
  meas tran q integ i(vprobe) from=$&t1 to=$&t2
  set base_win = "$&q"
  let t1 = tb3 - 0.2n
  let t2 = tb3 + 0.8n
  meas tran q integ i(vprobe) from=$&t1 to=$&t2
  set base_rst3 = "$&q"
  let t1 = ta4 - 0.2n
  let t2 = ta4 + 0.8n
  meas tran q integ i(vprobe) from=$&t1 to=$&t2
  set base_lose = "$&q"
  let t1 = tb4 - 0.2n
  let t2 = tb4 + 0.8n
  meas tran q integ i(vprobe) from=$&t1 to=$&t2
  set base_rst4 = "$&q"

  alterparam cstep = 10m
  reset
  tran 5p $&tstop
  let t1 = ta3 - 0.2n
  let t2 = ta3 + 0.8n
  meas tran qwin integ i(vprobe) from=$&t1 to=$&t2
  let t1 = tb3 - 0.2n
  let t2 = tb3 + 0.8n
  meas tran qrst3 integ i(vprobe) from=$&t1 to=$&t2
  let t1 = ta4 - 0.2n
  let t2 = ta4 + 0.8n
  meas tran qlose integ i(vprobe) from=$&t1 to=$&t2
  let t1 = tb4 - 0.2n
  let t2 = tb4 + 0.8n
  meas tran qrst4 integ i(vprobe) from=$&t1 to=$&t2
  let cwin = (qwin - $base_win) / 10m * 1e15
  let close = (qlose - $base_lose) / 10m * 1e15
  let crst = -(qrst3 - $base_rst3 + qrst4 - $base_rst4) / 2 / 10m * 1e15
  echo "cm $&cm: cin eval winning $&cwin fF, eval losing $&close fF, reset $&crst fF"
  if cwin > cin_ff
    let cin_ff = cwin
  end
  if close > cin_ff
    let cin_ff = close
  end
  if crst > cin_ff
    let cin_ff = crst
  end
  let k = k + 1
end
echo "cin_ff = $&cin_ff"
.endc
.end
