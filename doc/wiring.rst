Wiring of the bit array
=======================

The schematics of the arrays carry no wiring, and once the bits are tiled the wiring is most of the
match-line and search-line capacitance. We therefore tile the row cells first, extract them, keep
their wiring per bit in a committed record, and give the sizer and a wired variant of each array
that record. The array is re-timed on these wired lines next, before any periphery cell is drawn.

Row cells
---------

``didcam tile build/NAME/placement.json --row ROW`` reads the placement and nothing else about the
array, draws the leaf cells at the sizes of the sizing report that the placement names, and places
them as instances at the placement's origins and orientations (R0, or MX about the cell's top
edge). Every cell of the placement whose leaves are all drawn is written to build/gds/, so the same
command will write the arrays once their periphery cells exist. It reports the arrays as not drawn
today. ``make tiles`` writes the three row cells.

.. list-table::
   :header-rows: 1

   * - cell
     - placement
     - bits
     - size (um)
     - parasitics
   * - tcam_row16
     - build/tcam_16x16/placement.json
     - 16
     - 92.16 x 4.73
     - rc
   * - tcam_row8_8x8
     - build/tcam_8x8/placement.json
     - 8
     - 46.08 x 4.73
     - c
   * - tcam_row8_32x8
     - build/tcam_32x8/placement.json
     - 8
     - 46.08 x 4.73
     - c

Every port is labelled on metal in the top cell, on the pin shape of the first bit that carries
the net: ML and WL on Metal3, VDD, VSS and CFOOT on Metal1 at the west edge, and each column line on
Metal2 at the north edge of its own bit. The tiler takes every text and pin shape off the cells
below the top, so no label inside an instance can join the nets of two bits once the layout is
flattened. The leaf cells in the GDS carry the netlist's names (tcam_bit_16x16).

``signoff run signoff/tcam.toml`` takes the three cells through drc, lvs and pex, and the
current-ratio rows now run on their extracted netlists. Two planted faults are drawn by patches of
the tiler: ``ml_short`` joins the ML of each row to its VSS rail through a via stack west of the
row, and ``ml_open`` cuts the Metal3 ML between the two westmost bits. Both must fail lvs of
tcam_row16. In scratch runs of ``signoff run --only drc,lvs`` on patched copies, ml_short gave "the
ports VSS and ML are shorted" with drc clean, and ml_open left 14 of the 16 ML-side devices of
tcam_row8_8x8 off the ML port.

Wiring record
-------------

``make wiring`` runs ``signoff extract`` on the three row cells and writes didcam/data/wiring.json
(``python -m didcam.array.wiring record``). For each row it keeps the bit pitch and, for ML, WL, CFOOT and
each column line, the wiring per bit: a row line's total over its bits, a column line's mean over
its columns. Every capacitor of the extracted netlist that touches a line counts, with the pieces
of an rc net merged, and the part that couples to each other line is kept beside the total.
Device capacitance is not in it.

.. list-table:: Wiring per bit of tcam_row16 (fF)
   :header-rows: 1

   * - line
     - total
     - to VDD, VSS and CFOOT
     - to ML
     - to WL
     - to search lines
     - to data lines
     - to storage nodes
   * - ML
     - 1.167
     - 0.365
     -
     - 0.299
     - 0.242
     - 0.215
     - 0.046
   * - WL
     - 2.079
     - 1.045
     - 0.299
     -
     - 0.173
     - 0.279
     - 0.282
   * - SL1, SLB2
     - 1.012
     - 0.240
     - 0.121
     - 0.087
     - 0.007
     - 0.245
     - 0.312
   * - D1, D2B
     - 1.273
     - 0.135
     - 0.018
     - 0.027
     - 0.104
     - 0.643
     - 0.347
   * - D1B, D2
     - 1.217
     - 0.134
     - 0.090
     - 0.113
     - 0.141
     - 0.686
     - 0.053
   * - CFOOT
     - 0.729
     - 0.462
     - 0.051
     - 0.001
     - 0.083
     - 0.073
     - 0.059

The 8-bit rows give the same figures within 0.1 %, but D1 and D2B at 1.239 fF, because the end bits
of a row lack the neighbour whose data line couples to them. tests/array/test_wiring.py extracts the three
rows afresh in every CI run and fails when any line differs from the record by more than 5 %, or
when the record is missing or garbled. After a change of the bit cell's drawing the record is written
again with ``make wiring`` and committed with the change.

