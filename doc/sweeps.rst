.. ------------------------------------------------------------------------------
.. sweeps.rst    sweeps of the real-number model
.. ------------------------------------------------------------------------------

===========================
firstcascade model sweeps
===========================

1. Sweeps
=========

The real-number model of the cascade is run with one parameter changed at
a time to show how OTA1's finite gain, the error of stage 2's weight on V1
(c_v) and the input level set the in-band error, and how the modulator
overloads and recovers. ``tools/model_sweeps.py`` writes the parameter
files, runs ``build/model/fc_model`` and writes the tables of this document
into ``doc/sweeps_tables.rst``. ``make sweeps`` first runs the model bench
at tt and ss_hot for the parameter files and then the sweeps.

Every SNDR is taken as the model bench takes it, from 16 x 16384 clocks, a
sinc^3 decimation by 16 and a 16384-point Blackman-Harris FFT. The tone is
at -6 dBFS, 1 kHz in mode H and 100 Hz in mode L (the model bench now
takes 100.0977 Hz, bin 205), unless a level is named.
Runs with noise use seed 1. Every figure below comes from the model, with
parameters from ngspice runs of the blocks (the drawn first integrator from
its extraction, every other block from its schematic). The tables below
were made by this run:

.. include:: sweeps_tables.rst
   :start-after: .. run-start
   :end-before: .. run-end

The parameter files were written by
``signoff sim signoff/firstcascade.toml model --corner tt,ss_hot --samples 0 -j 2``
on the tree of commit c0c6635, whose circuits, decks and model are those of
commit f9c43cf. The files of both corners are the same to the last digit as
those of the CI run of f9c43cf.

2. Finite gain of OTA1
======================

OTA1's gain table (nine points of gain against differential output) is
scaled by one factor so that its gain at 0 V takes the value of the row.
The end points, where the gain has collapsed to 10 at the output limits,
are kept, and no inner point is scaled below 10, so the clipping of the
model does not change. The model's pole error of integrator 1 is
mu = (Cs1 + Ctop)/(Ci1 A1), with Ctop the parasitic that P1 resets
together with Cs1, because the rest of the summing node is never reset. The
tables and curves of this document were made with the earlier form
(Cs1 + Cp1)/(Ci1 A1) and are not yet regenerated. The measured E1 leakage is the in-band error of
the run without noise less that of a run with a gain of 1e12. The table
below gives the sweep at tt, mode H.

.. include:: sweeps_tables.rst
   :start-after: .. gain-start
   :end-before: .. gain-end

One noise-free record leaves tonal quantization error that moves by about
2.5 uV between runs whose leakage is far smaller (the 90 dB row), so a
measured leakage below about 3 uV is scatter. Where the run is not above
the reference, the table says so. The leakage with mu and the model's own
in-band E1 power (section 4) agrees with the measured leakage within
0.4 dB from 40 dB to 60 dB. With noise, the SNDR at 70 dB equals that of
the gain as designed, 60 dB costs 1.2 dB, and 50 dB falls below the
78 dB limit of mode H.

3. E1 weight error
==================

Stage 2's weight on V1 is scaled through s2_kv by (1 - eps), so a positive
eps lowers c_v = -kv kd/kf. The weight as designed is already below 1, so
the row eps = 0 holds 1 - c_v = +0.69 %, and eps near -0.7 % brings c_v
to 1. Both signs are run. The measured leakage is the in-band error of the
run without noise less that of a run with s2_kv set for c_v = 1 exactly.
The table below gives the sweep at tt, mode H.

.. include:: sweeps_tables.rst
   :start-after: .. mismatch-start
   :end-before: .. mismatch-end

With noise, an error of c_v up to 1.7 % costs at most 0.6 dB, and 2.7 %
costs 1.1 dB.

4. E1 and the shape of its leakage
==================================

E1 = Y1 - V1/(a1 Vref) is read per clock from the model's states in the
-6 dBFS run without noise. Its mean square is the 1/3 that the budget
takes, but its in-band power is lower than that of white noise, because the
first stage's error with a slow tone is not white. The table below compares
it with white E1.

.. include:: sweeps_tables.rst
   :start-after: .. e1-start
   :end-before: .. e1-end

The leakage transfer is found from the spectra. In bands of half an
octave from 125 Hz to 8 kHz, with DC and the tone and its harmonics to the
ninth left out, the mean power of the run less that of its reference is
divided by the mean power of E1 in the same band, and a line is fitted to
the ratio in dB against log frequency. Its level at 1 kHz is given beside
the expected 20 log(mu) for finite gain and 20 log((1 - c_v) 2 sin(pi f/fs))
for the weight error. The table below gives the fits.

.. include:: sweeps_tables.rst
   :start-after: .. shape-start
   :end-before: .. shape-end

Finite gain leaks E1 as a flat, unshaped floor at 20 log(mu), and the error
of c_v leaks it first-order shaped, rising 20 dB a decade. The gain as
designed leaves a floor within 2.5 dB of its mu.

5. Input level and overload
===========================

The level sweep runs both modes at tt with noise, from -100 dBFS to
+3 dBFS. The peaks of V1 and V2 and the number of clocks at which either
output stands at its OTA's limit are read from the states of the same runs.
The table below gives the sweep.

.. include:: sweeps_tables.rst
   :start-after: .. levels-start
   :end-before: .. levels-end

The table below sums the sweep up per mode.

