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

The steering pairs were then moved to the left end of the rows, beside the driver ports,
with four short driver tracks of their own just beyond their gate contacts. Each driver
line was then 4.6 to 7.5 fF of wire, and at tt the U pulse came back to 188 to 195 ps.
At the fast corner, though, the shortest pedestal pulse read 987 ps, below the 1000 ps
that the pedestal width row allows, against 1021 ps for the schematic pump. A run of the
same deck with the wire capacitors of the eight driver lines taken out of the extracted
pump gave 1021 ps again, so the whole loss came from those lines.

The pedestal pair now sits nearer the ports than the U and D pair. up, upb, dnp and dnpb
are their own driver tracks run straight out to the cell edge, and only dn, dnb, upp and
uppb turn on short metal2 columns, placed so that upp and uppb stay short. The
pedestal lines are now 2.4 to 3.2 fF, up and upb 3.1 to 3.4 fF, and dn and dnb 6.7 to
7.0 fF. The PFD schematic had changed by then, so the last pair of runs used it for both
pumps: at the fast corner the shortest pedestal pulse reads 1033.6 ps on the extracted
pump against 1046.6 ps on the schematic pump (``pfd_cp`` bench, no mismatch, extracted
pump with C only, other blocks from their schematics).
