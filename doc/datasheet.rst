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
(``mos``, ``pair``, ``strap``, ``ring`` and ``chain``, the last in Section
2.6). A listed sample of each is a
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

2.4 Planted faults
------------------

The fault ``ring_segment_deleted`` deletes the right side of every ring, with
its contacts. The ring is still one net, so in a copy of the project under
that patch ``signoff run signoff/sram.toml --only drc,lvs,pex`` passed lvs and
pex on all 16 cells and drc on ``ring_nfet``, ``ring_pfet`` and
``ring_nfet_y``. Drc failed only on ``ring_nfet_x`` and ``ring_pfet_x``
(m1.2), where the two via pads of the ring's bus that were left on the
deleted sides face each other across the seam. The own ring-closure check
(``make check-rings``) fails on all five ring cells.

The fault ``chain_ratio_inverted`` inverts f in the chain generator, so that
stage 1 comes out F^2 times the width that the description sets. In
``signoff run signoff/sram.toml`` on commit ``04c8aae`` the chain-ratio check
(``make check-chains``) failed on both chains: for ``chain_n2_rbl`` the
drawn ratio was 0.15 against a computed 11.07, with stage 1 at 789 um of
nfet where the description gives 0.42 um, and for ``chain_n2_wbl`` 0.19
against 7.66. The computed ratio is larger than in the sound chain because
the faulty chain's own OUT wiring is larger.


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
   * - chain
     - The stages of each chain are traced from IN in its extracted netlist
       (``build/extracted/``), parallel fingers summed. Each ratio of the
       widths of two stages lies within 10 % of (CL/Cg1)^(1/N), the nfet
       and pfet ratios agree within 10 %, and stage 1 lies within 10 % of
       the widths that ``first`` gives. CL is the capacitance on OUT in the
       extracted netlist plus the rated load, and Cg1 comes from the
       check's own ngspice run of one inverter of the ``first`` widths,
       never from the drawn stage 1. A chain with fewer than two stages
       above the 0.42 um clamp fails, because it has no ratio to judge. An
       input inverter that the description names (``input``) is traced
       ahead of stage 1, held to its widths within 10 % and left out of
       the ratio, and ports renamed by ``pins`` are traced by their names.
     - cells of other generators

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
that judges it, and the checks took 3 s together. The chain check shares no
code with the chain generator, so that a fault in the generator's
arithmetic is caught by code that does not hold it. On commit ``04c8aae``
both chains passed it, with drawn and computed ratios of 4.43 for
``chain_n2_rbl`` and 3.81 for ``chain_n2_wbl``.

2.6 Inverter chain
------------------

The chain generator draws N inverters in a row between the VSS and VDD
rails, each stage's drains joined to the next stage's gates on met1, with
the buses IN, OUT, VDD and VSS on met2 across the cell. L is 0.15 um in
every stage. The description gives ``stages`` (N), ``first`` (the nfet and
pfet widths of stage 1) and ``load``, either a rated capacitance
(``rated_ff``) or a net of another listed cell (``cell`` and ``net``). Two
keys are optional: ``input``, the widths of an inverter placed ahead of
stage 1 and left out of the sizing, and ``pins``, names that replace IN and
OUT. The write driver and the read amplifier use them (Section 5).

The stages are sized from the load backwards. The load CL is the wiring
capacitance of the chain's own OUT net in its extracted netlist plus the
rated load, and for a load given as a net, the rated load is that net's
wiring capacitance in the cell's extracted netlist plus the charge that the
net's devices take over a ramp from 0 to 1.8 V, divided by 1.8 V. Cg1 is the
input charge of stage 1 alone over the same swing, divided by 1.8 V. Both
charges come from ngspice at tt, 1.8 V and 27 C. The stage ratio is
f = (CL/Cg1)^(1/N), stage k drives CL/f^(N-k), and its widths are those of
stage 1 times f^(k-1). A width below 0.42 um is raised to 0.42 um and the
generator prints the clamp. A stage is split into equal fingers of at most
2 um. The generator types the schematic netlist from the same sizes.

The chain's own OUT wiring follows its layout, so ``make all`` draws the
chains after every other cell in two passes: first with no OUT wiring,
then, after ``signoff extract``, with the wiring of the first layout. The
second layout is extracted again for sign-off and the own checks. A test
holds that a third pass would move no width by more than 1 %. Two passes
are kept rather than a loop to a settled point, because a chain whose
widths grow faster than its load (f inverted) grows with every pass.

The samples are given in the table below, as ``make all`` on commit
``04c8aae`` sized them. The loads of ``column_16`` are given in Section 3.2.
Cg1 is 1.610 fF for the first stage of both, 0.42/0.84 um. By hand, Cox W L
of the two gates and their overlaps, with the gate-drain overlap counted
twice, give 1.99 fF; ngspice gives 0.81 of that, because each channel is
inverted for only part of the swing. No width was clamped.

============  ===========  ==============  =======  ======  ==============  ==============
cell          size (um)    CL (fF)         F        f       stage 1 n / p   stage 2 n / p
                                                            (um)            (um)
============  ===========  ==============  =======  ======  ==============  ==============
chain_n2_rbl  2.76 x 5.98  31.58 (1.58 +   19.62    4.429   0.42 / 0.84     1.86 / 3.72,
                           30 rated)                                        2 fingers
chain_n2_wbl  2.76 x 5.98  23.33 (1.44 +   14.50    3.807   0.42 / 0.84     1.60 / 3.20,
                           21.89 of WBL0)                                   2 fingers
============  ===========  ==============  =======  ======  ==============  ==============

Each sample is also listed beside its mirror image in x (``NAME_x``). Both
samples have a LEF, whose pins are the left ends of the buses. In
``signoff run signoff/sram.toml`` on commit ``04c8aae`` the four cells
passed drc, lvs and pex, and the two samples passed lef.

