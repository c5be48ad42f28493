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

Every figure below comes from ngspice on the schematic (hand-written SPICE
with junction areas and estimated wire loads, no layout), with the circuits
and benches of commit 8be4e2b. They were made by two runs on one core each:

.. code-block:: sh

   signoff sim signoff/crossings/crossings.toml clockgen comparator dacdrive \
       ota1_ac ota2_ac noise_h int1_settle startup \
       --corner x_ss_cold,x_ff_hot,x_ss_bcs,x_ff_wcs -j 1 --out build/crossings_run1
   signoff sim signoff/crossings/crossings.toml sw_ron sc2_ratio ota1_offset \
       --corner x_ss_cold,x_ff_hot,x_ss_bcs,x_ff_wcs --samples 0 -j 1 --out build/crossings_run3

``make crossings`` runs the same benches at the same corners in one command.
The first run took 37.5 CPU minutes, most of it in startup and int1_settle,
and the second 3.8 CPU minutes. The noise row is taken at 70 C at every
corner, because the row fixes its temperature. The mismatch benches run their
nominal sample here, and their rows, which hold a statistic over samples at
tt, give no verdict at these corners.

The table below gives each row's worst figure at each crossing. A row missed
at a corner says so in its cell.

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
     - 73.1
     - 74.9
     - 73.5
     - 74.4
   * - pm_ota1_l (``ota1_ac.pm_deg``, mode L)
     - >= 55 deg
     - 83.7
     - 84.2
     - 83.7
     - 84.2
   * - cm_pm_ota1 (``ota1_ac.cm_pm_deg``)
     - >= 45 deg
     - 92.9
     - 90.7
     - 94.3
     - 90.3
   * - gain_ota1 (``ota1_ac.dc_gain_db``)
     - >= 70 dB
     - 57.0, missed
     - 50.0, missed
     - 49.7, missed
     - 65.8, missed
   * - pm_ota2 (``ota2_ac.pm_deg``)
     - >= 55 deg
     - 75.9
     - 77.7
     - 76.8
     - 76.6
   * - cm_pm_ota2 (``ota2_ac.cm_pm_deg``)
     - >= 45 deg
     - 86.9
     - 85.0
     - 87.9
     - 84.9
   * - gain_ota2 (``ota2_ac.dc_gain_db``)
     - >= 50 dB
     - 60.0
     - 51.8
     - 51.4
     - 65.9
   * - noise_h (``noise_h.noise_uv``, 70 C)
     - <= 16 uV
     - 13.20
     - 12.92
     - 13.78
     - 11.76
   * - settle_h (``int1_settle.settle_pct``)
     - <= 0.1 %
     - 0.00012
     - 0.032
     - 0.0057
     - 0.0019
   * - startup (``startup.cm_error_mv``)
     - <= 30 mV
     - 9.8
     - 8.5
     - 9.9
     - 10.8
   * - switch_ron (``sw_ron.ron_max_ohm``)
     - <= 1000 ohm
     - 906
     - 381
     - 764
     - 144
   * - ota1_offset (``ota1_offset.offset_mv``, nominal)
     - statistic at tt
     - -0.010
     - -0.004
     - 0.017
     - 0.000
   * - interstage_mismatch (``sc2_ratio.eps_pct``, nominal)
     - statistic at tt
     - -0.009
     - -0.013
     - -0.010
     - -0.010

3. Findings
===========

Every block works at every crossing, and every row is met except OTA1's DC
gain. That row was missed at each crossing as it was then at the sign-off
corners, and was lowest where the transistors are hot (49.7 dB at x_ss_bcs
and 50.0 dB at x_ff_hot). These runs predate the gain-boosted OTAs and the
drawn first integrator, and were not repeated with them, so the table does
not yet show the gain of the present OTA1 at the crossings. OTA2's gain held
at every crossing, with 1.4 dB to spare at x_ss_bcs.

Two figures are clearly worse at a crossing than at any sign-off corner,
and both stay within their limits. The settling error of integrator 1
reaches 0.032 % at x_ff_hot (fast transistors at 70 C and 1.08 V), ten
times the worst sign-off figure and a third of the limit. The noise estimate
reaches 13.78 uV at x_ss_bcs against 12.7 uV at the sign-off corners, with
both its flicker and its white part higher. The other rows read within
rounding of their sign-off corners or better. The switch resistance depends
on the transistors and the supply alone, so x_ss_cold reads the same
906 ohm as ss_cold, and the clock gap at x_ff_wcs (2.17 ns) equals that at
ff_cold, because no passive enters the delay chains.
