.. ------------------------------------------------------------------------------
.. datasheet.rst    firstcascade datasheet, modes H and L
.. ------------------------------------------------------------------------------

=============================================================
firstcascade: second-order 1-1 cascaded delta-sigma modulator
=============================================================

1. Description
==============

firstcascade is a fully differential switched-capacitor second-order 1-1
cascaded (MASH) delta-sigma modulator for the biopotential channel of a
wearable patch chip. It is designed on IHP SG13G2 (sg13_lv MOS, cap_cmim
and rppd) for a 1.2 V supply. Two first-order stages with 1-bit quantizers
run at an oversampling ratio of 128, and the cancellation logic combines
their decisions into one 4-level code stream with second-order-shaped
quantization error.

One pin selects the speed:

- mode H: 2.048 MHz clock, 8 kHz signal band;
- mode L: 128 kHz clock, 500 Hz signal band, at about a fourteenth of the
  power.

Full scale is the differential reference, 0.6 V peak, so -6 dBFS is
212 mV rms. There is no trim, and every offset below is untrimmed.

The summary below gives the binding figures, worst over the four corners
of section 3, from the clean-clone CI run named in section 5.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - Limit
     - Worst
     - Source
   * - SNDR, mode H, -6 dBFS at 1 kHz, 8 kHz band
     - >= 78 dB
     - 84.70 dB
     - model
   * - SNDR, mode L, -6 dBFS at 100 Hz, 500 Hz band
     - >= 78 dB
     - 85.04 dB
     - model
   * - Dynamic range, mode H (stretch >= 86 dB)
     - 
     - 87.31 dB
     - model
   * - Input-referred noise, mode H, 10 Hz to 8 kHz, 70 C
     - <= 16 uV rms
     - 8.99 uV
     - extracted OTA1
   * - First-integrator settling error, full-scale step, mode H
     - <= 0.1 %
     - 0.0462 %
     - extracted
   * - OTA1 phase margin, integrating-phase load
     - >= 55 deg
     - 75.9 deg
     - extracted
   * - Power, mode H, typical
     - <= 500 uW
     - 271.3 uW
     - transistors
   * - Power, mode L, typical
     - <= 70 uW
     - 18.46 uW
     - transistors

1.1 Block diagram
-----------------

Stage 1 integrates the input less its DAC, and its comparator gives Y1.
Stage 2 integrates the first stage's quantization error E1, formed in
charge from V1 (sampled cross-coupled) and Y1 (reference rails swapped),
less its own DAC, and its comparator gives Y2. The cancellation logic
(fc_cancel) forms the output code from Y1 and Y2.

::

            VREFP VREFN VCM                    IREF   MODE_H
                 |                               |      |
   VINP  +-------v--------+   V1P/V1N   +--------v------v--+
   ----->| fc_integrator1 |------+----->|     fc_bias      |--> VBN VBP VBPC VBNC
   VINN  | fc_ota1+fc_sc1 |      |      +------------------+    (both OTAs)
   ----->|  Cs1 6 pF      |      |
         |  Ci1 24 pF     |      |  crossed  +----------------+  V2P/V2N
         +-------^--------+      +---------->| fc_integrator2 |---------+
                 | DP DN         |           | fc_ota2+fc_sc2 |         |
          +------+------+   +----v------+    +---^--------^---+   +-----v-----+
          | fc_dacdrive |<--| fc_compar-|--Y1---->| AP AN  | FP FN| fc_compar-|
          +-------------+   | ator      |   fc_dacdrive    +------| ator      |--Y2
                            +-----------+                 fc_dacdrive+--------+
   CLK --> fc_clockgen --> P1 P1D P2 P2D STROBE (and complements)
   Y1, Y2, CLK --> fc_cancel (rtl/fc_cancel.sv) --> code[2:0] (-3, -1, +1, +3)

The blocks are listed below with their main sizes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Function
   * - fc_bias
     - IREF mirror for both OTAs with cascode and CMFB bias voltages.
       MODE_H selects the mirror legs, and mode L runs at 1/16 of mode H's
       currents.
   * - fc_clockgen
     - Non-overlapping phases P1, P1D, P2, P2D with complements, and the
       comparator strobe, from CLK.
   * - fc_ota1, fc_sc1
     - Stage 1: gain-boosted folded-cascode OTA with switched-capacitor
       CMFB, bottom-plate transmission-gate switches, Cs1 = 6 pF and
       Ci1 = 24 pF a side (a1 = 0.25). Drawn and extracted.
   * - fc_ota2, fc_sc2
     - Stage 2: the same OTA scaled down, C2v = 400 fF, C2y = C2f = 100 fF,
       Ci2 = 500 fF a side, interstage gain c = 1.
   * - fc_comparator
     - StrongARM comparator with NAND SR latch, one per stage. RST sets the
       latch.
   * - fc_dacdrive
     - Reference select per DAC branch, gated by P2D.
   * - fc_cancel
     - Cancellation logic in SystemVerilog, synthesised in sg13g2_stdcell.

