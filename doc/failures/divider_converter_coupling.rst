Divider: AC-coupled converter behind the first cell
====================================================

What failed
-----------

The divider bench at the slow corner (2.625 GHz, ``signoff sim signoff/coil_pedestal.toml divider
--corner slow``) counted 11 of 22 output cycles wrong once the shared cml2cmos converter became
AC-coupled for the quadrature path. Every wrong count at 2.625 GHz was two input cycles long, which
is one extra clock edge at the second cell, whose swallow is worth two. tt and fast still counted
right.

Cause
-----

The likely cause, not confirmed on waveforms, is the coupling. The AC-coupled converter biases each input inverter at its own switching point through 100 kohm
and 160 fF, so its decision level follows the average of its input over about 16 ns. Behind the
first 2/3 cell that average moves every time the cell divides by three instead of two, and at the
slow corner the slow CML edge crosses the moving level twice.

Attempts
--------

A DC-coupled converter for the divider alone was tried twice. Followers took the first cell's
outputs down one Vgs into a mirror-loaded nfet pair and two inverters.

- With plain nfets, tt and fast counted every cycle right, but at the slow corner the pair's tail
  left saturation and the output never toggled.
- With lvt followers and pair, the slow corner toggled but lost one swallow in 13 of 22 cycles
  (24 for 25, 22 for 23), the same failure as the 3.0 GHz margin check in
  divider_slow_3ghz.rst. The converter sits inside the first cell's modulus loop, and its extra
  stages eat the 1.5 input cycles that loop has.

Neither fixed the slow corner, so the divider keeps the shared cml2cmos, which counts right at tt
and fast. The divider_counts row and the loop at the slow corner stay in signoff/pending. The fix
still open is a converter with fewer stages in the modulus loop, or taking the second cell's
modulus feedback from a point ahead of the converter.

Resolution
----------

The waveforms showed that the coupling was not the cause. The first cell lost its swallow
because its modulus loop ran through the converter and a CMOS cell, and because its tails sat in
triode at the slow corner. The second cell is now CML and the converter sits behind it
(divider_modulus_loop_slow.rst).
