Pump layout: switch-driver wire load
====================================

The first floor plan put the steering pairs in the middle of the rows and took their
gates from the gate channels above and below, so each switch-driver line ran some 135 um
from the port column to its switch. Extraction gave 20 to 25 fF of wire on each of up,
upb, dn, dnb, upp, uppb, dnp and dnpb, about twice the switch's own gate. The PFD drives
these lines with kit inv_2 cells, and in the ``pfd_cp`` bench at tt (no mismatch) the
rise of up from 10% to 50% of the supply took 140 ps against 40 ps on the schematic. The
U pulse at the pump narrowed from 204 to 209 ps to 52 to 64 ps, a runt that never reached
90% of the supply, and the pedestal pulses narrowed from 1240 to 1254 ps to 1092 to
1111 ps. The bench read a static phase error of 11.5 ps and a reference spur of
-107.7 dBc, against 41.9 ps and -114.2 dBc for the schematic pump in the same tree.

The steering pairs now sit at the left end of the rows, beside the driver ports, and
take their gates from four short driver tracks of their own just beyond their gate
contacts. Each driver line is now 4.6 to 7.5 fF of wire. The same bench then reads a U
pulse of 188 to 195 ps, pedestal pulses of 1212 to 1232 ps, a static phase error of
27.4 ps and a reference spur of -108.6 dBc (extracted pump, C only, tt).
