.. ------------------------------------------------------------------------------
.. crossings.rst    block benches at the crossings of the ranges
.. ------------------------------------------------------------------------------

========================
firstcascade crossings
========================

1. Corners
==========

The sign-off corners pair slow transistors with slow passives at 1.08 V and
fast transistors with fast passives at 1.32 V. The block benches are also
run at the crossings of the specification's ranges (supply 1.08 V to
1.32 V, 0 C to 70 C) and with the passives crossed against the transistors.
These corners are added to the sign-off configuration by
``signoff/crossings/crossings.toml``, which CI does not run. The table below
lists them.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - x_ss_cold
     - ss
     - 1.08 V
     - 0 C
     - typical
   * - x_ff_hot
     - ff
     - 1.08 V
     - 70 C
     - typical
   * - x_fs_hot
     - fs
     - 1.08 V
     - 70 C
     - typical
   * - x_ss_bcs
     - ss
     - 1.08 V
     - 70 C
     - bcs
   * - x_ff_wcs
     - ff
     - 1.32 V
     - 0 C
     - wcs

2. Results
==========

Every figure below comes from ngspice with the circuits and benches of
commit 8d6c535: the drawn first integrator (fc_integrator1, with fc_ota1
and fc_sc1) from its extraction with parallel fingers merged, as in
sign-off, and every other block from its SPICE netlist with junction areas
and estimated wire loads. They were made by one run:

.. code-block:: sh

   make crossings

which runs two benches at a time. Its CPU time was not measured; the
machine, 8 cores, was shared with a ``.ci/run`` and the mode-change run.
Since that commit the startup bench runs trapezoidal integration and the
mismatch benches leave gmin stepping out of their operating points
(firstcascade failures, 2.15 and 2.16). The crossings have not been run
again with those benches. The noise row is taken at 70 C at every corner,
because the row fixes its temperature. The mismatch benches run their
nominal sample here, and their rows, which hold a statistic over samples at
tt, give no verdict at these corners.

The table below gives each row's worst figure at each crossing. A row missed
at a corner would say so in its cell; none is.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 14

   * - Row (figure)
     - Limit
     - x_ss_cold
     - x_ff_hot
     - x_ss_bcs
     - x_ff_wcs
   * - clock_gap (``clockgen.gap_min_ns``)
     - >= 1.5 ns
     - 3.62
     - 3.38
     - 4.30
     - 2.17
   * - clock_p2 (``clockgen.p2_width_ns``)
     - >= 230 ns
     - 235.8
     - 236.4
     - 234.3
     - 239.0
   * - comp_decide (``comparator.t_decide_ns``)
     - <= 5 ns
     - 1.37
     - 0.87
     - 1.37
     - 0.62
   * - comp_range (``comparator.large_ok``)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - dac_delay (``dacdrive.delay_ns``)
     - <= 2 ns
     - 0.48
     - 0.33
     - 0.49
     - 0.23
   * - pm_ota1 (``ota1_ac.pm_deg``)
     - >= 55 deg
     - 63.0
     - 65.9
     - 63.6
     - 65.1
   * - pm_ota1_l (``ota1_ac.pm_deg``, mode L)
     - >= 55 deg
     - 76.7
     - 78.4
     - 76.3
     - 77.9
   * - cm_pm_ota1 (``ota1_ac.cm_pm_deg``)
     - >= 45 deg
     - 95.8
     - 92.5
     - 97.1
     - 92.0
   * - gain_ota1 (``ota1_ac.dc_gain_db``)
     - >= 70 dB
     - 81.7
     - 74.0
     - 73.3
     - 89.6
   * - pm_ota2 (``ota2_ac.pm_deg``)
     - >= 55 deg
     - 69.8
     - 72.2
     - 71.1
     - 70.5
   * - cm_pm_ota2 (``ota2_ac.cm_pm_deg``)
     - >= 45 deg
     - 87.5
     - 85.8
     - 88.4
     - 85.6
   * - gain_ota2 (``ota2_ac.dc_gain_db``)
     - >= 50 dB
     - 66.0
     - 61.2
     - 61.8
     - 67.9
   * - noise_h (``noise_h.noise_uv``, 70 C)
     - <= 16 uV
     - 13.81
     - 13.67
     - 14.31
     - 13.09
   * - settle_h (``int1_settle.settle_pct``)
     - <= 0.1 %
     - 0.00088
     - 0.0017
     - 0.0018
     - 0.00019
   * - startup (``startup.cm_error_mv``)
     - <= 30 mV
     - 20.5
     - 10.5
     - 16.5
     - 15.6
   * - switch_ron (``sw_ron.ron_max_ohm``)
     - <= 1000 ohm
     - 906
     - 381
     - 764
     - 144
   * - ota1_offset (``ota1_offset.offset_mv``, nominal)
     - statistic at tt
     - 0.003
     - -0.009
     - 0.019
     - -0.009
   * - interstage_mismatch (``sc2_ratio.eps_pct``, nominal)
     - statistic at tt
     - -0.0073
     - -0.0009
     - -0.0048
     - -0.0069