The sizer
---------

The sizer reads the record in place of its metal estimate: the ML wiring in C_ML, the larger search
line in C_SL, the foot, the search lines' coupling onto ML in the match-side margin, and the word
line and data line loads of their drivers (doc/sizer.rst). It takes the recorded row of the spec's
bits, or the longest row. With it the sizer's C_ML of tcam_16x16 is 32.7 fF at ss, 125 C, 1.08 V
(22.7 fF on the estimate) and its delay 1.26 ns (1.13 ns).

The sizer re-sizes the array on that wiring (doc/sizer.rst), and the design it chooses is built.

tests/measure/test_match_line_capacitance.py holds the sizer's C_ML of tcam_16x16 at tt to a second
simulation: ngspice on the extracted tcam_row16 with the sized precharge and sense cells on its ML,
every bit storing 0 under key 0, and the charge that ML takes from a 0.1 V step below VDD.

.. list-table:: C_ML of tcam_16x16 at tt, 27 C, 1.2 V (fF)
   :header-rows: 1

   * - part
     - ngspice on the extracted row
     - sizer
   * - wiring
     - 18.67
     - 18.68
   * - transistors of the row
     - 5.41
     - 10.58
   * - precharge and keeper
     - 1.98
     - 1.43
   * - comparator input
     - 1.25
     - 1.47
   * - total
     - 27.38
     - 32.15

The two totals lie 1.17 times apart, within the 1.2 allowed. Most of the difference is the sizer's
C_mid, which a small step on ML hardly moves, as doc/sizer.rst explains.

Wired variants
--------------

``didcam netlist ... --wired build/wired`` writes build/wired/NAME.spice beside each schematic, from
the same placement and sizing. It is the schematic with the record's wiring lumped per line as the
kit's ``cparasitic`` to VSS, which follows the corner's capacitance (cap_wcs at ss_hot and ss_cold,
cap_bcs at ff_hot). The coupling to other lines is counted as if they were at VSS. ML and WL carry
theirs inside the row cell, and each search and data line its words' worth in the array. The
replica ML carries its bits of ML and its run from the east end of the replica row to the RML pin of
tcam_ctrl, and the replica's search line its run from tcam_ctrl's RSL pin to its three stacks, each
at the per-um wiring of the line it stands for.

The replica row lies on the south edge, under the column drivers, with RPRE and then tcam_ctrl at its
east end and its three stacks in the three bits nearest tcam_ctrl (design review, row U4). The RML run
is therefore the width of RPRE, so the replica ML is as long as a word's ML to its sense amplifier,
and RSL crosses RPRE and the three stacks' bits. The RML figure exceeds a word's by the 2.88 um under
RPRE, which a word's ML crosses as well but which the row's own figure leaves out. The table gives
the runs of this placement, from the comments of build/wired/NAME.spice. The first wired runs below
were taken with the replica row north of the array, where it carried 28.9 fF on RML and 32.9 fF on
RSL on tcam_16x16. tests/array/test_place.py holds the replica ML to a word's length plus RPRE, and RSL to
one bit more than its stacks. The KEY and DIN inputs of every column now cross the replica row, and
they may change during evaluate; their coupling onto RML is small but is not in the wired variant.

.. list-table:: Replica runs as placed
   :header-rows: 1

   * - array
     - RML run (um)
     - RML (fF)
     - RSL run (um)
     - RSL (fF)
     - ML of a word (fF)
   * - tcam_8x8
     - 2.88
     - 9.9
     - 18.72
     - 4.4
     - 9.3
   * - tcam_16x16
     - 2.88
     - 19.3
     - 18.72
     - 4.4
     - 18.7
   * - tcam_32x8
     - 2.88
     - 9.9
     - 18.72
     - 4.4
     - 9.3

The variant is a design aid and is never signed off. ``make wired`` runs the search bench on each
wired array and the truth, wake-up and random-draw benches on the wired tcam_8x8 and tcam_16x16 (the
random draw on tcam_16x16 alone) at tt, ss_hot, ff_hot and ss_cold through ``signoff sim
signoff/wired.toml``, then the same benches on the plain schematics (``-D netlist=schematic``), and
``python -m didcam.measure.wired_summary`` writes build/wired/summary.rst and summary.json.

