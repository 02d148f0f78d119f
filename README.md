# coil-pedestal

coil-pedestal is a delta-sigma fractional-N LC synthesiser for SKY130 at 1.8 V. It runs an LC
oscillator from 2.5 to 2.625 GHz and divides it by two in CML to make four quadrature lane clocks
at 1.25 to 1.3125 GHz for a four-lane serial link receiver, each phase buffered to four lanes. The
charge pump keeps the pedestal linearisation of "A Wideband 2.4-GHz Delta-Sigma Fractional-N PLL
With 1-Mb/s In-Loop Modulation" (Pamarti, Jansson and Galton), section III: every pump source is
split into halves, one switched by U or D and the other by a pedestal pulse that ends T_ped after
the earlier PFD edge. doc/datasheet.rst gives the changes from that design and their reasons, the
ports and the registers.

```
 ref_in --[ref_rx]--+--> PFD (U, D, U_ped, D_ped, win) --> split pump --> filter --> vctrl
                    |        ^ div                                              |
                    |        |                                                  v
                    |   divider: 2 x div23_cml -> cml2cmos -> 2 x div23_cmos  LC VCO <-- band[3:0]
                    |        ^ p[3:0] (modulus - 16)                           |
 rst_n, regs ---> logic: MASH 1-1 + dither, sequencer, lock, watchdog         +--> quad_div (CML /2)
                    |                                                               |
                    +--> lane_en ------------------------------> 4 x cml2cmos -> gate -> 4 x buffer -> 16 lanes
 bias (beta multiplier, vmid reference) feeds pump, VCO tail, CML tails and PFD
```

## Results

Every transistor figure below comes from a `signoff sim` or sign-off run of the named bench on the
committed netlists, with the pump simulated from its extracted layout wherever the bench holds it
(pfd_cp, model, loop and power) and every other block, the PFD included, from its schematic; "tt /
slow / fast" means one run at each corner. Model figures come from the model bench, which measures
the blocks on transistors at the same corner and in the same run, then runs the Verilator model
with those parameters. The jitter is an estimate from .noise and impulse-sensitivity runs, never a
measured random jitter. Every row that is not met stands in signoff/pending with its reason. The
figures marked "in the CI run" were read in the sign-off table and run folders of the CI run on a
clean clone of commit 80692f4 (SIGNOFF OPEN), whose report is build/signoff/coil_pedestal/report.json
after `make signoff`; the CI run of 027e543, which changed only CI's priorities, read the same figures.
Since then the PFD's flip-flop outputs are buffered so that its edges do not depend on the edge
order, the pump keeps only two of its bias capacitors, and the model bench sweeps 25 words in both
modes. The rows that these changes move give design runs of commit 15fe997 instead, one
`signoff sim` of the bench at each corner, named lead_pfdcp (pfd_cp), lead_model (model) and
lead_loop (loop); the rows marked "in the CI run" were not rerun since.

