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

The loop bench's decks raise itl1 to 1000 and allow 100 gmin and 100 source steps. The same deck
then found its operating point and ran to the end (tt and slow were unaffected). A raised
rshunt or a smaller gmin alone did not help.

Still open
----------

With the stepping raised, the fast corner's oscillator fits and divider fit ran, but the next
deck, an ac run that reads the small-signal load on vctrl at vmid, did not find its operating
point within 600 s. The ac analysis takes no .ic, so the oscillator sits at its symmetric
operating point with the whole divider behind it. The fix to try is to read the vctrl load from
the oscillator and bias alone, which the vco bench solves at the same corner, since neither
divider touches vctrl.
