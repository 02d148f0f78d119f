vmid followed the supply
========================

The first bandgap amplifier had a pfet input pair on taps at 0.6 of each Vbe
node, with an nfet mirror load driving the gates of the branch sources (pbg).
The bias testbench at tt gave vmid of 0.862 V at 1.71 V, 0.892 V at 1.8 V and
0.952 V at 1.89 V.

The amplifier output must sit at vdd less the Vsg of a branch source, so it
has to move with the supply. That output was only 0.25 V below the pair's
common source, which left the output-side input device in triode and the
gain near 20. The input error then reached 6 to 12 mV between the taps, and
the PTAT resistor gains it about nine times at vmid.

The amplifier now has an nfet_01v8_lvt pair on the Vbe nodes themselves and a
pfet_01v8_lvt mirror load of the same size and current as a branch source.
Its output follows vdd with no input error, and the same bench gives vmid
from 0.8267 V to 0.8282 V over 1.71 to 1.89 V at tt.
