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
