Layout of opamp_ab
==================

``OpampAB.draw(layout)`` draws the op-amp as one cell, ``opamp_ab``, in which every primitive of
``OpampAB.instances()`` is placed as its own cell, drawn by the primitive itself at the sizes that
the sweep signs off. The block adds only its wiring, two supply rails, one substrate guard ring
around everything and the port labels. ``python3 -m rapt.cli build`` writes
``build/blocks/opamp_ab.gds`` and ``build/blocks/opamp_ab.lef`` beside the netlist, and
``make update-views`` copies the LEF to ``views/``, which sign-off compares with the rebuilt one.

The block is 210.56 by 93.14 um, 19 611 um2 (``opamp_ab.area_um2`` of ``signoff run
signoff/opamp_ab.toml``, 2026-12-26). It is clean in the kit's DRC, matches its schematic in LVS
with 186 devices and 6 ports, and its extraction holds 720.2 fF of wiring capacitance.

Floorplan
---------

Every place below is the lower-left corner of the cell's bounding box in the block, in um, as
``python3 -m rapt.cli build`` draws it (2026-12-26, after the bias repair). The code works each place out from the bounding boxes of the cells drawn before it, with 3 um between
the rings of neighbouring cells (6 um between the output stage and the capacitor column), so a
cell drawn at other sizes moves its neighbours instead of overlapping them. The axis of symmetry
is the vertical line at x = 64.57 um through the input pair.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 8 40

   * - Instance
     - Cell
     - Place
     - Orientation
     - Why there
   * - XFC
     - fold sinks and cascodes
     - (38.64, 2.36)
     - mirrored about x
     - On the axis at the bottom, near VSS. Turned over so that its f1 and f2 tracks lie at
       its top, facing the pair, which keeps the fold-node columns short.
   * - XIN
     - input pair
     - (56.59, 30.35)
     - as drawn
     - On the axis above the fold, so that f1 and f2 run as two straight columns mirrored
       about the axis.
   * - XTOP
     - top mirror
     - (48.78, 52.81)
     - as drawn
     - On the axis above the pair, near VDD. Its diode and output units are interleaved about
       the cell's own centre.
   * - XPB
     - PMOS bias mirror
     - (2.36, 71.41)
     - as drawn
     - Across the top of the left half, under the VDD rail; its tail output is above the pair.
   * - XNB
     - NMOS bias mirror
     - (2.36, 2.36)
     - as drawn
     - Bottom left, near VSS, below the cascode on IBIAS.
   * - XCB
     - cascode bias stack
     - (2.36, 20.54)
     - as drawn
     - Left of the core, above the NMOS bias.
   * - XSH
     - shield cascode
     - (10.88, 20.54)
     - as drawn
     - Left of the core beside the fold cascodes' diode side, between x at the top mirror and
       xc at the fold.
   * - XIC
     - cascode diode on IBIAS
     - (2.36, 38.73)
     - as drawn
     - Above the cascode bias, with the IBIAS port beside it on the left side.
   * - XNC
     - cascode of the PMOS bias diode's feed
     - (9.79, 38.73)
     - as drawn
     - Beside XIC, whose gate line it shares, below the PMOS bias mirror's diode.
   * - XNS
     - NMOS class-AB stack
     - (93.50, 2.36)
     - as drawn
     - Right of the core at the bottom, the first of the class-AB control column between the
       first stage and the output stage.
   * - XAB
     - floating class-AB pair
     - (93.50, 18.31)
     - as drawn
     - Above the NMOS stack, next to the output gates a and b.
   * - XPS
     - PMOS class-AB stack
     - (93.50, 45.31)
     - as drawn
     - Top of the class-AB column, near VDD.
   * - XOUT
     - output pair
     - (106.14, 2.36)
     - as drawn
     - At the bottom, so that its NMOS drain and source tracks, which have room for three
       columns each, lie nearest the VSS rail and the plates' OUT landings.
   * - XCA
     - direct Miller array
     - (132.78, 6.36)
     - as drawn
     - Beside the output stage, clear of the VSS rail.
   * - XCC
     - cascoded Miller array
     - (132.78, 26.06)
     - as drawn
     - Beside the output stage above XCA. Its bottom plates, which carry the larger
       capacitance to substrate, are on OUT, and its top plates on f2.

