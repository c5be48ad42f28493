.. ------------------------------------------------------------------------------
.. integrator1_layout.rst    layout of the first integrator
.. ------------------------------------------------------------------------------

=================================
First integrator layout
=================================

1. Floorplan
============

fc_integrator1 is drawn by ``layout/fc_integrator1.py`` from IHP's PCells
(SG13_dev nmos, pmos, cmim and rppd) and plain rectangles. ``make layout``
writes three GDS files under ``build/layout``: fc_integrator1, and fc_ota1
and fc_sc1 on their own, which fc_integrator1 places as subcells. The
network fc_sc1 lies on top with its capacitor array, a channel of Metal4
buses under the array and its switch rows under the channel. fc_ota1 lies
below, with its PMOS row over its own channel and its NMOS row under it.
Metal3 lines down the left edge join the two channels for SUMP, SUMN, OUTP,
OUTN, CMFB, VBN and the supplies.

Every device sits in a column of Metal3 risers, one for each of its nets.
Its fingers are strapped in Metal2 above it for source and drain and below
it for the gate, and each riser drops onto its net's bus. The layers are
used as in the table below.

=============  ==================================================
Layer          Use
=============  ==================================================
Metal1         PCell fingers, gate contacts, well and substrate ties
Metal2         Straps across the fingers, one level per net
Metal3         Risers to the buses, joins between OTA1 and fc_sc1
Metal4         Channel buses, tabs from the capacitor bottom plates
Metal5         Capacitor bottom plates and their lines to the buses
TopMetal1      Capacitor top plates, dummy ring
TopMetal2      Lines from the top plates to the buses
=============  ==================================================

Each bus runs only as far as its last tap, and a port's bus starts at the
left edge, where it is labelled. OTA1's inputs lie between the VSS and VBN
buses, away from its outputs (firstcascade failures, section 3.3). The
input pair's drains DIN and DIP and the cascode gate VIC lie above the VSS
bus, and the booster outputs GKP and GKN next to the outputs.

OTA1 is wider than the network, because its folding sources and PMOS
cascodes have 96 fingers each and lie side by side in one PMOS row. The
NMOS row is centred under the PMOS row. Both rows are mirrored about the
input pair, so the OUTP branch lies on the left and the OUTN branch on the
right in both.

The table below gives the sizes, from the GDS bounding boxes.

=================  ==========  ===========  ==========
Cell               Width, um   Height, um   Area, mm2
=================  ==========  ===========  ==========
fc_integrator1     809.8       361.1        0.292
fc_sc1             561.1       273.6        0.153
fc_ota1            800.7       83.6         0.067
=================  ==========  ===========  ==========

The layout is kept regular rather than compact. The capacitor array with
its dummy ring takes about 0.10 mm2 of it.

2. Devices
==========

OTA1 is drawn from a table of devices in the script, one line per device
and one column per device, except that each booster load shares a column
with its VIC feed. Each PCell has the schematic's w, l and ng, so no device
is split. Each side of the input pair is two halves of nine fingers in the
schematic and in the layout, placed XMIP1A, XMIN1A, XMIN1B, XMIP1B. The
degeneration resistors lie in the PMOS row's n-well, tied to VDD, so the
extracted rppd body is VDD as in the schematic.

The devices of OTA1 are listed below, each row from the left.

===============  ====  =========  =========  =======  ======================
Device           Row   w, um      l, um      Fingers  Nets (d, g, s)
===============  ====  =========  =========  =======  ======================
XMCP1            PMOS  768        1          96       OUTP, VBPC, FOLDP
XMFP1            PMOS  1382.4     2          96       FOLDP, VBP, SRCP
XMLP1, XMDP1     PMOS  32, 16     2          4        GKP, VIC; VBP; SRCP
XRFP1, XRFN1     PMOS  7.2        8          rppd     VDD to SRCP, SRCN
XMDN1, XMLN1     PMOS  16, 32     2          4        VIC, GKN; VBP; SRCN
XMFN1            PMOS  1382.4     2          96       FOLDN, VBP, SRCN
XMCN1            PMOS  768        1          96       OUTN, VBPC, FOLDN
XMSP1            NMOS  50.4       4          6        SINKP, CMFB, VSS
XMBP1            NMOS  7          4          1        GKP, SINKP, VSS
XMKP1            NMOS  192        2          12       OUTP, GKP, SINKP
XMICN1           NMOS  96         1          12       FOLDP, VIC, DIP
XMT1             NMOS  72         4          12       TAIL, VBN, VSS
XMIP1A, XMIP1B   NMOS  90         1          9        DIN, INP, TAIL
XMIN1A, XMIN1B   NMOS  90         1          9        DIP, INN, TAIL
XMD1             NMOS  0.3        0.3        1        VIC, VIC, TAIL
XMICP1           NMOS  96         1          12       FOLDN, VIC, DIN
XMKN1            NMOS  192        2          12       OUTN, GKN, SINKN
XMBN1            NMOS  7          4          1        GKN, SINKN, VSS
XMSN1            NMOS  50.4       4          6        SINKN, CMFB, VSS
===============  ====  =========  =========  =======  ======================

