Bandgap loop oscillated with the larger matched devices
=======================================================

For the mismatch spread (see bias_vmid_mismatch.rst) the branch sources and
the amplifier load went to pfet_01v8_lvt W=16u L=4u and the input pair to
nfet_01v8_lvt W=20u L=4u, with the 0.5 pF compensation capacitor kept. The
bias testbench then met vmid at tt, slow and fast and over the ten tt
samples, but sample 5 at the slow process and -40 C (`--corner slow --at
temp=-40 --samples 10`) gave vmid of 0.674 V.

The waveform of that sample showed vref swinging from 0.31 V to 1.57 V with a
period of 135 ns, and the bandgap start-up node kbg swinging rail to rail
with it. The nominal run at the same crossing was steady. The larger gates
on pbg and on the amplifier's mirror node had moved the non-dominant poles
down towards the loop's crossover, and the sample's mismatch was enough to
tip it over.

The compensation capacitor on pbg is now 2 pF (MIM 31.5 um square). The same
sample then settles to 0.845 V, with no ringing after the supply steps, and
all ten samples at that crossing stay within 21 mV of 0.825 V.
