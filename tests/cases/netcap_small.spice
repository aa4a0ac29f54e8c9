* a small extracted netlist written for this test: A and B are a pair, and the values make the totals easy to add up
.subckt small A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VSS 2f
C1 B VSS 1.5e-15
C2 A B 0.5f
C3 A__1 A__2 9f
C4 B__3 x1_n 250a
c5 a 0 1e-15
.ends
