gate: kit latches too slow for half-period hand-offs
====================================================

The lane latches and clock AND gates were first meant to be sky130_fd_sc_hd
cells. At the slow corner (ss, 1.71 V, 125 C) the dlxtn_1 latch took 481 ps
from D to Q and and2_1 took 196 ps, so a latch that opens at a falling phase
edge could not settle its output before the next rising edge 381 ps later. At
the fast corner the same path took about 310 ps, so the window where an enable
edge could meet a closing latch moved across the period between corners.

Each lane is now a transistor-level latch (a transmission gate, a NAND with
the clear and a clocked keeper) followed by a NAND and an inverter on the
clock. The synchroniser keeps two dfrtn_1 flip-flops, which have a full period
between them.

The failing figures came from a transient of the kit cells alone at 1.3125 GHz
at the slow and fast corners.
