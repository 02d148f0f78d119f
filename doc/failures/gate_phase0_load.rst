gate: synchroniser load made phase 0 late
=========================================

With the two synchronising flip-flops clocked directly by c0, the quad bench
without mismatch showed the 0 to 90 degree gap 5.0 ps short and the 270 to 0
degree gap 5.1 ps long. The flip-flop clock pins loaded the phase 0 converter
and lane more than the other three phases, so phase 0 arrived late at every
lane load.

The flip-flops are now dfrtn_1 on the falling edge of lane 0's local clock
inverse, which is the rising edge of c0. Every lane then presents the same
load to its converter, and the nominal spacing error dropped to 0.2 ps.

The failing run was a nominal transient of the quad bench at the typical
corner.
