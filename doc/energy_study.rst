Energy study
============

The row search_energy asks for at most 3.0 fJ per bit and search at tt, 1.2 V, on tcam_16x16:
768 fJ for one search of 16 words of 16 bits, with pseudo-random keys and every word but one
missing. The energy bench (benches/energy.sp, doc/benches.rst) measures it on the schematic of
the array, and the split-supply run of ``make energy-terms`` measures it block by block. This note
holds the term budget, the energy model held to the bench, and every attempt to reach the row,
each with its commit and the run that measured it.

Term budget
-----------

The budget below was written before the first change, from the block figures of the first
split-supply run (scratch run of 2026-12-23 on the netlist of commit de2128b, random keys). The
targets share out the 768 fJ of the row.

.. list-table::
   :header-rows: 1

   * - block
     - measured (fJ per search)
     - target (fJ per search)
     - means
   * - bit array, precharge and keepers
     - 270.1
     - 200
     - less C_ML: the comparator's input and the precharge drain, the drawn ML wiring
   * - search-line drivers
     - 401.0
     - 180
     - no pulse on a search line between searches
   * - input latches
     - 258.3
     - 60
     - clock the data and word-select latches in writes alone, smaller latches
   * - comparators
     - 300.1
     - 130
     - a comparator with gain ahead of its latch
   * - output latches
     - 59.6
     - 40
     - smaller SR latch
   * - control and clocks
     - 306.7
     - 110
     - a smaller SAE load with the comparator, smaller enable drivers
   * - replica row
     - 28.1
     - 20
     -
   * - VREF divider
     - 28.6
     - 28
     - 100 kOhm kept for the wake-up time
   * - write drivers
     - 0.4
     - 0
     - quiet in a search
   * - total
     - 1652.8 (6.456 fJ/bit)
     - 768 (3.0 fJ/bit)
     -

The pulse on the search lines was found in that run's waveforms. SE falls about 0.3 ns after CLK,
at the end of a deep chain (CLK, CKN, CKE, the SEN gate and the SE driver with its 49 gate loads),
while the key latches opened with CLK itself. Each changed key bit then raised its new search
line for about 250 ps while SE was still high, which discharged the matching word's ML as well.

Energy model against the bench
------------------------------

