cal_fail ahead of the loop controls
===================================

The sequencer first set ``cal_fail`` in the same edge as its state, while ``preset``,
``pfd_en`` and the locked flag are registered from the state one cycle later. When a
restart after a lost lock also failed to lock, ``cal_fail`` rose one reference cycle
before ``pfd_en`` fell, so for 10 ns the flag said the pump was tri-stated while it was
still driving. The ``failed_restart`` case of the whole-logic Icarus test
(``tests/test_coil_logic.sv``, RTL) caught it.

The state machine now keeps an internal flag, and ``cal_fail`` is registered next to
``preset``, ``pfd_en`` and the locked flag, so the four change on the same edge.
