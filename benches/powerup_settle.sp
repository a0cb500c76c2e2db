powerup_settle: first settle after power-up of rf_bias in either supply order, over ramps and SETTLE sequences

.param astart = 10u
.param tramp = 1m
.param dstart = 10u
.param srise0 = 10u
.param redge = 100u
.param sfall = 6m

* node 0 is VCM, as in chan_start
vcm 0 vss dc 2.4 pwl(0 0 {astart} 0 {astart+tramp} 2.4)

* supplies, ptat currents and SETTLE
vdd vdda vss dc {vdd} pwl(0 0 {astart} 0 {astart+tramp} {vdd})
vddd vddd vss dc {vddd} pwl(0 0 {dstart} 0 {dstart+100u} {vddd})
vsettle settledrive vss dc 0 pwl(0 0 {srise0} 0 {srise0+redge} {vddd} {sfall} {vddd} {sfall+10n} 0)
rsettle settledrive settle 1k
bir vdda ir i=0.5u*(temper+273.15)/310.15*v(vdda,vss)/{vdd}
bi1 vg vss i=30p*(temper+273.15)/310.15*v(vdda,vss)/{vdd}

xbias vdda vddd vss ir 0 settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias

* pacing sources
* Their corners hold the timestep to 0.5 us for 0.2 ms from VDDD's rise and from each SETTLE
* edge, where the weak latch of F changed state within a single step of 10 to 50 us and
* changed back a few steps later. Steps of 1 us and less leave it in place.
vpace1 pace1 vss pulse(0 1 {dstart} 0.5u 0.5u 0 1u 200)
vpace2 pace2 vss pulse(0 1 {srise0} 0.5u 0.5u 0 1u 200)
vpace3 pace3 vss pulse(0 1 {sfall} 0.5u 0.5u 0 1u 200)
rpace1 pace1 vss 1meg
rpace2 pace2 vss 1meg
rpace3 pace3 vss 1meg

* switch gates of sixteen channels, XSW on SETN and XSWI on SETP, in M1's well on VCM
.subckt switch_gates setn setp
xsw setn_drain setn 0 0 sg13_hv_pmos w=0.3u l=0.4u
xswi setp_drain setp 0 0 sg13_hv_pmos w=0.3u l=0.4u
rsetn setn_drain 0 1
rsetp setp_drain 0 1
.ends
xch01 setn setp switch_gates
xch02 setn setp switch_gates
xch03 setn setp switch_gates
xch04 setn setp switch_gates
xch05 setn setp switch_gates
xch06 setn setp switch_gates
xch07 setn setp switch_gates
xch08 setn setp switch_gates
xch09 setn setp switch_gates
xch10 setn setp switch_gates
xch11 setn setp switch_gates
xch12 setn setp switch_gates
xch13 setn setp switch_gates
xch14 setn setp switch_gates
xch15 setn setp switch_gates
xch16 setn setp switch_gates

.control
optran 1 1 1 0 0 0
save v(setp) v(setn) v(vss) v(vdda) v(settle) v(xbias.f) v(xbias.arm) v(xbias.lb) v(xbias.la)

* cases: supply order, analog ramp, SETTLE sequence
* Order 0 brings VDDD up before the analog ramp starts, orders 1 and 2 start VDDD's 100 us
* ramp 0.1 ms and 10 ms after VDDA and VCM have arrived. SETTLE either follows VDDD's ramp and
* falls 5 ms after both supplies are up, or stays low until 10 ms after VDDD is up (and at
* least 0.1 ms after the analog arrival) and is then high for 5 ms. Both switches must be
* closed from the analog arrival, or from 0.1 ms after the pulse starts, until SETTLE falls,
* and open within the hold after it.
let hold = 250m
let cases = 0
let failed = 0
foreach order 0 1 2
  foreach ramp 10u 1m 10m 100m
    foreach sequence 0 1
      let tramp = $ramp
      if $order = 0
        let dstart = 10u
        let astart = 200u
      else
        let astart = 10u
        if $order = 1
          let dstart = astart + tramp + 0.1m
        else
          let dstart = astart + tramp + 10m
        end
      end
      let arrival = astart + tramp
      let logic_up = dstart + 100u
      if $sequence = 0
        let srise0 = dstart
        let redge = 100u
        let window = arrival
        if logic_up > arrival
          let sfall = logic_up + 5m
        else
          let sfall = arrival + 5m
        end
      else
        let srise0 = logic_up + 10m
        if srise0 < arrival + 0.1m
          let srise0 = arrival + 0.1m
        end
        let redge = 10n
        let sfall = srise0 + redge + 5m
        let window = srise0 + redge + 0.1m
      end
      let tstop = sfall + hold

      alterparam astart = $&astart
      alterparam tramp = $&tramp
      alterparam dstart = $&dstart
      alterparam srise0 = $&srise0
      alterparam redge = $&redge
      alterparam sfall = $&sfall
      reset
      destroy all

      * The MOS models add nothing to the truncation error, so chgtol is set far below XCF's
      * charge and trtol to 1, which lets XCF's error limit the step while VDDA ramps. A reset
      * restores the options of the netlist, so they are set again for every case.
      option trtol=1 chgtol=1e-17
      delete all
      stop when v(setn) > 0.5 when time > $&sfall
      tran 1u $&tstop 0 50u
      let cases = cases + 1

      * a case ends early once SETN has risen after SETTLE fell, or else at the end of the hold
      let tend = vecmax(time)
      let complete = (tend ge tstop*(1 - 1e-5)) or ((tend gt sfall) and (v(setn)[length(time) - 1] gt 0.5))
      let open_ms = 1000*(tend - sfall)

      * switches closed from the arrival, or from the first SETTLE rise, until SETTLE falls
      let during = (time ge window) and (time lt sfall - 1u)
      let open_during = vecmax(during*((v(setp) - v(vss) gt 0.1) or (v(setn) gt -1)))

      * both switches open at the end of the hold
      let setp_end = v(vdda)[length(time) - 1] - v(setp)[length(time) - 1]
      let setn_end = v(setn)[length(time) - 1]
      let closed_after = (setp_end gt 0.1) or (setn_end lt 0.5)

      let bad = (complete eq 0) or (open_during gt 0) or (closed_after gt 0)
      if bad > 0
        let failed = failed + 1
      end
      echo "case order $order ramp $ramp sequence $sequence: complete $&complete, open during settle $&open_during, SETP below VDDA at end $&setp_end V, SETN above VCM at end $&setn_end V, open after $&open_ms ms"
    end
  end
end

* every case must have run
if cases < 24
  let failed = failed + 24 - cases
end
let failed_cases = failed
echo "failed_cases = $&failed_cases"
.endc

.end