By hand for ``chain_n2_rbl``, from its extracted netlist: the capacitors on
OUT are 0.326 fF to IN, 0.603 fF to VDD, 0.445 fF to VSS and 0.207 fF to the
net between the stages, 1.580 fF in all, so CL = 31.580 fF and
F = 31.580 / 1.610 = 19.62. Then f = 19.62^(1/2) = 4.429, and stage 2 is
0.42 x 4.429 = 1.860 um of nfet and 0.84 x 4.429 = 3.721 um of pfet. The
generator's f and widths agree within 0.02 %.

The inverted chain is expected to fail the read delay row only for F above
about 13. The extracted F is 19.62 for the read amplifier's chain and 14.50
for the write driver's. With f inverted, stage 1 of ``chain_n2_rbl`` comes
out 789 um wide (in the fault run of Section 2.4).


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
straps join the ring on met1. The supply rails of the rows carry the cell
supply VDDC and are joined on a met1 bus between the ring and the left
straps. Every signal leaves the ring on met2, and every pin is a 0.26 um
met2 square over the ring with its centre on the met2 routing grid (pitch
0.46 um, offset 0.23 um). The bitlines leave on the left edge, each jogging
to its nearest grid track, and the word lines leave on the bottom edge, each
jogging right to the next track on a staircase of up to four levels. VDDC
and VSS are pinned on the top edge.

The ports of an array of R words and C bits are given in the table below.

===============  ======  =========================================
port             kind    function
===============  ======  =========================================
WBL0 .. WBLC-1   input   write bitline of each bit
RBL0 .. RBLC-1   inout   read bitline of each bit, precharged outside
WWL0 .. WWLR-1   input   write word line of each word, active high
RWL0 .. RWLR-1   input   read word line of each word, active high
VDDC             supply  1.8 V, cell supply
VSS              ground  also the guard ring
===============  ======  =========================================

VDDC is the supply of the cells, which the write assist lowers while a write
is on. The array with its write assist is specified with VDD from 1.65 to
1.8 V and the die from -40 to 27 C, at the 20 points of Section 4.3.
Without mismatch it writes within the 5 ns word-line pulse at all of them
but one: at fs, 1.65 V and -40 C the write of a 1 does not end, and that
row stands unmet in ``signoff/pending`` (Section 4.4). With mismatch the
write of a 1 at ss, 1.65 V and -40 C also fails in some samples, so a slow
die at 1.65 V and -40 C holds cells that a write of a 1 misses. Below
1.65 V on a cold die the write of a 1 fails at ss and at fs.

Every column of a word is written at once, so no cell is half-selected. The
read is precharged. RBL must be at VDD before RWL rises.


3.2 Listed arrays
-----------------

The listed arrays are given in the table below. ``column_16`` is the bare
column of 16 words of one bit, whose bitlines are the loads of the write
driver and the read amplifier. The figures come from one run of ``signoff
run signoff/sram.toml`` (SIGNOFF OPEN) on commit ``04c8aae``, with the cells
on VDDC, in which the three arrays passed drc (KLayout deck and Magic full
rules), lvs, pex and lef, and from ``python -m wicklay check`` on the same
build. The wiring capacitance is sign-off's total of the capacitors that
Magic extracts (capacitance only).

==========  =====  ====  =============  ========  ============  =======  =========
cell        words  bits  size (um)      area      wiring (fF)   pins     straps
                                        (um2)
==========  =====  ====  =============  ========  ============  =======  =========
array_8x8   8      8     16.10 x 48.76  801.31    277.2         34       2 a bit
array_8x16  8      16    16.10 x 93.38  1530.85   547.2         50       2 a bit
column_16   16     1     26.22 x 9.66   262.32    77.4          36       2
==========  =====  ====  =============  ========  ============  =======  =========

The core of each array is a whole number of tile pitches: the words times
1.255 um of bitcells and 2 x 1.69 um of straps, by the bits times 5.57 um. The rest of the
outline is the ring, its clearance, the VDDC bus and the word-line staircase,
brought up to a whole number of grid pitches. An array of 8 words drawn with
a tap distance of 5 um (three straps a bit) passed drc and lvs in a copy of
the project, outside CI.

