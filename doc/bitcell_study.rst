=====================
Bitcell layout study
=====================

The bitcell ``bitcell_asym6t`` is drawn from ``cells/bitcell_asym6t.yaml``
by ``wicklay/cells/bitcell.py`` under the logic rules of sky130A, with
``nfet_01v8`` and ``pfet_01v8`` and no SRAM marker. LVS matches every device
size of the hand-drawn schematic. The sizing was chosen from the drawn
candidates of Section 5 against the write of a 1 under a supply droop and on
a cold die.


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

Band C has its own QB contact beyond PU2, joined to the QB strap on li1, so
PU2 can grow into the slack of band C without moving AR. PU2's poly ends
0.01 um from PU1's across the gap between bands B and C, so above 0.615 um
PU2 pushes PU1, and with it the width, to the right. Band D is never lower
than its RBL and VSS tracks need (0.815 um). A PD2 narrower than that keeps
to the top of the band beside the VSS contact, and its drain widens to the
full band one poly.4 space past the gate.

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
of ``signoff run signoff/sram.toml`` on this layout (SIGNOFF OPEN).

================================  ==============  ==========  =======================
figure                            size (um)       area (um2)  source
================================  ==============  ==========  =======================
tiling pitch (LEF SIZE)           1.255 x 5.570   6.9904      lvs figure, own check
bounding box of every shape       1.515 x 5.940   8.9991      spec row ``bitcell_area``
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

The diffusion narrows from AW's 1.90 um to PD1's 0.42 um at the jog. Band D
has the same narrowing from PD2 to AR, with room to spare. The height is
given in the table below. Band D's least height is half of AR's width, two
met2 tracks with their space (0.46 um), licon.5c and half a contact.

============================================  =========
item                                          y (um)
============================================  =========
half word-line contact (licon.1)              0.085
poly contact to diffusion (licon.14)          0.190
band A (AW width)                             1.900
poly contact to n-diffusion (licon.14)        0.190
QB cross-coupling contact                     0.170
poly contact to p-diffusion (licon.9, psdm)   0.235
band B (PU1 width)                            0.420
p-diffusion spacing (difftap.3)               0.270
band C (PU2 width)                            0.420
poly contact to p-diffusion (licon.9, psdm)   0.235
Q cross-coupling contact                      0.170
poly contact to n-diffusion (licon.14)        0.190
band D (PD2 width, at least 0.815)            0.820
poly contact to diffusion (licon.14)          0.190
half word-line contact (licon.1)              0.085
total                                         5.570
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
AW widened into PD2's height, PU2 into band C          1.255 x 5.570   6.9904
=====================================================  ==============  ==========

The width and height of the middle step are the arithmetic of the rule
values and were not drawn on their own. On the last step the planted fault
``poly_diff_spacing`` still draws a poly.4 violation, where PD1's gate meets
the jog of the write diffusion (Magic, at x = 0.532 um), and is caught. Note that Magic requires 0.235 um
between a poly contact and p-diffusion (licon.9 with psdm.5a), not the
0.19 um of licon.14, which cost the first version 0.09 um of height.


5. Sizing against the write of a 1
==================================

5.1 Crossing rows
-----------------

The write of a 1 passes Q through the NMOS access device AW against PD1, and
Q must reach the trip point of the read-side inverter (PU2 and PD2). The
level that AW can reach falls faster with the supply and the temperature than
the trip point does, so the write of a 1 is lost under the 150 mV droop
(1.65 V) and on a cold die (-40 C) although it holds 513.7 mV at fs, 1.8 V
and 27 C in the previous layout. The project's own rows ``crossing_write_0``
and ``crossing_write_1`` hold both write margins to the 300 mV of
``write_margin_0`` and ``write_margin_1`` at 1.65 and 1.8 V and at -40 and
27 C, at each of the five corners, so at 20 points. A write that never flips
leaves its margin unmeasured, and that point fails.

