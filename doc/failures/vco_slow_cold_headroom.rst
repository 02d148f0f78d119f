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
