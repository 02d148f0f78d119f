divider: the first cell's modulus loop ran out of time at the slow corner
==========================================================================

What failed
-----------

The divider bench at the slow corner (ss, 1.71 V, 125 C) counted 11 of 22 output cycles wrong at
2.625 GHz, while the oscillator reaches about 2.75 GHz there at vmid. Every odd modulus came out
one input cycle short (23 as 22, 25 as 24, 27 as 26, 29 as 28), and on the waveforms the first
cell's output never made a three-cycle period. The first cell lost every swallow.

Cause
-----

The first cell's modin is the second cell's modout. With a CMOS second cell it travelled from the
first cell's output through the converter, the second cell's clock inverter, its L3 NAND and
output inverter, and back through the first cell's two modin inverters. On the waveforms of the
failing run the path took 682 ps (converter 316 ps, second cell about 220 ps, modin inverters
143 ps), and modinc reached L3 only 23 ps before L3 closed, too late for the latch to take it.
The loop has 1.85 input cycles, 705 ps at 2.625 GHz and 627 ps at 2.95 GHz.

Two things made the converter slow. The first cell's tails sat at 65 mV at the operating point,
because the clock pairs took their gates straight from the tank's common mode of about vdd/2, so
the latches ran at about half their 250 uA and the first cell's outputs swung only 0.24 V on each
side. The AC-coupled converter then saw a small input and switched late.

The earlier note divider_converter_coupling.rst put the miss down to the converter's coupling
without looking at the waveforms. The coupling is not the cause. The DC-coupled converters it
tried also sat inside the same loop.

Fix
---

The second 2/3 cell is now CML (div23_cml_second, half current, clock AC coupled from the first
cell), and the converter follows it, inside the second cell's loop, which has twice the time.
The first cell takes its modin through a CML pair against a reference half a swing below vdd, so
the first cell's loop is now one CML latch and one CML pair. Both cells AC couple their clocks to
lvt clock pairs with gates at 0.64 vdd, which put the first cell's tails at 0.25 V at the slow
corner. The retiming flip-flop moved to the third cell's modout on the falling edge of clk3.

The failing run was ``signoff sim signoff/coil_pedestal.toml divider --corner slow``.

With the fix, the divider bench, swept to 2.2, 2.625 and 2.95 GHz, counted every period right
at tt, slow and fast and at both crossings (ss at -40 C, ff at 125 C, 1.71 V, schematic), and the delay from the input
edge to out stayed within 10 ps over moduli 23 to 29 at each of them.
