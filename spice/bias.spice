* Beta-multiplier bias with bandgap vmid

.subckt bias vdd vss ib_cp ib_vco ib_cml ib_dly vmid

* Every pfet here is pfet_01v8_lvt. The plain pfet_01v8 needs 1.2 V of Vsg at
* L=1u and 10 uA, which leaves no headroom at 1.71 V in the slow process.

* beta-multiplier core
XMn1  ngate ngate vss   vss sky130_fd_pr__nfet_01v8 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit diode, moderate inversion at 20 uA
XMn2  pgate ngate nres  vss sky130_fd_pr__nfet_01v8 L=1 W=5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ four units, about 85 mV across Rs
XRs   nres  vss   vss   sky130_fd_pr__res_high_po w=0.35 l=3.5  $ 4.2 kohm sets 20 uA
XMp1  ngate pgate vdd   vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two 10 uA units
XMp2  pgate pgate vdd   vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ core diode, reference of every mirror

* core start-up
XMs1  kick  ngate vdd   vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, under 1 uA once ngate is up
XMs2  kick  ngate vss   vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overpowers XMs1 once the core conducts
XMs3  pgate kick  vss   vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ injects into the core diode, off when kick is low

* output mirrors, 10 uA units, except ib_cp
* Each output stays within 5% of its current at 0.75 V from 0.2 to 1.2 V, with
* a 1.71 V supply at typical, so the clients' diodes must stay below 1.2 V.
XMo2  ib_vco pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 100 uA to the oscillator
XMo3  ib_dly pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA to the PFD delay
XMo4  ib_cml pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 50 uA into the CML reference diode
XMc1  ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ CML tails are 10 uA per um of this

* bandgap branches
* Each branch carries vref/R2, which is the bandgap voltage over a res_high_po
* resistor, so a copy of it is the pump reference and Icp R1 holds over the
* resistor corner and temperature.
XMb1  na   pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 64 um2, branch matching sets most of the vmid spread
XMb2  nb   pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as XMb1
XMb3  vref pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as XMb1
XMcp  ib_cp pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=34.6 ad=10.03 as=10.03 pd=69.78 ps=69.78  $ 20 uA to the pump, about twice a branch
XQ1   vss vss na  sky130_fd_pr__pnp_05v5_W0p68L0p68  $ centre of a 5 by 5 array
XQ2   vss vss ne2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=24 mult=24  $ ring of 24, ln 24 gains the amplifier offset less than ln 8
XR0   nb   ne2 vss sky130_fd_pr__res_high_po w=0.69 l=56.3  $ PTAT current, ln 24 over R0
XR1a  na   vss vss sky130_fd_pr__res_high_po w=0.69 l=275  $ CTAT current, Vbe over R1; 0.69 wide for matching
XR1b  nb   vss vss sky130_fd_pr__res_high_po w=0.69 l=275  $ same as XR1a
XR2   vref vss vss sky130_fd_pr__res_high_po w=0.69 l=188.6  $ scales the summed current to 0.825 V

* bandgap amplifier
* The pfet load copies a branch source at its own current, so pbg follows
* vdd with no input error and the amplifier gain is spent only on the bandgap.
XMt   otail ngate vss   vss sky130_fd_pr__nfet_01v8 L=1 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 uA tail, copy of the core diode
XMi1  od    nb    otail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt leaves tail headroom at the 0.55 V Vbe of 125 C
XMi2  pbg   na    otail vss sky130_fd_pr__nfet_01v8_lvt L=4 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ same as XMi1, 80 um2 for offset
XMl1  od    od    vdd   vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same size and current as a branch source
XMl2  pbg   od    vdd   vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as XMl1
XCc   vdd   pbg   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF dominant pole for the larger branch and load gates, tied to vdd so supply steps move gate and source together

* bandgap start-up
XMs4  kbg  vref vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up
XMs5  kbg  vref vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ releases start-up once vref is up
XMs6  pbg  kbg  vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pulls the bandgap mirror on

* vmid buffer, unity gain
XMat  atail pgate vdd  vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 m=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 200 uA covers the 145 uA that R1 draws from an empty C1
XMa1  ad    vref  atail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ lvt pair keeps the tail saturated at a 0.825 V input, 80 um2 for offset
XMa2  vmid  vmid  atail vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9  $ same as XMa1
XMa3  ad    ad    vss  vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ mirror load, 40 um2 for offset
XMa4  vmid  ad    vss  vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ same as XMa3
XCo   vmid  vss   sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF keeps the follower stable with the preset switch open

Cwpg  pgate vss 20f  $ wire estimate
Cwvm  vmid  vss 20f  $ wire estimate

.ends bias
