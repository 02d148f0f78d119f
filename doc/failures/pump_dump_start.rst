Static phase error from a pump that started unsettled
=====================================================

The 10-sample run of the ``pfd_cp`` bench at tt gave 26 to 187 ps, against 28 to 40 ps at
the corners without mismatch. Sample 9 (187 ps) and sample 2 (133 ps) both missed at the
0.45 V end of the window, and the printed half mismatch of those samples was only 1.05 and
1.50 %.

We reran sample 9's own deck with the waveforms written out and found no race in the PFD.
Its pulse widths were the same in every cycle. The bench held ``en`` high from the start,
so the operating point chose a state for every flip-flop, and in this sample D settled set.
With D on and D_ped off, about 56 uA more flowed into the pump's dump node than out of it,
which is more than the two followers can sink (about 40 uA), and the dump node sat at
1.59 V against 0.45 V on ``out``. After the first edges reset the PFD it came down at only
16 mV/ns through its 2 pF, so in the 31 to 41 ns window of the charge integral it was still
0.4 to 0.6 V high. The nfet cascode drains then swung by up to 0.45 V at every steering edge,
and the charge they shared with ``out`` came to 24.6 fC a cycle.

Waveform runs of a sample must use signoff's own start-up file (``set ngbehavior=hsa``).
Without it the same deck and seed draw other mismatch values, and sample 9 looked healthy.

In the loop the sequencer holds ``en`` low until it closes the loop, which resets every
flip-flop and steers all four halves into the dump node, where they nearly cancel. The bench
now does the same: ``en`` rises at 1 ns, before the first reference edge. Sample 9 of the
old design then gave 40 ps. Sample 2 kept 63 ps at 0.45 V because its pump's own halves
differ by 4.9 % there and its dump node sits 40 mV above ``out``, which is an ordinary
mismatch error.

The same slow recovery follows any long U or D pulse in acquisition, so the loop takes
some 40 ns after the last wide pulse before its pump is quiet. That does not touch the static
phase error, and it is left for the model's settling runs to judge.

Note that the bench's ``half_mismatch_pct`` is read on the second pump, which has its own
bias cell and its own mismatch draw, so it does not describe the pump that makes the static
phase error.
