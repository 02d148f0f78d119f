Corner crossings
================

The slow and fast corners each tie process, supply, temperature and passives together (ss at
1.71 V, 125 C with high resistors and capacitors; ff at 1.89 V, -40 C with low ones). The
specification's ranges also allow the crossings of those, and some blocks are at their weakest
there. We run every deck bench once at four crossings, outside CI:

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - fast_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
   * - slow_low_rc
     - ss
     - 1.71 V
     - 125 C
     - low
   * - fast_high_rc
     - ff
     - 1.89 V
     - -40 C
     - high

``make crossings`` runs them one after the other and ``make -j 3 crossings`` three at a time. Each
run is ``signoff sim`` of one bench at one crossing with no mismatch samples, in its own folder
build/crossings/BENCH_CROSSING. The first two crossings use the slow and fast corners with
``--at temp=... --at vdd=...`` (two options, because signoff reads commas as a sweep of one
parameter). signoff takes res and cap only from a corner: ``--at res=low`` becomes a deck
parameter, which no deck uses, and ``-D`` sets configuration variables only. So the runner writes
build/crossings/passives.toml, which includes signoff/coil_pedestal.toml and adds the two passive
crossings as corners. The deck header of each run names the resistor and capacitor models it
loaded, which is how we checked that the passives really cross.

benches/crossings.py writes one line a run into build/crossings/summary.txt with the figures it
printed and the rows that signoff judged met or missed there. The rows are the configuration's own,
with their limits, at this one crossing, including rows that the specification sets at the typical
corner only (power and gating_sweep). A run that printed no figures, whose figures do not parse, or
that has a row signoff could not measure counts as crashed, and the target then exits non-zero. A
missed row is recorded and is not a crash.
