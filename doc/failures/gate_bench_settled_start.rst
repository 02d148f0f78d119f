Gate bench runs during the bias start-up
========================================

The gate bench ramped the supply and ran its whole enable sweep while the bias cell was still
settling, which takes over 200 ns after the ramp and moves the bias current by up to 12% on the
way (-40 C, 1.71 V). The narrowest pulses at the slow corner came from the first bursts after the
first enable, about 40 ns after the divider started, and later bursts were wider (0.4932 against
0.4936). At slow the enable also rose about 1 ns before the delayed clear had released.

Cause
-----

The sweep shared one run with the power-up, so every enable edge saw a bias that had not settled,
and each run cost about 285 CPU-seconds at tt.

Fix
---

The gating runs start from the operating point, with the oscillator sources halfway up an edge so
that the divider's coupling capacitors start at their steady charge, and en rises 15 ns after
rst_n, after the clear at every corner. Power-up has its own short run at each oscillator
frequency, in which a lane above a tenth of the supply counts as a zero-width pulse. The gate
figure moved by at most 0.0016 (slow, 0.4932 to 0.4948), the sweep's worst stays 0.479 at -40 C
and 1.71 V, and the planted gate_latch_level fault reads 0.088.

Two cases are no longer run as they were: the re-enable after the reset, for which each run's
opening from the same cleared state stands in, and the first enable shortly after power-up with
the bias still moving. The sequencer enables the lanes only after lock, tens of microseconds after
power-up, so the second is not a case that the chip meets.
