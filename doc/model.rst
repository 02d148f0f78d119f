Loop model
==========

The loop model closes the unchanged logic (``rtl/coil_logic.sv``) around real-number models of the
analog blocks, written in SystemVerilog and built by Verilator into ``build/model/loop_model``
(``make model``). It runs the cold start with the band search, the long spur records and the
phase-step runs that would take hours on transistors. Every block model takes its values from a
parameter file, which the model bench measures at each corner. ``tests/cases/model_tt.params``
holds typed typical values for the tests and the logic bench.

Block models
------------

Each block is one file in ``model/``, collected by ``model/loop_model_pkg.sv``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Model
     - What it does
   * - vco
     - Frequency against vctrl for each of the 16 bands, linear between the measured points and
       held at the end values outside them. Within an interval the gain of the segment at its
       start applies, so the phase is the frequency times the time plus the gain times the
       integral of the change in vctrl, which the filter gives in closed form.
   * - pfd
     - U and D set on the reference and divider edges and reset T_D after both are high. U_ped and
       D_ped set on the same edges and end when the ramp has run T_ped and U and D are both low.
       win is "U and D both low" sampled when the ramp reaches T_ped, as in the drawn PFD. pfd_en
       low holds every output low.
   * - pump
     - The four half currents against the pump's output voltage. The measured net charge against
       lead, less the charge that the half currents give at vmid, is added once at the end of
       each PFD cycle, so at vmid a cycle carries exactly the measured charge.
   * - filter
     - R1, C1, C2, R3 and C3 plus the oscillator's load on vctrl. The state advances exactly for a
       constant pump current through its three modes (one at zero, because charge is kept).
   * - divider
     - A count ends when the oscillator has run 16 + p cycles since the last one, and the output
       rises the measured delay for that modulus later. p is read from the logic at the end of
       the previous count.
   * - gate
     - Two flip-flops on phase 0 and four latches, each transparent while its phase is low, as in
       the drawn gate. clr (rst_n after 10 ns) cuts everything at once. Every lane pulse is timed
       while the gate is changing.
   * - bias
     - While preset is high the whole filter is held at vmid.

