div23_cmos: first latch computed the wrong function
===================================================

The first cut of the CMOS 2/3 cell stopped dividing. In the quick transient at
typical (2.625 GHz input, p = 9) the second cell's output stayed high and its
storage nodes sat at s1 = 1.8 V and s2 = 0 V while clk2 toggled.

The cause was L1. Its clocked NAND took the storage node s2 (the inverse of the
cell output) and s4 (the inverse of the swallow request), so it stored
``q2 or q4`` where the toggle needs ``not (q2 or q4)``. L2 then inverted that
again, and the flip-flop held its state instead of toggling.

The fix keeps the NAND and feeds it ``q2b``, taken from a new inverter on s2.
s1 now holds the next output inverted, L2 inverts it back, and s2 is the output
itself. The output inverter also moved onto ``q2b``. The same transient then
counted 25 input cycles per output cycle.
