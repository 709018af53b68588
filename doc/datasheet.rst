=========
Datasheet
=========

1. Bitcell
==========

1.1 Description
---------------

``bitcell_asym6t`` is an asymmetric 6T SRAM cell after the paper "Stable and
Low Power 6T SRAM". It is written single-ended through the write access
device AW, with WWL asserted and the data on WBL, and it is read through the
read access device AR onto RBL, which is precharged to VDD before RWL is
asserted. The stored bit is the read-side node QB, so the write driver puts
the complement of the data on WBL, and a read that discharges RBL returns a 0.
The cell is a tile of 1.255 x 5.570 um (6.99 um2), drawn under logic rules.

The ports are given in the table below.

=====  ======  =========================================
port   kind    function
=====  ======  =========================================
WBL    inout   write bitline
RBL    inout   read bitline, precharged to VDD
WWL    input   write word line, active high
RWL    input   read word line, active high
VDD    supply  1.8 V
VSS    ground
=====  ======  =========================================

The devices are given in the table below. All are ``nfet_01v8`` and
``pfet_01v8`` of the sky130A PDK.

======  ========  ==========  ===============  ==================================
device  type      W/L (um)    nets (d g s)     role
======  ========  ==========  ===============  ==================================
PU1     pfet      0.42/0.15   Q QB VDD         write-side pull-up
PD1     nfet      0.42/0.50   Q QB VSS         write-side pull-down, long
PU2     pfet      0.42/0.60   QB Q VDD         read-side pull-up, long
PD2     nfet      0.82/0.15   QB Q VSS         read-side pull-down, wide
AW      nfet      1.90/0.15   Q WWL WBL        write access, wide
AR      nfet      0.42/0.15   QB RWL RBL       read access
======  ========  ==========  ===============  ==================================


1.2 Static figures
------------------

The figures below were taken on the extracted cell (Magic, capacitance only)
at 1.8 V and 27 C. They come from one run of ``signoff run
signoff/sram.toml`` (SIGNOFF OPEN) on the bitcell layout of commit
``c4ac630`` with the testbenches of this datasheet, and are in mV.

============================  ======  ======  ======  ======  ======  =====  ============
figure                        tt      ss      ff      sf      fs      worst  limit
============================  ======  ======  ======  ======  ======  =====  ============
hold SNM                      620.9   650.5   583.6   576.4   636.1   576.4  at least 450
read SNM                      459.0   482.0   438.6   400.1   505.3   400.1  at least 180
write margin, Q from 1 to 0   647.0   656.3   635.7   602.2   661.9   602.2  at least 300
write margin, Q from 0 to 1   1075.2  1042.1  1107.6  1165.8  912.6   912.6  at least 300
retention voltage             320     310     330     380     370     380    at most 600
============================  ======  ======  ======  ======  ======  =====  ============

The least read SNM of 40 fixed-seed mismatch samples at ss is 416.9 mV
(sample 40), against a limit of at least 80 mV. The 40 samples lie between
416.9 and 536.4 mV.

Each SNM is the side of the largest square that fits in a lobe of the
butterfly. The two lobes are given in the table below, in mV. The lobe of the
state Q = 0 (QB = 1) is the same in hold and read, because the read port
only pulls a low QB up. The lobe of the state Q = 1 is the one that the read
disturbs.

============  ======  ======  ======  ======  ======
lobe          tt      ss      ff      sf      fs
============  ======  ======  ======  ======  ======
hold, Q = 0   620.9   650.5   583.6   576.4   636.1
hold, Q = 1   809.5   804.6   815.4   726.8   852.7
read, Q = 0   620.9   650.5   583.6   576.4   636.1
read, Q = 1   459.0   482.0   438.6   400.1   505.3
============  ======  ======  ======  ======  ======

The butterfly curves at tt are shown below, with the largest square of each
lobe. The figure is drawn by ``make figures`` from the tt runs of the same
sign-off.

.. image:: figures/butterfly_tt.png
   :alt: Hold and read butterfly curves of the extracted bitcell at tt


1.3 Write
---------

The write margin of a 0 is the WBL voltage at which Q crosses QB while WBL
falls from VDD with WWL asserted. The write margin of a 1 is VDD less the WBL
voltage at which Q crosses QB while WBL rises from 0. WBL moves at
0.18 mV/ns, because the cell slows down near its flip point and a faster ramp
overshoots it. A write that never flips gives no figure, so its row fails.

The N-curve of Q is taken in hold. It gives the trip point B of node Q and,
from the stable points A (Q low) and C (Q high), the voltage and the largest
current that a write must overcome, as given in the table below.

==============================  ======  ======  ======  ======  ======
figure                          tt      ss      ff      sf      fs
==============================  ======  ======  ======  ======  ======
trip point of Q (mV)            677.2   694.8   657.2   608.7   746.1
write of a 1, B - A (mV)        677.2   694.8   657.2   608.7   746.1
write of a 1, current (uA)      70.1    60.5    79.9    70.4    68.1
write of a 0, C - B (mV)        1122.8  1105.2  1142.8  1191.3  1053.9
write of a 0, current (uA)      63.4    50.7    79.3    49.0    76.1
==============================  ======  ======  ======  ======  ======

