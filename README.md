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
                    |   divider: div23_cml -> cml2cmos -> 3 x div23_cmos    LC VCO <-- band[3:0]
                    |        ^ p[3:0] (modulus - 16)                           |
 rst_n, regs ---> logic: MASH 1-1 + dither (sequencer, lock, watchdog)        +--> quad_div (CML /2)
                    |                                                               |
                    +--> lane_en ------------------------------> 4 x cml2cmos -> gate -> 4 x buffer -> 16 lanes
 bias (beta multiplier, vmid reference) feeds pump, VCO tail, CML tails and PFD
```

## Results

Every figure below is from the schematic (no block is drawn yet), in a `signoff sim` run of the
named bench at the named corner on the committed netlists; "tt, slow, fast" means one run at
each. The model rows wait for the model, and every row that is not met stands in signoff/pending
with its reason.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| Closed loop locks, typical (lock_tt) | locked = 1 | locked = 1: mean 18.9 ps, drift 0.06 ps over the last 32 cycles; 11 transistor cycles with 0 wrong counts and 0 wrong pump signs of 10 judged | loop bench, tt, two-run form | met |
| Closed loop locks, every corner (lock_corners) | locked = 1 | slow: locked = 1 (mean 62.0 ps, drift 1.8 ps, 0 wrong counts and signs); fast: no figure, the bench stops in its vctrl load run (see signoff/pending) | loop bench, slow and fast | pending |
| Band coverage, low (band_low) | at most 2.5 GHz | 2.354 / 2.243 / 2.459 GHz | vco bench, tt, slow, fast | met |
| Band coverage, high (band_high) | at least 2.625 GHz | 2.850 / 2.746 / 2.950 GHz | vco bench, tt, slow, fast | met |
| Band overlap (band_overlap) | at least 0.25 step | 2.30 / 2.20 / 2.35 steps | vco bench, tt, slow, fast | met |
| Static phase error (static_phase_error) | at most 100 ps, 10 samples | 28 / 36 / 40 ps without mismatch; worst sample 187 ps | pfd_cp bench, tt, slow, fast; tt with 10 samples | pending |
| Quadrature spacing (quadrature_spacing) | at most 6 ps, 10 samples | 4.63 ps worst sample | quad bench, tt with 10 samples | met |
| Gating (gating) | at least 0.45 of period | 0.495 / 0.488 / 0.492 | gate bench, tt, slow, fast | met |
| Power (power) | at most 90 mW | 35.9 mW, logic not included | power bench, tt | met |
| Reference spur (stretch) | at most -45 dBc | -117 / -119 / -112 dBc with Kvco 120 MHz/V | pfd_cp bench, tt, slow, fast | met |
| Lock time, jitter, fractional spur, pedestal margin, invariants, bandwidth, phase margin, agreement | | not built | model | pending |
| Logic bench, reset test, flow | | the MASH alone has its tests | | pending |

Rows of the design reviews (doc/design_review.rst), kept in signoff/coil_pedestal.toml:

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| gating_sweep | at least 0.45 | 0.475 worst (-40 C, 1.71 V) | gate bench, tt, -40 to 125 C, 1.71 to 1.89 V | met |
| band_reach | at least 0 % | +0.14 / -0.61 / +0.08 % | vco bench, tt, slow, fast | pending |
| vmid | at most 30 mV | 3.2 / 4.3 / 2.7 mV | bias bench, tt, slow, fast | met |
| pfd_disabled_win, pfd_disabled_switches | at most 0.1 V | below 1 uV | pfd_en bench, tt, slow, fast | met |
| divider_counts | 0 wrong | 0 / 11 / 0 | divider bench, tt, slow, fast | pending |
| pedestal_width_min, pedestal_width_max | 1.0 to 1.6 ns | 1.22 to 1.23 / 1.55 to 1.57 / 0.956 to 0.984 ns | pfd_cp bench, tt, slow, fast | pending (min) |

The loop bench at tt also prints the loop's own gain and phase from an .ac run of the filter cell
with the oscillator gain and pump current measured in the same run: crossover 426 kHz, closed-loop bandwidth 621 kHz and phase margin 66.8 degrees at Kvco 144 MHz/V and Icp 102 uA (tt), and 909 kHz and 63.6 degrees at slow, where Kvco is 167 MHz/V. The filter was sized for 157 MHz/V, the vco bench's figure, and the difference between the two gain figures stands in signoff/pending.

![Preset band](doc/tuning_tt.png) ![Settling run](doc/lock_transient_tt.png)

The two plots come from `python3 doc/plots.py RUN_FOLDER tt` on the loop bench's run folder.


## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit per block, and pll.spice (top level) and divider.spice (divider chain), which the decks include |
| rtl/ | Synthesisable SystemVerilog (the MASH modulator) |
| model/ | Co-simulation wrappers and the behavioural divider for the loop's settling run |
| benches/ | ngspice decks for each block, and the loop bench (benches/loop/) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurements and the logic; tests/cases/ holds the project's own test inputs |
| doc/ | Datasheet, design review, and a note for each design failure met (doc/failures/) |

## Tools

The project needs `signoff`, the machine's sign-off command (see `signoff help`), with ngspice,
Icarus Verilog and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/coil_pedestal.toml`
judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine of this kind, set up and run the main job (the closed loop at the typical
corner):

    apt-get update && apt-get install -y make rsync python3-pytest && make build
    make loop

The tests (unit tests of the measurements, the logic's tests) run with:

    make test

CI (`.ci/run`) installs the same packages, runs `make test`, then `signoff run` on every
configuration in signoff/, and prints signoff/pending and its wall time.

One bench at one corner while designing: `make bench BENCH=vco CORNER=slow`.