3. Findings
===========

Every block works at every crossing, and every row is met. OTA1's DC gain,
missed at every crossing before its cascodes were gain-boosted, is lowest
where the transistors are slow and hot, 73.3 dB at x_ss_bcs, 3.3 dB above
its limit and 0.6 dB above its worst sign-off corner (ss_hot, on the same
extraction). OTA2's gain is lowest at x_ff_hot, 61.2 dB against a limit of
50 dB.

The noise estimate reaches 14.31 uV at x_ss_bcs, its highest anywhere and
1.7 uV inside its limit. OTA1's phase margin is lowest at x_ss_cold,
63.0 deg. The start-up common mode reaches 20.5 mV at x_ss_cold, as at
ss_cold. The settling error stays below 0.002 %, where the runs before the
gain boost reached 0.032 % at x_ff_hot. The switch resistance depends on the
transistors and the supply alone, so x_ss_cold reads the same 906 ohm as
ss_cold, and the clock gap at x_ff_wcs (2.17 ns) equals that at ff_cold,
because no passive enters the delay chains.

4. Headroom and the sampling phase
==================================

The headroom row (``ota_headroom.headroom_mv``, at least 0 mV, both modes),
the P1 rows and the mode L gain row of OTA1 were added later, with the
corner x_fs_hot. The AC benches and the headroom bench were run alone at the
five crossings with the circuits of commit 4f4d113 (OTA1 extracted, as in
sign-off). The table below gives the worst figure of each row.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Row
     - Limit
     - x_ss_cold
     - x_ff_hot
     - x_fs_hot
     - x_ss_bcs
     - x_ff_wcs
   * - pm_ota1_p1, mode H (deg)
     - >= 55
     - 58.6
     - 61.1
     - 61.0
     - 59.8
     - 59.9
   * - pm_ota2_p1, mode H (deg)
     - >= 55
     - 62.1
     - 64.8
     - 64.9
     - 64.0
     - 62.1
   * - gain_ota1 (dB)
     - >= 70
     - 77.5
     - 74.2
     - 73.4
     - 72.8
     - 85.2
   * - gain_ota1_l (dB)
     - >= 70
     - 95.7
     - 69.9, missed
     - 78.4
     - 85.8
     - 95.2
   * - ota_headroom, mode H (mV)
     - >= 0
     - 11.7
     - 3.5
     - 13.5
     - 10.6
     - 15.4
   * - ota_headroom, mode L (mV)
     - >= 0
     - 17.4
     - -56.7, missed
     - -42.2, missed
     - 7.0
     - 12.7

In P1 every loop keeps at least 69.2 degrees in mode L and every
common-mode loop at least 73.2 degrees. Mode H holds the headroom row at
every crossing, the fast and hot NMOS of x_ff_hot leaving 3.5 mV on OTA1's
sink XMSN1. In mode L the boosters of OTA1 hold the sinks' Vds at about
80 mV at x_ff_hot and x_fs_hot, under their Vdsat of about 130 mV, and
OTA1's mode L gain falls to 69.9 dB at x_ff_hot with them (firstcascade
failures, 6.8). The other benches have not been run at x_fs_hot.
