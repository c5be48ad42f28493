.. ------------------------------------------------------------------------------
.. stretch.rst    attempts on the 84 dB SNDR stretch row of mode H
.. ------------------------------------------------------------------------------

=====================================
firstcascade SNDR stretch attempts
=====================================

1. Where the error comes from
=============================

The stretch row ``sndr_h_stretch`` asks for 84 dB SNDR at -6 dBFS in mode H
from the model at every corner. The CI run of 93d478f read 82.59 dB at
ss_hot (the worst corner), 82.72 dB at tt, 83.58 dB at ss_cold and
83.15 dB at ff_cold (model, with the first integrator from its extraction).
The same model run without circuit noise reads 88.2 dB at tt, which is the
quantization floor of the cascade at OSR 128, so circuit noise and
quantization error are about 3.9e-9 and 1.5e-9 of the signal power. For
84 dB the circuit noise has to fall to about 0.64 of its power at tt.

A run of the noise bench at 70 C on the tree of 174087c at tt
(``noise_h``, schematic with the extracted first integrator) splits
the in-band 13.6 uV into 7.0 uV of kT/C, 8.3 uV of OTA1 flicker noise and
8.2 uV of OTA1 white noise. Both OTA1 parts are referred to the input by
(1 + Cp/Cs1)^2, with Cp = 1567 fF on each summing node of the extraction
and 955 fF on the schematic. kT/C falls as 1/Cs1, the white part roughly so,
because the noise bandwidth falls with the larger load, and the flicker part
only through the smaller noise gain. A larger Cs1 at the same ratio a1 =
Cs1/Ci1 = 1/4 is therefore the step, and OTA1 has to slew the larger
capacitors inside phase 2.

2. Attempts
===========

Each attempt is a copy of the tree of commit 174087c resized by
``tools/stretch_attempt.py`` and run with
``signoff sim signoff/firstcascade.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic``
for the benches model, int1_settle, ota1_ac and noise_h. Every figure of
this section comes from the model (SNDR) or the schematic (the other
rows), because an attempt has no drawn array to extract. Cs1 and Ci1 keep
the drawn 750 fF unit and take more of them, and the OTA1 benches' lumped
stage-1 capacitors follow Cs1. Attempt 0 is the unchanged schematic, to
compare with. A dash marks a corner whose model run stopped.

The table below gives the SNDR of mode H at -6 dBFS in dB.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 10 10 10

   * - No.
     - Stage 1
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0
     - Cs1 3 pF, Ci1 12 pF, OTA1 of six units (unchanged)
     - 83.45
     - 83.68
     - 83.35
     - \-
   * - 1
     - Cs1 4.5 pF, Ci1 18 pF (``--cs-units 6 --ci-units 24``)
     - 84.14
     - 84.68
     - 83.70
     - 84.12
   * - 2
     - Cs1 6 pF, Ci1 24 pF (``--cs-units 8 --ci-units 32``)
     - 84.49
     - 85.18
     - 84.55
     - \-
   * - 3
     - Cs1 7.5 pF, Ci1 30 pF (``--cs-units 10 --ci-units 40``)
     - \-
     - \-
     - 84.71
     - \-
   * - 4
     - as 2, with OTA1's current path at eight units (``--ota-units 8``), 96 uA tail
     - 84.42
     - 84.94
     - 84.69
     - 84.48

The next table gives the other rows that the attempts move, each at its
worst corner of the four: the settling error (``settle_h``, at most
0.1 %), OTA1's phase margin in mode H (``pm_ota1``, at least 55 deg), its
DC gain (``gain_ota1``, at least 70 dB), the input-referred noise at 70 C
(``noise_h``, at most 16 uV), the model's dynamic range (``dr_h``, stretch
86 dB) and the E1 weight c_v.

.. list-table::
   :header-rows: 1
   :widths: 6 14 12 12 12 14 16

   * - No.
     - settle_h, %
     - pm_ota1, deg
     - gain_ota1, dB
     - noise_h, uV
     - dr_h, dB
     - c_v
   * - 0
     - 0.00081
     - 60.2
     - 72.75
     - 13.24
     - 89.12
     - 0.9957 to 0.9988
   * - 1
     - 0.0022
     - 66.5
     - 72.75
     - 11.19
     - 88.39
     - 0.9865 to 0.9983
   * - 2
     - 0.0076
     - 71.1
     - 72.75
     - 10.04
     - 90.35
     - 0.9939 to 0.9988
   * - 3
     - 0.216 (missed at ss_hot and ss_cold)
     - 74.4
     - 72.75
     - 9.28
     - 90.90
     - 0.9998
   * - 4
     - 0.0027
     - 66.6
     - 70.52
     - 9.71
     - 82.88
     - 0.9827 to 0.9943

