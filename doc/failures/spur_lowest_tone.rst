Spur measure: a word's lowest tone is half the first accumulator's
==================================================================

What failed
-----------

The spur sweep sets the measure's floor at each word's lowest tone. Taken from the first
accumulator alone, a word w repeats after 2^16 / gcd(w, 2^16) reference cycles, so 1/4 of a step
(frac_word 16384) would have its lowest tone at 25 MHz and 1/64 (1024) at 1.5625 MHz. The
records of the model bench at tt, with the 10 kHz floor of the earlier measure, showed lines
below both:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Word
     - First accumulator's tone
     - Lines below it (pedestal mode)
   * - 16384
     - 25 MHz, -83.2 dBc
     - 12.45 and 12.55 MHz, -55.6 and -55.7 dBc (largest of the record); 12.5 MHz, -70.1 dBc
   * - 1024
     - 1.5625 MHz, -43.2 dBc
     - 781 kHz, -66.0 dBc

A floor at the first accumulator's tone would have left out the largest line of the 1/4 word.

Cause
-----

The RTL's MASH 1-1 runs two 17-bit accumulators on 2w. Over one period P of the first, its
residues are the multiples of 2 gcd(w, 2^16) below 2^17, which add up to 2^16 (P - 1). P is a
power of two, so that sum is half the second accumulator's range, and the second accumulator
only returns to its start after 2P cycles. The modulus sequence therefore repeats after
2^17 / gcd(w, 2^16) cycles, and its lowest tone is half the first accumulator's.

Fix
---

``spur_measure.mash_period`` gives 2^17 / gcd(w, 2^16), and the floor is f_ref over that. The
record lengths stay what 16 periods of the first accumulator's tone need (2^20 cycles at 1 LSB),
which is 8 periods of the true lowest tone, the 8 bins that the measure always kept clear of the
mean and slope. A bit-exact model of the two accumulators in ``tests/test_spur_measure.py``
checks the period for five words, and that the first accumulator's period is not one.

Run that showed it
------------------

The pedestal records of words 16384 and 1024 from a ``signoff sim`` run of the model bench at tt
before the sweep changed (65,536 cycles each, model with the tt block parameters, schematic PFD
and extracted pump), read line by line around each frequency, and a Python model of the two
accumulators without dither.
