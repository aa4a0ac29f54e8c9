* comparator kickback onto held 200 fF inputs
.param vd=0 vr=0.075 cmi=0.6 thold=6.025e-9
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
* Each run opens in the compare phase, and the first cycle is a warm-up with the same inputs, so the decision that counts is made at speed from the state that the cycle before leaves.
vrefp refp 0 {0.6+vr/2}
vrefn refn 0 {0.6-vr/2}
vvcm vcm 0 0.6

* HELD INPUTS
* The switches open at thold and close at the 50 % point of the CLK fall (8.525 ns). The binding figure holds from 0.5 ns before the 50 % point of the CLK rise (6.025 ns); the stage's own hold starts at that point (6.525 ns), and the late figure holds from 0.3 ns after it (6.825 ns).
vhold hold 0 pulse(1 0 {thold-5e-12} 10p 10p {8.515e-9-thold} 4n)
vsrcp srcp 0 {cmi+vd/2}
vsrcn srcn 0 {cmi-vd/2}
sinp srcp inp hold 0 holdswitch
sinn srcn inn hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15
cinp inp 0 200f
cinn inn 0 200f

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
foreach cm 0.5 0.6 0.7
  alterparam cmi = $cm

  * each level 1 mV either side, then three inputs at the +75 mV reference
  set levels = ( 75 75 225 225 375 375 -75 -75 -225 -225 -375 -375 75 75 75 )
  set index = 1
  foreach case 74 76 224 226 374 376 -74 -76 -224 -226 -374 -376 0 600 -600
    set level = $levels[$index]
    let tmp = $index + 1
    set index = "$&tmp"
    let tmp = $level/1000
    set vrnow = "$&tmp"
    alterparam vr = $vrnow
    let tmp = $case/1000
    set vdnow = "$&tmp"
    alterparam vd = $vdnow

    * hold from 0.5 ns before the CLK rise, from the rise, then from 0.3 ns after it
    foreach start 6.025e-9 6.525e-9 6.825e-9
      alterparam thold = $start
      reset
      tran 10p 8.53n

      * deviation from the value at the start of the hold interval
      meas tran heldp find v(inp) at=$start
      meas tran heldn find v(inn) at=$start
      let kickp = abs(v(inp) - heldp)
      let kickn = abs(v(inn) - heldn)
      let kickd = abs(v(inp) - v(inn) - heldp + heldn)
      meas tran peakp max kickp from=$start to=8.525n
      meas tran peakn max kickn from=$start to=8.525n
      meas tran peakd max kickd from=$start to=8.525n
      let tmp = peakp*1000
      if peakn gt peakp
        let tmp = peakn*1000
      end
      if $start = 6.025e-9
        echo "vkick_mv = $&tmp"
        let tmp = peakd*1000
        echo "vkick_diff_mv = $&tmp"
      end
      if $start = 6.525e-9
        echo "vkick_rise_mv = $&tmp"
      end
      if $start = 6.825e-9
        echo "vkick_late_mv = $&tmp"
      end
    end
  end
end
.endc
.end
