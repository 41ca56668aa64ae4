Array, periphery and the search bench
=====================================

An array is a placement, a set of sized leaf cells and a netlist written from the two. This note
describes the periphery cells as built for the full-swing scheme of the first cut, how the array
is placed and netlisted, and what the search bench measured on the schematic of tcam_16x16. No
periphery cell is drawn yet, and the arrays are not tiled.

Cycle
-----

While CLK is low the match lines are precharged to VDD, the search lines are low and the
comparators are reset. KEY, WE, WSEL and DIN pass through latches that are transparent while CLK
is low and close when CLK rises, so the user's flip-flops may change them right after the edge.
The key latches open only once SE has fallen after CLK, and the DIN and WSEL latches only in a
write cycle, so neither changes a search line or draws clock energy in a search.
In a search cycle the search lines rise two gate delays after the precharge is released, a
mismatching ML discharges, and the replica ML times SAE. CLK reaches the search path through one
gate (SEN), since EN and the latched WE settle while CLK is low. In a write cycle the word line of the
selected word is high while CLK is high, the data lines carry the latched DIN and the search lines
stay low. MATCH holds from one decision to the next.

.. list-table::
   :header-rows: 1

   * - signal
     - from
     - function
   * - PREB
     - tcam_ctrl
     - precharge pMOS gates, low to precharge; the inverse of SEB, so it rises two gates ahead of
       the search lines and falls a gate after SEB rises
   * - SE
     - tcam_ctrl
     - search enable to every sl_driver; high from CLK rising in a search cycle (EN high, no write
       latched) until CLK falls, or until SAE rises where that is later
   * - RSL, RML
     - tcam_ctrl, replica row
     - replica search line and replica match line
   * - SAE
     - tcam_ctrl
     - sense enable of every ml_sense, driven by the replica detector itself; rises as the replica
       ML falls through the detector's threshold, falls once the precharge takes the replica back up
   * - VREF
     - tcam_ctrl
     - k VDD from the rhigh divider, switched off by EN

Holding SE until SAE has risen keeps the lines up and the precharge off until every comparator has
fired, whatever the clock does. A search must still decide before CLK falls (architecture, section
Cycle), and the search bench prints the slack from the last MATCH settling to the falling edge. At
ss_hot and ss_cold the wired arrays decide after the falling edge (doc/wiring.rst), and the hold
keeps them right: the precharge starts a gate after SEB rises and lasts until the next search,
however late SE falls. PREB follows SEB, so the precharge begins about two gates before the search
lines are down, and the stacks that still conduct draw current through it: the energy bench found
the match lines taking 501 fJ per search against the model's 341 fJ (make energy-terms). Two ways of
waiting for the lines were tried on the wired arrays (scratch runs of the search bench and of
``signoff sim signoff/wired.toml``). A NOR of SE and RSL lets PREB rise only as the search lines
rise, and the wired tcam_16x16 lost 25 ps of slack at tt and 13 mV of its key (1,0) margin at
ff_hot. A NAND of SEB and the inverted RSL keeps the early rise, but its start of the precharge came
late enough that the sizer widened the precharge to 3 um on tcam_16x16, and SAE then failed to rise
in the second search at ss_hot and ss_cold on tcam_16x16 and tcam_32x8. SAE falls only when the
precharge has lifted the replica, so the comparators keep their decision into the low phase and
reset before the next evaluate.

Cells
-----

Every cell is a generator in didcam/cells/ with a size table (``device_sizes``) and a schematic
that looks every W and L up by device name in that table. The sizing report carries both the
parameters and the table of every cell (section ``leaf_cells``), and the netlister passes the table
to the generator.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - contents
   * - ml_precharge
     - ML PREB VDD VSS
     - precharge pMOS (0.8 / 0.13 um), feedback keeper (0.15 / 1.0 um) gated by an inverter of ML
   * - ml_sense
     - ML VREF SAE MATCH VDD VSS
     - comparator and SR latch of doc/comparator.rst, with the pair the sizer chose
       (1.0 / 0.26 um in two fingers for tcam_16x16)
   * - sl_driver
     - KEY1 KEY2 CLK SE SL1 SLB2 VDD VSS
     - two key latches, transparent while CLK and SE are both low (KOPEN = CLK nor SE); SL1 = SE and
       KEY1, SLB2 = SE and not KEY2
   * - dl_driver
     - DIN1 DIN2 CLK WOPEN WCLOSE WEN D1 D1B D2 D2B VDD VSS
     - two data latches, transparent while WOPEN is high, and four line drivers
   * - wl_driver
     - WSEL WEL CLK WOPEN WCLOSE WEN WL VDD VSS
     - a word-select latch, transparent while WOPEN is high; WL = CLK and WEL and WSEL, with CLK
       straight from the pin so that the word line falls before the data latches open
   * - tcam_ctrl
     - EN CLK WE RML RSL PREB SE SAE WEL WOPEN WCLOSE WEN VREF VDD VSS
     - WE latch (its output WEL goes to every word-line driver), the write-latch clock (WEN = not WE,
       WOPEN = CLK nor WEN, WCLOSE = not WOPEN), the search permit ENW = EN and not WEL, SEB = not
       (CLK and ENW or SE and not SAE) (an AOI22) with its SE driver and the PREB driver beside it,
       replica search-line driver, replica detector that drives SAE, VREF divider and decoupling