The bitline loads of ``column_16`` are given in the table below, at tt,
1.8 V and 27 C, from its netlist extracted by ``signoff extract`` on commit
``04c8aae``. The wiring is the sum of the capacitors on the net, and the
devices are the charge that the net takes over a ramp from 0 to 1.8 V with
the word lines low, divided by 1.8 V (``wicklay.primitives.chain``, the
measure that sizes the write driver's chain).

======  ===========  ============  ==========
net     wiring (fF)  devices (fF)  total (fF)
======  ===========  ============  ==========
WBL0    4.90         17.00         21.89
RBL0    6.74         3.75          10.49
======  ===========  ============  ==========

By hand, the average junction capacitance of the 16 access drains on WBL0
over a reverse bias of 0 to 1.8 V, with their overlaps, is 16.95 fF, against
17.00 fF from ngspice.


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
otherwise leaves RBL undriven. A read selects one word. Where several
selected words differ in a column, or RBL is pulled low from outside, the
selected cells holding QB = 1 are overwritten, and the view makes them
unknown. In ``study/array/run`` on the extracted ``array_2x2`` at the five
corners, 1.8 V and 27 C, two words that differ in both bits, read together
for 1.45 ns with the extracted ``precharge`` and ``read_amp``, lost both cells
that held QB = 1, which then read as 0 alone
(``study/array/records/two_words.txt``). A word line that is neither 0 nor 1
makes every cell it could change unknown, and a supply other than VDDC = 1
and VSS = 0 clears the array to unknown. The module is written from the description's rows and columns and
not from the tiler, so a test holds the pins of the GDS, the LEF and the
typed netlist against it, by kind and by name.


3.4 Write-and-read pattern
--------------------------

The extracted ``array_8x8`` on its cell supply VDDC, with the extracted
``write_assist`` at its edge, is run through eight write cycles of 7.5 ns,
one for each word in turn, and then eight read cycles of 1.5 ns that read
the words back in the same order, after a lead of 1 ns (73 ns in all). Word
k holds the byte given in the table below, as QB, bit 0 first. Every word
mixes both values, so 32 writes take Q from 0 to 1 (the weak write of this
cell) and 32 take it from 1 to 0. No two words are equal or complements, so
a write that also lands in another word changes a bit that is judged: in a
word written later it leaves the preset before that word's own write, and
in a word written earlier it changes a bit that is read back. Every bit
reads a 1 right after a 0 and a 0 right after a 1. Before the first cycle
every cell is set by ``.ic`` to the complement of its write.

====  ====  ====  ====  ====  ====  ====  ====
0     1     2     3     4     5     6     7
====  ====  ====  ====  ====  ====  ====  ====
0x55  0xA3  0x0F  0x96  0x3C  0xE1  0x5A  0xC6
====  ====  ====  ====  ====  ====  ====  ====

The write bitlines are driven by the signed-off ``write_driver`` and the
read bitlines precharged by the signed-off ``precharge`` (Section 5), both
extracted. The word lines, WE and BST are driven by transistor-level
drivers of the testbench from pulse sources. Every driver, the precharge
and the assist hang on the bench's one VDD node, which is the drooped node
in ``pattern_droop``. The final stage of each write word-line driver has its
source on the assist's rail VWL, so the selected word line follows the
boost. The drivers are given in the table below (L = 0.15 um).

=============  ==========================================  ==================
line           driver                                      W n / p (um)
=============  ==========================================  ==================
WWL            two inverters, the second on VWL            0.42 / 0.84, then
                                                           2.0 / 4.0
RWL            two inverters                               0.42 / 0.84, then
                                                           1.0 / 2.0
WE             two inverters                               0.42 / 0.84, then
                                                           1.0 / 2.0
BST            two inverters                               0.42 / 0.84, then
                                                           0.42 / 0.84
WBL            ``write_driver`` from DIN, so WBL is DIN's   Section 5.1
               complement
RBL            ``precharge``, PRE_N from one inverter      Section 5.2,
                                                           inverter
                                                           1.0 / 2.0
=============  ==========================================  ==================

The timing of each kind of cycle, from its start, is given in the tables
below. Input edges take 50 ps. The write's word-line pulse is the 5 ns of
the row ``assisted_write_time``, with WE and BST placed around it as in the
write assist's own testbench (Section 4.2): WE rises 1 ns before the word
line and falls 1 ns after it, and BST rises 2.5 ns into the pulse and falls
0.2 ns before its end. At the start of the first read DIN takes the
complement of word 7 and holds it through the reads, so that a write word
line that opens during a read changes its word.

=======================================  =========
event in a write cycle                   time (ns)
=======================================  =========
DIN to its next value, WE on             0
word line on (driver input)              1.0
BST on                                   3.5
BST off                                  5.8
word line off (driver input)             6.0
WE off                                   7.0
sample (Q, QB)                           7.35
end of the cycle                         7.5
=======================================  =========

=======================================  =========
event in a read cycle                    time (ns)
=======================================  =========
precharge off                            0.2
word line on (driver input)              0.25
sample (RBL)                             1.0
word line off (driver input)             1.0
precharge on                             1.25
end of the cycle                         1.5
=======================================  =========

The read cycle is as short as the read driver, the precharge and the judge
of the word-line levels allow. The post script prints ``read_ns``, the
slowest time from a read word line's input edge to RBL at half VDD over the
32 reads of a 0, and ``recharge_ns``, the slowest time from the precharge's
input edge to RBL back at 90 % of VDD, and fails the run if a recharge is
not done before the next read's precharge turns off, 0.45 ns later. RBL is
at half VDD within 0.29 ns at every corner, but the pulse is 0.75 ns,
because the level of RWL is judged over the last 0.25 ns of the pulse. A
first try at a 0.5 ns pulse failed that judge on the schematic array at tt
(RWL at 1.809 V, in the ringing that the trapezoidal rule leaves after the
edge). Gear's method removed that ringing, but with it the extracted array
failed the same judge at ss (RWL at 1.801 V in the read of word 0), so the
testbenches keep the trapezoidal rule.

Each sample is judged by ``python -m wicklay.measure pattern`` against the
written words. The kinds of error are given in the table below. The figure
``errors`` is the sum of the four counts.

============  ===============================================================
kind          a cell or bit counts when
============  ===============================================================
unflipped     QB is not on the written side of Q as the write word line's
              input falls (6.0 ns) or at the write's sample (7.35 ns)
wrong_read    the read bit differs from the written one, RBL taken as 1
              above VDD/2
disturbed     the cell has left its preset before its own write starts
lost          the cell flipped at its write and read back right, but no
              longer holds its word at the end of the run (72.85 ns)
============  ===============================================================

The post script also prints the high level of WWL and of the highest WBL in
every write, and of RWL in every read, and fails the run where a line is
more than 1 mV above its driver's supply: WWL against VWL, and WBL and RWL
against VDD. It holds VWL to VDD in the 0.5 ns before each write's word line
rises and through each read, so a rail left on the undrooped supply, or
boosted outside its write, fails the run. A level is the value that the line
stays at or under for 90 % of a window, resampled evenly in time: the last
1 ns of a write's pulse and the last 0.25 ns of a read's. Earlier in the
pulse the flip of the cells couples into WWL and lifts it above its supply
for a while, which is not the level of the driver. A line above its supply
only before that window is not seen; this is a listed miss of the tests.
The post script fails the run, and counts nothing, where a write's word line
is above 10 % of VDD at its sample, where VDD at the sample differs from its
level in the write by more than 5 mV, or where the table's time does not
rise in steps of at most 0.1 ns.

The droop testbench lowers VDD by 150 mV in every cycle. VDD starts to fall
0.25 ns into each cycle and is back 0.1 ns before its end, so it is low
through every word-line pulse of the writes and the reads and at each
write's sample, and high while DIN changes and as WE rises.

The figures at each corner are given in the table below, from one run of
``signoff run signoff/sram.toml`` (SIGNOFF OPEN) on commit ``f80aecb``, at
1.8 V and 27 C on the extracted array, assist, write drivers and precharge.
The energy is the mean over the eight writes of the energy that the assist
draws from VDD in a write cycle, less the energy that its rail VWL hands on
to the word-line drivers; the static current is the assist's own current as
BST rises.

===============  =========  ======  ======  ======  ======  ======  ======
testbench        figure     tt      ss      ff      sf      fs      limit
===============  =========  ======  ======  ======  ======  ======  ======
pattern          errors     0       0       0       0       0       0
\                energy     1.515   1.301   1.671   1.311   1.713
                 (pJ)
\                dip (mV)   267.9   240.8   287.2   245.9   286.3
\                static     99.7    85.0    109.2   87.7    115.6
                 (uA)
\                read_ns    0.209   0.252   0.181   0.197   0.224
\                recharge   0.198   0.234   0.179   0.208   0.195
                 (ns)
pattern_droop    errors     0       0       0       0       0       0
\                energy     1.111   0.981   1.286   0.949   1.277
                 (pJ)
\                least dip  242.4   219.9   265.2   220.3   264.0   130 to
                 (mV)                                               400
\                read_ns    0.236   0.288   0.201   0.224   0.259
\                recharge   0.205   0.239   0.183   0.220   0.199
                 (ns)
===============  =========  ======  ======  ======  ======  ======  ======

``pattern`` meets its binding row and ``pattern_droop`` its stretch row at
every corner: through the assist the 32 writes of a 1 at fs under the droop
all flip, where the bare array, in the run on commit ``216b881``, left all
32 unflipped and read back wrong. The least dip of a
write under the droop is the own row ``assisted_droop_dip``, held to the
window of the row ``assisted_dip``. In the same run the highest WWL level
was 1.902 V (sf) without the droop and 1.767 V (fs) under it, each on its
boosted rail; the highest RWL was 1.8003 V without the droop and 1.6501 V
under it, and every WBL level was VDD. The run on commit ``b42212d``, with
the testbench's own inverter on each WBL and pfet on each RBL, gave the same
error counts and energies within 1 %.

The energy of the assist per write was compared with a hand calculation at
tt without the droop: the charge of VDDC, 402.15 fF (Section 4.4) times the
dip of 267.9 mV times 1.8 V, is 0.194 pJ, and the static current of 99.7 uA
times 1.8 V over the 7 ns that WE is on is 1.257 pJ. The sum, 1.451 pJ, is
4.3 % under the 1.515 pJ of the run. The static current is 87 % of the
energy, as the design review's finding 6 foresaw.

``read_ns`` was compared with a second simulation of one read at tt on the
extracted array (``study/pattern/second.sp``): the read of word 0 with the
testbench's read driver and the extracted precharge, timed by ngspice's own
measure from the driver's input at half VDD to RBL1 at half VDD, took
181 ps, or 206 ps from the start of the 50 ps input edge, against 209 ps in
the run. By hand, RBL holds 6.51 fF (``study/pattern/hand.sp``, the charge
of a step from 1.8 V to 0.9 V) and one cell's read port sinks 143 uA at
1.8 V and 128 uA at 0.9 V, so RBL falls to half VDD in 43 ps once RWL is
up. The rest of the 209 ps is the two stages of the read driver and the
rise of RWL through the read port's threshold.

The figure below shows the tt run for word 3 and bit 5, drawn by ``make
figures`` from the tables of the same run. Word 3 holds 0x96, so the cell
shows the write of a 1 into Q and the read of a 0. VDDC dips in every write
and the cell's high node follows it; VWL rises late in each write, and the
selected WWL with it. The floating RBL of a read 1 is lifted above VDD by
the rising RWL.

.. image:: figures/pattern_tt.png
   :width: 100%

The time that both testbenches take in CI is given in the design review,
Section 2.


3.5 Planted faults
------------------

The planted faults of the arrays are given in the table below. The first two
were caught in the sign-off run of Section 3.2. The last three were run in
the sign-off run of Section 3.4, which caught the third and the fourth.

=====================  =============================================  ==============================
fault                  planted by                                     caught by
=====================  =============================================  ==============================
short_wbl_wwl          one met2 box joining WWL0 below the array to   lvs of ``array_8x8`` (the ports
                       the track of WBL0, added to the built GDS      WBL0 and WWL0 are shorted)
tiler_transposed       a patch that lays words along the tile rows,   ``tests/test_views.py`` (the
                       so ``array_8x16`` is drawn as 16 words of 8    views of ``array_8x16``
                       bits                                           disagree by kind)
word_line_held_low     a patch to the pattern testbench that holds    the row ``pattern`` (16 bits
                       the input of the WWL3 driver at 0 V            at every corner)
enable_held_low        a patch to the droop testbench that leaves WE  the own row
                       low through the write of word 3                ``assisted_droop_dip`` (-3.3 to
                                                                      -1.3 mV at every corner)
enable_held_low_droop  the same patch, named against the stretch row  not caught: listed in
                       ``pattern_droop``                              ``signoff/pending``
=====================  =============================================  ==============================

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

Under ``enable_held_low`` VDDC stays at VDD through the write of word 3, so
the least dip of the run is negative. The boost alone still writes the 1s
of that word: in a copy of the project with the patch, ``signoff sim
signoff/sram.toml pattern_droop`` counted no error at any of the five
corners. Signoff notes the stretch row ``pattern_droop`` and does not judge
it, so the fault named against that row judged nothing; it stands in
``signoff/pending`` as ``sram:faults:enable_held_low_droop``.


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
PH2     pfet    1.00 x 4, L 0.50    VDDC VSS VDD VDD  upper leg of the divider,
                                                      always on
PL      pfet    0.84 x 1            DIV VSS VDDC VDD  lower leg of the divider,
                                                      always on
ND      nfet    1.00 x 2            DIV WE VSS VSS    switch of the lower leg,
                                                      on in a write
PR      pfet    1.50 x 4            VWL PLATE VDD     holds VWL at VDD, off
                                    VWL               while PLATE is high
CB      nfet    0.42 x 1            PLATE VWL PLATE   boost capacitor
                                    VSS
MP1     pfet    1.68 x 1            BSTN BST VDD VDD  inverter BST to BSTN
MN1     nfet    0.42 x 1            BSTN BST VSS VSS
MP2     pfet    2.00 x 1            PLATE BSTN VDD    inverter BSTN to PLATE
                                    VDD
MN2     nfet    2.00 x 1            PLATE BSTN VSS
                                    VSS
======  ======  ==================  ================  ===========================

While WE is high, PH1 is off, ND connects PL to VSS, and VDDC settles where
the current of PL equals that of PH2, so the level is set by a ratio of
devices and holds at any cycle length. Both legs are pfets, so the dip is
smallest at sf and ss, where the write of a 0 is the hardest, and largest at
fs and ff, where the write of a 1 is. A pfet over an nfet, as first built,
gave the reverse. The static current of this divider flows only while WE is
high. When BST rises, PLATE rises and turns PR off, and the rise of PLATE
couples into VWL through CB and through the gates of PR, which are four
fingers of 1.5 um. Most of the boost comes from PR's gates. The drivers'
final pfets have their source and well on VWL, so the selected word line
follows VWL. The cell is 16.10 x 8.28 um, with its pins on met2 on the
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

The chosen design was then sized again on the extracted 8x8 load of Section
4.4, by ``study/assist/run resize`` on the schematic assist and by
``signoff sim signoff/sram.toml write_assisted`` on the extracted block
(``study/assist/records/resize_1.txt`` to ``resize_8.txt``,
``extracted_2.txt`` and ``extracted_5.txt`` to ``extracted_7.txt``). The
first sizes on that load missed the write of a 1 at fs, 1.65 V and -40 C
and the gate limit at six points (resize attempt 1). A divider of two pfets,
PH2 over PL, with ND only switching PL in, puts the least dip at sf and the
most at fs and ff, as the design review's finding 1 proposed, and met the
gate row on the schematic (resize attempt 2). A wider MP1 (1.68 um) and MN2
(2.0 um) make PLATE, PR's gate, fall sooner after BST, so that VWL is back
at VDD before the word line's driver turns off (extracted attempt 2, the
adopted design). No sizing tried writes the 1 at fs, 1.65 V and -40 C within
the pulse and keeps VWL within 1.95 V in the 8x8 (Section 4.4). A smaller
final pfet in the word-line driver, the design review's fix for finding 4,
raised the gate to 1.979 and 2.087 V (resize attempts 4 and 5), because VWL
then carried more of the boost, and was not taken.

