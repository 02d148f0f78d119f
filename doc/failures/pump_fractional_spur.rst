PFD and pump: fractional spur from the error term near zero lead
=================================================================

What failed
-----------

The model bench at tt (schematic block runs, 65536-cycle spur records of the model) reads a
largest fractional tone of -35.9 dBc in pedestal mode and -34.4 dBc in conventional mode,
against the specification's -42 dBc (-35.4 and -34.0 dBc with the earlier 6.0 kohm R1). Both sit at 1.5625 MHz, the tone of a word 1/64 from an
integer (frac_word 1024 and 64512). The other words of the sweep stay at -43 dBc and below.

Cause
-----

The net charge per cycle of the PFD and pump (pump_error deck, output held at vmid, edges
through the receiver and the divider's output buffer) rises by about 126 fC/ns for leads within
about 50 ps of zero, against 100 to 106 fC/ns further out, in both modes. The locked loop keeps
the lead within about 0.6 ns, where the modulator's sequence at such a word crosses that step in
gain in a pattern that repeats every 64 cycles.

We checked this by rerunning the model on the tt parameters of the 6.0 kohm run with the measured charges
replaced by the charge that the static half currents, T_D and T_ped give for each lead. The
largest tone then falls to -50.2 to -51.2 dBc for both words and both modes, so about 15 dB of
the spur comes from the error term and not from the modulator.

Fix
---

None yet. The gain step sits where the U and D pulses (or U_ped and D_ped) overlap for less
than their own edge times, so the place to look is the switch drivers and the steering pairs of
the pump. The fractional_spur row stays pending with this figure, and it needs the extracted
pump's error term in any case.
