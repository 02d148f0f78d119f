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

Results
-------

Every figure below is from the schematic (no block is drawn yet), one ``signoff sim`` run a bench
with no mismatch samples. The supply and temperature crossings were run with ``make -j 3
crossings`` in a clean checkout of commit 865e3fa, started at 15:55 UTC. The pfd_cp bench changed
after that commit (charge integral and zero search), and the power runs were cut short, so both
were run again from commit b03b281, as were the passive crossings. The run folders were
build/crossings/BENCH_CROSSING of each checkout and were removed with the checkouts, so the figures
here are the copy that remains. "Not judged" means that no row of the
configuration reads the bench at this point (the quadrature row holds mismatch samples only, and
ref_rx has no row).

Slow and cold (ss, 1.71 V, -40 C, high passives)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 50 25 15

   * - Bench
     - Figures
     - Rows
     - Commit
   * - bias
     - vmid error 1.22 mV, Icp R1 spread 0.65 %, ib_cp 18.4 uA, CML tail 684 uA
     - vmid, icp_r1_spread met
     - 865e3fa
   * - ref_rx
     - delay 148.9 ps, duty 0.505, edge 46.5 ps
     - not judged
     - 865e3fa
   * - pfd_cp
     - T_ped 1422 to 1467 ps, T_D 329 ps, static phase error 33.8 ps, reference spur -106.5 dBc,
       Icp 91 uA, Kvco 163 MHz/V (before the gain runs' fix, no figures: see below)
     - pedestal_width_min, pedestal_width_max, reference_spur met
     - 3892116
   * - pfd_en
     - win 35 nV, switches 0.33 uV, pump leakage 0.22 nA
     - pfd_disabled_win, pfd_disabled_switches met
     - 865e3fa
   * - divider
     - 0 wrong counts, delay spread 9.63 ps
     - divider_counts met
     - 865e3fa
   * - quad
     - spacing error 0.25 ps, duty error 2.90 %
     - not judged
     - 865e3fa
   * - gate
     - narrowest lane pulse 0.463 of period
     - gating, gating_sweep met
     - 865e3fa
   * - vco
     - bands 2.265 to 2.782 GHz, overlap 2.24 steps, reach margin -0.50 %, least swing 0.746 V,
       16 bands divide, supply 2.07 mA
     - band_reach **missed**; band_low, band_high, band_overlap, vco_cold_swing, vco_cold_toggle,
       vco_toggle met
     - 865e3fa
   * - power
     - 24.3 mW in total at 1.71 V
     - power met (set at tt only)
     - b03b281

Fast and hot at low supply (ff, 1.71 V, 125 C, low passives)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 50 25 15

   * - Bench
     - Figures
     - Rows
     - Commit
   * - bias
     - vmid error 0.98 mV, Icp R1 spread 1.56 %, ib_cp 21.7 uA, CML tail 1465 uA
     - vmid, icp_r1_spread met
     - 865e3fa
   * - ref_rx
     - delay 118.9 ps, duty 0.500, edge 50.7 ps
     - not judged
     - 865e3fa
   * - pfd_cp
     - T_ped 1142 to 1179 ps, T_D 243 ps, static phase error 22.4 ps, reference spur -130.6 dBc,
       Icp 109 uA, Kvco 137 MHz/V
     - pedestal_width_min, pedestal_width_max, reference_spur met
     - b03b281
   * - pfd_en
     - win 1.2 uV, switches 1.4 uV, pump leakage 0.25 nA
     - pfd_disabled_win, pfd_disabled_switches met
     - 865e3fa
   * - divider
     - 0 wrong counts, delay spread 2.40 ps
     - divider_counts met
     - 865e3fa
   * - quad
     - spacing error 0.22 ps, duty error 1.07 %
     - not judged
     - 865e3fa
   * - gate
     - narrowest lane pulse 0.487 of period
     - gating, gating_sweep met
     - 865e3fa
   * - vco
     - bands 2.431 to 2.891 GHz, overlap 2.29 steps, reach margin -0.37 %, least swing 1.055 V,
       16 bands divide, supply 3.46 mA
     - band_reach **missed**; band_low, band_high, band_overlap, vco_cold_swing, vco_cold_toggle,
       vco_toggle met
     - 865e3fa
   * - power
     - 36.0 mW in total at 1.71 V
     - power met (set at tt only)
     - b03b281

Passive crossings
~~~~~~~~~~~~~~~~~

Only the shorter benches were run at these two crossings before the record was closed, from commit
b03b281, plus the single vco run named below. The runs not made are listed at the end.

.. list-table::
   :header-rows: 1
   :widths: 10 20 35 35

   * - Bench
     - Crossing
     - Figures
     - Rows
   * - bias
     - slow_low_rc
     - vmid error 3.45 mV, Icp R1 spread 0.70 %, ib_cp 22.5 uA, CML tail 1548 uA
     - vmid, icp_r1_spread met
   * - bias
     - fast_high_rc
     - vmid error 2.86 mV, Icp R1 spread 1.57 %, ib_cp 17.7 uA, CML tail 722 uA
     - vmid, icp_r1_spread met
   * - ref_rx
     - slow_low_rc
     - delay 149.5 ps, duty 0.501, edge 55.4 ps
     - not judged
   * - ref_rx
     - fast_high_rc
     - delay 114.8 ps, duty 0.499, edge 41.3 ps
     - not judged
   * - pfd_en
     - slow_low_rc
     - win 0.10 uV, switches 0.29 uV, pump leakage 0.25 nA
     - pfd_disabled_win, pfd_disabled_switches met
   * - pfd_en
     - fast_high_rc
     - win 0.17 uV, switches 0.47 uV, pump leakage 0.24 nA
     - pfd_disabled_win, pfd_disabled_switches met
   * - power
     - slow_low_rc
     - 34.2 mW in total at 1.71 V
     - power met (set at tt only)
   * - power
     - fast_high_rc
     - 31.4 mW in total at 1.89 V
     - power met (set at tt only)
   * - quad
     - slow_low_rc
     - spacing error 0.27 ps, duty error 0.28 %
     - not judged
   * - quad
     - fast_high_rc
     - spacing error 0.20 ps, duty error 0.47 %
     - not judged

The gate bench at both passive crossings was stopped unfinished when the record was closed, and
pfd_cp, divider and vco were not started at them. vco was run once at ss with low passives from
commit 258fa74 (see below).

What was seen
-------------

The band_reach row misses at both supply and temperature crossings, and by a little at ss with low
passives. Its margin is the smaller of the upward and downward reach from vmid, less the 0.7 % band
error and the fixed-band drift over temperature and supply. At ss and -40 C the downward reach is
the short one (1.04 % against 2.65 % up, drift 0.84 %, margin -0.50 %). At ff, 125 C and 1.71 V it is
the upward reach (0.98 % against 2.09 % down, drift 0.65 %, margin -0.37 %). So vmid moves along the
varactor's curve with process and temperature, away from the middle of the window in opposite
directions, and the slow and fast corners alone do not show the worst of it. The fast corner meets
the row (+0.07 %), and the slow corner misses it (-0.29 %, already on the pending list). At ss, 125 C
and 1.71 V with low passives the margin is -0.02 % (upward reach 1.54 %, drift 0.86 %), from a single
vco run at commit 258fa74. No circuit was changed for this record.

At commit 865e3fa the pfd_cp bench printed no figures at slow and cold. Its oscillator-gain runs
found the oscillator "not settled at 0.90 V" because two 16-cycle periods differed by 1.05e-3
against an allowed 1e-3 (6.4503 and 6.4570 ns). The PFD and pump figures of the same run were
in range (T_D 324 to 329 ps, T_ped 1.42 to 1.47 ns, zero-charge skew at most 31 ps).
The bench run again from commit b03b281, with its new charge integral and zero search, stops at the
same check with the same periods (6.4503 and 6.4571 ns), so the pedestal width and reference spur
rows are not measured at slow and cold. The oscillator there settles more slowly than the bench's
window allows, and the bench, not the PFD or the pump, is what stops. Its zero-charge skews in that
run are -33.8, -3.5 and +17.1 ps at 0.45, 0.825 and 1.2 V.

The gain runs started from the operating point, where the varactor gate bias sits 35 mV below its
running value at this crossing and then settles with a time constant of 10 to 15 ns (failure note
"Oscillator runs timed before the varactor gate bias had settled"). From commit 3892116 both gain
points start from the tank and gate bias state at the end of a 40 ns run at vmid, and their two
16-cycle blocks agree within 2.9e-4 and 4.0e-4. The bench then prints every figure at slow and cold: T_ped 1421.6 to
1466.6 ps, T_D 328.5 ps, static phase error 33.8 ps (zero-charge skews -33.8, -3.5 and +17.1 ps,
as before), Kvco 163.0 MHz/V and reference spur -106.5 dBc. This run was made with
``signoff sim signoff/coil_pedestal.toml pfd_cp --corner slow --at temp=-40 --at vdd=1.71``.

The bias cell's outputs follow the resistor corner. The CML tail current is 684 uA at slow and cold
(high resistors), 1465 uA at fast, hot and low supply and 1548 uA at ss with low resistors. No row
judges it. With these currents the divider and gate benches met their rows at both supply
crossings, and the quad bench's spacing error stayed below 0.3 ps.