| Row | Limit | Figure | Source and run | Status |
|---|---|---|---|---|
| band_low / band_high | at most 2.5 / at least 2.625 GHz | 2.343 / 2.244 / 2.445 GHz; 2.834 / 2.736 / 2.923 GHz | schematic, vco bench (each run from its neighbour's settled state, second divider cell on the first), tt / slow / fast, in the CI run | met |
| band_overlap | at least 0.25 step | 2.66 / 2.16 / 2.73 steps | schematic, vco bench, tt / slow / fast, in the CI run | met |
| static_phase_error | at most 100 ps, 10 samples | 12.3 to 58.4 ps over the 10 samples; 42.9 / 57.8 / 31.0 ps without mismatch | pfd_cp bench, extracted pump, tt with 10 samples and tt / slow / fast, design runs lead_pfdcp | met |
| quadrature_spacing | at most 6 ps, 10 samples | 3.67 ps worst sample | schematic, quad bench, tt with 10 samples, in the CI run | met |
| gating | at least 0.45 of period | 0.493 / 0.495 / 0.493 | schematic, gate bench (sine oscillator sources), tt / slow / fast, in the CI run | met |
| power | at most 90 mW | 32.5 mW, logic not included | power bench, extracted pump, control pins driven by kit buffers on their own supply, tt, in the CI run (PFD and pump as before) | met |
| lock_time | at most 40 us | 19.96 / 21.87 / 20.53 us | model, model bench, tt / slow / fast, design runs lead_model | met |
| jitter | at most 1.5 ps | 1.30 / 1.40 / 1.25 ps (estimate) | model and schematic .noise, model bench, tt / slow / fast, design runs lead_model | met |
| fractional_spur | at most -42 dBc | -41.57 / -38.21 / -41.23 dBc, worst at 26 + 64/65536 in pedestal mode (97.7 kHz) at every corner | model, model bench over 25 words in both modes with the extracted pump's error term, tt / slow / fast, design runs lead_model | pending |
| pedestal_margin | at least 0 ps | 304.9 / 227.6 / 261.0 ps | model, model bench, tt / slow / fast, design runs lead_model | met |
| invariants | 0 failures | 0 / 0 / 0 over 19 scenarios | model, model bench, tt / slow / fast, design runs lead_model | met |
| bandwidth | 640 to 960 kHz at tt | 773 kHz | model, model bench, tt, design run lead_model | met |
| phase_margin | at least 45 degrees | 67.1 / 65.3 / 64.2 degrees | model, model bench, tt / slow / fast, design runs lead_model | met |
| lock_tt | locked = 1 | locked = 1: mean 33.7 ps and drift 3.0 ps over the last 32 cycles of the settling run; 10 transistor cycles with 0 wrong counts and 0 wrong pump signs of 8 judged; .ac loop 800 kHz and 64.9 degrees; agreement: step 2.30 %, bandwidth 0.67 %, phase margin 0.03 % | loop bench, extracted pump, tt, two-run form: phase-domain settling run from the preset at vmid (phase step at 4.93 us, stop 6.44 us), ten reference cycles on transistors beside it from its start (19.9 CPU-minutes, 14.3 minutes wall), design run lead_loop | met |
| lock_corners | locked = 1 | locked = 1 at tt, slow and fast: mean 62.6 / -19.7 / 50.2 ps, drift 1.2 / 3.9 / 2.1 ps; 0 wrong counts and 0 wrong signs of 9 / 8 / 8 | loop bench, extracted pump, tt / slow / fast, two-run form from the preset, in the CI run, with the PFD before its outputs were buffered | met |
| agree_step, agree_bandwidth, agree_phase_margin | at most 20% | step 2.52 / 3.86 / 1.86 %; bandwidth 0.73 / 4.07 / 0.19 %; phase margin 0.01 / 0.45 / 0.10 % | phase-domain settling run from the preset against the model's step run with the corner's one-band parameters, loop bench, extracted pump, tt / slow / fast, in the CI run, with the PFD before its outputs were buffered | met |
| logic_bench | 0 failures | 0 | model at typed typical parameters, logic bench, in the CI run | met |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus, logic_reset bench, in the CI run | met |
| flow_violations, flow_slack_slow, flow_slack_fast | | not built | | pending |
| reference_spur (stretch) | at most -45 dBc | -116.6 / -137.7 / -110.9 dBc, with each corner's measured Kvco | pfd_cp bench, extracted pump, tt / slow / fast, design runs lead_pfdcp | met |
| pedestal_spur_gain (stretch) | at least 6 dB | -1.93 / -0.79 / -3.70 dB | model, model bench, tt / slow / fast, design runs lead_model | unmet |

The settling run moved from a 2.5 GHz behavioural oscillator with a co-simulated divider to the
phase domain (doc/failures/loop_settling_time.rst). Its figures against those of the run before,
the CI run of commit 47027cf, at tt / slow / fast:

| Figure | 2.5 GHz behavioural oscillator (CI of 47027cf) | Phase domain (CI of 464faed) | Phase domain, KLU and trtol 7 in the transistor cycles (CI of 80692f4) |
|---|---|---|---|
| settle mean | 62.4 / -17.9 / 50.8 ps | 62.1 / -19.6 / 50.1 ps | 62.6 / -19.7 / 50.2 ps |
| settle drift | 1.4 / 3.6 / 2.2 ps | 1.7 / 4.2 / 2.4 ps | 1.2 / 3.9 / 2.1 ps |
| phase step at (first lock) | 5.19 us at tt | 5.19 / 6.23 / 4.15 us | 5.19 / 6.23 / 4.15 us |
| agreement: step, bandwidth, phase margin | 2.62 / 4.28 / 1.97 %; 1.42 / 5.77 / 1.25 %; 0.03 / 0.34 / 0.07 % | 2.54 / 3.89 / 1.83 %; 2.12 / 3.69 / 0.07 %; 0.06 / 0.30 / 0.09 % | 2.52 / 3.86 / 1.86 %; 0.73 / 4.07 / 0.19 %; 0.01 / 0.45 / 0.10 % |
| transistor cycles, wrong counts and signs | 0 and 0 of 9 / 8 / 10 | 0 and 0 of 9 / 9 / 9 | 0 and 0 of 9 / 8 / 8 (ten cycles read, not eleven) |

At slow the settled mean still moves about 0.35 ps a cycle when the run stops, which covers its
move. KLU moved the fitted frequencies by about 1e-7 and the vctrl load by 0.1 %, and the two tt
settling runs' 670 divider edges differ by at most 3.5 ps (doc/failures/loop_solver_and_points.rst). Over a closed-loop run at tt the phase-domain divider's edges stay within 5.0 ps of the
2.5 GHz run's (0.53 ps on average), and within 0.1 ps open loop over 1.3 us
(tests/test_divider_phase.py).

Rows of the design reviews (doc/design_review.rst), kept in signoff/coil_pedestal.toml:

| Row | Limit | Figure | Source and run | Status |
|---|---|---|---|---|
| gating_sweep | at least 0.45 | 0.479 worst (-40 C, 1.71 V) | schematic, gate bench, tt at -40, 27, 85 and 125 C and 1.71, 1.8 and 1.89 V, in the CI run | met |
| band_reach | at least 0% | +0.27 / -0.22 / +0.09% | schematic, vco bench, tt / slow / fast, in the CI run | pending |
| vco_toggle | 16 bands | 16 / 16 / 16 | schematic, vco bench, tt / slow / fast, in the CI run | met |
| vco_cold_swing, vco_cold_toggle | at least 0.2 V; 16 bands | 0.745 V; 16 | schematic, vco bench, slow at -40 C and 1.71 V, in the CI run | met |
| kvco_agreement | at most 5% | 0.06 / 0.82 / 0.07% | schematic, loop bench, tt / slow / fast, in the CI run | met |
| vmid | at most 30 mV | 0.37 / 6.80 / 0.65 mV | schematic, bias bench, tt / slow / fast, in the CI run | met |
| vmid_mismatch | at most 30 mV, 10 samples | 18.3 mV worst sample | schematic, bias bench, tt with 10 samples, in the CI run | met |
| icp_r1_spread | at most 2.5% | 0.28 to 1.27% | schematic, bias bench, tt / slow / fast, in the CI run | met |
| pfd_disabled_win, pfd_disabled_switches | at most 0.1 V | below 0.5 uV | schematic, pfd_en bench, tt / slow / fast, in the CI run | met |
| divider_counts | 0 wrong | 0 / 0 / 0 at each of 2.2, 2.625 and 2.95 GHz | schematic, divider bench, tt / slow / fast, in the CI run | met |
| pedestal_width_min, pedestal_width_max | 1.0 to 1.6 ns | 1.055 to 1.506 ns over the corners | schematic PFD, pfd_cp bench, extracted pump, tt / slow / fast, design runs lead_pfdcp | met |
| loop_gain_ratio_max, loop_gain_ratio_min | 0.7 to 1.3 of typical | 0.56 to 1.24 over the corners | model bench, tt / slow / fast, design runs lead_model | pending (min at fast) |
| phase_margin_lock_points | at least 50 degrees | 61.0 degrees worst (fast) | model, model bench, tt / slow / fast, design runs lead_model | met |

The loop's filter is set for 800 kHz at tt from the measured Kvco of 154.5 MHz/V, Icp 100 uA and
the oscillator's 0.69 pF on vctrl: R1 5.67 kohm, C1 320 pF, C2 12 pF, R3 12 kohm, C3 0.1 pF. The
jitter budget at tt reads 1.00 ps from the MASH, 0.66 ps from the PFD and pump, 0.31 ps from the
filter resistors, 0.21 ps from the dividers, 0.17 ps from the oscillator and 0.02 ps from the
reference receiver (estimates, model bench at tt in the CI run of 47027cf, before the oscillator sweep started settled).

![Oscillator bands](doc/tuning_tt.png) ![Phase noise by source](doc/phase_noise_tt.png)
![Lock transient](doc/lock_transient_tt.png)

The plots come from `make plots` on the last sign-off run's model and loop bench folders at tt
(MODEL_RUN and LOOP_RUN name others). The tuning plot shows the 16 bands that the model bench
measures and the loop bench's fit of its preset band. The phase noise plot is the jitter budget's
estimate by source at the lock point with the largest jitter (band 6 at tt), at the oscillator
(the lane clocks are 6 dB lower). The lock plot runs the model's cold_start scenario with that
run's parameters beside the transistor settling run's vctrl, both as means over each reference
cycle. The model closes the loop with whatever phase error the search leaves, so its vctrl first
falls to about 0.46 V, while the settling run starts with a placed phase error and swings less.

## Run time

Every deck prints the CPU and wall time of its own ngspice run (benches/run_time.sh), the loop and
model benches print theirs, and CI prints them all in a table with the whole run's CPU time. The
table below gives each bench's CPU time a run, in seconds, as printed in the CI run of 80692f4 on a
clean clone with 8 cores, beside the CPU-minutes of all its runs then, in the CI run of 464faed and
in the CI run of 027e543 an hour later, whose runs took about 0.55 of the CPU time of the same runs
in 80692f4 because the machine ran faster then. Up to 18 processes shared the 8 cores.

| Bench | Runs | tt | slow | fast | Other points | CPU-minutes | CPU-minutes, CI of 464faed | CPU-minutes, CI of 027e543 |
|---|---|---|---|---|---|---|---|---|
| loop | 3 | 1728 | 1743 | 1637 | | 85.1 | 147.7 | 46.8 |
| model | 3 | 690 | 688 | 754 | | 35.5 | 47.9 | 17.7 |
| pfd_pump (signoff/pfd_pump.toml) | 10 | | | | 10 samples at tt, 119 to 214 | 29.1 | 20.2 | 13.6 |
| gate | 15 | 97 | 103 | 88 | 12 sweep points at tt, 72 to 101 | 22.0 | 38.0 | 11.9 |
| divider | 3 | 337 | 320 | 335 | | 16.5 | 40.9 | 9.6 |
| pfd_cp | 13 | 99 | 90 | 107 | 10 samples at tt, 49 to 75 | 15.6 | 29.6 | 9.4 |
| vco | 4 | 227 | 222 | 239 | slow at -40 C and 1.71 V, 219 | 15.1 | 18.4 | 9.4 |
| quad | 10 | | | | 10 samples at tt, 26 to 40 | 5.6 | 6.6 | 2.9 |
| power | 1 | 106 | | | | 1.8 | 2.0 | 1.0 |
| bias | 13 | 7 | 6 | 7 | 10 samples at tt, 6 to 8 | 1.5 | 1.4 | 0.9 |
| pfd_en | 3 | 30 | 28 | 29 | | 1.4 | 1.2 | 0.8 |
| fault pfd_ramp_resistor (model) | 3 | 410 | 407 | 446 | | 21.1 | 37.6 | 15.7 |
| fault gate_latch_level (gate) | 3 | 61 | 67 | 58 | | 3.1 | 6.6 | 2.3 |

The logic bench and reset test print no run time. The loop bench's settling run (789 to 927 s a
corner) is set by the transistor PFD, pump, filter and bias at trtol 1, which ngspice sets for
every deck with XSPICE devices and which that run needs, because its largest step is 1 ns. The
pfd_pump bench costs more than before, because it now paces its charge near 5 ps at the pump's
edges and steps its zero search until it brackets the zero. The whole run of 80692f4 took 2479 s
of wall time and 262.6 CPU-minutes, and that of 027e543, with the same benches and figures and the
drawn block's configuration at a lower priority, 1373 s and 148.2 CPU-minutes, against the 40
minutes and 200 CPU-minutes of the run-time budget, which therefore holds only at the machine's
faster speed (pending row ci_run_time, doc/failures/ci_run_time.rst).