The write of a 1 through the NMOS access device is the weak transition, and
its margin is least at fs. Below 1.8 V or below 27 C it falls fast. The
write margins at 1.65 V and at -40 C are given in the table below, in mV, as
the worst of the five corners, from the same sign-off (rows
``crossing_write_0`` and ``crossing_write_1``). A write that never flips is
shown as none, with its corner.

=================  ============  ============
supply, temp       Q from 1      Q from 0
                   to 0          to 1
=================  ============  ============
1.80 V, 27 C       602.2 sf      912.6 fs
1.65 V, 27 C       552.7 sf      none fs
1.80 V, -40 C      606.7 sf      299.6 fs
1.65 V, -40 C      544.3 sf      none fs
=================  ============  ============

At 1.65 V and -40 C the least margin of the corners that flip is 223.1 mV at
ss. The cell is therefore specified at 1.8 V and 27 C, and a write of a 1
needs the full supply at fs. The sizing study of the bitcell layout study
gives the area that a write at every point would cost.


1.4 Retention
-------------

The retention voltage is the lowest supply, on a 10 mV grid going down from
1.00 V, at which both hold lobes are still open. A lobe narrower than 1 mV is
taken as closed. The lobe of the state Q = 0 closes first, because the read
side inverter's trip point is low.


2. Primitives
=============

2.1 Description
---------------

The primitives are drawn from their YAML descriptions by ``wicklay.primitives``
(``mos``, ``pair``, ``strap`` and ``ring``). A listed sample of each is a
block with its own taps. Its terminals are brought up on met1 strips to met2
buses that cross the whole cell, one bus a net, and each bus carries one pin
centred on the met2 routing grid (pitch 0.46 um, offset 0.23 um). The
outline is a whole number of grid pitches, so the sample's mirror image keeps
every pin on the grid, and its buses join those of the sample where the two
abut in x. A sample whose gate contact is at the bottom is the same cell
mirrored in y.

A sample holds its own body tap, so a description whose device has
``tap: false`` is refused. Diffusion contacts keep 0.06 um (licon.5c) from
the ends of their diffusion along the gate, because beside a gate a contact
overlaps its diffusion by only 0.055 um (licon.11) in the other direction.
A ring's ``inner`` box is the least that the description allows, and it must
hold the guarded device with its implant, poly end caps and gate contact
(1.36 x 1.59 um for an nfet of two fingers of 1.00/0.15 um). The generator
widens it past that for the tracks and to keep the outline on the pitch.

The guard ring's outer edge is the cell's outline. Two rings abutted side by
side therefore share one side, and their merged tap is one polygon with two
holes. The ring is at least 0.36 um wide, so that the contact rows of two
abutted rings keep the mcon spacing. The strap tile of the bitcell rows
(``strap_bitcell``) is drawn by a cell generator that places three generic
strap strips at the rows and rails of the bitcell. Its GDS is the same, layer
by layer, as that of the earlier strap generator (an XOR of the two is empty).

2.2 Samples
-----------

The samples and their mirror blocks are listed in the table below. Sizes are
the outlines in um. Every cell passed drc, lvs and pex in the sign-off stage
of the CI run recorded in the design review (Section 2, CI stage times), and
the own pin-grid, tap-distance and ring-closure checks of
``python -m wicklay check`` in the same run.

============  ===========  ===============================  =====================
cell          size (um)    devices                          pins
============  ===========  ===============================  =====================
mos_nfet      3.22 x 2.30  nfet 4 x 1.00/0.15, body tap     D G S B
mos_pfet      2.30 x 2.30  pfet 2 x 1.00/0.15, n-well tap,  D G S B
                           gate contact below, drain first
pair_nfet     3.22 x 3.22  two nfets 2 x 0.84/0.15 sharing  DA GA DB GB S B
                           the source, body tap
strap_ptap    3.22 x 2.76  p-tap strap 1.84 um, decap       VDD VSS
                           nfet 2 x 0.84/0.50
ring_nfet     3.22 x 3.22  nfet 2 x 1.00/0.15 in a p-tap    D G S B
                           ring 0.36 um wide
ring_pfet     3.22 x 3.22  pfet 2 x 1.00/0.15 in an n-tap   D G S B
                           ring 0.36 um wide
============  ===========  ===============================  =====================

Each sample is also listed beside its mirror image in x (``NAME_x``, twice the
width, the same pins), and ``ring_nfet_y`` holds ``ring_nfet`` below its
mirror image in y. In ``ring_nfet_y`` the two rings share their seam, so the
ring's net B is common and the pins of the two devices are D0 G0 S0 and
D1 G1 S1.

A mirror places a primitive sample (mos, pair, strap or ring). In y its
``common`` list must be exactly ``[B]``, because the two bodies meet in the
substrate, the well or the shared ring side and no other net meets at the
seam. A strap is mirrored in x only, because the supplies of a strap and of
its image in y would meet only through the well or the substrate. The
generator refuses any other description.

2.3 Typed netlists and examples
-------------------------------

``python -m wicklay netlist CELL`` types the schematic netlist of every cell
that has no hand-drawn schematic in ``xschem/``, from the same description
as its layout. The cell is drawn first, so a description that the layout
refuses gets no netlist. Each finger is one instance of the kit's device
with its width and length in um, as Magic extracts it, and the ports are the
nets that the pins carry. The nets of each generator are given in the table
below.

