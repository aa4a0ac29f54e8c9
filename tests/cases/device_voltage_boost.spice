* clock inverter kicking a bootstrapped gate above the supply
.subckt boost IN OUT CLK VDD VSS
XP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1
XN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1
XS VDD CLK BOOT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 mult=1
XG OUT BOOT IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 mult=1
XC BOOT CLKB sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
.ends
