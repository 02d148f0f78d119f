Loop model: lane gate seeing gate_en late
=========================================

What failed
-----------

The stopped-reference scenario reported lanes still running 4 ns after lock
fell. The trace showed gate_en low in the logic while the gate model still had
its enable high, for 3 ns.

Cause
-----

After a divider edge, the event loop looked at the logic's outputs again at
the edge's own time plus 1 fs. When the loop ran slightly behind simulation
time (after a scenario had changed the reference), that wait came out as zero,
and the loop read the outputs before the logic's flip-flops had taken their
new values. It then slept until the next event.

Fix
---

The look after a clock edge always waits a real 1 fs of simulation time, and
stopping the reference no longer makes the loop plan again, because removing a
future edge leaves the rest of the plan valid.
