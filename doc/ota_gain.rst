.. ------------------------------------------------------------------------------
.. ota_gain.rst    DC gain of OTA1 and OTA2, design and attempts
.. ------------------------------------------------------------------------------

========================
firstcascade OTA gain
========================

1. Design
=========

fc_ota1 is a folded cascode with an NMOS input pair at VCM, PMOS folding
sources and cascodes, and NMOS cascodes over CMFB-driven sinks. Its DC gain
must reach 70 dB over +-0.15 V a side at every corner, because a finite-gain
first integrator leaks first-order quantization error that the cancellation
logic does not remove. Three changes bring it there, and the port lists of
fc_ota1 and fc_ota2 are unchanged.

Each NMOS cascode is regulated by a one-transistor booster. The booster's
gate is on the sink node and its drain drives the cascode gate, so the sink
node is held at the booster's Vgs (0.24 to 0.31 V) and the output resistance
of the NMOS side rises by the booster gain of about 40.

The input pair is cascoded. The cascode gate VIC is a diode on the tail node,
so it follows the input common mode and gives the pair 0.14 to 0.17 V of Vds.
The folding node then sees only the degenerated folding source.

At ss_hot and 1.08 V the folding source, its degeneration and the PMOS
cascode above a 0.75 V output share about 0.31 V. The PMOS devices of both
OTAs and their replicas in fc_bias are four times their first-cut width, the
degeneration is 25 mV, and the triode device of the VBPC stack gives the
folding source about 35 mV above its Vdsat at ss_hot, so the cascode keeps
the rest. fc_ota2 is one unit of each shared device, so its PMOS devices
scale with fc_ota1's.

The table below lists the devices of fc_ota1 that were added or resized.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Device
     - Size
     - Function
   * - XMICP1, XMICN1
     - 96/1 um, 12 fingers
     - input-pair cascodes, gate on VIC
   * - XMD1
     - 0.5/0.5 um
     - VIC diode from the tail node
   * - XMDP1, XMDN1
     - 16/2 um, 4 fingers
     - 1 uA each into VIC, from SRCP and SRCN
   * - XMBP1, XMBN1
     - 6/4 um
     - boosters of the NMOS cascodes
   * - XMLP1, XMLN1
     - 32/2 um, 4 fingers
     - 2 uA booster loads, from SRCP and SRCN
   * - XMFP1, XMFN1
     - 1152/2 um, 96 fingers (was 288/2 um)
     - folding sources
   * - XMCP1, XMCN1
     - 768/1 um, 96 fingers (was 192/1 um)
     - PMOS cascodes
   * - XRFP1, XRFN1
     - 6/8 um rppd, 0.35 kohm (was 6/16 um)
     - 25 mV of degeneration

fc_ota1 grows from 14 to 23 instances. The boosters, the VIC branch and the
booster loads add about 6 uA to its supply current in mode H (8 uW at tt). The
booster and VIC currents hang from the degenerated sources, so they fall to
1/16 in mode L with the rest of the OTA.

2. Results
==========

