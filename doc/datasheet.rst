coil-pedestal datasheet
=======================

coil-pedestal is a delta-sigma fractional-N synthesiser on SKY130 at 1.8 V. An LC oscillator runs
from 2.5 to 2.625 GHz and a CML divide-by-two gives four quadrature lane clocks at 1.25 to
1.3125 GHz, each buffered to four lanes of a serial link receiver. The loop keeps the charge-pump
linearisation of "A Wideband 2.4-GHz Delta-Sigma Fractional-N PLL With 1-Mb/s In-Loop Modulation"
(Pamarti, Jansson and Galton), section III: each pump source is split into halves, one switched by
U or D and the other by a pedestal pulse that ends T_ped after the earlier PFD edge, so that both
halves conduct for every phase error within the locked range and the pump's up and down mismatch no
longer folds the modulator's noise into spurs.

Changes from the carried-over design
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - 100 MHz reference
     - The lanes need 2.5 to 2.625 GHz, and a 100 MHz reference keeps N near 25, so the modulator's
       quantisation noise, which grows with the reference period, stays inside the jitter budget
       with an 800 kHz loop.
   * - One 1.8 V pump supply
     - SKY130's core devices are 1.8 V parts and the chip has no other analog supply. The pump's
       cascodes are sized for a 0.45 to 1.20 V control window instead of a wider pump rail.
   * - On-chip loop filter
     - The receiver has no pins to spare for an external filter, and the 800 kHz loop needs only
       334 pF, about 0.17 mm^2 of MIM capacitor.
   * - No DAC cancellation path
     - The lanes need a steady clock and no in-loop modulation, so the quantisation-noise
       cancellation DAC of the carried-over design adds area and mismatch with no use here.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - 100 MHz reference through 50 ohm
   * - rst_n
     - in
     - Active-low reset. The bias and oscillator keep running; the lane gate closes first.
   * - ph0, ph90, ph180, ph270
     - out
     - Lane clocks at 1.25 to 1.3125 GHz, each driving four lanes, each 100 ohm in series with
       150 fF to ground
   * - lock
     - out
     - Lock flag
   * - ref_lost
     - out
     - Loss-of-reference flag
   * - cal_fail
     - out
     - Calibration-failed flag
   * - vdd, vss
     - supply
     - 1.8 V plus or minus 5%

Registers
---------

The register block has a write port synchronous to the reference (reg_write, reg_addr[1:0],
reg_data[15:0]). A write to address 0, 1 or 2 restarts the sequencer from preset with cal_fail
cleared; a write to address 3 does not. The modulator takes its words through a held copy that
follows the registers only while the loop is open, then two flip-flops into the divider domain.

.. list-table::
   :header-rows: 1
   :widths: 10 20 20 12 38

   * - Address
     - Field
     - Bits
     - Reset
     - Use
   * - 0
     - int_word
     - reg_data[4:0]
     - 25
     - Integer part of N. 24 to 27 are valid; others raise cal_fail and leave the loop open.
   * - 1
     - frac_word
     - reg_data[15:0]
     - 39322
     - Fractional part of N in units of 2^-16 (a 1.526 kHz step at the oscillator). The reset
       values give N = 25.6, 2.56 GHz.
   * - 2
     - band_override
     - reg_data[4] enable, reg_data[3:0] band
     - 0, 0
     - The search is skipped but the verify count still runs. With the override the verify
       does not step a band; more than 4 counts off raises cal_fail.
   * - 3
     - ped_en, lane_en
     - reg_data[0], reg_data[1]
     - 1, 1
     - Pedestal mode while locked (low gives the conventional PFD for measurement); lane clocks
       run when lane_en is set, the loop is locked and the reference is present. The PFD runs with
       the pedestal whenever lock is low, whatever ped_en holds.

Flags
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Flag
     - Meaning
   * - lock
     - Set after 128 consecutive reference cycles with both PFD pulses ended within T_ped, cleared
       after 4 cycles without. It clears on every restart, and at once on ref_lost without a
       reference edge.
   * - ref_lost
     - Set when the reference divided by four, seen in the divider domain, has not changed for 8
       divider cycles (9 to 11 divider edges after the last reference edge, against 16 allowed).
       The pump is tri-stated and the band code frozen with it. It clears after 16 reference
       edges, and the sequencer then restarts from preset.
   * - cal_fail
     - Set when the band search cannot place the oscillator: the verified band is more than 4
       counts of 512 off, the step would leave the bank, a count never returns (1024 cycles),
       int_word is outside 24 to 27, or lock fails after one restart. The pump stays tri-stated
       and the lanes gated until a register write, a reset or the return of the reference.

Start-up sequence
-----------------

