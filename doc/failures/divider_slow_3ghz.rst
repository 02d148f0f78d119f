divider: miscounts at 3.0 GHz in the slow corner
================================================

The divider bench at the slow corner (ss, 1.71 V, 125 C) counted every period
right at 2.625 GHz but missed three at 3.0 GHz, so fmax_ok was 0. The misses
came in the changing sequence, at the words 27, 23 and 29, and each period was
one input cycle short, which is a swallow lost in the first cell.

The likely cause is the modin loop of the first cell. After the first cell's
output falls, its modin (the second cell's modout) has to arrive through the
converter and a CMOS latch within one and a half input cycles, 500 ps at
3.0 GHz. At typical the first cell and the converter already take 266 ps of it
before the CMOS latch, and the slow corner stretches every stage. This has not
been confirmed on the waveforms yet.

The fix is still open. The candidates are a faster L3 in the second cell (a
wider stack for the modin path) and a faster falling edge in the converter.
Until then the margin at the slow corner is below 3.0 GHz, while the operating
range up to 2.625 GHz counts right.

The waveforms later confirmed the modin loop as the cause and showed a second one, the first
cell's tails in triode at the tank's common mode. Both are fixed as described in
divider_modulus_loop_slow.rst, and the divider bench now counts every period right at 2.95 GHz
at the slow corner.
