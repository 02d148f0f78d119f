Reach margin after a hot calibration
====================================

The drift case asks that the smaller reach from vmid still covers a 0.8%
band error plus the fixed-band drift. With the present sizes it does not.
The vco bench at tt prints a reach of 0.90 band steps above vmid and
2.27 below, a drift of 0.98% and a reach_margin_pct of -0.76.

Two causes add up. The varactor's C-V curve flattens above vmid, because the
tank common mode (about 0.94 V) puts vctrl = 1.2 V deep in depletion, so the
upward reach is less than half the downward one. The drift with the bias cell
is about twice the 0.4% seen with an ideal reference, because ib_vco itself
moves with temperature and supply and the tank common mode follows the pair
current.

The third cut holds vgate steadier (see the varactor bias note), which cut the
drift and moved the window back toward the middle of the curve at the fast
corner. The bench now prints these figures at vmid.

==========  ========  ==========  ============  =========  ================
Corner      Reach up  Reach down  Drift         Margin     Second cut margin
==========  ========  ==========  ============  =========  ================
tt          1.61%     1.91%       0.76%         +0.14%     +0.05%
slow        1.33%     2.50%       1.25%         -0.61%     -0.88%
fast        1.59%     1.65%       0.81%         +0.08%     -0.70%
slow cold   2.57%     0.91%       1.25%         -1.03%     -1.25%
fast hot    1.11%     2.18%       0.81%         -0.41%     -0.98%
==========  ========  ==========  ============  =========  ================

Slow cold is ``--corner slow --at temp=-40`` and fast hot is ``--corner fast
--at temp=125 --at vdd=1.71``.

This is still not met at slow and at both crossings, and the margin at tt and fast is thin. At slow
the upward reach is short, so the window sits high on the varactor curve there,
and the drift is largest because the tail, which is in triode, moves the
current most there. The next step is a tail that
runs out of triode, which needs a lower stack voltage at the pair current, and
then a vgate that rises a little more at slow so that the window is centred.

Fourth cut
----------

The fourth cut (4 nH tank, see the slow-cold note) put the tail out of triode at tt and at
slow, and the drift then came from temperature. The tank capacitance is halved while the
pairs' own capacitance is not, so the pairs weigh twice as much in the drift. At the slow
process, band 7 and vmid, from -40 C to 125 C at 1.71 V, the frequency moved by -3.2% with a
pfet pair of W=160u, -0.92% with W=100u and +1.04% with W=60u. vgate falls by about 0.4 mV/K,
which raises the frequency when hot, and the pfet pair's capacitance grows with temperature,
so the two offset each other near W=80u. With W=80u the same band moved by 0.41% over both
ends of temperature and supply and 27 C at 1.8 V.

The window also sat high on the varactor curve at slow, as before. Raising the vgate ratio from
1.49 to 1.61 (xrgtop 80 to 100 kohm) moved vgate from 1.07 to 1.15 V at slow and 125 C, and the
reach of band 7 from 1.28% up and 2.16% down to 1.63% up and 2.06% down. The first bands of
a vco bench run at each corner (stopped after band 3) then showed the other side at fast,
where vgate is highest because it is cold: band 0 reached 2.01% up but only 1.02% down, and
at tt 2.15% up and 1.47% down.

To see where vgate should sit, we replaced its source with a fixed voltage in a test copy of
the cell and ran band 7 at the three corners:

=========  ==========================  ==========================  ==========================
vgate      tt (up / down)              slow (up / down)            fast (up / down)
=========  ==========================  ==========================  ==========================
1.10 V     2.14% / 1.95%               1.58% / 2.49%               2.18% / 1.60%
1.20 V     2.31% / 1.56%               2.07% / 2.19%               2.20% / 1.20%
1.30 V     2.33% / 1.13%               2.44% / 1.73%               2.11% / 0.82%
=========  ==========================  ==========================  ==========================

Each corner wants a different vgate (about 1.05 V at fast, 1.12 V at tt and 1.22 V at slow),
so vgate would need to rise by about 1 mV/K, and the pairs' drift would then have nothing to
offset it. A vgate near 1.10 V at every corner gives at least 1.58% either way, which is
enough when the drift stays under about 0.8%. The ratio went back to 1.47 (xrgtop 77 kohm),
which gives vgate 1.11, 1.09 and 1.06 V at fast, tt and slow.

At fast the drift was then 0.88% in band 7, from the supply as much as from temperature: the
tail current rose by 13% from 1.71 to 1.89 V at -40 C, because the tail at L=0.5 has a low
output resistance with 0.3 V across it. The tail, its mirror diode and the vgate feed are now
at L=1 with twice the width, which brought the drift of band 7 to 0.53% at fast and 0.40% at
slow, and raised the current at slow and -40 C.

These were standalone transients of one band with the bias cell, div23_cml and quad_div
attached, vctrl through 1 kohm, timed after 36 ns, except the partial vco bench runs named.

The vco bench with this cut (runs j_tt and j_slow, schematic) gives a reach margin of +0.23%
at tt and -0.29% at slow. At slow the smaller reach is 1.25% up in band 0, and the drift is
largest in band 15, 0.84% (0.50% in band 0 and 0.39% in band 7). Band 15 has every bank
capacitor switched out, so the pairs' capacitance is the largest part of its tank and its
temperature term is not offset by vgate there: it runs 2.709 GHz at -40 C and 1.71 V and
2.687 GHz at 125 C and 1.89 V. The next step is a vgate tempco that follows the bank code, or
a pfet pair smaller still with the swing at slow and cold kept by the tank resistance.
