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

RESULTS_TABLE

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
