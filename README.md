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
sg13_lv MOS, cap_cmim and rppd; the logic is SystemVerilog.

## 1. Block diagram

```
            VREFP VREFN VCM                    IREF   MODE_H
                 |                               |      |
   VINP  +-------v--------+   V1P/V1N   +--------v------v--+
   ----->| fc_integrator1 |------+----->|     fc_bias      |--> VBN VBP VBPC VBNC
   VINN  | fc_ota1+fc_sc1 |      |      +------------------+    (both OTAs)
   ----->|  Cs1 3 pF      |      |
         |  Ci1 12 pF     |      |  crossed  +----------------+  V2P/V2N
         +-------^--------+      +---------->| fc_integrator2 |---------+
                 | DP DN         |           | fc_ota2+fc_sc2 |         |
          +------+------+   +----v------+    +---^--------^---+   +-----v-----+
          | fc_dacdrive |<--| fc_compar-|--Y1---->| AP AN  | FP FN| fc_compar-|
          +-------------+   | ator      |   fc_dacdrive    +------| ator      |--Y2
                            +-----------+                 fc_dacdrive+--------+
   CLK --> fc_clockgen --> P1 P1D P2 P2D STROBE (and complements)
   Y1, Y2, CLK --> fc_cancel (rtl/fc_cancel.sv) --> code[2:0] (-3, -1, +1, +3)
```

## 2. Results

The table below gives the main figures. Every figure comes from the
`signoff run signoff/firstcascade.toml` inside one `.ci/run` on a clean clone
of commit bdc5715, on the schematic (hand-written SPICE with junction areas
and estimated wire loads, no layout). The logic figures come from Icarus and
from the stock OpenROAD flow in the same run. The model, the drawn first
integrator and the datasheet are not built yet, so every row that needs them
stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| DC conversion error, mode H (`mod_h.error_pct`) | <= 2.5 % | 0.046 | 0.048 | 0.048 | 0.020 |
| Triangle-weighted mean, mode H, input +0.3001 FS | | 0.29966 | 0.29966 | 0.29966 | 0.29990 |
| Power, mode H (`mod_h.power_uw`) | <= 500 uW | 226.5 | 202.0 | 202.5 | 251.0 |
| Interstage gain, fitted (`mod_h.interstage_gain`, own row) | 0.97 to 1.03 | 1.00007 | 1.00008 | 1.00003 | 1.00004 |
| E1 weight, fitted (`mod_h.e1_match`, own row) | 0.95 to 1.05 | 0.9930 | 0.9972 | 0.9964 | 0.9899 |
| Clocks on which Y2 follows V2 (`mod_h.y2_follow_pct`, own row) | >= 95 % | 100 | 99.6 | 100 | 100 |
| Codes off the algebra (`mod_h.code_mismatches`, own row) | 0 | 0 | 0 | 0 | 0 |
| VREFP current during reset (`mod_h.reset_ref_ua`, own row) | <= 20 uA | 2.61 | 2.90 | 2.89 | 2.34 |
| OTA1 phase margin (`ota1_ac.pm_deg`) | >= 55 deg | 73.8 | 74.4 | 76.0 | 71.5 |
| OTA1 phase margin, mode L (`ota1_ac.pm_deg`, own row) | >= 55 deg | 83.9 | 84.1 | 84.6 | 83.2 |
| OTA1 common-mode margin (`ota1_ac.cm_pm_deg`) | >= 45 deg | 91.0 | 92.6 | 93.5 | 90.6 |
| OTA2 phase margin (`ota2_ac.pm_deg`) | >= 55 deg | 76.6 | 76.7 | 78.3 | 74.8 |
| OTA2 common-mode margin (`ota2_ac.cm_pm_deg`) | >= 45 deg | 85.3 | 86.9 | 87.7 | 84.8 |
| OTA1 DC gain, worst over the swing (`ota1_ac.dc_gain_db`, own row) | >= 70 dB | 63.1 | 56.1 | 48.3 | 65.8 |
| OTA2 DC gain, worst over the swing (`ota2_ac.dc_gain_db`, own row) | >= 50 dB | 63.5 | 59.6 | 49.5 | 65.9 |
| Input-referred noise at 70 C (`noise_h.noise_uv`, estimate from .noise) | <= 16 uV | 12.6 | 12.7 | 12.7 | 12.7 |
| Integrator 1 settling error (`int1_settle.settle_pct`) | <= 0.1 % | 0.0011 | 0.00007 | 0.0032 | 0.0016 |
| Start-up common-mode error (`startup.cm_error_mv`) | <= 30 mV | 9.1 | 9.7 | 9.8 | 12.1 |
| Least phase gap (`clockgen.gap_min_ns`, own row) | >= 1.5 ns | 2.90 | 3.62 | 4.30 | 2.17 |
| P2 width (`clockgen.p2_width_ns`, own row) | >= 230 ns | 237.4 | 235.8 | 234.3 | 239.0 |
| Comparator decision for 1 mV (`comparator.t_decide_ns`, own row) | <= 5 ns | 0.88 | 1.37 | 1.37 | 0.62 |
| Reference select after P2D (`dacdrive.delay_ns`, own row) | <= 2 ns | 0.32 | 0.48 | 0.49 | 0.23 |

