.. ------------------------------------------------------------------------------
.. model.rst    real-number model of the cascade
.. ------------------------------------------------------------------------------

=========================
firstcascade model
=========================

1. Model
========

The model (``model/*.sv``) steps the cascade once a clock in real numbers.
Its parameters are read from a text file that the model bench writes from
ngspice runs of the blocks at the same corner and mismatch sample, so no
figure of the model is typed in by hand. The cancellation logic in the
model is ``rtl/fc_cancel.sv`` itself. ``make model`` builds it with
Verilator (``build/model/fc_model``) and with Icarus
(``build/model/fc_model.vvp``). Both give the same codes, states and noise
to the last bit, and 262144 clocks with noise take under one CPU second
with Verilator.

With v1[n] and v2[n] the differential outputs held at strobe n and y1[n],
y2[n] = +-1 the decisions taken on them, each clock applies::

    y1[n]   = sign(v1[n] - offset1)            y2[n] = sign(v2[n] - offset2)
    d1      = k01 + kx (vin[n] + n1[n]) + kd y1[n]
    d2      = k02 + kv v1[n] + ky y1[n] + kf y2[n] + n2[n]
    v[n+1]  = clip(settle(v[n], v[n] + d - leak(v[n])))
    code[n] = y1[n-1] - y2[n] + y2[n-1]

The per-clock effects of each integrator are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Effect
     - Model
   * - Finite gain
     - leak(v) = (Cs + Cp)/Ci times the OTA's input error at v, the
       integral of 1/A over the output, with 1/A linear between the nine
       points of the DC sweep. A constant gain A gives (Cs + Cp) v/(Ci A).
   * - GBW and slew
     - The output slews at the measured rate until it is within slew x tau
       of its target, then settles with tau = 1/(2 pi f_u), f_u the loop
       unity-gain frequency with the integrating-phase load, for the rest
       of the P2 window. What is left unsettled carries into the next clock.
   * - Output limits
     - The held output stops at the limits of the DC sweep, where the gain
       has fallen to 10.
   * - kT/C
     - Stage 1: 4kT/Cs1 a clock at the input, both phases and both halves.
       Stage 2: (C/Ci2)^2 4kT/C at V2 for C2v, C2y and C2f.
   * - OTA1 noise
     - (1 + Cp/Cs1) times the sum of a white part of variance S_w f_nbw a
       clock, f_nbw = (pi/2) f_u, and a flicker part from a bank of
       first-order filters, three poles a decade from 0.05 Hz to 0.3 fs,
       whose density follows K/f within 0.4 dB up to 0.45 fs.
   * - Comparator
     - A differential offset at its input.

Every noise source draws from its own fixed-seed stream (xorshift64 and
Box-Muller), so a run repeats exactly and a run without noise has the same
decisions wherever the states agree.

2. Parameters
=============

``tools/model_params.py`` runs the decks of ``benches/model`` one after
another in the bench's run folder, through signoff's header and netlist of
the corner and sample, and writes one parameter file a mode. The table
below names the deck of each parameter and its value at tt from the model
bench run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 28 30 21 21

   * - Parameter
     - Deck and method
     - Mode H
     - Mode L
   * - kx, kd (stage 1)
     - ``coefficients.sp``: both integrators wired as fc_modulator wires
       them, decisions from the bench, ten clocks, per-clock fit
     - 0.24977, -0.14995 V
     - from mode H
   * - kv, ky, kf (stage 2)
     - the same fit
     - -0.7933, 0.11975 V, -0.11979 V
     - from mode H
   * - P2 window
     - the same transient
     - 237.4 ns
     - 3.900 us (mode H plus half the longer period)
   * - OTA1 gain at 0 V, limits
     - ``ota_gain.sp``: DC sweep of the differential output from
       mid-scale outwards
     - 25200, +-0.925 V
     - 16150, +-1.029 V
   * - OTA1 loop f_u, slew
     - ``ota1.sp`` (Tian loop gain in P2), ``slew.sp`` (reference swap)
     - 23.1 MHz, 16.0 V/us
     - 1.86 MHz, 1.10 V/us
   * - OTA1 white, flicker K
     - ``ota1.sp``: .noise at the corner's temperature, white at fs/2, K
       from the in-band excess
     - 8.3e-17 V^2/Hz, 3.6e-12 V^2
     - 1.6e-15 V^2/Hz, 6.8e-12 V^2
   * - OTA2 gain at 0 V, f_u, slew
     - ``ota_gain.sp``, ``ota2.sp``, ``slew.sp``
     - 2170, 15.2 MHz, 16.8 V/us
     - 1543, 1.20 MHz, 1.17 V/us
   * - Comparator offsets
     - ``comparators.sp``: both instances, 14-strobe successive
       approximation
     - 0.9 uV at tt; -7.1 to +5.9 mV over the eight samples
     - from mode H
   * - Cs1, Ci1, C2v, C2y, C2f, Ci2
     - read from the netlist with the typical cap_cmim density; Cp1 from
       the feedback factor of ``ota1.sp``
     - Cp1 = 1.50 pF
     - Cp1 from the mode's own run

The integrator coefficients do not depend on the bias, so mode L takes
them from the mode H transient and saves that run. Note the following
limits of the parameters:

- In a mismatch sample the comparator offsets and the constant terms k01
  and k02 are those of the decks' own instances, drawn with the same seed
  but not the same devices as mod_h's fc_modulator.
- The capacitances use the typical cap_cmim density at every corner, so
  kT/C is 10 % off at the cap_bcs and cap_wcs corners. The ratios, which set
  the coefficients, come from the transient.
- The gain table has nine points evenly spread between the limits. Between
  0.46 V and 0.69 V the gain of OTA1 falls from 14300 to 73, and the model
  interpolates 1/A linearly across that span.
- OTA2's noise is not modelled. Stage 2's errors reach the output
  first-order shaped.

3. Benches
==========

The model bench (``tools/model_bench.py``, bench ``model``) prints the
figures of the rows below. Each SNDR takes 16 x 16384 clocks, decimated by
16 with a sinc^3 filter, and a 16384-point Blackman-Harris FFT of the
decimated stream, with the tone in +-4 bins and the DC lobe (bins 0 to 3)
left out (``tools/fc_spectrum.py``). At a corner it runs mode H at -6 dBFS
and 1 kHz, a level sweep from -100 to 0 dBFS, and mode L at -6 dBFS and
100 Hz. A mismatch sample runs mode H at -6 dBFS alone.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``sndr_h_db``, ``sndr_l_db``
     - SNDR at -6 dBFS, with noise
   * - ``dr_h_db``
     - SNDR less input level, median over the levels at or below -20 dBFS
   * - ``circuit_noise_h_uv``
     - in-band error power with noise less that of the same run without
       noise, referred to the input
   * - ``noise_estimate_h_uv``
     - the .noise-based estimate over the same band:
       [4kT/Cs1 + (1 + Cp/Cs1)^2 S_w f_nbw] B/(fs/2) + (1 + Cp/Cs1)^2
       (integral of S - S_w over B) + stage 2's kT/C, shaped
   * - ``noise_h_diff_db``
     - the model's circuit noise over the estimate, in dB
   * - ``c_v``
     - stage 2's weight on V1 against its weight on Y2, -kv kd/kf

The mode H transistor bench (``mod_h``) also runs the model. Its post
script runs the decks at the bench's corner, runs the model without noise
from the reset state on the transistor run's DC input, and reads the
model's record as it reads the transistor record: ``agree_pct`` compares
the triangle-weighted means of the same 256 codes, and ``kd_dev_pct`` to
``kf_dev_pct`` compare the per-clock fits of both stages. A stage 2 wired
with the wrong sign leaves the mean within 0.1 % but moves kv by 200 %
(``tests/test_model_agree.py``).

4. Results
==========

The table below gives the model bench's figures at tt from one
``signoff sim signoff/firstcascade.toml model --corner tt`` run of the
tree of commit 67a545d, with the drawn first integrator's extraction and every other block
from its schematic. The figures of every corner are in the datasheet (firstcascade
datasheet, section 5), from the CI run that it names, and the sweeps of
the model in the firstcascade model sweeps document.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Mode H
     - Mode L
   * - SNDR at -6 dBFS (limit 78 dB)
     - 82.7 dB
     - 81.6 dB
   * - SNDR without circuit noise
     - 88.2 dB
     - 85.7 dB
   * - Model's in-band circuit noise / .noise estimate
     - 12.5 / 11.9 uV (+0.43 dB)
     - 13.4 / 13.8 uV (-0.25 dB)
   * - Dynamic range (stretch 86 dB)
     - 87.8 dB
     -
   * - SNDR at 0 dBFS, peak
     - 88.4 dB, 88.7 dB at -0.5 dBFS
     -
   * - SNDR over eight mismatch samples
     - 82.8 to 83.3 dB
     -
   * - E1 weight c_v
     - 0.9931
     -

The SNDR of the 84 dB stretch row is 1.3 dB short at tt. The circuit
noise is the mean in-band error power of four seeds less that of the run
without noise, because noise dithers the quantization error that a single
noise-free run leaves tonal. The SNDR of one seed moved by 0.3 dB between
two runs whose flicker coefficients differed in the fifth digit, which is
the scatter of one 16384-point record. The model does
not overload at 0 dBFS, because stage 2 swings about +-0.24 V differential
there, inside the gain table's high-gain region.
