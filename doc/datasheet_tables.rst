.. ------------------------------------------------------------------------------
.. datasheet_tables.rst    performance tables from a sign-off run
.. ------------------------------------------------------------------------------
.. Generated from the clean-clone .ci/run of commit 2fe4569 by
..   python3 tools/datasheet_tables.py --firstcascade build/ci_signoff/firstcascade --integrator1 build/ci_signoff/integrator1 --run 'the clean-clone .ci/run of commit 2fe4569' --out doc/datasheet_tables.rst
.. Run the command again to change this file.

5.1 Conditions
--------------

firstcascade is a second-order 1-1 cascaded switched-capacitor delta-sigma modulator in IHP SG13G2 at 1.2 V with an oversampling ratio of 128. Mode H is clocked at 2.048 MHz for an 8 kHz band and mode L at 128 kHz for a 500 Hz band. The integrator1 configuration signs off the drawn first integrator on its own.

In the clean-clone .ci/run of commit 2fe4569, signoff 1.6c gave firstcascade the verdict FAIL and integrator1 the verdict PASS. The corners of the run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 16 14 32

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
     - Configurations
   * - tt
     - tt
     - 1.2
     - 27
     - typical
     - firstcascade and integrator1
   * - ss_cold
     - ss
     - 1.08
     - 0
     - wcs
     - firstcascade
   * - ss_hot
     - ss
     - 1.08
     - 70
     - wcs
     - firstcascade and integrator1
   * - ff_cold
     - ff
     - 1.32
     - 0
     - bcs
     - firstcascade and integrator1

Each table has one column for each corner that the run holds. A blank cell is a corner at which the row is not run, a figure outside its limit is marked with an asterisk, and a stretch limit is a goal beyond the specification. Mismatch samples are given as their least and greatest value with the number of samples.

5.2 Conversion
--------------

The conversion figures below come from the firstcascade configuration of the clean-clone .ci/run of commit 2fe4569, where the SNDR, dynamic range and noise-model rows are figures of the real-number model with parameters from block simulations on the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) at the same corner, and the other rows come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network).

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 10 6

   * - Row
     - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
     - Unit
   * - ``sndr_h``
     - SNDR, mode H, -6 dBFS at 1 kHz, 8 kHz band, model
     - 85.14
     - 85.24
     - 84.70
     - 85.57
     - ≥ 78
     - dB
   * - ``sndr_h_typical``
     - SNDR, mode H, -6 dBFS at 1 kHz, 8 kHz band, model, typical corner
     - 85.14
     -
     -
     -
     - ≥ 78
     - dB
   * - ``sndr_l``
     - SNDR, mode L, -6 dBFS at 100 Hz, 500 Hz band, model
     - 85.35
     - 85.54
     - 85.04
     - 85.51
     - ≥ 78
     - dB
   * - ``dr_h``
     - Dynamic range, mode H, model
     - 91.17
     - 87.31
     - 89.97
     - 90.67
     - ≥ 86 (stretch)
     - dB
   * - ``sndr_h_stretch``
     - SNDR, mode H, -6 dBFS at 1 kHz, model
     - 85.14
     - 85.24
     - 84.70
     - 85.57
     - ≥ 84 (stretch)
     - dB
   * - ``noise_model_h``
     - Model's in-band circuit noise over the .noise-based estimate of the same bench run, mode H, -6 dBFS
     - 0.09
     - 0.13
     - 0.09
     - -0.08
     - -1 to 1
     - dB
   * - ``noise_model_l``
     - Model's in-band circuit noise over the .noise-based estimate of the same bench run, mode L, -6 dBFS
     - -0.12
     - 0.06
     - -0.17
     - 0.02
     - -1 to 1
     - dB
   * - ``agree_h``
     - Triangle-weighted mean of 256 cancelled codes, transistors against model, mode H, DC +0.3 FS, % of FS
     - 0.01211
     - 0.07267
     - 0.04845
     - 1.110e-14
     - ≤ 1.5
     - \%
   * - ``agree_kd``
     - Stage-1 DAC step of the noise-free model against the transistors, per-clock fit of the DC run, mode H
     - 0.06061
     - 0.7075\*
     - 0.3066
     - 0.03256
     - ≤ 0.5
     - \%
   * - ``agree_kv``
     - Stage-2 weight on V1 of the model against the transistors, per-clock fit of the DC run, mode H
     - 0.09745
     - 0.1686
     - 0.1488
     - 0.07586
     - ≤ 0.5
     - \%
   * - ``agree_ky``
     - Stage-2 weight on Y1 of the model against the transistors, per-clock fit of the DC run, mode H
     - 0.009579
     - 0.03880
     - 0.01034
     - 0.03787
     - ≤ 0.5
     - \%
   * - ``agree_kf``
     - Stage-2 weight on Y2 of the model against the transistors, per-clock fit of the DC run, mode H
     - 0.07410
     - 0.1331
     - 0.09874
     - 0.04222
     - ≤ 0.5
     - \%
   * - ``convert_h``
     - Triangle-weighted mean of 256 cancelled codes against the input, transistors, mode H, DC +0.3 FS, % of FS
     - 0.06130
     - 0.04902
     - 0.05074
     - 0.07234
     - ≤ 2.5
     - \%
   * - ``convert_l``
     - Triangle-weighted mean of 256 cancelled codes against the input, transistors, mode L, DC -0.3 FS, % of FS
     - 0.03779
     -
     -
     -
     - ≤ 2.5
     - \%

