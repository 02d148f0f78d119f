Pump layout: gate bar notch
===========================

The multi-finger devices get one metal1 bar across their gate contacts. The bar was
first drawn 5 nm inside the generator's contact pads, so the pads stood 5 nm past it,
and the gate stub below the bar left 15 nm slots against the pad corners. Both decks
reported metal1 spacing (m1.2) at each multi-finger device, 8 places in the kit's deck
and 24 in Magic's.

The bar now covers exactly the pads' extent, which the generator puts 0.205 to 0.435 um
beyond the diffusion for a pfet and 0.16 to 0.39 um for an nfet.
