=====================
Bitcell layout study
=====================

The bitcell ``bitcell_asym6t`` is drawn from ``cells/bitcell_asym6t.yaml``
by ``wicklay/cells/bitcell.py`` under the logic rules of sky130A, with
``nfet_01v8`` and ``pfet_01v8`` and no SRAM marker. It holds the first sizing
of the plan (Section 5), and LVS matches every device size of the
hand-drawn schematic. The full sizing and area study, with its recorded
attempts against the write margin, is a later part.


1. Floor plan
=============

The cell is a tile of a row. Its x axis runs along the bitlines and the
rails, and its y axis along the word lines. From bottom to top it holds four
diffusion bands, as given in the table below.

=====  ==========  ==================================  ================
band   diffusion   devices (gate column)               contacts
=====  ==========  ==================================  ================
A      n           AW (WWL), PD1 (QB)                  WBL, Q, VSS
B      p           PU1 (QB)                            Q, VDD
C      p           PU2 (Q)                             VDD, QB
D      n           PD2 (Q), AR (RWL)                   VSS, QB, RBL
=====  ==========  ==================================  ================

Q and QB run as two li1 straps side by side from band A to band D, and each
is labelled in the layout. The cross-coupling poly contacts sit in the gaps
between n and p diffusion, QB's below the n-well and Q's above it. WBL, RBL,
VDD and VSS are horizontal met2 tracks across the whole width, and WWL and
RWL are vertical met1 lines from side to side.

The contacts of WBL, RBL, VDD and VSS are centred on the left and right
sides, and the word-line poly contacts on the top and bottom sides. Each is
shared with the mirrored neighbour, so its diffusion, poly, li1, met1 and met2
reach up to 0.185 um past the outline. Wells and implants stay inside. The
strap ``strap_bitcell`` keeps its own taps and met1 clear of that reach, and
carries implant stripes of 0.38 um on both sides that complete the
enclosure of the bitcell's diffusion.


2. Area
=======

The pitch and the drawn box are given in the table below, from the full run
of ``signoff run signoff/sram.toml`` in ``.ci/run`` on this layout
(SIGNOFF OPEN).

================================  ==============  ==========  =======================
figure                            size (um)       area (um2)  source
================================  ==============  ==========  =======================
tiling pitch (LEF SIZE)           1.255 x 5.370   6.7393      lvs figure, own check
bounding box of every shape       1.515 x 5.740   8.6961      spec row ``bitcell_area``
specification, row 6                              7           at most
================================  ==============  ==========  =======================

The pitch meets row 6. The spec row of ``signoff`` reads the bounding box,
which adds the shared margin on every side although neighbours overlap there
in an array, so the row is kept
open in ``signoff/pending`` with a reason that starts with 'tool:' and gives
both figures. The project's pitch check (``python -m wicklay check``) stands in.
It holds the pitch area to the 7 um2 of the specification, and it fails a
tile whose shapes past a side are not matched by the mirror image of its own
shapes inside, so the pitch is the true tiling step. The 2x2 block
``bitcell_quad`` holds the same sharing to DRC and LVS in both mirror
directions.


3. Budget
=========

The width is set by band A, as given in the table below.

===========================================  =========
item                                         x (um)
===========================================  =========
half side contact (licon.1)                  0.085
contact to gate (licon.11)                   0.055
AW gate length                               0.150
diffusion past the gate to the jog (poly.7)  0.250
jog to PD1 poly (poly.4)                     0.075
PD1 gate length                              0.500
gate to contact (licon.11)                   0.055
half side contact (licon.1)                  0.085
total                                        1.255
===========================================  =========

The diffusion narrows from AW's 1.26 um to PD1's 0.42 um at the jog. Band D
has the same narrowing from PD2 to AR, with room to spare. The height is
given in the table below.

============================================  =========
item                                          y (um)
============================================  =========
half word-line contact (licon.1)              0.085
poly contact to diffusion (licon.14)          0.190
band A (AW width)                             1.260
poly contact to n-diffusion (licon.14)        0.190
QB cross-coupling contact                     0.170
poly contact to p-diffusion (licon.9, psdm)   0.235
band B (PU1 width)                            0.420
p-diffusion spacing (difftap.3)               0.270
band C (PU2 width)                            0.420
poly contact to p-diffusion (licon.9, psdm)   0.235
Q cross-coupling contact                      0.170
poly contact to n-diffusion (licon.14)        0.190
band D (PD2 width)                            1.260
poly contact to diffusion (licon.14)          0.190
half word-line contact (licon.1)              0.085
total                                         5.370
============================================  =========

The n-well edges sit 0.34 um (difftap.9) from the n-diffusion inside these
gaps, so the well sets no extra height. The sums are held by a test of the
pitch against these tables.


4. Steps taken
==============

The first drawn version kept every shape inside the outline. The changes
that brought it to the pitch above are listed in the table below. Each
version passed the drc, lvs, pex and lef checks of ``signoff``.

=====================================================  ==============  ==========
step                                                   size (um)       area (um2)
=====================================================  ==============  ==========
every shape inside, cross-coupling between p bands     1.615 x 5.960   9.6254
side contacts and word-line contacts shared            1.255 x 5.590   7.0155
cross-coupling contacts moved beside the n-well        1.255 x 5.370   6.7393
=====================================================  ==============  ==========

The width and height of the middle step are the arithmetic of the rule
values and were not drawn on their own. Note that Magic requires 0.235 um
between a poly contact and p-diffusion (licon.9 with psdm.5a), not the
0.19 um of licon.14, which cost the first version 0.09 um of height.


5. Read SNM against PD2 width
=============================

