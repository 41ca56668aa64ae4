Bit cell
========

A bit is the storage cell ``tcam_store`` above the compare cell ``tcam_compare``. The storage
cell holds two 6T latches side by side (O1 to the west, O2 to the east) on one word line, and
the compare cell holds the two series pairs that discharge ML. Both are drawn in klayout.db by
the generators in didcam/cells/, which also write the schematics. The devices take their sizes
from the leaf_cells section of a sizing report, so we build the cells with

.. code-block:: none

   python -m didcam.cells.build_cells build build/tcam_16x16/sizing.json

which writes build/gds/ and build/schematic/. The schematic of each leaf cell comes from the same
sizes as its drawing, and the build stops if the report's device list disagrees with its params.

Floorplan
---------

The bit is 5.76 um wide and 4.34 um tall. Rows are mirrored in pairs so that two rows share the
VDD rail and its n-well tie. The VSS rail with its substrate tie sits between the storage and
compare halves of each bit, and both halves draw it, so each cell can be signed off alone. The
compare halves of two rows face each other across the bottom edge of the bit, so the compare
cell keeps every shape at least half a spacing off that edge.

.. list-table::
   :header-rows: 1

   * - layer
     - direction
     - nets
   * - Metal1
     - east-west
     - VDD, VSS and CFOOT rails, local wiring and the latch cross-coupling
   * - Metal2
     - north-south
     - D1, D1B, D2, D2B, SL1, SLB2, and the two short straps that carry O1 and O2B to the
       compare gates
   * - Metal3
     - east-west
     - WL and ML

Each latch is one nMOS diffusion (D, access, Q, pull-down, VSS, pull-down, QB, access, DB) under
one pMOS diffusion, with the cross-coupling on two Metal1 tracks between them. Each device is a
band at its own width, widened to 0.30 um at every contact. The nMOS contacts of Q and QB sit
60 nm inside their storage-node straps, so that a 0.15 um access device keeps its gate 0.07 um
off the widened contact diffusion on both sides (Gat.d in the SG13G2 layout rules, section
GatPoly). The word line runs in poly under each latch and reaches Metal3 through one via stack
per latch.

The compare cell has two vertical stacks, one per series pair. From the CFOOT rail northwards
each stack holds the foot contact, the data gate, the uncontacted mid node, the search gate and
the ML contact. The foot contact sits on the CFOOT rail, and the ML contact sits under its own
via stack to the Metal3 match line, so ML has no Metal1 beyond the via stack. The via stacks are
centred between SLB2 and D1B (and between D2 and SL1 for stack B), where ML couples least to
both tracks. Both gates run west (east for stack B) in poly to a contact under their own track.
The O1 and O2B contacts are placed as high as the VSS rail allows, so that the Metal2 straps from
the storage cell run beside the search lines for as short a length as possible.

We did not share one ML contact between the two stacks. The search lines are 2.88 um apart and
a shared contact would need about 2.3 um of search-line wiring from the tracks to the gates. The
via stack also cannot sit in the middle of the cell, because the Metal2 gap between the D1B and
D2 tracks is 0.31 um wide.

Sizes
-----

The sizer (doc/sizer.rst) sets every size. The sizing reports of all four specs give these:

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - latch pull-down
     - 0.15 / 0.13
     - the smallest latch that meets the hold SNM and write targets
   * - latch access
     - 0.15 / 0.13
     - there is no read port, so the access device needs no ratio to the pull-down
   * - latch pull-up
     - 0.15 / 0.13
     - weak pull-up for write margin and low leakage
   * - compare search device (SL1, SLB2)
     - 0.15 / 0.13
     - minimum, to keep ML and search-line capacitance low
   * - compare data device (O1, O2B)
     - 0.15 / 0.13
     - the smallest mid node and the least ML energy

The generators draw what the frame can hold and refuse any other report:

* latch pull-down and access device from 0.15 to 0.30 um each, the sizer's two latch candidates
* latch pull-up at 0.15 um only, as the sizer keeps it
* search and data device of equal width, from 0.15 to 0.30 um
* L of 0.13 um, every width on the 10 nm grid

A data device wider than the search device would need a width step in the mid node 0.23 um from
the wider gate (Act.c, section Activ). That adds 0.12 um to the stack, and the vertical stack
then reaches into the VSS tie. Such a report needs gaps in the tie of both cells above the stacks
before it can be drawn.

Match-line and search-line capacitance
--------------------------------------

The figures are per bit. The wiring is the sum of the coupling capacitors on the net in the
netlist that signoff's pex writes. The total is the charge that a 0 to VDD ramp on the net draws,
divided by VDD, on the extracted netlist at tt, 27 C and 1.2 V. During the ramp ML is at VDD
when it is not the net ramped, and the search lines, O1, O2B, WL and CFOOT are at 0 V, with the
data lines at VDD. The total holds the drain junctions and gate capacitance as well as the
wiring. The old cells are those of commit de2128b (the Metal1 strap, 0.30 um data devices). The
new cells were built from build/tcam_16x16/sizing.json, and both were extracted by
``signoff run signoff/tcam.toml --only drc,lvs,pex``.

.. list-table::
   :header-rows: 1

   * - net, cell
     - wiring, old (fF)
     - wiring, new (fF)
     - total, old (fF)
     - total, new (fF)
   * - ML, ``tcam_compare``
     - 1.170
     - 0.854
     - 1.535
     - 1.218
   * - ML, ``tcam_bit``
     - 1.423
     - 1.176
     - 1.787
     - 1.540
   * - SL1, ``tcam_compare``
     - 0.588
     - 0.533
     - 0.691
     - 0.635
   * - SLB2, ``tcam_compare``
     - 0.632
     - 0.533
     - 0.736
     - 0.635
   * - SL1, ``tcam_bit``
     - 1.068
     - 1.012
     - 1.171
     - 1.114
   * - SLB2, ``tcam_bit``
     - 1.107
     - 1.013
     - 1.210
     - 1.115

