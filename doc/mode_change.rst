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

The figures below come from one ngspice run at tt (1.2 V, 27 C), with the
circuits and benches of commit 8d6c535: the gain-boosted OTAs, the drawn
first integrator from its extraction with parallel fingers merged, every
other block from its SPICE netlist, and the breakpoint grid after each CLK
edge at reltol=1e-3 (firstcascade failures, 2.11):

.. code-block:: sh

   make mode_change

The run completed all 387 clocks. ngspice's own count gives 1147 s of
analysis, which is wall time, on an 8-core machine shared with a
``.ci/run`` and the crossings; its CPU time was not read. The input was
+0.29933 FS as measured at the pins. The table below gives the figures of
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
     - -16.4 mV
     - -10.7 mV
     - 0.29546 FS
     - -0.39 % FS
   * - 1
     - 0 V
     - 7.813 us
     - -13.3 mV
     - -16.1 mV
     - 0.29546 FS
     - -0.39 % FS
   * - 2
     - 1.2 V
     - 0.488 us
     - -16.4 mV
     - -10.8 mV
     - 0.29546 FS
     - -0.39 % FS

3. Findings
===========

After each change the common mode of both OTAs is within the 30 mV of the
startup row by the end of the 64 reset clocks, and the modulator converts
again. Every leg gives the same 64 codes (plain mean 16/64 = 0.25 FS),
because each starts from the same reset state on the same DC input. The
error of -0.39 % is larger than that of mod_h, as a 64-code window gives,
and well inside the 2.5 % of the DC rows. The return to mode H reproduces
the common mode of the first leg within 0.04 mV, so no state of mode L is
carried over.
