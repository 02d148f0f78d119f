Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
and again later by reading the plan against the specification. Each row gives the failing case that
was shown, its severity, the fix now in the design or the reason for none, and the test or run that
covers it. "Pending" means the part that covers it is not built yet and the case stands in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first-cut filter (C1 85 pF, R1 8.7 kohm, C2 6.6 pF, R3 5 kohm, C3 5 pF) crosses over at
       619 kHz with 45.7 degrees, and C3 at 76% of C2 eats the margin.
     - high
     - Bandwidth is the closed-loop -3 dB figure. New filter C1 320 pF, R1 5.7 kohm, C2 12.5 pF,
       R3 28 kohm, C3 1.25 pF in all, with C3 at most C2/10.
     - Loop bench prints ac_crossover_khz, ac_bandwidth_khz and ac_phase_margin_deg from an .ac run
       of the filter cell with the oscillator gain and pump current measured in the same run. The
       model's bandwidth and phase margin rows are pending.
   * - R2
     - The quantisation jitter was integrated over one sideband; both give 1.82 ps at the worst
       loop gain.
     - high
     - Loop gain held within 0.7 to 1.3 of typical, budget recomputed.
     - Pending (jitter budget and model).
   * - R3
     - A dithered MASH 1-1 moves the mean of 16 edge differences by 17 ps rms, so a 10 ps drift
       criterion passes or fails by chance.
     - medium
     - The lock measure takes T_vco times the running sum of (N - alpha) off each edge difference.
     - tests/test_lock_measure.py on a sequence from the RTL modulator (known offset, swapped sign,
       slewing, garbled input, raw windows wandering by more than 10 ps).
   * - R4
     - Block runs, a 30-minute transistor loop and the model overrun the bench limit.
     - high
     - A 2,000-step probe projects the whole transistor run and picks it or the two-run form.
     - Loop bench (projected_full_min, two_run_form) and tests/test_probe.py.
   * - R5
     - T_ped was bounded only from below, so the slow corner's static phase error reached 123 ps.
     - medium
     - T_ped from a delay starved by the bias, 1.0 to 1.6 ns, T_D at most 0.4 ns.
     - pfd_cp bench prints t_d_ps and t_ped_ps at every corner; the static_phase_error row.
   * - R6
     - cal_fail could never rise: an oscillator 10% slow ends in band 15 and waits for ever.
     - high
     - Verify count, one step, cal_fail and a handshake time-out.
     - Pending (sequencer and logic bench).
   * - R7
     - A serial latch chain gives each gate hand-off a quarter period, and the 270 degree lane's
       first pulse is 145 ps wide.
     - high
     - The 180 and 270 degree latches take the enable from the 0 and 90 degree latches. The 90
       degree latch takes it from the 0 degree latch, not from the synchroniser (see S1).
     - Gate bench (gating row) at every corner.
   * - R8
     - With no clear at power-up a latch can pass runts while the tank's amplitude grows.
     - high
     - clr is rst_n through an RC delay of kit parts; the bias and oscillator never stop on reset.
     - Gate bench power-up and reset cases.
   * - R9
     - With en low, U and D are low and win read high, so lock rose during the band search.
     - high
     - win is held low while en is low.
     - pfd_en bench (win_max_v, switch_max_v, pump_leak_na). The lock detector's clearing is pending.
   * - R10
     - Band reach was smaller than the search tolerance, and nothing restarted a lost loop.
     - high
     - Bands about 1% apart covering two steps each; restart from preset.
     - vco bench reach figures; the restart is pending with the sequencer.
   * - R11
     - A resistor divider vmid gives 0.784 V at 1.71 V.
     - medium
     - vmid from the bias, 0.825 V within 30 mV at every corner and supply.
     - bias bench prints vmid_error_mv at every corner.

Second review
-------------