4.4 Assisted block
------------------

``assisted_2x2`` holds ``array_2x2``, two words of two bits in its p-tap
ring, and ``write_assist`` 1.84 um above it. Two met2 and met1 tracks join
the array's VDDC pin to the assist's VDDC and the array's VSS to the
assist's VSS. The block is 16.10 x 24.38 um and its pins are those of the
array and the assist's VDD, WE, BST and VWL. The array's n-well is on VDDC
inside its p-tap ring and the assist's on VDD and VWL, so the three supplies
are separate nets in lvs. In ``signoff run signoff/sram.toml`` on commit
``b42212d`` ``write_assist``, ``array_2x2`` and ``assisted_2x2`` passed drc,
lvs and pex, and ``write_assist`` and ``array_2x2`` passed lef. The wiring
capacitance that Magic extracts is 30.4 fF in ``write_assist`` and 57.5 fF
in ``assisted_2x2``.

The testbench ``benches/write_assisted.sp`` runs on the extracted block. Its
VDDC carries the rest of the 8x8 array's cell supply: the off devices of 60
cells (30 holding each value), so that their leakage follows corner and
temperature, and 341 fF, which with the 36 fF of those devices makes the
377 fF of 60 cells. Its selected word line carries 20.2 fF, the other six
cells of an 8x8 word line. The loads were taken from the extracted
``array_8x8`` by ``study/assist/run loads``
(``study/assist/records/loads.txt``): VDDC of the 64 cells holds 394.3 fF
(sf) to 410.2 fF (fs), 402.15 fF at tt, 1.8 V and 27 C, and leaks 0.34 nA
(tt and sf, 1.65 V, -40 C) to 12.4 nA (fs, 1.8 V, 27 C), against a divider
current near 80 uA; one word line holds 26.99 fF. Eight drivers hang on VWL, each of the seven idle ones
on a word line of 27.0 fF. The timed write takes cell 0_0 from 1 to 0 on
WBL0 and cell 0_1 from 0 to 1 on WBL1, with the timing of Section 4.2. Both
write times are printed only when both cells end on their value 8 ns after
the word line falls, so a failed write leaves the row without a value. From
20 ns WE and the word line stay high, without the boost, and WBL0 and WBL1
ramp back at the write bench's 0.18 mV/ns, which gives the margin of a 1 on
cell 0_0 and of a 0 on cell 0_1. The dip is read as the word line's input
falls and the boost 0.1 ns before BST falls.