Attempt 1 leaves ss_hot 0.3 dB short. Attempt 2 meets 84 dB at the three
corners whose model run completed, and its worst settling error is 13 times
inside the limit, against about 120 times for the unchanged schematic.
Attempt 3 gains only 0.16 dB at ss_hot over attempt 2, because the
quantization floor now sets most of the error, and OTA1 no longer slews the
7.5 pF step inside phase 2 at the ss corners. Attempt 4 restores the
settling margin and meets 84 dB at all four corners, but the wider OTA1 at
the same bias leaves its output stage less headroom. Its DC gain at ss_hot
falls to 70.5 dB, the E1 weight moves by up to 1.7 % and the dynamic range
falls below its 86 dB stretch row at ss_cold and ff_cold (firstcascade
failures, section 5).

The model runs that stopped did so in the coefficient transient of the
block runs (``benches/model/coefficients.sp``) with a timestep too small,
in a reset clock or, on the unchanged schematic at ff_cold, in the first
clock after reset (firstcascade failures, section 5.3). It completes at
every corner on the extracted integrator in CI.

3. Attempt 2 drawn
==================

Attempt 2 was drawn as attempt 5, in a copy of the tree of 174087c. The
array keeps its 40 positions, its common-centroid pattern and its dummy
ring, and every unit grows from 750 fF to 1.5 pF. The table below lists
the values changed.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Value
     - Product
     - Attempt 5
   * - Cs1 and Ci1 unit, ``ip/fc_sc1.spice``
     - 22.31 x 22.31 um, 750 fF
     - 31.55 x 31.55 um, 1.5 pF
   * - Array pitch, ``layout/fc_integrator1.py``
     - 29.0 x 27.0 um
     - 38.3 x 36.3 um
   * - Lumped Cs1 and Ci1 of ``benches/ota1_ac.sp``
     - 3 pF and 12 pF
     - 6 pF and 24 pF
   * - Output load of the OTA1 noise decks
     - 3 pF
     - 6 pF

``signoff run signoff/integrator1.toml`` passed on it (DRC, LVS, extraction,
the settling row at tt, ss_hot and ff_cold, and the planted layout fault),
and fc_integrator1 grew from 0.227 to 0.272 mm2. The figures below come
from ``signoff sim signoff/firstcascade.toml BENCH --corner C --samples 0``
on that copy, with the first integrator from its extraction. A dash marks
a figure that was not run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - tt
     - ss_hot
   * - SNDR, mode H, -6 dBFS (model)
     - 84.28 dB
     - 83.95 dB
   * - SNDR, mode L, -6 dBFS (model)
     - 83.07 dB
     - 82.83 dB
   * - Dynamic range, mode H (model)
     - 89.67 dB
     - 89.89 dB
   * - Settling error (extracted)
     - 0.00097 %
     - 0.0228 %
   * - Input-referred noise at 70 C (extracted)
     - 10.23 uV
     - \-

The extraction puts 1682 fF on each summing node at 6 pF, against 1567 fF
at 3 pF, so its share of the noise gain halves as expected. The SNDR at
ss_hot is 0.05 dB short of the stretch row, which is inside the 0.3 dB that
one 16384-point record scatters by. The settling error at ss_hot grows from
0.0011 % to 0.023 %.

4. Result
=========

The best figure of the stretch row is 83.95 dB at ss_hot (attempt 5,
model with the extracted integrator), against 82.59 dB for the product.
The row is not out of reach. The drawn Cs1 = 6 pF is 0.05 dB short at the
worst corner, and the next step is to take the rest from the summing
node's wiring or from a slightly larger unit with OTA1's current raised at
its own bias, not at its width. The product keeps Cs1 = 3 pF until such a
design has passed the whole sign-off.

5. Product at Cs1 = 6 pF
========================

The product now takes the stage 1 of attempt 5 (1.5 pF units, Cs1 = 6 pF
and Ci1 = 24 pF a side), together with the compensated and re-biased OTAs,
the wider mid-rail switches and the model's corrected noise referral (firstcascade
review, section 4). The table below gives the model bench of commit
f983708 at the four corners without mismatch samples (``signoff sim
signoff/firstcascade.toml model --samples 0``), with the first integrator
from its extraction and every other block from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - SNDR, mode H, -6 dBFS (model)
     - 85.14 dB
     - 85.24 dB
     - 84.70 dB
     - 85.57 dB
   * - SNDR, mode L, -6 dBFS (model)
     - 85.35 dB
     - 85.54 dB
     - 85.04 dB
     - 85.51 dB
   * - Dynamic range, mode H (model)
     - 91.17 dB
     - 87.31 dB
     - 89.97 dB
     - 90.67 dB

The stretch row of 84 dB is met at every corner of that run, by 0.70 dB at
ss_hot. About 0.6 dB of the gain over attempt 5 comes from the noise
referral, which no longer multiplies OTA1's noise by (1 + Cp/Cs1). The
sign-off figures of the CI run are given in the README.
