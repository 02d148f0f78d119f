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
     - Lane clocks at 1.25 to 1.3125 GHz, each driving four lanes of 100 ohm and 150 fF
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

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Field
     - Bits
     - Use
   * - int_word
     - 5
     - Integer part of N. 24 to 27 are valid; others raise cal_fail and leave the loop open.
   * - frac_word
     - 16
     - Fractional part of N in units of 2^-16 (a 1.526 kHz step at the oscillator)
   * - band_override
     - 1 + 4
     - Enable and band code. The search is skipped but the verify count still runs.
   * - ped_en
     - 1
     - Pedestal mode. Low gives the conventional PFD for measurement.
   * - lane_en
     - 1
     - Lane clocks run when lane_en is set, the loop is locked and the reference is present.

Loop parameters
---------------

The oscillator's gain came out near 157 MHz/V at vmid in the schematic (vco bench, tt, band 7),
against a first cut of 66 MHz/V, because each band must reach a band error plus the oscillator's
fixed-band drift both ways from vmid. The pump was halved to keep the product of gain and pump
current near that of the first cut, and the filter was recomputed from the measured gain and the varactor
load on vctrl.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Reference
     - 100 MHz
   * - Oscillator
     - 2.5 to 2.625 GHz in 16 bands about 1.3% apart; a set band bit switches its capacitor out,
       so a higher code runs faster
   * - Kvco at vmid
     - about 157 MHz/V at tt (136 to 191 MHz/V over bands at tt, slow and fast)
   * - Pump
     - Icp = 100 uA each way, four cascoded halves of 50 uA
   * - Filter
     - C1 375 pF, R1 4.84 kohm, C2 14.6 pF, R3 22 kohm, C3 0.1 pF plus about 1.4 pF of varactor
       load
   * - Divider
     - Moduli 16 to 31 (16 + p), 23 to 29 used; p takes effect two output cycles after it changes
   * - vmid
     - 0.825 V from a bandgap-style reference in the bias
