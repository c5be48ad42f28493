.. ------------------------------------------------------------------------------
.. datasheet_tables.rst    performance tables from a sign-off run
.. ------------------------------------------------------------------------------
.. Generated from the clean-clone CI run of 93d478f by
..   python3 tools/datasheet_tables.py --firstcascade build/signoff/firstcascade --integrator1 build/signoff/integrator1 --run 'clean-clone CI run of 93d478f' --out doc/datasheet_tables.rst
.. Run the command again to change this file.

5.1 Conditions
--------------

firstcascade is a second-order 1-1 cascaded switched-capacitor delta-sigma modulator in IHP SG13G2 at 1.2 V with an oversampling ratio of 128. Mode H is clocked at 2.048 MHz for an 8 kHz band and mode L at 128 kHz for a 500 Hz band. The integrator1 configuration signs off the drawn first integrator on its own.

In the clean-clone CI run of 93d478f, signoff 1.6c gave firstcascade the verdict PASS and integrator1 the verdict PASS. The corners of the run are listed below.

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

The conversion figures below come from the firstcascade configuration of the clean-clone CI run of 93d478f, where the SNDR, dynamic range and noise-model rows are figures of the real-number model with parameters from block simulations on the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) at the same corner, and the other rows come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network).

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
     - 82.72
     - 83.58
     - 82.59
     - 83.15
     - ≥ 78
     - dB
   * - ``sndr_h_typical``
     - SNDR, mode H, -6 dBFS at 1 kHz, 8 kHz band, model, typical corner
     - 82.72
     -
     -
     -
     - ≥ 78
     - dB
   * - ``sndr_l``
     - SNDR, mode L, -6 dBFS at 100 Hz, 500 Hz band, model
     - 81.60
     - 82.26
     - 81.60
     - 81.73
     - ≥ 78
     - dB
   * - ``dr_h``
     - Dynamic range, mode H, model
     - 87.75
     - 89.30
     - 88.59
     - 86.58
     - ≥ 86 (stretch)
     - dB
   * - ``sndr_h_stretch``
     - SNDR, mode H, -6 dBFS at 1 kHz, model
     - 82.72\*
     - 83.58\*
     - 82.59\*
     - 83.15\*
     - ≥ 84 (stretch)
     - dB
   * - ``noise_model_h``
     - Model's in-band circuit noise over the .noise-based estimate of the same bench run, mode H, -6 dBFS
     - 0.43
     - 0.60
     - 0.07
     - 0.08
     - -1 to 1
     - dB
   * - ``noise_model_l``
     - Model's in-band circuit noise over the .noise-based estimate of the same bench run, mode L, -6 dBFS
     - -0.25
     - 0.04
     - 0.24
     - -0.55
     - -1 to 1
     - dB
   * - ``agree_h``
     - Triangle-weighted mean of 256 cancelled codes, transistors against model, mode H, DC +0.3 FS, % of FS
     - 0.01211
     - 0.01211
     - 0.01211
     - 0.02422
     - ≤ 1.5
     - \%
   * - ``agree_kd``
     - Stage-1 DAC step of the noise-free model against the transistors, per-clock fit of the DC run, mode H
     - 0.04600
     - 0.2106
     - 0.07318
     - 0.08395
     - ≤ 0.5
     - \%
   * - ``agree_kv``
     - Stage-2 weight on V1 of the model against the transistors, per-clock fit of the DC run, mode H
     - 0.1228
     - 0.1472
     - 0.05095
     - 0.3148
     - ≤ 0.5
     - \%
   * - ``agree_ky``
     - Stage-2 weight on Y1 of the model against the transistors, per-clock fit of the DC run, mode H
     - 0.01909
     - 0.004910
     - 0.005033
     - 0.05111
     - ≤ 0.5
     - \%
   * - ``agree_kf``
     - Stage-2 weight on Y2 of the model against the transistors, per-clock fit of the DC run, mode H
     - 0.001938
     - 0.04397
     - 0.04255
     - 0.05853
     - ≤ 0.5
     - \%
   * - ``convert_h``
     - Triangle-weighted mean of 256 cancelled codes against the input, transistors, mode H, DC +0.3 FS, % of FS
     - 0.1083
     - 0.06242
     - 0.07437
     - 0.09387
     - ≤ 2.5
     - \%
   * - ``convert_l``
     - Triangle-weighted mean of 256 cancelled codes against the input, transistors, mode L, DC -0.3 FS, % of FS
     - 0.06212
     -
     -
     -
     - ≤ 2.5
     - \%

