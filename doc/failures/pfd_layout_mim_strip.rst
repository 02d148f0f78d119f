PFD layout: threshold node shorted to vss through a MIM plate strip
===================================================================

The first LVS run of the drawn PFD found vhalf merged with vss: one MIM capacitor and
one divider resistor fewer than the schematic, and the gate of ``xmc2`` on vss. The m4
link from the top plate of ``xchb`` to the bottom plate of ``xcht`` ran east at mid
height across ``xchb``. The kit's MIM generator brings the bottom plate up to m4 through
a via3 strip along the east side of the capacitor, so the link landed on the bottom
plate of ``xchb``, which is vss.

The link now leaves the top plate of ``xchb`` northwards, runs along the top of both
capacitors and drops into the bottom-plate strip of ``xcht``, which is vhalf. LVS
matches (``signoff run`` of the PFD layout configuration, drc, lvs and pex).
