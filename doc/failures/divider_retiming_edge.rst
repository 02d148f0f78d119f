divider: retiming on the rising edge split the modulus word
===========================================================

The first plan clocked the retiming flip-flop on the rising edge of clk2 with the
second cell's modout as data. A cycle-level model of the chain (four 2/3 cells
with ideal latches, the word changed at each output edge) showed every count
right in total but wrong cycle by cycle. With the sequence 25, 27, 23, 29, 26,
24, 28 the periods came out 25, 27, 23, 28, 26, 24, 29.

The first cell takes p0 half an input cycle after clk2 falls, and its swallow
delays the very next rising edge of clk2. The other cells' swallows land after
that edge. A rising-edge output therefore put p0 of one word and p1 to p3 of
the previous word into the same output period.

The flip-flop now samples on the falling edge of clk2, where the last cell has
already taken p3 and the first cell has yet to take p0, so every swallow of a
word lands in one period. The same model then gave each word in full, one output
cycle after it was issued, for any update between one input cycle and 20 input
cycles after that edge. The divider bench checks the same sequence on
transistors.
