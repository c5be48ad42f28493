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
buses, away from its outputs (firstcascade failures, section 3.3).

The table below gives the sizes, from the GDS bounding boxes.

=================  ==========  ===========  ==========
Cell               Width, um   Height, um   Area, mm2
=================  ==========  ===========  ==========
fc_integrator1     458.6       280.4        0.129
fc_sc1             449.5       217.8        0.098
fc_ota1            298.3       58.6         0.018
=================  ==========  ===========  ==========

The layout is kept regular rather than compact. The capacitor array with
its dummy ring takes 0.054 mm2 of it.

2. Devices
==========

OTA1 is drawn from a table of devices in the script, one column per device,
so a device can be added with one line and an offset. Each PCell has the
schematic's w, l and ng. Each side of the input pair is two halves of nine
fingers in the schematic and in the layout, placed XMIP1A, XMIN1A, XMIN1B,
XMIP1B. The degeneration resistors lie in the
PMOS row's n-well, tied to VDD, so the extracted rppd body is VDD as in the
schematic.

fc_sc1 has one column for each transmission gate, its NMOS under its PMOS,
and one for the reset inverter. The PMOS row has an n-well tie above it and
the NMOS row a substrate tie below it. The ties are plain Activ strips with
contacts, so the kit's ntap1 and its nBuLay are not used, and no finger is
narrower than 0.5 um.

3. Capacitor array
==================

Cs1 and Ci1 of both halves form one array of 40 cap_cmim units of 750 fF
(22.31 um square), 4 rows of 10, inside a ring of 32 dummy units. The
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

The array is shown below as seen from above, on a pitch of 29 um by 27 um.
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
schematics. The table below gives the results of that run on the layout of
commit e3c9a9e.

===========================================  =========  ===========
Check                                        Limit      Result
===========================================  =========  ===========
DRC, IHP's deck (antenna and density aside)  0          0
LVS against the schematic                    match      104 devices
Wiring capacitance, Magic                               2686 fF
Settling error, tt                           0.1 %      0.0013 %
Settling error, ss_hot                       0.1 %      0.0147 %
Settling error, ff_cold                      0.1 %      0.0016 %
===========================================  =========  ===========

The same run plants a fault that moves one Ci1 unit of the VINN half into
the VINP half (``tests/faults/ci1_unit_swapped.patch``), and LVS catches
it.

In signoff/firstcascade.toml fc_integrator1, fc_ota1 and fc_sc1 take their
layouts. The figures below come from ``signoff sim
signoff/firstcascade.toml BENCH --corner CORNER`` on the same layout, with
the three cells extracted and the other blocks from their schematics. The
cells file of each run names the extracted cells. noise_h runs at 70 C at
every corner.

==========================  ========  ========  ========  ========  ========
Figure                      Limit     tt        ss_cold   ss_hot    ff_cold
==========================  ========  ========  ========  ========  ========
int1_settle.settle_pct, %   0.1       0.0013
ota1_ac.pm_deg              55        73.8      74.3      75.9      71.6
ota1_ac.pm_deg, mode L      55        83.4      83.6      84.1      82.7
ota1_ac.cm_pm_deg           45        95.5      112.8     114.0     82.6
ota1_ac.dc_gain_db          70        63.1      55.9      47.8      65.8
noise_h.noise_uv            16        14.1      13.7      13.7      14.7
==========================  ========  ========  ========  ========  ========

The extracted summing nodes carry about 350 fF of wiring each, 100 fF of it
between SUMP and SUMN, against the 15 fF estimated before. The noise
estimate then finds Cp = 2.08 pF and beta = 0.703 at ss_hot, against
1.32 pF and 0.735 with the schematics in the same bench, which raises the
noise from 12.8 uV to 13.7 uV. The DC gain stays short of its row, as on
the schematic.

Magic gives every finger its own device, so the extracted integrator holds
286 MOS against 60 in the schematic. One int1_settle run at tt on it took
4.3 to 5.0 CPU minutes (the shell's time around ``signoff sim``), about
twice the schematic's, and the whole-modulator benches include the same
extraction.