Wiring
------

The primitives wire their devices on Metal1 and Metal2 and label each port on a Metal2 track
that runs across the cell, or on the Metal1 of a ring. The block routes every net of
``instances()`` above them, on Metal3 columns and Metal4 rows on a 0.6 um grid
(``rapt/layout/route.py``). Each pin rises to Metal3 through a via on its track or ring, and the
pins of one net meet in a single column where they can, or else on one Metal4 row near the middle
of the pins. A net found in only one pin, such as the stack's inner node cbm, is not routed.
Because the router takes its nets and pins from ``instances()``, a patched instance list changes
the wiring too, and no wire is drawn by name.

The two fold nodes are routed first, f1 on the column 1.2 um left of the axis and f2 on the
column 1.2 um right of it, each straight from the pair's drain track down to the fold cascode's
source track. The branch from f2 to the cascoded Miller array leaves from the right half of the
fold's f2 track.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - VDD, VSS
     - Rails 4 um high on Metal4 and Metal5 with a Via4 every 0.6 um, VDD along the top and
       VSS along the bottom, from the left side to 1 um past the output stage. Every supply
       track and ring drops a column into its rail.
   * - OUT
     - A bus of four Metal4 rows (2.1 um) from the output stage and the two arrays' bottom
       plates out to the left side. The output PMOS drain has six columns and the NMOS drain
       two.
   * - Output stage supplies
     - Eight columns from the output PMOS source to the VDD rail and three from the output NMOS
       source to the VSS rail.
   * - f2 to XCC
     - TopVia2 on the middle unit's top plate, TopMetal2 out past the array's left side, then
       TopVia2, TopMetal1, TopVia1, Metal5 and the vias down to a Metal3 column.
   * - a to XCA
     - The lone unit's top plate runs out on TopMetal1 past its left side and down to Metal3.
   * - OUT to both arrays
     - Each array's Metal5 bottom-plate band runs out past its left side and down to Metal3.

The output stage's peak current (1352 uA sourced at least, the ``source`` row) enters the VDD
rail through eight Metal3 columns of 0.3 um, about 0.56 mA per um of width, and leaves through
an OUT bus 2.1 um wide, about 0.64 mA per um. The kit's current-density limits are in its
process specification, a PDF that could not be turned into text on this machine, so these
widths were not compared with the kit's limits. Note that inside the output pair the 0.3 um
Metal2 source track of the PMOS carries the same current between its fingers and the columns.

Guard ring and checks
---------------------

A substrate ring 0.36 um wide surrounds every cell 2 um outside them, with contacts every
0.36 um, and is tied to the VSS rail through a stack of vias every 4.8 um along its bottom
side. Each primitive keeps its own ring, tied to its own net. ``make check-rings`` runs the
block rule of ``doc/checks.rst`` on ``build/blocks``, and ``make check-rules`` the LU.b and
wide-metal checks. The farthest N+ Activ from a substrate tie is 10.98 um, inside the output
pair's own ring, because every NMOS primitive carries its own ring. For the same reason LU.b
does not see the block's ring removed, and only the ring check catches that fault.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - VDD
     - Metal5
     - left end of the top rail
   * - VSS
     - Metal5
     - left end of the bottom rail
   * - INP, INN
     - Metal4
     - left side, 40.3 and 39.7 um up
   * - IBIAS
     - Metal4
     - left side, 46.3 um up
   * - OUT
     - Metal4
     - left side, 10.9 to 13.0 um up

Extracted node capacitances
---------------------------