2. Pins
=======

The analog top is fc_modulator (``ip/fc_modulator.spice``). Its pins and
those of the logic are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Description
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - VINP, VINN
     - analog in
     - Differential input around VCM, 0.6 V peak differential at full scale
   * - VREFP, VREFN
     - analog in
     - References, VCM + 0.3 V and VCM - 0.3 V
   * - VCM
     - analog in
     - Common mode, 0.60 V
   * - IREF
     - analog in
     - Bias current, 5 uA sunk into the block
   * - CLK
     - digital in
     - 2.048 MHz (mode H) or 128 kHz (mode L), 50 % duty cycle
   * - MODE_H
     - digital in
     - High for mode H, low for mode L
   * - RST
     - digital in
     - High clears both integrators and sets both comparator latches
   * - Y1, Y2
     - digital out
     - Decisions of stages 1 and 2, CMOS levels
   * - rst_n
     - logic in
     - Active-low asynchronous reset of fc_cancel
   * - code[2:0]
     - logic out
     - Output code, two's complement, one of -3, -1, +1, +3

3. Operating conditions
=======================

The block is specified over the conditions below. The four corners of the
performance tables combine them as shown in the second table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - VCM
     -
     - 0.60
     -
     - V
   * - VREFP - VCM, VCM - VREFN
     -
     - 0.30
     -
     - V
   * - IREF
     -
     - 5
     -
     - uA
   * - CLK, mode H
     -
     - 2.048
     -
     - MHz
   * - CLK, mode L
     -
     - 128
     -
     - kHz
   * - CLK duty cycle
     -
     - 50
     -
     - %

The corners are those of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - MOS
     - VDD, V
     - Temp, C
     - Resistors, capacitors
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.08
     - 0
     - worst case
   * - ss_hot
     - slow
     - 1.08
     - 70
     - worst case
   * - ff_cold
     - fast
     - 1.32
     - 0
     - best case

4. Operation
============

4.1 Transfer function
---------------------

In units of full scale, with Y1 and Y2 = +-1, stage 1 gives
Y1 = z^-1 X + (1 - z^-1) E1. Stage 2 integrates c E1 and gives
Y2 = z^-1 c E1 + (1 - z^-1) E2. With c = 1 the logic forms::

    code[n] = Y1[n-1] - Y2[n] + Y2[n-1]
            = X[n-2] - (1 - z^-1)^2 E2

A mismatch between stage 2's weight on V1 (c_v) and its weight on Y2
leaves part of E1 in the output, first-order shaped, and a finite gain of
OTA1 leaves an unshaped floor of E1. Both are shown in section 6.

4.2 Clock phases
----------------

CLK high starts P1, in which Cs1 samples the input and C2v samples V1. The
top plates open on P1 and the bottom plates on P1D. CLK low starts P2, in
which both integrators take their charge. The comparators strobe when P1
falls, and their decisions are valid before P2D rises, because P2D gates
the reference switches. The logic samples Y1 and Y2 on the next rising
CLK edge, and the code formed there holds until the following rising edge.
The clock timing is given in section 5.7.

4.3 Reset and mode change
-------------------------

RST must be held high for 64 clocks after power-up and after every change
of MODE_H. During that time both integrators and both comparator latches
stay cleared, but 64 clocks after a 10 us ramp of the supply, references
and bias the switched-capacitor CMFB leaves the OTA output common mode up
to 36.8 mV from VCM (the startup row of section 5), which misses the 30 mV
startup row at every corner. A faster supply ramp was not run, so no
figure is given for it. MODE_H should be changed with RST high and CLK
low, and the new clock should start after it.

