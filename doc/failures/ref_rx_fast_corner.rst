Receiver runs failed at the fast corner
=======================================

With the output nfet drawn as W=6u in two fingers, the ref_rx testbench ran
at tt and slow and stopped at fast. Run directly, the deck ended with a BSIM4
parameter error for that device (u0 and Pclm negative at -40 C), because the
kit bin that W=6u nf=2 L=0.15u selects is not valid at ff and -40 C. W=6u in
one finger, W=3u, W=4u nf=2 and W=8u nf=2 all load at that corner.

With one finger, the signoff run at fast still stopped at 21 to 26 ns with
"Timestep too small" on the load supply. It happens only with the compatibility
mode that signoff selects (hs a) and a 2 ps step limit, in the flip-flops of
the load. A 1 ps step limit runs at every corner and at both crossings.
