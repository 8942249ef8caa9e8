model_comparator: offset over common mode and input noise estimate

.param vcm=0.55 vd=0 rhold=1t tc=0.3n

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
* The DC value holds clk high for the noise operating point; the transient fires once at tc.
Vclk clk_src 0 dc {vddd} pulse(0 {vddd} {tc-0.05n} 100p 100p 20n 40n)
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

* OUTPUT HOLD FOR THE NOISE RUN
Vholdp hold_p 0 {vdd-0.15}
Vholdn hold_n 0 {vdd-0.15}
Rholdp xcomp.sa_p hold_p {rhold} noisy=0
Rholdn xcomp.sa_n hold_n {rhold} noisy=0
Hsensep sense_p 0 Vholdp 1k
Hsensen sense_n 0 Vholdn 1k

.options method=gear reltol=1e-3

.control
* OFFSET
* Bisection to 0.2 mV, over +-51.2 mV in 9 runs at the first common mode and over the trip point
* before +-6.4 mV in 6 runs at the others. A trip point at either end of its range fails the run.
* Each run fires once from reset and reads the StrongARM outputs 6 ns later, after the latch has
* regenerated at every corner. reltol=1e-3 and 50 ps steps gave the same trip points as 1e-4 and 10 ps.
* The offset search and the noise estimate run as two processes: ngspice -D offset_search and
* -D noise_estimate (both together give the whole deck in one process).
compose cms values 0.55 0.7 0.875
if $?offset_search
  echo "offset_common_modes = 0.55 0.7 0.875"
  let centre = 0
  let span = 51.2m
  let count = 9
  let k = 0
  while k < 3
    let cm = cms[k]
    alterparam vcm = $&cm
    let bottom = centre - span
    let top = centre + span
    let low = bottom
    let high_end = top
    let step = 0
    while step < count
      let mid = (low + high_end) / 2
      alterparam vd = $&mid
      reset
      tran 50p 6.4n
      meas tran sp find v(xcomp.sa_p) at=6.3n
      meas tran sn find v(xcomp.sa_n) at=6.3n
      if sp > sn
        let high_end = mid
      else
        let low = mid
      end
      let step = step + 1
    end
    if low eq bottom
      echo "Error: trip point at the low end of its search range at $&cm V"
    end
    if high_end eq top
      echo "Error: trip point at the high end of its search range at $&cm V"
    end
    let offset = (low + high_end) / 2
    echo "offset_v_$&k = $&offset"
    let centre = offset
    let span = 6.4m
    let count = 6
    let k = k + 1
  end
end

* NOISE ESTIMATE
* As in the comparator's own noise bench: the pair at its integration-phase operating point with
* the outputs tied, the white level between 10 and 100 MHz carried up to 1/(2 tint).
if $?noise_estimate
  let k = 0
  while k < 3
    let cm = cms[k]
    set cm = "$&cm"
    alterparam vcm = $cm
    alterparam vd = 3.5m
    alterparam rhold = 1t
    reset
    tran 10p 6n
    let hclk = v(vddd_src)[0] / 2
    let trip = v(vdda_src)[0] - 0.3
    meas tran tint trig v(clk) val=$&hclk rise=1 targ v(xcomp.sa_n) val=$&trip fall=1
    let fstop = 1 / (2 * tint)
    set fstop = "$&fstop"
    alterparam vd = 0
    alterparam rhold = 1m
    reset
    op
    noise v(sense_p, sense_n) vdp dec 20 1k 10meg
    let low = inoise_total
    set low = "$&low"
    noise v(sense_p, sense_n) vdp dec 20 10meg 100meg
    let density2 = inoise_total^2 / 90meg
    let noise_v = sqrt($low^2 + density2 * ($fstop - 10meg))
    set noise_v = "$&noise_v"
    echo "noise_v_$&k = $noise_v"
    setplot const
    let k = k + 1
  end
end
.endc
.end
