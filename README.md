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

RESULTS_TABLE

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

CPU_TIME
