* comparator threshold right after a full-scale decision of the other sign
.param vd=0 vf=-0.6 vr=0.075 cmi=0.6
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
* The first decision (CLK rise at 2.5 ns) is made on vf, full scale below or above every level. The input moves to the trial value with the CLK fall at 4.5 ns, where the stage's hold ends, and the second decision is judged.
vinp inp 0 pwl(0 {cmi+vf/2} 4.5n {cmi+vf/2} 4.55n {cmi+vd/2})
vinn inn 0 pwl(0 {cmi-vf/2} 4.5n {cmi-vf/2} 4.55n {cmi-vd/2})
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
* The search reads only which output is high, so the offset bench's 50 ps step serves, and 12 trials over ±200 mV resolve 0.4 mV against the 75 mV redundancy.
foreach level 75 225 375 -75 -225 -375
  let tmp = $level/1000
  set vrnow = "$&tmp"
  alterparam vr = $vrnow
  set index = 1
  foreach first -0.6 0.6
    alterparam vf = $first
    let tmp = $level/1000 - 0.2
    set lo = "$&tmp"
    let tmp = $level/1000 + 0.2
    set hi = "$&tmp"

    * window edges
    alterparam vd = $lo
    reset
    tran 50p 8.45n
    meas tran dlop find v(outp) at=8.4n
    meas tran dlon find v(outn) at=8.4n
    let tmp = (dlop gt v(vdd)[0]/2) * (dlon lt v(vdd)[0]/2)
    set declo = "$&tmp"

    * switch gate drive while CLK is low, from 0.5 ns after the fall to the rise
    * Each figure is echoed from its own measure, so a failed measure prints no number.
    meas tran gsmin min v(xdut.gs) from=5.0n to=6.45n
    echo "vgs_sample_v = $&gsmin"

    * what the sampling phase leaves when CLK starts to rise: the input plates' shortfall and the input gates' difference
    let plateerr = ($lo - v(xdut.pinp) + v(xdut.pinn))*1000
    let gatediff = (v(xdut.ginp) - v(xdut.ginn))*1000
    meas tran plateatrise find plateerr at=6.5n
    meas tran gateatrise find gatediff at=6.5n
    echo "vplate_err_mv = $&plateatrise"
    echo "vgate_mv = $&gateatrise"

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
      set vos = nan
      set found = 0
    else
      set found = 1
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
      set vos = "$&tmp"
    end
    echo "vos_after_mv = $vos"
    if $index = 1
      set vosneg = $vos
      set foundneg = $found
    end
    let tmp = $index + 1
    set index = "$&tmp"
  end

  * threshold after -600 mV less threshold after +600 mV
  let tmp = $foundneg * $found
  set both = "$&tmp"
  if $both = 1
    let tmp = $vosneg - $vos
    echo "vmem_mv = $&tmp"
  else
    echo "vmem_mv = nan"
  end
end
.endc
.end