Mode L runs on transistors at tt alone. Its DC conversion error is 0.010 %
of full scale (`mod_l.error_pct`, limit 2.5 %, weighted mean -0.29990 FS for
an input of -0.30001 FS), its power 15.6 uW (`mod_l.power_uw`, limit 70 uW),
its fitted interstage gain 1.00006 and its E1 weight 0.9927. The
comparator offset over 30 mismatch samples at tt is 14.4 mV at 3 sigma
(limit 30 mV). The power is read at the supply pin, which sits 1 % below the
corner's supply behind the bench's 50 ohm source, plus the power that the
bench's references and bias current deliver.

| Logic row | Limit | Figure |
|---|---|---|
| Self-checking bench (`logic_tb.failures`) | 0 | 0 of 2114 checks |
| Reset test (`logic_reset.unknown_outputs`) | 0 | 0 |
| Setup and hold slack, routed, slow and fast Liberty with 5 % derate (`logic_flow`) | >= 0 ns | 189.1 and 0.106 ns |
| Route violations (`logic_flow.route_violations`) | 0 | 0 |

The OTA gains are the two rows still missed, and they stand in
`signoff/pending` with their figures.

## 3. Use

The project needs the tools below. `signoff` is the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means every miss stands on the pending list.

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
| Python | 3.11 with NumPy and pytest | measurement scripts and their tests |

| Command | What it does |
|---|---|
| `make run` | The main job: the whole modulator on transistors in mode H, DC +0.3 FS at the typical corner, with fc_cancel in the loop. It prints the triangle-weighted mean of the 256 codes, the plain mean beside it, and the power. |
| `make layout` | Draws the first integrator into `build/layout` (fc_integrator1, fc_ota1 and fc_sc1). `make all` runs it too, because sign-off reads these GDS files. |
| `make test` | The project's own tests: the measurement code against known records. CI runs it. |
| `make signoff` | `signoff run` on each configuration in `signoff/`. |
| `make crossings` | Each block's shortest bench at the crossings of the supply and temperature ranges and of the passives against the transistors, outside CI (`doc/crossings.rst`). |
| `make mode_change` | The whole modulator through mode H, mode L and mode H again, with 64 reset clocks after each change, outside CI. |
| `sh flow/run_flow.sh` | fc_cancel through the stock OpenROAD flow, printing slack and route violations. |

`make run` takes about 30 CPU minutes (section 5).

CI (`.ci/run`) installs what it uses, builds the co-simulation model of the
logic, runs `make test`, prints `signoff/pending` and runs `signoff run` on
every configuration.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block; `fc_integrator1`, `fc_integrator2` and `fc_modulator` are wiring levels |
| `layout/` | The klayout.db script that draws the first integrator, and the script of its picture in `doc/` |
| `rtl/` | The cancellation logic |
| `benches/` | ngspice decks, one per figure group, and the d_cosim wrapper of the logic |
| `tools/` | Measurement scripts that benches call after ngspice |
| `tests/` | Tests of the measurement scripts (pytest) and of the logic (Icarus) |
| `flow/` | The OpenROAD flow set-up of the logic |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Review table, failure notes and the first integrator's layout |

## 5. CPU time

The table below gives the CPU minutes of each bench's ngspice runs, summed
over its corners or samples, in the `.ci/run` of commit bdc5715 on an 8-core
machine with nothing else running. They were read from each ngspice
process's CPU time while it ran, sampled every 2 s, so a bench shorter than
that reads low.

| Bench | Runs | CPU minutes |
|---|---|---|
| mod_h | tt, ss_cold, ss_hot, ff_cold | 117.9 (29.1 at tt) |
| mod_l | tt | 34.9 |
| startup | four corners | 22.8 |
| int1_settle | four corners | 9.0 |
| comparator_offset | 30 samples at tt | 6.1 |
| cancel_cosim | tt | 1.7 |
| comparator, clockgen, dacdrive | four corners each | 1.8 |
| ota1_ac, ota2_ac, noise_h | four corners each | under 0.5 |

One mod_h run at tt takes 29.1 CPU minutes for 322 clocks (5.4 CPU seconds
a clock) with gear integration at reltol=1e-4, against the plan's 15. At
reltol=5e-4 it would take about half as long, but Newton then ran away
within 1 to 24 clocks after reset (`doc/failures.rst`, 2.3). The whole
`.ci/run` took 35.3 minutes on 8 cores and 197 CPU minutes, against the plan's 30 minutes,
and more than the 150 CPU minutes that would let it pass on a 2-core
machine within CI's 120 minutes.
