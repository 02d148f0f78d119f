Pump layout: capacitor tab spacing
==================================

Each decoupling capacitor reaches the gate channel through two tabs below it, a metal3
tab from the bottom plate and a metal4 tab from the top plate that turns down to metal3
through a via3 island. With the islands 0.5 um below the plates, the kit's deck reported
capm.2b_a (bottom plate to other metal3, at least 1.2 um) and Magic reported capm.11 (MIM
to unrelated metal3, at least 1.34 um) at all five capacitors.

The islands now sit 1.7 um below the bottom plates and 1.9 um below the MIM layer, which
leaves 0.35 um to the topmost track of the gate channel. Both decks are clean there.
