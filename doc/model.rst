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
    t       = v[n] + d - leak(v[n])
    v[n+1]  = clip(t - share (t - settle(v[n], t)))
    code[n] = y1[n-1] - y2[n] + y2[n-1]

The per-clock effects of each integrator are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Effect
     - Model
   * - Finite gain
     - leak(v) = (Cs + Ctop)/Ci times the OTA's input error at v, the
       integral of 1/A over the output, with 1/A linear between the nine
       points of the DC sweep. A constant gain A gives
       (Cs1 + Ctop) v/(Ci1 A1), which is a1 v/A1 within Ctop/Cs1.
   * - GBW and slew
     - The output slews at the measured rate until it is within slew x tau
       of its target, then settles with tau = 1/(2 pi f_u), f_u the loop
       unity-gain frequency with the integrating-phase load, for the rest
       of the P2 window. P1 recovers the charge left on the summing node's
       own capacitance and on Ci, so only share = (Cs1 + Ctop)/(Cs1 + Cp1 +
       Ci1) of the shortfall carries into the next clock (stage 2:
       Cs/(Cs + Ci2), with no parasitic counted).
   * - Output limits
     - The held output stops at the limits of the DC sweep, where the gain
       has fallen to 10.
   * - kT/C
     - Stage 1: 4kT/Cs1 a clock at the input, both phases and both halves.
       Stage 2: (C/Ci2)^2 4kT/C at V2 for C2v, C2y and C2f.
   * - OTA1 noise
     - (1 + Ctop/Cs1) times the sum of a white part of variance S_w f_nbw a
       clock and a flicker part from a bank of first-order filters, three
       poles a decade from 0.05 Hz to 0.3 fs, whose density follows K/f
       within 0.4 dB up to 0.45 fs. S_w f_nbw is the noise that P2 leaves
       on Cs1 (section 2).
   * - Comparator
     - A differential offset at its input.

Every noise source draws from its own fixed-seed stream (xorshift64 and
Box-Muller), so a run repeats exactly and a run without noise has the same
decisions wherever the states agree.

