Bit cell
========

A bit is the storage cell ``tcam_store`` above the compare cell ``tcam_compare``. The storage
cell holds two 6T latches side by side (O1 to the west, O2 to the east) on one word line, and
the compare cell holds the two series pairs that discharge ML. Both are drawn in klayout.db by
the generators in didcam/cells/, which also write the schematics, and ``make`` builds them into
build/gds/ and build/schematic/.

Floorplan
---------

The bit is 5.76 um wide and 4.34 um tall. Rows are mirrored in pairs so that two rows share the
VDD rail and its n-well tie. The VSS rail with its substrate tie sits between the storage and
compare halves of each bit, and both halves draw it, so each cell can be signed off alone.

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
one pMOS diffusion, with the cross-coupling on two Metal1 tracks between them. The word line
runs in poly under each latch and reaches Metal3 through one via stack per latch.

The compare cell has one diffusion per stack: the CFOOT contact, the data gate, the uncontacted
mid node, the search gate and the ML contact. The two ML contacts are joined on Metal1 and taken
to the Metal3 match line through one via stack.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - W / L (um)
     - reason
   * - latch pull-down
     - 0.30 / 0.13
     - hold SNM with the pull-up below
   * - latch access
     - 0.30 / 0.13
     - there is no read port, so the access device needs no ratio to the pull-down and is sized
       for write
   * - latch pull-up
     - 0.15 / 0.13
     - weak pull-up for write margin and low leakage
   * - compare search device (SL1, SLB2)
     - 0.15 / 0.13
     - minimum, to keep ML and search-line capacitance low
   * - compare data device (O1, O2B)
     - 0.30 / 0.13
     - more stack current, loading only the latch node

These are the first-cut sizes. The sizer will set them from the gm/ID lookup, and where it
differs, the next layout change follows the sizing report.

Note that the data device costs mid-node capacitance in this kit. The layout rules require any
diffusion edge that faces a gate to be at least 0.23 um from it (Act.c in the SG13G2 layout rules,
section Activ), so the step from the 0.30 um data device to the 0.15 um search device cannot sit
in a minimum 0.18 um gap. The mid node is therefore 0.30 um long, about twice the diffusion area
of a straight 0.15 um stack. A data device of 0.15 um would give the smallest mid node and the
smallest droop after a miss, at the cost of stack current. The sizer decides this trade.

Hold SNM
--------

The butterfly bench (benches/butterfly.sp) forces O1 in one copy of the extracted cell and O1B in
another, with WL low and the data lines at VDD, and benches/butterfly_post.py finds the largest
square in each lobe by a direct search on the two curves. Signoff runs it on the extracted
``tcam_store`` at 1.08 V. The figures below are from ``signoff run signoff/tcam_full.toml`` on the
cells of commit d1984df (the CI corners are the first three).

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
   * - tt
     - 449.0
   * - ss_hot
     - 442.1
   * - ff_hot
     - 389.9
   * - ss_cold
     - 487.2
   * - ff_cold
     - 441.3
   * - sf_low
     - 447.2
   * - fs_low
     - 435.7
   * - ff_hot_low
     - 389.9
   * - ss_cold_bcs
     - 487.2
   * - ff_hot_wcs
     - 389.9

The limit is 200 mV, and ff at 125 C is the worst corner, as the pull-downs leak most there.

The figure is held once to a second, independent simulation: Seevinck's rotated-axes method
(E. Seevinck, F. List, J. Lohstroh, "Static-noise margin analysis of MOS SRAM cells", IEEE JSSC,
1987), with the latch loop opened in a deck written by didcam/snm_check.py from the same device
list, one DC sweep along the rotated axis and the SNM taken as the largest diagonal of each lobe.
On the schematic netlist at 1.08 V the two methods gave:

.. list-table::
   :header-rows: 1

   * - corner
     - butterfly bench (mV)
     - rotated axes (mV)
   * - tt, 27 C
     - 449.01
     - 449.00
   * - ss, 125 C
     - 442.05
     - 442.04
   * - ff, 125 C
     - 389.87
     - 389.87

The test tests/test_snm.py runs both at tt and holds them within 5 %. The schematic and extracted
figures agree to the printed digit, because the extraction adds capacitance only and the hold
curves are DC.

Match line after a miss
-----------------------

benches/droop.sp puts 16 extracted compare cells on one ML with a fixed 2 fF for the periphery,
precharges ML through a testbench switch, leaves the mid nodes at 0 V and raises the search lines
with a 50 ps edge. It reads ML 1 ns later against VREF = 0.8 VDD. Signoff runs it as two project
rows, each at least 75 mV (the 45 mV offset limit plus 30 mV). The figures below are from
``signoff run signoff/tcam.toml`` with the cells of commit d1984df.

.. list-table::
   :header-rows: 1

   * - case
     - tt (mV)
     - ss_hot (mV)
     - ff_hot (mV)
   * - key 1 on stored 1, one mid node per bit
     - 263
     - 236
     - 258
   * - key (1,0) on stored X, two mid nodes per bit
     - 321
     - 287
     - 294

The margins are larger than the first-cut budget promises, because the Metal3 match line crosses
the Metal2 search lines in every bit. As a search line rises it couples 0.10 to 0.15 fF per bit
onto ML, which nearly cancels the charge taken by the mid nodes. A charge balance per bit
(C_mid about 0.34 fF, C_ML about 26 fF for 16 bits and the load) gives a sharing term of 106 mV
and a coupling term of 130 mV at tt against 102 mV and 125 mV simulated, so a net of -23 mV
against -23.2 mV. At ff_hot the two terms are 153 mV and 142 mV and the small net (14 mV against
5.8 mV) does not agree to better than a factor of 2.3. On the schematic netlist, which has no
wiring, the key (1,0) margin with the same total load is 2 mV at ff_hot, so the rows fail if a
layout change shields ML from the search lines. Note that the coupling works the other way for a
search line that falls during evaluate, which the current-race scheme would allow.

The same extraction shows that 16 compare cells hold 24 fF of ML capacitance on their own (about
1.5 fF per bit, 1.2 fF of it wiring), against 15 fF for the whole line in the first-cut budget.
The wiring is the Metal1 strap that joins the two ML contacts across 2.9 um of the cell and the
Metal3 line over the search and data tracks, and it has not been split between them. This costs search energy directly, and a compare cell
with one shared ML contact is the first change to weigh when the energy study starts.

Area
----

Signoff measures ``tcam_bit`` at 27.2 um2, the bounding box of the cell drawn alone. The tiling
pitch is 5.76 um x 4.34 um, or 25.0 um2; the rest is n-well that encloses the VDD tie by 0.24 um
past the cell edge, which the neighbouring row shares in an array. The kit's SRAM bit cell takes
2.81 um x 1.07 um, or 3.0 um2, in the kit's own arrays (read from its GDS by didcam/peer.py and
printed by ``make peer``), so the TCAM bit is about 8.3 SRAM bits at the pitch.

The stretch row cell_area (18 um2) is missed, and the row stands in signoff/pending. Most of the
area is in the compare cell (5.76 um x 1.69 um for four devices), whose gate contacts, foot rail
and match-line via stack are stacked vertically below the diffusion, and in the latch pitch
(2.88 um), which is set by the Metal1 spacing between the storage-node straps and the
cross-coupling contacts. Both are the first places to look when the area is taken up again.
