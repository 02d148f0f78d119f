Replica loop for the tail current
=================================

The tail current rises by about 23% from 1.71 V to 1.89 V, and we first tried
to hold it with a loop. A one-fortieth replica of the tail, the pfet pair and
the nfet pair was fed from pbias, its nfet was mirrored against the ib current,
and the error drove xmsink through a 10 pF dominant pole.

It did not regulate. The replica stack needs about 1.7 V at the pair's current
density, so the replica pfet ran with a few tens of mV across it and the loop
pulled pbias to its limit. The ib node then sat at 1.13 V and the oscillator
drew 7.1 mA at 1.71 V and 5.7 mA at 1.89 V, so the current still moved with the
supply, in the other direction. The oscillator's own tail is in the same state
(the tail node sits 0.11 to 0.14 V below vdd at tt), and it behaves as a switch
rather than a current source.

The loop was dropped. The frequency turned out to depend on the tail current
far less than on vgate. With vgate held at 1.1 V by a source in a test deck,
the same supply step moved band 7 by only 0.18% while the current changed by
18%. The fix went into vgate
instead (see the varactor bias note). The runs were standalone transients at
tt, band 7 and vctrl 0.825 V, with the bias cell and both dividers attached.
