Loop bench: no operating point at the fast corner
=================================================

What failed
-----------

At the fast corner the loop bench's first oscillator deck (bias, oscillator, the whole divider
and the quadrature divider with its converters) never left the operating-point search: dynamic
gmin, true gmin and source stepping each failed, and the transient operating point ran for over
nine minutes without an answer. The vco bench, which loads the oscillator with the first divider
cell only, converged at the same corner.

Cause
-----

The divider's CMOS latches and the retiming flip-flop are bistable, and at ff and -40 C the
default stepping limits run out before Newton settles them.

Fix
---

The loop bench's decks raised itl1 to 1000 and allowed 100 gmin and 100 source steps. The same
deck then found its operating point and ran to the end (tt and slow were unaffected). A raised
rshunt or a smaller gmin alone did not help.

That fix did not hold. In a later fast run the band search's deck for band 6 failed the 100
gmin steps and the source stepping in turn, and ngspice fell back to its transient operating
point, which by default runs 10 us of the whole oscillator and never ends in practice. Bands 4
and 8 converged in the same run. The same band 6 deck converged at once with dynamic gmin
stepping, and so did bands 4 and 8. The decks now use dynamic gmin stepping and source stepping
(``optran 1 1 1 10p 5n 0``), and cut the transient operating point to 5 ns, so that a deck that
finds no operating point fails within a minute instead of hanging. An oscillator started from
such a point is not settled, so the oscillator and divider decks fail when they needed the
fallback.

The whole transistor deck (probe, placing run and transistor cycles) is different. At the fast
corner dynamic gmin, true gmin and source stepping all fail on it, with every latch of the
divider, the PFD and the gate in one matrix, and only the transient fallback gives a start. Those
decks accept it and print transistor_op_fallback. They enable the PFD only after 30 ns, which
the bias and oscillator spend settling from that start, and the transistor cycles are judged on
count and pump sign, which do not hang on a few percent of bias current. A settled start for
this deck, from nodesets of the latches, is still to be found.

The vctrl load
--------------

With the stepping raised, the fast corner's oscillator fits and divider fit ran, but the next
deck, an ac run that read the small-signal load on vctrl at vmid, did not find its operating
point within 600 s. The ac analysis takes no .ic, so the oscillator sat at its symmetric
operating point with the whole divider behind it.

We now take the load from the divider run, which is a transient and starts from the .ic kick.
vctrl steps by 40 mV at 56 ns, and the charge that the step sends into the pin, averaged over
whole oscillator cycles, gives the load. This is also the load that the running oscillator
presents, which the symmetric operating point did not give. At the fast corner the same deck
took 75 s in all (the first trial, with the step at 30 ns).