5.3 Noise and offsets
---------------------

The noise and offset figures below come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) in the firstcascade configuration of the clean-clone .ci/run of commit 2fe4569.

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 10 6

   * - Row
     - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
     - Unit
   * - ``noise_h``
     - Input-referred noise, mode H, 10 Hz to 8 kHz, .noise of OTA1 plus kT/C, 70 C (temp=70)
     - 8.880
     - 8.989
     - 8.989
     - 8.885
     - ≤ 16
     - uV
   * - ``ota1_offset``
     - OTA1 input offset in the reset loop, untrimmed, mean +-3 sigma over 30 mismatch samples. 3 mV is 0.5 % of the 600 mV full scale, a fifth of the DC error that convert\_h allows
     - -1.727 to 1.253 (±3 sigma, 30 samples)
     -
     -
     -
     - -3 to 3
     - mV
   * - ``comp_offset``
     - Comparator offset, 3 sigma over 30 mismatch samples
     - -12.47 to 14.33 (±3 sigma, 30 samples)
     -
     -
     -
     - ≤ 30
     - mV
   * - ``offset_step``
     - Step of V1 a clock for +-1 mV in series with OTA1's input, over 2 a1 (1 + Ctop/Cs1) mV, a1 fitted from the same runs and Ctop measured at the same corner
     - 0.9940
     - 0.7885\*
     - 0.6361\*
     - 0.9967
     - 0.98 to 1.02
     -

5.4 Amplifiers
--------------

