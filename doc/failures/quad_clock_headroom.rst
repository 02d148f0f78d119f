quad_div: no headroom under the clock pair
==========================================

The first cut of quad_div took the oscillator directly on the clock pair
gates, at the tank's common mode of vdd/2 with 0.3 V of swing on each side. At
the typical corner the tail node fell to 0.10 V, so the tail left saturation
and the latches switched only 1.2 mA with 0.41 V of output swing. At the slow
corner (ss, 1.71 V, 125 C) the divider did not divide at all. Both latch
outputs sat balanced at 1.48 V, and a 1.5 GHz clock gave the same result, so
the cause was bias and not speed.

The clock is now AC coupled through 0.8 pF of cap_mim_m3_1 to gates held at
0.64 vdd by a res_high_po divider, and the clock pair uses nfet_01v8_lvt. That
lifted the tail to 0.38 V at typical, but the slow corner still failed with
400 ohm loads because the hold pair's loop gain stayed below one. The loads
went to 490 ohm, after which the divider toggled at every corner with
quarter-period spacing within 0.3 ps.

The failing runs were transients of quad_div driving four cml2cmos cells at
2.625 GHz, with the bias as a 50 uA fixture, at the slow corner.
