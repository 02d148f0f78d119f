* gate1 cut off
.subckt gate1 vdd vss a b y
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 y vss 1f
