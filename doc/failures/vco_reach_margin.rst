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

This is not fixed yet. The candidate fixes are a higher tank common mode
(a longer or narrower nfet pair) so that the window straddles the steep part
of the C-V curve, and a larger varactor once the curve is centred. Either
raises Kvco above the 140 MHz/V measured now, which the pump current must
then absorb.
