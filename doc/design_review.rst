.. ------------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their tests
.. ------------------------------------------------------------------------------

=====================
firstcascade review
=====================

1. Findings
===========

Before any circuit was drawn, each case below was computed from the plan's
figures or run on an ideal model of the cascade, in two passes over the
plan. The table below gives each case that held, with the change it made and
the run that now covers it. A key in the last column with a colon is a row of
``signoff/firstcascade.toml``; a key without one is on the pending list
because its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With OTA1 at 60 uW (12.5 uA per side), the full-scale step moves about
       2 pC per side through Ci1 after a 0.5 V wrong-way kick of V1, and
       slewing alone uses the whole 150 ns of settling at ss_hot.
     - high
     - OTA1 is sized for slewing by charge: 72 uA tail, 36 uA per output
       branch, gm of at least 400 uS at ss_hot. Settling is budgeted as slew
       time plus 6.9 time constants plus switch RC.
     - ``spec:settle_h`` at every corner (bench ``int1_settle``, which also
       prints the kick and its recovery)
   * - R2
     - A plain mean of 256 codes moves in 0.78 % steps and its end codes swing
       it by up to 1.6 % for microvolt input changes, so two correct runs can
       differ by more than the 1.5 % agreement limit.
     - high
     - The DC figures use a triangle weighting of the 256 codes after the
       first rising CLK that follows the release of RST (two cascaded
       128-code averages). The plain mean is printed beside it.
     - ``spec:convert_h``, ``spec:convert_l``; ``tests/test_mod_post.py``
       recovers 0.3 FS within 0.02 % from an ideal cascade
   * - R3
     - Minimum-length transmission gates at 0.60 V have almost no overdrive
       at ss_cold and 1.08 V, adding up to 18 ns of RC in series with Cs1.
     - medium
     - Mid-rail switches use longer channels (the threshold of this PDK falls
       with length), sized for at most 1 kohm over a passed voltage of 0.30
       to 0.90 V at every corner, with their junctions counted in the
       summing-node parasitic.
     - ``spec:switch_ron`` at every corner (bench ``sw_ron``);
       ``spec:settle_h`` at ss_cold
   * - R4
     - If stage 2 is wired like stage 1 it integrates -E1, the first-order
       error is doubled instead of cancelled (about 48 dB), and neither a DC
       mean nor a model built from capacitor values shows it.
     - medium
     - The polarities are fixed: C2v samples V1 cross-coupled and the Y1
       branch of stage 2 takes its rails swapped. The transistor run fits
       both integrators' per-clock steps and prints the interstage gain and
       the E1 weight with their signs.
     - ``spec:interstage_gain``, ``spec:e1_match`` (bench ``mod_h``);
       the model takes its coefficients from a transient of both
       integrators, and ``spec:agree_kv`` holds them to the transistors
   * - R5
     - With the folding PMOS and the NMOS sinks, OTA1's white noise is about
       twice the input pair's, so the in-band total is 14 uV and the 84 dB
       stretch row is missed at Cs1 = 3 pF.
     - medium
     - The noise budget takes the factor of 2. The stretch row is expected
       0.4 dB short, and Cs1 = 4 pF is the step once measured noise confirms.
     - ``spec:noise_h``; stretch row ``sndr_h_stretch``, which the model
       misses by 0.4 to 1.4 dB (firstcascade datasheet, section 8), and
       its attempts with Cs1 up to 7.5 pF (firstcascade SNDR stretch
       attempts)
   * - R6
     - With 30 mV comparator offsets E1 reaches 1.2, and with Ci2 = 400 fF
       stage 2 leaves its swing at -6 dBFS.
     - medium
     - Ci2 is 500 fF (a2 = 0.2), keeping c = 1. The largest stable input is
       about -0.5 dBFS.
     - ``spec:sndr_h_mismatch`` (bench ``model``); the overload runs of
       ``make sweeps``, in which the model holds to 0 dBFS, and to 0 dBFS
       with comparator 1 offset by 30 mV (firstcascade model sweeps,
       section 5)
   * - R7
     - Released after 16 clocks, the switched-capacitor CMFB still leaves
       about 110 mV of common-mode error, and a mode change does the same.
     - medium
     - RST is held for 64 clocks after power-up and after every mode change,
       and every whole-modulator bench runs 64 reset clocks first.
     - ``spec:startup``; ``mod_h`` and ``mod_l`` sequences; a mode-change
       run at tt (``make mode_change``, outside CI)
   * - R8
     - With stage 2 dead (Y2 feedback reversed or open) the triangle mean
       still lands within 0.6 % of the input, so ``convert_h`` passes while
       the real SNDR is about 54 dB; crossing V1 and the Y1 selects between
       the blocks also passes, at 48 dB.
     - high
     - ``mod_h`` samples V1, V2, Y1 and Y2 at every strobe and fits V2's
       step to the other three. Rows of the project hold the interstage gain,
       the E1 weight and the share of clocks on which Y2 follows the sign of
       V2, and the cancelled code is compared with the algebra on the same
       decisions.
     - ``spec:interstage_gain``, ``spec:e1_match``, ``spec:y2_follows``,
       ``spec:code_algebra``, pending until the whole-modulator transient
       completes; ``tests/test_mod_post.py`` shows the dead and crossed
       cases on an ideal cascade

