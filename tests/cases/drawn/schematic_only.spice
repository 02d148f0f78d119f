* gate1 as its schematic, where the extraction should stand
.subckt gate1 vdd vss a b y
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmn1 y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends gate1
