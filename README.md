# firstcascade

firstcascade is a second-order 1-1 cascaded (MASH) switched-capacitor
delta-sigma modulator for the biopotential channel of a wearable patch chip,
on IHP SG13G2 at 1.2 V. Two first-order stages with 1-bit quantizers run at an
oversampling ratio of 128, in mode H (2.048 MHz clock, 8 kHz band) or mode L
(128 kHz, 500 Hz). The second stage integrates the first stage's quantization
error E1, and the cancellation logic forms

    Y[n] = Y1[n-1] - Y2[n] + Y2[n-1]

so that only the second-order-shaped error of stage 2 is left. Full scale is
the differential reference, 0.6 V peak. The circuit is hand-written SPICE on
sg13_lv MOS, cap_cmim and rppd, the first integrator (Cs1 = 6 pF, Ci1 =
24 pF a side) is drawn, and the
logic is SystemVerilog. A real-number SystemVerilog model, parameterised
from block simulations at each corner, gives the SNDR figures.

The datasheet of both modes is `doc/datasheet.rst`: pins, operating
conditions, timing and reset, the performance tables at every corner, and
the curves (spectra, SNDR against level with the overload, and the sweeps
of OTA1's gain and of the E1 weight).

## 1. Block diagram

```
            VREFP VREFN VCM                    IREF   MODE_H
                 |                               |      |
   VINP  +-------v--------+   V1P/V1N   +--------v------v--+
   ----->| fc_integrator1 |------+----->|     fc_bias      |--> VBN VBP VBPC VBNC
   VINN  | fc_ota1+fc_sc1 |      |      +------------------+    (both OTAs)
   ----->|  Cs1 6 pF      |      |
         |  Ci1 24 pF     |      |  crossed  +----------------+  V2P/V2N
         +-------^--------+      +---------->| fc_integrator2 |---------+
                 | DP DN         |           | fc_ota2+fc_sc2 |         |
          +------+------+   +----v------+    +---^--------^---+   +-----v-----+
          | fc_dacdrive |<--| fc_compar-|--Y1---->| AP AN  | FP FN| fc_compar-|
          +-------------+   | ator      |   fc_dacdrive    +------| ator      |--Y2
                            +-----------+                 fc_dacdrive+--------+
   CLK --> fc_clockgen --> P1 P1D P2 P2D STROBE (and complements)
   Y1, Y2, CLK --> fc_cancel (rtl/fc_cancel.sv) --> code[2:0] (-3, -1, +1, +3)
```

## 2. Headline figures

The table below gives the worst corner of each main row, over tt, ss_cold,
ss_hot and ff_cold, from the `signoff run` of both configurations in one
`.ci/run` on a clean clone of commit 2fe4569 (section 6). OTA1 and the
first integrator's network are simulated from the extraction of their
layout, the other blocks from their schematics, and the SNDR rows from the
real-number model that the same run parameterises from block runs. Section
4 gives every corner.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| SNDR, mode H, -6 dBFS at 1 kHz (`model.sndr_h_db`) | >= 78 dB | 84.70 | ss_hot | model |
| The same against the stretch row | >= 84 dB | 84.70 | ss_hot | model |
| SNDR, mode L, -6 dBFS at 100.1 Hz (`model.sndr_l_db`) | >= 78 dB | 85.04 | ss_hot | model |
| SNDR, mode H, eight mismatch samples at tt | >= 78 dB | 84.83 | tt | model |
| Dynamic range, mode H (`model.dr_h_db`, stretch row) | >= 86 dB | 87.31 | ss_cold | model |
| Input-referred noise at 70 C (`noise_h.noise_uv`) | <= 16 uV | 8.99 | ss_cold | estimate from .noise, extracted |
| DC conversion error, mode H (`mod_h.error_pct`) | <= 2.5 % | 0.072 | ff_cold | extracted |
| Power, mode H (`mod_h.power_uw`) | <= 500 uW | 271.3 | tt | extracted |
| Power, mode L (`mod_l.power_uw`) | <= 70 uW | 18.5 | tt | extracted |
| Integrator 1 settling error (`int1_settle.settle_pct`) | <= 0.1 % | 0.0462 | ss_hot | extracted |
| Start-up common-mode error (`startup.cm_error_mv`) | <= 30 mV | 36.8 | ss_cold | extracted |
| OTA1 phase margin, P2 load (`ota1_ac.pm_deg`) | >= 55 deg | 75.9 | ff_cold | extracted |
| OTA1 phase margin, P1 load, both modes (own row) | >= 55 deg | 56.6 | ff_cold | extracted |
| OTA2 phase margin, P1 load, both modes (own row) | >= 55 deg | 59.9 | ff_cold | schematic |
| OTA1 DC gain over +-0.15 V a side (own row) | >= 70 dB | 72.6 | ss_hot | extracted |
| The same in mode L (own row) | >= 70 dB | 85.8 | ss_hot | extracted |
| Least Vds - Vdsat of both OTAs, both modes (own row) | >= 0 mV | 7.0 | ss_hot | extracted OTA1 |
| Largest mid-rail switch resistance, 0.30 to 0.90 V (own row) | <= 1000 ohm | 749 | ss_cold | extracted fc_sc1 |
| Offset step over 2 a1 (1 + Ctop/Cs1) mV (own row) | 0.98 to 1.02 | 0.6361 | ss_hot | extracted |
| Model DAC step against the transistors (own row) | <= 0.5 % | 0.708 | ss_cold | model and extracted |

In that run `signoff/integrator1.toml` ended SIGNOFF PASS, and
`signoff/firstcascade.toml` ended SIGNOFF FAIL with 52 of 55 rows met and
the three planted faults caught. Three rows are missed since the OTA repair:
the locked start-up row (34.4 to 36.8 mV against 30 mV at every corner),
the model's DAC-step agreement at ss_cold (0.708 % against 0.5 %), and
the offset step at ss_cold and ss_hot (0.789 and 0.636 against 0.98 to
1.02). The first two stood on the pending list in that run, and the third
was added after it, so the same tree now ends SIGNOFF OPEN. The causes are
not traced (firstcascade failures, 6.11 and 6.12). The SNDR stretch row
(84 dB) and the dynamic-range stretch row (86 dB) are met at every corner.

## 3. Use

Two commands cover the everyday work. Both run from a fresh clone.

| Command | What it does | Where the results land |
|---|---|---|
| `make test` | The project's own tests: the measurement scripts against records with known answers, the model against an ideal cascade, about 30 s. | pytest's summary on the terminal |
| `make run` | Builds the layout, its extraction, the co-simulation model of the logic and the real-number model, then runs the whole modulator on transistors in mode H, DC +0.3 FS at tt with fc_cancel in the loop, about 20 CPU minutes here. It prints signoff's rows, then every figure of the run whole (error_pct, mean_weighted_fs, power_uw, interstage_gain, e1_match, agree_pct, kd_dev_pct and the rest). | the terminal, and `build/signoff/firstcascade.sim.mod_h/spec/mod_h/tt` (`run.log`, `post.log`) |

`signoff` is the project's sign-off command. Only a last line of `SIGNOFF
PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means every miss
stands on the pending list, `signoff/pending`, which CI prints.


The project needs the tools below.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6c | sign-off of both configurations |
| ngspice | 45, with the XSPICE d_cosim device and ivlng.so | every bench |
| IHP SG13G2 PDK | 0.3.0, under `$PDK_ROOT` | devices, models, PCells, DRC and LVS decks |
| Icarus Verilog | 13.0 | the logic's benches and its model in the transistor runs |
| Yosys | 0.69 | synthesis of the logic |
| OpenROAD and OpenROAD-flow-scripts | 26Q2, under `$FLOW_HOME` | place and route of the logic |
| KLayout | 0.30.8, with its Python module | the layout script and DRC |
| Magic and Netgen | 8.3.629 and 1.5.321 | extraction and LVS, through `signoff` |
| Verilator | 5.046 | the real-number model |
| Python | 3.11 with NumPy and pytest | measurement scripts and their tests |
| matplotlib | 3.11 | the curves of `make sweeps`, outside CI |

| Command | What it does |
|---|---|
| `make run` | The main job, from a fresh clone too: it builds the layout, its extraction, the co-simulation model of the logic and the real-number model, then runs the whole modulator on transistors in mode H, DC +0.3 FS at the typical corner, with fc_cancel in the loop. It prints the triangle-weighted mean of the 256 codes, the plain mean beside it, the power, and the noise-free model's mean and per-clock coefficients against the transistors. |
| `make model` | Builds the real-number model with Verilator (`build/model/fc_model`) and Icarus (`build/model/fc_model.vvp`). `make all` runs it too. |
| `make layout` | Draws the first integrator into `build/layout` (fc_integrator1, fc_ota1 and fc_sc1). `make all` runs it too, because sign-off reads these GDS files. |
| `make test` | The project's own tests: the measurement code against known records. CI runs it. |
| `make signoff` | `signoff run` on each configuration in `signoff/`. |
| `make sweeps` | Runs the model bench at tt and ss_hot for parameter files, then the model over OTA1's gain, the E1 weight error and the input level with the overload and recovery runs, and writes `doc/sweeps_tables.rst` and the `doc/sweep_*.png` curves (`doc/sweeps.rst`). It took 4.3 CPU minutes and needs matplotlib. Outside CI. |
| `make datasheet RUN="..."` | Writes the datasheet's performance tables (`doc/datasheet_tables.rst`) from the last `signoff run` of both configurations, which RUN names. |
| `make picture` | Draws `doc/fc_integrator1_layout.png` from the GDS with KLayout. |
| `make crossings` | Each block's shortest bench at the crossings of the supply and temperature ranges and of the passives against the transistors, outside CI (`doc/crossings.rst`). |
| `make mode_change` | The whole modulator through mode H, mode L and mode H again, with 64 reset clocks after each change, outside CI. |
| `make noise_transient` | OTA1's white noise as a seeded PWL at its input through 199 clocks of the extracted first integrator at tt, against the loop integral of the noise estimate (`doc/model.rst`, section 5.2). It took 31 CPU minutes. Outside CI. |
| `sh flow/run_flow.sh` | fc_cancel through the stock OpenROAD flow, printing slack and route violations. |

`make run` took 20.8 CPU minutes and 20.6 minutes in a fresh clone of commit
02f553c with an empty HOME, building included (`/usr/bin/time`). It printed
error_pct 0.0613 %, power_uw 271.3 and agree_pct 0.0121 %, the figures of
mod_h at tt in the clean-clone CI run of commit 2fe4569 (section 4), and
mean_weighted_fs 0.29954, as the clean-clone CI run of 02f553c printed.

CI (`.ci/run`) installs what it uses, builds the layout, its extraction, the
co-simulation model of the logic and the real-number model (`make all`),
runs `make test`, prints `signoff/pending` and runs `signoff run` on
every configuration.

## 4. Results at every corner

The table below gives every row of `signoff/firstcascade.toml` and of
`signoff/integrator1.toml` at each corner, from `spec/values.csv` of the
same CI run of commit 2fe4569. Rows held in both modes or phases give
their worst. Mismatch rows give their worst sample. The datasheet gives the
same figures with their limits (`doc/datasheet_tables.rst`).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `agree_h` | <= 1.5 % | 0.01211 | 0.07267 | 0.04845 | 1.11e-14 |
| `agree_kd` | <= 0.5 % | 0.06061 | 0.7075 | 0.3066 | 0.03256 |
| `agree_kf` | <= 0.5 % | 0.0741 | 0.1331 | 0.09874 | 0.04222 |
| `agree_kv` | <= 0.5 % | 0.09745 | 0.1686 | 0.1488 | 0.07586 |
| `agree_ky` | <= 0.5 % | 0.009579 | 0.0388 | 0.01034 | 0.03787 |
| `cancel_cosim` | <= 0  | 0 |  |  |  |
| `clock_gap` | >= 1.5 ns | 2.902 | 3.62 | 4.299 | 2.172 |
| `clock_p2` | >= 230 ns | 237.4 | 235.8 | 234.3 | 239 |
| `cm_pm_ota1` | >= 45 deg | 92.18 | 91.84 | 91.84 | 92.65 |
| `cm_pm_ota1_p1` | >= 45 deg | 83.62 | 82.86 | 83.63 | 83.71 |
| `cm_pm_ota2` | >= 45 deg | 84.43 | 84.38 | 84.5 | 84.4 |
| `cm_pm_ota2_p1` | >= 45 deg | 74.05 | 73.69 | 73.95 | 74.26 |
| `code_algebra` | <= 0  | 0 | 0 | 0 | 0 |
| `comp_decide` | <= 5 ns | 0.8761 | 1.373 | 1.373 | 0.6157 |
| `comp_offset` | <= 30 mV | 14.33 |  |  |  |
| `comp_range` | >= 1  | 1 | 1 | 1 | 1 |
| `convert_h` | <= 2.5 % | 0.0613 | 0.04902 | 0.05074 | 0.07234 |
| `convert_l` | <= 2.5 % | 0.03779 |  |  |  |
| `dac_delay` | <= 2 ns | 0.3218 | 0.4827 | 0.4924 | 0.2296 |
| `dr_h` | >= 86 dB | 91.17 | 87.31 | 89.97 | 90.67 |
| `e1_match` | 0.95 to 1.05  | 0.9968 | 0.9973 | 0.9978 | 0.9961 |
| `e1_match_l` | 0.95 to 1.05  | 0.9968 |  |  |  |
| `gain_ota1` | >= 70 dB | 81.63 | 77.59 | 72.62 | 84.78 |
| `gain_ota1_l` | >= 70 dB | 94.59 | 95.76 | 85.76 | 95.21 |
| `gain_ota2` | >= 50 dB | 64.3 | 63.66 | 60.92 | 66.16 |
| `interstage_gain` | 0.97 to 1.03  | 1 | 1 | 1 | 1 |
| `interstage_gain_l` | 0.97 to 1.03  | 1 |  |  |  |
| `interstage_mismatch` | -0.5 to 0.5 % | -0.2875 |  |  |  |
| `logic_bench` | <= 0  | 0 |  |  |  |
| `logic_hold` | >= 0 ns | 0.1063 |  |  |  |
| `logic_reset` | <= 0  | 0 |  |  |  |
| `logic_route` | <= 0  | 0 |  |  |  |
| `logic_setup` | >= 0 ns | 189.1 |  |  |  |
| `noise_h` | <= 16 uV | 8.88 | 8.989 | 8.989 | 8.885 |
| `noise_model_h` | -1 to 1 dB | 0.09009 | 0.1269 | 0.09089 | -0.08426 |
| `noise_model_l` | -1 to 1 dB | -0.1199 | 0.05767 | -0.1712 | 0.02122 |
| `offset_step` | 0.98 to 1.02  | 0.994 | 0.7885 | 0.6361 | 0.9967 |
| `ota1_offset` | -3 to 3 mV | -1.727 |  |  |  |
| `ota_headroom` | >= 0 mV | 13.25 | 11.52 | 7.01 | 12.73 |
| `pm_ota1` | >= 55 deg | 77.8 | 78.43 | 79.44 | 75.92 |
| `pm_ota1_l` | >= 55 deg | 81.36 | 82.01 | 82.37 | 80.12 |
| `pm_ota1_p1` | >= 55 deg | 59.69 | 60.16 | 62.84 | 56.57 |
| `pm_ota2` | >= 55 deg | 76.85 | 77.21 | 78.78 | 74.82 |
| `pm_ota2_l` | >= 55 deg | 80.88 | 81.5 | 82.06 | 79.52 |
| `pm_ota2_p1` | >= 55 deg | 62.82 | 63.07 | 65.95 | 59.9 |
| `power_h` | <= 500 uW | 271.3 |  |  |  |
| `power_l` | <= 70 uW | 18.46 |  |  |  |
| `reset_ref` | <= 20 uA | 5.319 | 5.848 | 5.805 | 4.785 |
| `settle_h` | <= 0.1 % | 0.001071 | 0.01116 | 0.04619 | 0.002262 |
| `sndr_h` | >= 78 dB | 85.14 | 85.24 | 84.7 | 85.57 |
| `sndr_h_mismatch` | >= 78 dB | 84.83 |  |  |  |
| `sndr_h_stretch` | >= 84 dB | 85.14 | 85.24 | 84.7 | 85.57 |
| `sndr_h_typical` | >= 78 dB | 85.14 |  |  |  |
| `sndr_l` | >= 78 dB | 85.35 | 85.54 | 85.04 | 85.51 |
| `startup` | <= 30 mV | 34.63 | 36.83 | 35.01 | 34.42 |
| `switch_ron` | <= 1000 ohm | 350.1 | 748.9 | 626.8 | 217.8 |
| `y2_follows` | >= 95 % | 99.61 | 99.61 | 99.61 | 99.61 |

Four planted faults, each a patch applied to a copy, are run by `signoff
run` and must each fail their row:

| Fault | Slip | Caught by |
|---|---|---|
| `ci1_unit_swapped` (`integrator1.toml`) | a Ci1 unit of the layout wired to the wrong node | `lvs` |
| `sc2_switch_min_length` | a stage-2 mid-rail switch drawn at minimum length | `spec:switch_ron` |
| `c2v_unit_missing` | one of the four C2v units of stage 2's P half left out | `spec:sndr_h_typical`, the model reading 67.8 dB with c_v = 0.759 |
| `cancel_y2_sign` | Y2[n-1] subtracted instead of added in `rtl/fc_cancel.sv` | `spec:logic_bench`, 2112 of 2114 checks failing |

| Logic row | Limit | Figure |
|---|---|---|
| Self-checking bench (`logic_tb.failures`) | 0 | 0 |
| Reset test (`logic_reset.unknown_outputs`) | 0 | 0 |
| Setup and hold slack, routed, slow and fast Liberty with 5 % derate (`logic_flow`) | >= 0 ns | 189.1 and 0.106 ns |
| Route violations (`logic_flow.route_violations`) | 0 | 0 |

The block rows at the crossings of the supply, temperature and passive
ranges are in `doc/crossings.rst`, and a run through a mode change and back
in `doc/mode_change.rst`. Both are outside CI and were not rerun at
Cs1 = 6 pF, apart from the OTA rows of the crossings.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block; `fc_integrator1`, `fc_integrator2` and `fc_modulator` are wiring levels |
| `layout/` | The klayout.db script that draws the first integrator, and the script of its picture in `doc/` |
| `rtl/` | The cancellation logic |
| `model/` | The real-number SystemVerilog model, one block a file (`doc/model.rst`) |
| `benches/` | ngspice decks, one per figure group, the d_cosim wrapper of the logic, and in `benches/model/` the block runs that parameterise the model |
| `tools/` | Measurement scripts that benches call after ngspice, and the scripts of the sweeps, the datasheet tables and the stretch attempts |
| `tests/` | Tests of the measurement scripts (pytest) and of the logic (Icarus) |
| `flow/` | The OpenROAD flow set-up of the logic |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet, the model and its sweeps, the review table, failure notes, the first integrator's layout, the attempts on the SNDR stretch row, and the runs through the crossings and a mode change |

## 6. CPU time

The clean-clone `.ci/run` of commit 2fe4569, with an empty HOME on this
8-core AMD EPYC machine and nothing else running, took 47.0 minutes of wall
time and 172.2 CPU minutes (`/usr/bin/time`). The budget is 40 minutes on
the faster machine and 90 on the slower, and no run was made on the faster
machine. The table below gives the CPU minutes of each bench's ngspice
runs in that run, read from each process while it ran (`tools/cpu_watch.py`).
The model's block runs count to the bench that runs them.

| Bench | ngspice runs | CPU minutes |
|---|---|---|
| mod_h | 28 | 72.5 |
| mod_l | 1 | 18.4 |
| int1_settle | 7 | 16.0 |
| model | 88 | 15.9 |
| int1_offset | 8 | 13.1 |
| sc2_ratio | 20 | 7.4 |
| comparator_offset | 30 | 5.8 |
| startup | 4 | 5.6 |
| ota1_offset | 30 | 3.3 |
| cancel_cosim, the fault copies, comparator, clockgen, dacdrive | 23 | 4.0 |
| ota1_ac, ota2_ac, noise_h, sw_ron, ota_headroom | 44 | 1.7 |
| all ngspice runs of the sign-off | 287 | 164.2 |

The whole-modulator transient of one mode H corner took 12.9 CPU minutes
at tt on the tree of commit 381106a (Cs1 = 3 pF, trapezoidal integration)
and about 21 CPU minutes at each corner in the check runs of commit
f983708 (Cs1 = 6 pF, gear integration), with four runs sharing the
machine. Most of the transient's time is spent in the step grid after each
CLK edge (firstcascade failures, 2.17). Starting the grid two clocks before
the release saved 7 % at tt but stopped the run at ff_cold, so the
whole-modulator decks keep it from the first clock, and only the start-up
bench, which holds RST to its end, runs without it (562.6 to 329.3 CPU s
over its four corners). Gear integration replaced the trapezoidal rule
after the OTA repair, because the trapezoidal rule stopped at ff_cold and
ss_cold (5.5). The transient was therefore not cut in this work.
