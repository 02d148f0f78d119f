cml2cmos: device mismatch set the quadrature spacing
====================================================

The first cml2cmos was a pair of nfet differential amplifiers with pfet mirror
loads (W=4u, L=0.15u), cross-coupled keepers and an output inverter. Once its
first inverters had their switching point raised, its duty-cycle error was
within 1.5% at every corner. In the quad bench with ten mismatch samples,
however, the spacing error at the lane loads ran from 3.6 to 10.4 ps against
6 ps, with seven samples over the limit. Timing each stage of the worst sample
showed the quad_div crossings within 0.3 ps of a quarter period and the
converter outputs already up to 7 ps off. A few millivolts of offset on a
2 V/ns input edge is several picoseconds.

The converter now AC couples each input through cap_mim_m3_1 into an inverter
biased at its own switching point by a 100 kohm res_high_po, so the first
stage carries no offset. With W=1u inverters the same sample still showed
7 ps, because the delay mismatch of the small inverters was as large as the
old offset. Widening every inverter in the timing path to W=3u and the
coupling capacitors to 160 fF brought that sample to 2.4 ps. The ib port is
no longer used inside the cell.

The failing run was
``signoff sim signoff/coil_pedestal.toml quad --corner tt --samples 10``.
