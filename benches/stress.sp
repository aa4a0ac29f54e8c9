* comparator device voltages over three cycles of full-scale and equal inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse({vdd} 0 0.5n 50p 50p 1.95n 4n)
* The run opens in the compare phase, and each cycle starts at a CLK fall (0.5 ns, 4.5 ns, 8.5 ns), where the inputs step.
vinp inp 0 pwl(0 0.89 4.5n 0.89 4.55n 0.31 8.5n 0.31 8.55n 0.6)
vinn inn 0 pwl(0 0.31 4.5n 0.31 4.55n 0.89 8.5n 0.89 8.55n 0.6)
vrefp refp 0 0.7875
vrefn refn 0 0.4125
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
* The step is held to 2 ps so that the spikes at the clock edges are sampled, and the run goes on past the third cycle's closing CLK fall.
tran 1p 12.6n 0 2p
* every node of the run, in binary, for the post script
write stress.raw
.endc
.end