5.3 Noise and offsets
---------------------

The noise and offset figures below come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) in the firstcascade configuration of the clean-clone CI run of 93d478f.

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
     - 13.57
     - 13.36
     - 13.36
     - 14.05
     - ≤ 16
     - uV
   * - ``ota1_offset``
     - OTA1 input offset in the reset loop, untrimmed, mean +-3 sigma over 30 mismatch samples. 3 mV is 0.5 % of the 600 mV full scale, a fifth of the DC error that convert\_h allows
     - -1.548 to 1.661 (±3 sigma, 30 samples)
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

5.4 Amplifiers
--------------

The amplifier figures below come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) in the firstcascade configuration of the clean-clone CI run of 93d478f.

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
     - 86.49
     - 81.77
     - 72.66
     - 89.23
     - ≥ 70
     - dB
   * - ``gain_ota2``
     - OTA2 DC gain, worst of VCM and +-0.15 V a side
     - 66.38
     - 65.97
     - 61.43
     - 67.97
     - ≥ 50
     - dB
   * - ``pm_ota1``
     - OTA1 phase margin with its integrating-phase load
     - 64.2
     - 64.7
     - 66.8
     - 61.6
     - ≥ 55
     - deg
   * - ``pm_ota1_l``
     - OTA1 phase margin with its integrating-phase load, mode L (modeh=0)
     - 77.1
     - 77.5
     - 78.1
     - 76.1
     - ≥ 55
     - deg
   * - ``pm_ota2``
     - OTA2 phase margin with its integrating-phase load
     - 70.6
     - 70.8
     - 73.0
     - 68.3
     - ≥ 55
     - deg
   * - ``cm_pm_ota1``
     - OTA1 common-mode loop phase margin
     - 93.3
     - 95.2
     - 95.6
     - 93.0
     - ≥ 45
     - deg
   * - ``cm_pm_ota2``
     - OTA2 common-mode loop phase margin
     - 86.0
     - 87.4
     - 88.1
     - 85.6
     - ≥ 45
     - deg
   * - ``settle_h``
     - First-integrator settling error after a full-scale step, mode H
     - 0.0001170
     - 0.0009523
     - 0.001121
     - 0.0002805
     - ≤ 0.1
     - \%

5.5 E1 weight
-------------

The E1 weight figures below come from the firstcascade configuration of the clean-clone CI run of 93d478f, where the SNDR row is a figure of the real-number model with parameters from block simulations on the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) at the same corner and mismatch sample, and the other rows come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network).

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
     - 0.9999
     - 1.000
     - 0.9999
     - 1.000
     - 0.97 to 1.03
     -
   * - ``interstage_gain_l``
     - Stage-2 Y1 weight over its Y2 weight, fitted per clock on transistors, mode L
     - 1.000
     -
     -
     -
     - 0.97 to 1.03
     -
   * - ``e1_match``
     - Stage-2 V1 weight against stage 1's DAC step and stage 2's Y1 weight, fitted per clock, mode H
     - 0.9949
     - 0.9979
     - 0.9978
     - 0.9936
     - 0.95 to 1.05
     -
   * - ``e1_match_l``
     - Stage-2 V1 weight against stage 1's DAC step and stage 2's Y1 weight, mode L
     - 0.9945
     -
     -
     -
     - 0.95 to 1.05
     -
   * - ``interstage_mismatch``
     - Stage-2 Y1 weight over its Y2 weight less one, fitted from eight clocks of integrator 2, mean +-3 sigma over 20 mismatch samples, within the 0.5 % that the noise budget allows
     - -0.3935 to 0.4093 (±3 sigma, 20 samples)
     -
     -
     -
     - -0.5 to 0.5
     - \%
   * - ``sndr_h_mismatch``
     - SNDR, mode H, -6 dBFS at 1 kHz, model, eight mismatch samples
     - 82.76 to 83.26 (8 samples)
     -
     -
     -
     - ≥ 78
     - dB