2. Findings on the landed design
================================

The first landing was then rerun block by block and as a whole modulator
(Review of the first landing, sections 2 to 4). The table below gives each
finding with its repair, or the pending key where the repair is not done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The whole-modulator transient stopped with a timestep of delmin/8 a
       few tenths of a nanosecond after a CLK edge: mode L at tt at clock
       10, mode H at tt at clock 289.5 and at ff_cold at clock 66.5.
     - high
     - Every bench that drives CLK builds each edge from two half-swing
       ramps in series. Every internal net of fc_clockgen, fc_comparator
       and fc_dacdrive carries 2 fF of estimated wire, and every series
       stack has its late input next to the output. The runs still
       stopped about 10 ns after a rising CLK edge, at reltol=5e-4 within
       24 clocks and at 1e-4 once at clock 274 of 322 at ss_hot
       (firstcascade failures, 2.3 and 2.11). Every bench that runs the
       clock generator for many clocks now puts breakpoints 0.5 ns apart
       from 1 ns to 16.5 ns after every CLK edge, so that no trial step
       through the phase switching is longer than 0.5 ns, and runs at
       reltol=1e-3. All five whole-modulator runs then complete.
     - ``spec:convert_h`` at four corners and ``spec:convert_l`` (benches
       ``mod_h``, ``mod_l``); ``spec:clock_gap``, ``spec:comp_decide``,
       ``spec:dac_delay`` at four corners
   * - F2
     - The operating point failed at ss_cold, and elsewhere both SR latches
       sat half set, so 0.72 mA flowed from VREFP to VREFN at the start.
     - high
     - RST holds each comparator's Q low through an AOI gate. The
       whole-modulator benches ramp the supply, references, bias and input
       from zero with RST high, so the operating point is all zero.
     - ``spec:reset_ref`` (VREFP current over the reset clocks, bench
       ``mod_h``); ``spec:convert_h`` at ss_cold
   * - F3
     - The mode H deck cost 3.3 to 3.5 CPU s a clock, most of it in the
       24 delay stages of fc_clockgen switching one after another.
     - medium
     - The delays are two inverters with 2.2 um channels per chain. The
       breakpoint grid of F1 lets the whole-modulator benches run at
       reltol=1e-3, and trapezoidal integration with a second grid through
       the supply ramp takes a quarter off that, so a mode H run takes
       about 12 CPU minutes for 322 clocks, against 15 with gear and 29 at
       reltol=1e-4 (firstcascade failures, 2.15). The README gives each
       bench's CPU time from one CI run.
     - ``spec:clock_gap`` at four corners; README section 5
   * - F4
     - OTA1's DC gain is 48.3 dB at ss_hot at the edge of the swing, and
       the leakage it leaves costs several dB of SNDR in an ideal cascade.
     - high
     - Each NMOS cascode of OTA1 is regulated by a one-transistor booster,
       the input pair is cascoded, and the PMOS devices of both OTAs are
       four times as wide with 25 mV of degeneration (firstcascade OTA gain,
       section 1). The worst gain is 72.7 dB, at ss_hot.
     - ``spec:gain_ota1`` at every corner (bench ``ota1_ac``)
   * - F5
     - With every whole-modulator run completing, the ``.ci/run`` of commit
       bdc5715 took 197 CPU minutes, more than a 2-core machine gives in
       120 minutes.
     - medium
     - The whole-modulator, startup, ota1_offset and sc2_ratio benches run
       at reltol=1e-3 with the breakpoint grid of F1, and startup steps at
       up to 10 ns in place of 2 ns. Three ``.ci/run`` runs of those
       benches took 129.5, 156.8 and 146.7 CPU minutes on the same 8-core
       machine, so the budget was not held with margin. The whole-modulator
       and startup benches now run trapezoidal integration, and the
       mismatch benches leave gmin stepping out of their operating points
       (firstcascade failures, 2.15 and 2.16). The ``.ci/run`` of commit
       40c2ef7, on a clean clone with an empty HOME, took 108.5 CPU minutes
       and 30.3 minutes, with both configurations at SIGNOFF OPEN and PASS.
       README section 5 gives the CPU minutes of each bench.
     - README section 5
   * - F6
     - The DC figures take their codes from an Icarus replay of fc_cancel
       on the recorded decisions, not from fc_cancel as it ran in the loop.
     - medium
     - The DC figures read the three output bits of fc_cancel from the
       loop after each rising CLK edge. The replay and the algebra on the
       sampled decisions check every code of the window. On the records of
       the mode H runs at four corners and the mode L run at tt, the
       figures are unchanged and no code differs.
     - ``spec:convert_h``, ``spec:code_algebra`` (bench ``mod_h``);
       ``tests/test_mod_post.py``
   * - F7
     - This document said that the plan was worked through by hand.
     - low
     - It now says what was computed and run.
     - this document

