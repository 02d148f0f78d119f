PFD and pump: fractional spur from the error term near zero lead
=================================================================

What failed
-----------

The model bench at tt (schematic block runs, 65536-cycle spur records of the model) reads a
largest fractional tone of -35.9 dBc in pedestal mode and -34.4 dBc in conventional mode,
against the specification's -42 dBc (-35.4 and -34.0 dBc with the earlier 6.0 kohm R1). Both sit at 1.5625 MHz, the tone of a word 1/64 from an
integer (frac_word 1024 and 64512). The other words of the sweep stay at -43 dBc and below.

Cause
-----

The net charge per cycle of the PFD and pump (pump_error deck, output held at vmid, edges
through the receiver and the divider's output buffer) rises by about 126 fC/ns for leads within
about 50 ps of zero, against 100 to 106 fC/ns further out, in both modes. The locked loop keeps
the lead within about 0.6 ns, where the modulator's sequence at such a word crosses that step in
gain in a pattern that repeats every 64 cycles.

We checked this by rerunning the model on the tt parameters of the 6.0 kohm run with the measured charges
replaced by the charge that the static half currents, T_D and T_ped give for each lead. The
largest tone then falls to -50.2 to -51.2 dBc for both words and both modes, so about 15 dB of
the spur comes from the error term and not from the modulator.

Where the step comes from
-------------------------

We swept the lead from -200 to +200 ps in 10 ps steps with a 0 V source in series with each of the
eight steering switches (same fixture as the pump_error deck, tt, pedestal mode, schematic). The
charge through each out-side switch follows the width of its driver pulse at 50 uA, and its
residual from a straight line matches the residual of the driver widths. So the pump converts
widths into charge linearly, and the step is in the timing of the pulses. Charge injection,
clock feedthrough and the dump follower stay below 0.1 fC in every cycle.

The timing already moves at the flip-flop outputs. With the reference first, the D flip-flop's
clock-to-Q is 263.3 ps when D comes first, 267.4 ps when D comes 80 ps after the reference and
259.0 ps at 200 ps, and D_ped moves from 216.2 to 219.4 to 210.8 ps in the same way. Q of each
flip-flop drives the reset gate (a21oi), the idle gate (nor2) and the pedestal reset stack as
well as the switch driver. Whether those gates switch while Q moves depends on which edge came
last, and so does the charge their inputs take from Q. Fitting straight lines below -100 ps and
above +100 ps, the two lines are 2.1 to 2.5 fC apart at zero lead, which is the step the model saw.

We confirmed the cause with a contribution run that feeds every switch driver from Q_N of a
``dfrbp_1`` and leaves Q on the logic alone. The driver rises then hold within 1.5 ps over the
whole sweep and the step falls to 0.4 fC. What is left comes from the pulse ends. Q's loads
still pull the reset-to-output time of the internal node by about 5 ps with the edge order, and
a second contribution run that also buffers Q before the logic removed that as well (within
0.2 ps), at the cost of 66 ps more reset delay.

Note that the pump_error deck's 20 ps largest step leaves about 0.2 fC (rms) of numerical
scatter in the charge of each cycle, alternating from cycle to cycle. A 5 ps largest step brings
it to 0.05 fC.

Fix
---

The four flip-flops are now ``dfrbp_1``, and each switch driver starts from Q_N through an
inverter. Q_N is lighter than the old Q, so the pulses start about 70 ps sooner than they did,
and the pedestal paths start with an inverter whose pfet is narrowed to 0.6 um, which takes
T_ped back to its old width (1267 ps at tt against 1271 ps before, model bench at a 5 ps step). T_D keeps the longer width, 278 ps at tt against 250 ps before (model bench, 5 ps
step), and 420 ps at the slow corner in the pfd_cp bench, which is 20 ps over the 400 ps that the architecture allows T_D. T_D + T_ped at slow is
1993 ps against its 2.0 ns bound, and the pedestal widths stay inside 1.0 to 1.6 ns.

Shortening the U and D pulses back to the old T_D gave away the gain. A narrow pfet in the first
stage, a ``nor2_2`` with its inputs tied and a ``nor2_2`` of Q_N and Q_N two inverters later all
came to 0.74 to 0.86 fC of step, and the narrow pfet version gave -40.4 dBc in the model bench.
Stronger final drivers (``inv_4``) made it worse (1.1 to 1.4 fC). With pulses near 220 ps the
end of the driver pulse moves with the pulse's own width, so the U and D pulses have to stay
near 280 ps at tt.

With the earlier 20 ps step in the pump_error deck, the model bench (schematic) read -44.9 dBc
at tt and -46.3 dBc at slow in pedestal mode, against -35.2 dBc at tt before the change in the
same tree. The fast corner read -38.4 dBc. Its charge table swung between 93 and 143 fC/ns from
one pair of leads to the next, while a sweep at a 5 ps largest step showed a step of only 0.65 fC
at zero lead (124.8 fC/ns within 50 ps of zero against 118 to 120 fC/ns further out).

The deck's step turned out to matter more than the circuit. With a 5 ps largest step and the
flip-flops as they were, the model bench reads -44.2, -43.9 and -44.0 dBc at tt, slow and fast, and its T_D
at tt reads 250 ps instead of 209 ps. So most of the -35.2 dBc came from the scatter of the 20 ps
deck, and the step at zero lead described above is worth 1.3 to 2.2 dB. The pump_error deck now
takes a 5 ps largest step, and with the Q_N drivers the model bench reads:

=========  ===============  ===================
Corner     Pedestal mode    Conventional mode
=========  ===============  ===================
tt         -46.1 dBc        -44.8 dBc
slow       -45.3 dBc        -45.0 dBc
fast       -46.2 dBc        -44.8 dBc
=========  ===============  ===================

These are schematic figures. The row still needs the error term of the drawn PFD and pump, and
T_D at the slow corner stays open against the architecture's 400 ps.

State
-----

The Q_N drivers of this note left a step of 1.1 to 1.6 fC at zero lead, which words next to an
integer cross slowly (-30.2 / -31.0 / -29.1 dBc at tt / slow / fast over the full word sweep,
model bench runs h_spur_after_* with the PFD of this note). The committed PFD buffers Q and Q_N of
every flip-flop before any other load and ends the pedestal in its drivers' first stage
(pfd_edge_order.rst, pfd_pedestal_end.rst), which brings the step to 0.04 to 0.25 fC at the three
corners in both modes.
