div23_cml: load resistors came out a third low
==============================================

The first cut used ``sky130_fd_pr__res_high_po_0p35`` with ``l=0.5`` for the
1.7 kohm latch loads. The quick transient at typical showed the first cell's
output swinging only 0.24 V differential peak, not the 0.43 V that 250 uA
should give.

The kit model adds one contact resistance of about 590 ohm to a body of about
1.1 kohm per micron, so ``l=0.5`` gives 1.15 kohm. Lengthening every load to
``l=1`` gives 1.7 kohm, and the same run then showed 0.43 V.
