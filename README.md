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

The table below gives the main figures. Every figure comes from the schematic
(hand-written SPICE with junction areas and estimated wire loads, no layout)
and names the run that made it. The model, the drawn first integrator and the
datasheet are not built yet, so every row that needs them stands in
`signoff/pending`.

The figures below come from the `signoff run signoff/firstcascade.toml`
inside `.ci/run` on a clean clone of commit 88f48b4, on the schematic
(hand-written SPICE with junction areas and estimated wire loads, no
layout). The logic figures come from Icarus and from the stock OpenROAD flow
in the same run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| OTA1 phase margin (`ota1_ac.pm_deg`) | >= 55 deg | 73.8 | 74.4 | 76.0 | 71.5 |
| OTA1 phase margin, mode L (`ota1_ac.pm_deg`, own row) | >= 55 deg | 83.9 | 84.1 | 84.6 | 83.2 |
| OTA1 common-mode margin (`ota1_ac.cm_pm_deg`) | >= 45 deg | 91.0 | 92.6 | 93.5 | 90.6 |
| OTA2 phase margin (`ota2_ac.pm_deg`) | >= 55 deg | 76.6 | 76.7 | 78.3 | 74.8 |
| OTA2 common-mode margin (`ota2_ac.cm_pm_deg`) | >= 45 deg | 85.3 | 86.9 | 87.7 | 84.8 |
| OTA1 DC gain, worst over the swing (`ota1_ac.dc_gain_db`, own row) | >= 70 dB | 63.1 | 56.1 | 48.3 | 65.8 |
| OTA2 DC gain, worst over the swing (`ota2_ac.dc_gain_db`, own row) | >= 50 dB | 63.5 | 59.6 | 49.5 | 65.9 |
| Input-referred noise at 70 C (`noise_h.noise_uv`, estimate from .noise) | <= 16 uV | 12.6 | 12.7 | 12.7 | 12.7 |
| Integrator 1 settling error (`int1_settle.settle_pct`) | <= 0.1 % | 0.0008 | 0.00003 | 0.0045 | 0.0015 |
| Start-up common-mode error (`startup.cm_error_mv`) | <= 30 mV | 9.3 | 9.7 | 9.8 | 11.6 |
| Least phase gap (`clockgen.gap_min_ns`, own row) | >= 1.5 ns | 2.92 | 3.63 | 4.23 | 2.20 |
| P2 width (`clockgen.p2_width_ns`, own row) | >= 230 ns | 238.2 | 236.8 | 235.5 | 239.7 |
| Comparator decision for 1 mV (`comparator.t_decide_ns`, own row) | <= 5 ns | 0.77 | 1.22 | 1.22 | 0.54 |
| Reference select after P2D (`dacdrive.delay_ns`, own row) | <= 2 ns | 0.31 | 0.48 | 0.49 | 0.22 |
| DC conversion, mode H (`mod_h.error_pct`) | <= 2.5 % | not measured | not measured | not measured | not measured |
| Power, mode H (`mod_h.power_uw`) | <= 500 uW | not measured | | | |
| DC conversion and power, mode L (`mod_l`) | <= 2.5 %, <= 70 uW | not measured | | | |

| Logic row | Limit | Figure |
|---|---|---|
| Self-checking bench (`logic_tb.failures`) | 0 | 0 of 2114 checks |
| Reset test (`logic_reset.unknown_outputs`) | 0 | 0 |
| Setup and hold slack, routed, slow and fast Liberty with 5 % derate (`logic_flow`) | >= 0 ns | 189.1 and 0.106 ns |
| Route violations (`logic_flow.route_violations`) | 0 | 0 |

The whole-modulator transient does not complete yet. In mode H it runs past
the bench limit of 45 minutes at tt and ss_hot, the operating point fails at
ss_cold, and ngspice stops with a timestep too small at clock 66 of 322 at
ff_cold; in mode L it stops at clock 10 at tt.
Those rows stand in `signoff/pending` with the cause and the steps taken
(`doc/failures.rst`). The operating point of the OTAs and the bias alone
draws 226 uW in mode H and 20.3 uW in mode L at tt (schematic, from a
`signoff sim` of the OTA benches).

## 3. Use

The project needs `signoff`, the project's sign-off command, with ngspice 45,
Icarus Verilog 13, Yosys and OpenROAD-flow-scripts for ihp-sg13g2 as installed
on the `chip` machines. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means every miss stands on the pending list.

| Command | What it does |
|---|---|
| `make run` | The main job: the whole modulator on transistors in mode H, DC +0.3 FS at the typical corner, with fc_cancel in the loop. It prints the triangle-weighted mean of the 256 codes, the plain mean beside it, and the power. |
| `make test` | The project's own tests: the measurement code against known records. CI runs it. |
| `make signoff` | `signoff run` on each configuration in `signoff/`. |
| `sh flow/run_flow.sh` | fc_cancel through the stock OpenROAD flow, printing slack and route violations. |

`make run` does not yet reach its figures: the mode H transient runs past
the bench limit of 45 minutes (section 5).

CI (`.ci/run`) installs what it uses, builds the co-simulation model of the
logic, runs `make test`, prints `signoff/pending` and runs `signoff run` on
every configuration.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit per block; `fc_integrator1`, `fc_integrator2` and `fc_modulator` are wiring levels |
| `rtl/` | The cancellation logic |
| `benches/` | ngspice decks, one per figure group, and the d_cosim wrapper of the logic |
| `tools/` | Measurement scripts that benches call after ngspice |
| `tests/` | Tests of the measurement scripts (pytest) and of the logic (Icarus) |
| `flow/` | The OpenROAD flow set-up of the logic |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Review table and failure notes |

## 5. CPU time

One mod_h run at tt, 322 clocks with fc_cancel in the loop, runs at about
11 CPU seconds a clock with gear integration at reltol=5e-4 (a `signoff
sim` of commit 29f9eb3 stopped at clock 52 after 9.5 CPU minutes), so a
whole run needs about 60 CPU minutes against the plan's 15. In CI the mode H
runs at tt and ss_hot reach the bench limit of 45 minutes. The whole
`.ci/run` of commit 88f48b4 took 45.5 minutes on 8 cores (215 CPU minutes)
against the plan's 30.