The amplifier figures below come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) in the firstcascade configuration of the clean-clone .ci/run of commit 2fe4569.

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 10 6

   * - Row
     - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
     - Unit
   * - ``gain_ota1``
     - OTA1 DC gain, worst of VCM and +-0.15 V a side
     - 81.63
     - 77.59
     - 72.62
     - 84.78
     - ≥ 70
     - dB
   * - ``gain_ota1_l``
     - OTA1 DC gain, worst of VCM and +-0.15 V a side, mode L (modeh=0)
     - 94.59
     - 95.76
     - 85.76
     - 95.21
     - ≥ 70
     - dB
   * - ``gain_ota2``
     - OTA2 DC gain, worst of VCM and +-0.15 V a side
     - 64.30
     - 63.66
     - 60.92
     - 66.16
     - ≥ 50
     - dB
   * - ``pm_ota1``
     - OTA1 phase margin with its integrating-phase load
     - 77.8
     - 78.4
     - 79.4
     - 75.9
     - ≥ 55
     - deg
   * - ``pm_ota1_l``
     - OTA1 phase margin with its integrating-phase load, mode L (modeh=0)
     - 81.4
     - 82.0
     - 82.4
     - 80.1
     - ≥ 55
     - deg
   * - ``pm_ota2``
     - OTA2 phase margin with its integrating-phase load
     - 76.8
     - 77.2
     - 78.8
     - 74.8
     - ≥ 55
     - deg
   * - ``pm_ota2_l``
     - OTA2 phase margin with its integrating-phase load, mode L (modeh=0)
     - 80.9
     - 81.5
     - 82.1
     - 79.5
     - ≥ 55
     - deg
   * - ``cm_pm_ota1``
     - OTA1 common-mode loop phase margin
     - 92.2
     - 91.8
     - 91.8
     - 92.7
     - ≥ 45
     - deg
   * - ``cm_pm_ota2``
     - OTA2 common-mode loop phase margin
     - 84.4
     - 84.4
     - 84.5
     - 84.4
     - ≥ 45
     - deg
   * - ``pm_ota1_p1``
     - OTA1 phase margin with its sampling-phase load, Cs1 off the summing nodes and C2v on the outputs, both modes (modeh=0, phase=1)
     - 69.7
     - 70.8
     - 71.6
     - 67.6
     - ≥ 55
     - deg
   * - ``pm_ota1_p1``
     - OTA1 phase margin with its sampling-phase load, Cs1 off the summing nodes and C2v on the outputs, both modes (modeh=1, phase=1)
     - 59.7
     - 60.2
     - 62.8
     - 56.6
     - ≥ 55
     - deg
   * - ``pm_ota2_p1``
     - OTA2 phase margin with its sampling-phase load, the input capacitors off the summing nodes, both modes (modeh=0, phase=1)
     - 70.4
     - 71.3
     - 72.3
     - 68.4
     - ≥ 55
     - deg
   * - ``pm_ota2_p1``
     - OTA2 phase margin with its sampling-phase load, the input capacitors off the summing nodes, both modes (modeh=1, phase=1)
     - 62.8
     - 63.1
     - 65.9
     - 59.9
     - ≥ 55
     - deg
   * - ``cm_pm_ota1_p1``
     - OTA1 common-mode loop phase margin with its sampling-phase load, both modes (modeh=0, phase=1)
     - 83.7
     - 83.6
     - 83.9
     - 83.7
     - ≥ 45
     - deg
   * - ``cm_pm_ota1_p1``
     - OTA1 common-mode loop phase margin with its sampling-phase load, both modes (modeh=1, phase=1)
     - 83.6
     - 82.9
     - 83.6
     - 83.9
     - ≥ 45
     - deg
   * - ``cm_pm_ota2_p1``
     - OTA2 common-mode loop phase margin with its sampling-phase load, both modes (modeh=0, phase=1)
     - 80.9
     - 80.7
     - 80.8
     - 80.9
     - ≥ 45
     - deg
   * - ``cm_pm_ota2_p1``
     - OTA2 common-mode loop phase margin with its sampling-phase load, both modes (modeh=1, phase=1)
     - 74.1
     - 73.7
     - 73.9
     - 74.3
     - ≥ 45
     - deg
   * - ``ota_headroom``
     - Least Vds - Vdsat of the devices of OTA1 and OTA2, outputs at VCM and +-0.15 V a side, both modes (modeh=0)
     - 14.04
     - 17.41
     - 7.010
     - 12.73
     - ≥ 0
     - mV
   * - ``ota_headroom``
     - Least Vds - Vdsat of the devices of OTA1 and OTA2, outputs at VCM and +-0.15 V a side, both modes (modeh=1)
     - 13.25
     - 11.52
     - 10.23
     - 15.57
     - ≥ 0
     - mV
   * - ``settle_h``
     - First-integrator settling error after a full-scale step, mode H
     - 0.001071
     - 0.01116
     - 0.04619
     - 0.002262
     - ≤ 0.1
     - \%

5.5 E1 weight
-------------