5.6 Power and start-up
----------------------

The power and start-up figures below come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) in the firstcascade configuration of the clean-clone CI run of 93d478f.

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
     - 231.7
     -
     -
     -
     - ≤ 500
     - uW
   * - ``power_l``
     - Power, mode L, transistors
     - 16.09
     -
     -
     -
     - ≤ 70
     - uW
   * - ``startup``
     - Worst OTA output common-mode error 64 clocks after a supply ramp with RST high, mode H
     - 16.10
     - 20.35
     - 16.19
     - 15.33
     - ≤ 30
     - mV

5.7 Clocks, comparators, reference drive and logic
--------------------------------------------------

The clock, comparator, reference drive and logic figures below come from the firstcascade configuration of the clean-clone CI run of 93d478f, where the rows ``logic_bench``, ``logic_reset``, ``logic_setup``, ``logic_hold`` and ``logic_route`` come from the project's own commands (no netlist), and the other rows come from the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network).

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
     - 100
     - 99.61
     - 99.61
     - ≥ 95
     - \%
   * - ``reset_ref``
     - VREFP current averaged over the reset clocks, mode H, against hundreds of uA from a half-set stage-1 latch
     - 2.719
     - 3.020
     - 2.993
     - 2.433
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
     - Largest on-resistance of the mid-rail switches of both networks at 0.60 V, binding at ss\_cold
     - 276.7
     - 906.4
     - 763.9
     - 143.5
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

The figures below are printed by the model bench beside its rows in the firstcascade configuration of the clean-clone CI run of 93d478f. They are figures of the real-number model with parameters from block simulations on the transistor netlists (schematic, with the first integrator's extraction in every bench that holds OTA1 or its network) at the same corner and mismatch sample.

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
     - 88.19
     - 88.68
     - 87.70
     - 87.21
     - 87.46 to 88.43 (8 samples)
     - dB
   * - ``sndr_l_clean_db``
     - SNDR, mode L, -6 dBFS, without circuit noise
     - 85.74
     - 86.60
     - 87.02
     - 85.42
     -
     - dB
   * - ``sndr_h_peak_db``
     - Peak SNDR over the level sweep, mode H
     - 88.68
     - 89.46
     - 88.34
     - 88.72
     -
     - dB
   * - ``sndr_h_0dbfs_db``
     - SNDR at 0 dBFS, mode H
     - 88.38
     - 89.37
     - 88.34
     - 86.88
     -
     - dB
   * - ``circuit_noise_h_uv``
     - Input-referred circuit noise, mode H, 8 kHz band, model
     - 12.52
     - 11.91
     - 13.00
     - 11.41
     - 11.93 to 13.02 (8 samples)
     - uV
   * - ``noise_estimate_h_uv``
     - Its .noise-based estimate at the corner's temperature, mode H
     - 11.92
     - 11.11
     - 12.90
     - 11.30
     - 11.80 to 12.12 (8 samples)
     - uV
   * - ``circuit_noise_l_uv``
     - Input-referred circuit noise, mode L, 500 Hz band, model
     - 13.43
     - 12.78
     - 14.83
     - 12.74
     -
     - uV
   * - ``noise_estimate_l_uv``
     - Its .noise-based estimate at the corner's temperature, mode L
     - 13.83
     - 12.73
     - 14.43
     - 13.58
     -
     - uV
   * - ``c_v``
     - E1 weight c\_v, stage 2's weight on V1 against its weight on Y2
     - 0.9931
     - 0.9982
     - 0.9979
     - 0.9895
     - 0.9927 to 0.9945 (8 samples)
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

The first-integrator figures below come from the extracted layout in the integrator1 configuration of the clean-clone CI run of 93d478f.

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
     - 0.0001170
     - 0.001121
     - 0.0002805
     - ≤ 0.1
     - \%

5.10 Other rows
---------------

Every row of the clean-clone CI run of 93d478f is placed in a table above.