The figures are the sum of every capacitor on a net in the netlist that ``signoff`` extracts,
printed by ``python3 -m rapt.cli net-caps build/extracted/opamp_ab.spice f1 f2 a b OUT`` after
``signoff extract signoff/opamp_ab.toml opamp_ab`` (2026-12-26, after the bias repair), except
the row of f2 without its branch, which is from before it. ``signoff extract
signoff/opamp_ab.toml opamp_ab`` writes the same netlist to ``build/extracted`` in a few
seconds. Device capacitances are in the models and not part of these figures.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance (fF)
     - Largest parts
   * - f1
     - 49.3
     - 22.9 to f2, 14.6 to VSS, 5.2 to tail
   * - f2, without the branch to XCC
     - 53.7
     - 22.9 to f1, 9.4 to tail, 7.6 to xc, 7.5 to VSS
   * - f2
     - 98.9
     - 29.7 to OUT, 22.9 to f1, 22.3 to VSS
   * - a
     - 47.8
     - 18.0 to VDD, 9.4 to VSS, 5.7 to x, 5.6 to OUT, 4.4 to b
   * - b
     - 26.8
     - 7.8 to xc, 7.3 to VSS, 4.4 to a
   * - OUT
     - 125.8
     - 69.1 to VSS, 29.7 to f2, 11.8 to VDD

As a check on the kind of figure, OUT's 69.1 fF to VSS lies 8 % under a hand figure of
75.1 fF for the two arrays' Metal5 alone, taken as plates over substrate with the area and edge
capacitance of the kit's Magic extraction rules. The hand figure leaves out the shielding of
neighbouring shapes and the OUT bus, and ``tests/test_block_extraction.py`` holds the ratio
between 0.6 and 1.4.

The figure for f2 without its branch is from the extraction of the copy that carries the
planted fault ``tests/faults/miller_cap_open.patch``, where the array's top plate is on a net
of its own, so the branch is not routed and the rest of f2 is drawn as in the design. f1 and
f2 then differ by 4.4 fF, 9.1 % of f1. The difference comes from inside the primitives, where
the pair's f2 track lies between its f1 and tail tracks and the fold's f2 track next to its
cascodes' drain track, and not from the block's two columns, which are mirror images.

Nodes a and b are no matched pair. To see what they cost, the schematic's loop bench was run at
the nine points before the bias repair with only their extracted capacitances beside the block,
each lumped to ground (``signoff sim`` of ``loop`` with ``--schematic`` and a routing estimate of
a 47.8 fF and b 26.8 fF, 2026-12-26). The least gain margin under load, at ff, -40 C with 100 uA
sourced, was 8.14 dB on the schematic, 8.05 dB with a alone, 7.70 dB with b alone, 7.64 dB with
both, and 7.31 dB on the extracted block. So b, which sets the non-dominant pair's second pole
while OUT sources, costs about 0.4 dB and a about 0.1 dB, and the rest of the wiring another
0.3 dB. The bias repair left both nodes' wiring as it was (47.8 and 26.8 fF), and the least gain
margin under load now falls from 8.19 dB on the schematic to 7.39 dB extracted
(``doc/sizing.rst``). These split runs were not repeated.

Circuit faults on the layout
----------------------------

A planted circuit fault patches the sizes or the nets of ``OpampAB``, and the copy rebuilds its
layout from them. Each of the three circuit-fault copies was built and run through ``signoff run
signoff/opamp_ab.toml --only drc,lvs,pex,lef`` on 2026-12-26, before the bias repair, and each
passes DRC and LVS against its own patched schematic, so the row that catches it sees the circuit
change and not a broken layout. The table is from those runs. ``tests/test_block_layout.py``
repeats the DRC and LVS runs of the patches as they now stand on every test run, and they pass on
the repaired design.

.. list-table::
   :header-rows: 1

   * - Patch
     - Layout of the copy
   * - ``class_ab_bias_widened``
     - 235.75 by 93.14 um, 215 devices match, 753.7 fF of wiring
   * - ``output_nmos_halved``
     - 210.56 by 93.14 um, 183 devices match, 701.9 fF of wiring; the output NMOS tracks hold
       one drain and two source columns
   * - ``miller_cap_open``
     - 210.56 by 93.14 um, 184 devices match, 697.9 fF of wiring; the array's top plate
       floats with its landing