The E1 weight figures below come from the firstcascade configuration of the clean-clone .ci/run of commit 2fe4569, where the SNDR row is a figure of the real-number model with parameters from block simulations on the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) at the same corner and mismatch sample, and the other rows come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network).

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 10 6

   * - Row
     - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
     - Unit
   * - ``interstage_gain``
     - Stage-2 Y1 weight over its Y2 weight, fitted per clock on transistors, mode H
     - 1.000
     - 1.000
     - 1.000
     - 1
     - 0.97 to 1.03
     -
   * - ``interstage_gain_l``
     - Stage-2 Y1 weight over its Y2 weight, fitted per clock on transistors, mode L
     - 1
     -
     -
     -
     - 0.97 to 1.03
     -
   * - ``e1_match``
     - Stage-2 V1 weight against stage 1's DAC step and stage 2's Y1 weight, fitted per clock, mode H
     - 0.9968
     - 0.9973
     - 0.9978
     - 0.9961
     - 0.95 to 1.05
     -
   * - ``e1_match_l``
     - Stage-2 V1 weight against stage 1's DAC step and stage 2's Y1 weight, mode L
     - 0.9968
     -
     -
     -
     - 0.95 to 1.05
     -
   * - ``interstage_mismatch``
     - Stage-2 Y1 weight over its Y2 weight less one, fitted from eight clocks of integrator 2, mean +-3 sigma over 20 mismatch samples, within the 0.5 % that the noise budget allows
     - -0.2875 to 0.2664 (±3 sigma, 20 samples)
     -
     -
     -
     - -0.5 to 0.5
     - \%
   * - ``sndr_h_mismatch``
     - SNDR, mode H, -6 dBFS at 1 kHz, model, eight mismatch samples
     - 84.83 to 85.22 (8 samples)
     -
     -
     -
     - ≥ 78
     - dB

5.6 Power and start-up
----------------------

The power and start-up figures below come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) in the firstcascade configuration of the clean-clone .ci/run of commit 2fe4569.

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 10 6

   * - Row
     - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
     - Unit
   * - ``power_h``
     - Power, mode H, transistors
     - 271.3
     -
     -
     -
     - ≤ 500
     - uW
   * - ``power_l``
     - Power, mode L, transistors
     - 18.46
     -
     -
     -
     - ≤ 70
     - uW
   * - ``startup``
     - Worst OTA output common-mode error 64 clocks after a supply ramp with RST high, mode H
     - 34.63\*
     - 36.83\*
     - 35.01\*
     - 34.42\*
     - ≤ 30
     - mV

5.7 Clocks, comparators, reference drive and logic
--------------------------------------------------

The clock, comparator, reference drive and logic figures below come from the firstcascade configuration of the clean-clone .ci/run of commit 2fe4569, where the rows ``logic_bench``, ``logic_reset``, ``logic_setup``, ``logic_hold`` and ``logic_route`` come from the project's own commands (no netlist), and the other rows come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network).

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 10 6

   * - Row
     - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
     - Unit
   * - ``clock_gap``
     - Least non-overlap and early-to-late delay of the phases
     - 2.902
     - 3.620
     - 4.299
     - 2.172
     - ≥ 1.5
     - ns
   * - ``clock_p2``
     - P2 high time at 2.048 MHz, the integration window
     - 237.4
     - 235.8
     - 234.3
     - 239.0
     - ≥ 230
     - ns
   * - ``comp_decide``
     - Comparator decision for 1 mV, strobe to Q
     - 0.8761
     - 1.373
     - 1.373
     - 0.6157
     - ≤ 5
     - ns
   * - ``comp_range``
     - Comparator decides correctly at +-0.4 V differential
     - 1
     - 1
     - 1
     - 1
     - ≥ 1
     -
   * - ``y2_follows``
     - Clocks on which Y2 takes the sign of V2, mode H
     - 99.61
     - 99.61
     - 99.61
     - 99.61
     - ≥ 95
     - \%
   * - ``reset_ref``
     - VREFP current averaged over the reset clocks, mode H, against hundreds of uA from a half-set stage-1 latch
     - 5.319
     - 5.848
     - 5.805
     - 4.785
     - ≤ 20
     - uA
   * - ``dac_delay``
     - Reference select after P2D
     - 0.3218
     - 0.4827
     - 0.4924
     - 0.2296
     - ≤ 2
     - ns
   * - ``switch_ron``
     - Largest on-resistance of the mid-rail switches of both networks from 0.30 to 0.90 V, binding at ss\_cold
     - 350.1
     - 748.9
     - 626.8
     - 217.8
     - ≤ 1000
     - ohm
   * - ``code_algebra``
     - Codes of fc\_cancel in the loop that differ from its Icarus replay or from Y1[n-1] - Y2[n] + Y2[n-1] on the same decisions, mode H
     - 0
     - 0
     - 0
     - 0
     - ≤ 0
     -
   * - ``cancel_cosim``
     - Codes of fc\_cancel in d\_cosim behind two comparators against the algebra
     - 0
     -
     -
     -
     - ≤ 0
     -
   * - ``logic_bench``
     - Self-checking bench of the cancellation logic, failed checks
     - 0
     -
     -
     -
     - ≤ 0
     -
   * - ``logic_reset``
     - Reset test in Icarus, outputs unknown after reset
     - 0
     -
     -
     -
     - ≤ 0
     -
   * - ``logic_setup``
     - Worst setup slack, slow and fast corners, 5% derate, routed
     - 189.1
     -
     -
     -
     - ≥ 0
     - ns
   * - ``logic_hold``
     - Worst hold slack, slow and fast corners, 5% derate, routed
     - 0.1063
     -
     -
     -
     - ≥ 0
     - ns
   * - ``logic_route``
     - Detailed-route violations
     - 0
     -
     -
     -
     - ≤ 0
     -

