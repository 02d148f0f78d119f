Pedestal width spread of a ramp read by a gate
==============================================

T_ped was 1.23 ns at tt, 1.57 ns at slow and 0.956 ns at fast in the ``pfd_cp`` bench, a
spread of 1.64 against the 1.6 of the 1.0 to 1.6 ns window. The RC ramp was read by the
nfets of the pedestal reset gate, so the threshold was a transistor's V_th and the decision
took a gate delay, and both moved with the corner on top of the resistor.

The ramp is now read against half of its own supply. A pair of 50 kohm ``res_high_po``
resistors makes ``vhalf``, and an lvt nfet pair with a mirror load (200 uA tail from
``ib_dly``) compares the ramp with it. The ramp is vdd (1 - exp(-t/RC)), so it reaches
``vhalf`` after R C ln 2 at any supply and any threshold. A skewed inverter (2 um pfet
against 0.42 um nfet) turns the falling comparator output into ``expired``, which drives the
pedestal reset gate and clocks the ``win`` flip-flop.

The first sizing (lvt pair 4 um by 0.5 um, 100 uA tail, plain inverter) took 289 to 426 ps
from the crossing to ``expired``. Its output has to swing about 0.9 V, and with the ramp
rising at about 0.6 V/ns the pair takes a long time to steer. A pair of 6 um by 0.15 um,
a 200 uA tail, pfet loads at 0.15 um and the skewed inverter cut that to 85 to 167 ps.

With these, in a reduced copy of the ``pfd_cp`` bench (one transient at 0.825 V, schematic),
the parts of T_ped were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp to vhalf
     - Comparator
     - Reset to Q
     - T_ped
   * - fast
     - 886 ps
     - 85 ps
     - 131 ps
     - 1.08 to 1.11 ns
   * - tt
     - 1051 ps
     - 116 ps
     - 175 ps
     - 1.32 to 1.33 ns
   * - slow
     - 1246 ps
     - 167 ps
     - 244 ps
     - 1.62 to 1.63 ns

The ramp, which includes the start of its charger, spreads 1.41 from fast to slow. The
flip-flop's reset to Q spreads 1.9, and it is what leaves only about 30 ps at each end once
the resistor is set. With the ramp resistor cut from 10.4 um to 9.8 um the
same copy gave 1.04 to 1.06 ns at fast, 1.56 to 1.57 ns at slow, 1.42 to 1.47 ns at slow
process, -40 C and 1.71 V, and 1.15 to 1.18 ns at fast process, 125 C and 1.71 V.

In the ``pfd_cp`` bench itself, without mismatch, T_ped is 1.26 to 1.27 ns at tt, 1.55 to
1.57 ns at slow and 1.03 to 1.06 ns at fast, and 1.23 to 1.31 ns over the 10 mismatch
samples at tt. T_D + T_ped is at most 1.93 ns (slow).

The comparator draws 200 uA and the divider 18 uA all the time, about 0.4 mW.