The timed write runs in a transient of its own with a largest step of 5 ps,
as a cell that regenerates slowly near its trip point needs a short step,
and the ramps in a second one with 2 ns. At ss and fs a step of 2 ps moved
the write times by at most 1 ps and the gate by at most 0.2 mV (``signoff
sim signoff/sram.toml write_assisted --corner ss,fs`` with the deck's step
set to 2 ps).

The figures at the 20 points are given in the table below, as ``signoff
run signoff/sram.toml`` on commit ``08c0d23`` gave them on the extracted
block. The write time is the slower of the two writes, and the gate is the
highest gate voltage against source or drain over the pairs that the
testbench lists (the access devices of word 0, both stages of the selected
driver, CB, PR, the headers, and PU1 and PU2 of the two written cells).

======  ====  ====  ========  ========  =========  ========  ========
corner  VDD   temp  margin 0  margin 1  write      dip (mV)  gate (V)
        (V)   (C)   (mV)      (mV)      (ns)
======  ====  ====  ========  ========  =========  ========  ========
tt      1.65  -40   485.3     1047.8    2.724      212.4     1.789
tt      1.65  27    506.5     1076.7    0.861      242.3     1.773
tt      1.8   -40   551.9     1166.6    0.576      233.2     1.937
tt      1.8   27    557.8     1186.0    0.359      267.1     1.929
ss      1.65  -40   500.9     998.4     4.263      189.9     1.790
ss      1.65  27    526.0     1042.9    2.042      216.0     1.774
ss      1.8   -40   571.5     1131.5    1.466      207.6     1.937
ss      1.8   27    578.5     1156.9    0.605      240.7     1.930
ff      1.65  -40   467.6     1088.9    0.813      233.5     1.779
ff      1.65  27    486.1     1108.0    0.432      263.8     1.766
ff      1.8   -40   532.3     1198.5    0.295      251.7     1.935
ff      1.8   27    537.7     1213.7    0.234      286.2     1.920
sf      1.65  -40   446.1     1122.4    0.739      187.8     1.788
sf      1.65  27    462.0     1147.1    0.423      220.4     1.775
sf      1.8   -40   508.3     1237.0    0.320      209.6     1.938
sf      1.8   27    511.3     1254.8    0.250      245.1     1.932
fs      1.65  -40   514.8     921.0     none       232.0     1.780
fs      1.65  27    542.2     991.7     2.776      261.8     1.777
fs      1.8   -40   590.3     1084.1    1.966      253.9     1.935
fs      1.8   27    599.6     1110.9    0.693      285.8     1.925
======  ====  ====  ========  ========  =========  ========  ========

