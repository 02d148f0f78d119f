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

This is not fixed yet. The run that shows it is the vco bench at
``--corner slow --at temp=-40``. The likely fix is a pfet_01v8_lvt tail
mirror with a shorter channel, together with a common mode that moves less
with the process.