3. Findings on the model plan
=============================

The closed corners were then run again from a fresh clone, and the plan
for the model was worked through the landed design (Review of the closed
corners and of the model plan, section 2). The table below gives each
finding with its repair and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - ``make run`` in a fresh clone stopped after 0.7 s, because mod_h
       reads the drawn integrator's merged extraction and only ``make all``
       wrote it.
     - high
     - ``make run`` builds the layout, its extraction and the real-number
       model first (firstcascade failures, 4.1).
     - ``git clone`` and ``make run`` in a fresh folder with an empty HOME
       (README section 3)
   * - M1
     - Stage 2's Y1 weight leaks E1 second-order shaped, so a planted fault
       on C2y cannot fail sndr_h. The weight that leaks first-order is
       c_v = e1_match x interstage gain.
     - high
     - The planted circuit fault leaves one of the four C2v units of the
       P half out (``c2v_unit_missing``), aimed at ``sndr_h_typical``, a
       copy of sndr_h at tt. The model bench prints c_v at every corner
       and sample.
     - ``spec:sndr_h_typical`` with the fault ``c2v_unit_missing``
       (bench ``model``)
   * - M2
     - Block runs at four corners and eight samples in both modes, with a
       fault rerunning them at every corner, would add about 40 CPU
       minutes and take CI to about 170.
     - high
     - Mismatch samples run mode H alone, mode L and the level sweep run
       at the corners, mode L reuses the mode H integrator transient, and
       the fault is aimed at a row held at tt. The block runs of mode H
       take about 55 CPU s a corner or sample.
     - README section 5
   * - M3
     - The triangle-weighted mean equals the input plus stage 1's offset in
       any cascade, so a model with stage 2 of the wrong sign still agrees
       within about 0.1 %.
     - high
     - mod_h runs the noise-free model from the reset state on the same
       input and fits its record per clock as it fits the transistor
       record. Rows hold kd, kv, ky and kf within 0.5 %.
     - ``spec:agree_kd``, ``spec:agree_kv``, ``spec:agree_ky``,
       ``spec:agree_kf`` (bench ``mod_h``); ``tests/test_model_agree.py``
       shows the miswired stage 2 failing kv by 200 %
   * - M4
     - A 16384-point FFT of the undecimated mode H stream has 125 Hz bins,
       and its DC and tone lobes hide three quarters of OTA1's in-band
       noise, so sndr_h reads about 1.3 dB high.
     - medium
     - 16 x 16384 clocks, sinc^3 decimation by 16 and a 16384-point
       Blackman-Harris FFT of the decimated stream, with +-4 signal bins.
     - ``tests/test_fc_spectrum.py``, with tones on and off a bin in both
       modes
   * - M5
     - A model with linear integrators stays bounded at any input and
       shows no overload.
     - medium
     - Each OTA's gain against output voltage and its output limits come
       from a DC sweep at the corner and mode, and the model clips there.
     - ``tests/test_model.py`` (clipping and recovery); the level sweep of
       the model bench; the overload and recovery runs of ``make sweeps``
       (firstcascade model sweeps, sections 5 and 6)

4. Findings on the release
==========================

