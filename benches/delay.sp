* comparator decision delay at 1 mV overdrive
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
foreach level 75 -75 375 -375
  let tmp = $level/1000
  set vrnow = "$&tmp"
  alterparam vr = $vrnow

  * window edges
  let tmp = $level/1000 - 0.2
  set lo = "$&tmp"
  let tmp = $level/1000 + 0.2
  set hi = "$&tmp"
  alterparam vd = $lo
  reset
  tran 10p 8.45n
  meas tran dlop find v(outp) at=8.4n
  meas tran dlon find v(outn) at=8.4n
  let tmp = (dlop gt v(vdd)[0]/2) * (dlon lt v(vdd)[0]/2)
  set declo = "$&tmp"
  alterparam vd = $hi
  reset
  tran 10p 8.45n
  meas tran dhip find v(outp) at=8.4n
  meas tran dhin find v(outn) at=8.4n
  let tmp = (dhip gt v(vdd)[0]/2) * (dhin lt v(vdd)[0]/2)
  set dechi = "$&tmp"
  * OUTP must win at the high edge; otherwise the sense is wrong and no threshold is reported
  if $dechi = 0
    set declo = 0
  end

  if $declo = $dechi
    echo "tdec_ns = nan"
    echo "tdec_ns = nan"
  else

    * bisection
    set trials = 2
    while $trials < 16
      let tmp = ($lo + $hi)/2
      set mid = "$&tmp"
      alterparam vd = $mid
      reset
      tran 10p 8.45n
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

    let tmp = ($lo + $hi)/2*1000
    echo "threshold_mv = $&tmp"

    * one run on each side of the threshold
    foreach step 0.001 -0.001
      let tmp = ($lo + $hi)/2 + $step
      set vdnow = "$&tmp"
      alterparam vd = $vdnow
      reset
      tran 10p 8.53n
      let tmp = v(vdd)[0]/2
      set half = "$&tmp"
      meas tran tclk when v(clk)=$half rise=2
      meas tran startp find v(outp) at=6.5n
      meas tran startn find v(outn) at=6.5n
      meas tran endp find v(outp) at=8.525n
      meas tran endn find v(outn) at=8.525n

      * The winner is the output high at the end of the compare phase, and its last rising crossing is taken, because the losing output can also pass half supply before the latch resolves.
      let tmp = endp gt endn
      set winp = "$&tmp"
      if $winp = 1
        let tmp = (endp gt $half) * (startp lt $half)
      else
        let tmp = (endn gt $half) * (startn lt $half)
      end
      set risen = "$&tmp"
      if $risen = 0
        echo "tdec_ns = nan"
      else
        if $winp = 1
          meas tran tout when v(outp)=$half rise=last from=6.5n to=8.525n
          meas tran loserpeak max v(outn) from=6.5n to=8.525n
        else
          meas tran tout when v(outn)=$half rise=last from=6.5n to=8.525n
          meas tran loserpeak max v(outp) from=6.5n to=8.525n
        end
        let tmp = (tout - tclk)*1e9
        echo "tdec_ns = $&tmp"
      end

      * DX/DY common mode where the cut has stopped the tails, and its fall over the last 0.5 ns of the compare phase
      let cmdxdy = (v(xdut.dx) + v(xdut.dy))/2
      meas tran cmcut find cmdxdy at=8.4n
      meas tran cmlate find cmdxdy at=7.9n
      let tmp = cmcut
      echo "vcm_cut_v = $&tmp"
      let tmp = (cmlate - cmcut)*1000
      echo "vcm_cut_fall_mv = $&tmp"
    end
  end
end
.endc
.end