The rows of the assisted write are given in the table below. Five are met.
``assisted_write_time`` is not met and stands in ``signoff/pending``.

===================  =================  ==========================  =======
row                  limit              worst                       result
===================  =================  ==========================  =======
assisted_write_0     at least 300 mV    446.1 mV, sf 1.65 V -40 C   met
assisted_write_1     at least 300 mV    921.0 mV, fs 1.65 V -40 C   met
assisted_write_time  at most 5 ns       none, fs 1.65 V -40 C       not met
assisted_dip         130 to 400 mV      187.8 to 286.2 mV           met
assisted_gate_max    at most 1.95 V     1.9383 V, sf 1.8 V -40 C    met
assisted_write_1_mc  at least 100 mV    667.4 mV, sample 5          met
===================  =================  ==========================  =======

At fs, 1.65 V and -40 C the write of a 1 does not end within the pulse:
with the collapse of 232.0 mV and the boost of 96.7 mV, from 2.5 ns into the
pulse, Q is at 0.717 V and QB at 1.174 V as the word line's input falls, and
the cell returns to its old state. Without mismatch both writes end at the
other 19 points, the slowest in 4.263 ns (ss, 1.65 V, -40 C). At fs and
-40 C the write of a 1 ends with VDD at 1.68 V in 4.133 ns and at 1.70 V in
3.654 ns (``study/assist/records/extracted_2.txt``). In the 40 mismatch
samples of ``assisted_write_1_mc`` at fs, 1.65 V and -40 C both timed writes
end on their value in 19, the slowest write of a 1 in 4.908 ns. At ss,
1.65 V and -40 C the write of a 1 also fails in some of the 40 mismatch
samples. No requirement sets the timed write with mismatch, and the
circuit is not changed for it.

Three attempts on the extracted block wrote the 1 at fs, 1.65 V and -40 C
in time, each with the rows of the 20 points met on the block, and each
lifted VWL past 1.95 V in the 8x8 (``extracted_5.txt`` to
``extracted_7.txt``). The block's testbench writes a 1 into one cell, so
it does not hold the charge that the other cells of a word couple into VWL
while they flip under a floating, boosted rail. The pattern with every word written from eight 0s to eight
1s does (``study/assist/run ones_deck``), on the extracted 8x8 with its
drivers at 1.8 V, the five corners, and -40 and 27 C. Its highest VWL is
given in the table below (``ones_1.txt`` to ``ones_4.txt``).

=========================  ==========  ============  =============  ===========
design                     BST from    CB (um)       write of a 1   highest VWL
                           (ns into                  at fs, 1.65 V  in the 8x8
                           the pulse)                -40 C (ns)     (V)
=========================  ==========  ============  =============  ===========
adopted                    2.5         0.42          none           1.9439
extracted attempt 5        0.5         1.0           3.510          2.0385
extracted attempt 6        2.0         1.25          4.250          1.9971
extracted attempt 7        2.5         1.5           4.505          1.9563
=========================  ==========  ============  =============  ===========

