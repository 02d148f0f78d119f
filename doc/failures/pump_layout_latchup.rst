Pump layout: tap distance
=========================

The first drawn pump had one well tap strip above the pfet row and one substrate tap
strip below the nfet row, on the gate sides only. Magic's full rules then gave at least 50
LU.2 and LU.3 errors, because the drain ends of the 16 and 20 um nfets sat up to 18 um
from the substrate strip, and the middle of the 40 um pfet fingers (xmp0, xmtailp) sat
about 20 um from either well strip. The rules allow 15 um.

Each row now also has a tap strip along its drain side, drawn under the row's supply
track (vdd in the pfet drain channel, vss in the nfet drain channel) and tied to that
track at points clear of the drops. The pfet row also has tap columns in the gaps beside
its two 40 um fingers and at both ends of the mirror array, which the strips join. Both
decks were clean after this in a DRC and LVS run of a kind analog configuration that
holds the pump alone.