The bias and the oscillator run whenever the supply is up; reset never stops them. After the
release of rst_n the sequencer waits 128 reference cycles for the bias, then holds vctrl at vmid
(preset high, PFD disabled) and searches the 16 bands with the modulator running, so every count
is taken against the programmed N. Each of four binary decisions waits 16 cycles and counts
divider edges over 256 reference cycles against 256; a count over 257 clears the trial bit, so a
higher code (a faster band) is kept only while it stays within about half a band step of the
target. A verify count over 512 cycles then measures the chosen band. More than 3 counts fast
steps one band down and verifies again, once. The loop then closes, and the lanes open when lock
is declared. A loss of lock closes the gate at once; if lock does not return within 256 cycles
the sequencer restarts from preset, and after one failed restart it raises cal_fail. Acquisition
and the wait after a lost lock always run with the pedestal, because the conventional PFD's lock
window can only close. With ped_en low the PFD drops the pedestal one reference cycle after lock
is declared and takes it back one cycle after lock falls, so a restart in conventional mode
acquires exactly as in pedestal mode.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Reference cycles
     - Time
   * - Bias wait
     - 128
     - 1.3 us
   * - Four decisions
     - 4 x (16 + 256 + about 6)
     - 11.1 us
   * - Verify
     - 16 + 512 + about 6
     - 5.3 us
   * - Acquisition and lock count
     - 
     - 2.2 to 3.7 us (lock time less the steps above)
   * - Lock from reset (model bench)
     - 
     - 19.9 / 21.4 / 21.2 us at tt / slow / fast, against 40 us

Loop parameters
---------------

The oscillator has a 4 nH coil at Q 10, so its swing holds at the slow process at -40 C and
1.71 V, and its gain is about 155 MHz/V at vmid (vco bench, tt, band 7; 127 to 180 MHz/V over
bands and corners, rising about 1.5% a band). The pump reference is the bandgap voltage over a
res_high_po resistor of R1's kind, so Icp R1 holds within 1.3% over the corners, and the filter is
set for 800 kHz at tt from the measured gain and the oscillator's load on vctrl.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Reference
     - 100 MHz
   * - Oscillator
     - 2.5 to 2.625 GHz in 16 bands about 1.0% apart; a set band bit switches its capacitor out,
       so a higher code runs faster
   * - Kvco at vmid
     - 154.7 MHz/V at tt in band 7 (127 to 180 MHz/V over bands at tt, slow and fast)
   * - Pump
     - Icp = 100 uA each way, four cascoded halves of 50 uA
   * - PFD
     - Q and Q_N of every flip-flop buffered before any other load, so its edges do not move with
       the edge order (charge step at zero lead 0.04 to 0.25 fC); T_D 358 ps at tt (290 to
       497 ps over the corners); T_ped from a ramp read against half the supply by a
       comparator and ended in the drivers' first stage, 1.05 to 1.51 ns over the corners,
       spreading 1.40 like its R C part
   * - Filter
     - C1 320 pF, R1 5.67 kohm, C2 12 pF, R3 12 kohm, C3 0.1 pF plus about 0.7 pF of varactor
       load
   * - Divider
     - Two CML 2/3 cells, a converter and two CMOS cells, moduli 16 to 31 (16 + p), 23 to 29
       used; delay 740 ps at tt, within 2.6 ps over the moduli
   * - vmid
     - 0.825 V from a bandgap-style reference in the bias, within 19 mV over the mismatch run

Drawn blocks
------------

The PFD and the split pump are drawn in Magic by the scripts layout/pfd.tcl and layout/pump.tcl,
which place the kit's device generators and standard cells by hand and draw every wire, and
`make layout` builds their GDS. Both are clean in the kit's KLayout deck and in Magic's full rules
and match their schematics (signoff/pfd_pump.toml, in the CI run).

.. list-table::
   :header-rows: 1
   :widths: 15 25 25 35

   * - Cell
     - Area
     - Size
     - Floor plan
   * - pfd
     - 5685.7 um2
     - 124.0 x 45.9 um
     - Two rows of standard cells (flip-flops, each with its four buffer inverters after Q_N,
       the two reset gates between the U and D flip-flops, then the enable, idle and ped_end
       gates and the four driver chains, each at the same offset from its flip-flop), a channel
       between them, and the ramp, threshold divider and comparator on their own supply buses
       at the west end. The eight switch lines have one length, with a vss line on each side.
   * - pump
     - 22168.6 um2
     - 199.0 x 111.4 um
     - Mirror fingers in common-centroid order around their reference devices with dummies at
       the array ends, mirror-image steering pairs beside the driver ports on the west edge, a
       grounded column between the driver tracks and the drain channels, and the three 2 pF MIM
       capacitors (the dump node and the cascode gates ib and cp) over the empty stretches of
       the pfet row.

The pump runs from its extraction in every bench of the models configuration. The PFD does not
yet: on its extraction the nets that cross the channel to the analog part double T_D (743 ps at
tt) and stretch T_ped to about 1.6 ns at tt and 2.1 ns at slow, and the coupling between the U
and D sides brings back an edge-order step in conventional mode (model bench spur -32.9 dBc at
tt), so the models configuration still simulates the PFD's schematic
(doc/failures/pfd_layout_wiring.rst). On its own, the drawn PFD with the drawn pump meets the
static phase error limit at tt, 24.7 to 90.2 ps over the 10 mismatch samples (pfd_pump bench,
design run h_pfdlay_pp3_tt10 of 080766a), and fails it at the slow corner with mismatch samples.

.. image:: layout_pfd.png
.. image:: layout_pump.png
