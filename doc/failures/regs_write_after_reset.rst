Register write lost after the reset release
===========================================

The register block first ran on the reference domain's synchronised reset, which is
released on the second reference edge after ``rst_n`` rises. A write on the first or
second edge after the release was dropped. The model bench writes the fractional word
and the integer word right after the release, and its ``near_integer`` and
``cal_int_word`` scenarios failed on the RTL: the loop locked at N = 25.6 instead of
25 + 1/64, and ``cal_fail`` never rose for an integer word of 30.

The register block now takes ``rst_n`` directly. Without a write, every one of its flip-flops
has its reset value as its next value, so a release close to a reference edge cannot upset
it, and a write is kept from the first edge on. The sequencer still leaves reset on the
synchronised release and reads the words when it reaches preset after the bias wait. Both
scenarios pass on the model bench at tt with this change.
