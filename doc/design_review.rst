Design review findings
======================

This table holds every fault found in the design reviews of the didcam plan.
Each row gives the case that fails, its severity, the change made to the plan
or the reason for none, and the bench, row, planted fault or record that will
hold the fix. Rows R1 to R11 are the findings of the design review of the first
plan, where some cases were worked with small ngspice runs on the PDK models.
Rows S1 to S4 come from a second review, which read the plan and the
specification and simulated nothing. Rows T1 to T5 come from a review of the
part 2 plan (placement, netlister, periphery and benches), and rows W1 and U3
from the review of the part 3 plan (tiling, wiring and the extracted arrays). The figures are those
of the reviews and of the first-cut budget unless a row names the run that made
them.

The parts built so far are the leaf cells ``tcam_store``, ``tcam_compare``,
``tcam_bit`` and ``tcam_bit_2x2``, drawn and taken through DRC, LVS and
extraction by ``signoff run``, the butterfly and droop benches, the schematics of
every periphery cell and of the arrays tcam_8x8, tcam_16x16 and tcam_32x8 from one
placement each, ``didcam check-sizes``, the search bench on the schematic of
tcam_16x16 (doc/periphery.rst), and the truth, ratio, offset, leakage and wake-up
benches with the prediction check on the schematics (doc/benches.rst), and the
row cells tiled from the placements with their wiring record and the wired
variants of the arrays (doc/wiring.rst). Every other
bench, check, planted fault and record named below is not built yet, and the last
column names the part that will carry it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An nMOS precharge leaves every ML at VDD − V\ :sub:`Tn`, below the
       VDD-tracking VREF (0.48 V against 0.86 V at ss, 1.08 V, −40 °C), so
       every word reads as a miss.
     - high
     - The nMOS precharge is rejected and the pMOS precharge to VDD stays. Any
       other precharge level needs a VREF that tracks it and a design review
       of its own.
     - Not built yet: the search bench (row ``ternary_search``) at all ten
       corners of ``signoff/tcam_full.toml``, and the sensing scheme study in
       ``doc/``.
   * - R2
     - The energy levers of the first plan cannot reach 3.0 fJ/bit. A footer
       that keeps the search lines up recharges its virtual ground through the
       stacks of every missing word (about 157 fJ, more than the search lines
       save), and the replica row (22 fJ) and VREF divider (29 fJ) were
       under-counted.
     - high
     - The footer is rejected and the first-cut budget is corrected to
       1022 fJ, 4.0 fJ/bit. Three sensing schemes (full swing, charge sharing
       with a per-row CFOOT node, current race) are measured at tt on a 16-bit
       row with its periphery, and the lowest that meets every other row is
       taken. If none reaches 3.0 fJ/bit, the row stays in
       ``signoff/pending`` with its best figure and the three records.
     - Not built yet: the energy bench (row ``search_energy``) and the three
       scheme records in ``doc/``.
   * - R3
     - Pseudo-random keys are the best case for a scheme whose search lines
       stay up, and a stream of complementary keys draws about 18% more. The
       sizer's energy sum left out the stack foot node, and nothing held the
       energy model to simulation.
     - medium
     - The complementary-key figure is printed as a stretch row. The foot node
       is part of the sizer's energy sum, and the energy prediction is
       compared with the energy bench once.
     - Not built yet: the energy bench, row ``search_energy`` and stretch row
       ``search_energy_worst``, and the prediction check.
   * - R4
     - The planted fault ``compare_nfet_min`` cannot fail ``search_delay``.
       The SL device is already at minimum width, and cutting the data-gated
       device to minimum gives about 0.69 ns against the 1.0 ns limit.
     - medium
     - The fault is kept and its miss is listed in ``signoff/pending`` with
       the measured figure. didcam's size check, which holds every device of
       the netlist to the sizing report, is a second entry that must catch it.
       The design is not weakened to make the fault fail.
     - Not built yet: the ``compare_nfet_min`` patch against the
       ``tcam_compare`` generator, the faults check and the size check test.
   * - R5
     - The prediction check compared only at the sizer's worst corner and at
       tt, so a wrong worst-corner pick passes. The ratio is worst at ff,
       125 °C and 1.08 V rather than 1.32 V, and the ss hot and cold delays
       differ by only 3 ps.
     - medium
     - Delay and ratio predictions are compared at every corner and supply at
       which their rows are held. A worst-corner pick fails only when the
       simulated figure at that corner lies more than 5% from the simulated
       worst, so near-ties do not decide CI.
     - Not built yet: the prediction check and its tests, which feed unequal
       values in both orders.
   * - R6
     - A 3 sigma figure taken about the mean lets 40 samples with a mean of
       +30 mV and a sigma of 10 mV pass at 30 mV while one comparator trips at
       60 mV. An ideal VREF source also hides the kickback of all comparators
       onto the shared VREF node.
     - medium
     - The offset bench prints the signed trip point, and row
       ``sense_offset_worst`` holds every sample within 45 mV. VREF is driven
       through the divider's source resistance and decoupling, with W − 1
       companion comparators kicking it back.
     - benches/offset.sp, with the companions on the divider's 16 kOhm and
       10 pF, runs on the ``ml_sense`` schematic through didcam/size/comparator.py
       (doc/comparator.rst). The 15 companions are now one, 15 times as wide
       (row U3). At 1 pF the companions gave a -26 mV mean, which
       set the 10 pF. Not built yet: the ``ml_sense`` layout, so signoff
       cannot run the rows, and the ``sense_pair`` fault.
   * - R7
     - A comparator sized for exactly 45 mV fails the row about half the time,
       because a sigma estimated from 40 samples scatters by about 11%. An
       offset model fitted from one input pair under-sizes it.
     - high
     - The sizer targets 33 mV at 3 sigma, with the Pelgrom coefficients fitted
       from a fixed-seed Monte Carlo of the whole comparator.
     - The sizer reads sigma and the mean from didcam/data/comparator_fit.json,
       a 40-sample fixed-seed Monte Carlo of the whole comparator at four pair
       sizes, with the latch's own mismatch as a floor (doc/comparator.rst).
       Not built yet: ``make mc-full`` (1000 samples).
   * - R8
     - One or two search cycles cannot show all nine cases. Bit 0 takes one
       key value per search, so key X in the far bit may never be applied.
     - high
     - The search bench runs three searches with keys 0, 1 and X in bits 0
       and 15, against words that hold the three stored values there. Energy
       is measured on its own bench at tt.
     - Not built yet: the search bench (row ``ternary_search``) and the
       ``ml_open`` fault.
   * - R9
     - CI cannot finish. Seven corners of a 16x16 search with eight energy
       cycles and a 100 ns write pattern come to about 600 core-minutes, which
       is 75 minutes on 8 cores and 300 minutes on 2.
     - high
     - CI holds the table at tt, ss_hot and ff_hot, with the 40-sample Monte
       Carlo at tt. The ten-corner table is run outside CI
       (``make signoff-full``) before the corners count as closed. The budget
       is 100 core-minutes for the whole run, measured on 2 cores.
     - Not built yet: the CI timing in the README with the run that measured
       it, the core-seconds recorded by every bench, and the signoff-full
       summary in ``doc/``.
   * - R10
     - The standby leakage figure is mostly the VREF divider (13 µA, about 52 nA per
       bit against about 10 nA of cell leakage).
     - medium
     - The EN port turns the divider and the clocks off. Leakage is measured
       with EN low, and the divider energy is charged over the real search
       period.
     - Not built yet: the leakage bench (EN low, against the SRAM bit cell of
       the PDK), the EN switching in ``tcam_ctrl`` and the energy bench.
   * - R11
     - After a write or a miss, mid nodes at 0 V share charge with a matching
       ML as its search lines rise. With contacted mid nodes the droop is
       150 mV at ff, 1.32 V, 125 °C, which leaves 44 mV above VREF.
     - medium
     - The mid nodes are uncontacted. The sizer's match-side margin carries
       the droop term B C\ :sub:`mid` (VDD − V\ :sub:`T`) / C\ :sub:`ML`, and
       the VREF ratio k is chosen between 0.7 and 0.8 from both margins.
     - The uncontacted mid nodes are drawn in ``tcam_compare``, with DRC, LVS
       and extraction by ``signoff run``. The mid node is 0.30 um long
       because of the width step to the data device (doc/bitcell.rst). The
       project row ``match_margin_after_miss`` holds 16 extracted compare
       cells after a miss (236 mV at ss_hot, 258 mV at ff_hot). Not built
       yet: the droop term in the sizer, the match-after-miss word of the
       search bench, and the truth bench, which writes before it searches.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - KEY, WE, WSEL and DIN are not latched while CLK is high. Inputs driven
       from flops on the same clock change just after the rising edge, which
       shortens a write, writes the next word a cycle early, or lets a changed
       key discharge a matching ML before SAE.
     - high
     - Input latches for KEY, WE, WSEL and DIN close when CLK rises, and their
       energy is counted in the budget. The truth and search benches change
       their inputs just after the rising edge.
     - The input latches are in ``sl_driver`` (KEY1, KEY2), ``dl_driver`` (DIN1,
       DIN2), ``wl_driver`` (WSEL, WE) and ``tcam_ctrl`` (WE), each behind an
       input inverter that delays the data past the closing edge. The search
       bench changes KEY 0.1 ns after each rising edge and is held by
       ``ternary_search`` (0 misses at tt, ss_hot and ff_hot on the schematic).
       The truth bench on tcam_8x8 writes every value through the latches and
       drivers with WE, WSEL and DIN changing 0.1 ns after each rising edge,
       held by ``truth_table_8x8`` and ``write_search_pattern`` (0 misses at
       the three corners on the schematic, doc/benches.rst).
   * - S2
     - Nothing measures the sense margins on the extracted array. The search
       bench prints only misses and delay and runs without mismatch, while
       kickback on the floating ML can take most of the match-side margin at
       ff_hot. A comparator whose offset is within the offset row can then
       still give false misses.
     - high
     - The search bench prints ML − VREF at SAE, with its sign, for the
       match-after-miss word and for a word that misses in one bit. A project
       row fails when either margin is below the 3 sigma offset plus 30 mV at
       any corner.
     - The search bench on tcam_16x16 prints both margins, each the least
       value from SAE rising until the comparator's output crosses VDD/2
       (case T1), held by the project rows ``sense_margin_match`` and
       ``sense_margin_miss`` (at least 75 mV). On the schematic they are 108
       and 419 mV at their worst corners. The extracted array waits for the
       tiler.
   * - S3
     - When EN rises, the VREF divider (about 16 kΩ source resistance and
       1 pF decoupling, a time constant near 16 ns) has not settled, so the
       first searches compare against a wrong VREF. No wake-up time is
       defined.
     - medium
     - A wake-up time from EN rising to the first search is stated in the
       datasheet, the Verilog model and the Liberty files. A bench searches
       at exactly that time after a settled standby, at every corner.
     - ``tcam_ctrl`` states a wake-up time in the sizing report (1110 ns for
       tcam_16x16, for 9.9 pF of decoupling behind 20 kOhm, doc/periphery.rst),
       and the wake-up bench searches at exactly that time after EN rises from
       a settled standby, held by the rows ``wake_up``, ``wake_up_vref``,
       ``wake_up_match_margin`` and ``wake_up_miss_margin`` at tt, ss_hot and
       ff_hot on the schematic. Not built yet: the datasheet, Verilog and
       Liberty views that will carry the time.
   * - S4
     - Key code (1,0) raises both SL1 and SLB2. On a word stored all X whose
       mid nodes were left at 0 V by earlier writes of all 0 and all 1, both
       mid nodes of every bit share charge with the ML. The droop doubles to
       about 330 mV against the 164 mV or so that the match margin allows at
       ff_hot with k = 0.8, while the Verilog model and the datasheet promise
       a match.
     - medium
     - The discharge equation of didcam architecture, section The bit cell,
       stays, and the Verilog model still matches key (1,0) against a stored
       X. The sizer's match-side margin takes 2 B C\ :sub:`mid` for this
       case, and the search bench gets an all-X word searched with key (1,0)
       after writes of all 0 and all 1.
     - benches/droop.sp on 16 extracted ``tcam_compare`` cells, project rows
       ``match_margin_after_miss`` and ``match_margin_key10`` (at least
       75 mV above 0.8 VDD). On the drawn cell the case does not hold,
       because the search lines couple onto ML as they rise (0.10 to 0.15 fF
       per bit and line) and cancel the sharing: the key (1,0) margin is
       287 mV at ss_hot and 294 mV at ff_hot. On the schematic netlist with
       the same total load it falls to 2 mV at ff_hot, so the rows fail if a
       layout change shields ML from the search lines. The sizer's match
       margin carries the 2 B C\ :sub:`mid` term. The search bench holds an
       all-X word whose mid nodes start at 0 V, searched with key (1,0) in
       every column: it matches at every corner on the schematic (row
       ``search_key10``), with 64 mV of margin at ff_hot against the 75 mV of
       row ``sense_margin_key10``, which is listed as missed.