=========  ===============================  ==============================
generator  ports                            devices, drain gate source body
=========  ===============================  ==============================
mos        D G S B                          D G S B
pair       DA GA DB GB S B (shared source)  DA GA S B and DB GB S B
           SA GA SB GB D B (shared drain)   D GA SA B and D GB SB B
strap      VDD VSS                          decap on the strap's supply,
                                            gate on the other supply
ring       D G S B                          D G S B, the ring as body
mirror     the sample's, per copy           two instances of the sample
=========  ===============================  ==============================

A typed netlist of each hand-drawn sample agrees with its xschem schematic
in port order, finger count and device sizes (``tests/test_netlists.py``).
The examples in ``examples/cells/`` are described as a user would describe
a folder of one's own, with sizes that differ from the samples, and are
listed in the table below. Sizes are the outlines in um.

==============  ===========  ===============================  ===================
cell            size (um)    devices                          pins
==============  ===========  ===============================  ===================
example_pfet    2.76 x 2.76  pfet 2 x 0.84/0.18, n-well tap   D G S B
example_nfet    3.22 x 2.30  nfet 3 x 0.65/0.25, gate         D G S B
                             contact below, drain first
example_pair    4.60 x 3.22  two nfets 3 x 0.60/0.18 sharing  SA GA SB GB D B
                             the drain, body tap
example_strap   3.22 x 3.22  n-tap strap 2.30 um, contact     VDD VSS
                             pitch 0.50 um, decap pfet
                             3 x 0.60/0.30
example_ring    3.68 x 4.14  pfet 3 x 0.75/0.20 in an n-tap   D G S B
                             ring 0.40 um wide
example_ring_x  7.36 x 4.14  example_ring beside its mirror   D G S B
                             image in x
==============  ===========  ===============================  ===================

``make example`` builds them into ``build/example/`` and ``make check`` runs
the pin, tap and ring checks on them. In ``signoff run signoff/sram.toml`` on
commit ``cc85103`` all six passed drc, lvs against their typed netlists and
pex. Before the repair that this commit holds, a run of the same command
failed drc on ``example_pair`` and ``example_strap`` (licon.5c in Magic, and
li.3 in KLayout between a contact column and the gate contact above it),
because at 0.60 um two contact rows kept only 0.045 um from the diffusion's
ends. No listed cell changed with the repair (an XOR of the 18 listed GDS
against a build made before it is empty on every layer).

2.4 Planted fault
-----------------

The fault ``ring_segment_deleted`` deletes the right side of every ring, with
its contacts. The ring is still one net, so in a copy of the project under
that patch ``signoff run signoff/sram.toml --only drc,lvs,pex`` passed lvs and
pex on all 16 cells and drc on ``ring_nfet``, ``ring_pfet`` and
``ring_nfet_y``. Drc failed only on ``ring_nfet_x`` and ``ring_pfet_x``
(m1.2), where the two via pads of the ring's bus that were left on the
deleted sides face each other across the seam. The own ring-closure check
(``make check-rings``) fails on all five ring cells.


2.5 Own checks
--------------

Extraction and LVS cannot see an off-grid pin, an untapped well or a guard
ring with a gap in one layer, so ``python -m wicklay check`` judges these on
the built GDS of every described cell. A cell gets one PASS, SKIP or FAIL line
from each check, and a check that cannot read its input (a missing GDS or
netlist, a garbled description) fails the cell. The rules are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 8 64 28

   * - check
     - rule
     - not judged
   * - pins
     - Each pin on met2.pin (69/16) is one rectangle whose centre is on a
       crossing of the met2 routing tracks (pitch 0.46 um, offset 0.23 um,
       1 nm slack) and is covered by drawn met2. It carries exactly one
       label, and the label is a port of the cell's netlist. Every port has
       a pin.
     - tiles and the quad, whose pins are rails and word lines
   * - taps
     - Every point of each n-well is within the tap distance (15 um) of an
       n-tap inside that well, and every p-diffusion within it of a p-tap.
       A tap counts only under its own implant (nsdm in a well, psdm
       outside), a tap across a well edge counts on each side only for its
       part there, and two wells that meet at a corner are two wells. Deep
       n-well is refused.
     - tiles, which are judged between straps by sign-off
   * - rings
     - Each guard ring that a description names is judged at the box where
       its generator places it. The tap, li1 and met1 of the ring, clipped
       to the band between its inner and outer boxes, each form one closed
       loop that covers the band. The tap counts only under its own implant
       and not under poly. The hole holds exactly the gates that the ring's
       description guards, and no gate lies across the ring.
     - cells without a ring

The tap check judges the whole n-well, not only the diffusion in it, which
is stricter than the latch-up rule of the PDK. The reported distance is
exact to 1 nm, because the taps are grown by a polygon that holds the circle
of the trial radius and lies within 1 nm outside it, and the radius is found
by bisection to 1 nm. A point 2 nm past the limit fails and one 2 nm inside
it passes, on an axis and on the diagonal. Deep n-well and isolated p-wells
are not modelled, so a cell that holds deep n-well (64/18) fails with that
reason.