Each input latch is a pass gate with a clocked feedback inverter, behind an input inverter that
delays the data past the closing edge. The WE latch is clocked by CLK alone. In the key, data and
word-select latches the pMOS half of the pass gate is two devices in series, gated by CLK and by
SE (key) or WEN (data and word select), so each closes on the rising edge with no gate delay, as a
latch clocked by CLK alone does, while its nMOS half and feedback take KOPEN or WOPEN one gate
later. A first version clocked the data and word-select latches by a gated clock four gates behind
CLK, and the truth bench at ss_hot found them taking DIN and WSEL of the next cycle
(doc/energy_study.rst). The output drivers are sized for a fanout of four from the
load that each line carries at the typical corner (didcam/size/periphery.py). For tcam_16x16 the loads
are 9.6 fF on a search line, 24.1 fF on a word line, 7.3 fF on a data line, 25.2 fF on PREB and
63.4 fF on SAE (``loads_ff`` in build/tcam_16x16/sizing.json).

The replica row lies on the south edge under the bit columns, with RPRE and tcam_ctrl at its east
end, so its ML is as long as a word's (design review, row U4). It has the compare cells of a word on
its own ML, with stack A of the three eastmost bits gated by RSL and O1 tied high, and the others
off. The detector is one inverter, its pMOS twice its nMOS, sized for SAE at a fanout of six so that
its gate is a small part of the replica ML, and it drives SAE itself. Three conducting stacks take
the replica ML to its threshold, near VDD/2, when a one-bit-mismatch ML is about VDD/6 down, and the
detector's own delay on that slow ramp brings SAE at about VDD/4, where the sizer's VREF (0.82, 0.85
and 0.82 VDD for tcam_8x8, tcam_16x16 and tcam_32x8) leaves the mismatch side its margin. The
first cut had two stacks, a north replica row and two SAE buffers behind the detector, and on the
wired lines it fired after CLK fell at ss_hot (doc/wiring.rst). Two detectors that trip near VREF with one conducting stack were tried first
on tcam_8x8. A skewed inverter (nMOS 0.15 / 1.0 um, pMOS 1.0 / 0.13 um) switched only once the
replica ML was near 0.4 V at ss, 125 C, because its pMOS stays off until ML is a threshold below
VDD. A differential amplifier against VREF switched 160 ps after the crossing and draws current
through the whole evaluate phase.

VREF is taken from two rhigh resistors of 0.5 um width, 100 kOhm end to end, with an nMOS switch of
2 um on EN at the bottom. Their lengths (4.73 and 26.35 um for k = 0.85) come from a line through
three ngspice operating points, R = 3238 ohm/um x L - 320 ohm, and tests/size/test_periphery.py holds the
ratio to ngspice within 0.5 % at k = 0.70, 0.72 and 0.80. The decoupling is eight nMOS capacitors of
10 x 10 um, 9.9 pF in all, against the 10 pF that the comparator fit assumed. Their gate leakage,
78 nA each at ff, 125 C in an ngspice operating point of one device, lowers VREF by about 12 mV
through the divider's 20 kOhm there, and the search bench reads VREF at 0.713 to 0.719 VDD over the
three CI corners.

While EN is low the switch is open and VREF sits at VDD. After EN rises the first search must wait
for the wake-up time that tcam_ctrl states in the sizing report (parameter ``wake_up_ns``), the time
for VREF to settle within 5 mV of k VDD at 1.32 V with the divider at its res_wcs resistance. CLK may
stay in precharge until then. The datasheet, the Verilog model and the Liberty files will carry it.

.. list-table::
   :header-rows: 1

   * - array
     - wake-up time
   * - tcam_8x8
     - 740 ns
   * - tcam_16x16
     - 610 ns
   * - tcam_32x8
     - 930 ns

The wake-up bench (doc/benches.rst) searches at exactly that time from a settled standby.

Placement and netlist
---------------------

``didcam place`` writes build/NAME/placement.json: the frame of every leaf cell (size and pin
centres, taken from the drawn cells or from the frame that each generator states), the row cell
``tcam_rowB_NAME`` with its bits, and the array with every row, the per-word periphery (wl_driver
to the west, ml_precharge and ml_sense to the east), the per-column periphery (sl_driver and
dl_driver to the south), the replica row on the south edge under the columns, and RPRE and
tcam_ctrl east of it in the south-east corner. Bit 0
is the west column. Odd rows are mirrored onto the shared VDD rail. Every net of a pin is checked:
a pin left open, a pin given twice, a net that reaches one pin only or a port that reaches none is
refused with one message, and nothing is written.