Four levers raise the margin, and their cost in this floor plan is given in
the table below. PD1's length runs along x through band A, so it costs the
whole height, while AW and PD2 widen their bands.

==================  =======================  ================================
lever               direction                cost in pitch area
==================  =======================  ================================
PD1 length          longer, weaker PD1       5.57 um2 per um (the height)
PU2 length          longer, lower trip       none up to 0.615 um, then 5.57
                                             um2 per um
AW width            wider, stronger AW       1.255 um2 per um (the width)
PD2 width           wider, lower trip        1.255 um2 per um, and none
                                             below 0.815 um
==================  =======================  ================================

5.2 Drawn candidates
--------------------

Each candidate is a full bitcell description in
``study/bitcell/candidates/``. ``study/bitcell/run`` copies the project,
takes the candidate as ``cells/bitcell_asym6t.yaml`` with its sizes in the
schematic, runs ``signoff run signoff/sram.toml`` and the write bench at fs,
1.62 V and -40 C (``signoff sim``), and writes the figures of the extracted
cell to ``study/bitcell/records/``. Every candidate passed the drc, lvs, pex
and lef checks. Its fault entries stop at the patch, which is written against
the design's description. The row ``landed`` is the previous layout, run in
the same way before the generator changes of this study.

The sizing, area and binding rows of each candidate are given in the table
below. W and L are in um, and each SNM and margin is the worst of the five
corners at 1.8 V and 27 C, in mV.

===============  =====  =====  =====  =====  =============  ======  ======  =====  =====  =====  ======  =====
candidate        PD1 L  PU2 L  AW W   PD2 W  pitch (um)     pitch   box     hold   read   write  write   read
                                                            (um2)   (um2)   SNM    SNM    0      1       MC
===============  =====  =====  =====  =====  =============  ======  ======  =====  =====  =====  ======  =====
landed           0.50   0.50   1.26   1.26   1.255 x 5.370  6.7393  8.6961  573.6  479.0  584.2  513.7   522.1
pu2_band_c       0.50   0.60   1.26   1.26   1.255 x 5.370  6.7393  8.6961  566.7  479.0  576.2  637.8   522.1
aw_over_pd2      0.50   0.60   1.54   0.98   1.255 x 5.370  6.7393  8.6961  575.8  434.5  594.3  780.3   473.0
pd1_over_pd2     0.66   0.77   1.26   0.82   1.415 x 4.930  6.9760  8.8775  566.0  405.6  575.4  660.6   419.4
aw_widest        0.50   0.60   1.90   0.82   1.255 x 5.570  6.9904  8.9991  576.4  400.1  602.2  912.6   416.9
crossing_inline  0.80   1.00   2.00   1.68   1.640 x 6.530  10.709  13.110  531.2  531.2  561.6  1097.5  565.7
===============  =====  =====  =====  =====  =============  ======  ======  =====  =====  =====  ======  =====

Every candidate meets rows 1, 2, 3 and 5, and every candidate but
``crossing_inline`` has a pitch within the 7 um2 of row 6. The write
margins outside 1.8 V and 27 C are given in the table below, in mV, as the
worst of the five corners at each supply and temperature. Where a corner
never flips, it is named, and the least margin of the corners that did flip
follows. The last column counts the points of ``crossing_write_1`` that meet
300 mV.

===============  =======  ====================  ====================  ====================  ==========  ======
candidate        write 0  write 1               write 1               write 1               write 1 at  points
                 least    1.65 V, 27 C          1.8 V, -40 C          1.65 V, -40 C         fs 1.62 V,  met
                                                                                            -40 C