The labels are the texts that Magic reads as labels when it loads a GDS,
which for met2 are the texts on 69/5, 69/16 and 69/20. The ring generator
widens the inner box of a ring cell so that the outline stays on the routing
pitch, and the check takes the built box from the same function as the
generator, so that the two cannot differ. A gate that no ring names may lie
outside every ring, and a tap loop that no description names is not judged.
Gates in a hole are counted and not matched by place, so a named device
moved out of its ring while another gate takes its place is not seen (a
listed miss of the tests).

In ``make check`` on commit ``196b1db`` every listed cell passed each check
that judges it, and the checks took 3 s together.

3. Arrays
=========

3.1 Description
---------------

An array is ``rows`` words of ``columns`` bits of ``bitcell_asym6t``, drawn
by the tiler from a YAML description (``generator: array``). The bitlines of
the bitcell run along the tile's x and its word lines along its y, so a word
is a column of tiles and a bit is a row of tiles. Tiles are mirrored in x on
odd words and in y on odd bits, so that side and word-line contacts are
shared with the neighbours. Every row of tiles ends in a ``strap_bitcell``
at each side, whose n-tap and p-taps serve the row's wells. More straps are
placed between words where the description's ``tap_distance`` needs them,
and the number of words between two straps is kept even, so that every
strap faces the write side of a tile. At 15 um the straps at the ends serve
up to 22 words. No edge cell is needed, because every tile draws its shared
contacts whole and the end straps carry the implant stripes that complete
the outer tiles.

The core is held in a p-tap guard ring 0.36 um wide, drawn by the ring
primitive, whose outer edge is the block outline. The VSS bars of the end
straps join the ring on met1. The VDD rails of the rows are joined on a met1
bus between the ring and the left straps. Every signal leaves the ring on
met2, and every pin is a 0.26 um met2 square over the ring with its centre
on the met2 routing grid (pitch 0.46 um, offset 0.23 um). The bitlines leave
on the left edge, each jogging to its nearest grid track, and the word lines
leave on the bottom edge, each jogging right to the next track on a
staircase of up to four levels. VDD and VSS are pinned on the top edge.

The ports of an array of R words and C bits are given in the table below.

===============  ======  =========================================
port             kind    function
===============  ======  =========================================
WBL0 .. WBLC-1   input   write bitline of each bit
RBL0 .. RBLC-1   inout   read bitline of each bit, precharged outside
WWL0 .. WWLR-1   input   write word line of each word, active high
RWL0 .. RWLR-1   input   read word line of each word, active high
VDD              supply  1.8 V, cell supply
VSS              ground  also the guard ring
===============  ======  =========================================

Every column of a word is written at once, so no cell is half-selected. The
read is precharged. RBL must be at VDD before RWL rises.


3.2 Listed arrays
-----------------

The listed arrays are given in the table below. The figures come from one
run of ``signoff run signoff/sram.toml`` (SIGNOFF OPEN) on commit
``2e9ede4``, in which both arrays passed drc (KLayout deck and Magic full
rules), lvs, pex and lef, and from ``python -m wicklay check`` on the same
build. The wiring capacitance is sign-off's total of the capacitors that
Magic extracts (capacitance only).

==========  =====  ====  =============  ========  ============  =======  =========
cell        words  bits  size (um)      area      wiring (fF)   pins     straps
                                        (um2)
==========  =====  ====  =============  ========  ============  =======  =========
array_8x8   8      8     16.10 x 48.76  801.31    277.2         34       2 a bit
array_8x16  8      16    16.10 x 93.38  1530.85   547.2         50       2 a bit
==========  =====  ====  =============  ========  ============  =======  =========

The core of each array is a whole number of tile pitches: 8 x 1.255 um of
bitcells and 2 x 1.69 um of straps by the bits times 5.57 um. The rest of the
outline is the ring, its clearance, the VDD bus and the word-line staircase,
brought up to a whole number of grid pitches. An array of 8 words drawn with
a tap distance of 5 um (three straps a bit) passed drc and lvs in a copy of
the project, outside CI.


3.3 Views
---------

Each array has the views given in the table below. All are built by
``make`` and none is committed.

==============  ==============================  =================================
view            file                            written from
==============  ==============================  =================================
layout          ``build/gds/NAME.gds``          the tiler
netlist         ``build/spice/NAME.spice``      the tiler (typed instances)
abstract        ``build/lef/NAME.lef``          the layout
behaviour       ``build/verilog/NAME.v``        the description alone
==============  ==============================  =================================

The LEF is a ``CLASS BLOCK`` macro. Each pin is the met2 of its net outside
an obstruction that covers met2 inside the ring, and li1 and met1 are
obstructed over the whole outline.

The Verilog module has the ports of Section 3.1, in the order of the table.
It models the write of a word while WWL is 1 (QB takes the complement of
WBL), and a read that pulls RBL to 0 where the selected cell holds QB = 0 and
otherwise leaves RBL undriven, so that several selected words give the wired
AND. A word line that is neither 0 nor 1 makes every cell it could change
unknown, and a supply other than VDD = 1 and VSS = 0 clears the array to
unknown. The module is written from the description's rows and columns and
not from the tiler, so a test holds the pins of the GDS, the LEF and the
typed netlist against it, by kind and by name.


3.4 Write-and-read pattern
--------------------------

