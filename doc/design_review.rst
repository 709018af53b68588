=============
Design review
=============

The plan was reviewed once, before any design work, by reviewers who were
given only the requirements and the plan. They worked concrete cases through
it and reported only faults that they could show. Most cases were settled by
ngspice runs of the first sizing at schematic level, and no layout, extraction
or sign-off run was made for the review. Each finding is kept here with the
fix that the project made and the test or run that covers it. A finding whose
part is not built yet stays open, and its open item in ``signoff/pending`` is
named.


1. Findings on the plan
=======================

The seven findings of the design review of the plan are given in the table
below. Figures are those of the first sizing at 1.8 V and 27 C unless
another supply or temperature is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - A lone cell without taps fails Magic's full rules with nwell.4, LU.2
       and LU.3 (diffusion over 15 um from a tap). Its PMOS bodies sit on an
       unlabelled well net, so LVS writes no extracted netlist and no
       testbench can run.
     - serious
     - The bitcell and the strap are tiles (``row = true``) with LEFs and the
       project SITE ``wicklay_bitcell``. ``library.tap = "strap_bitcell"``
       makes sign-off place the bitcell between straps and join the bodies.
       The 2x2 block ``bitcell_quad`` holds the tile against its mirror
       images in x and y.
     - The drc, lvs, pex and lef checks of ``signoff run signoff/sram.toml``
       on ``bitcell_asym6t``, ``strap_bitcell`` and ``bitcell_quad``. The own
       pin-grid and tap checks of ``python -m wicklay check`` pass over the
       two tiles and print the reason, and the tap check judges
       ``bitcell_quad`` and every primitive sample.
   * - 2
     - The area row reads the bounding box of every drawn layer (about
       10.7 um2 with shared edge contacts and n-well enclosure), not the
       pitch. Rules missing from the budget (0.235 um poly end at the x edge,
       0.595 um for a poly contact between the diffusions) put the first
       sizing at 7.9 to 8.0 um2, and a shrink to 7.0 um2 leaves 144 mV of
       write-1 margin at fs.
     - serious
     - The bitcell is drawn at a pitch of 1.255 x 5.57 um (6.99 um2), with
       the side and word-line contacts shared with its mirrored neighbours
       and the cross-coupling contacts beside the n-well. The poly ends and
       contact spacings that the plan's budget missed are in the budget of
       the bitcell layout study. The shared contacts make the drawn box
       1.515 x 5.94 um (9.00 um2), which is what the spec row of
       ``signoff`` reads, so the row stays open with a 'tool:' reason that
       gives both figures, and the own pitch check stands in.
     - The lvs figure ``bitcell_asym6t.area_um2`` of ``signoff`` (6.9904),
       the own pitch check ``python -m wicklay check`` with its tests, and
       DRC and LVS of ``bitcell_quad``. Open item
       ``sram:spec:bitcell_area`` (tool).
   * - 3
     - At fs the first sizing flips at WBL = 1.28 V at 1.8 V and at 1.66 V
       at 1.75 V, and never at 1.70 V, at 1.65 V or at -40 C. A 20 ns write
       at fs and 1.65 V stalls with Q at 0.60 V, so the droop pattern fails
       every write of a 1.
     - serious
     - Open, narrowed. The own rows ``crossing_write_0`` and
       ``crossing_write_1`` judge both write margins at 1.65 and 1.8 V and
       at -40 and 27 C at every corner. The sizing study drew five
       candidates. The chosen one (AW 1.90 um, PD2 0.82 um, PU2 L 0.60 um,
       pitch 6.9904 um2) writes a 1 at 16 of the 20 points, against 14 for
       the first sizing. At fs it never flips at 1.65 V, and it has 299.6 mV
       at 1.8 V and -40 C and 223.1 mV at ss, 1.65 V and -40 C. The least
       drawn pitch that meets every point is 10.709 um2, so the row is out of
       reach within row 6. The write assist through the read port is not
       adopted because it turns RBL into a write bitline.
     - Rows ``crossing_write_0`` (met) and ``crossing_write_1`` of
       ``signoff run signoff/sram.toml``, with the candidates' records in
       ``study/bitcell/records/`` and the bitcell layout study, Section 5.
       Open item ``sram:spec:crossing_write_1``. The stretch row
       ``pattern_droop`` shows the same fault on the extracted 8x8 array:
       at fs every write of a 1 is left unflipped (open item
       ``unmet:stretch:pattern_droop``).
   * - 4
     - PD2 at 0.42 um, the narrowest modelled width, still gives 263 mV of
       read SNM at sf (limit 180 mV) and 263 mV as the least of 40 samples
       at ss (limit 80 mV). A narrower PD2 stops ngspice, which is no catch.
     - serious
     - Open. The design is not weakened. Band D now keeps the height of its
       tracks, so the generator draws PD2 down to 0.42 um, and the fault
       patch narrows PD2 from 0.82 um to 0.42 um in the YAML and the
       schematic. On the extracted cell the read SNM at sf falls from
       400.1 mV to 263.3 mV and the least of 40 samples at ss from 416.9 mV
       to 234.1 mV, so both entries stay open. The same patch takes the write
       of a 1 at fs to 91.1 mV, and the entry ``narrow_read_pulldown_write``
       is caught by ``write_margin_1``.
     - Faults ``narrow_read_pulldown`` (``spec:read_snm``),
       ``narrow_read_pulldown_mc`` (``spec:read_snm_mc``) and
       ``narrow_read_pulldown_write`` (``spec:write_margin_1``), and the
       bitcell layout study, Section 6. Open items
       ``sram:faults:narrow_read_pulldown`` and
       ``sram:faults:narrow_read_pulldown_mc``.
   * - 5
     - Sized from the input, the inverted chain's second stage comes out at
       0.1 um, which has no model. Clamped at 0.42 um, the read takes 0.36 to
       0.45 ns at ss against the 3 ns limit, so row 4 passes.
     - serious
     - Open, in the periphery and read column (a later part). The chain is
       sized from the load backwards, so an inverted f puts F^2 times Cg1 on
       RBL (4.25 ns at ss for F = 16). This needs F above about 13, which the
       extracted F must confirm. A chain-ratio check is a second fault entry.
     - Fault ``chain_ratio_inverted`` against ``spec:read_delay`` and the
       chain-ratio check, not planted yet
       (``unbuilt:fault:chain_ratio_inverted``).
   * - 6
     - Magic extracts ``diode_pw2nd_05v5`` with its anode on the substrate,
       so a series diode on WBL fails LVS. The 0.6 to 1.2 V swing misses the
       write thresholds at every extreme corner (0.58 V and 1.29 V needed),
       and the diode drop at the needed current is nearer 0.75 V.
     - serious
     - Open, in the energy-recovery driver (a later part). Both diodes are
       ``diode_pd2nw_05v5``, each in its own n-well. The clock levels follow
       from the measured drop and flip points, every write is checked to
       flip Q, and the energy is compared once with a second simulation that
       adds ``sky130_fd_pr__pnp_05v5``.
     - LVS of ``er_write_driver`` and the energy testbench, not built yet
       (``unbuilt:cell:er_write_driver``, ``unbuilt:bench:energy``).
   * - 7
     - The first CI budget (45 min on 8 cores, 30 of them simulation) becomes
       75 to 135 min on 2 cores. Each ngspice run spends about 4 s loading
       models, the schematic 8x8 pattern alone takes 34 s at ss, and the
       faults run in waves of one core each.
     - serious
     - The budget is 90 core-minutes, kept from measured runs. Each fault
       names one cell, the arrays are extracted with capacitance only, and
       the pattern uses the shortest cycle that the drivers allow.
     - One timed run of ``taskset -c 0,1 .ci/run`` at every step, recorded in
       Section 2.


