PFD: output timing that depended on which edge came last
========================================================

What failed
-----------

The net charge of the PFD and pump per cycle, against the lead of the reference edge, has a
step at zero lead. With straight lines fitted over 100 to 700 ps of lead on each side (the model
bench's pump_error deck, 5 ps pacer, schematic PFD, extracted pump), the committed PFD read
1.27 fC in pedestal mode and 1.64 fC in conventional mode at tt. Words next to an integer cross
that step slowly, and the step sets their fractional spur.

Cause
-----

Q of each flip-flop drove the reset gate, the idle gate and the pedestal reset stack. Whether
those gates switch while Q moves depends on which edge came last, and Q and Q_N hang on the same
internal node of ``dfrbp_1``, so Q_N, and with it the switch drivers, moved by a few ps with the
edge order. Buffering Q with two inverters before the logic took the step to 0.31 fC (pedestal)
and 0.47 fC (conventional) at tt, with T_D up from 242 ps to 300 ps.

The rest was found by timing each stage of the U and D chains at the pulse end over the
19 leads of the deck. Q_N of the two flip-flops still moved 1.3 ps against each other between
the two edge orders, and the first driver stage turned that into 3.5 ps:

* The falling edge of ``rstb`` has a different shape when ``u`` (top of the ``a21oi`` nfet
  stack) or ``d`` (bottom) arrives last, and the flip-flops' reset to Q_N follows the shape.
* The stage that fed the transmission-gate complement also fed the true path. Its slow edge
  into the gate's load turned any difference in the shape of Q_N into a larger difference in
  time, on both outputs.
* With ``ped_en`` low the pedestal flip-flops reset through the ``u d pedoff`` stack, which has
  the same top-or-bottom asymmetry as ``a21oi``.

A run with the pump's reference current at zero gave the same timing differences, so the pump's
state takes no part in it.

Fix
---

* Q drives one inverter (``xbqu1``), and ``u`` and ``d`` come from a second one.
* Q_N drives one inverter too, and a second one regenerates the edge for the drivers.
* ``rstb`` is driven by two ``a21oi_1`` with their stack inputs swapped, and the
  conventional-mode pedestal reset stack has a swapped copy as well.
* The transmission-gate complement has its own first stage, an ``inv_2``.

A drive-2 flip-flop doubled the step (1.05 fC in conventional mode), an ``inv_2`` and
``a21oi_2`` in the reset loop brought it back to 0.51 fC, and larger transmission gates made it
worse (0.45 fC), so those stay at drive 1 and minimum size.

Charge step at zero lead (fC), schematic PFD, extracted pump, pump_error deck copied with its
5 ps pacer (run folders ``h_pfd_err/runs`` of the design work):

==========  ==================  ==================  =========================
Corner      Pedestal mode       Conventional mode   T_D, pedestal mode
==========  ==================  ==================  =========================
tt          1.27 before, 0.071  1.64 before, 0.196  242 ps before, 352 ps
slow        0.157               0.248               476 ps
fast        0.048               0.153               275 ps
==========  ==================  ==================  =========================

Only tt was run before the change. T_D rose by about 110 ps at tt and stays under the 500 ps
allowed at slow on the schematic.

Static phase error
------------------

The ``pfd_cp`` bench's static phase error (no mismatch) moved from 28.9 / 31.9 / 26.8 ps (CI run of 80692f4) to
42.8 / 57.7 / 31.0 ps at tt / slow / fast. Each pump switch pair crosses according to its true
and complement drive, and with a first stage of its own the complement no longer keeps the
timing it had on the shared stage. At zero lead the U and D complements now turn off 3.5 and
0 ps before their true outputs (12.7 and 11.5 ps before), and the pedestal complements turn on
11 and 26 ps after theirs (17 and 4 ps before), so the net charge at zero lead moved from -2.6 fC
to +0.3 fC at tt. Wider nor gates on the pedestal complement paths put their edges back where
they were and the charge at -1.2 fC, but raised the conventional-mode step at slow to 0.267 fC,
so they were not taken.

With the resistor at 11.2 um the model bench (schematic PFD, extracted pump, its five-word spur
sweep) reads a fractional spur of -50.92 / -49.19 / -51.45 dBc in pedestal mode and -51.0 /
-49.7 / -51.7 dBc in conventional mode at tt / slow / fast, against -42.58 and -40.85 dBc at tt
before. The pedestal margin reads 305.2 / 228.0 / 243.2 ps and the jitter estimate 1.298 /
1.406 / 1.255 ps. Before the change they read 250.5 ps and 1.272 ps at tt (model bench on the
design before) and 341.1 / 150.4 ps and 1.38 / 1.23 ps at slow / fast (the clean-clone CI run of
80692f4). Over the ten mismatch samples at tt the ``pfd_cp`` bench reads a static phase
error of 20.8 to 65.9 ps (28.9 to 50.1 ps in the CI run of 80692f4).
