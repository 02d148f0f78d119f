Two oscillator gains from one oscillator
=======================================

At tt, band 7 and vmid the vco bench read 157 MHz/V where the loop bench's fit read
144 MHz/V. Both were right about what they timed, and neither timed a settled oscillator.

The vco bench drove vctrl through 28 kohm and timed 20 cycles between 16 and 26 ns. When the
swing builds up, the curved C-V of the varactor rectifies it and pushes charge onto vctrl, so
vctrl sat 40 to 50 mV above its source at 10 ns and relaxed with 28 kohm times the 1.4 pF
varactor load, about 40 ns. The offset differs between the two control points of the gain, so
the gain came out high. The loop bench drove vctrl from an ideal source and timed from 6 to
14 ns, before the varactor gates (2 kohm behind 3.2 pF), vgate and the bank's inner nodes
(19 kohm) had settled from the start-up overshoot of the swing.

We found this in a transient of the old design at tt, band 7, vctrl 0.75 V, 80 ns long, with
the average of every inner node of the oscillator taken over 4 ns windows. vctrl was the slow
node with 28 kohm. With 1 kohm the frequency still moved by 2e-4 every 16 cycles after 30 ns,
from vgate, the varactor gates and the on-state bank nodes, all with time constants of 15 to
20 ns. The gain between 0.75 and 0.90 V read 144.5 to 146 MHz/V in every 20-cycle window from
8 to 40 ns, so the gain is insensitive to this slower part once vctrl itself is settled.

Both benches now use one measure (benches/osc_measure.py). vctrl comes through 1 kohm, the run
lasts 36 ns and is kept from 18 ns, and the last 16 cycles are timed only if the 16 cycles
before agree within 1e-3 in frequency and 2% in swing. The control voltage is the mean of
v(vctrl) over the timed cycles, not the source's value. The tolerance is loose because at the
slow process and -40 C the frequency still moves by up to 7e-4 between the two blocks at
36 ns. The two points of the gain move together, so the gain is hardly affected by it.
