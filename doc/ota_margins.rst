.. ------------------------------------------------------------------------------
.. ota_margins.rst    OTA stability in both phases and headroom
.. ------------------------------------------------------------------------------

=============================
firstcascade OTA margins
=============================

1. Design
=========

Both OTAs are folded cascodes with an NMOS input pair, and OTA1 is six
units of fc_ota2 in its tail, pair, folding sources, PMOS cascodes and
sinks, so both share the bias voltages of fc_bias. Each OTA must be stable
with the load of either clock phase. In P2 the input capacitors hang from
the summing nodes. In P1 they leave them, so the feedback factor rises
towards one, the load falls to the next stage's sampling capacitor and the
CMFB capacitors, and the loop crosses over two to three times higher, close
to the second pole at the folding nodes.

Two MIM capacitors across each OTA's outputs, one each way round, load the
differential loop and leave the common-mode loop alone. The folding sources
carry 1.2 times the tail current, so a fully steered pair still leaves
current in its cascode, and their higher current also raises the folding
nodes' pole. The tail has no cascode, because the pair at VCM leaves it
only about 0.3 V, and it runs with the sinks at 1 uA/um. The VBPC stack of
fc_bias adds a long PMOS in mode L, shorted in mode H, because the folding
sources' Vdsat stays above 0.1 V in weak inversion while the stack's triode
drop follows the current down to 1/16.

The table below lists the changed devices and currents.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - fc_ota1
     - fc_ota2
   * - Tail (XMT1), no cascode
     - 72 uA, 72 um by 4 um
     - 12 uA, 12 um by 4 um
   * - Folding sources (XMFP1, XMFN1)
     - 86.4 uA, 1382.4 um by 2 um
     - 14.4 uA, 230.4 um by 2 um
   * - Degeneration (XRFP1, XRFN1)
     - rppd 7.2 um by 8 um, 25 mV
     - rppd 1.2 um by 8 um, 25 mV
   * - Sinks (XMSP1, XMSN1)
     - 50.4 uA, 50.4 um by 4 um
     - 8.4 uA, 8.4 um by 4 um
   * - NMOS cascodes (XMKP1, XMKN1)
     - 192 um by 2 um
     - 24 um by 2 um
   * - Boosters (XMBP1, XMBN1)
     - 7 um by 4 um
     - none
   * - VIC diode (XMD1)
     - 0.3 um by 0.3 um
     - none
   * - Compensation (XCCP1, XCCN1)
     - 2 x 0.6 pF
     - 2 x 63 fF

In fc_bias the sink replica XMN2 is 5 um wide (1 uA/um), the PMOS cascode
replicas follow the cascodes' 8.4 uA a unit, the VBNC triode device XMN4T is
1 um wide, and XMP3L (1 um by 4 um) with its switch XMP3S is added to the
VBPC stack.

2. Results
==========

Every figure below was simulated with the circuits and benches of commit
4f4d113. Later commits change no circuit. The headroom bench lost its
output nodesets (the same figures at all four corners on a rerun) and the
AC benches wrap their margins into -180 to 180 degrees (the same figures at
tt on a rerun). OTA1 is simulated from its extracted layout (``make layout
extract``, parallel fingers merged) and every other block from its
schematic. The figures come from ``signoff sim`` runs of the benches named,
on the signoff/firstcascade.toml configuration.

The phase margins of the differential loop are given below in degrees, from
ota1_ac and ota2_ac. The limit is 55 degrees.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Loop
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - OTA1, P2, mode H (pm_ota1)
     - 77.8
     - 78.4
     - 79.4
     - 75.9
   * - OTA1, P2, mode L (pm_ota1_l)
     - 81.4
     - 82.0
     - 82.4
     - 80.1
   * - OTA1, P1, mode H (pm_ota1_p1)
     - 59.7
     - 60.2
     - 62.8
     - 56.6
   * - OTA1, P1, mode L (pm_ota1_p1)
     - 69.7
     - 70.8
     - 71.6
     - 67.6
   * - OTA2, P2, mode H (pm_ota2)
     - 76.8
     - 77.2
     - 78.8
     - 74.8
   * - OTA2, P2, mode L (pm_ota2_l)
     - 80.9
     - 81.5
     - 82.1
     - 79.5
   * - OTA2, P1, mode H (pm_ota2_p1)
     - 62.8
     - 63.1
     - 65.9
     - 59.9
   * - OTA2, P1, mode L (pm_ota2_p1)
     - 70.4
     - 71.3
     - 72.3
     - 68.4

The common-mode loops keep at least 82.9 degrees (OTA1) and 73.7 degrees
(OTA2) in P1 and 91.8 and 84.4 degrees in P2, against a limit of 45. OTA1's
P2 crossover in mode H is 13.5 MHz at tt and 10.7 MHz at ss_hot, and its P1
crossover 29.7 MHz at tt and 34.9 MHz at ff_cold.

The DC gains, worst of VCM and +-0.15 V a side, are given below in dB.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain_ota1, mode H (70 dB)
     - 81.6
     - 77.6
     - 72.6
     - 84.8
   * - gain_ota1_l, mode L (70 dB)
     - 94.6
     - 95.8
     - 85.8
     - 95.2
   * - gain_ota2, mode H (50 dB)
     - 64.3
     - 63.7
     - 60.9
     - 66.2

The headroom row (ota_headroom) is the least Vds - Vdsat of every MOS
device of both OTAs, with the outputs held at VCM and at +-0.15 V a side.
Vds and Vdsat are the PSP model's own vds and vdss. The table below gives
it in mV with the device that sets it. The limit is 0 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 20 22

   * - Corner
     - Mode H
     - Worst device
     - Mode L
     - Worst device
   * - tt
     - 13.3
     - OTA1 XMFN1
     - 14.0
     - OTA2 XMSP1
   * - ss_cold
     - 11.5
     - OTA1 XMFN1
     - 17.4
     - OTA2 XMSN1
   * - ss_hot
     - 10.2
     - OTA1 XMFN1
     - 7.0
     - OTA1 XMSP1
   * - ff_cold
     - 15.6
     - OTA1 XMFN1
     - 12.7
     - OTA2 XMSN1

The first integrator's settling error (int1_settle, limit 0.1 %) is
0.0011 % at tt, 0.060 % at ss_hot and 0.0022 % at ff_cold in the run of
``signoff run signoff/integrator1.toml``, which ended SIGNOFF PASS with DRC,
LVS and extraction of the drawn integrator. The noise estimate (noise_h,
limit 16 uV) is 9.91 uV at tt.

3. Not run
==========

The whole-modulator benches (mod_h, mod_l, startup) and the model were not
run, so power_h, power_l and the SNDR rows have no figure from these
circuits. An operating point of fc_bias with one OTA1 and one OTA2 on their
schematics at tt draws 38.4 uW more in mode H and 2.3 uW more in mode L than
at commit 04fbe0e. Added to the figures of the CI run of 93d478f
(231.7 uW and 16.1 uW), this puts power_h near 270 uW and power_l near
18 uW, against 500 uW and 70 uW. int1_settle and noise_h were not run at ss_cold, nor
noise_h at the other corners.
