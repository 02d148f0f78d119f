Loop bench: preset switch pulled the settling run off its starting vctrl
=========================================================================

What failed
-----------

The settling run now starts from .ic at the vctrl where the oscillator fit gives 25.6 f_ref, so
that it only has to acquire phase. In the first run of that form at tt (loop bench, schematic,
run tt1) vctrl stood at 0.880 V when the PFD was enabled at 28 ns, 27 mV below the 0.907 V it
started from. That is about 3.5 MHz of frequency error at the fitted gain, and vctrl then rose
to 0.926 V and fell back over the first microsecond. The run locked at 1.29 us of run time and
passed, but the acquisition was a frequency pull-in rather than the phase
acquisition that the new start was meant to give.

Cause
-----

The decks still held the pump's preset switch closed for the first 20 ns, as they did when the
runs started at vmid. With .ic at the lock vctrl the switch no longer holds a node at its own
value. On the waveforms it pulled cp_out from 0.907 V to 0.875 V in those 20 ns, and C2 then
shared that charge with vctrl through R3 once the switch opened.

Fix
---

The settling and transistor decks keep the preset switch open (preset held at 0 V), because
both start from .ic at the fitted lock vctrl. In the rerun at tt (run tt2) vctrl and cp_out sit
at 0.9071 V from the start to the PFD enable.

The corrected edge difference still moves by about 450 ps during acquisition, against the 200 ps
lead at which the first reference edge is placed. The placement sets the raw difference of the
first edge only. In run tt2 the modulator's term at that edge lay about 230 ps below its mean
over the record, and the loop had to move its mean phase by both. With the preset open the loop
at tt is again locked at the second look, at 1.29 us of run time.

Later change
------------

The specification asks for the closed loop to start from preset codes and voltages with a phase
error, and the settling run from the fitted lock vctrl no longer did that. The settling run now
starts from vmid again, with the preset switch closed for the first 20 ns, so the pull of the
switch is wanted there. It locks first at 4.9, 6.0 and 4.1 us of run time at tt, slow and fast,
and stops after the phase step at 6.4, 7.5 and 5.7 us (loop bench, schematic, runs review/loop_tt,
loop_slow and loop_fast). The ten transistor cycles still start in lock at the fitted lock
vctrl, with the preset switch open, and they now start at the settling run's first lock, from
the offset it shows there, and run beside the step response, so the longer settling run adds
about a quarter to the bench and not more.

The first run of that form at tt (run review/loop_tt_par) read 2 wrong pump signs of 9. The
cycles were placed 94 ps after the offset at the first lock, and their signs were judged
against that offset, but the transistor deck's own charge is zero within 5 ps of zero lead at
every corner (0.7, 4.7, -2.6 and 0.2 ps in runs review/loop_tt_par, loop_tt, loop_slow and
loop_fast). Cycles that led by 12 and 25 ps stepped up, rightly, and were counted wrong. The
settling run's offset holds the behavioural divider's fitted delay and the modulator's mean
term, so it does not carry over to the transistor deck to within the 30 ps threshold. Each
correction is now judged against the lead at which a straight line through the cycles' steps
crosses zero, and a pump of the wrong sign gives a falling line, so all its judged cycles count
as wrong. The four runs then read 0 wrong signs of 9 or 10.

The cycles now start beside the settling run from its start, placed 100 ps ahead of their divider
edge, since their signs are judged against their own zero-charge lead (doc/failures/loop_cycles_start.rst).