===============  =======  ====================  ====================  ====================  ==========  ======
landed           510.6    none fs, 175.3 ss     none fs, 365.4 ss     none ss fs, 113.7 tt  none        14
pu2_band_c       508.0    none fs, 326.1 ss     none fs, 470.5 ss     none ss fs, 234.3 tt  none        15
aw_over_pd2      539.8    none fs, 612.0 ss     none fs, 794.7 ss     none ss fs, 537.1 tt  none        16
pd1_over_pd2     508.1    none fs, 542.1 ss     none fs, 693.6 ss     none ss fs, 490.1 tt  none        16
aw_widest        544.3    none fs, 848.0 ss     299.6 fs              none fs, 223.1 ss     none        16
crossing_inline  518.4    953.1 fs              1043.2 fs             556.8 fs              346.7       20
===============  =======  ====================  ====================  ====================  ==========  ======

The write of a 0 keeps over 500 mV at every point of every candidate, so
``crossing_write_0`` is met. At fs, 1.62 V and -40 C it is 491.3, 488.7,
519.8, 488.5, 546.8 and 536.3 mV in the order of the table, and each
record in ``study/bitcell/records/`` gives both margins at every corner and
point. Widening AW is the lever that pays best per
um2: ``aw_widest`` is the only candidate within 7 um2 that writes a 1 at fs
at -40 C, and it misses the limit there by 0.4 mV. ``pd1_over_pd2`` spends
the same area on PD1 and PU2 and does no better than ``aw_over_pd2``.
``crossing_inline`` meets all 20 points, at 10.709 um2.

5.3 Schematic screen
--------------------

``study/bitcell/screen.py`` finds the write of a 1 by a DC sweep of WBL on
the schematic netlist with the sizes swapped, and takes each sizing's pitch
from the generator's plan. The flip is the last crossing of Q and QB, and a
sweep whose crossings spread over more than 50 mV stops the screen. No sweep
of this study crossed more than once. It agrees with the write bench within 15 mV at
tt, 1.8 V and 27 C (a test in ``make test``). It was run on a grid of
840 sizings (PD1 L 0.5 to 1.5 um, PU2 L 0.5 to 1.5 um, AW 0.82 to 2.0 um,
PD2 0.82 to 1.68 um) at fs, 1.65 V and -40 C, with the output in
``study/bitcell/records/screen_grid.txt``. None of the 75 sizings within
7 um2 flips there. The least pitch that writes a 1 there with 300 mV is
10.02 um2 (PD1 L 0.8, PU2 L 1.0, AW 2.0, PD2 1.26). Each of the 102
sizings that does so takes several levers far past the chosen sizing, for
example AW at 2.0 um with PU2 at 1.0 um or more, or PD1 at 1.5 um with PD2 at
1.68 um.

The candidates and three sizings of Section 5.4 were run at every point
outside 1.8 V and 27 C, with the output in
``study/bitcell/records/screen_points.txt``. On the schematic the chosen
sizing misses three points (fs at 1.65 V, 27 C and -40 C, and ss at 1.65 V
and -40 C with 263.4 mV), and writes at fs, 1.8 V and -40 C with 327.0 mV,
where the extracted cell has 299.6 mV.

5.4 Floor plans not drawn
-------------------------

Turning PD1 so that its length runs along y moves its cost from the height
to the width, 1.255 um2 per um in place of 5.57. It adds a contact row and
the n-diffusion space beside it, about 0.36 um of height beyond the length,
and the two met1 word lines keep the width at 1.14 um or more. With PD2 at
0.82 um this reaches PD1 L 0.8 um with AW 1.26 um, or PD1 L 0.7 um with AW
1.40 um, within 7 um2, and leaves PU2 at 0.5 um. These sizings were run on
the schematic only (Section 5.3) and miss the same four points as
``aw_over_pd2``, against three for the sizing of ``aw_widest``. Of the grid
sizings that write a 1 at fs, 1.65 V and -40 C with 300 mV, the least by the
same arithmetic in the turned plan is about 8.8 um2 (PD1 L 1.5, PU2 L 0.5,
AW 2.0, PD2 1.04).
PD1 in a band of its own pays a second n band (0.69 um of height) for a
length that is still bound by the width. Neither plan was drawn.

5.5 Choice
----------