Review of the part 2 plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A sense margin read at the SAE edge misses the kickback of the
       comparator onto ML, which comes after the edge while ML floats on its
       keeper (about 4.7 fC from a 2 x 0.26 um pair, up to 190 mV on a
       24.7 fF ML).
     - high
     - Each margin is the least ML - VREF (or VREF - ML) from SAE rising until
       the comparator's output crosses VDD/2.
     - didcam/measure/search_measure.py, rows ``sense_margin_match``,
       ``sense_margin_miss`` and ``sense_margin_key10``. A kick of 190 mV was
       measured on 25 fF with the 2 x 0.26 um pair, which is one reason the
       sizer keeps 1.0 x 0.13 um. For the wake-up, benches/wake.sp prints
       VREF - k VDD and both margins of its one search, held to the same
       75 mV by ``wake_up_match_margin`` and ``wake_up_miss_margin``. Those
       margins are wide at wake-up (165 mV at least on the schematic), so a
       search at a third of the stated time still passed them at tt with
       VREF 51 mV high. The row ``wake_up_vref`` therefore also holds VREF to
       at most 10 mV above k VDD at the search, which that run fails.
   * - T2
     - The bench plan came to about 280 core-minutes against a budget of 100,
       from a 2 ps print step.
     - high
     - Every bench runs ``tran 20p`` (or an operating point) with one thread,
       the array benches with ngspice's KLU solver, and each prints its own
       seconds as ``core_s``. The wake-up bench lets the step grow while the
       array waits for VREF and steps its one search every 20 ps. The README
       keeps the table of every bench.
     - The run of ``.ci/run`` at commit c17f067 took 4562 core-seconds in all
       (76 core-minutes), of which the ngspice runs of the benches and of the
       two fault re-runs are 3788 (README). KLU took one search run at ff_hot from
       1327 s to 103 s, with every probe within 10 nV of the default solver.
   * - T3
     - The size check and the ``compare_nfet_min`` fault cannot both work:
       the sizer puts the data device at 0.15 um but the cell is drawn at
       0.30 um, so either the check fails every size or the cut changes
       nothing.
     - high
     - The netlister takes every W and L from the ``leaf_cells`` section of
       the sizing report, and each array names its sized cells for itself
       (``tcam_compare_16x16``), so the drawn cell keeps its own schematic.
       Nothing is widened for the fault.
     - ``make check-sizes`` on every compiled size and
       tests/measure/test_check_sizes.py. Both ``compare_nfet_min`` entries are listed
       in signoff/pending as not caught, because the data device is already
       at the minimum width.
   * - T4
     - The energy of each block cannot be measured on an array with one VDD
       pin, and the input latches of KEY, DIN, WSEL and WE, clocked every
       cycle, were in no term of the energy model, so a check of the total
       alone would pass with a block missing.
     - high
     - The netlister writes a split-supply variant of tcam_16x16 from the
       same placement, with nine supply pins (bit array with precharge and
       keepers, search-line drivers, input latches, comparators, output
       latches, control and clocks, replica row, VREF divider, write
       drivers), used for the term check alone. didcam.size.energy has an
       input-latch term.
     - ``make energy-terms`` records one run of the split netlist beside one
       of the energy bench, and tests/measure/test_energy_terms.py holds every term
       of the model for the array as built to its block within 1.5 times,
       and the sum of the blocks to the bench (doc/energy_study.rst).
   * - T5
     - The energy study must show that every other row still holds, but the
       ratio, truth and offset benches were planned for a later issue than the
       study, and the row's out_of_reach entry belongs to the locked table.
     - medium
     - The benches came first (truth, ratio, offset, leakage and wake-up on
       the schematics), so each change of the study runs against every row of
       ``.ci/run``. An out_of_reach entry is amended in the lock, never in the
       project.
     - Issue order; the records of doc/energy_study.rst each name the run of
       the rows that held.