2. CI stage times
=================

CI must end within 60 minutes. The budget of 90 core-minutes gives 45 minutes
of wall time on 2 cores. The table below holds the stage times that
``.ci/run`` printed for one run of ``taskset -c 0,1 .ci/run`` in a fresh
clone of commit ``8b973f7``, on 2 cores, with an empty HOME and the locked
specification beside the clone, so that the lock check ran. Other work ran
on the machine's other six cores at the same time.

=======  ======================================================  ========
stage    runs                                                    time (s)
=======  ======================================================  ========
install  apt-get, tool check, ``pip install -e '.[test,plot]'``  10
build    ``make all``, with two passes of the chains             33
test     ``make test`` (1120 passed, 3 listed misses)            269
check    ``make check``, with the chain-ratio check              24
signoff  ``signoff run signoff/sram.toml``                       974
total    wall time                                               1310
=======  ======================================================  ========

The run took 36.6 core-minutes of processor time (35.0 user and 1.7
system), of the 90 core-minutes. In the sign-off stage the testbenches took
499 s and the twelve planted faults 474 s. The timed write of
``write_assisted`` now runs with a largest step of 5 ps at its 20 points
and 40 samples.

Earlier runs of the same command are given in the table below.

===========  ==================================  ========  =============
commit       content added                       wall (s)  core-minutes
===========  ==================================  ========  =============
``b42212d``  arrays on VDDC, patterns through    580       16.0
             the assist
