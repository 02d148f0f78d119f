quad_div: the ring barely started from balance
==============================================

In the quad bench's mismatch run, sample 9 printed no figure. Its quad_div
outputs stayed within 60 mV of balance for the whole 32 ns, growing by only a
few millivolts each nanosecond, so the lanes never switched. The operating
point starts the divider exactly at balance, and the hold pairs (W=10u, as
wide as the sense pairs) gave a regenerative gain only just above one at
2.625 GHz.

The hold pairs are now W=20u. The same sample then reached 1.1 V of
differential swing within the first nanosecond, and the slow and fast corners
kept quarter-period spacing within 0.3 ps.

The failing run was
``signoff sim signoff/coil_pedestal.toml quad --corner tt --samples 10``
(sample 9).
