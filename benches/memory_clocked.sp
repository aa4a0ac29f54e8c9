* comparator threshold right after a full-scale decision of the other sign, with the clock running and the inputs held
.param vr=0.075 vf=-0.6 vlo=-0.125 cmi=0.6
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
vrefp refp 0 {0.6+vr/2}
vrefn refn 0 {0.6-vr/2}
vvcm vcm 0 0.6

* INPUT SEQUENCE
* Cycle k samples while CLK is low from 0.5 + 4(k-1) ns and decides from the CLK rise at 2.5 + 4(k-1) ns.
* Cycles 1 to 20 alternate 100 mV either side of the level, so that GR and every other slow node reach their clocked levels.
* From cycle 21 on, a full-scale cycle at vf and a trial cycle at the value of vtrial alternate; vtrial is altered during each full-scale cycle, so each trial of the search follows a full-scale input of the other sign.
vsettle settle 0 pwl(0 1 80.5n 1 80.55n 0)
valt alt 0 pulse(1 -1 4.5n 50p 50p 3.95n 8n)
vfull full 0 pulse(1 0 84.5n 50p 50p 3.95n 8n)
vtrial trial 0 dc {vlo}
bdiff diff 0 v = v(settle)*({vr} + 0.1*v(alt)) + (1 - v(settle))*(v(full)*{vf} + (1 - v(full))*v(trial))
bsrcp srcp 0 v = {cmi} + v(diff)/2
bsrcn srcn 0 v = {cmi} - v(diff)/2

* HELD INPUTS
* The switches open at the 50 % point of each CLK rise and close at the 50 % point of each CLK fall, so each input is held on 200 fF through the compare phase.
vhold hold 0 pulse(1 0 2.52n 10p 10p 1.99n 4n)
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
* One transient a search: the trials follow each other in the same run, and the run stops after each trial's decision so that the next trial value can be set.
* The 12 trials over ±200 mV resolve 0.4 mV against the 75 mV redundancy. A decision is high when OUTP is above VDD/2 at the end of the compare phase, as the stage reads it.
foreach level 75 225 375 -75 -225 -375
  let tmp = $level/1000
  set vrnow = "$&tmp"
  alterparam vr = $vrnow
  foreach first -0.6 0.6
    alterparam vf = $first
    let tmp = $level/1000 - 0.2
    set lo = "$&tmp"
    let tmp = $level/1000 + 0.2
    set hi = "$&tmp"
    alterparam vlo = $lo
    reset

    set trials = 0
    set found = 1
    set cycle = 22
    while $trials < 12
      * the trial decides in cycle $cycle; stop 0.5 ns into the next cycle's sampling phase, while the full-scale input is sampled
      let tmp = (1.0 + 4*($cycle - 1) + 4)*1e-9
      set tstop = "$&tmp"
      stop when time > $tstop
      if $trials = 0
        * the run ends just after the last trial's decision (cycle 44)
        tran 50p 176.45n
      else
        resume
      end
      delete all

      let tmp = (2.525 + 4*($cycle - 1))*1e-9
      set trise = "$&tmp"
      let tmp = (4.4 + 4*($cycle - 1))*1e-9
      set tread = "$&tmp"
      meas tran dtrialp find v(outp) at=$tread
      meas tran grjudged find v(xdut.gr) at=$trise
      let gatediff = (v(xdut.ginp) - v(xdut.ginn))*1000
      meas tran gatejudged find gatediff at=$trise
      echo "vgr_judged_v = $&grjudged"
      echo "vgate_mv = $&gatejudged"
      let tmp = dtrialp gt v(vdd)[0]/2
      set dec = "$&tmp"

      if $trials = 0
        set declo = $dec
        set next = $hi
      end
      if $trials = 1
        set dechi = $dec
        * OUTP must win at the high edge and lose at the low edge; otherwise no threshold is reported
        if $dechi = 0
          set found = 0
        end
        if $declo = 1
          set found = 0
        end
      end
      if $trials > 1
        if $dec = 1
          set hi = $mid
        else
          set lo = $mid
        end
      end
      if $found = 0
        break
      end
      if $trials > 0
        let tmp = ($lo + $hi)/2
        set mid = "$&tmp"
        set next = $mid
      end
      alter vtrial dc = $next
      let tmp = $trials + 1
      set trials = "$&tmp"
      let tmp = $cycle + 2
      set cycle = "$&tmp"
    end

    if $found = 1
      let tmp = (($lo + $hi)/2 - $vrnow)*1000
      echo "vos_after_mv = $&tmp"
    else
      echo "vos_after_mv = nan"
    end
  end
end
.endc
.end