The clean-clone CI run of a1264a0, with the PFD whose outputs are buffered and the model bench's
sweep of 25 words, took 1951 s of wall time and 199.2 CPU-minutes (4.0 of them packages and make
test): loop 70.4, model 28.3, pfd_pump 14.4, divider 14.1, gate 13.1, pfd_cp 10.8, vco 9.7, the
model fault 8.1 (it failed early there, so that run did not catch it), quad 3.0 and the rest 4.3
CPU-minutes. Its loop runs took 1343 to 1484 CPU-seconds a corner, against 789 to 927 s for the
settling run alone in 80692f4, so the machine ran at about its slower speed then.

## Drawn blocks

The PFD and the split pump are drawn in Magic from the kit's device generators and standard
cells, each by a short script in layout/ that `make layout` runs (the .mag and GDS are built, never
committed). signoff/pfd_pump.toml judges them on their own: DRC in the kit's KLayout deck and in
Magic's full rules, LVS, extraction (capacitance only) and the static phase error of the two blocks
alone in the pfd_pump bench, over 10 mismatch samples at tt. The pump is simulated from its
extracted layout in every bench of signoff/coil_pedestal.toml. The PFD is not yet: on its
extraction the nets that cross the channel between its analog part and its rows double T_D (743 ps
at tt against 358 ps on the schematic) and stretch T_ped to 1.57 to 1.60 ns at tt and up to
2.10 ns at slow, and the coupling between its U and D sides brings back an edge-order step in
conventional mode (model bench spur -32.9 dBc at tt), so the models configuration still
simulates its schematic (pending row layout_pfd_pump, doc/failures/pfd_layout_wiring.rst).

