PFD layout: supply via stack too close to a MIM capacitor
=========================================================

The vdd connection to the top plate of ``xcht`` first came down from the plate on m4
to a via stack 0.6 um below the capacitor. Its m3 landing pad is not part of the
capacitor, and Magic reported it against the 1.34 um MIM spacing to unrelated m3
(capm.11). The stack now stands on the p row's vdd bus, 1.55 um from the capacitor,
and m4 alone runs up into the plate.