The summing node's own capacitance (OTA1's input, the wiring, Ci1's plate
and the junctions of the P2 and reset switches on that side) is never
reset, so its charge does not move from clock to clock. An offset or noise
voltage at OTA1's input moves V1 by a1 (1 + Ctop/Cs1) times itself a
clock, where Ctop is the parasitic that P1 resets together with Cs1 (the
top plate's wiring and the two switches on it). Cp1, which the model takes
from the measured feedback factor Ci1/(Cs1 + Cp1 + Ci1) and which holds
Ctop too, acts only through that factor. It sets the P2 loop and so the
bandwidth of the sampled noise. The offset bench of section 5 holds this
on transistors.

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
     - 15.6 MHz, 9.9 V/us
     - 1.19 MHz, 0.72 V/us
   * - OTA1 white, flicker K
     - ``ota1.sp``: .noise at the corner's temperature, white at fs/2, K
       from the in-band excess
     - 8.3e-17 V^2/Hz, 3.6e-12 V^2
     - 1.6e-15 V^2/Hz, 6.8e-12 V^2
   * - OTA1 noise bandwidth f_nbw
     - ``ota1.sp``: [S_w fs/2 + integral of S |T/(1 + T)|^2 from fs/2 to
       100 MHz] / S_w, with T the Tian loop gain
     - 33.6 MHz (2.15 f_u)
     - 1.90 MHz (1.60 f_u)
   * - Ctop
     - ``ota1.sp`` with ``top_plate.inc``: three copies of fc_sc1 at 1 kHz,
       scaled to the netlist's Cs1
     - 246 fF (4.10 % of Cs1)
     - 246 fF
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
     - Cs1 = 5.99 pF, Cp1 = 1.69 pF
     - Cp1 = 1.36 pF

Ctop is read at a summing-node port of three copies of fc_sc1: with P2
closed and the bottom plates on the references (Cs1 + Ctop + the summing
node's own part), with P1 closed (the summing node's own part), and with
P2 closed and the bottom plate driven (Cs1 alone). The closed P2 switch's
channel is counted in Ctop. The white density is taken at fs/2, and above
fs/2 the measured density is weighted by the closed P2 loop. The integral
stops at 100 MHz, because above it the open-loop input-referred density
rises with the fall of the OTA's own gain and S |T/(1 + T)|^2 falls only as
1/f, while the switches in series with Cs1 (about 1.4 kohm with 6 pF, a
pole near 19 MHz) keep that noise off the sampled charge. The flicker
coefficient is fitted over the band of the SNDR figures and then held to
the measured density over a band a decade wider below and four times wider
above, where its power may differ by no more than 1 dB (0.01 dB at tt in
both modes).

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
and 1 kHz (bin 128), a level sweep from -100 to 0 dBFS, and mode L at
-6 dBFS and 100.0977 Hz (bin 205). Both tones lie on a bin, because a tone
between bins leaks through the window: without noise, the ideal cascade of
``tests/cases/model_ideal_l.txt`` reads 87.4 dB at 100 Hz (bin 204.8) and
88.7 dB at bin 205. A mismatch sample runs mode H at -6 dBFS alone.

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
     - the .noise-based estimate over the same band, computed from the
       block runs' density, loop gain and capacitors and not from the
       parameter file: [4kT/Cs1 + (1 + Ctop/Cs1)^2 W] B/(fs/2) +
       (1 + Ctop/Cs1)^2 (integral of S - S_w over B) + stage 2's kT/C,
       shaped, with W = S_w fs/2 + integral of S |T/(1 + T)|^2 df from
       fs/2 to 100 MHz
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
``signoff sim signoff/firstcascade.toml model --corner tt --samples 0`` run
of the tree of commit 324eced (Cs1 = 6 pF, Ci1 = 24 pF), with the drawn
first integrator's extraction and every other block from its schematic.
The column "before" is the same run of the tree of commit 04fbe0e, whose
model referred OTA1's noise by (1 + Cp1/Cs1), leaked (Cs1 + Cp1)/(Ci1 A1),
carried the whole P2 shortfall and took f_nbw = (pi/2) f_u. The mismatch
samples were not run. The figures of every corner are in the datasheet
(firstcascade datasheet, section 5), from the CI run that it names, and the
sweeps of the model in the firstcascade model sweeps document. Both come
from the earlier model and Cs1 = 3 pF until they are run again.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Mode H
     - Mode H, before
     - Mode L
     - Mode L, before
   * - SNDR at -6 dBFS (limit 78 dB)
     - 84.9 dB
     - 84.3 dB
     - 84.3 dB
     - 83.1 dB
   * - SNDR without circuit noise
     - 87.9 dB
     - 88.0 dB
     - 87.6 dB
     - 86.6 dB
   * - Model's in-band circuit noise / .noise estimate
     - 8.48 / 8.26 uV (+0.22 dB)
     - 9.36 / 9.04 uV (+0.31 dB)
     - 9.02 / 9.48 uV (-0.43 dB)
     - 11.00 / 10.75 uV (+0.20 dB)
   * - Dynamic range (stretch 86 dB)
     - 90.1 dB
     - 89.7 dB
     -
     -
   * - SNDR at 0 dBFS, peak
     - 89.4 dB, 90.7 dB at -0.5 dBFS
     - 89.1 dB, 90.0 dB
     -
     -
   * - E1 weight c_v
     - 0.9935
     - 0.9935
     -
     -

The mode L tone moved from 100 Hz to bin 205, and the referral and the
noise bandwidth move the circuit noise. The
circuit noise is the mean in-band error power of four seeds less that of
the run without noise, because noise dithers the quantization error that a
single noise-free run leaves tonal. The SNDR of one seed moved by 0.3 dB
between two runs whose flicker coefficients differed in the fifth digit,
which is the scatter of one 16384-point record. The model does not overload
at 0 dBFS, because stage 2 swings about +-0.24 V differential there, inside
the gain table's high-gain region.

The noise_h row (``tools/noise_post.py``, extracted integrator, 70 C)
follows the same referral and noise bandwidth. The table below gives its
terms from ``signoff sim signoff/firstcascade.toml noise_h --corner
tt,ss_hot`` of the same two trees.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner
     - kT/C
     - Flicker
     - White
     - Total (limit 16 uV)
     - Before
   * - tt
     - 4.97 uV
     - 5.65 uV
     - 5.30 uV
     - 9.20 uV
     - 10.23 uV
   * - ss_hot
     - 4.97 uV
     - 5.75 uV
     - 5.83 uV
     - 9.58 uV
     - 10.18 uV

The referral 1 + Ctop/Cs1 reads 1.041 at tt and 1.034 at ss_hot, against
1.28 and 1.26 for (1 + Cp/Cs1), and f_nbw reads 28.7 and 36.4 MHz against
(pi/2) beta GBW = 21.4 and 21.7 MHz.

5. Transistor checks
====================

5.1 Offset in series with OTA1's input
--------------------------------------

The offset bench (``benches/int1_offset.sp``, ``tools/int1_offset_post.py``)
wires the extracted fc_ota1 and fc_sc1 as fc_integrator1 wires them, with a
source between the network's SUMP and OTA1's positive input, the real clock
generator, stage 2 and the comparator as load. It runs ten clocks of the
model's coefficient pattern at +1 mV and again at -1 mV and fits every
clock's step of V1 in both runs at once to the input, the decision, V1 and
the sign of the offset. Its post script measures Cs1 and Ctop at the same
corner (``benches/top_plate.sp``). The row ``offset_step`` holds the step
over 2 a1 (1 + Ctop/Cs1) mV within 2 %. The table below gives the runs of
``signoff sim signoff/firstcascade.toml int1_offset`` at commit 324eced.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - a1
     - Step over 2 a1 mV
     - 1 + Ctop/Cs1
     - Row figure
   * - tt
     - 0.24986
     - 1.0419
     - 1.0410
     - 1.0009
   * - ss_hot
     - 0.24964
     - 1.0383
     - 1.0336
     - 1.0046

A referral by (1 + Cp1/Cs1) would read 1.28, and the step matches
Cs1/Ci1 alone only within the 4 % of Ctop.

5.2 White noise through an integrator transient
-----------------------------------------------

``make noise_transient`` (``tools/noise_transient.py``, configuration
``signoff/noise_transient/noise_transient.toml``, not part of CI) checks
the white term once. It runs ``benches/noise_h.sp`` at the corner for S_w,
the P2 loop gain T and the transfer H from OTA1's input to the top plates
of Cs1, and then a transient of the extracted fc_ota1 and fc_sc1 wired as
in the offset bench (``benches/noise_transient.sp``), with mid-scale input
and alternating Y1, in which the offset source is a PWL. The PWL holds a
new normal sample every 4 ns, drawn with numpy's default generator from
seed 20261, with a density of 400 S_w (2.04 mV rms), so that the sampled
noise stands well above the simulator's error while OTA1 stays linear.
Each clock's step of V1, with V1 and the summing node averaged over a
window of P1, is fitted to the decision and to the summing node on both
sides of the step, and the residual is referred to OTA1's input by
a1 (1 + Ctop/Cs1). The table below gives the run at tt (27 C) at commit
f68c094, 199 clocks after three of reset, which took 31 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Value
     - Against the transient
   * - Noise that P2 leaves on Cs1, from the transient
     - 5.38e-7 V^2
     -
   * - Integral of S_pwl |T/(1 + T)|^2, the estimate's form
     - 8.06e-7 V^2
     - -1.76 dB
   * - Integral of S_pwl |H|^2, H the .ac transfer to the top plates
     - 6.43e-7 V^2
     - -0.78 dB

The transfer H comes from the noise_h deck of commit 63c9cb8, run
afterwards on the same header and netlist, and the script now prints both
comparisons (``ratio_db``, ``ratio_top_db``). The variance of 199 steps
scatters by about 10 % (0.44 dB). The loop
integral of the estimate therefore overstates the white noise that P2
leaves on Cs1 by about 1.8 dB for a source that is flat to 80 MHz, while
the transfer to the top plates, which holds the switches in series with
Cs1, comes within 0.8 dB. The estimate and the model keep the loop
integral, which errs on the safe side. A PWL holds no flicker and no rise
of the density above 20 MHz, so the check covers neither.
