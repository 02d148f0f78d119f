Pump layout: port labels and tap contacts
=========================================

In the first LVS run the ports vdd, vss, ib, preset, vmid and out had no devices. Their
labels were placed 0.6 um above a track on the right-hand risers, and for each of them
that point was past the top end of its riser, so each label sat on no metal. The labels
now sit 0.45 um above the riser's lowest track, which is always on the riser.

After the mirror arrays were interdigitated, one tap contact of the pfet drain-side strip
was placed at x = 10.14 um, left of the end of the strip's local interconnect. It formed
a local interconnect island below the minimum area (li.6) in both decks and was moved
onto the strip.