The extracted ``array_8x8`` is run through 16 cycles of 6 ns: the eight
words are written in turn, then read back in the same order. Word k holds
the byte given in the table below, as QB, bit 0 first. Every word mixes both
values, so 32 writes take Q from 0 to 1 (the weak write of this cell) and 32
take it from 1 to 0. No two words are equal or complements, so a write that
also lands in another word changes a bit that is judged: in a word written
later it leaves the preset before that word's own write, and in a word
written earlier it changes a bit that is read back. Every bit reads a 1 right
after a 0 and a 0 right after a 1. Before the first cycle every cell is set
by ``.ic`` to the complement of its write.

====  ====  ====  ====  ====  ====  ====  ====
0     1     2     3     4     5     6     7
====  ====  ====  ====  ====  ====  ====  ====
0x55  0xA3  0x0F  0x96  0x3C  0xE1  0x5A  0xC6
====  ====  ====  ====  ====  ====  ====  ====

The lines are driven by transistor-level drivers of the testbench from pulse
sources, and every driver and the precharge hang on the array's VDD. The
drivers are given in the table below (L = 0.15 um).

=============  ==========================================  ==================
line           driver                                      W n / p (um)
=============  ==========================================  ==================
WWL            two inverters                               0.42 / 0.84, then
                                                           2.0 / 4.0
RWL            two inverters                               0.42 / 0.84, then
                                                           1.0 / 2.0
WBL            one inverter from DIN, so WBL is DIN's      2.0 / 4.0
               complement
RBL            pfet to VDD, gate from one inverter         1.0, inverter
                                                           1.0 / 2.0
=============  ==========================================  ==================

The timing of a cycle, from its start, is given in the table below. Input
edges take 50 ps. The write pulse is the 5 ns of the write assist's rows, so
the same cycle serves the assisted array. The read pulse is 1 ns. At the
start of the first read DIN takes the complement of word 7 and holds it
through the reads, so that a write word line that opens during a read
changes its word.

=======================================  =============  =============
event                                    write (ns)     read (ns)
=======================================  =============  =============
DIN to its next value                    0              held
precharge off                            precharge on   0.45
word line on (driver input)              0.5            0.5
word line off (driver input)             5.5            1.5
precharge on                             precharge on   1.75
sample                                   5.85 (Q, QB)   1.5 (RBL)
=======================================  =============  =============

Each sample is judged by ``python -m wicklay.measure pattern`` against the
written words. The kinds of error are given in the table below. The figure
``errors`` is the sum of the four counts.

============  ===============================================================
kind          a cell or bit counts when
============  ===============================================================
unflipped     QB is not on the written side of Q as the write word line's
              input falls (5.5 ns) or at the write's sample (5.85 ns)
wrong_read    the read bit differs from the written one, RBL taken as 1
              above VDD/2
disturbed     the cell has left its preset before its own write starts
lost          the cell flipped at its write and read back right, but no
              longer holds its word at the end of the run (96.85 ns)
============  ===============================================================

The post script also prints the high level of WWL and of the highest WBL in
every write, and of RWL in every read, and fails the run where one is more
than 1 mV above VDD. A level is the value that the line stays at or under
for 90 % of the tail of its pulse, resampled evenly in time: the last 1 ns
of a write and the last 0.5 ns of a read. Earlier in the pulse the flip of
the cells couples into WWL and lifts it above its supply for a while (15 mV
for 1.5 ns at ss, and 11 mV at 3.3 ns into the pulse at ss under the droop),
which is not the level of the driver. A line above its supply only before
that tail is not seen; this is a listed miss of the tests. The post script
fails the run, and counts nothing, where a write's word line is above 10 %
of VDD at its sample, where VDD at the sample differs from its level in the
write by more than 5 mV, or where the table's time does not rise in steps
of at most 0.1 ns.

The droop testbench lowers VDD by 150 mV with a square wave of the cycle's
period. VDD starts to fall at 0.25 ns of every cycle and is back at
5.95 ns, so it is low through every word-line pulse of the writes of both
values and of the reads, and at each write's sample, and high while DIN
changes and RBL is precharged.

The errors at each corner are given in the table below, from one run of
``signoff run signoff/sram.toml`` (SIGNOFF OPEN) on commit ``216b881``, at
1.8 V and 27 C on the extracted array.

=================  ====  ====  ====  ====  ====  ======
testbench          tt    ss    ff    sf    fs    limit
=================  ====  ====  ====  ====  ====  ======
pattern            0     0     0     0     0     0
pattern_droop      0     0     0     0     64    0
=================  ====  ====  ====  ====  ====  ======

``pattern`` meets its binding row at every corner. ``pattern_droop``, a
stretch row, fails at fs. There each of the 32 writes of a 1 leaves Q
unflipped, and the same 32 cells read back wrong. This agrees with the
crossing rows of the bitcell, by which the bare cell never writes a 1 at fs
and 1.65 V (Section 1.3). The writes of a 0 and every read pass at fs under
the droop, and no cell of either testbench is lost after its read at any
corner. The write assist is not built yet, and the row is listed in
``signoff/pending``. In the same run the WWL and RWL levels under the droop
were 1.650 V at every corner (RWL 1.6501 V at ff and sf), and the highest
WBL was 1.650 V at tt, ss, ff and sf and 1.603 V at fs, where the WBL
driver's pfet carries the current that the failing write draws through AW
to the end of the pulse. Without the droop every level was 1.800 V, RWL
1.8001 V at tt, sf and fs.