These cases were found by reading the plan against the specification. Each was checked with the
shortest simulation that shows it, or is listed where its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The synchroniser changes one clock-to-output delay after phase 0 rises, and the 90 degree
       latch closes when phase 90 rises 190 ps later. That hand-off has a quarter period, and at
       some temperature and supply between the corners the enable falls as phase 90 rises.
     - high
     - The 90 degree latch takes its enable from the 0 degree latch, whose output moves only while
       phase 0 is low, so no hand-off depends on the flip-flop delay. Clocking the second
       synchroniser flip-flop on the falling edge of phase 0 was rejected, because its delay and the
       latch's (about 600 ps at the slow corner) would land on the next rising edge of phase 0.
     - Gate bench (driven from quad_div and the converters) with 16 enable edges stepped T/16
       apart, at every corner, and the project row gating_sweep over -40, 27, 85 and 125 C and
       1.71, 1.8 and 1.89 V at typical process.
   * - S2
     - The loop calibrates at 125 C and keeps a band up to 0.8% off, then the chip cools to -40 C
       while locked, and the oscillator's fixed-band drift takes vctrl out of its window.
     - high
     - The varactor gates are AC-coupled to the tank and biased so that vmid sits on the steep part
       of the C-V curve, which makes the reach above and below vmid about equal. The band must
       reach a 0.7% band error plus the measured drift each way.
     - vco bench prints drift_pct (fixed vctrl, -40 to 125 C, 1.71 to 1.89 V) and reach_margin_pct;
       the project row band_reach holds the margin at zero or more at every corner.
   * - S3
     - The PFD and pump are not drawn, so the fractional spur, static phase error and loop lock
       would pass on the schematic pump while wiring capacitance skews U_ped against D_ped.
     - high
     - The PFD and split pump are to be drawn in Magic with a configuration of kind analog, and the
       model and loop benches are to take the extracted netlist and fail without it.
     - Not built yet: pending as layout_pfd_pump, with the fractional_spur row.

Review of the first closed loop
-------------------------------

The first loop on transistors was reviewed by reading every block netlist, the benches, the loop
bench's code, its settling waveform and the pending list, and by running the whole CI once on a
clean clone. The plan went to revision 3 with these rows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The static phase error spread 26 to 187 ps over the 10 mismatch samples at tt, against 28 to
       40 ps without mismatch, and the worst sample's half mismatch was only 1.05%.
     - high
     - Found on the worst sample's waveforms: no PFD race. With the PFD enabled from time zero one
       flip-flop settled set, the pump's dump node started near the supply and was still 0.4 to
       0.6 V high in the measured cycles, so the steering nodes shared charge. The bench now
       raises en after the start, as the sequencer closes the loop. The last outlier was the
       measure itself: ngspice's meas integ misplaced about 1 fC a cycle, and the charge is now a
       trapezoid sum checked against a capacitor's voltage step.
     - static_phase_error at tt with 10 samples (pfd_cp bench).
   * - L2
     - At ss, 125 C and 1.71 V the divider lost the first cell's swallow in 11 of 22 cycles at
       2.625 GHz: the modulus loop through the converter and a CMOS second cell took 1.79 of the
       1.85 input cycles it has.
     - high
     - The second 2/3 cell is CML too (div23_cml_second) with the converter after it, and the
       first cell's clock is AC coupled to lvt pairs.
     - divider_counts at every corner, swept to 2.95 GHz, and the crossing runs (doc/crossings.rst).
   * - L3
     - At ss, -40 C and 1.71 V the worst band swung 0.43 V and div23_cml did not divide in every
       band.
     - high
     - 4 nH coil at Q 10 with the tank capacitors halved, the tail as a real current source.
     - vco_cold_swing and vco_cold_toggle (slow at -40 C and 1.71 V), vco_toggle at every corner.
   * - L4
     - The loop gain spread 1.46 from tt to slow, mostly from a pump current that followed the
       beta multiplier while R1 followed the resistor corner.
     - high
     - ib_cp is the bandgap voltage over a res_high_po resistor, so Icp R1 holds; the filter is
       set for 800 kHz at tt from the measured Kvco and load.
     - icp_r1_spread (bias bench), the model's loop-gain ratio figures, bandwidth and
       phase_margin.
   * - L5
     - At the fast corner the loop bench's .ac run for the vctrl load found no operating point in
       600 s, so lock_corners had no figure there.
     - high
     - The load comes from a transient charge step into vctrl.
     - lock_corners at fast.
   * - L6
     - The gate bench timed pulses at half supply and drove the gate from sinusoids, so a runt
       below half supply was never counted.
     - high
     - The bench drives the gate from quad_div and the converters on the bias cell and counts
       every excursion above 10% of the supply.
     - gating, gating_sweep, the gate_latch_level fault and tests/test_gate_pulses.py.
   * - L7
     - The reference spur used a typed 120 MHz/V.
     - medium
     - The pfd_cp bench measures the oscillator's gain at its corner.
     - reference_spur (stretch).
   * - L8
     - T_ped spread 1.64 from fast to slow, wider than the 1.0 to 1.6 ns window.
     - medium
     - The ramp is read by a comparator against half its own supply, so only R C spreads.
     - pedestal_width_min and pedestal_width_max at every corner, and the crossing runs.
   * - L9
     - vmid spread 0.808 to 0.879 V over the bias's 10 samples.
     - medium
     - A contribution run named the bandgap's mirror and amplifier devices; larger matched
       devices, a Vbe ratio of 24 and a 2 pF compensation.
     - vmid_mismatch (10 samples at tt).
   * - L10
     - The loop bench read 144 MHz/V where the vco bench read 157 MHz/V at the same band.
     - medium
     - One settled-frequency measure (benches/osc_measure.py) through a 1 kohm feed for both.
     - The loop bench's kvco_agree_pct and tests/test_osc_measure.py.
   * - L11
     - CI took 40 to 79 minutes before the model existed.
     - high
     - The settling run starts from the preset at vmid, stops once the lock measure is decided
       after the phase step, and the ten transistor cycles run in one ngspice session that also
       gives the run-time projection, beside the settling run from its start. The deck benches
       keep only the vectors that their measures read, the model bench's transient decks use KLU, and the
       vco and pfd_cp benches start their oscillator runs from the settled varactor bias.
     - The CI log (wall time, longest checks) and the cpu_s figures of the loop and model benches.
   * - L12
     - The loop's .ac figures left out the oscillator's 1.4 pF on vctrl.
     - high
     - The .ac run and the model carry the measured load. The two benches measure it in
       different fixtures and still read up to 30% apart (pending row vctrl_load_agreement).
     - bandwidth, phase_margin and the agreement rows (loop bench, tt, slow and fast).

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At N = 25 + 1/64 the divider edge alternates sides of the reference edge for ten cycles, so
       a reference-rate toggle sampled by the divider clock never changes and ref_lost rises with
       the reference present.
     - high
     - The watchdog synchronises the reference divided by four.
     - tests/test_watchdog.sv (61 edge offsets) and the model's near_integer scenario.
   * - V2
     - With the reference stopped, lock and gate_en stayed high, because their domain had no clock.
     - medium
     - ref_lost clears lock and gate_en asynchronously, with a synchronised release.
     - tests/test_lock_detect.sv, test_coil_logic.sv, the model's stopped_reference scenario and
       the logic_lock_clear_sync fault.
   * - V3
     - The loop bench alone would take 32 to 44 minutes a corner.
     - medium
     - It measures only what its runs and the comparison need.
     - The CI log.
   * - V4
     - Two writes 3 us apart paired a stale window's stop with a new start, so the verify read
       about 20 of 512 and cal_fail rose.
     - medium
     - Numbered windows and a synchronised clear of the divider side on restart.
     - tests/test_counter.sv (restart at 10 handshake phases), test_coil_logic.sv and the
       model's double_write scenario.
   * - V5
     - The pump row said 100 uA halves.
     - medium
     - 50 uA halves, Icp 100 uA each way.
     - The pump's half currents in the model bench's parameter file.

