Benches of the arrays and the prediction check
==============================================

Every bench here is a plain ngspice deck in benches/, run by ``signoff run signoff/tcam.toml`` at
tt, ss_hot and ff_hot on the schematics until the arrays are tiled. The per-size stimulus is
written by didcam/stimulus/ beside the placement (build/NAME/*.inc and *.json), which ``didcam
netlist`` and ``didcam compile`` call after the netlister, and each deck
prints its figures as ``name = value``, with ``core_s`` from ngspice's own count of its thread's
seconds. The search bench itself is described in doc/periphery.rst. The figures below are from the
run of ``.ci/run`` at commit c17f067 unless a paragraph names a scratch run.

Truth bench
-----------

benches/truth.sp writes every stored value of tcam_8x8 through ``dl_driver`` and ``wl_driver``
and then searches, 48 cycles of 2 ns. WE, WSEL, DIN and KEY change 0.1 ns after each rising CLK
edge. Every cell starts (by ``.ic``) at the complement of its first value, (1,0) under an X, so
every first write must flip both latches of the cell.

- Nine cases (``misses``, row ``truth_table_8x8``): the words and keys of the search plan without
  its key (1,0). Words 0 to 2 hold 0, 1 and X in bit 0, words 3 to 5 the same in bit 7, and keys X,
  0 and 1 are searched in both bits.
- Patterns (``pattern_misses``, row ``write_search_pattern``): all 0, all 1, all X and the
  checkerboard, each written into all eight words and searched. After a uniform pattern one key is
  searched, the one that tells apart the most failed writes of a word or of a single cell
  (``truth_vectors.telling_key``). The checkerboard is searched with the patterns of words 0 and 1.

Every MATCH of every search is compared with the equation, and both figures were 0 at tt, ss_hot
and ff_hot. Writes go to the words in turn, so the
DIN of each write reaches the data latches as the word line of the previous write falls. In
scratch runs that probed the storage nodes, every cell held its written value at the end of each
cycle at the three corners. The new data crossed VDD/2 17.8 ps (ff_hot) to 41.7 ps (ss_hot) after
the old word line did, and moved a just-written node by 12.7 mV at most.

Note that a cell left at X by a failed write matches every key, so only a search that should miss
in exactly that bit can show it. The pattern keys cover a failed write of a whole word and most
single cells, not every one.

Current ratio
-------------

benches/ratio.sp holds the ML of two ``tcam_row16`` rows at VDD in an operating point. Every bit
of both rows stores 0 with key 0, which leaves one device off in each stack. In an ngspice run of
each matched state of the row at ff_hot, 1.32 V, this was the leakiest: 4.26 nA per cell, against
4.09 nA for X with key (1,0), 2.90 nA for 0 with key X and 1.38 nA for X with key X (1 with key 1
gives the same as 0 with key 0). The first row has key 1 in bit 0, so one stack conducts. With
I_L the all-match row's current over n = 16 and I_ON the first row's current less (n - 1) I_L, the
deck prints ``current_ratio = (I_ON + (n - 1) I_L) / (n I_L)``, ``i_on_ua`` and ``i_leak_na``.
benches/ratio_8x8.sp and ratio_32x8.sp do the same on the 8-bit rows of those arrays with n = 8.

Offset
------

benches/offset.sp finds the signed trip point of ML - VREF by bisection on ``ml_sense``, while the
other 15 words of tcam_16x16 kick back onto VREF through the divider's resistance and decoupling.
One companion comparator, ``ml_sense_companion``, stands in for them. It is the sized ml_sense of
tcam_16x16 with every width 15 times as large, the same lengths and the same ports, and
didcam/stimulus/ writes it from the sizing report into build/tcam_16x16/offset.inc, which the deck
includes. It therefore follows every re-sizing, and signoff keeps it in each run's deck because it
is not a listed cell. The DUT stays the first instance, because the kit draws mismatch in netlist
order, so a seed gives the DUT the same devices with one companion as with 15. signoff runs the
deck with 40 fixed-seed mismatch samples at tt for ``sense_offset`` (3 sigma about the
mean) and ``sense_offset_worst`` (every sample). Now that ml_sense is drawn, signoff runs the deck on
its extracted netlist, where no sample decides within the deck's 1.1 ns at tt (doc/comparator.rst,
section Layout). ``make mc-full`` runs the same deck with 1000 samples on the extracted cell and
``make mc-full-schematic`` on the schematic, outside CI, and each writes its section of
doc/offset_mc.rst.

We held the one companion to 15 separate ml_sense companions on ten samples, in a scratch run of
``signoff sim signoff/tcam.toml offset --schematic --samples 10 -j 4`` with each deck. Seven trip
points came out the same, and samples 4, 5 and 8 moved by one bisection step of 0.25 mV, against
the 2 mV allowed. ngspice's count of a sample's seconds fell from 18.2 to 1.8 on average, with four
runs on eight shared cores. The DUT's W, L, delvto and factuo were the same in both decks for
samples 4 and 8. tests/cases/offset/companion_record.json holds the ten pairs and the commands that
made them (the last is ``python -m didcam.measure.offset_companion``), and tests/measure/test_offset_companion.py
fails when a pair lies more than 2 mV apart.

The planted fault ``sense_pair`` (tests/faults/sense_pair.patch) gives the first ML-side finger of
the input pair the minimum 0.15 x 0.13 um in a copy. Without mismatch it moves the trip point from
-1.1 mV to +16.1 mV at tt in a scratch run. On the schematic the fault failed ``sense_offset_worst/schematic`` with room: in the run of
``.ci/run`` at commit 37cb2e5, 8 of the 40 samples lay outside 45 mV, the largest 71.6 mV. The patch
now changes the drawn finger and the schematic together, and the fault entry expects
``sense_offset_worst`` on the extracted cell to fail; it cannot show while that row fails without
the fault (signoff/pending).

Random draw
-----------

benches/random.sp searches tcam_16x16 with six ternary keys, drawn with seed 16 from 0, 1 and X with
the unused code (1,0) in three bits, on contents drawn from 0, 1 and X (didcam/stimulus/random_vectors.py).
The draw is repeated until every key has a matching word and a one-bit miss, with the misses on both
compare stacks. A warm-up search with (1,0) in every column comes first and is not judged, so that
the first judged search follows a miss. benches/random_post.py reads every MATCH 50 ps before the
next rising edge, as the search bench does, and holds it to the equation: above 0.8 VDD a match,
below 0.2 VDD a miss, and anything between counts as wrong. It prints ``misses`` and ``answers``.
The bench runs in ``make wired`` on the wired and the plain tcam_16x16 and is not in CI
(doc/wiring.rst). On the schematic at tt a discharged ML falls 0.12 to 0.32 V below VSS about 0.6 ns
after CLK falls, while SAE is still high, which changed no answer and is not yet explained.

Standby leakage
---------------

benches/leakage.sp holds tcam_16x16 in standby (EN, CLK and every input low, so the VREF divider
and the clocks are off) with the search plan's words stored, and the kit's SRAM bit cell beside it
at the same corner, both at 125 C. The SRAM cell is read in place from the kit's CDL netlist by
``python -m didcam.measure.peer_netlist`` into build/peer/, with its bit lines held at VDD as in a
precharged array. The latches are set by ``.ic`` and released by a 2 ns transient, because the
array's operating point ends in gmin stepping, which drops nodesets.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 125 C
     - ff_hot, 125 C
   * - per_bit_pa (tcam_16x16)
     - 7000
     - 44766
   * - sram_pa (kit's bit cell)
     - 1000
     - 7028
   * - ratio_to_sram (stretch row at most 2.0)
     - 7.00
     - 6.37

A split by supply pin in a scratch copy of the netlist gives the VREF decoupling's gate leakage
as about 30 % of the total (2235 and 12064 pA per bit), the bit rows 20 and 28 %, and the drivers,
comparators and precharge the rest. The bit cells alone are 2.0 and 2.4 times the SRAM cell,
which has half their devices. Two levers are left for later: letting VREF fall to VSS in standby,
which takes the decoupling out of inversion at the price of a longer wake-up, and high-threshold
or stacked drivers.

The SRAM figure was compared with the off currents of its three off devices (6.51 nA at ff_hot
against 7.03 nA simulated, the narrow pMOS leaks more per um), and the TCAM figure with the sum of
single tcam_bit and periphery cells at their standby bias, within 0.1 % (tests/measure/test_peer_netlist.py).

Wake-up
-------

When EN rises, VREF falls from VDD to k VDD through the divider's source resistance onto its
decoupling. ``tcam_ctrl`` states the wake-up time in the sizing report (``leaf_cells``, parameter
``wake_up_ns``): the time for VREF to come within 5 mV of k VDD at the highest supply, with the
divider at the kit's res_wcs sheet resistance (1700 against 1360 ohm/sq). For tcam_16x16 the
sizing report gives a divider of 4.73 and 26.35 um of rhigh, 0.5 um wide, for k = 0.85, and a
wake-up time of 610 ns.

benches/wake.sp starts from the operating point with EN low, raises EN at 1 ns and keeps CLK low
until the stated time, when one search is made. Its key holds 0 in bit 0, 1 in bit 15 and X in bit
8, and words that store 0, 1 and X in one of those bits give the nine (stored, key) pairs in that
one search. One word matches the rest of the key with its mid nodes at 0 V. The step may grow to
2 ns while the array is quiet, and a source with a corner every 20 ps keeps the search as finely
stepped as the search bench.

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
     - wake_up, at most 0
   * - VREF - k VDD (mV)
     - -2.0
     - -0.7
     - -9.5
     - wake_up_vref, at most 10 above
   * - match margin (mV)
     - 175
     - 165
     - 168
     - wake_up_match_margin, at least 75
   * - miss margin (mV)
     - 547
     - 485
     - 507
     - wake_up_miss_margin, at least 75

The margins at wake-up are wider than those of the search bench, because every ML starts from a
full precharge. A search at a third of the stated time (370 ns) at tt still read every word right
with a 123 mV match margin, and VREF was 51 mV above k VDD, so the row ``wake_up_vref`` is the one
that fails a wake-up time that is too short. The negative errors at the stated time are the
divider's own, mostly the decoupling's gate leakage through its source resistance.

Energy bench
------------

benches/energy.sp runs tcam_16x16 at tt alone, as its rows ask, for 17 searches of 2 ns. The stored
words and the keys come from ``didcam/stimulus/energy_vectors.py`` with a fixed seed (build/tcam_16x16/
energy.json). Search 0 is the warm-up, searches 1 to 8 have pseudo-random binary keys, and each
of searches 9 to 16 has the complement of the key before it. Every key matches exactly one word,
drawn as a random word that agrees with the key wherever it stores no X. didcam/measure/energy_measure.py
integrates the current of the VDD source from the clock's fall ahead of each stream's first
precharge to the fall that ends its eighth evaluation, and divides by eight searches and 256 bits:
``fj_per_bit`` (row search_energy) for the random keys and ``worst_fj_per_bit`` (stretch row
search_energy_worst) for the complementary ones. Every MATCH of every search is read before the
next rising edge and compared with the equation, and a wrong or undecided output fails the run,
because its energy would not be that of the stated searches. The energy drawn from the bench's own
CLK and KEY sources is not counted; those pins are loads on the logic that drives the macro.

The split-supply variant (build/tcam_16x16/tcam_16x16_split.spice, written by ``didcam netlist
--energy`` from the same placement) puts each block on its own supply pin. ``make energy-terms``
runs it and the energy bench side by side and records both in tests/cases/energy/split_record.json.
doc/energy_study.rst gives the figures and the test that holds the energy model to them.

Other compiled sizes
--------------------

The search deck runs on tcam_8x8 and tcam_32x8 as well (benches/search_8x8.sp, search_32x8.sp),
and the ratio deck on their 8-bit rows. Project rows hold them to the same limits as tcam_16x16:
no misses, a delay of at most 1.0 ns, 75 mV of each sense margin and a current ratio of at least
100 at ff_hot.

Prediction check
----------------

``make predict`` (``python -m didcam.measure.predict``) runs after the sign-off in CI and reads its
values (build/signoff/tcam/spec/values.csv), the sizing reports of the three compiled sizes and the
corners of signoff/tcam.limits.toml. It holds the predicted delay at tt, ss_hot and ff_hot and the
predicted current ratio at ff_hot, 1.08 and 1.32 V, to the simulated ones: a prediction 1.5 times
the simulated figure or more, either way, fails, and so does a worst corner of the sizer whose
simulated figure lies more than 5 % from the simulated worst. It takes the extracted value of a row
where there is one and the schematic's otherwise. A failing comparison passes only where
signoff/pending lists its key (``didcam:predict:SIZE:FIGURE:WHERE``), and a listed key under
which nothing fails is itself a failure.

.. list-table::
   :header-rows: 1

   * - figure
     - where
     - tcam_8x8
     - tcam_16x16
     - tcam_32x8
   * - delay, predicted / simulated
     - tt
     - 0.608 / 0.491 ns
     - 0.681 / 0.521 ns
     - 0.608 / 0.530 ns
   * -
     - ss_hot
     - 1.002 / 0.832 ns
     - 1.131 / 0.879 ns
     - 1.002 / 0.886 ns
   * -
     - ff_hot
     - 0.468 / 0.362 ns
     - 0.527 / 0.386 ns
     - 0.468 / 0.389 ns
   * - current ratio, predicted / simulated
     - ff_hot, 1.08 V
     - 1273 / 1325
     - 637 / 663
     - 1273 / 1325
   * -
     - ff_hot, 1.32 V
     - 1806 / 1877
     - 904 / 939
     - 1806 / 1877

Every prediction lies within 1.37 times the simulated figure, and the sizer's worst corner is the
simulated worst for every row. The delay is predicted high by 13 to 36 %, mostly because the ML
term carries the wiring that the schematic lacks (doc/sizer.rst). The simulated I_ON and I_L of
tcam_row16 at ff_hot, 40.97 uA and 3.87 nA at 1.08 V, lie 0.1 % and 4 % from the sizer's 41.0 uA
and 4.02 nA, whose leakage is an upper bound. Before the sizer scaled its gate delays with the
corner, the check failed at ff_hot on all three sizes (1.51 to 1.67 times).
