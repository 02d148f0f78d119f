* Complementary cross-coupled LC oscillator with a 4-bit MIM bank

.subckt vco vdd vss vctrl b0 b1 b2 b3 ib outp outn

* tail mirror
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16 ; 100 uA, gate near 0.82 V at every corner and temperature
xmsink pbias ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=2.32 ps=24.5 ; about 600 uA, long so that pbias moves little with the supply
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=80 ad=116 as=118.9 pd=23.2 ps=43.78 ; a quarter of the tail, so the tail carries about 2.2 mA
xmtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3200 l=1 nf=320 ad=464 as=466.9 pd=92.8 ps=113.38 ; wide for a low Vdsat at slow and cold, and long so that its current moves little with the supply and with DIBL
xcpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF, the tail drain couples the second harmonic into pbias

* cross-coupled pairs
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=7.74 ; narrow, so the common mode stays near 0.8 V for the dividers at a low current
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=1.16 ps=7.74 ; narrow, so the common mode stays near 0.8 V for the dividers at a low current
xmp1 outp outn tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22 ; its capacitance drift with temperature offsets that of vgate
xmp2 outn outp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22 ; its capacitance drift with temperature offsets that of vgate

* tank
xcoil outp outn ct vss coil
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; sets the middle of the bank near 2.56 GHz at tt

* varactor gate bias
* vgate is the Vgs of xmgref scaled by 1.47 through xrgtop and xrgbot, about 1.08 V at
* tt. It falls by about 0.4 mV/K, which moves the varactors up in frequency when hot and
* offsets the pairs' capacitance, which grows with temperature. The feed recharges the
* varactor gates quickly after a change of swing.
xmgfeed vgate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=1 nf=28 ad=20.3 as=21.75 pd=8.12 ps=18.7 ; about 100 uA, at the density of xmpd
xmgref vgate gtap vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 nf=6 ad=3.915 as=4.35 pd=1.74 ps=10.9 ; sets the tempco of vgate
xrgtop vgate gtap vss sky130_fd_pr__res_high_po_0p35 l=81.3 ; about 82 kohm
xrgbot gtap vss vss sky130_fd_pr__res_high_po_0p35 l=172 ; about 172 kohm, 4.5 uA
xcvg vgate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF holds vgate against the second harmonic

* varactors
xccp outp gp sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 ; 1.6 pF, about four times the varactor
xccn outn gn sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 ; 1.6 pF, about four times the varactor
xrgp vgate gp vss sky130_fd_pr__res_high_po_0p35 l=4.1 ; about 5 kohm, settles the gate bias within a few ns at a small cost in Q
xrgn vgate gn vss sky130_fd_pr__res_high_po_0p35 l=4.1 ; about 5 kohm, settles the gate bias within a few ns at a small cost in Q
xvarp vctrl gp vctrl vctrl sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=22 ad=15.95 as=17.4 pd=6.38 ps=16.96 ; sets Kvco near 150 MHz/V
xvarn vctrl gn vctrl vctrl sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=22 ad=15.95 as=17.4 pd=6.38 ps=16.96 ; sets Kvco near 150 MHz/V
* The pfet model has no well junction. The kit has no n-well to substrate diode either,
* so the two varactor wells (about 170 um2 and 57 um of edge each) take its substrate to
* deep n-well junction, the nearest lightly doped one.
xdwell vss vctrl sky130_fd_pr__model__parasitic__diode_ps2dn area=340 perim=115
Cw_vctrl vctrl vss 20f ; wire estimate

* A bank bit high switches its capacitor out, so a higher code runs faster. The
* inner nodes go to vdd when off to reverse-bias the switch junctions.

* bank, bit 0
xinv0a b0 vss vss vdd vdd g0 sky130_fd_sc_hd__inv_1
xinv0b g0 vss vss vdd vdd h0 sky130_fd_sc_hd__inv_1
xc0p outp s0p sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 ; 41 fF, one step of about 1%
xc0n outn s0n sky130_fd_pr__cap_mim_m3_1 w=4.42 l=4.42 ; 41 fF, one step of about 1%
xms0 s0p g0 s0n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16 ; on-resistance for a switched Q above 30
xr0p s0p h0 vss sky130_fd_pr__res_high_po_0p35 l=20 ; 19 kohm, well above the off-state reactance
xr0n s0n h0 vss sky130_fd_pr__res_high_po_0p35 l=20 ; 19 kohm, well above the off-state reactance

* bank, bit 1
xinv1a b1 vss vss vdd vdd g1 sky130_fd_sc_hd__inv_1
xinv1b g1 vss vss vdd vdd h1 sky130_fd_sc_hd__inv_1
xc1p outp s1p sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33 ; twice bit 0
xc1n outn s1n sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33 ; twice bit 0
xms1 s1p g1 s1n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 ; twice bit 0
xr1p s1p h1 vss sky130_fd_pr__res_high_po_0p35 l=20 ; as bit 0
xr1n s1n h1 vss sky130_fd_pr__res_high_po_0p35 l=20 ; as bit 0

* bank, bit 2
xinv2a b2 vss vss vdd vdd g2 sky130_fd_sc_hd__inv_1
xinv2b g2 vss vss vdd vdd h2 sky130_fd_sc_hd__inv_1
xc2p outp s2p sky130_fd_pr__cap_mim_m3_1 w=8.86 l=8.86 ; four times bit 0
xc2n outn s2n sky130_fd_pr__cap_mim_m3_1 w=8.86 l=8.86 ; four times bit 0
xms2 s2p g2 s2n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74 ; four times bit 0
xr2p s2p h2 vss sky130_fd_pr__res_high_po_0p35 l=20 ; as bit 0
xr2n s2n h2 vss sky130_fd_pr__res_high_po_0p35 l=20 ; as bit 0

* bank, bit 3
xinv3a b3 vss vss vdd vdd g3 sky130_fd_sc_hd__inv_2 ; drives the widest switch gate
xinv3b g3 vss vss vdd vdd h3 sky130_fd_sc_hd__inv_1
xc3p outp s3p sky130_fd_pr__cap_mim_m3_1 w=12.66 l=12.66 ; eight times bit 0
xc3n outn s3n sky130_fd_pr__cap_mim_m3_1 w=12.66 l=12.66 ; eight times bit 0
xms3 s3p g3 s3n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9 ; eight times bit 0
xr3p s3p h3 vss sky130_fd_pr__res_high_po_0p35 l=20 ; as bit 0
xr3n s3n h3 vss sky130_fd_pr__res_high_po_0p35 l=20 ; as bit 0

.ends vco