Attempts 5 to 7 also take MP1 to 0.42 um, PH2 to 0.75 um x 4 and BST's
fall to 0.5 ns before the word line's. A boost that starts before the writes
at 1.8 V have ended floats VWL while the cells of a word flip, and their
flip lifts it (attempts 5 and 6); a boost large enough to write the 1 after
those writes lifts it past 1.95 V on its own (attempt 7). A deeper collapse
alone, PH2 at 0.6 um x 4, does not write it (resize attempt 7 on the
schematic assist). The row stands in ``signoff/pending`` with these
figures, as out of reach with this cell and this assist.

The gate row is met by 11.7 mV. Its highest point, at sf, 1.8 V and -40 C,
is VWL itself 5.89 ns into the write, where the rise of BSTN after BST falls
kicks PLATE up to 1.948 V and VWL 29 mV above its boosted level before
PLATE falls (``extracted_2.txt``). With the paired divider the cell supply
dips by at least 187.8 mV at sf, 1.65 V and -40 C, and by at most 286.2 mV
at ff, 1.8 V and 27 C, so the write of a 0 keeps 446.1 mV of margin where
the first divider left 291.8 mV.

The static current of the assist as BST rises is 84.2 uA (ss) to 115.7 uA
(fs) at 1.8 V and 27 C in the pattern of Section 3.4, and 64.0 to 89.5 uA
with VDD drooped to 1.65 V. The release of VDDC after WE falls was measured
for the first sizes only (at most 1.524 ns on the schematic, sf, 1.65 V,
-40 C) and is not measured for these sizes.

4.5 Checks of the figures
-------------------------

The write time was compared with the schematic netlist of the same block at
ss and fs, 1.65 V and -40 C (``signoff sim signoff/sram.toml write_assisted
--corner ss,fs --at vdd=1.65 --at temp=-40 --samples 0 --schematic``). At ss
the write of a 1 took 3.697 ns on the schematic and 4.263 ns on the
extracted block, 13.3 % apart, the extracted block the slower. At fs the
schematic block writes the 1 in 4.369 ns, where the extracted block does
not: the boost is 105.2 mV on the schematic and 96.7 mV with the extracted
wiring on VWL.

The highest VWL of the words of eight 1s was compared with the block's gate
figure, a second simulation of the same rail, at sf, 1.8 V and -40 C on the
adopted design, where BST rises after the writes have ended: 1.9376 V in
the 8x8 (``ones_1.txt``) against 1.9383 V on the block, 0.7 mV apart, both
at the kick as BST falls.

The dip was compared with a hand calculation at tt, 1.8 V and 27 C. With WE
high, ND is on as a switch, PL is saturated and PH2 is in its linear
region, so the dip is the current of PL times the on resistance of PH2.
``study/assist/hand.sp`` gives the current of PL alone as 91.9 uA with its
source at 1.53 V (a dip of 270 mV), its drain 80 mV above VSS and its body
on VDD, and the resistance of PH2's four fingers alone as 2.47 kOhm at
50 mV. The product is 227 mV, and 252 mV with the resistance raised by the
factor (VGS - VT) / (VGS - VT - VDS/2) for 267 mV across PH2 and a
threshold of 0.45 V. The extracted block gave 267.1 mV, 6 % more. With
about 400 fF on VDDC and 2.5 kOhm, the time constant is 1.0 ns, so the dip
has settled when it is read, 6 ns after WE rises.

4.6 Planted fault
-----------------

The fault ``assist_pulldown_narrow`` narrows PL, the lower leg of the
divider, from 0.84 um to 0.42 um in the description and the schematic
together, so drc and lvs still pass. In ``signoff run signoff/sram.toml`` on
commit ``b42212d`` the row ``assisted_dip`` caught it at 8 of the 20 points,
with dips of 90.1 to 178.3 mV against the least of 130 mV.


5. Periphery
============

The periphery of the column is three signed-off cells: the write driver,
the read bitline precharge and the read amplifier. Each is benched on its
extracted netlist at the five corners (1.8 V, 27 C), and each holds an own
row of the specification, its share of the cycle or of the read delay, as
given in the table below. The figures come from one run of ``signoff run
signoff/sram.toml`` (SIGNOFF OPEN) on commit ``f80aecb``, in which the three
cells passed drc, lvs, pex and lef, and from ``python -m wicklay check`` on
the same build.

=====================  ==============================  ======  ======  ======  ======  ======  =====
row                    figure                          tt      ss      ff      sf      fs      limit
=====================  ==============================  ======  ======  ======  ======  ======  =====
periphery_wbl_edge     slower WBL edge, 10 % to 90 %   0.104   0.123   0.091   0.105   0.104   1.0
                       (ns)
periphery_precharge    PRE_N at 50 % to RBL at 90 %    0.200   0.242   0.171   0.224   0.184   1.0
                       (ns)
periphery_amp_delay    RBL at the threshold to DOUT    0.240   0.282   0.205   0.234   0.259   1.0
                       at 50 % (ns)
=====================  ==============================  ======  ======  ======  ======  ======  =====

All three rows are met.

5.1 Write driver
----------------

``write_driver`` drives WBL to the complement of DIN, so a write stores
QB = DIN. It is drawn by the chain generator as an input inverter (key
``input``) ahead of a chain of two stages, sized on WBL0 of the extracted
``column_16`` as ``chain_n2_wbl`` is (Section 2.6). The input inverter sets
the polarity and is not sized by the stage ratio. The key ``pins`` names the
chain's IN and OUT DIN and WBL. The cell is 3.68 x 5.98 um, with its pins at
the left ends of its met2 buses, on the routing grid.

The ports are given in the table below.

=====  ======  ===========================================
port   kind    function
=====  ======  ===========================================
DIN    input   data in, stored as QB
WBL    output  write bitline, the complement of DIN
VDD    supply  1.8 V
VSS    ground
=====  ======  ===========================================

The devices are given in the table below (L = 0.15 um). Stage 2 drives
CL = 23.53 fF, 1.64 fF of its own WBL wiring and the 21.89 fF of WBL0
(Section 3.2), at a stage ratio of 3.824.