The whole modulator was run on transistors through mode H, mode L and mode
H again (``make mode_change``, one ngspice run at tt of the circuits of
commit 8d6c535, schematic with the drawn first integrator from its
extraction). That is the Cs1 = 3 pF circuit, and the run was not repeated
at the present Cs1 = 6 pF. Each leg held RST for 64 clocks and converted a
DC input of +0.2993 FS. The table below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 10 12 16 18 18 26

   * - Leg
     - Mode
     - Clock period
     - OTA1 common mode
     - OTA2 common mode
     - Weighted mean of 64 codes
   * - 0, after power-up
     - H
     - 0.488 us
     - -16.4 mV
     - -10.7 mV
     - 0.29546 FS
   * - 1, after the change
     - L
     - 7.813 us
     - -13.3 mV
     - -16.1 mV
     - 0.29546 FS
   * - 2, after the change back
     - H
     - 0.488 us
     - -16.4 mV
     - -10.8 mV
     - 0.29546 FS

Every leg gave the same 64 codes, and the return to mode H reproduced the
first leg's common mode within 0.04 mV, so no state of mode L is carried
over. The error of -0.39 % FS of a 64-code window is inside the 2.5 % of
the DC rows.

4.4 Overload
------------

The input must stay within full scale. Section 6.3 gives the SNDR up to and
beyond 0 dBFS and the number of clocks that the modulator takes to recover
from an overload.

5. Performance
==============

The tables of this section are written by ``make datasheet`` from the
sign-off run that their first sentence names, and each table says where its
figures come from. Every bench that holds OTA1 or the first integrator's
switched-capacitor network simulates them from the extraction of the drawn
layout, with parallel fingers merged. Every other block is simulated from
its hand-written netlist. The whole modulator runs on transistors in mode
H at every corner and in mode L at tt, and the SNDR and dynamic range of
both modes come from the real-number model at every corner.

.. include:: datasheet_tables.rst

6. Characteristic curves
========================

Every curve in this section comes from the real-number model, with the
parameters that the model bench writes from ngspice runs of the blocks (the
drawn first integrator from its extraction, every other block from its
schematic). They were made by ``make sweeps`` on the tree of commit
7d4128a, at Cs1 = 3 pF, and they were not rerun at the present Cs1 =
6 pF: the curves and the tables of 6.1 to 6.5 are of the Cs1 = 3 pF
circuit, and section 5 gives the present circuit's figures. Each SNDR is
taken from 16 x 16384 clocks, a sinc^3 decimation by 16 and a 16384-point
Blackman-Harris FFT. The full tables, and the
comparison with the budget of the architecture, are in the firstcascade
model sweeps document.

6.1 Spectra at the worst corner
-------------------------------

The worst SNDR of the four corners is at ss_hot in both modes. The spectra
below are of a -6 dBFS tone with the circuit noise on, at ss_hot, of the
Cs1 = 3 pF circuit. Mode H reads 82.6 dB and mode L 81.6 dB there, where
section 5 reads 84.70 and 85.04 dB for the present circuit at ss_hot.

.. figure:: sweep_ss_hot_h.png
   :width: 640px

   Mode H, 1 kHz at -6 dBFS, ss_hot, model with noise (``make sweeps``,
   commit 7d4128a).

.. figure:: sweep_ss_hot_l.png
   :width: 640px

   Mode L, 100 Hz at -6 dBFS, ss_hot, model with noise (``make sweeps``,
   commit 7d4128a).

6.2 SNDR against input level
----------------------------

The SNDR rises with the input level up to its peak at -0.5 dBFS in both
modes. Up to 0 dBFS no integrator output reaches its limit. Just above
full scale the tone's peaks exceed stage 1's DAC level, E1 leaves +-1, and
stage 2 runs into its limit first, so the SNDR collapses. The table below
gives the figures at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 28 18 22 16

   * - Mode
     - Peak SNDR
     - SNDR at 0 dBFS
     - SNDR at +0.1 dBFS
     - Dynamic range
   * - H
     - 88.7 dB at -0.5 dBFS
     - 88.4 dB
     - 63.2 dB
     - 87.8 dB
   * - L
     - 86.4 dB at -0.5 dBFS
     - 86.1 dB
     - 71.1 dB
     - 87.0 dB

.. figure:: sweep_level.png
   :width: 640px

   SNDR against input level, both modes, tt, model with noise
   (``make sweeps``, commit 7d4128a).

6.3 Overload and recovery
-------------------------

