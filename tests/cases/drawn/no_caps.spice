* gate1 renumbered but with no wiring capacitance
.subckt gate1 vdd vss a b y
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 vdd b y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends gate1