=======  ===================  ===================
stage    nfet W (um)          pfet W (um)
=======  ===================  ===================
input    0.42                 0.84
1        0.42                 0.84
2        2 x 0.805            2 x 1.605
=======  ===================  ===================

The testbench ``benches/write_driver.sp`` runs the extracted driver on WBL0
of the extracted ``column_16``, whose VDDC hangs on the extracted
``write_assist`` with WE and BST timed as in the pattern (Section 3.4). Two
write cycles write QB of word 15, the cell farthest from the bitline pin, to
1 and then to 0. The WBL edges are taken as DIN changes, with the word lines
low. The write time runs from WWL at half VDD to Q = QB and is printed only
when both writes land. It was 0.265 ns at tt, 0.503 ns at ss, 0.229 ns at
ff, 0.248 ns at sf and 0.624 ns at fs, and WBL held the rails to within
0.3 mV at every corner. Column_16 is extracted with capacitance only, so the
far cell sees the same WBL as the near one.

The edges were compared with 2.2 R C at tt (``study/write_driver/hand.sp``),
with R the mean of V/I of the last stage's devices over the 10 % to 90 %
swing (1348 Ohm for the nfets, 1965 Ohm for the pfets) and C the 23.53 fF
of CL plus 1.91 fF of the stage's own drains. This gives 75.5 ps for the
fall and 110.0 ps for the rise, against 82.0 ps and 103.8 ps from the
testbench. The write of Q to 1 at tt was compared with the charge that PD2
must take from QB (``study/write_driver/write.sp``): 200 ps by hand against
265 ps.

5.2 Precharge
-------------

``precharge`` holds RBL at VDD while PRE_N is low. It is one pfet of
0.80/0.15 um with its source and n-well tap on VDD, drawn by the mos
primitive in a block of 2.30 x 1.84 um, with its pins at the left ends of
three met2 buses on the routing grid. The ports are given in the table
below.

=====  ======  ==========================================
port   kind    function
=====  ======  ==========================================
RBL    inout   read bitline, pulled to VDD
PRE_N  input   precharge enable, active low (1.37 fF)
VDD    supply  1.8 V, source and n-well
=====  ======  ==========================================

The outline is set by the three buses, and it holds a pfet of one finger up
to 0.80 um wide. The widest such device was chosen, because it halves the
time of the narrowest modelled device at no cost in area, while a wider one
costs a track and loads RBL with more drain junction. The precharge adds
0.97 fF to RBL0 of ``column_16`` (11.46 fF in all).

The testbench ``benches/precharge.sp`` discharges RBL0 of the extracted
``column_16`` to 0 V with every cell holding QB = 0 and the word lines low,
and then drives PRE_N low through an inverter. The figure is printed only if
RBL was below 1 % of VDD before PRE_N fell and reached 90 % of VDD after.

By hand at tt (``study/precharge/hand.sp``), the on-resistance of the pfet
at 0.1 V (4.80 kOhm) times 11.46 fF times ln 10 gives 0.127 ns. The bench is
1.58 times slower, because the pfet is saturated for most of the swing.
Integrating the charge over the pfet's DC current from 0 V to 90 % of VDD
gives 0.185 ns, within 8 % of the bench's 0.200 ns.

5.3 Read amplifier
------------------

``read_amp`` is a chain of two stages from RBL to DOUT, so it does not
invert, sized on the rated 30 fF. The first stage is 0.42 um of nfet and
1.68 um of pfet, which lifts its threshold above VDD/2, so that a falling
RBL trips it sooner. The stage ratio is 3.56, so stage 2 is 1.50 um of nfet
and 5.97 um of pfet in three fingers. The cell is 3.22 x 5.52 um, with its
pins RBL (input), DOUT (output), VDD and VSS at the left ends of its met2
buses on the routing grid.

In this kit the pfet is near its own threshold at the switching point, so
each doubling of the pfet raises the threshold by only 20 to 35 mV, while
the first stage's gate loads RBL in proportion to its width. In reads of a
0 through the extracted ``column_16`` with a schematic amplifier, 0.42/1.68
gave the shortest read of the first stages with a 0.42 um nfet. A wider
nfet (0.84/1.68) read 4 % faster but lowered the threshold and put 3.19 fF
on RBL, and was not taken.

The testbench ``benches/read_amp.sp`` drives RBL of the extracted amplifier
from a source, with 30 fF on DOUT. A DC sweep gives the threshold, the RBL
voltage at which DOUT crosses VDD/2, and RBL ramps of 0.5 ns down and up
give the delays from RBL crossing the threshold to DOUT at 50 %. The row
takes the slower of the two. The figures are given in the table below.

=========================  ======  ======  ======  ======  ======
figure                     tt      ss      ff      sf      fs
=========================  ======  ======  ======  ======  ======
threshold (V)              0.919   0.924   0.918   0.826   1.013
delay, RBL falling (ns)    0.240   0.282   0.205   0.225   0.259
delay, RBL rising (ns)     0.235   0.280   0.196   0.234   0.237
=========================  ======  ======  ======  ======  ======

The threshold lies above VDD/2 at every corner but sf. A read of 1 must
lose at least 0.787 V of RBL (at fs) before it reads as 0. The typed
schematic is 11 to 15 % faster than the extracted cell. The row cannot see
the ``chain_ratio_inverted`` fault, because its source drives RBL with no
resistance and the oversized first stage then only speeds the amplifier
(0.104 ns at ss). The read delay of the read column is to catch it on RBL.

By hand at tt, a DC sweep of the first stage alone
(``study/read_amp/hand.sp``) crosses VDD/2 at an input of 0.921 V, with a
gain of 10.8 there, so the whole amplifier trips about 2 mV lower; the bench
gives 0.919 V.
