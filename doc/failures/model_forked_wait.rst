Loop model: event loop slowing down as it ran
=============================================

What failed
-----------

The first build of the loop model waited for its next event with a
``fork ... join_any`` of a delay and a wait on the logic's outputs, followed by
``disable fork``. A 32 us cold start took 2.8 s, and all fourteen scenarios
took 77 s for 472 us of simulated time, slowing down as the run went on. The
spur run of 65,536 reference cycles would have taken minutes.

Cause
-----

A profile showed 65 % of the time in ``std::_Rb_tree_increment``. Under
Verilator 5.046, each ``disable fork`` walks a set of the parent's child
processes that keeps growing, so every event cost more than the one before.

Fix
---

The event loop no longer forks. It waits for its next event with a plain
delay, and after every clock edge it hands to the logic it looks again 1 fs
later, when the logic's flip-flops have settled, and applies their outputs
from then. A scenario that changes the loop's own state (a new parameter set,
an oscillator scale, a stopped divider) bumps a plan counter, and the loop
plans again instead of acting on a stale crossing. All sixteen scenarios now take
about 1 s and a 65,536-cycle spur run 1.2 to 1.9 s (``build/model/loop_model``
on ``tests/cases/model_tt.params``, model).