.. include:: sweeps_tables.rst
   :start-after: .. summary-start
   :end-before: .. summary-end

Up to 0 dBFS no output reaches its limit. V1 peaks at 2 a1 Vref (0.30 V,
0.15 V a side), and V2 stays within 0.24 V, twice the size of kf, which
holds while E1 stays within +-1. Above 0 dBFS the tone's peaks exceed the DAC level of
stage 1, E1 leaves +-1, and stage 2, a first-order loop on E1, runs to its
limit first. At +0.1 dBFS the SNDR has fallen by 25 dB in mode H, and from
+0.5 dBFS both integrators stand at their limits for most of the record.

The comparators of the tt parameter set have offsets of about 1 uV. The
table below repeats the levels near full scale in mode H with comparator 1
offset by +30 mV, the 3-sigma figure of the headroom budget.

.. include:: sweeps_tables.rst
   :start-after: .. offset-start
   :end-before: .. offset-end

6. Recovery from overload
=========================

Each overload run starts from reset without noise, drives the input for the
clocks of the table, and then holds it at zero (``+input_clocks``) for
4096 clocks. The DC drives are held for 1024 clocks. The +3 dBFS tone is
cut after 1.25 periods, at its positive peak. The recovery is the number of
clocks from the first clock of zero input to the first clock from which
the magnitudes of V1 and V2 stay within their peaks of the -6 dBFS run
without noise of the same mode for the rest of the record. A run whose last clock is still
outside reads "not within 4096". The table below gives the runs at tt.

.. include:: sweeps_tables.rst
   :start-after: .. overload-start
   :end-before: .. overload-end

V1 leaves its limit in steps of kd (0.15 V) a clock and is back within
0.225 V after 5 clocks in mode H. V2 follows from its own limit. In mode L
the limits are wider (+-1.03 V), V1 settles into its idle cycle at another
phase, and stage 2 moves about half as far a clock, so it takes longer.

7. Worst corner
===============

The worst SNDR of the sign-off corners is at ss_hot in both modes. The
table below gives the model with noise at ss_hot, -6 dBFS, from the same
parameter run.

.. include:: sweeps_tables.rst
   :start-after: .. worst-start
   :end-before: .. worst-end

8. Against the architecture
===========================

The table below sets the model's figures from the run of section 1 against
the budget and the operating notes of firstcascade architecture, sections
4 and 5, and review finding M5.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Item
     - Architecture
     - Model
   * - Pole error of integrator 1
     - mu = a1/A1
     - mu = (Cs1 + Ctop)/(Ci1 A1), 1.04 times larger at tt (Ctop = 4.1 %
       of Cs1), +0.4 dB. The tables above took (Cs1 + Cp1)/(Ci1 A1), 1.5
       times larger, +3.5 dB
   * - In-band power of E1
     - white, 1/(3 OSR)
     - 1.9 dB below white; (1 - z^-1) E1 2.3 dB below
   * - Finite-gain leakage at A1 = 70 dB
     - 2.4 uV
     - 2.9 uV from mu and the model's E1, 2.3 uV measured (at the scatter)
   * - Finite-gain leakage at A1 = 40 dB
     - 76.5 uV (same formula)
     - 83.7 uV measured, 82.6 uV from mu and the model's E1
   * - Weight-error leakage at eps = 0.5 %
     - 2.2 uV
     - 1.7 uV from the model's E1
   * - c_v as designed at tt
     - eps <= 0.5 %
     - 0.99308, 1 - c_v = 0.69 %, 2.3 uV from the model's E1
   * - Leakage shape
     - flat for finite gain, first-order for eps
     - 0.3 dB/decade at A1 = 40 dB, 19.9 dB/decade at 1 - c_v = 2.68 %
   * - Maximum stable input
     - about -0.5 dBFS, stage 2 leaves its range
     - 0 dBFS. Stage 2 reaches its limit first, at +0.1 dBFS, or at 0 dBFS
       for 28 clocks with a 30 mV offset of comparator 1
   * - SNDR near full scale, mode H
     - 
     - 88.7 dB at -0.5 dBFS, 88.4 dB at 0 dBFS, 63.2 dB at +0.1 dBFS
   * - Recovery after overload
     - about 8 clocks
     - 9 clocks in mode H, 15 clocks in mode L

The model agrees with the architecture on the shapes of both leakages and
on the gain needed. A1 >= 70 dB keeps the finite-gain leakage near its
2.4 uV line, although two of the budget's assumptions are off in opposite
directions: mu is 3.5 dB larger than a1/A1, and the model's E1 has 1.9 dB
less in-band power than white noise, so the budget line is 1.6 dB low. The
weight-error line is 2.3 dB high for the same reason, and the design's
own c_v error at tt (0.69 %) is beyond the 0.5 % of the budget but leaks
about as much as the budget allows for 0.5 %.

The model disagrees on the overload. It holds every output within its
limits up to 0 dBFS, as the CI run of f9c43cf showed with 86.9 to 89.4 dB
at 0 dBFS in mode H over the four corners, and overloads between 0 and +0.1 dBFS, where the tone first exceeds
the DAC level of stage 1. The -0.5 dBFS of the architecture is not
reached even with a 30 mV offset of comparator 1, which moves the overload
to 0 dBFS. The recovery agrees in mode H (9 against about 8 clocks) and is
slower in mode L (15 clocks).

9. Figures
==========

.. include:: sweeps_tables.rst
   :start-after: .. figures-start
   :end-before: .. figures-end
