Loop bench: loop figures without the oscillator's load
======================================================

What failed
-----------

The loop bench's .ac run of the filter, from which it prints crossover, bandwidth and phase
margin, took the filter cell alone. Its output capacitor C3 was 0.1 pF of MIM, but the
oscillator's varactors put more than ten times that on vctrl. The bench measured the load
(vctrl_load_ff) and then left it out of the .ac run. The first tt run printed 621 kHz and
66.8 degrees, which match the loop without the load. With the 1.4 pF then measured, the same
Icp, Kvco and filter give 687 kHz and 61 degrees.

Cause
-----

The load was measured after the .ac run and only handed to the settling run, where the
behavioural oscillator needs it as a capacitor on vctrl.

Fix
---

The load is measured first, in the divider run, and the .ac run puts it on the filter's output
as a capacitor (Cvco). The settling run carries the same value. The transistor runs need
nothing, because the oscillator is there.

The load is now taken from a 40 mV step of vctrl while the oscillator runs, not from the
symmetric operating point. The running oscillator loads vctrl less than the one at rest (1.24 pF
against about 1.4 pF at tt in the first trial on the previous oscillator), because the varactor
spends part of each cycle in depletion. The varactor gate bias settles with a time constant of
about 15 ns after start-up, so the pin charge before and after the step is extrapolated to its
settled value. The bench prints the size of that correction as vctrl_load_settling_pct.