Review of the logic, the model and the drawn PFD and pump
---------------------------------------------------------

This review read the committed netlists, layout scripts, logic, model and benches once the pump
was drawn, and reran the whole CI on a clean clone on another machine of the same kind.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The spur sweep took five words at integer word 25, none nearer an integer than 1/64.
       Words 16 to 512 LSB from an integer read -32 to -38 dBc at tt, from the PFD's charge
       step of about 1.1 fC at zero lead.
     - high
     - The sweep takes 1 to 1024 LSB above 25 and 26 and below 26 and four words far from an
       integer, in both modes, each measured down to its lowest tone. The PFD's outputs no
       longer depend on the edge order (doc/failures/pfd_edge_order.rst).
     - fractional_spur over the full sweep (model bench), tests/test_spur_measure.py and
       tests/test_model_bench.py, doc/failures/spur_lowest_tone.rst.
   * - D2
     - The pedestal gain was put down to the charge step alone, while the pump's halves differ
       by 1.2 to 2.3 % up against down over the whole window.
     - medium
     - The pending reason of pedestal_spur_gain states both. With the step gone both modes
       read about -50 dBc, so the pedestal gains nothing on the sweep.
     - pedestal_spur_gain and the per-word lines of the model bench. The gain over the
       mismatch samples is not run (pending row pedestal_spur_gain).
   * - D3
     - The drawn PFD's devices alone gave T_ped 1044 ps at fast and 1651 ps at slow, because
       the gate delays in its end path spread about 2 over the corners.
     - high
     - The pedestal ends in the first stage of its drivers through ped_end, so T_ped spreads
       1.40 like its R C part (doc/failures/pfd_pedestal_end.rst), and the cell is redrawn.
     - pedestal_width_min and pedestal_width_max on the extracted PFD (pfd_cp bench).
   * - D4
     - With ped_en low win never rose, so a restart in conventional mode ended in cal_fail.
     - high
     - The PFD's pedestal enable is pfd_ped_en, a flip-flop on ped_en or not lock, so
       acquisition and hold run with the pedestal in both modes
       (doc/failures/conventional_relock.rst).
     - The invariants row with the scenarios conventional_write, conventional_reference_loss and
       conventional_relock, and tests/test_coil_logic.sv.
   * - D5
     - The reference-loss assertion counts 16 divider edges from the stop, not from the last
       reference edge, and lets a 17th pass.
     - medium
     - Not built yet.
     - Pending.
   * - D6
     - The model reads the plant's time through ``$realtime * 1e-9``, which Verilator truncates
       to whole nanoseconds.
     - medium
     - Not built yet.
     - Pending.
   * - D7
     - The attempts record and the spur note stated a design that was not committed, and the
       README put most of the pump's area in its MIMs.
     - medium
     - Each states the committed design with its run.
     - Reading doc/attempts.rst, doc/failures/pump_fractional_spur.rst and the README's
       drawn-cells table.
   * - D8
     - The pump carried 8 pF of bias decoupling that no figure needed, and the p mirror was not
       in a common-centroid order.
     - low
     - The nb and pb capacitors are gone. The ib and cp capacitors stay, on their top plates,
       because without them each pump edge kicks ib by 12 mV and adds 0.31 fC to every cycle,
       about 3 ps of static phase error. The p mirror is drawn a b b a a R b b a b a
       (doc/failures/pump_bias_decoupling.rst).
     - The pfd_cp and pfd_pump benches, tests/cases/pump_bias_supply.spice (run by hand), and
       the pump's area (22,169 um2 against 29,870 um2).
   * - D9
     - The stopped_reference scenario stops the reference where reference_loss does, and the
       MASH mean test allows 6.5 LSB.
     - low
     - Not built yet.
     - Pending.
   * - D10
     - The clean-clone CI that landed took 4004 s on 8 cores, and the same commit took 9514 s on
       an 8-core machine whose cores ran the loop bench 2.35 times slower, past CI's 120
       minutes. The benches took about 910 minutes of single-run time there, most of it the loop
       bench (241), pfd_cp (222) and the gate bench (155), and CI printed no bench's run time.
     - high
     - The settling run moves to the phase domain, every deck keeps only the vectors its
       measures read and steps at what its waveform needs, a mismatch sample of pfd_cp runs only
       its sampled row, and every run prints its own CPU and wall time, which CI tabulates with
       the run's total.
     - The CI log (benches/run_times.py, tests/test_run_times.py) and the README's table of each
       bench's CPU time; doc/failures/ci_run_time.rst.
   * - D11
     - At slow, some mismatch samples of the drawn PFD and pump exceed 100 ps at 0.45 V,
       as extraction doubles T_D and stretches T_ped.
     - medium
     - Datasheet and README say so. The models configuration keeps the schematic PFD.
     - layout_pfd_pump (pending).

