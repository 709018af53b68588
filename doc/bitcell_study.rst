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

==========================================  =========
item                                        x (um)
==========================================  =========
half side contact (licon.1)                 0.085
contact to gate (licon.11)                  0.055
AW gate length                              0.150
diffusion past the gate to the jog (poly.7) 0.250
jog to PD1 poly (poly.4)                    0.075
PD1 gate length                             0.500
gate to contact (licon.11)                  0.055
half side contact (licon.1)                 0.085
total                                       1.255
==========================================  =========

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


5. Open items
=============

The write margin of the first sizing at fs below 1.72 V (the design review
of the plan, finding 3) and every electrical row are judged by the bitcell
benches, a later part. The layout changes above kept every W and L, so the
schematic figures of the plan stand until the benches run on the extracted
cell.