5.8 Further model figures
-------------------------

The figures below are printed by the model bench beside its rows in the firstcascade configuration of the clean-clone .ci/run of commit 2fe4569. They are figures of the real-number model with parameters from block simulations on the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) at the same corner and mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 16 6

   * - Figure
     - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Mismatch samples
     - Unit
   * - ``sndr_h_clean_db``
     - SNDR, mode H, -6 dBFS, without circuit noise
     - 88.38
     - 87.83
     - 88.52
     - 88.59
     - 87.47 to 89.03 (8 samples)
     - dB
   * - ``sndr_l_clean_db``
     - SNDR, mode L, -6 dBFS, without circuit noise
     - 88.39
     - 87.77
     - 87.94
     - 88.28
     -
     - dB
   * - ``sndr_h_peak_db``
     - Peak SNDR over the level sweep, mode H
     - 91.16
     - 90.69
     - 90.43
     - 90.79
     -
     - dB
   * - ``sndr_h_0dbfs_db``
     - SNDR at 0 dBFS, mode H
     - 90.95
     - 90.51
     - 90.40
     - 90.41
     -
     - dB
   * - ``circuit_noise_h_uv``
     - Input-referred circuit noise, mode H, 8 kHz band, model
     - 8.026
     - 7.770
     - 8.791
     - 7.448
     - 7.846 to 8.257 (8 samples)
     - uV
   * - ``noise_estimate_h_uv``
     - Its .noise-based estimate at the corner's temperature, mode H
     - 7.944
     - 7.658
     - 8.700
     - 7.521
     - 7.870 to 7.992 (8 samples)
     - uV
   * - ``circuit_noise_l_uv``
     - Input-referred circuit noise, mode L, 500 Hz band, model
     - 7.981
     - 7.752
     - 8.542
     - 7.645
     -
     - uV
   * - ``noise_estimate_l_uv``
     - Its .noise-based estimate at the corner's temperature, mode L
     - 8.092
     - 7.701
     - 8.712
     - 7.627
     -
     - uV
   * - ``c_v``
     - E1 weight c\_v, stage 2's weight on V1 against its weight on Y2
     - 0.9980
     - 0.9934
     - 0.9973
     - 0.9954
     - 0.9959 to 0.9987 (8 samples)
     -
   * - ``cmp1_offset_mv``
     - Stage-1 comparator offset from the block run, untrimmed
     - 0.0009044
     - -0.0003533
     - -0.0003339
     - 0.0006712
     - -7.055 to 5.879 (8 samples)
     - mV

5.9 First integrator, extracted layout
--------------------------------------

The first-integrator figures below come from the extracted layout in the integrator1 configuration of the clean-clone .ci/run of commit 2fe4569.

.. list-table::
   :header-rows: 1
   :widths: 14 40 10 10 10 10 6

   * - Row
     - Parameter
     - tt
     - ss_hot
     - ff_cold
     - Limit
     - Unit
   * - ``settle_h``
     - First-integrator settling error after a full-scale step, mode H, extracted layout
     - 0.001071
     - 0.04619
     - 0.002262
     - ≤ 0.1
     - \%

5.10 Other rows
---------------

Every row of the clean-clone .ci/run of commit 2fe4569 is placed in a table above.