``0614801``  chain primitive and ``column_16``   649       18.1
``7836f26``  write driver, precharge, read       813       22.2
             amplifier, patterns on them
``2f760b3``  timed write of ``write_assisted``   1610      44.6
             at 5 ps
===========  ==================================  ========  =============

The periphery's three testbenches took 39 s on one core together
(``write_driver`` 24.1 s, ``precharge`` 10.5 s and ``read_amp`` 4.2 s, each
``taskset -c N signoff sim signoff/sram.toml BENCH`` in its own worktree
before the merge of ``7836f26``).

The plan's budget holds two estimated rows of 10 core-minutes each, for the
write assist and for the patterns through it. Their measured costs are
given in the table below, each from ``signoff sim signoff/sram.toml BENCH``
on one core (``taskset -c 6`` or ``-c 7``) on commit ``b42212d``, at every
corner or point that sign-off runs.

===========================================  ==============  ==============
work                                         estimate        measured
                                             (core-minutes)  (core-minutes)
===========================================  ==============  ==============
``write_assisted``, 20 points and 40         10              2.4
samples
``pattern`` and ``pattern_droop``, five      10              2.8
corners each
===========================================  ==============  ==============

``pattern`` took 80 s and ``pattern_droop`` 90 s, for 73 ns of simulated
time each at each corner, and ``write_assisted`` 142 s. The drc, lvs and
pex of ``write_assist``, ``array_2x2`` and ``assisted_2x2`` are within the
sign-off stage's 37 s for all 27 cells.

The pattern testbench caps the time step at 50 ps. On an earlier form of
the deck (2 ns read pulse), ``signoff sim`` at tt took 80 s with a 10 ps cap,
and ngspice alone on one thread took 17 s with 50 ps. Between the two, the
write times of the 64 writes (WWL input edge to Q = QB) moved by at most
18 ps and the sampled RBL levels by at most 2.1 mV, and no sampled state
changed.


3. Later review of the plan and the specification
=================================================