The figure below shows the tt run for word 3 and bit 5, drawn by ``make
figures`` from the tables of the same run. Word 3 holds 0x96, so the cell
shows the write of a 1 into Q and the read of a 0. The floating RBL of a
read 1 is lifted above VDD by the rising RWL.

.. image:: figures/pattern_tt.png
   :width: 100%


3.5 Planted faults
------------------

The planted faults of the arrays are given in the table below. The first two
were caught in the sign-off run of Section 3.2, and the third in the run of
Section 3.4.

==================  =============================================  ==============================
fault               planted by                                     caught by
==================  =============================================  ==============================
short_wbl_wwl       one met2 box joining WWL0 below the array to   lvs of ``array_8x8`` (the ports
                    the track of WBL0, added to the built GDS      WBL0 and WWL0 are shorted)
tiler_transposed    a patch that lays words along the tile rows,   ``tests/test_views.py`` (the
                    so ``array_8x16`` is drawn as 16 words of 8    views of ``array_8x16``
                    bits                                           disagree by kind)
word_line_held_low  a patch to the pattern testbench that holds    the row ``pattern`` (16 bits
                    the input of the WWL3 driver at 0 V            at every corner)
==================  =============================================  ==============================

Under ``tiler_transposed`` the layout and the typed netlist agree, and in a
copy of the project drc and lvs passed on both arrays, as did the own
pin-grid, tap-distance and ring-closure checks. Only the Verilog, which
follows the description, shows the fault.

Under ``word_line_held_low`` the pattern counted, at each of the five
corners, exactly the eight cells of word 3 as unflipped writes and the
eight bits of word 3 as wrong reads. ``tests/test_pattern.py`` applies the
same patch to a copy of the testbench, runs it at tt on the schematic array
and requires exactly these 16 errors. The behavioural Verilog of
``array_8x8`` under the same held word line misreads the same eight bits and
has no other wrong read.


4. Write assist
===============

4.1 Description
---------------

``write_assist`` lowers the array's cell supply VDDC while a write is on and
lifts the supply VWL of the write word-line drivers above VDD late in the
write word-line pulse. The bare cell never writes a 1 at fs with VDD at
1.65 V, because AW cannot lift Q past the read inverter's trip point. A lower
cell supply lowers that trip point, and a higher word line drives AW harder.

The ports are given in the table below.

=====  ======  ===============================================================
port   kind    function
=====  ======  ===============================================================
VDD    supply  1.8 V
VDDC   inout   cell supply of the array, at VDD in hold and read
VSS    ground
WE     input   write enable, active high; lowers VDDC
BST    input   boost, active high; lifts VWL
VWL    inout   supply of the write word-line drivers' final stage and wells
=====  ======  ===============================================================

The devices are given in the table below. W is the width of one finger and
L = 0.15 um where no other length is given.

======  ======  ==================  ================  ===========================
device  type    W (um) x fingers    nets (d g s b)    role
======  ======  ==================  ================  ===========================
PH1     pfet    2.00 x 2            VDDC WE VDD VDD   strong header, off in a
                                                      write
PH2     pfet    1.00 x 4, L 0.50    VDDC VSS VDD VDD  weak header, always on
ND      nfet    0.84 x 2, L 3.00    VDDC WE VSS VSS   pull-down in a write
PR      pfet    1.50 x 4            VWL PLATE VDD     holds VWL at VDD, off
                                    VWL               while PLATE is high
CB      nfet    0.42 x 1            PLATE VWL PLATE   boost capacitor
                                    VSS
MP1     pfet    0.84 x 1            BSTN BST VDD VDD  inverter BST to BSTN
MN1     nfet    0.42 x 1            BSTN BST VSS VSS
MP2     pfet    2.00 x 1            PLATE BSTN VDD    inverter BSTN to PLATE
                                    VDD
MN2     nfet    1.00 x 1            PLATE BSTN VSS
                                    VSS
======  ======  ==================  ================  ===========================

While WE is high, PH1 is off and VDDC settles where the current of ND
equals that of PH2, so the level is set by a ratio of devices and holds at
any cycle length. The static current of this divider flows only while WE is
high. When BST rises, PLATE rises and turns PR off, and the rise of PLATE
couples into VWL through CB and through the gates of PR, which are four
fingers of 1.5 um. Most of the boost comes from PR's gates. The drivers'
final pfets have their source and well on VWL, so the selected word line
follows VWL. The cell is 14.72 x 6.90 um, with its pins on met2 on the
routing grid: VDD, WE and BST on the left edge, VWL on the right edge, and
VDDC and VSS on the bottom edge, where the array below reaches them.

4.2 Timing
----------

The timing of a write is given in the table below, from the start of the
write. Input edges take 50 ps. WE covers the word-line pulse, so the cell
supply never returns while a cell is half flipped. BST falls before the
word line, so that VWL is back at VDD when the driver's gate swings up
against it. BST rises 2.5 ns into the pulse, so that at 1.8 V most writes
end before the boost and only the slow writes at 1.65 V and -40 C get it.