The compensation capacitors XCCP1 and XCCN1 (cap_cmim, 20 um square, 0.6 pF
each) lie above the PMOS row's n-well tie, one with its top plate on OUTP
and one on OUTN. Their top plates reach the output buses on TopMetal2 and
their bottom plates on Metal5, both passing over the PMOS row.

The four halves of the input pair share one column, in the order XMIP1A,
XMIN1A, XMIN1B, XMIP1B, with one TAIL strap. The PMOS row's n-well tie and
the NMOS row's substrate tie are placed clear of the deepest strap levels
of their rows.

fc_sc1 has one column for each transmission gate, its NMOS under its PMOS,
and one for the reset inverter. The PMOS row has an n-well tie above it and
the NMOS row a substrate tie below it. The ties are plain Activ strips with
contacts, so the kit's ntap1 and its nBuLay are not used, and no finger is
narrower than 0.5 um.

3. Capacitor array
==================

Cs1 and Ci1 of both halves form one array of 40 cap_cmim units of 1.5 pF
(31.55 um square), 4 rows of 10, inside a ring of 32 dummy units. The
letters below name each unit's capacitor.

======  ====================  =============  ===========
Letter  Capacitor             Top plate      Bottom plate
======  ====================  =============  ===========
A       Cs1, VINP half        TOPP           BOTP
B       Cs1, VINN half        TOPN           BOTN
C       Ci1, VINP half        SUMN           OUTP
D       Ci1, VINN half        SUMP           OUTN
x       dummy                 VSS            VSS
======  ====================  =============  ===========

The array is shown below as seen from above, on a pitch of 38.3 um by 36.3 um.
Every letter has its centroid at the middle of the array, and A and B
cross in the middle two rows.

::

    x x x x x x x x x x x x
    x C D C D C D C D C D x
    x D C D A B B A C D C x
    x C D C A B B A D C D x
    x D C D C D C D C D C x
    x x x x x x x x x x x x

The summing nodes are on the top plates, so the bottom-plate parasitic of
Ci1 loads the outputs and that of Cs1 the reference and input switches. The
six CMFB capacitors of 8.11 um lie to the right of the array. Both plates
of every dummy are tied to VSS, so LVS drops the dummies as shorted
devices.

4. Verification
===============

DRC runs IHP's KLayout deck, and LVS and extraction run Magic and netgen,
all through ``signoff run signoff/integrator1.toml``, which ended in
SIGNOFF PASS. Its settling row is simulated on Magic's extraction of the
whole integrator, so the wiring between OTA1 and its network is extracted
and not estimated. The neighbours in its bench (fc_bias, fc_clockgen,
fc_dacdrive, fc_comparator and integrator 2) are simulated from their
schematics. The table below gives the results of ``signoff run -j 2
signoff/integrator1.toml`` on the layout of commit c89e8bd, with the
figures of the extracted layout.

===========================================  =========  ===========
Check                                        Limit      Result
===========================================  =========  ===========
DRC, IHP's deck (antenna and density aside)  0          0
LVS against the schematic                    match      113 devices
Wiring capacitance, Magic                               4132 fF
Settling error, tt                           0.1 %      0.00020 %
Settling error, ss_hot                       0.1 %      0.00104 %
Settling error, ff_cold                      0.1 %      0.00037 %
===========================================  =========  ===========

The same run plants a fault that moves one Ci1 unit of the VINN half into
the VINP half (``tests/faults/ci1_unit_swapped.patch``), and LVS catches
it as two Ci1 areas that differ from the schematic.

In signoff/firstcascade.toml fc_integrator1, fc_ota1 and fc_sc1 take their
layouts. The figures below come from ``signoff sim
signoff/firstcascade.toml ota1_ac --corner tt,ss_cold,ss_hot,ff_cold -j 2``
and ``signoff sim signoff/firstcascade.toml noise_h --corner ss_hot``, both
with ``--out build/sim/x``, on the layout of commit c89e8bd. ota1_ac
simulates the extracted fc_ota1, noise_h the extracted fc_ota1 and fc_sc1,
and fc_bias comes from its schematic in both, as the cells file of each run
shows. noise_h runs at 70 C.

==========================  ========  ========  ========  ========  ========
Figure                      Limit     tt        ss_cold   ss_hot    ff_cold
==========================  ========  ========  ========  ========  ========
ota1_ac.pm_deg              55        63.2      63.7      65.8      60.7
ota1_ac.pm_deg, mode L      55        75.5      75.9      76.5      74.4
ota1_ac.cm_pm_deg           45        94.0      95.7      96.0      93.9
ota1_ac.dc_gain_db          70        86.5      81.8      72.7      89.2
noise_h.noise_uv            16                            13.8
==========================  ========  ========  ========  ========  ========

The DC gain is the worst of VCM and the two ends of the swing. At ss_hot
the ends give 72.7 and 72.8 dB against 83.3 dB at VCM. The noise
estimate at ss_hot finds Cp = 1.71 pF, of which 0.83 pF is OTA1's input,
and beta = 0.718.

Magic gives every finger its own device, so the extracted integrator holds
617 MOS against 69 in the schematic, and the extracted fc_ota1 alone 535.
The eight ota1_ac runs took 8.8 CPU minutes together, and the three
int1_settle runs of the sign-off took about 23, most of it at ff_cold. The
whole-modulator benches include the same extraction.