| Cell | Area | Size | Wiring | DRC, LVS | What takes the area |
|---|---|---|---|---|---|
| pfd | 5685.7 um2 | 124.0 x 45.9 um | 502.9 fF | clean | two rows of standard cells (the four flip-flops with their buffers, reset gates and driver chains), the channel between them, and the ramp, comparator and threshold divider with its two 8 um MIMs |
| pump | 22168.6 um2 | 199.0 x 111.4 um | 2030.3 fF | clean | the mirror and cascode arrays with their dummies and the steering pairs; the three 2 pF MIMs (dump node, ib and cp) sit over the pfet row and add no area |

The areas and wiring are the lvs and pex figures of `signoff run signoff/pfd_pump.toml --only
drc,lvs,pex` on the committed layouts (design runs h_pfdlay_final_chk of 080766a and
h_pump_main_checks of c6faed7). The pump was 29869.9 um2 with four bias MIMs in a row of their
own; two of them, on nb and pb, are gone, and the two on the cascode gates stay because without
them each pump edge kicks ib by 12 mV and adds 0.31 fC to every cycle
(doc/failures/pump_bias_decoupling.rst).

| Figure | Extracted | Schematic | Run |
|---|---|---|---|
| pfd_pump static phase error, 10 samples at tt | 24.7 to 90.2 ps | | pfd_pump bench, drawn PFD of 080766a and drawn pump of c6faed7, design run h_pfdlay_pp3_tt10 (the row of signoff/pfd_pump.toml) |
| pfd_pump static phase error, slow / fast | 80.8 / 39.7 ps | | the same drawings, no mismatch, design runs of 080766a |
| pfd_cp T_D, T_ped and static phase error, tt | 743 ps, 1.565 to 1.595 ns, 61.8 ps | 358 ps, 1.248 to 1.275 ns, 42.9 ps | pfd_cp bench with the PFD's layout key in a working copy of the configuration (h_pfdlay_cp5_tt), against design run lead_pfdcp |