``didcam netlist`` reads the placement and the sizing report and nothing else. Every sized cell of
an array is named for that array (``tcam_compare_16x16``), so that one name stands for one set of
devices across a sign-off run, and the drawn tcam_store and tcam_compare keep their drawn sizes.
For tcam_16x16 it also writes the row alone as ``tcam_row16`` and each periphery cell under its
plain name, for sign-off. ``didcam compile SPEC`` sizes, places and netlists in one command, and
``make netlists`` does the same for tcam_8x8, tcam_16x16 and tcam_32x8.

The supplies come first in the port lists of the row and the array. ngspice-45 reads a subcircuit
port or an instance node past the 99th as a parameter where it has a parameter's name, and since the
corners define vdd, a VDD port at the end of the 101 ports of tcam_16x16 was left open without a
warning. ``didcam check-sizes`` then holds every device of every netlist to the sizing report
within 1 % (``make check-sizes``).

Search bench
------------

benches/search.sp runs tcam_16x16 from stored contents preloaded with ``.ic`` (written by
didcam/stimulus/ into build/tcam_16x16/search.inc) through four searches, with CLK rising at 1, 3, 5 and
7 ns and KEY changing 0.1 ns after each rising edge. benches/search_post.py reads the waveforms and
prints the figures (didcam/measure/search_measure.py).

.. list-table::
   :header-rows: 1

   * - search
     - key in bits 0 and 15
     - key in bits 1 to 14
   * - 0
     - (1,0)
     - (1,0)
   * - 1
     - X
     - 1010...
   * - 2
     - 0
     - 0101...
   * - 3
     - 1
     - 1010...

Words 0 to 2 store 0, 1 and X in bit 0 and X elsewhere, and words 3 to 5 do the same in bit 15, so
the nine (stored, key) pairs of both bits are searched with no other bit in the way. Word 6 stores
the key of search 2 in every bit, misses in searches 0 and 1 and matches in search 2 with the mid
nodes of all its bits at 0 V (the match-after-miss word). Word 7 is all X with every mid node at
0 V and is searched with key (1,0) in every column (case S4). The other words are fixed
pseudo-random contents. Every MATCH is read just before the next rising edge and compared with the
equation.

- ``misses``: wrong MATCH values, the key (1,0) word aside; ``key10_misses`` counts that one.
- ``delay_ns``: search-line edge (50 %) to MATCH (50 %), with MATCH unloaded, the slowest one-bit
  mismatch in bit 0 that takes MATCH from high to low (stack A and stack B both occur).
- ``match_margin_mv``, ``miss_margin_mv``, ``key10_margin_mv``: the least ML - VREF (or VREF - ML)
  from SAE rising until the comparator's output crosses VDD/2, over every word that matches after
  a miss, every one-bit miss after a match, and the key (1,0) word.
- ``slack_ns``: the falling CLK edge (VDD/2) less the time every word has settled, the later of
  its comparator's decision and MATCH's last crossing of VDD/2 in the cycle, least over the searches.
  A search that decides after CLK falls gives a negative slack. The project rows search_slack,
  search_slack_8x8 and search_slack_32x8 ask for at least 50 ps, one clock slew of the bench.
- ``core_s``: seconds of the run's one ngspice thread.

Results on the schematic, from ``signoff run signoff/tcam.toml`` in the run of ``.ci/run`` at commit
fc294bf (8 cores, so the seconds include waiting on shared cores):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_hot
     - row
   * - misses
     - 0
     - 0
     - 0
     - ternary_search, at most 0
   * - delay (ns)
     - 0.521
     - 0.879
     - 0.386
     - search_delay, at most 1.0
   * - match margin (mV)
     - 108
     - 127
     - 123
     - sense_margin_match, at least 75
   * - miss margin (mV)
     - 524
     - 419
     - 465
     - sense_margin_miss, at least 75
   * - key (1,0) misses
     - 0
     - 0
     - 0
     - search_key10, at most 0
   * - key (1,0) margin (mV)
     - 135
     - 112
     - 64
     - sense_margin_key10, at least 75 (missed)
   * - core seconds
     - 206
     - 166
     - 141
     -

The miss margin is far larger than it needs to be, so SAE could fire earlier and shorten the delay.
The match margin is what the droop and the kickback leave. The comparator draws charge from ML as
it decides, and in an ngspice run of one ml_sense on a floating 25 fF ML at tt, the 2 x 0.26 um
pair of the fit took ML down by 190 mV. The fit's 1.8 fC for the 1.0 x 0.13 um pair comes to about
70 mV on the same ML.

The deck runs ``tran 20p`` with ngspice's KLU solver. In a run of this bench at ff_hot on an
earlier version of the array, the default solver took 1327 s, most of it in the operating point,
and KLU took 103 s with every probe within 10 nV of the other run.

Still open
----------

- The layouts of every periphery cell, the tiler and the extracted array.
- The energy bench (the truth, ratio, leakage and wake-up benches are in doc/benches.rst).
- The key (1,0) margin at ff_hot, 64 mV against 75, and the comparator's offset, 48.3 mV against 45
  at 3 sigma on the schematic (signoff/pending).