didcam.size.energy gives the energy of a search term by term, and the sizer uses it with first-cut
figures for the periphery. For the array as built, ``didcam size`` now evaluates the same terms
with the switched capacitance of the sized periphery (didcam/size/energy_budget.py): every net of the
placed periphery cells gets the gate and diffusion capacitance of the lookup at tt, and a count of
rising edges per search (the clock and enable nets one, a search line of each bit one, a changed
key bit's latch nodes one, the VREF side of each comparator one, and so on). The report gives the
terms with and without the ML and search-line wiring (build/tcam_16x16/sizing.md), and the one
without is held to the schematic. The model has a term for the input latches of KEY, DIN, WSEL and
WE, and the comparator's energy per decision is its switched capacitance, because the fitted
figure of ``python -m didcam.size.comparator`` is taken with ML 10 to 30 mV from VREF and was 1.5 to 1.6
times what a comparator draws in the array, where a missing ML lies far below VREF.

tests/measure/test_energy_terms.py holds every term to its block of the recorded split-supply run
(tests/cases/energy/split_record.json, written by ``make energy-terms``) and fails a term at 1.5
times its block or more, either way. The same test holds the sum of the blocks to the one-supply
bench of the same record. For the record of the built design (random keys, fJ per search):

.. list-table::
   :header-rows: 1

   * - term
     - block
     - model
     - bench
     - ratio
   * - match lines
     - array
     - 326.6
     - 262.6
     - 1.24
   * - search lines
     - search drivers
     - 212.1
     - 267.9
     - 0.79
   * - input latches
     - input latches
     - 118.7
     - 167.0
     - 0.71
   * - comparators
     - comparators
     - 150.2
     - 208.7
     - 0.72
   * - latches
     - output latches
     - 26.5
     - 29.1
     - 0.91
   * - clocks
     - control
     - 206.8
     - 239.1
     - 0.86
   * - replica
     - replica
     - 24.3
     - 28.0
     - 0.87
   * - vref divider
     - vref
     - 28.8
     - 28.6
     - 1.01

The bench's own figure agrees with the sum of the nine blocks to one part in a million (1231.32 fJ per search, 4.810 fJ/bit), and the write drivers
draw 0.37 fJ (leakage). The first-cut model had no input-latch term, took 80 fF for every
clock net (115 fJ against 307 fJ measured in the first run) and the comparator's fitted figure
(486.7 fJ against 300.1 fJ), so its clocks and comparators lay outside 1.5 times.

Attempts
--------

Each record gives the commit, the run that measured it and the rows that were run on it. The
energy runs are ``benches/energy.sp`` at tt with the lines that signoff puts ahead of a deck,
one ngspice thread each, on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - record
     - change
     - fJ/bit, random
     - fJ/bit, complement
     - rows run
   * - 0, netlist of de2128b
     - none
     - 6.456
     - 7.198
     - the CI of de2128b
   * - 1a, not committed
     - key latches open once SE has fallen; data and word-select latches on a write clock
       WCK = CLK or not WE, made by a NAND and two inverters in tcam_ctrl
     - 5.895
     - 6.205
     - truth at ss_hot: 6 misses and 7 pattern misses. WCK rose four gates after CLK, so the
       write latches still took DIN and WSEL of the next cycle. Withdrawn.
   * - 1, commit 84d47e3
     - key latches open once SE has fallen (pMOS pass gate in series on CLK and SE); data and
       word-select latches open only while CLK is low in a write cycle (WOPEN, WCLOSE and WEN from
       tcam_ctrl, the pMOS pass gate in series on CLK and WEN, so each closes on the rising edge as
       fast as before); the word-line drivers take the WE latch of tcam_ctrl instead of one each
     - 6.012
     - 6.361
     - search at tt, ss_hot and ff_hot: 0 misses, 0.889 ns at ss_hot, key (1,0) margin 74.4 mV at
       ff_hot; truth at tt and ss_hot: 0 and 0
   * - 2, commit f2c4add
     - every input latch at the smallest widths (pass gates 0.15 um, output inverter
       0.15/0.3 um), and the key-latch clock gate at 0.15/0.3 um (5.785 fJ/bit with the latches
       alone)
     - 5.600
     - 5.837
     - search at ss_hot: 0 misses, 0.889 ns; truth at tt and ss_hot: 0 and 0
   * - 3, commit d146cec
     - the double-tail comparator of doc/comparator.rst in ml_sense, with the sizer's refitted
       model
     - 4.810
     - 5.064
     - the run of ``.ci/run`` at commit 379e651 (every row of the CI at its corners, and 4.80984
       fJ/bit from the energy bench there): sense_offset met at 39.7 mV (48.3 before) and
       sense_offset_worst at 38.1 mV; search_delay 0.912 ns at ss_hot; every miss count 0; sense
       margins at least 101 mV (match) and 333 mV (miss); sense_margin_key10 67.5 mV at ff_hot,
       missed as before (74.4 mV at record 1, 63.6 mV at record 0). The fit moved k from 0.71 to
       0.72.

Sensing scheme
--------------

The schemes were measured on the bench, not chosen from the model. Foot sharing was built in a
scratch netlist from the netlist of record 2 before its key-latch clock change (5.785 fJ/bit):
each row's CFOOT on its own node, discharged during precharge by a 0.3 um nMOS from an inverter on
PREB, with a 1.0 x 1.0 um pMOS to VDD as the foot capacitance. It gave 5.618 fJ/bit (random) and
5.844 (complement), 0.17 fJ/bit less, but the search bench at tt left a miss margin of 122 mV
against 448 mV, and the margin falls further at ss_hot and 1.08 V. The gain is small because the ML
swing is only part of the array's term: a missing ML also falls about 0.25 V below ground as the
search lines fall and inject their channel charge, and the foot's reset inverter and switch add a
clocked net per row. The current race was not built: its source must exceed one stack's current
(doc/sizer.rst), so it misses every sense margin. Full swing is kept.

Other periphery terms
---------------------

- VREF divider: 28.6 fJ per search at 100 kOhm, and the wake-up time is 1110 ns. At 200 kOhm it
  would be 14.4 fJ and 2220 ns, and at 400 kOhm 7.2 fJ and 4430 ns (periphery.wake_up_ns, 5 mV
  at 1.32 V with rhigh at res_wcs), with the offset bench's source resistance doubled each time.
  The divider is kept at 100 kOhm: it is 2 % of the total.
- Clock nets: the control block took 306.7 fJ in record 0 and 239.1 fJ in record 3. SAE is the
  largest net, then SE (32 NAND inputs of the search-line drivers, 16 key-latch clock gates and 32
  series pass devices) and PREB (17 precharge gates).
- Output latches: 59.6 fJ in record 0, 29.1 fJ in record 3.
- C_ML and C_SL: tcam_store and tcam_compare are now drawn by generators that take their sizes from
  the sizing report (doc/bitcell.rst). The redrawn compare cell has no Metal1 strap on ML; the
  extracted ML wiring of the bit fell from 1.42 to 1.18 fF and the search-line wiring from 1.07 to
  1.01 fF. The energy bench runs on the schematic, which has no wiring, so this shows only once the
  array is tiled and extracted. The 1.18 fF per bit of ML wiring is then about 19 fF on each ML,
more than the schematic's ML itself.

Why 3.0 fJ/bit is out of reach
------------------------------

After record 3 the array draws 1231.3 fJ per search against 768. The bit array and the search
lines alone take 530.6 fJ: 15 missing MLs of about 10 fF on the schematic, each recharged from
about 0.25 V below ground, and 16 search lines with their drivers. That leaves the periphery
(comparators, control, input and output latches, replica and divider) 700.7 fJ against a
remainder of 237 fJ. The model accounts for every block within 1.5 times from the capacitance of
its sized gates, so the energy is that of the gates the periphery needs, most of them at the
smallest widths or sized for a fanout of four, and not of a fault. The cost per bit falls with the
array's size, because the clocks, control and divider are shared: the sizer's prediction for
tcam_64x32 with foot sharing is 2.81 fJ/bit. For 16 words of 16 bits, three recorded attempts and
this analysis leave the row missed at 4.810 fJ/bit; it stays in signoff/pending with that figure.
An out_of_reach entry for the row belongs to the locked specification table and is not written
in the project.

Predictions of the sizer
------------------------

The sizer ranks its schemes with didcam.size.energy and the first-cut periphery figures it reports as
assumed (build/NAME/sizing.md), with the comparator's fitted energy per decision. The figures are
from ``make sizing`` at commit d146cec (tt, 27 C, 1.2 V, fJ/bit, each scheme at its own sizes):

.. list-table::
   :header-rows: 1

   * - array
     - full swing
     - foot sharing
     - current race
   * - tcam_8x8
     - 10.50
     - 9.20
     - 11.04
   * - tcam_16x16
     - 5.46
     - 4.34
     - 5.92
   * - tcam_32x8
     - 7.12
     - 5.85
     - 7.40
   * - tcam_64x32
     - 3.71
     - 2.59
     - 4.05

The 16x16 terms (fJ per search):

.. list-table::
   :header-rows: 1

   * - term
     - full swing
     - foot sharing
     - current race
   * - match lines
     - 477.9
     - 179.0
     - 44.5
   * - search lines
     - 221.4
     - 221.4
     - 110.7
   * - input latches
     - 144.0
     - 144.0
     - 144.0
   * - comparators
     - 314.1
     - 314.1
     - 295.8
   * - output latches
     - 64.5
     - 64.5
     - 64.5
   * - clock nets
     - 115.2
     - 115.2
     - 115.2
   * - replica row
     - 31.9
     - 31.9
     - 44.5
   * - foot switches
     - 0
     - 11.5
     - 0
   * - VREF divider
     - 28.8
     - 28.8
     - 28.8
   * - race current
     - 0
     - 0
     - 666.9
   * - total
     - 1397.8
     - 1110.4
     - 1514.9

These carry the wired C_ML of the sizer and the first-cut clock and latch figures, so they are
not the array as built: the report's section on the cells as built gives the terms of the
switched-capacitance model above for the built full-swing array. No scheme is preferred in the
reports, because every scheme of every spec keeps a predicted offset or delay above its limit
(doc/sizer.rst). The foot-sharing prediction of 1.1 fJ/bit less on tcam_16x16 assumes the Metal1
foot rail of the drawn cell as its capacitance and a missing ML that stops at the shared level;
the measured scheme above gave 0.17 fJ/bit.