ML loses 0.32 fF per compare cell and 0.25 fF per bit. The Metal1 strap was worth about 0.3 fF
of it, not the 1 fF of the first estimate. What is left of the ML wiring in ``tcam_bit`` is
mostly the Metal3 line itself: 0.33 fF to VSS and the substrate, 0.30 fF to the word line 1.1 um
away, and 0.12 fF to each search line. The search lines lose 0.06 to 0.10 fF per bit. Their
largest terms are fixed by the frame, namely the Metal2 track over the substrate and the O1 and
O2B nets (0.29 fF, of which 0.13 fF lies in the storage cell).

The mid node shrinks from 0.080 um2 to 0.027 um2 of diffusion, because the 0.15 um data device
needs no width step and the gates sit at the minimum poly space.

Note that didcam/size/sizer.py still estimates the ML Metal1 as a strap from ``ML_CONTACT_X`` to its
mirror, now 1.96 um, and the search-line coupling onto ML as 0.10 fF per bit against 0.12 fF
here.

Hold SNM
--------

The butterfly bench (benches/butterfly.sp) forces O1 in one copy of the extracted cell and O1B in
another, with WL low and the data lines at VDD, and benches/butterfly_post.py finds the largest
square in each lobe by a direct search on the two curves. Signoff runs it on the extracted
``tcam_store`` at 1.08 V. The figures below are from ``signoff sim signoff/tcam.toml butterfly``
on the cells built from build/tcam_16x16/sizing.json (0.15 um latch devices).

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
   * - tt
     - 451.1
   * - ss_hot
     - 449.2
   * - ff_hot
     - 384.2

The limit is 200 mV, and ff at 125 C is the worst corner, as the pull-downs leak most there. The
other corners of signoff/tcam_full.toml have not been run on these cells.

The figure is held to a second, independent simulation: Seevinck's rotated-axes method
(E. Seevinck, F. List, J. Lohstroh, "Static-noise margin analysis of MOS SRAM cells", IEEE JSSC,
1987), with the latch loop opened in a deck written by didcam/measure/snm_check.py from the same device
list, one DC sweep along the rotated axis and the SNM taken as the largest diagonal of each lobe.
On the schematic netlist of the 0.15 um latch at 1.08 V the two methods gave:

.. list-table::
   :header-rows: 1

   * - corner
     - butterfly bench (mV)
     - rotated axes (mV)
   * - tt, 27 C
     - 451.11
     - 451.10
   * - ss, 125 C
     - 449.20
     - 449.19
   * - ff, 125 C
     - 384.23
     - 384.23

The test tests/measure/test_snm.py runs both at tt on the first-cut 0.30 um latch and holds them within
5 %. The schematic and extracted figures agree to the printed digit, because the extraction adds
capacitance only and the hold curves are DC.

Match line after a miss
-----------------------

benches/droop.sp puts 16 extracted compare cells on one ML with a fixed 2 fF for the periphery,
precharges ML through a testbench switch, leaves the mid nodes at 0 V and raises the search lines
with a 50 ps edge. It reads ML 1 ns later against VREF = 0.8 VDD. Signoff runs it as two project
rows, each at least 75 mV (the 45 mV offset limit plus 30 mV). The figures below are from
``signoff sim signoff/tcam.toml droop`` on the new cells, with those of the old cells (commit
de2128b) in brackets.

.. list-table::
   :header-rows: 1

   * - case
     - tt (mV)
     - ss_hot (mV)
     - ff_hot (mV)
   * - key 1 on stored 1, one mid node per bit
     - 365 (263)
     - 326 (236)
     - 378 (258)
   * - key (1,0) on stored X, two mid nodes per bit
     - 488 (321)
     - 435 (287)
     - 494 (294)

The margins grow although ML has less capacitance, because the mid node has a third of its old
diffusion. The search line's coupling onto ML (0.12 fF per bit of wiring and the search device's
gate overlap) outweighs the charge that the mid nodes take by far, so ML ends 110 to 125 mV above
its precharge level with one mid node per bit and 219 to 248 mV above it with two. With the old
cells the two nearly cancelled, and ML ended 23 mV and 81 mV above it at tt. Note that a search line that falls during evaluate, which the
current-race scheme would allow, couples ML down by the same charge. That case is not simulated.

Area
----

Signoff measures ``tcam_bit`` at 27.2 um2, the bounding box of the cell drawn alone. The tiling
pitch is 5.76 um x 4.34 um, or 25.0 um2; the rest is n-well that encloses the VDD tie by 0.24 um
past the cell edge, which the neighbouring row shares in an array. The kit's SRAM bit cell takes
2.81 um x 1.07 um, or 3.0 um2, in the kit's own arrays (read from its GDS by didcam/measure/peer.py and
printed by ``make peer``), so the TCAM bit is about 8.3 SRAM bits at the pitch.

The stretch row cell_area (18 um2) is missed, and the row stands in signoff/pending. Most of the
area is in the compare cell (5.76 um x 1.69 um for four devices) and in the latch pitch
(2.88 um), which is set by the Metal1 spacing between the storage-node straps and the
cross-coupling contacts. The compare cell's stacks now take 1.18 um of its height and 0.3 um of
its width each, so its height is set by the foot rail, the ML line and the VSS tie rather than
by the devices. Both are the first places to look when the area is taken up again.
