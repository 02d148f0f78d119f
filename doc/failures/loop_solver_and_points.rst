Loop bench decks on the default solver, and where the settling run's time points go
===================================================================================

The loop bench's whole transistor deck (the ten transistor cycles) and its oscillator decks
ran on ngspice's default solver, because settle.spice said that KLU's stepping finds no
operating point at the fast corner in the decks with the transistor divider. The transistor
session also ran 16 ns past its tenth reference edge, of which the checks read 4.5 ns. The settling run, the largest part of the bench, was looked at for time points that no
measure needs.

Settling run
------------

We filled the settling deck with the CI run's tt fit and a placing run of its own and ran its
first 300 ns in batch outside the bench (schematic, extracted pump). It took 5,938 time points, with 1,762
steps rejected, and 44 s of CPU. After 40 ns it made 203.6 points a reference cycle, which
fall on the core's own switching:

.. list-table::
   :header-rows: 1

   * - Time in the cycle
     - Events
     - Points a cycle
   * - 0 to 0.75 ns
     - reference rising edge at the receiver, U and U_ped rise
     - 48
   * - 0.75 to 3 ns
     - divider edge, D and D_ped, the reset pulse, the pedestal's end
     - 86
   * - 3 to 5 ns
     - divider falling edge
     - 26
   * - 5 to 6 ns
     - reference falling edge at the receiver
     - 38
   * - 6 to 10 ns
     - none (the 1 ns step limit)
     - 6

The bridges cost little. With the p bits left unbridged the copy took the same 5,938 points.
Each divider edge restarts the step from below 1 ps at the start of its bridge's 100 ps ramp,
about 5 points an edge, and that bridge drives divclk through the kit buffer that loads the
PFD's input, so it stays. The modulus bits' 1 ps ramps cost a few points at each change of
modulus. With itl4 raised from 10 to 40 the points and rejections did not change, so the steps
are cut by the truncation error of the transistor core, not by Newton failures. The settling
deck is therefore unchanged.

Cause
-----

The claim about KLU was not true of these decks on this machine. With a header built as
signoff builds it for the fast corner (ff, 1.89 V, -40 C, low resistors and capacitors) and the
tt netlist, the whole transistor deck, the oscillator fit deck and the oscillator bench's
fixture all found their operating point by gmin stepping with KLU, as with the default solver,
and gave the same oscillator edges within 1 fs (transistor deck, 3 ns) and 0.02 ps (fixtures,
10 ns).

Fix
---

The transistor deck runs on KLU. Run side by side at tt over the operating point and its first
6 ns, it took 33 s of CPU against 43 s with the default solver, with the same 872 time points.
The oscillator decks (band search, fit, divider delay and load, and the oscillator bench's
fixture) also run on KLU and repeat a run on the default solver if KLU's operating point falls
back to a transient one. A band deck of 14 ns at tt took 21 and 18 s of CPU with KLU against
25 and 28 s without. The transistor session now stops 5 ns after its tenth reference edge, where
the last pump step is read, instead of 6 ns after the eleventh, so it reads ten cycles, not
eleven.

Oscillator fit from a settled start
-----------------------------------

The fit runs each control point for 36 ns from the operating point and times the last 32
cycles. At tt those two blocks of 16 cycles still differ by -1.5e-4 to -3.0e-4. We ran the
five points in one deck, each from the state of the run before it, as the oscillator bench
does (two opening runs at each new control point, three at the first). The blocks then agree
within 1.5e-5 to 1.0e-4, the frequencies read 2.6e-4 to 4.2e-4 lower, and the gain between
0.75 and 0.9 V is 154.5 MHz/V either way. The deck took 237 s of CPU against 204 s for the five
separate runs, since every run needs its own operating point (about 4 s each, by gmin stepping)
and the opening runs are mostly operating point. Without opening runs after a step of vctrl it
took 138 s, but the gain read 151.1 MHz/V, 2.2 % low, because the step moves the varactor gates
through the varactors and they settle with a time constant of 10 to 15 ns. The fits therefore
still start from the operating point.

Bench at tt
-----------

