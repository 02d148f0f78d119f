Where the divider bench's time goes
===================================

The divider bench runs three passes, at 2.2, 2.625 and 2.95 GHz, each from its own operating
point. Every pass counts 22 output periods over moduli 23 to 29 and a changing sequence, and the
2.625 GHz pass also walks back from seven output edges to the input edges that caused them, which
gives the delay per modulus. Each pass ran 660 input cycles at 25 steps a cycle (50 at 2.625 GHz),
about 70,000 time points in all, and the bench took 607 CPU-seconds at tt in a `signoff sim` run
on the schematic (831 / 774 / 851 at tt / slow / fast in the CI run of 464faed, beside seven or
more other runs).

Cause
-----

We ran single passes of the deck that signoff generates in plain ngspice at tt, with `rusage`
after each. What we found:

- The reset and the operating point cost under 4 s a pass, so a pass's time is its time points.
- Matrix load took about 73 % of a pass, factor and solve about 17 % with KLU. With Sparse 1.3,
  the bench's solver until now, the 2.2 GHz pass took 180 and 197 CPU-seconds in two runs,
  and 141 with KLU. The edges moved by at most 1.2 ps, and the 2.625 GHz delays at 50 steps a
  cycle were the same to 0.01 ps.
- The circuit holds 552 transistors. The divider has 245, the PFD that loads it 253, the bias 28,
  the four kit buffers of the modulator stand-in 24 and the bias loads 2.
- The XSPICE devices of the modulator stand-in make ngspice cut trtol from 7 to 1 for the whole
  circuit. At 25 steps a cycle, 4,823 of the 2.2 GHz pass's 18,412 steps (KLU) were held below
  the limit by the truncation error at the divider's own edges.
- The delay pass ran all 660 cycles at 50 steps a cycle, although each walk reads only the last
  2 ns before its edge. At 25 steps a cycle throughout, the delays read 1.1 to 1.4 ps longer.
- The first two output periods of each pass were not counted, because the chain was taken to
  settle there, and nothing read the 15 cycles after the last counted edge. The first period
  after the operating point reads 24.99 cycles at tt and 2.625 GHz, and 24.996 at slow and
  2.95 GHz, where every counted period lies within 0.015 cycles of its word, so it can be
  counted.

Fix
---

The bench now runs as follows.

- KLU is the solver.
- trtol is set back to 7 (`set xtrtol = 7`), as in every deck without XSPICE devices.
- The 2.625 GHz pass runs at 25 steps a cycle, and a pacer on its own node holds the step under
  tin/50 (6.3 ps on average) from four to ten input cycles before each delay edge until just
  after it. The ring of the modulator stand-in sets the windows, so they follow the edges at
  every corner, and a walk that leaves its window voids the run.
- The ring starts in state 2, so the first output period after the operating point is counted
  with the same word sequence as before, and the delays are read at edges 4 to 16.
- Each pass stops at the 23rd output edge, the last one that a measure reads.
- The supply current is the mean over the 22 counted periods of the delay pass, where it was
  the mean from 20 ns to the end of the pass.

With trtol at 7 and the pacer, a 2.625 GHz pass takes 17,060 time points and 70,443 iterations,
and the 2.2 GHz pass 14,988 points and 60,810 iterations. At trtol 1 the 2.2 GHz pass took
16,662 points, 2,274 rejected ones and 74,007 iterations over the same cycles, and its edges sat
within 2.7 ps of those at trtol 7.

The table gives the bench's figures from `signoff sim signoff/coil_pedestal.toml divider` on the
schematic, before the change (tt) and after it (tt, slow and fast). CPU time depends on the load
that other runs put on the 8-core machine.

=====================  ===========  ===========  ===========  ===========
Figure                 Before, tt   After, tt    After, slow  After, fast
=====================  ===========  ===========  ===========  ===========
count_errors           0            0            0            0
delay_23_ps            739.95       739.80       962.35       584.25
delay_24_ps            741.66       741.41       959.97       585.95
delay_25_ps            740.21       740.04       958.56       585.49
delay_26_ps            742.50       742.20       962.87       586.75
delay_27_ps            740.20       740.10       960.90       584.80
delay_28_ps            741.80       741.60       960.40       586.00
delay_29_ps            740.30       740.00       958.40       585.00
delay_spread_ps        2.55         2.40         4.47         2.50
supply_current_ma      1.8637       1.8633       1.8236       1.9980
input_capacitance_ff   28.707       28.707       29.070       28.198
cpu_s                  607, 542     370, 291     277, 304     328
=====================  ===========  ===========  ===========  ===========

Each deck ran twice at tt. The first pair shared the machine with more of the other benches than
the second, which ran one after the other (the deck before the change in plain ngspice, from
the folder that signoff had made for it). From the second pair the bench takes 46 % less CPU at
tt, and it takes 65 / 64 / 62 % less than the CI run's 831 / 774 / 851 at tt / slow / fast. The
delays moved by 0.1 to 0.3 ps at tt. That is about what a 5.6 ps step in place of 7.6 ps moved
them at trtol 1 (0.1 to 0.4 ps), and at trtol 1 with the pacer they read within 0.12 ps of
these. The supply current moved by 0.02 %. At slow and fast the only figures from before the
change are the CI run's counts, which were 0 at both.

Bypass was tried and is not kept. With `.options bypass=1` a pass took 15 to 17 % less CPU a
time point, but the operating point came out in another state of the chain. Its first
edge came 4.9 input cycles in with a first period of 25.09 cycles, the delays moved by 0.2 to
0.3 ps, and the supply current read 0.55 % lower. The chain's latches make the operating point
one of several, so a solver option can move the whole edge train, and a future change of
options should be checked against the first edge's time.