=========================================  =========
event                                      time (ns)
=========================================  =========
WE on                                      0
word line on (driver input)                1.0
BST on                                     3.5
BST off                                    5.8
word line off (driver input)               6.0
WE off                                     7.0
=========================================  =========

4.3 Choice of scheme
--------------------

Collapse alone, boost alone and both together were compared at the 20
crossing points (tt, ss, ff, sf and fs, VDD at 1.65 and 1.8 V, -40 and 27 C)
by ``study/assist/run compare``. Its timed writes drive the extracted 8x8
array from the schematic assist and drivers, and its DC margins are taken on
the schematic cell. The worst figures are given in the table below. The
first three rows are the first sizes (PR 2.5 x 2 gated by BST, PH2 0.8 x 4,
ND 0.84 x 2 at L 4.0, BST from 0.5 ns to 5.5 ns into the pulse), from
``study/assist/records/compare_first.txt``. The last row is the chosen design
of Section 4.1, from ``study/assist/records/compare.txt``, and the designs
tried between the two are in ``study/assist/records/boost_repair.txt``.

========  ==========  ==========  =========  ===========  =========  =========
scheme    margin 0    margin 1    write 1    dip (mV)     gate (V)   points
          (mV)        (mV)        (ns)                               met
========  ==========  ==========  =========  ===========  =========  =========
collapse  364.5       833.0       no flip    176 to 321   1.948      18 of 20
boost     539.7       no flip     no flip    none         2.084      7 of 20
both      364.5       833.0       4.645      171 to 319   2.074      10 of 20
chosen    331.1       901.0       4.877      187 to 372   1.926      20 of 20
========  ==========  ==========  =========  ===========  =========  =========

Collapse alone does not write a 1 at fs or ss at 1.65 V and -40 C within
the 5 ns pulse. With the first sizes at fs, 1.65 V and -40 C it takes 22.7 ns with a
40 ns pulse (``study/assist/run stretch``). A boost that writes that point in time
scales with VDD and puts the word line and VWL above 1.95 V at 1.8 V. Both
together are chosen, with the boost held back to late in the pulse, where
only the writes at 1.65 V and -40 C still need it. The gate column is the
highest voltage of any 1.8 V device's gate against its source, drain or body
over the whole write. In the schematic comparison a point is met with both
margins of at least 300 mV, both writes within 5 ns, the gate at most
1.93 V and the dip inside 130 to 400 mV.

The window of the dip comes from the write margins of the schematic cell on
an ideal cell supply (``study/assist/records/window.txt``). At 120 mV the
least margin of a 1 is 235.3 mV, at 130 mV it is 326.4 mV (both at fs,
1.65 V, -40 C). At 400 mV the least margin of a 0 is 327.2 mV, at 450 mV it
is 288.0 mV (both at sf, 1.65 V, -40 C).

4.4 Assisted block
------------------

``assisted_2x2`` holds ``array_2x2``, two words of two bits in its p-tap
ring, with its VDD pin renamed VDDC, and ``write_assist`` 1.84 um above it.
Two met2 and met1 tracks join the array's VDD pin to the assist's VDDC and
the array's VSS to the assist's VSS. The block is 14.72 x 23.00 um and its
pins are those of the array (with VDDC for VDD) and the assist's VDD, WE,
BST and VWL. The array's n-well is on VDDC and the assist's on VDD and VWL,
so the three supplies are separate nets in lvs. In ``signoff run
signoff/sram.toml`` ``write_assist``, ``array_2x2`` and ``assisted_2x2``
passed drc, lvs and pex, and ``write_assist`` passed lef.

The testbench ``benches/write_assisted.sp`` runs on the extracted block. Its
VDDC carries 377 fF more, the rest of the 8x8 array's cell supply, and its
selected word line 20.2 fF, the other six cells of an 8x8 word line. Both
loads were taken from the extracted ``array_8x8`` at tt, 1.8 V and 27 C by
``study/assist/run loads`` (402.15 fF for the 64 cells' supply and 26.99 fF
for one word line). Eight drivers hang on VWL, each of the seven idle ones
on a word line of 27.0 fF. The timed write takes cell 0_0 from 1 to 0 on
WBL0 and cell 0_1 from 0 to 1 on WBL1, with the timing of Section 4.2. Both
write times are printed only when both cells end on their value 8 ns after
the word line falls, so a failed write leaves the row without a value. From
20 ns WE and the word line stay high, without the boost, and WBL0 and WBL1
ramp back at the write bench's 0.18 mV/ns, which gives the margin of a 1 on
cell 0_0 and of a 0 on cell 0_1. The dip is read as the word line's input
falls and the boost 0.1 ns before BST falls.

The figures at the 20 points are given in the table below, as ``signoff
run signoff/sram.toml`` gave them on the extracted block. The write time is
the slower of the two writes, and the gate is the highest gate voltage
against source or drain over the pairs that the testbench lists (the access
devices of word 0, both stages of the selected driver, CB, PR, the headers,
and PU1 and PU2 of the two written cells).

======  ====  ====  ========  ========  =========  ========  ========
corner  VDD   temp  margin 0  margin 1  write      dip (mV)  gate (V)
        (V)   (C)   (mV)      (mV)      (ns)
