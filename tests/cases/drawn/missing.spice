* only gate2
.subckt gate2 vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends gate2
