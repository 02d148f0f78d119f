Pump layout: a port lost on a riser with one track
===================================================

What failed
-----------

With the bias capacitors taken off the gate channel, LVS of the pump failed (signoff run of
signoff/pfd_pump.toml with only drc, lvs and pex, in a copy of the tree): 35 nets in the layout
against 34 in the schematic, port ib without its four nfet cascode gates and the end of xrcn, which
stood on a net of their own.

Cause
-----

Each riser on the east edge runs on metal2 from its net's lowest track to its highest, and the
port label is placed 0.45 um above the lowest. ib had been on two channels, the nfet gate channel
and the gate channel above the pfet row (for its capacitor). With only the first left, the riser
shrank to the via2 pad of that one track, and the label fell off the metal, so the port named a
net of its own.

Fix
---

A riser now reaches at least 0.6 um above its lowest track, so the label always lands on it.
DRC, LVS and pex then passed. ib is back on both channels in the committed cell, because its
capacitor stays, but the riser rule holds for any net that ends up on one channel.
