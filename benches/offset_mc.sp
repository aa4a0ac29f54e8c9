* comparator threshold under mismatch at the six reference levels
.param vd=0 vr=0.075 cmi=0.6
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
* Each run opens in the compare phase, and the first cycle is a warm-up with the same inputs, so the decision that counts is made at speed from the state that the cycle before leaves.
vinp inp 0 {cmi+vd/2}
vinn inn 0 {cmi-vd/2}
vrefp refp 0 {0.6+vr/2}
vrefn refn 0 {0.6-vr/2}
vvcm vcm 0 0.6

* IBIAS MIRROR
iref pdiode 0 10u
xpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2
xpmirror ibias pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2

* DUT AND LOAD
xdut vdd vss clk inp inn refp refn vcm ibias outp outn comparator
coutp outp 0 20f
coutn outn 0 20f

.control
set num_threads=1
* The search reads only which output is high, so a 50 ps step is enough. Against 10 ps it moved the thresholds of designs/front_end_b.json by 0.32 mV at most, at half the run time.
set names = ( vos_p75_mv vos_p225_mv vos_p375_mv vos_m75_mv vos_m225_mv vos_m375_mv )
set index = 1
foreach level 75 225 375 -75 -225 -375
  set name = $names[$index]
  let tmp = $index + 1
  set index = "$&tmp"
  let tmp = $level/1000
  set vrnow = "$&tmp"
  alterparam vr = $vrnow

  * window edges
  let tmp = $level/1000 - 0.05
  set lo = "$&tmp"
  let tmp = $level/1000 + 0.05
  set hi = "$&tmp"
  alterparam vd = $lo
  reset
  tran 50p 8.45n
  meas tran dlop find v(outp) at=8.4n
  meas tran dlon find v(outn) at=8.4n
  let tmp = (dlop gt v(vdd)[0]/2) * (dlon lt v(vdd)[0]/2)
  set declo = "$&tmp"
  alterparam vd = $hi
  reset
  tran 50p 8.45n
  meas tran dhip find v(outp) at=8.4n
  meas tran dhin find v(outn) at=8.4n
  let tmp = (dhip gt v(vdd)[0]/2) * (dhin lt v(vdd)[0]/2)
  set dechi = "$&tmp"
  * OUTP must win at the high edge; otherwise the sense is wrong and no threshold is reported
  if $dechi = 0
    set declo = 0
  end

  * bisection
  if $declo = $dechi
    echo "$name = nan"
  else
    set trials = 2
    while $trials < 12
      let tmp = ($lo + $hi)/2
      set mid = "$&tmp"
      alterparam vd = $mid
      reset
      tran 50p 8.45n
      meas tran dmidp find v(outp) at=8.4n
      meas tran dmidn find v(outn) at=8.4n
      let tmp = (dmidp gt v(vdd)[0]/2) * (dmidn lt v(vdd)[0]/2)
      set decmid = "$&tmp"
      if $decmid = $dechi
        set hi = $mid
      else
        set lo = $mid
      end
      let tmp = $trials + 1
      set trials = "$&tmp"
    end
    let tmp = (($lo + $hi)/2 - $vrnow)*1000
    echo "$name = $&tmp"
  end
end
.endc
.end
