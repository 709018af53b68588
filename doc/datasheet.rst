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
The cell is a tile of 1.255 x 5.370 um (6.74 um2), drawn under logic rules.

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
PU2     pfet      0.42/0.50   QB Q VDD         read-side pull-up, long
PD2     nfet      1.26/0.15   QB Q VSS         read-side pull-down, wide
AW      nfet      1.26/0.15   Q WWL WBL        write access
AR      nfet      0.42/0.15   QB RWL RBL       read access
======  ========  ==========  ===============  ==================================


1.2 Static figures
------------------

The figures below were taken on the extracted cell (Magic, capacitance only)
at 1.8 V and 27 C. They come from one run of ``signoff run
signoff/sram.toml`` (SIGNOFF OPEN) on the bitcell layout of commit
``97141e6`` with the testbenches of this datasheet, and are in mV.

============================  ======  ======  ======  ======  ======  =====  ============
figure                        tt      ss      ff      sf      fs      worst  limit
============================  ======  ======  ======  ======  ======  =====  ============
hold SNM                      610.1   640.2   575.0   573.6   620.1   573.6  at least 450
read SNM                      537.7   555.5   521.7   479.0   581.2   479.0  at least 180
write margin, Q from 1 to 0   605.2   612.9   596.1   584.2   593.9   584.2  at least 300
write margin, Q from 0 to 1   1039.7  976.0   1081.8  1139.8  513.7   513.7  at least 300
retention voltage             300     300     320     370     370     370    at most 600
============================  ======  ======  ======  ======  ======  =====  ============

The least read SNM of 40 fixed-seed mismatch samples at ss is 522.1 mV
(sample 20), against a limit of at least 80 mV. The 40 samples lie between
522.1 and 583.5 mV.

Each SNM is the side of the largest square that fits in a lobe of the
butterfly. The two lobes are given in the table below, in mV. The lobe of the
state Q = 0 (QB = 1) is the same in hold and read, because the read port
only pulls a low QB up. The lobe of the state Q = 1 is the one that the read
disturbs.

============  ======  ======  ======  ======  ======
lobe          tt      ss      ff      sf      fs
============  ======  ======  ======  ======  ======
hold, Q = 0   610.1   640.2   575.0   573.6   620.1
hold, Q = 1   811.0   805.6   817.4   727.1   858.7
read, Q = 0   610.1   640.2   575.0   573.6   620.1
read, Q = 1   537.7   555.5   521.7   479.0   581.2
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
trip point of Q (mV)            666.2   683.1   648.5   606.1   726.4
write of a 1, B - A (mV)        666.2   683.1   648.5   606.1   726.4
write of a 1, current (uA)      69.3    59.9    78.9    70.2    67.0
write of a 0, C - B (mV)        1133.8  1116.9  1151.5  1193.9  1073.6
write of a 0, current (uA)      63.6    50.8    79.6    49.1    76.7
==============================  ======  ======  ======  ======  ======

The write of a 1 through the NMOS access device is the weak transition, and
its margin is least at fs. Below 1.8 V or below 27 C it falls fast, as given
in the bitcell layout study, so the cell is specified at 1.8 V and 27 C only.


1.4 Retention
-------------

The retention voltage is the lowest supply, on a 10 mV grid going down from
1.00 V, at which both hold lobes are still open. A lobe narrower than 1 mV is
taken as closed. The lobe of the state Q = 0 closes first, because the read
side inverter's trip point is low.