The figures below come from ``signoff sim signoff/firstcascade.toml BENCH
--corner tt,ss_cold,ss_hot,ff_cold`` on the schematic (hand-written SPICE with
junction areas and estimated wire loads, no layout). noise_h runs at 70 C at
every corner. power_h was not run, because it needs the whole-modulator
transient.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain_ota1 (ota1_ac.dc_gain_db)
     - >= 70 dB
     - 86.5
     - 81.8
     - 72.7
     - 89.2
   * - pm_ota1 (ota1_ac.pm_deg)
     - >= 55 deg
     - 63.0
     - 63.5
     - 65.7
     - 60.2
   * - pm_ota1_l (ota1_ac.pm_deg, modeh=0)
     - >= 55 deg
     - 76.2
     - 76.6
     - 77.3
     - 75.0
   * - cm_pm_ota1 (ota1_ac.cm_pm_deg)
     - >= 45 deg
     - 92.2
     - 94.5
     - 94.7
     - 91.6
   * - gain_ota2 (ota2_ac.dc_gain_db)
     - >= 50 dB
     - 66.4
     - 66.0
     - 61.4
     - 68.0
   * - pm_ota2 (ota2_ac.pm_deg)
     - >= 55 deg
     - 70.6
     - 70.8
     - 73.0
     - 68.3
   * - cm_pm_ota2 (ota2_ac.cm_pm_deg)
     - >= 45 deg
     - 86.0
     - 87.4
     - 88.1
     - 85.6
   * - settle_h (int1_settle.settle_pct)
     - <= 0.1 %
     - 0.00064
     - 0.00020
     - 0.00030
     - 0.00066
   * - noise_h (noise_h.noise_uv, 70 C)
     - <= 16 uV
     - 12.63
     - 12.40
     - 12.40
     - 13.17
   * - startup (startup.cm_error_mv)
     - <= 30 mV
     - 10.9
     - 14.2
     - 11.1
     - 13.1

Mode L gain of OTA1 (ota1_ac with modeh=0) is 83.3, 81.9, 77.6 and 84.3 dB
at tt, ss_cold, ss_hot and ff_cold. Note that ota1_ac feeds four copies of
OTA1 through one 50 ohm supply resistor, so the OTAs see 1.050 V at ss_hot
where the modulator's supply pin sits near 1.07 V. The gain at ss_hot is
limited by the PMOS cascode at the top of the swing, which is why that
corner has the least margin.

3. Attempts
===========

Every variant simulated on the way is listed below, in order. Gains are
ota1_ac.dc_gain_db in dB and PM is the lowest mode H phase margin of the
corners run, from ``signoff sim`` on the schematic. A dash marks a corner
that was not run. Each attempt keeps the changes of the one it names, and
``failures 1.9`` names that entry of the firstcascade failures notes.

