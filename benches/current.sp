* comparator average supply current at 250 MHz with the latch toggling
.param vr=0.075 cmi=0.6
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
* The run opens in the compare phase, and each period starts at a CLK fall (0.5 ns, 4.5 ns and so on).
vinp inp 0 pulse({cmi+(vr+0.01)/2} {cmi+(vr-0.01)/2} 4.5n 50p 50p 3.95n 8n)
vinn inn 0 pulse({cmi-(vr+0.01)/2} {cmi-(vr-0.01)/2} 4.5n 50p 50p 3.95n 8n)
vrefp refp 0 {0.6+vr/2}
vrefn refn 0 {0.6-vr/2}
vvcm vcm 0 0.6

* IBIAS MIRROR
* The reference branch has its own supply so that only the mirrored 10 uA is counted.
vddref vddref 0 {vdd}
iref pdiode 0 10u
xpdiode pdiode pdiode vddref vddref sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2
xpmirror ibias pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2

* DUT AND LOAD
xdut vdd vss clk inp inn refp refn vcm ibias outp outn comparator
coutp outp 0 20f
coutn outn 0 20f

.control
set num_threads=1
foreach level 75 225 375 -75 -225 -375
  let tmp = $level/1000
  set vrnow = "$&tmp"
  alterparam vr = $vrnow
  reset
  tran 10p 40.5n

  * supply charge plus clock charge on rising edges, periods 3 to 10
  let isupply = -i(vdd)
  let iclock = -i(vclk)
  let iclockin = (iclock + abs(iclock))/2
  meas tran qsupply integ isupply from=8.5n to=40.5n
  meas tran qclock integ iclockin from=8.5n to=40.5n
  let tmp = (qsupply + qclock)/32e-9*1e6
  echo "iavg_ua = $&tmp"

  * output rises in the same periods, four each when the latch toggles
  let half = v(vdd)[0]/2
  let count = length(time)
  let late = time[1,count-1] gt 8.5e-9
  let high = v(outp) gt half
  let steps = high[1,count-1] - high[0,count-2]
  let tmp = floor(mean((steps gt 0)*late)*(count-1) + 0.5)
  echo "outp_rises = $&tmp"
  let high = v(outn) gt half
  let steps = high[1,count-1] - high[0,count-2]
  let tmp = floor(mean((steps gt 0)*late)*(count-1) + 0.5)
  echo "outn_rises = $&tmp"
end
.endc
.end
