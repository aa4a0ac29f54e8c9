* sampling switch with a boosted gate, a native device and the boost capacitor
.subckt decoy A B
R1 A B 1k
.ends decoy

.subckt pair IN OUT CLK VDD VSS
XMS OUT BOOST IN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMN MID CLK VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.6
+ ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1 mult=1
XCB BOOST sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
.ends