In a read, PD2 holds a low QB against AR, which pulls QB towards RBL at VDD.
For the planted fault ``narrow_read_pulldown``, PD2 was narrowed in
``cells/bitcell_asym6t.yaml`` and in ``xschem/bitcell_asym6t.sch`` together,
with every other size kept, to find the widest PD2 at which rows 2
(``read_snm``) and 5 (``read_snm_mc``) fail. The design keeps PD2 at
1.26 um.

The generator draws PD2 down to 0.82 um. Below that the RBL and VSS met2
tracks no longer fit across band D, and the build stops with "PD2 is too
narrow for the RBL and VSS tracks", so 0.64 um and 0.42 um have no layout.
Band D sets the tile height, which falls to 5.110 um at 1.00 um, 4.950 um at
0.84 um and 4.930 um at 0.82 um. At each drawn width,
``signoff run signoff/sram.toml --only drc,lvs,pex`` passed the drc, lvs
and pex checks of all three cells.

The read SNM of the extracted cell at each drawn width is given in the table
below, in mV, from ``signoff sim signoff/sram.toml read`` on the layout of
the working tree. The last column is the least of the 40 fixed-seed mismatch
samples at ss.

==========  =====  =====  =====  =====  =====  =========  ===============
PD2 W (um)  tt     ss     ff     sf     fs     worst      least sample ss
==========  =====  =====  =====  =====  =====  =========  ===============
1.26        537.7  555.5  521.7  479.0  581.2  479.0 sf   522.1
1.00        495.8  515.3  478.2  438.2  539.5  438.2 sf   477.7
0.84        463.7  486.4  443.5  404.9  509.6  404.9 sf   443.4
0.82        459.0  482.0  438.6  400.1  505.3  400.1 sf   438.2
==========  =====  =====  =====  =====  =====  =========  ===============

The widths that the generator refuses were run on the schematic instead, as
given in the table below, in mV, from
``signoff sim signoff/sram.toml read --schematic``. The schematic at 1.26 um
reads within 4 mV of the extracted cell at every corner.

==========  =====  =====  =====  =====  =====  =========  ===============
PD2 W (um)  tt     ss     ff     sf     fs     worst      least sample ss
==========  =====  =====  =====  =====  =====  =========  ===============
1.26        535.9  554.3  519.5  475.2  580.5  475.2 sf   518.6
0.64        404.6  430.7  381.9  340.5  455.6  340.5 sf   378.7
0.42        323.0  335.7  302.9  256.9  377.4  256.9 sf   267.7
==========  =====  =====  =====  =====  =====  =========  ===============

The smaller lobe is that of the state Q = 1 at every corner and in every
sample of every width. Rows 2 and 5 never fail, on the layout down to
0.82 um and on the schematic down to 0.42 um, the narrowest width that the
PDK models accept. A narrower PD2 lets AR lift the low QB further, but Q only
falls once QB passes the trip point of the write-side inverter, and the long
PD1 (L 0.50 um) against the short PU1 keeps that trip point high. The fault
patch ``tests/faults/narrow_read_pulldown.patch`` therefore narrows PD2 to
0.82 um, the narrowest width that is drawn, so that the fault runs are
judged on an extracted cell and report the figures reached. A patch to
0.42 um would stop the build, and a build that stops is no catch.


6. Write of a 1 outside the specification
=========================================

The specification holds the cell at 1.8 V and 27 C. The write bench was run
on the extracted cell of the design sizing at lower supplies and at -40 C.
Most points are at fs, whose write of a 1 has the least margin of the five
corners at 1.8 V and 27 C, and one is at ss. The margins are given in the
table below, in mV, from ``signoff sim signoff/sram.toml write`` with
``--corner`` and ``--at`` (for example ``--at vdd=1.65 --at temp=-40``) on
the layout of the working tree. A write that never flips is shown as none.

======  =======  ========  ==============  ==============
corner  VDD (V)  temp (C)  write of a 0    write of a 1
======  =======  ========  ==============  ==============
fs      1.80     27        593.9           513.7
fs      1.65     27        512.6           none
fs      1.80     -40       603.5           none
fs      1.65     -40       510.6           none
fs      1.62     -40       491.3           none
ss      1.65     27        548.9           175.3
======  =======  ========  ==============  ==============

The write of a 0 keeps over 490 mV at every point. Of these points, the
write of a 1 flips only at fs 1.8 V 27 C and at ss 1.65 V 27 C, and the
175.3 mV at ss is under the 300 mV of row ``write_margin_1``. A copy of the
deck of fs 1.8 V -40 C that also wrote out Q showed Q levelling off at
0.67 V with WBL at VDD, under the 734.8 mV trip point of Q that the N-curve
of the same run gives. These points lie outside the specification and are
open items of the crossings study.

The hold SNM and the retention voltage of the same cell at the five corners
are given in the table below, in mV, from
``signoff sim signoff/sram.toml hold`` and
``signoff sim signoff/sram.toml retention``.

==================  =====  =====  =====  =====  =====
figure              tt     ss     ff     sf     fs
==================  =====  =====  =====  =====  =====
hold SNM            610.1  640.2  575.0  573.6  620.1
retention voltage   300    300    320    370    370
==================  =====  =====  =====  =====  =====


7. Open items
=============

The write of a 1 never flips at the fs points of Section 6 below 1.8 V or
at -40 C, in line with finding 3 of the design review of the plan. These
points are outside the specification, and they stay open in the crossings
study. The figures of Sections 5 and 6 come from ``signoff sim`` alone.

Rows 2 and 5 hold for every PD2 width down to 0.42 um (Section 5, on the
schematic below 0.82 um), so the fault ``narrow_read_pulldown`` is not caught
by them. Both of its entries stay open in ``signoff/pending`` with the
figures reached at 0.82 um.