With mismatch samples, the drawn PFD with the drawn pump meets the static phase error limit at tt
and fails it at the slow corner.

![Drawn PFD](doc/layout_pfd.png) ![Drawn pump](doc/layout_pump.png)

The pictures are rendered by `make layout-png` (doc/layout_png.py, KLayout) from the GDS that the
layout scripts build.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and pll.spice (top level) and divider.spice (divider chain), which the decks include |
| rtl/ | Synthesisable SystemVerilog: the coil_logic top, registers, sequencer, counter, lock detector, watchdog and MASH modulator |
| model/ | The real-number loop model around the logic (Verilator), co-simulation wrappers and the phase-domain divider of the loop's settling run (divider_phase.sv) |
| benches/ | ngspice decks for each block, the loop bench (benches/loop/), the model bench and its decks (benches/model/), and the logic benches (benches/logic/) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurements and the logic; tests/cases/ holds the project's own test inputs |
| doc/ | Datasheet, design review, and a note for each design failure met (doc/failures/) |

## Tools

The project needs `signoff`, the machine's sign-off command (see `signoff help`), with ngspice,
Icarus Verilog, Verilator, Yosys and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/coil_pedestal.toml`
judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine of this kind, set up and run the main job (the closed loop at the typical
corner):

    apt-get update && apt-get install -y make rsync python3-pytest python3-numpy && make build
    make loop

The tests (unit tests of the measurements, the logic's tests) run with:

    make test

CI (`.ci/run`) installs the same packages, runs `make test`, then `signoff run` on every
configuration in signoff/, and prints signoff/pending, a table of every bench run's CPU and
wall time (each deck prints its own through benches/run_time.sh, and benches/run_times.py reads
them), its longest runs and checks, and the whole run's wall and CPU time.
`make plots` remakes the committed plots from the model and loop bench run folders.

One bench at one corner while designing: `make bench BENCH=vco CORNER=slow`. A bench with a
mismatch row runs its samples under `signoff sim` unless `--samples 0` is given, and a bench with
rows at swept conditions runs each of them unless `--at` pins one.