First wired runs
----------------

The figures of this section are from ``make wired`` on the netlists of commit 37cb2e5, the design
held at commit 938fa7f with its replica row north of the array, and the random draw from the same
``signoff sim`` on that commit. A failed run names the post script's
message. Margins are the least of each kind (mV), each row's schematic figure first.

.. list-table:: Search bench, schematic / wired
   :header-rows: 1

   * - array, corner
     - misses
     - delay (ns)
     - match margin
     - miss margin
     - key (1,0) margin
   * - tcam_16x16, tt
     - 0 / 0
     - 0.549 / 0.923
     - 112 / 264
     - 406 / 384
     - 128 / 261
   * - tcam_16x16, ss_hot
     - 0 / failed
     - 0.912 / none
     - 101 / none
     - 349 / none
     - 106 / none
   * - tcam_16x16, ff_hot
     - 0 / 0
     - 0.431 / 0.668
     - 126 / 277
     - 333 / 342
     - 68 / 249
   * - tcam_16x16, ss_cold
     - 0 / failed
     - 0.876 / none
     - 139 / none
     - 414 / none
     - 165 / none
   * - tcam_8x8, tt
     - 0 / 0
     - 0.513 / 0.709
     - 114 / 245
     - 606 / 486
     - 112 / 240
   * - tcam_8x8, ss_hot
     - 0 / failed
     - 0.847 / none
     - 113 / none
     - 520 / none
     - 100 / none
   * - tcam_8x8, ff_hot
     - 0 / 0
     - 0.404 / 0.524
     - 119 / 258
     - 541 / 437
     - 82 / 233
   * - tcam_8x8, ss_cold
     - 0 / failed
     - 0.809 / none
     - 139 / none
     - 579 / none
     - 138 / none
   * - tcam_32x8, tt
     - 0 / 0
     - 0.524 / 0.899
     - 115 / 265
     - 610 / 487
     - 110 / 243
   * - tcam_32x8, ss_hot
     - 0 / failed
     - 0.864 / none
     - 120 / none
     - 504 / none
     - 98 / none
   * - tcam_32x8, ff_hot
     - 0 / 0
     - 0.413 / 0.654
     - 120 / 265
     - 553 / 675
     - 82 / 238
   * - tcam_32x8, ss_cold
     - 0 / failed
     - 0.829 / none
     - 140 / none
     - 566 / none
     - 137 / none

At ss_hot and ss_cold every wired search fails. On tcam_16x16 and tcam_32x8 the comparator of word 0
does not decide in the first search, and on tcam_8x8 SAE does not rise in it, so the post script
stops before it can print a figure. At tt the wired tcam_16x16 takes 0.923 ns against the 1.0 ns
limit, 0.25 ns more than the review's 0.672 ns with wiring on the MLs and search lines alone. The
difference is the replica: its runs from the north edge add about 10 fF to RML and 33 fF to RSL, so
SAE comes late. For the same reason, and because the wired ML shares the droop and kickback with
about three times the capacitance, the match margins double on the wired lines.

.. list-table:: Truth, wake-up and random-draw benches, wrong answers schematic / wired
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ff_hot
     - ss_cold
   * - truth, tcam_8x8 (nine cases / patterns)
     - 0, 0 / 0, 0
     - 0, 0 / 6, 8
     - 0, 0 / 0, 0
     - 0, 0 / 5, 8
   * - truth, tcam_16x16 (nine cases / patterns)
     - 0, 0 / 0, 0
     - 0, 0 / 14, 32
     - 0, 0 / 0, 0
     - 0, 0 / 14, 32
   * - wake-up, tcam_8x8
     - 0 / 0
     - 0 / 2
     - 0 / 0
     - 0 / 0
   * - wake-up, tcam_16x16
     - 0 / 0
     - 0 / failed
     - 0 / 0
     - 0 / failed
   * - random draw, tcam_16x16 (of 96)
     - 0 / 0
     - 0 / 8
     - 0 / 0
     - 0 / 8

On the schematics every run holds at all four corners, ss_cold included. The wake-up margins on the
wired lines are 237 mV (match) and 403 mV (miss) at least where the run decides, and VREF stays
within 4.9 mV above k VDD. The random draw is the project's own (seed 16 of
didcam/stimulus/random_vectors.py), so its count differs from the review's draw (19 wrong of 96 at ss_hot
and 6 at ss_cold), but it fails at the same two corners. Every wired miss is listed under
didcam:wired in signoff/pending.