A later review read the plan and the specification again for cases that no
row or check would catch. These cases were found by reading, and nothing was
simulated for them. Each is a rule for a part that is not built yet, as given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 20 12

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - The 16x16 macro is never simulated, and its Liberty has no timing
       source. A read of 0 leaves RBL low, and the macro's control could
       raise the next RWL before precharge ends and flip a stored 1, while
       LVS and every row pass. ``wicklay liberty`` reads only GDS and YAML.
     - serious
     - The macro gets a write-and-read pattern testbench through its clocked
       pins on the extracted (possibly trimmed) macro, which fails on any
       wrong bit. Its Liberty is fed from per-corner simulations of the
       macro.
     - Macro pattern testbench and per-corner Liberty
       (``unbuilt:cell:sram_16x16``, ``unbuilt:view:macro_liberty``).
     - not built yet
   * - 2
     - The pattern test can pass without any write of Q to 1 flipping a
       cell, because it runs 16 cycles over 8 rows with no preset and
       compares only reads.
     - serious
     - Every cell is preset to the complement of its first write, and each
       row mixes both data values. Any write that does not flip Q counts as
       an error. The droop stays low during writes of both values.
     - The testbenches ``pattern.sp`` and ``pattern_droop.sp`` on the
       extracted ``array_8x8`` and the judge ``wicklay.measure.pattern``
       with its tests, and the probe of Section 4. In the sign-off run on
       commit ``216b881`` the row ``pattern`` counted 0 errors at every
       corner, and ``pattern_droop`` counted 64 at fs, each of the 32 writes
       of a 1 unflipped and read back wrong. Under the fault
       ``word_line_held_low`` (WWL3 held low)
       the same run counted exactly the 8 cells of word 3 as unflipped and
       their 8 bits as wrong reads at every corner, and
       ``tests/test_pattern.py`` requires these 16 errors on the schematic
       array at tt. Open item ``unmet:stretch:pattern_droop``.
     - built
   * - 3
     - Array rows mean words to the user but bitlines to the tiler. Bitlines
       run along x in a tile row, so the tiler's rows are bit positions and
       its columns are words, and an 8x16 array could be drawn with words
       and bits swapped.
     - moderate
     - YAML ``rows`` are word lines and ``columns`` are bits, mapped to the
       tile axes in one place of the tiler.
     - ``tests/test_views.py`` holds the pins of the GDS, the LEF and the
       typed netlist of ``array_8x8`` and ``array_8x16`` against the
       Verilog, which is written from the description alone, by kind and by
       name. The fault ``tiler_transposed`` swaps the tiler's mapping. In a
       copy of the project under that patch, ``array_8x16`` came out as 16
       words of 8 bits and passed drc and lvs (``signoff run
       signoff/sram.toml --only drc,lvs``) and the own checks, while six
       cases of ``tests/test_views.py`` failed ("views of array_8x16
       disagree by kind"). The fault is caught in every sign-off run.
     - built
   * - 4
     - The tap-distance check accepts points up to 1.41 times too far,
       because taps sized by a square reach 1.41 times the distance on the
       diagonal. A corner 9.9 um by 9.9 um from a tap passes with
       ``tap_pitch`` 10 um.
     - moderate
     - The taps are expanded by a many-sided polygon inscribed in a circle
       of the set radius.
     - The tap-distance cases of ``tests/test_taps.py`` just inside and just
       past 15 um on the diagonal, for p-diffusion and for n-well, and the
       largest distance compared with a hand calculation (4.472 um).
     - built
   * - 5
     - Found later: two words read together overwrite each selected
       QB = 1; the view kept them.
     - serious
     - The view makes those cells unknown.
     - ``array_2x2_two_words.v``, ``two_words.txt``
     - mended

The 2x2 block ``bitcell_quad`` and the arrays follow the tile axes of
case 3. Their word lines run along y and their bitlines along x, and the
one function ``tiler.axes`` maps the description's rows and columns onto
them.


4. Probe of the pattern judge
=============================

A probe ran the judge of ``wicklay.measure.pattern`` as of commit
``153a0dc`` on tables written for each case, and on the timing of its decks,
looking for a wrong array or bench that it would pass. It found the nine
holes in the table below. Each is now a case of ``tests/test_pattern.py``;
eight are mended, and one stays in as a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 12

   * - no.
     - hole in ``153a0dc``
     - mend
     - status
   * - 1
     - The words came in complementary pairs (0x55 and 0xAA, and so on), so
       a write of word 2j that also lands in word 2j+1 left that word at its
       preset and was not seen.
     - New words, no two equal or complements. A case runs every write that
       also lands in every other word, 56 in all, and each shows an error.
     - mended
   * - 2
     - DIN held the last word through the reads, so WWL7 opening during a
       read rewrote word 7 with its own value.
     - DIN takes the complement of word 7 for the reads.
     - mended
   * - 3
     - A cell that lost its value after its own read, by that read or a
       later one, was not seen.
     - Every cell that was written and read right is looked at once more at
       the end of the run (kind ``lost``). On the schematic array at tt,
       WWL0 opened again during the read of word 7 loses bits 2, 3, 5 and 6
       of word 0, the same bits as the Verilog model.
     - mended
   * - 4
     - The level of a line was the median of the pulse after 0.5 ns, which
       passes a line above its supply for 39 % of the write.
     - The level is what the line stays at or under for 90 % of the pulse's
       tail (the last 1 ns of a write, 0.5 ns of a read), resampled evenly
       in time. Earlier in the pulse the cells' flip lifts WWL by up to
       15 mV at ss, so a line above its supply only before the tail is still
       passed.
     - listed miss
   * - 5
     - The level of RWL was not judged.
     - ``rwlK_high_v`` is printed for every read and fails the run above
       VDD + 1 mV.
     - mended
   * - 6
     - A table whose time runs back, or skips 1 ns, was judged.
     - The time must rise in steps of at most 0.1 ns (the deck steps
       50 ps at most).
     - mended
   * - 7
     - A byte that is not text stopped the reader with a Python error rather
       than a measurement error.
     - The reader reads ASCII and names the byte.
     - mended
   * - 8
     - The droop rose 5.70 ns into a cycle, before WWL had fully closed at
       ss (5.74 ns), and the write was sampled at 5.9 ns on 1.8 V.
     - The droop rises at 5.90 ns and the write is sampled at 5.85 ns. The
       run fails where WWL is above 10 % of VDD at the sample, or VDD there
       differs from its level in the write by more than 5 mV.
     - mended
   * - 9
     - A write that resolved only after its word line closed counted as a
       flipped cell.
     - The cell must also be on the written side as the word line's input
       falls (5.5 ns).
     - mended


5. Holes of the own checks
==========================

Thirteen weaknesses of the pin, tap and ring checks, ways in which a wrong
layout would pass, were found by reading the checks when the device
primitives were built. Each is now a case of ``tests/test_pins.py``,
``tests/test_taps.py`` or ``tests/test_rings.py``, written before the check
was mended and run against the checks of commit ``db6a539`` first. They are
given in the table below, with the cases and the result as of commit
``ed3dd72``, whose CI run on 2 cores (``taskset -c 0,1 .ci/run`` in a fresh
clone, 578 s, 14.5 core-minutes) passed every stage.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 12

   * - no.
     - weakness
     - cases
     - result
   * - 1
     - Ring: holes were matched to rings by their sorted gate counts, not by
       place, so two rings with their devices swapped passed.
     - ``test_swapped_devices_fail`` (both orders, passing and failing)
     - mended
   * - 2
     - Ring: a named gate outside every hole passed.
     - ``test_named_gate_outside_its_ring_fails``,
       ``test_unnamed_gate_outside_the_ring_passes``,
       ``test_gate_at_the_hole_edge``
     - mended
   * - 3
     - Ring: a second tap loop of the same type broke the hole count, and
       its gate could make up the count of a cut ring.
     - ``test_second_tap_loop_is_not_judged`` (loop apart or touching,
       named ring closed or cut)
     - mended
   * - 4
     - Ring: the ring drawn alone took the inner size of the description,
       while the generator widens it onto the pitch.
     - ``test_ring_is_judged_at_its_built_box``,
       ``test_mirror_copy_is_judged_at_its_built_box``,
       ``test_ring_is_drawn_alone_at_its_built_box``, the built-box tests
     - mended
   * - 5
     - Ring: only the tap loop was judged.
     - ``test_gap_in_one_loop_fails`` (tap, li1, met1),
       ``test_one_step_gap_in_met1_fails``, ``test_narrowed_loop_fails``,
       ``test_routing_across_the_ring_passes``
     - mended
   * - 6
     - Pin: the centre was that of the bounding box, which can lie off an
       L-shaped pin.
     - ``test_l_shaped_pin_fails``, ``test_l_of_two_pin_boxes_fails``,
       ``test_rectangle_drawn_as_polygon_passes``
     - mended
   * - 7
     - Pin: label texts were not compared with the netlist's ports, and a
       pin without a label passed.
     - ``test_pin_without_label_fails``, ``test_label_not_a_port_fails``,
       ``test_two_labels_on_one_pin_fail``, ``test_port_without_pin_fails``,
       ``test_missing_netlist_fails``, ``test_garbled_netlist_fails``
     - mended
   * - 8
     - Pin: a pin shape with no drawn met2 under it passed.
     - ``test_pin_without_drawn_met2_fails``,
       ``test_metal_one_nm_short_fails``,
       ``test_metal_exactly_under_pin_passes``
     - mended
   * - 9
     - Pin: which texts are labels was not settled. Magic's tech file of the
       PDK reads texts on 69/5, 69/16 and 69/20 as met2 labels, so texts on
       69/20 are now judged too.
     - ``test_text_on_met2_label_layers_is_judged``,
       ``test_text_on_met2_resistor_fails``,
       ``test_text_that_names_no_wire_is_passed_over``,
       ``test_text_on_other_label_layers_fails``
     - mended
   * - 10
     - Tap: distances read up to about 10 nm high, so a point just inside
       the limit could fail.
     - ``test_axis_point_near_limit``, ``test_diagonal_point_near_limit``
       (2 nm each side), ``test_strip_between_two_taps`` (twice the limit
       plus and minus 4 nm), ``test_distance_reads_exactly`` (5.000 um at
       3 by 4 um)
     - mended
   * - 11
     - Tap: the whole n-well must be within reach, which is stricter than
       the latch-up rule, and this was not written down.
     - ``test_bare_well_far_end`` (14.5 um passes, 15.5 um fails)
     - mended
   * - 12
     - Tap: deep n-well and isolated p-wells are not modelled, and a cell
       holding deep n-well passed.
     - ``test_deep_n_well_fails``, ``test_deep_n_well_in_a_child_fails``,
       ``test_tile_with_deep_n_well_fails``
     - mended
   * - 13
     - Tap: a tap across a well edge must count on each side only for its
       part there.
     - ``test_tap_across_well_edge_near``, ``test_tap_across_well_edge_far``
     - held (the old check already split it)

Four more holes were found while the cases were written. A tap or a ring
under the wrong implant was credited by its well alone
(``test_tap_outside_well_by_implant``, ``test_tap_in_well_by_implant``,
``test_tap_under_the_wrong_implant_fails``). A tile was skipped without its
GDS being opened, so deep n-well in a tile passed
(``test_tile_without_gds_fails``). The netlist reader dropped the ports after
a blank line inside a continued port list
(``test_continued_port_list_is_read_whole``). All four are mended. One hole
stays in as a listed miss: gates in a hole are counted and not matched to
the place of the named device, so a named device moved out of its ring while
another gate takes its place still passes
(``test_named_device_moved_out_for_another_gate_fails``).

In a copy of the project under the fault patch ``ring_segment_deleted``, the
ring check failed on all seven ring cells (the five ring samples and both
arrays). A ring block with swapped devices cannot be drawn by the project's
generators, because a mirror copies one sample and an array has one ring, so
that case is held by the written GDS of ``test_swapped_devices_fail``. In a
copy whose GDS of ``ring_nfet`` and ``ring_pfet`` were swapped, each cell
holding the other's ring and device under its own name, the check failed
both cells.
In a second copy, ``ring_nfet`` and its two mirror blocks were built with 3
and with 1 fingers while the description named 2, and the check failed all
three cells in both builds.

A probe then looked for wrong layouts that the checks of ``ed3dd72`` pass,
on small GDS files written by its cases. It found the six holes below, and
each was mended in commit ``196b1db``. The cases now stand in the test file
of their check.

.. list-table::
   :header-rows: 1
   :widths: 4 10 56 30

   * - no.
     - check
     - hole in ``ed3dd72``
     - case
   * - 1
     - pins
     - The box centre was truncated to a whole nm before the 1 nm slack,
       so a centre 1.5 nm off its track passed.
     - ``test_pin_centre_half_a_unit_off`` (1.5 nm fails, 0.5 nm passes)
   * - 2
     - taps
     - Wells were merged with touching corners joined, so an untapped
       well that met a tapped one at a corner borrowed its tap.
     - ``test_well_meeting_another_at_a_corner_fails``
   * - 3
     - taps
     - A tap under neither nsdm nor psdm was credited by its well alone.
     - ``test_tap_without_implant_fails``
   * - 4
     - rings
     - Poly across the ring's tap, which blocks the implant and cuts the
       loop, passed.
     - ``test_poly_across_the_ring_tap_fails``
   * - 5
     - rings
     - A p-tap ring partly under nsdm as well as psdm passed.
     - ``test_ptap_ring_under_both_implants_fails``
   * - 6
     - rings
     - A second gate lying across the inner edge of the ring was in
       neither the hole nor outside it, and passed.
     - ``test_gate_across_the_inner_edge_fails``

The cases of the tap check now give each tap its implant unless a case
draws its own, as the generators do. The probe also tried met2 of a rotated
subcell under a pin, a label on a pin's edge, a pin drawn as a path, a tap
in a rotated and magnified subcell and a narrowed ring band, and the checks
judged each of them right. Labels are matched to ports with their case, and
taps and rings without contacts are left to drc and lvs.


6. A user's own folder
======================

The library was tried as a new user would try it, on a folder holding a
described pfet (``generator: mos``) and a described guard ring
(``generator: ring``). Both GDS were built, but ``netlist`` refused both
cells because only the listed cells had a schematic, and ``check`` failed its
outline check because the folder had no limits file. Both are repaired in
commit ``cc85103``. The cases of the table below were written for the repair
and stand in ``tests/test_netlists.py`` with their descriptions in
``tests/cases/user/`` and ``tests/cases/refused/``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40 16

   * - no.
     - case
     - result
     - status
   * - 1
     - ``netlist`` on a described pfet, pair, strap and ring
     - One subcircuit each, typed from the description, with one instance
       of the kit's device for each finger and the pins' nets as ports.
     - mended
   * - 2
     - ``check pins taps rings`` on the user's folder
     - One line for each cell and check. A bare ``check`` fails with one
       line that names the missing limits file.
     - mended
   * - 3
     - A sample whose device has ``tap: false``
     - Drawn with no body tap, so the tap check failed it only after the
       build. It is now refused by the description.
     - mended
   * - 4
     - A ring whose ``inner`` box is smaller than its device
     - Drawn with the ring over the device's implant. It is now refused,
       with the least box in the error.
     - mended
   * - 5
     - A cell refused in a run that names several cells
     - The run stopped at the refused cell. The others are now built and
       the run exits 2.
     - mended

The six examples of ``examples/cells/`` were then put through
``signoff run signoff/sram.toml``, and ``example_pair`` and ``example_strap``
failed drc (licon.5c in Magic, li.3 in KLayout). At a width of 0.60 um the
generator's two contact rows kept only 0.045 um from the ends of their
diffusion. The rows now keep 0.06 um, the case of ``tests/test_mos.py`` was
rewritten to that rule, and the listed GDS did not change. This was a fault
of the generator that none of the listed cells had reached.

A probe then built 25 written descriptions of mos, pair, strap, ring and
mirror cells and about a thousand random ones within the description's
ranges. Its report gives drc, lvs against the typed netlist and the own
checks as passing on each, except on the mirrors in y. A mirror in y whose ``common`` list was
other than ``[B]`` failed lvs, because only the bodies meet at the seam, and
a strap mirrored in y joined its supplies through the well alone. The own pin
check passed a mirror in y with common ``[B, G]``, whose second copy's gate
bus was open. The generator now refuses both descriptions
(``refused_mirror_body``, ``refused_mirror_gate``, ``refused_mirror_strap``,
``refused_mirror_twice``), and ``user_ring_y`` is the mirror in y that it
accepts.

Two weaknesses stay. The error for a one-finger pair does not state the
least gate length that it would accept. The pin and tap checks print SKIP
for a tile, which is judged where it is placed in a block and not alone, so
a user's folder of tiles alone gets no pin or tap judgement.


7. Review of the write assist
=============================

The plan's review of the write assist found five serious faults, each shown
by schematic runs of the chosen sizing. The table below gives each with the
run or test that shows it handled in the assist's own work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 46 16

   * - no.
     - finding
     - handled by
     - status
   * - 1
     - The assisted write of a 1 is slow (15.5 ns or more with collapse
       alone at fs, 1.65 V, -40 C), which a slow WBL ramp on a one-cell
       block cannot show.
     - ``benches/write_assisted.sp`` gives a timed write with the 5 ns
       pulse on ``assisted_2x2``, whose VDDC carries 60 more cells of the
       extracted 8x8 (372 fF) and whose word line carries the 8x8's. WE
       rises 1 ns before the word line and falls 1 ns after it. The row
       ``assisted_write_time`` holds both writes to 5 ns at the 20 points.
       ``study/assist/run stretch`` confirms collapse alone with the first
       sizes: no flip with a 5 ns or a 20 ns pulse, and 22.7 ns with a
       40 ns pulse. A boost late in the pulse is added to the collapse.
     - held by the row, which is met at 19 of 20 points and open at fs,
       1.65 V and -40 C (``sram:spec:assisted_write_time``)
   * - 2
     - The collapse makes the write of a 0 harder.
     - ``assisted_write_0`` holds the write of a 0 with WE high to 300 mV
       at the 20 points, and the window of ``assisted_dip`` stops at
       400 mV, where the least margin of a 0 is 327.2 mV on an ideal cell
       supply (``study/assist/records/window.txt``).
     - held by the row, which is open at sf, 1.65 V and -40 C with
       291.8 mV (``sram:spec:assisted_write_0``)
   * - 3
     - Listing unmet stretch rows would hold every release.
     - ``signoff/pending`` lists ``unmet:stretch:pattern_droop`` with its
       best figure, and the release path is that of an out-of-reach row.
     - held
   * - 4
     - The chain needs an extracted 16-row column, which the arrays item
       does not build.
     - Left to the chain's own work, which signs off a bare 16-word by
       1-bit column for its loads.
     - open, not in this work
   * - 5
     - The CI budget had no rows for the assist.
     - The CI run is timed with the assist's testbench at the 20 points
       and its 40 samples, in Section 2.
     - held
   * - 6
     - Found later: with mismatch the write of a 1 at ss, 1.65 V, -40 C
       also fails in some samples.
     - Datasheet Sections 3.1 and 4.4 say so; no requirement sets the
       timed write with mismatch.
     - stated, circuit unchanged


8. Review of the boosted word-line supply
=========================================

The write assist puts the final stage of every write word-line driver on a
rail VWL, which the assist lifts late in the write, and sets the cell supply
by a ratio of two devices. One reviewer, given the requirements, the plan
and a description of the assist with its figures on the 2x2 block, looked
for failing cases. The reviewer ran schematic ngspice decks of its own, with
loads and driver sizes that it chose, and no extracted netlist, so its
figures are estimates. Its findings are given in the table below with their
status in this work.

.. list-table::
   :header-rows: 1
   :widths: 4 44 36 16

   * - no.
     - finding and failing case
     - fix proposed
     - status
   * - 1
     - The divider's dip is smallest at fs, where the write of a 1 needs it,
       and largest at sf, where it hurts the write of a 0 (404 mV at sf,
       1.65 V and -40 C at DC in the reviewer's run). This is the write of
       a 0 missed at that point.
     - Both legs of the divider of one device type, or a clamp that tracks
       the cell.
     - done: PH2 over PL, two pfets, with ND as the write switch
       (``study/assist/records/resize_2.txt``, ``extracted_2.txt``)
   * - 2
     - With the 16x16's VDDC the dip is still settling at the end of the
       pulse (164 mV at fs by 6 ns, 244 mV at sf by 7 ns against 404 mV at
       DC), and in the reviewer's run a write of a 1 at fs, 1.65 V and
       -40 C on the 16x16 load never flips.
     - A strong first pull-down ahead of the divider, or VDDC split by
       groups of words; recheck on the extracted 16x16.
     - open, with ``unbuilt:cell:array_16x16``
   * - 3
     - The boost of a shared rail shrinks with the array (41 to 58 mV on
       the 16x16 in the reviewer's run), and it turns negative if BST rises
       with the word line, because the line then charges from the floating
       rail. The late BST edge is forced by this as well.
     - A bootstrap on each word line, or a coupling capacitor sized for the
       16x16, with BST from a replica word line.
     - open, with ``unbuilt:cell:array_16x16``
   * - 4
     - ``assisted_gate_max`` fails on the cell's own PU1, because QB
       undershoots when AW pulls Q down (2.08 V on the bare cell at tt,
       1.8 V and 27 C in the reviewer's run). Lowering the boost cannot
       mend it. A final driver pfet of 0.84 um brought it to 1.87 to
       1.89 V for 0.15 ns more on the write of a 1.
     - A slower rise of WWL.
     - tried and not taken: a smaller final pfet raised the gate to 1.979
       and 2.087 V (``resize_4.txt``, ``resize_5.txt``); with the divider of
       finding 1 and a faster plate inverter the row is met by 11.7 mV
   * - 5
     - The pattern judge fails a word line more than 1 mV above VDD, so it
       refuses every boosted write, and a looser level cannot tell a boost
       from a driver left on the undrooped supply.
     - Judge WWL against VWL, and VWL against the drooped VDD while BST is
       low.
     - done: the pattern judge holds WWL to VWL in the tail of each write,
       and VWL to VDD before each write's word line and through each read
       (datasheet, Section 3.4)
   * - 6
     - The assist's static current (0.6 to 1.6 pJ a write) swamps the
       energy comparison of the two write drivers.
     - A collapse with no static current, and the assist's energy printed
       apart.
     - in part: the pattern benches print the assist's energy per write
       apart (1.51 pJ at tt, datasheet Section 3.4); the comparison of the
       two drivers is open, with ``unbuilt:bench:energy``
   * - 7
     - VDDC returns in 2.4 to 3.3 ns on the 16x16 load, so a read right
       after a write runs with RWL above the cell supply (no flip at the
       nominal corners in the reviewer's run, mismatch not run).
     - Set the cycle from the 16x16's recovery, and read a word in the
       cycle after its write.
     - open, with ``unbuilt:cell:array_16x16``
   * - 8
     - The chain primitive draws one n-well, so a driver drawn with it
       would join VWL to VDD. The strap decaps sit on VDDC. The macro's
       pattern has no line in the CI budget.
     - A split well for the driver's final stage, and the budget measured
       per step.
     - open, with the chain and the macro
   * - 9
     - Found later: a 2 ns step hid that the write of a 1 at fs, 1.65 V,
       -40 C never ends.
     - 5 ps step; earlier or larger boost.
     - open: such boosts lift VWL past 1.95 V in the 8x8
       (``assisted_write_time``)

The reviewer also found these points holding: the static current and the
least dip quoted for the block, word-line peaks with the boost below
1.95 V, idle drivers with about 0.1 V between source and gate, VWL back at
VDD without harmful undershoot when BST falls, and no flip of a read right
after a write at the nominal corners. The CI cost of ``write_assisted`` was
measured at 4.3 core-minutes (Section 2), not the 20 that the reviewer
estimated.

WE held low through a write of 1s was expected to show as unflipped writes
in the droop testbench at fs. The planted fault
``enable_held_low`` does this to word 3 of ``benches/pattern_droop.sp``. In
``signoff run signoff/sram.toml`` on commit ``b42212d`` the own row
``assisted_droop_dip`` caught it at every corner (least dip -3.3 to
-1.3 mV), but the error count did not: in a copy with the patch, ``signoff
sim signoff/sram.toml pattern_droop`` counted no error at any corner,
because the boost alone still writes the 1s of word 3. The same patch named
against ``pattern_droop``, ``enable_held_low_droop``, judged nothing,
because signoff notes that stretch row without judging it. It stands in
``signoff/pending`` as a fault not caught.