The signed-off release at Cs1 = 3 pF was read again as at a design review,
and each case below was run on a short ngspice deck or an ideal-element
circuit. The table below gives each finding with the change it made and
the row or run that now covers it. Every change was made with Cs1 = 6 pF
and Ci1 = 24 pF (1.5 pF units), which the product now takes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In P1 Cs1 leaves the summing node, so OTA1's feedback factor rises
       and its load falls. OTA1 read 34 to 41 degrees there and OTA2 40 to
       46, while the rows measured P2 alone.
     - high
     - Each OTA carries two MIM capacitors across its outputs, one each
       way round (2 x 0.6 pF in OTA1, drawn, and 2 x 63 fF in OTA2). The
       AC benches take the phase as a parameter, and the P2 load no longer
       holds C2v, which stage 2 connects to V1 in P1 alone.
     - ``spec:pm_ota1_p1``, ``spec:pm_ota2_p1``, ``spec:cm_pm_ota1_p1``,
       ``spec:cm_pm_ota2_p1`` in both modes, ``spec:pm_ota2_l`` beside the
       locked P2 rows (firstcascade OTA margins)
   * - D2
     - OTA1's tail cascode was in triode at every corner, and each folding
       source carried exactly the tail current, so a fully steered pair
       starved its folding node on every full-scale kick.
     - medium
     - The tail cascode is removed, the tail and sinks run at 1 uA/um, and
       the folding sources carry 1.2 times the tail in both OTAs.
     - ``spec:ota_headroom`` (bench ``ota_headroom``) at every corner and
       in both modes
   * - D3
     - The sinks' Vds is the booster's Vgs, which falls with fast NMOS and
       heat, and put the sinks in triode at fs and ff, 70 C.
     - medium-low
     - The lower sink density above. The crossings run the headroom row
       at x_fs_hot and x_ff_hot.
     - ``make crossings`` (firstcascade crossings); mode H holds there,
       mode L misses and stands as ``ota_headroom_crossings_l``
   * - D4
     - In mode L the folding sources of both OTAs were in triode at ss, and
       no row judged OTA1's mode L gain.
     - medium-low
     - The VBPC stack of fc_bias takes a long PMOS that a switch shorts in
       mode H, so the cascode gates follow the mode.
     - ``spec:gain_ota1_l``, ``spec:ota_headroom`` in mode L
   * - D5
     - sw_ron measured the mid-rail gates at 0.60 V, but they peak near
       0.70 V, where they read 1446 ohm (fc_sc1) and 1826 ohm (fc_sc2) at
       ss_cold against the 1000 ohm row.
     - medium
     - The bench sweeps the passed voltage from 0.30 to 0.90 V in 10 mV
       steps and takes the largest value. The mid-rail PMOS is 30 um in
       fc_sc1 (drawn) and 24 um in fc_sc2.
     - ``spec:switch_ron`` at every corner; planted fault
       ``sc2_switch_min_length``
   * - M6
     - The model and the noise estimate referred OTA1's noise by
       (1 + Cp1/Cs1) and leaked (Cs1 + Cp1)/(Ci1 A1) a clock, although the
       summing node's own charge never moves. Every noise figure read
       about 1 dB pessimistic.
     - high
     - OTA1's noise is referred by 1 + Ctop/Cs1, with Ctop the parasitic
       that P1 resets with Cs1 (measured on the extracted fc_sc1, about
       0.25 pF at tt), and the leak is (Cs1 + Ctop)/(Ci1 A1).
     - ``spec:offset_step`` (bench ``int1_offset``): +1 mV and -1 mV in
       series with OTA1's input of the extracted integrator move V1 by
       2 a1 (1 + Ctop/Cs1) mV a clock within 2 %; a (1 + Cp1/Cs1)
       referral reads about 1.28
   * - M7
     - The noise-consistency rows compared the model with an estimate made
       from the model's own parameter file through its own formula, and
       the flicker fit covered exactly the row's band.
     - high
     - The white term comes from the P2 loop's own .noise and loop-gain
       data, and the flicker fit is held to the density on a band ten
       times wider below and four times above. A seeded PWL noise
       transient of the integrator checks the estimate once.
     - ``spec:noise_model_h``, ``spec:noise_model_l``; ``make
       noise_transient`` (firstcascade model, section on the noise check)
   * - M8
     - The mode L tone at 100 Hz lay between bins and read about 0.4 dB
       low from window leakage.
     - medium
     - Tones on a bin in both modes (1 kHz, and 100.0977 Hz, bin 205).
     - ``tests/test_fc_spectrum.py``, ``tests/test_model_sndr.py``
   * - M9
     - The model carried the whole of P2's settling shortfall into the
       next clock, which overstates a GBW or slew sweep about 5.5 times.
     - low
     - fc_integrator carries (Cs1 + Ctop)/(Cs1 + Cp1 + Ci1) of it.
     - ``tests/test_model.py``
   * - N2
     - The README's commands first appeared on line 218, fc_model had no
       usage text, and ``tools/model_bench.py -h`` ran and left a log in
       the working folder.
     - medium
     - The README opens with the design, a headline table and the two
       commands. fc_model prints its options on +help or a bare call, and
       model_bench.py takes -h and refuses to run without signoff's run
       folder.
     - README sections 1 to 3; ``tests/test_model.py``,
       ``tests/test_model_sndr.py``
   * - N3
     - Datasheet sections 1, 4.3 and 6 to 8 and README section 3 gave
       Cs1 = 3 pF figures and status, and a false start-up claim.
     - medium
     - Each cites the CI run of 2fe4569 or says it was not rerun.
     - documents only
