MASH dither: where the LFSR bit enters
======================================

What failed
-----------

The first cut added the LFSR bit to the least significant bit of the second
accumulator. Its share of y passes through the first difference of the
second carry, so the mean modulus stayed exact, but the output kept strong
tones. For words that are a multiple of 1/64 (1024, 16384 and 64512) the
largest tone stood 38 to 50 dB above the local noise floor, against 108 to 112
dB with no dither.

A second cut added plus or minus one at a new half-weight bit of the first
accumulator. It left tones 16 to 20 dB above the floor near a quarter of the
divider rate for the words 16384 and 32768.

Cause
-----

A dither in the last accumulator only moves its residue by a random walk of
single counts, which takes far longer than any run to spread over 2^16 counts.
In the first accumulator the dither is summed twice before it reaches the
second residue, which spreads it within a few thousand cycles. Plus or minus
one on the half-weight bit makes every first input odd, so the lowest bit of
the first residue toggles every cycle and becomes a tone of its own.

Fix
---

The LFSR bit is added at the half-weight bit of the first accumulator with a
sign that flips on every other cycle. The lowest residue bit then follows the
LFSR, and the dither sums to exactly zero over every 2 x (2^23 - 1) cycles.
With this dither the largest tone for words that are not a power of two over
2^16 is within 3 dB of the floor. Words that are a power of two over 2^16
(1024, 16384, 32768) still show tones 14 to 20 dB above the local floor, at
6.8 MHz and near 25 MHz for a 100 MHz divider rate. The fractional spur row
of the model judges what reaches the oscillator.

Run that showed it
------------------

A bit-exact model of the two accumulators and the LFSR in Python, run over
2^17 cycles for each word and variant, with the spectrum of y averaged over
4096-point Hann windows. The model is not kept in the tree. ``make test-rtl``
checks the mean, the range and the second-order shaping of the final design.