``make wired`` took 65.7 minutes of wall time and 296 core-minutes on 8 cores with six runs at a time,
and the eight random-draw runs another 30 core-minutes. truth_16x16 is most of it, about
1450 core-seconds a run on either netlist.

Cost of the extracted arrays
----------------------------

The ratio bench on the extracted tcam_row16 took 2.13 s per supply against 1.09 s on its schematic
(ff_hot, three ``signoff sim`` runs of each), and ngspice solved 3229 equations against 1735. A
precharge and two searches on tcam_row16 with its precharge and sense cells took 5.77 s on the
schematic, 6.22 s on a "c" extraction and 14.42 s on the "rc" one, and the resistance moved the
mismatched ML's fall to VREF by 0.4 ps where the wiring's capacitance moved it by 192 ps. The arrays
therefore take "c" and tcam_row16 keeps "rc". The README keeps the budget that follows, about 92 of
the 100 core-minutes once the arrays are extracted.

Re-timed design
---------------

The array was then re-sized and re-timed on the recorded wiring (doc/sizer.rst, doc/periphery.rst,
design review rows U1, U2, U4 and U5). CLK reaches the search enable through one gate, the replica
row lies on the south edge with three conducting stacks and a detector that drives SAE itself, the
precharge runs while SE is low, every gate of those paths is sized from its own load, and the sizer
takes VREF, the compare stack, the input pair and the precharge on the wired lines. The figures
below are from ``signoff sim signoff/wired.toml`` with the eight benches of ``make wired`` at the
four corners on the netlists of commit 5adca12 (the wired half of ``make wired``; the schematic
half is CI's at tt, ss_hot and ff_hot), read from the post scripts' output. The netlists were written
just before the wiring record was taken again for the 0.25 um compare devices of
tcam_row8_32x8, which moved tcam_8x8's data-line wiring by under 1 % and nothing else. A figure in
bold misses its row.

.. list-table:: Search bench on the wired arrays, re-timed design
   :header-rows: 1

   * - array, corner
     - misses
     - delay (ns)
     - slack (ns)
     - match margin (mV)
     - miss margin (mV)
     - key (1,0) margin (mV)
   * - tcam_8x8, tt
     - 0
     - 0.516
     - 0.159
     - 98
     - 125
     - 85
   * - tcam_8x8, ss_hot
     - 0
     - 0.880
     - **-0.407**
     - 98
     - 98
     - 77
   * - tcam_8x8, ff_hot
     - 0
     - 0.408
     - 0.336
     - 83
     - 105
     - **53**
   * - tcam_8x8, ss_cold
     - 0
     - 0.840
     - **-0.369**
     - 108
     - 112
     - 100
   * - tcam_16x16, tt
     - 0
     - 0.589
     - 0.071
     - 105
     - 83
     - 98
   * - tcam_16x16, ss_hot
     - 0
     - **1.019**
     - **-0.564**
     - 77
     - **53**
     - 82
   * - tcam_16x16, ff_hot
     - 0
     - 0.464
     - 0.256
     - 92
     - **61**
     - **57**
   * - tcam_16x16, ss_cold
     - 0
     - 0.984
     - **-0.527**
     - 98
     - **74**
     - 116
   * - tcam_32x8, tt
     - 0
     - 0.631
     - **0.036**
     - 106
     - 108
     - 101
   * - tcam_32x8, ss_hot
     - 0
     - **1.081**
     - **-0.608**
     - 110
     - **-0**
     - 109
   * - tcam_32x8, ff_hot
     - 0
     - 0.516
     - 0.228
     - 87
     - 90
     - **65**
   * - tcam_32x8, ss_cold
     - 0
     - **1.028**
     - **-0.552**
     - 130
     - **23**
     - 126

.. list-table:: Truth, wake-up and random-draw benches on the wired arrays, wrong answers
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - ff_hot
     - ss_cold
   * - truth, tcam_8x8 (nine cases, patterns)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - truth, tcam_16x16 (nine cases, patterns)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - wake-up, tcam_8x8
     - 0
     - 0
     - 0
     - 0
   * - wake-up, tcam_16x16
     - 0
     - 0
     - 0
     - 0
   * - random draw, tcam_16x16 (of 96)
     - 0
     - 0
     - 0
     - 0

Every answer is right at every corner on every wired array, and SAE rises in every search. The
search delay holds at 1.0 ns but on tcam_16x16 at ss_hot (1.019 ns) and tcam_32x8 at ss_hot and
ss_cold. The slack holds at tt and ff_hot on tcam_8x8 and tcam_16x16, while tcam_32x8 leaves 36 ps
at tt. At ss_hot and ss_cold MATCH settles 0.37 to 0.61 ns after CLK falls: an FO4 inverter takes
127 ps there (tests/cases/timing/fo4_record.json), and the path from CLK to MATCH is about twelve of
them, four to the search lines, about two for the replica ML, one for the detector and five in the
comparator and its latch. The hold of SE until SAE keeps every answer right at those corners. The
sizer predicts the slack of tcam_16x16 at ss, 125 C, 1.08 V as -0.564 ns and its delay as 0.982 ns,
against -0.564 ns and 1.019 ns here.

The miss margin of tcam_16x16 and tcam_32x8 and the key (1,0) margin at ff_hot fall short of 75 mV.
A later SAE would widen the miss margin at the cost of the slack, and a higher VREF at the cost of the
key (1,0) margin, so no design of the sizer's grid holds all three on these arrays. Each figure that
misses is listed under didcam:wired in signoff/pending.

Designs tried
-------------

The sizer takes VREF on the wired lines, and at VREF = 0.85 VDD the plain schematic of tcam_16x16,
whose MLs carry a third of the wired capacitance, gives a match margin of -73 mV and reads the
all-X word as a miss under key (1,0) at ff_hot. Designs with a lower VREF were built with VREF, the
replica's stacks and the detector held fixed (the sizer choosing the rest) and run through the
search bench at the corners named, on the wired tcam_16x16 and on its plain schematic at ff_hot.
These were scratch runs of benches/search.sp with more probes, on an earlier control block in which
PREB followed SEB, and their figures are not in CI.

.. list-table:: Designs tried on tcam_16x16
   :header-rows: 1

   * - stacks, detector pMOS / nMOS, VREF
     - pair, compare, precharge (um)
     - wired tt: slack (ns), miss margin (mV)
     - wired ss_hot
     - schematic ff_hot: match, miss, key (1,0) margins (mV)
   * - 2, 2, 0.72
     - 2.0 x 0.26, 0.20, 1.0
     - -0.082, 72
     - 4 wrong answers
     - not run
   * - 2, 3, 0.76
     - 2.0 x 0.26, 0.20, 1.0
     - -0.057, 103
     - 3 wrong answers
     - not run
   * - 2, 3, 0.76
     - 1.0 x 0.26, 0.20, 2.0
     - -0.015, 111
     - a MATCH that did not fall
     - 141, 69, 68
   * - 3, 1, 0.78
     - 2.0 x 0.26, 0.25, 1.5
     - 0.017, 29
     - right, miss margin 17 mV, 1.131 ns
     - 65, -3, 7
   * - 3, 1, 0.76
     - 1.0 x 0.26, 0.20, 2.0
     - 0.047, 18
     - right, miss margin 11 mV, 1.092 ns
     - 142, 26, 68
   * - 3, 2, 0.85 (the sizer's)
     - 2.0 x 0.26, 0.15, 1.0
     - 0.066, 80
     - right, miss margin 63 mV, 1.022 ns
     - -73, 43, -147 (key (1,0) read as a miss)

Two stacks give the wired ss_hot corner wrong answers, because SAE comes so late that the hold lets
the precharge start before the comparators decide, and they leave no slack at tt. Three stacks with a
VREF that the schematic holds leave the wired miss margin near zero. No VREF serves both netlists,
so the built design is the sizer's choice on the wired lines, and the schematic rows that it misses
are listed in signoff/pending until the arrays are extracted.

Still open
----------

- The slack at ss_hot and ss_cold, the delay of tcam_16x16 and tcam_32x8 at the slow corners, and the
  miss and key (1,0) margins listed under didcam:wired.
- The plain schematics that CI holds miss the match side at the VREF chosen on wired lines; the rows
  come back on the extracted arrays.
