* gate1 as an extraction would give it, after a schematic gate2
.subckt gate2 vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends gate2
.subckt gate1 vdd vss a b y
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52
+ w=1 l=0.15
X1 vdd b y vdd sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X2 y a mid vss sky130_fd_pr__nfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X3 mid b vss vss sky130_fd_pr__nfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 y vss 1.2e-15
Cw1 a b 2.0e-17
.ends gate1
