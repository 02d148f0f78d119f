Static phase error against the reference edge rate
===================================================

The ``pfd_pump`` bench measures the static phase error of the PFD and pump alone, with the
same zero-charge search as the ``pfd_cp`` bench. Its first form drove ``ref`` from a kit
``buf_4`` in place of the reference receiver, and at tt it read -21.1, +13.5 and +34.1 ps at
0.45, 0.825 and 1.2 V, where ``pfd_cp`` reads -42.0, -2.4 and +14.9 ps. Every point sat
16 to 21 ps later, and the same shift showed at slow (about 26 ps) and fast (about 12 ps).

Cause
-----

Both benches refer the zero-charge skew to the PFD pins at half the supply, so the
difference had to come from the edges themselves. A copy of the bench with the receiver
and its 1 pF pad in place of the buffer read -40.9 ps at 0.45 V, against -21.1 ps with the
buffer and -42.0 ps in ``pfd_cp``. The edges at the pins explain it (20 to 80%, tt, with
the same clock load):

================================  ==========
Driver of ``ref``                 Rise (ps)
================================  ==========
ref_rx                            32
buf_4                             83
buf_8                             47
buf_12                            37
buf_16                            31
buf_2 on ``div``                  77
================================  ==========

The flip-flops in the PFD do not switch at the instant their clock crosses half the
supply, so a slower ``ref`` edge acts later than its mid-point says. With ``buf_4`` the
two inputs had nearly equal edges, while in the loop the receiver's edge is more than twice
as fast as the divider buffer's. The bench was measuring a PFD with a different input
than the loop gives it.

Fix
---

The bench drives ``ref`` through ``buf_16``, whose edge matches the receiver's within 1 ps
at tt. It then reads -38.5, -2.7 and +16.4 ps at tt, within 3.5 ps of ``pfd_cp`` at each
point, and 38.5 / 35.7 / 38.5 ps at tt / slow / fast against 42.0 / 36.1 / 39.0 ps. On the
schematics of the drawn cells, without their wire estimates, the bench in its final form
reads 39.7 / 34.8 / 38.1 ps.
Any change to the receiver's output stage or to the divider's output buffer moves the
static phase error by up to about 20 ps through this effect alone, so both benches should
keep the loop's own drivers' edges.

All figures are from the schematic, one run per corner without mismatch, in
``signoff sim`` runs of the ``pfd_pump`` bench and of the copies described above. The
comparison runs used the PFD schematic with its wire estimates and the pump's without,
and the ``pfd_cp`` figures both with theirs.
