Pump: bias decoupling without a figure that needed it
=====================================================

What failed
-----------

The drawn pump carried four 2 pF MIM capacitors on its bias nets (nb and ib to vss, pb and cp to
vdd), 31.5 um squares in a row of their own above the cell with the dump capacitor. No figure
showed that they were needed, pb and cp sat on the bottom plates (38.4 and 30.8 fF to vss in the
pex check of the old cell), and the row set a quarter of the cell's height. The p mirror's comment
also said that five fingers a side could not share a centroid.

Cause
-----

The capacitors were sized by rule rather than from a run. We measured what they are for on the
extracted pump in a reduced deck (tests/cases/pump_bias_supply.spice, run by hand with the kit
header and cells of each pfd_cp run, tt, PFD schematic of commit 0a9e519): the bias nets' largest
move over a locked cycle with the PFD driving the pump and the output held at 0.825 V, the
cycle's net charge at zero skew and at 200 ps, and the pump current against a 5 % supply step
and 1 % ripple at 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (tt, extracted)
     - Four capacitors
     - None
     - ib and cp only
   * - Net charge a cycle at 0 / 200 ps skew
     - 4.483 / 24.383 fC
     - 4.790 / 24.719 fC
     - 4.490 / 24.389 fC
   * - Largest move of ib / cp
     - 0.91 / 0.31 mV
     - 11.97 / 3.60 mV
     - 0.91 / 0.31 mV
   * - Largest move of nb / pb
     - 0.12 / 0.04 mV
     - 0.86 / 0.13 mV
     - 0.30 / 0.07 mV
   * - Current ripple at 1 % supply ripple, up / down / all on
     - 0.81 / 0.67 / 0.84 uA
     - 1.14 / 0.51 / 1.01 uA
     - 0.74 / 0.69 / 0.75 uA
   * - Current move 120 ns after the 5 % step, up / down
     - 0.37 / 0.005 uA
     - 0.08 / 0.05 uA
     - 0.30 / 0.003 uA

The steering nodes kick the cascode gates (ib on the n side, cp on the p side) through their
gate-drain capacitance at every edge. Without decoupling, the kick adds 0.31 fC to every cycle at any
skew, which is a 3 ps offset of the zero-charge skew. The pfd_cp bench at tt read 31.6 ps without
any of the four (28.9 ps with them), every held voltage moving by 2.7 to 3.1 ps, and the pfd_pump
bench read 55.5 ps (57.5 ps with them), its zero-charge skews moving by -1.8 to -4.2 ps. The mirror
gates nb and pb carry a few picofarads of gate capacitance of their own and barely move. Removing
only the nb and pb capacitors from the old extraction left the charge at 4.491 fC, and removing all
four capacitor devices while keeping their plates' parasitics gave 4.663 fC. The largest move of
the current just after the supply step (46 to 73 uA, through the switches' and wiring's capacitance
to the supply) is the same within 3 uA in every case, so the capacitors do not set it. The supply
figures do not need the capacitors. The offset does, because the drawn block's ten-sample static
phase error row has little margin. Its last recorded run read 57.4 to 96.7 ps, and the worst
sample's zero-charge skew was negative (at 0.45 V), where the 3 ps shift adds to it.

Fix
---

The ib and cp capacitors stay, with ib and cp on the top plates, and the nb and pb capacitors are
removed. The three remaining capacitors are drawn over the empty ends of the pfet row, where the
row has no via2, so they take no area of their own. In the pex check of the new cell cp takes
14.0 fF to vss and pb, without a capacitor, 30.9 fF of wiring. The p mirror is drawn in the order
a b b a a R b b a b a (Ip1 as a, Ip2 as b), which gives both halves the reference's centroid. The
n mirror's order a b b a R b a a b already did.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - Pump area (drawn checks)
     - 29869.9 um2, 199.0 x 150.1 um
     - 22168.6 um2, 199.0 x 111.4 um
   * - Pump wiring (pex)
     - 2196.7 fF
     - 2030.3 fF
   * - pfd_cp static phase error, tt / slow / fast
     - 28.90 / 31.87 / 26.77 ps
     - 29.01 / 32.01 / 26.87 ps
   * - pfd_cp reference spur, tt / slow / fast
     - -111.94 / -113.52 / -108.54 dBc
     - -111.98 / -113.54 / -108.56 dBc
   * - pfd_cp static phase error, 10 samples at tt
     - 28.9 to 50.1 ps
     - 28.7 to 62.7 ps
   * - pfd_pump static phase error, tt, no samples
     - 57.46 ps
     - 57.29 ps
   * - Reduced deck, net charge a cycle at 0 ps skew, tt / slow / fast
     - 4.483 / 4.661 / 4.694 fC
     - 4.490 / 4.667 / 4.702 fC

The pfd_cp and pfd_pump runs are ``signoff sim`` runs on the extracted pump, the PFD being its
schematic in pfd_cp and its extraction in pfd_pump, both of commit 0a9e519 (schematic) and
df58965 (layout). Currents, half mismatch, T_D and T_ped read the same before and after at every
corner. The static phase error rises 0.10 to 0.14 ps at each corner, which matches the 0.007 fC
that the reduced deck adds to a cycle without the nb and pb capacitors (0.07 ps).

The ten samples draw their mismatch in the extracted netlist's device order, which the new
layout changes, so the same seed gives each device another draw. With the new extraction's
devices put in the old order (and a shorted capacitor in place of each one removed, so that the
draws line up), samples 2 and 4 read 41.12 and 41.88 ps by hand against 41.06 and 41.70 ps before,
where the new order gave 46.8 and 62.7 ps. The wider spread is therefore a new draw, not the
layout.