The model wakes only for reference and divider edges, PFD resets, the end of a count (found by
Newton's method on the closed-form phase), lane-gate quarters while the gate is changing, and
1 fs after every clock edge it hands to the logic, when it applies the logic's new outputs. All
scenarios run in about one second and a spur record of 65,536 reference cycles in under two,
on one core.

Runs
----

The command lines are in the head of ``model/model_bench.sv``. For example, a spur record in
conventional mode at a word 1/64 from an integer is::

    build/model/loop_model +params=tests/cases/model_tt.params +run=spur \
        +frac_word=1024 +mode=conventional +out=spur.txt

A missing or garbled parameter, a missing option or a lost lock during a record stops the run
with a non-zero exit.

Spur sweep
----------

The fractional_spur row reads the largest tone of the oscillator's phase over a sweep of
fractional words, in pedestal and in conventional mode. Next to an integer the divider edge
crosses the reference edge slowly, so a step in the PFD's charge at zero lead makes tones inside
the loop bandwidth, and the sweep covers those words closely.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Words
     - N
   * - k LSB above an integer
     - 25 + k/65536 and 26 + k/65536, for k = 1, 4, 16, 64, 256, 512 and 1024
   * - k LSB below an integer
     - 25 + (65536 - k)/65536, for the same k
   * - Far from an integer
     - 25 + 32768/65536, 25 + 21845/65536, 25 + 16384/65536 and 25 + 39322/65536 (1/2, 1/3, 1/4
       and 0.6 of a step)

That is 25 words and 50 records. Each record locks from reset at its word. In conventional mode
ped_en is written low before the lock wait, so the loop acquires with the pedestal and the PFD
leaves it at the first reference edge after lock. The record starts 20 us (2,000 reference
cycles) after lock, 1,999 cycles after the PFD changed mode, and it stops with a failure if lock
falls or the PFD leaves its mode. With 60 us of settling instead of 20, the records of 25 + 1/65536
(pedestal), 25 + 65535/65536 and 26 + 4/65536 (conventional) moved by at most 0.011 dB (model at
the model bench's tt parameters).

For a fractional word w the MASH's first accumulator repeats after 2^16 / gcd(w, 2^16) cycles.
Over that span its residues add up to half the second accumulator's range, so the modulus
sequence repeats only after P = 2^17 / gcd(w, 2^16) cycles, and the word's lowest tone is
f_ref / P (763 Hz at 1 LSB). A record holds 8 periods of that tone, which is 16 periods of the
first accumulator's, and at least 65,536 cycles, so the noise in a bin is never higher than in a
65,536-cycle record.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Words
     - Lowest tone
     - Record, cycles
   * - 1 LSB from an integer, 1/3 of a step
     - 763 Hz
     - 1,048,576
   * - 0.6 of a step
     - 1.53 kHz
     - 524,288
   * - 4 LSB from an integer
     - 3.05 kHz
     - 262,144
   * - 16 LSB and more, 1/4 and 1/2 of a step
     - 12.2 kHz to 25 MHz
     - 65,536

``benches/model/spur_measure.py`` removes the record's mean and slope, applies a flat-top window
and takes the largest line at or above the word's lowest tone, in dBc as half its peak phase. A
noise bin can be that line, so the level is an upper bound on the tones. A record with fewer
than 8 periods of its lowest tone fails. Lines below the lowest tone are not tones of the word
(noise and dither sidebands), and they are left out: at 1/2 of a step the old 10 kHz floor read
-56.4 dBc at 99 kHz, where the word's own tones read -61.4 dBc at 25 MHz.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - frac_spur_dbc
     - Largest tone over all 50 records, both modes (the fractional_spur row)
   * - frac_spur_ped_dbc, frac_spur_conv_dbc
     - Largest tone of each mode
   * - pedestal_spur_gain_db
     - frac_spur_conv_dbc less frac_spur_ped_dbc (the pedestal_spur_gain row)
   * - spur_unlocked_runs
     - Records that never locked, lost lock or left their PFD mode
   * - spur_unresolved_runs
     - Records that the measure refused

A failed record prints a ``spur word failed`` line with its mode and word. frac_spur_dbc and
pedestal_spur_gain_db are then not printed, so the fractional_spur row fails and the
pedestal_spur_gain row reads no value, and neither is the failed mode's own figure. The bench
prints every record's tone, then the five largest with their words, modes and frequencies, and
keeps only those five records and any failed one, because a record of 2^20 cycles takes about 50
MB.

The records run on the bench's workers (three by default), longest first. The event loop keeps
the filter's mode content and growth terms between events and looks up its tables in fixed
arrays, which made a record about 1.6 times faster than before with byte-identical output. A
record of 2^20 cycles takes about 8 s of CPU.

``signoff sim`` runs of the model bench at each corner (model with that corner's block
parameters, schematic PFD, extracted pump) gave these figures. Every word from 1 to 512 LSB off
an integer reads -29.1 to -38.7 dBc in both modes, against the specification's -42 dBc, which is the
PFD's charge step at zero lead that the design review found. The words of the earlier sweep read
as they did before (25 + 64512/65536 in pedestal mode: -42.58, -43.19 and -41.84 dBc).

.. list-table::
   :header-rows: 1
   :widths: 10 40 14 14 22

   * - Corner
     - frac_spur_dbc and its record
     - frac_spur_ped_dbc
     - pedestal_spur_gain_db
     - Sweep CPU (model, measure)
   * - tt
     - -30.17 dBc, 26 + 64/65536, conventional, 97.7 kHz
     - -31.83 dBc
     - 1.67 dB
     - 101.9 s, 9.7 s
   * - slow
     - -31.02 dBc, 26 + 64/65536, conventional, 97.7 kHz
     - -32.69 dBc
     - 1.67 dB
     - 103.6 s, 9.3 s
   * - fast
     - -29.09 dBc, 26 + 64/65536, conventional, 97.7 kHz
     - -30.77 dBc
     - 1.68 dB
     - 108.9 s, 10.5 s

Scenarios and assertions
------------------------

Each scenario starts from power-up, and most go on from lock.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Scenario
     - Case
   * - cold_start
     - Reset to lock with the band search at the reset words (N = 25.6); gives lock_time_us.
   * - band_override
     - The searched band as an override. Any other band after the write fails.
   * - conventional
     - ped_en low from reset. The search and acquisition run with the pedestal, and the PFD
       drops it once lock is declared. Then ped_en high again while locked.
   * - lanes
     - lane_en off and on while locked. Lock must stay.
   * - reference_loss
     - The reference stops just after an edge, stays off 5 us and returns. The loop must lock again.
   * - stopped_reference
     - The reference stops a quarter period after an edge and stays off.
   * - register_write
     - A new fractional word while locked (N = 25.8).
   * - relock
     - A 5 ns reference step while locked.
   * - drift
     - The oscillator runs 3 % slow while locked, so only the restart from hold finds a band again.
   * - reset_locked
     - rst_n pulled with the lanes running.
   * - near_integer
     - N = 25 + 1/64, where the divider and reference edges stay close for many cycles.
   * - double_write
     - Two writes 1 us apart inside the first count window, then a restart timed three cycles
       before a band decision, while the count is on its way back.
   * - conventional_write
     - ped_en low while locked, then a new fractional word (N = 25.8). The restart must lock again
       in conventional mode without cal_fail.
   * - conventional_reference_loss
     - ped_en low while locked, then the reference stops just after an edge, stays off 5 us and
       returns. The loop must lock again in conventional mode without cal_fail.
   * - conventional_relock
     - ped_en low while locked, then a 5 ns reference step. Lock falls, the PFD takes the pedestal
       back for the hold, and lock must return in conventional mode without cal_fail.
   * - cal_slow, cal_fast, cal_no_divider, cal_int_word
     - The oscillator 10 % slow or fast, no divider output, an integer word of 30. cal_fail must
       rise.

The conventional PFD's win can only fall, so the logic drives the PFD's pedestal enable
(pfd_ped_en) from ped_en only while lock is high, and the bench fails a scenario whenever
pfd_ped_en is low one reference cycle after lock was low. The four conventional scenarios also
check that the logic's ped_en output stays low as written and that the PFD runs without the
pedestal once locked.

These assertions count into invariant_failures over all scenarios:

* no lane pulse narrower than 0.45 of its period;
* gate_en and the gate's latches never open without lock, and the lanes stop within 4 ns of lock
  falling;
* 16 divider edges after the last reference edge, ref_lost is high, the pump is off, lock and
  gate_en are low, and the band code then stays put until the reference returns;
* ref_lost never rises while the reference runs;
* lock returns within 60 us of every restart (a register write, the reference returning, a
  lost lock), without a power cycle;
* in the calibration-fail cases cal_fail rises and stays, the pump is off and the lanes are gated.

ped_margin_ps is T_ped less the largest lead and T_D, taken over every PFD cycle with lock high
in pedestal mode, except from a planted disturbance to the next rise of lock. The settling tail
after the lock flag is included, so the figure is the conservative one.

Logic bench
-----------

``benches/logic/logic_bench.sh`` builds the model when the sources have changed, runs every
scenario at ``tests/cases/model_tt.params`` and prints ``failures``, the sum of scenario failures,
assertion failures and scenarios that printed no result. It exits non-zero when the model fails to
build, crashes or prints no counts. At the typed typical values it gives 0 failures, a lock time of
22.1 us and a pedestal margin of 362 ps (model, typed test input, not a measurement).

Agreement with the transistor loop
----------------------------------

The loop bench checks the model against the transistor loop on one phase step at each corner.
Its settling run (``benches/loop/settle.spice``) closes the transistor PFD, pump, bias and filter
around a phase-domain oscillator and divider: the divider's phase advances at the oscillator
frequency fitted in the preset band over the cycle's modulus, and the RTL modulator
(``model/divider_phase.sv``) sets each cycle's modulus. Once the lock measure is met, the reference is delayed by 100 ps in its low plateau,
and ``step_response.dat`` holds the edge error that follows. We then run the model's step run on
the same word (25 + 39322/65536) and the same 100 ps step, with a parameter file that holds only
what the loop bench measured at that corner, and compare the two responses. The loop bench prints
which run each side came from (``agreement:`` on its error output), and
``benches/loop/agreement.py FOLDER`` repeats the comparison by hand on a loop run folder.

The model's parameter reader takes a one-band file for this run. Its ``vco_band`` names the preset
band, whose table stands in for every band, and ``div_delay_s`` stands in for every modulus. The
step run then holds the band with the override register, and any other band after lock, or
a one-band file given to any other run, stops the model. The file is written to
``agree/loop_agree.params`` in the run folder.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Source
   * - vco band table
     - ``oscillator_fit.dat``, the five points that the settling run's oscillator also uses
   * - pump half currents
     - Half of the up and down currents at vmid (``icp_up_ua``, ``icp_dn_ua``), held over the
       whole output range
   * - pump error term
     - Zero at every lead. The loop bench does not measure it, so the error table is written as
       the half currents' own charge at the breaks of that charge.
   * - T_D, T_ped
     - 300 ps and 1.3 ns, the typed values of ``tests/cases/model_tt.params``, because the loop
       bench does not time the PFD. In the pump's linear range (leads within T_ped less T_D) the
       charge of a cycle does not depend on either.
   * - filter
     - The values of ``spice/filter.spice`` with one scale on both resistors and one on the three
       capacitors, fitted to the loaded filter's ac run (``filter.dat``), so the corner's
       res_high_po and MIM values are taken up
   * - vctrl load, divider delay
     - ``vctrl_load_ff`` and ``divider_delay_ps`` of the loop bench, the same values that the
       settling run uses

Both sides take the edge error by the settling run's own measure. Each divider edge is paired
with its reference edge, and the modulator's running phase term is taken off (``lock_measure``).
The model writes its edges with ``+edges=FILE``, and the loop bench reads the transistor's from
``settle.dat`` and checks them against ``step_response.dat``.

The settling run steps as soon as the lock measure is met, while the slowest mode of the
acquisition (about 1 to 2 us at the filter's zero) is still dying away. In the runs below the
fitted drift at the step is 25 to 42 ps, a quarter to two fifths of the step. We therefore fit each record,
from 2 us before the step (no sooner than 0.5 us after the PFD is enabled) to its end, with a
sampled charge-pump loop. At each reference edge the loop puts gain times Icp times the edge error
on the pump node, and the filter and the oscillator's phase then run one period in closed form.
The filter takes the fitted values, Icp is the mean of the measured up and down currents, and
Kvco is the slope of the table's segment at the settled vctrl. Two things are fitted, the pump
gain and a scale on R1. Whatever state the loop is in at the record's start is fitted as its free
response, with a constant for the static offset, by least squares. A coarse grid and then
Nelder-Mead find the gain and scale. The step response of a side is its record after the step
less the fitted free response and offset, divided by the step. The same code, on the same cycles
about the step, serves both sides.

The three figures are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - step_error_pct
     - RMS over the transistor's response cycles of the difference of the two step responses,
       cycle by cycle from the first late reference edge, in percent of the step
   * - bandwidth_error_pct
     - Closed-loop -3 dB frequency of the loop fitted to the transistor side against that of the
       loop fitted to the model side, in percent of the latter
   * - phase_margin_error_pct
     - Phase margin of the two fitted loops, in the same way

The bandwidth and margin come from the fitted loop's open-loop gain (Icp times the fitted gain,
the filter with the fitted R1, Kvco over N, and half a reference period of delay), computed as
the loop bench's ac figures are. They are the figures of the loop at the settled vctrl, so they
differ from the model bench's, which takes Kvco over every band and lock point.

The loop bench runs at the three corners, on the schematic, gave these figures (each a
settling run against the model's step run with that corner's one-band file).

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 18 20 20

   * - Corner
     - step_error_pct
     - bandwidth_error_pct
     - phase_margin_error_pct
     - Bandwidth, transistor / model
     - Margin, transistor / model
   * - tt
     - 2.48
     - 4.19
     - 0.41
     - 689 / 661 kHz
     - 65.4 / 65.1 deg
   * - slow
     - 3.51
     - 1.95
     - 0.27
     - 899 / 917 kHz
     - 62.5 / 62.6 deg
   * - fast
     - 2.36
     - 4.35
     - 2.41
     - 720 / 690 kHz
     - 64.8 / 63.3 deg

Over a response of 1.5 us the fitted gain and R1 scale trade along a valley, while the bandwidth
and margin that they give move much less. For example, the model's side at tt fits to a gain of
1.19 and an R1 scale of 0.83 from the 76 cycles before the step in the run above. On an earlier
tt run, whose settling run started from vmid and stepped after 5 us, it fits to 1.06 and 0.95
from 200 cycles before the step, while its bandwidth is 672 against 661 kHz and its margin 65.5
against 65.1 degrees. The figures above therefore compare bandwidth and margin, not the fitted
values.
