.. ------------------------------------------------------------------------------
.. mode_change.rst    whole modulator through a mode change
.. ------------------------------------------------------------------------------

===========================
firstcascade mode change
===========================

1. Sequence
===========

The whole modulator runs on transistors with fc_cancel in the loop through
d_cosim, at a DC input of +0.3 FS, through three legs. Each leg holds RST
for 64 clocks and then converts 64 codes. At the end of a leg RST rises and
MODE_H moves while CLK is low, and the next leg's clock starts 1 us later.
The supply, references, bias current and input ramp up from zero over 5 us
with RST high before the first leg, as in the whole-modulator benches. The
table below gives the legs.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 60

   * - Leg
     - Mode
     - Clock
     - Start
   * - 0
     - H
     - 2.048 MHz
     - after power-up
   * - 1
     - L
     - 128 kHz
     - MODE_H low with RST high
   * - 2
     - H
     - 2.048 MHz
     - MODE_H high with RST high

The common mode of each OTA is read late in P1 of the last reset clock of
each leg, as the startup row reads it. The DC figure is the triangle-weighted
mean of the 64 codes that follow the first rising CLK edge after RST falls.
The bench checks that each leg ran in its mode at its clock period.

2. Results
==========

The figures below come from one ngspice run on the schematic at tt
(1.2 V, 27 C), with the circuits and benches of commit fa02e16, before the
OTAs were gain-boosted and before the first integrator was drawn:

.. code-block:: sh

   make mode_change

The run completed all 387 clocks. It took 29.9 CPU minutes by ngspice's own
count (1795 s) on an 8-core machine shared with other runs. The input was
+0.29934 FS as measured at the pins. The table below gives the figures of
each leg.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 16 16 14 14

   * - Leg
     - MODE_H
     - Clock period
     - OTA1 common mode
     - OTA2 common mode
     - Weighted mean
     - Error
   * - 0
     - 1.2 V
     - 0.488 us
     - -8.5 mV
     - -9.1 mV
     - 0.29735 FS
     - -0.20 % FS
   * - 1
     - 0 V
     - 7.813 us
     - -12.2 mV
     - -16.1 mV
     - 0.29735 FS
     - -0.20 % FS
   * - 2
     - 1.2 V
     - 0.488 us
     - -8.5 mV
     - -9.1 mV
     - 0.29735 FS
     - -0.20 % FS

3. Findings
===========

After each change the common mode of both OTAs is within the 30 mV of the
startup row by the end of the 64 reset clocks, and the modulator converts
again. Every leg gives the same 64 codes (plain mean 18/64 = 0.28125 FS),
because each starts from the same reset state on the same DC input. The
error of -0.20 % is larger than the 0.046 % of mod_h, as a 64-code window
gives, and well inside the 2.5 % of the DC rows. The return to mode H reproduces the
common mode of the first leg within 0.02 mV, so no state of mode L is
carried over.
