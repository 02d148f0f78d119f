Model bench stops when the model loses lock
===========================================

With the pedestal ramp resistor at a quarter of its length (the pfd_ramp_resistor fault), the
model's spur runs at the fast corner could not lock at a word 1/64 from an integer, and one lost
lock partway through its record. The model stops with a fatal message in both cases, the bench
exited non-zero, and that voided the whole corner's run, so the pedestal_margin row it should
have failed (-24.9 ps) read no value instead.

A run that does not lock, or loses lock, is a result of the design, not a broken simulation. The
bench now prints ``spur_unlocked_runs`` and leaves the spur figures out when any spur run fails to
lock, so fractional_spur reads no value and fails, while the other rows of that corner stand. Any
other model error still stops the bench.