Review of revision 4
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A spread of 1.55 inside the 1.0 to 1.6 ns window left no room for centring or the 3 %
       spread of the mismatch samples.
     - high
     - T_ped is centred near 1.265 ns at tt and its spread held at that of its R C part, 1.40.
     - pedestal_width_min and pedestal_width_max on the extracted PFD, and T_ped over the
       mismatch samples of pfd_cp.
   * - E2
     - Buffering Q lengthens the reset delay, and T_D reaches about 500 ps at slow.
     - medium
     - T_D may reach 500 ps and T_D + T_ped 2.1 ns at slow, held by the pedestal margin and
       the jitter rows.
     - pedestal_margin and jitter (model bench), t_d_ps and t_on_ps of pfd_cp.
   * - E3
     - With the measures first named, about 322 CPU-minutes at the landing machine's speed
       remain, so a budget of 150 would cut mismatch samples or sweep points.
     - high
     - A budget of 200 CPU-minutes and 40 minutes wall on 8 cores, aiming at 30, with pfd_cp's
       and the gate bench's runs made cheaper and no row, corner, sample or sweep point dropped.
     - The CI log's total and the README's table. The CI run of 027e543 took 148.2
       CPU-minutes and 1373 s, but the same benches took 262.6 CPU-minutes and 2479 s an hour
       earlier on the same machine, so the budget is not yet met with margin (pending row
       ci_run_time, doc/failures/ci_run_time.rst).
   * - E4
     - The loop bench took the two-run form above a 20-minute projection, while the
       specification allows it only above 30 minutes.
     - medium
     - FULL_LIMIT_S is 30 minutes, and the probe's projection is printed (projected_full_min).
     - The loop bench's log at each corner (projected_full_min, two_run_form) and
       tests/test_probe.py.