An input held beyond full scale drives both integrators to their output
limits. After the input returns to zero, the modulator is back within the
swing of a -6 dBFS run after 9 clocks in mode H and 15 clocks in mode L.
The drives that were run are DC inputs of +-1.2 FS for 1024 clocks and a
+3 dBFS tone, each from reset and without noise, at tt. With comparator 1
offset by 30 mV, the three-sigma figure of its budget, the first clocks at
a limit appear at 0 dBFS.

.. figure:: sweep_recovery.png
   :width: 640px

   V1 and V2 after a DC overload of +1.2 FS is removed, mode H, tt, model
   without noise (``make sweeps``, commit 7d4128a).

6.4 Finite gain of OTA1
-----------------------

A finite gain A1 of OTA1 leaks E1 into the output as a flat, unshaped
in-band floor at mu = (Cs1 + Ctop)/(Ci1 A1) of E1, where Ctop is the
top-plate parasitic that P1 resets with Cs1. The sweep below was made at
Cs1 = 3 pF with the earlier leak (Cs1 + Cp1)/(Ci1 A1), which the summing
node's never-reset charge does not cause, so it overstates the leak about
1.5 times, and it was not run again. It scales
OTA1's whole gain table so that its mid-scale gain takes each value. At
50 dB the SNDR falls below the 78 dB limit of mode H. At 60 dB it costs
1.2 dB, and from 70 dB up the SNDR with noise stays within 0.5 dB of the
design's own. OTA1's worst gain over its swing in the present circuit is
72.6 to 84.8 dB over the corners (``gain_ota1``, section 5).

.. figure:: sweep_gain.png
   :width: 640px

   SNDR against OTA1's mid-scale gain, mode H, -6 dBFS, tt, model
   (``make sweeps``, commit 7d4128a).

.. figure:: sweep_gain_spectrum.png
   :width: 640px

   Noise-free spectra at A1 = 40 dB and at the gain as designed, mode H,
   tt. The floor that A1 = 40 dB adds is flat in the band (``make
   sweeps``, commit 7d4128a).

6.5 Error of the E1 weight
--------------------------

An error of stage 2's weight on V1 against its weight on Y2 (c_v, the E1
weight) leaks E1 first-order shaped, rising 20 dB a decade. The sweep
below scales stage 2's V1 coefficient, so that 1 - c_v runs from -1.3 %
to +2.7 %. c_v as designed at tt is 0.9931. With noise, an error of 2.7 %
costs 1.1 dB.

.. figure:: sweep_mismatch.png
   :width: 640px

   SNDR against the error of the E1 weight, mode H, -6 dBFS, tt, model
   (``make sweeps``, commit 7d4128a).

.. figure:: sweep_mismatch_spectrum.png
   :width: 640px

   Noise-free spectra with c_v = 1 and with 1 - c_v = 2.7 %, mode H, tt.
   The leakage rises 20 dB a decade (``make sweeps``, commit 7d4128a).

7. Layout of the first integrator
=================================

The first integrator (OTA1 and the stage-1 network) is drawn by
``layout/fc_integrator1.py`` and is clean in DRC and LVS, with the verdict
SIGNOFF PASS of ``signoff/integrator1.toml`` in the clean-clone CI run of
commit 2fe4569. The cell measures 809.8 um by 361.1 um (0.292 mm2), OTA1
taking the lower strip and the network with its capacitor array the upper
part. Its capacitor array holds the 40 units of Cs1 and Ci1 of both
halves in a common-centroid pattern with a ring of 32 dummies. The
picture below is made from the GDS by ``layout/layout_png.py``. The floorplan and the device table are in the
first integrator's layout document.

.. image:: fc_integrator1_layout.png
   :width: 100%

8. Sign-off status
==================

In the clean-clone CI run of commit 2fe4569, ``signoff/integrator1.toml``
ended SIGNOFF PASS, and ``signoff/firstcascade.toml`` ended SIGNOFF FAIL
with 52 of 55 rows met and the three planted faults caught. Three rows are
missed since the OTA repair: the locked start-up row (34.4 to 36.8 mV
against 30 mV at every corner), the model's DAC-step agreement at ss_cold
(0.708 % against 0.5 %), and the offset step at ss_cold and ss_hot (0.789
and 0.636 against 0.98 to 1.02). The first two stood on the pending list
in that run, and the third was added after it, so the same tree now ends
SIGNOFF OPEN. The causes are not traced (firstcascade failures, 6.11 and
6.12). The SNDR stretch row (84 dB) and the dynamic-range stretch row
(86 dB) are met at every corner, with 84.70 dB at ss_hot and 87.31 dB at
ss_cold (model).