Review of the part 3 plan
-------------------------

Before the layout issues of part 3 were filed, 16 bit cells were abutted from the placement of
tcam_row16, extracted, and their wiring lumped on the schematic of tcam_16x16 (W1). One reviewer
then read the changed plan and its drafts and worked its budgets by arithmetic (U1 to U5). Rows U1,
U2, U4 and U5 were answered by the re-timing of the array on wired lines (doc/wiring.rst, section
Re-timed design).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The schematics carry no wiring, and the row's ML has 18.7 fF of it, about twice what its
       devices give. Lumped on the ML, the replica ML and the search lines of tcam_16x16, it took
       the search to 0.672 ns and the miss margin to 114 mV at tt, and at ss_hot the first search
       evaluated only after CLK fell.
     - high
     - The tiler draws the row cells first and signoff takes them through drc, lvs and pex. Their
       extracted wiring per bit goes into a committed record that the sizer reads in place of its
       metal estimate, and the netlister writes a wired variant of each array from it. The design
       stays held at the sizes CI proved until it is re-timed on those lines.
     - tests/array/test_wiring.py (the record within 5 % of a fresh extraction in every CI run),
       tests/measure/test_match_line_capacitance.py (the sizer's C_ML within 1.2 times of ngspice on the
       extracted row, 1.17 apart), and ``make wired`` with its figures in doc/wiring.rst. Every
       wired miss is listed under didcam:wired in signoff/pending.
   * - U3
     - CI is near its 100 core-minutes on the schematics, and the benches move to extracted arrays.
       A ramp in place of the offset bench's bisection would take about 60 decisions per sample
       against 7.
     - high
     - The bisection stays, and the offset bench's 15 companion comparators are one, 15 times as
       wide. The ratio bench was timed on the extracted tcam_row16 against its schematic, and a
       search on the row with "rc" against "c", before any array is tiled. The arrays take "c",
       and tcam_row16 keeps "rc".
     - tests/measure/test_offset_companion.py holds the wide companion to the 15 on ten samples (within
       0.25 mV of 2 mV allowed, tests/cases/offset/companion_record.json). The README keeps the
       array budget with the runs that measured it.
   * - U1
     - About 0.75 ns of the search path at ss_hot does not depend on the ML, so a wired search that
       meets 1.0 ns from the search-line edge can still decide after CLK falls, which resets the
       comparators and starts the precharge.
     - high
     - tcam_ctrl takes CLK into the search enable through one gate (the clock gating by EN and the
       latched WE settle while CLK is low), the replica detector drives SAE itself, and every stage
       of the SE, PREB and SAE paths is sized from the gates and wire it drives. The search bench
       prints the slack from MATCH settling to the falling edge, held in CI by the project rows
       search_slack on the schematics, and the sizer predicts it from the periphery's own gates.
       An FO4 inverter takes 127 ps at ss_hot, and the path from CLK to MATCH is about 12 of them,
       so at ss_hot and ss_cold the search still decides after CLK falls, and the hold of SE until
       SAE keeps the answers right there.
     - tests/measure/test_search_measure.py (the slack figure), tests/size/test_timing.py (the gate model within a quarter
       of an FO4 chain in ngspice), the wired runs of doc/wiring.rst; the slack at the slow corners
       is listed in signoff/pending.
   * - U2
     - A replica that trips near VDD/2 leaves a one-bit-mismatch ML only about VDD/4 down, and k was
       held at the top of a range set on unwired lines; a 34 fF ML falls short of VDD through the
       0.5 um precharge at ss_hot.
     - high
     - k is chosen by the sizer from 0.70 to 0.90 on the recorded wiring, with the comparator's
       kickback on the mismatch side and the precharge's shortfall on the match side. The shortfall
       is integrated over the precharge pMOS's current from the time PREB falls (after CLK, or after
       a late SAE) to the next rising edge, and the precharge is the narrowest device that leaves
       at most 10 mV.
     - tests/size/test_timing.py (the shortfall against VDD exp(-t/RC) for a resistive pMOS) and
       tests/size/test_sizer.py (the match margin falls by the shortfall); the wired margins of
       doc/wiring.rst.
   * - U4
     - The replica row north of the array carried the array's height of wiring to the detector,
       so SAE came late by a share that grew with the words.
     - medium
     - The replica row lies on the south edge under the columns, with RPRE and tcam_ctrl at its east
       end and its three stacks there, so its ML is a word's and RSL is 18.7 um long. On tcam_16x16
       RML went from 28.9 to 19.3 fF and RSL from 32.9 to 4.4 fF.
     - tests/array/test_place.py (the replica ML no longer than a word's plus RPRE, RSL no longer than its
       stacks' bits plus one); the wired search of tcam_32x8 at ss_hot in doc/wiring.rst.
   * - U5
     - The comparator would be drawn at 39.7 mV of 3 sigma offset against the sizer's own 33 mV.
     - medium
     - The sizer takes the input pair from the fitted sizes that meet 33 mV: 2.0 x 0.26 um on
       tcam_8x8 and tcam_16x16 (32.5 mV predicted for 16 words) and 2.6 x 0.5 um on tcam_32x8.
       The pair is now four fingers a side, ABBA in two-finger units with the dummies on TAIL, as
       drawn, and the fit was made again on it (A_off 6.15 mV um); every compiled size takes
       2.0 x 0.26 um. Its 1000-sample run on that schematic left sample 415 undecided (31.7 mV at
       3 sigma over the other 999), so doc/offset_mc.rst keeps the run of 5adca12. The drawn cell
       does not decide in time on its extracted netlist, so ``make mc-full`` on it gives no figure
       yet (doc/comparator.rst, sections Layout and Open points).
     - doc/offset_mc.rst; the offset rows of CI, now on the extracted cell and pending.