No drawn candidate meets ``crossing_write_1`` within 7 um2, so the design
takes the sizing of ``aw_widest``. It meets rows 1, 2, 3 and 5 and
``crossing_write_0``, its pitch of 6.9904 um2 meets row 6, and it comes
nearest to ``crossing_write_1``. Its write of a 1 fails at four of the 20
points: at fs it never flips at 1.65 V (27 C and -40 C), and it has 299.6 mV
at fs, 1.8 V and -40 C and 223.1 mV at ss, 1.65 V and -40 C. The row is
listed in ``signoff/pending`` with these figures, and its attempts are named
in its ``out_of_reach`` records.

The attempts fell short because the write of a 1 at fs and 1.65 V needs PD1
and PU2 lengthened and AW widened together, and in every floor plan drawn or
estimated here that costs more than the 0.26 um2 of slack that the previous
layout left under row 6. PD2 gave up 0.44 um of height for AW, which costs
79 mV of read SNM at sf (400.1 mV against 180 mV).


6. Read SNM against PD2 width
=============================

In a read, PD2 holds a low QB against AR, which pulls QB towards RBL at VDD.
For the planted fault ``narrow_read_pulldown``, PD2 was narrowed in
``cells/bitcell_asym6t.yaml`` and in ``xschem/bitcell_asym6t.sch`` together,
with every other size of the chosen sizing kept, down to 0.42 um, the
narrowest width that the PDK models accept. Band D keeps its height, so the
generator draws every width. Each width was run with ``study/bitcell/run``
and passed the drc, lvs, pex and lef checks.

The read SNM of the extracted cell at each width is given in the table below,
in mV. The column ``least MC`` is the least of the 40 fixed-seed mismatch
samples at ss, and the last column is the write margin of a 1 at fs.

==========  =====  =====  =====  =====  =====  =========  ========  ==========
PD2 W (um)  tt     ss     ff     sf     fs     worst      least MC  write 1 fs
==========  =====  =====  =====  =====  =====  =========  ========  ==========
0.82        459.0  482.0  438.6  400.1  505.3  400.1 sf   416.9     912.6
0.72        432.6  457.1  411.0  372.5  480.8  372.5 sf   395.4     861.3
0.62        399.6  425.4  377.4  337.9  450.5  337.9 sf   345.7     735.0
0.52        362.5  388.4  331.1  299.2  415.9  299.2 sf   316.6     490.7
0.42        326.3  337.8  307.6  263.3  380.2  263.3 sf   234.1     91.1
==========  =====  =====  =====  =====  =====  =========  ========  ==========

Rows 2 (``read_snm``) and 5 (``read_snm_mc``) never fail. A narrower PD2 lets
AR lift the low QB further, but Q only falls once QB passes the trip point of
the write-side inverter, and the long PD1 (L 0.50 um) against the short PU1
keeps that trip point high. The fault patch
``tests/faults/narrow_read_pulldown.patch`` narrows PD2 to 0.42 um, and both
of its entries stay open with the figures of the last line. The same
narrowing raises the trip point of the read-side inverter, so the write of a
1 at fs falls to 91.1 mV, and a third entry, ``narrow_read_pulldown_write``,
is caught by ``write_margin_1``.

The retention voltage of the chosen sizing is 320, 310, 330, 380 and 370 mV
at tt, ss, ff, sf and fs, 380 mV at worst against the 600 mV stretch row,
from the same sign-off.


7. Open items
=============

``crossing_write_1`` is not met at four of its 20 points (Section 5.5), and
stays open in ``signoff/pending`` as ``sram:spec:crossing_write_1``. The write
of a 1 at fs, 1.62 V and -40 C never flips in any candidate within 7 um2.

Rows 2 and 5 hold for every PD2 width down to 0.42 um (Section 6), so the
fault ``narrow_read_pulldown`` is not caught by them. Both of its entries
stay open in ``signoff/pending`` with the figures reached at 0.42 um.