======  ====  ====  ========  ========  =========  ========  ========
tt      1.65  -40   431.1     1066.9    2.653      263.2     1.782
tt      1.65  27    507.3     1057.3    0.772      199.1     1.805
tt      1.8   -40   521.5     1180.0    0.538      264.2     1.932
tt      1.8   27    562.8     1162.0    0.358      208.2     1.915
ss      1.65  -40   433.5     1029.9    3.505      260.3     1.806
ss      1.65  27    521.7     1033.8    1.854      195.3     1.887
ss      1.8   -40   532.7     1153.9    1.123      258.1     1.934
ss      1.8   27    578.3     1141.5    0.517      204.0     1.971
ff      1.65  -40   421.9     1102.2    0.786      268.0     1.782
ff      1.65  27    490.7     1081.1    0.410      202.1     1.758
ff      1.8   -40   506.1     1206.0    0.294      268.6     1.944
ff      1.8   27    546.0     1185.0    0.235      212.7     1.974
sf      1.65  -40   291.8     1159.4    0.700      341.6     1.774
sf      1.65  27    439.4     1158.6    0.426      240.2     1.769
sf      1.8   -40   435.4     1277.4    0.305      326.2     1.945
sf      1.8   27    497.6     1256.8    0.244      246.1     1.925
fs      1.65  -40   505.9     873.3     no write   209.7     1.825
fs      1.65  27    554.4     899.7     2.767      166.7     1.778
fs      1.8   -40   587.6     1061.3    1.860      219.7     1.954
fs      1.8   27    615.5     1055.0    0.709      178.1     1.911
======  ====  ====  ========  ========  =========  ========  ========

The rows of the assisted write are given in the table below. The three
rows that are not met stand in ``signoff/pending`` with these figures.

===================  =================  ==========================  =======
row                  limit              worst                       result
===================  =================  ==========================  =======
assisted_write_0     at least 300 mV    291.8 mV, sf 1.65 V -40 C   not met
assisted_write_1     at least 300 mV    873.3 mV, fs 1.65 V -40 C   met
assisted_write_time  at most 5 ns       no write of a 1 within the  not met
                                        pulse, fs 1.65 V -40 C
assisted_dip         130 to 400 mV      166.7 to 341.6 mV           met
assisted_gate_max    at most 1.95 V     1.974 V, ff 1.8 V 27 C      not met
assisted_write_1_mc  at least 100 mV    709.0 mV, sample 7          met
===================  =================  ==========================  =======

At fs, 1.65 V and -40 C the schematic assist writes a 1 in 4.877 ns, and
the extracted block does not within the 5 ns pulse. Of the 40 mismatch
samples of ``assisted_write_1_mc`` at that point, 22 completed the timed
write (the slowest in 4.805 ns) and 18 did not. The row holds only their DC
margin, which the boost does not help. The highest gate voltage of every
point over 1.95 V is PU1 of the cell written to 0 at the rise of its word
line: AW pulls Q down so fast that the Miller capacitance of PD2 and PU2
takes QB 0.31 V below ground (ff, 1.8 V, 27 C), while VDDC is 1.69 V. It is
the cell's own write and comes before the boost. The word line and VWL
reach at most 1.92 V at that point. At sf, 1.65 V and -40 C the divider
lowers VDDC by 341.6 mV, within the window, but the extracted cell keeps
only 291.8 mV of margin of a 0 there.

The static current of the assist while WE is high is 46.3 uA at ss, 1.65 V
and 27 C to 126.6 uA at ff, 1.8 V and -40 C. The release, from WE falling to
VDDC within 10 mV of VDD, takes at most 1.524 ns on the schematic (sf,
1.65 V, -40 C).

4.5 Checks of the figures
-------------------------

The write time was compared with the schematic netlist of the same block at
ss, 1.65 V and -40 C (``signoff sim signoff/sram.toml write_assisted
--corner ss --at vdd=1.65 --at temp=-40 --samples 0 --schematic``). The
write of a 1 took 3.221 ns on the schematic and 3.505 ns on the extracted
block, 8.8 % apart.

The dip was compared with a hand calculation at tt, 1.8 V and 27 C. With WE
high, ND is saturated and PH2 is in its linear region, so the dip is the
current of ND times the on resistance of PH2. ``study/assist/hand.sp``
gives the current of ND's two fingers alone as 76.3 uA at 1.8 V on the gate
and 1.6 V on the drain, and the resistance of PH2's four fingers alone as
2.47 kOhm at 50 mV. The product is 189 mV, and 204 mV with the resistance
raised by the factor (VGS - VT) / (VGS - VT - VDS/2) for 200 mV across PH2
and a threshold of 0.45 V. The extracted block gave 208.2 mV. With about 400 fF on VDDC and
2.5 kOhm, the time constant is 1.0 ns, so the dip has settled when it is
read, 6 ns after WE rises.

4.6 Planted fault
-----------------

The fault ``assist_pulldown_narrow`` shrinks ND from two fingers of 0.84 um
to one finger of 0.42 um in the description and the schematic together, so
drc and lvs still pass. In ``signoff run signoff/sram.toml`` the row
``assisted_dip`` caught it at all 20 points, with dips of 36.1 to 63.1 mV
against the least of 130 mV.