Both runs are `signoff sim signoff/coil_pedestal.toml loop --corner tt` on the schematic with
the pump extracted, before and after this change, one after the other on the same 8-core
machine that other benches shared. The machine was busier during the second: the placing run
and the settling run, which did not change, took 36 % and 9 % more CPU in it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Whole bench, CPU / wall (s)
     - 2221 / 1259
     - 2161 / 1373
   * - Transistor session, CPU (s)
     - 775
     - 625
   * - Time simulated in the session (ns)
     - 144.6
     - 133.6
   * - Settling run, CPU (s)
     - 1031
     - 1121
   * - Oscillator decks, CPU (s)
     - 405
     - 401
   * - kvco_mhz_v, kvco_agree_pct
     - 154.529, 0.057
     - 154.529, 0.057
   * - vctrl_load_ff
     - 692.36
     - 693.06
   * - Settle mean / drift (ps)
     - 62.12 / 1.66
     - 62.57 / 1.17
   * - First lock (us)
     - 5.19
     - 5.19
   * - Transistor cycles, judged, wrong signs
     - 11, 9, 0
     - 10, 8, 0
   * - Wrong counts, zero-charge lead (ps)
     - 0, 10.55
     - 0, 10.36
   * - First lead (ps)
     - 104.57
     - 104.53
   * - Step / bandwidth / phase margin error (%)
     - 2.54 / 2.12 / 0.06
     - 2.52 / 0.73 / 0.01

KLU moved the fitted frequencies by about 1e-7 and the vctrl load by 0.1 %, and with them the
settling run's transient. Over its 670 divider edges the two settling runs differ by up to
3.5 ps and by -0.16 to +0.03 ps on average over any stretch, which is the transient's own
spread (loop_phase_sampling.rst). The bandwidth error moved with the transistor side's fitted
bandwidth, from 686.6 to 677.3 kHz, while the model side stayed at 672.4 kHz.

Slow and fast
-------------

The bench was then run once at slow and once at fast with this change, on the same machine.
No oscillator deck fell back to the default solver at either corner, and
the transistor deck found its operating point without the transient fallback at both. The CI
run of 464faed, beside seven or more other benches, took 2752 and 3058 s of CPU at slow and
fast, and a design run of the bench before the transistor cycles moved to the settling run's
start took 2511 s at slow (loop_settling_time.rst). The figures below are the CI run's and this
change's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow, CI run
     - Slow, after
     - Fast, CI run
     - Fast, after
   * - Whole bench, CPU / wall (s)
     - 2752
     - 1526 / 1097
     - 3058
     - 1741 / 1014
   * - Transistor session, settling run, CPU (s)
     -
     - 317, 945
     -
     - 582, 853
   * - kvco_agree_pct
     - 0.82
     - 0.82
     - 0.07
     - 0.07
   * - Settle mean / drift (ps)
     - -19.6 / 4.2
     - -19.74 / 3.93
     - 50.1 / 2.4
     - 50.20 / 2.08
   * - Transistor cycles: wrong counts, wrong signs of judged
     - 0, 0 of 9
     - 0, 0 of 8
     - 0, 0 of 9
     - 0, 0 of 8
   * - First lead, zero-charge lead (ps)
     -
     - 102.52, -1.04
     -
     - 104.55, 10.93
   * - Step / bandwidth / phase margin error (%)
     - 3.89 / 3.69 / 0.30
     - 3.86 / 4.07 / 0.45
     - 1.83 / 0.07 / 0.09
     - 1.86 / 0.19 / 0.10

Time-step tolerance of the transistor deck
------------------------------------------

ngspice cuts trtol from 7 to 1 for the whole circuit whenever a deck holds XSPICE devices, and
the transistor deck holds the bridges and the co-simulated modulator. The oscillator fits and
the vco bench hold none, so they ran at 7 while the ten transistor cycles ran at 1, both with an
8 ps largest step. The session now sends `set xtrtol=7` before its first run. Over 16 ns of the
transistor deck at tt from the same start, the oscillator edges at 7 and at 1 moved apart by
3.4 ps (2e-4 of the period), inside trap's own frequency error at 50 steps a cycle, and the
points fell from 2343 to 2041. In the bench at tt (signoff sim of the loop bench after this
change) the session took 309 CPU-s and the bench 1458 CPU-s and 1023 s wall, with 10 cycles, 0
wrong counts and 0 wrong signs of 9 judged, a first lead of 104.50 ps (104.53 before) and a
zero-charge lead of 11.02 ps (10.36). The settling figures are unchanged, since that run keeps
trtol at 1.

The settling run cannot take the same tolerance. Its largest step is 1 ns, so between the
pump's edges only trtol holds the step, and over 300 ns at tt from the same start a copy at 7
took 2794 points against 5939 but drifted away: vctrl read 0.55 V at 290 ns against 0.88 V, and
the divider edges were 3.9 ns apart.
