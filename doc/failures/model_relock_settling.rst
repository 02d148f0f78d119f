Model bench: oscillator still settling after a relock at slow
============================================================

What failed
-----------

At the slow corner the reference_loss, relock and drift scenarios failed their frequency check.
The check runs 5 us after lock returns and averages the oscillator over 2 us, and it read
25.600319 to 25.600356 times f_ref against 25.6 within 10 ppm, so 12 to 14 ppm fast. No
invariant failed, and tt and fast passed. After the divider delays of 26 to 29 moved by a
fraction of a picosecond, reference_loss read 25.599648, 14 ppm slow, because the tail can
start on either side.

Cause
-----

We traced the three scenarios at slow with the oscillator's mean frequency over every 0.5 us
after lock. The loop is still settling. The error falls from about 210 ppm 0.5 us after lock to
23 ppm at 5 us and 2 ppm at 9 us, a decay of about 2.1 us, and the band code stays at 10
throughout. The 0.5 us means scatter by 2 to 3 ppm once the loop has settled, so the MASH's
pattern adds well under a ppm to a 2 us mean, and the check's window is not the problem. The
drift itself is not the cause either, because reference_loss and relock read the same without
it.

The tail is the filter's zero. Every restart goes back to the preset, vctrl at vmid, and the
band search leaves the oscillator up to half a band step (about 0.4%) from the target there,
so C1 has to charge by about 0.1 V after the loop closes. A type-2 loop takes that charge with
a tail near R1 C1, which the model bench measures as 1.81 us at tt, 2.42 us at slow (R1 6.77
kohm, C1 357 pF) and 1.35 us at fast. Lock is declared after 128 cycles with both PFD pulses
inside T_ped, about 2.5 us after the loop closes, while the oscillator is still some 200 ppm
off, because a lead of 70 ps in a window of 1.3 ns is enough to carry that error. The tail
starts from the same 200 ppm at every corner, and only at slow is it still above 10 ppm 5 to
7 us later. The cold start passes at slow only because its check averages 5 to 10 us after lock
(about 8 ppm).

Runs: the model with the parameter files of the model bench's slow, tt and fast runs and a
trace added to a private copy of the bench (model, not transistors).

Fix
---

Not applied. A lock count of 512 cycles instead of 128
lets the tail decay before lock is declared, so the lanes also open on a settled clock. In the
model with that count every scenario passes at tt, slow and fast, the error at lock is about 30
ppm at slow, and lock from reset grows by 3.84 us. The check stays at 10 ppm, 5 us after lock.

The lock detector's count of 128 cycles is part of the specified sequencer, so the longer count
is not taken, and the miss stays on the pending list as model_relock_settling. What is left is
the tail itself: a band search that leaves vmid closer to the target, or a loop whose zero
sits higher at slow, shortens it.
