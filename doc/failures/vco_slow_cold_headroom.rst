Tail headroom at the slow process when cold
===========================================

At the slow process, -40 C and 1.71 V, the oscillator draws 1.33 mA instead
of about 3.4 mA and its differential swing falls to 0.20 V at band 7 and
vmid, and to 0.06 V in the worst band. The bands still span 2.21 to 2.72 GHz
there, but an oscillator this weak will not drive the dividers.

The pfet tail runs out of headroom. The tank common mode rises with the
slow nfet Vgs, the pfet_01v8_lvt pair adds its own Vsg above it, and little
of the 1.71 V supply is left across the tail mirror, which drops out of
saturation.

The second cut (wider lvt pairs and a 1600 um tail) was run at the crossing
with ``--corner slow --at temp=-40``. It drew 2.41 mA, with 0.59 V of swing at
band 7 and vmid and 0.32 V in the worst band and window end. The third cut
draws 3.32 mA there and gives 0.81 V at band 7 and 0.43 V at worst, which still
misses the 0.6 V needed in every band. The first divider cell also fails its
half-rate check at this crossing (div_toggle_ok is 0), and Kvco at vmid rises
to 229 MHz/V in bands 7 and 15, where the swing is small.

This is still not fixed. The tail node sits close to vdd because the stacked
Vgs of the nfet pair and Vsg of the pfet pair at the pair current take most of
1.71 V, and more at slow and cold. A lower stack voltage (wider pairs at the
cost of drift, or a smaller current with a higher-Q bank) is the way out.

Fourth cut: more tank resistance per milliampere
------------------------------------------------

The stack cannot be made much lower. A DC run of one nfet_01v8_lvt and one pfet_01v8_lvt
in series (the pair sizes of the third cut) needs 1.69 V at 1 mA each at ss and -40 C, and
1.55 V even at 0.5 mA. The fourth cut raises the tank resistance instead. The coil is 4 nH
differential at Q 10 (2 nH and 3.22 ohm a half), so the tank resistance doubles, and every
capacitor of the tank, the bank switches and the varactor are halved to keep the tuning range.
The tail is now a current source of about 2.2 mA at tt (a quarter of xmtail in xmpd) instead
of a switch into whatever the stack allows.

Three misses came on the way, each found in standalone transients of one band with the bias
cell, div23_cml and quad_div attached, at ss, -40 C and 1.71 V:

* With the third cut's pairs (nfet W=24u), the tank common mode fell to 0.66 V at the lower
  current, and div23_cml stopped dividing in band 0 at vctrl 0.45 V (its output followed the
  input at 17 mV). The nfet pair is now W=12u, which puts the common mode at 0.77 to 0.82 V.
* The feed of vgate (xmgfeed, L=1) lost most of its current when xmpd was made four times
  wider, and vgate fell to 0.83 V. xmgfeed now runs at the density and length of xmpd.
* With L=0.35 the tail gave 1.0 mA where its mirror asked for 1.84 mA, because DIBL at
  0.2 V across it lowers its current. At L=0.5 it gives 1.3 mA.

The pfet pair was then sized for drift (see the reach margin note): W=80u.

The tail then went to L=1 at twice the width, with xmpd and the vgate feed to match, for the
supply drift at fast (see the reach margin note). At the slow process, -40 C and 1.71 V this
also raised the current, and band 0 at vmid swung 0.80 V where the L=0.5 tail gave 0.61 V.

With this cut the vco bench at the slow process, -40 C and 1.71 V (run j_sc, schematic) gives
a smallest swing of 0.746 V over every band and control point (band 0), 0.94 V at band 7 and
vmid, and div23_cml and quad_div divide by two in all 16 bands. div23_cml needs 0.20 V of
differential peak swing there, which is the limit of the rows that now judge this crossing.
