PFD layout: m3 notches between via pads on a track
==================================================

The routing channels first used 0.3 um m3 tracks with 0.34 um via2 landing pads. Where
two stubs of the same net land close together (``expired`` from the n and p rows at
7.78 and 8.22 um, ``cmpd`` at 5.0 and 5.78 um), the pads stood 0.02 um proud of the
track on both sides and left 0.1 um notches between them, which Magic reports as m3
spacing (met3.2). The tracks are now 0.34 um wide, the pad's size, on a 0.64 um pitch.
