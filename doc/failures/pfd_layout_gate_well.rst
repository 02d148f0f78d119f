PFD layout: transmission gate nfet too close to the row's n-well
================================================================

Each complement path has a transmission gate drawn from the kit's generators inside
row 1, with the nfet (0.65 um) in the lower half and the pfet (1 um) in the upper half,
both turned on their side. With the nfet centred 0.85 um above the rail and the row's
n-well painted from 1.305 um as in the kit cells, Magic reported n-diffusion 0.13 um
from the n-well against 0.34 um (diff/tap.9).

The nfet now sits 0.715 um above the rail (its lower strip still 0.14 um clear of the
m1 rail), the pfet 1.965 um, and the painted well over the gate starts at 1.42 um. The
output loop joining the outer strips then had no room for a via on the nfet strip next
to the rail, so the pfet gate tie moved to the west end on m1, the nfet tie stays on
li, and the outer strips are joined by an m1 loop round the east end. The gate takes
seven sites.