.. list-table::
   :header-rows: 1
   :widths: 5 43 8 8 8 8 7 13

   * - No.
     - Change
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - PM
     - Other rows
   * - 0
     - first cut
     - 63.1
     - 56.1
     - 48.3
     - 65.8
     - 71.5
     - noise 12.7 uV
   * - 1
     - 0 + boosters on the NMOS cascodes, loads from VDD
     - \-
     - \-
     - 49.5
     - \-
     - 76.2
     -
   * - 2
     - 1 + PMOS cascodes three times as wide, replicas unchanged
     - \-
     - \-
     - 45.1
     - \-
     - 72.9
     - failures 1.9
   * - 3
     - 1 + input-pair cascodes, VIC from a diode on the tail
     - \-
     - \-
     - 57.2
     - \-
     - 73.1
     - 72.8 dB at VCM
   * - 4
     - 3 + degeneration 25 mV
     - \-
     - \-
     - 58.9
     - \-
     - 73.9
     -
   * - 5
     - 3 + degeneration about 2 mV
     - \-
     - \-
     - 60.3
     - \-
     - 75.0
     -
   * - 6
     - 3 + every PMOS of both OTAs and their replicas twice as wide
     - 81.0
     - 73.8
     - 61.1
     - 84.9
     - 65.6
     - noise 12.5 uV at ss_hot, failures 1.11
   * - 7
     - 6 + booster loads and VIC feed from SRCP and SRCN
     - \-
     - \-
     - 63.3
     - \-
     - 69.5
     -
   * - 8
     - 7 with boosters 6/4 um and XMD1 0.5/0.5 um
     - 82.5
     - 75.0
     - 63.3
     - 86.3
     - 64.3
     - settle_h at most 0.0011 %, noise 12.2 uV at ss_hot
   * - 9
     - 8 + degeneration 25 mV
     - \-
     - \-
     - 67.6
     - \-
     - 69.6
     - noise 12.7 uV
   * - 10
     - 8 + degeneration 12.5 mV
     - \-
     - \-
     - 69.0
     - \-
     - 69.9
     - noise 13.2 uV
   * - 11
     - 9 + PMOS four times as wide, bias devices widened as one finger
     - \-
     - \-
     - 68.0
     - \-
     - 70.4
     - noise 16.3 uV, failures 1.10
   * - 12
     - 9 + VBPC triode device 5 um, then 6 um
     - \-
     - \-
     - 68.0, 67.4
     - \-
     - 69.3
     -
   * - 13
     - 9 + degeneration about 2 mV
     - \-
     - \-
     - 69.4
     - \-
     - 70.2
     - noise 13.9 uV
   * - 14
     - 9 + PMOS cascodes and their replicas 0.5 um long
     - \-
     - \-
     - 67.0
     - \-
     - 77.8
     -
   * - 15
     - 9 + folding sources and replicas 4 um long, bias devices widened as
       one finger
     - \-
     - \-
     - 82.3
     - \-
     - 64.9
     - wrong bias, failures 1.10
   * - 16
     - 9 with bias devices widened by fingers
     - \-
     - \-
     - 67.4
     - \-
     - 69.3
     -
   * - 17
     - 16 + folding sources and replicas 4 um long
     - \-
     - \-
     - 68.0
     - \-
     - 64.2
     -
   * - 18
     - 16 with every PMOS and the VBPC triode device four times the first cut
     - 77.9
     - 74.0
     - 70.5
     - 80.8
     - 59.6
     - noise 12.4 uV at ss_hot
   * - 19
     - 18 with five times the first cut
     - 77.9
     - 74.2
     - 71.0
     - 80.7
     - 58.1
     - noise 12.2 uV at ss_hot
   * - 20
     - 18 with the VBPC triode device at its first-cut width
     - \-
     - \-
     - 61.1
     - \-
     - \-
     -
   * - 21
     - 18 with the VBPC triode device at three times its first-cut width
     - 82.3
     - 78.4
     - 73.1
     - 85.2
     - 60.0
     -
   * - 22
     - 18 with the VBPC triode device at twice its first-cut width (kept)
     - 86.5
     - 81.8
     - 72.7
     - 89.2
     - 60.2
     - section 2
   * - 23
     - 22 with PMOS three times the first cut
     - 83.5
     - 78.9
     - 71.3
     - 86.4
     - 62.1
     -
   * - 24
     - 23 with the VBPC triode device at 1.5 times its first-cut width
     - 85.8
     - 79.8
     - 68.3
     - 88.7
     - 62.1
     -
   * - 25
     - 23 with the VBPC triode device at 2.5 times its first-cut width
     - 81.0
     - 76.7
     - 71.1
     - 84.1
     - 61.9
     -
   * - 26
     - 23 with the VBPC triode device at three times its first-cut width
     - 77.9
     - 73.7
     - 69.6
     - 80.9
     - 61.6
     -
   * - 27
     - 22 without the input-pair cascodes
     - 79.2
     - \-
     - 63.7
     - \-
     - 65.2
     -
   * - 28
     - 22 without the boosters
     - 66.9
     - \-
     - 62.5
     - \-
     - 63.0
     -

The degeneration and the PMOS width were also swept at ss_hot with the VBPC
triode device scaled with the PMOS devices. The table below gives the gain
in dB and the noise_h figure in uV for each pair.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - PMOS width
     - 50 mV
     - 25 mV
     - 12.5 mV (about 2 mV for the third figure)
   * - 2 times
     - \-
     - 67.4, 12.70
     - 68.0, 13.19; 67.8, 13.90
   * - 3 times
     - 67.5, 11.98
     - 69.6, 12.51
     - 69.6, 12.99; 68.8, 13.71
   * - 4 times
     - 69.0, 11.85
     - 70.5, 12.36
     - \-
   * - 5 times
     - \-
     - 71.0, 12.25
     - \-

OTA2 needed no change of its own. With the shared PMOS unit of attempt 6 its
gain was 63.8, 62.5, 55.6 and 65.5 dB at tt, ss_cold, ss_hot and ff_cold, and
with the kept design (attempt 22) it is as in section 2.
