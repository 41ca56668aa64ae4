Sizer
=====

``didcam size specs/tcam_16x16.toml`` reads the spec file, the gm/ID lookup in build/lut and the
fitted comparator model, and writes build/tcam_16x16/sizing.json and sizing.md. The equations are
in didcam/size/sizer.py and take every device figure from the lookup at the condition being evaluated.

Conditions
----------

The sizer evaluates every design at the typical corner (tt, 27 C, nominal supply) and at tt, ss,
ff, sf and fs at both ends of the specification's temperature range and both ends of its supply
range, 21 conditions for the committed specs. Each figure's worst case is taken in its own sense:
the largest C_ML, leakage, delay, precharge time, offset and energy, and the smallest current,
ratio and margin. The report names the condition of each.

Equations
---------

- ``C_ML = B (2 C_d,search + C_mid + C_wire) + C_d,precharge + C_d,keeper + C_in,SA``. C_d is the
  lookup's total drain capacitance (intrinsic, junction and overlap), C_mid is the drain
  capacitance of the data device plus the source side of a conducting search device, and C_wire
  is the ML wiring per bit of the extracted row cell, from the wiring record didcam/data/wiring.json
  (doc/wiring.rst). Its coupling to the other lines counts as capacitance to ground. The search
  line, the stack foot, the word line and the data lines take their wiring per bit from the same
  record, and the search line's coupling onto ML in the match-side margin as well.
- ``I_ON`` is the current of one conducting stack with ML at VDD. The mid node is solved from the
  two devices' currents, with the search device's source and body bias at the mid node.
- ``I_L`` is the leakiest matched cell, both stacks, ML at VDD, over the seven matched stored and
  key states. A stack with one device off is taken with the whole ML voltage across the off device
  and its source at 0 V. This is an upper bound, because the mid node of the real stack rises
  (to 0.9 V at ss, 125 C), and it keeps the stack inside the lookup's body-bias range.
- ``ratio = (I_ON + (n - 1) I_L) / (n I_L)`` with n = B.
- Search path (didcam/size/timing.py). Every gate from the CLK pin to the search lines, the replica
  search line, the replica detector and SAE is taken at the widths that didcam/size/periphery.py gives
  it, with its load (the next gates' capacitance, its own drains and the recorded or estimated
  wire). A gate's delay is its step response, the load times VDD/2 over the lookup's mean on
  current of its pull-up or pull-down, times SLOPE = 2.0 for the input's own ramp and the Miller
  charge. An FO4 chain of 0.5 / 1.0 um inverters in ngspice gives 80, 127 and 60 ps at tt, ss_hot
  and ff_hot, 2.3 to 2.5 times the step response, and the wired tcam_16x16 1.7 to 1.9 times on its
  search path, where the stages drive more wire than gate.
- The replica ML (a word's ML with the detector's gate in place of the comparator's) falls with
  three conducting stacks against the keeper until it reaches the detector's switching level, solved
  from the lookup, and SAE rises once it is another 0.2 VDD down (the detector on a slow ramp) and the
  detector has driven SAE. The time is integrated over the stack's current curve, as is the fall of
  a one-bit-mismatch ML from the search-line edge to SAE.
- ``delay`` is the search-line edge to MATCH: SAE less the search-line edge, plus the comparator's
  fitted delay scaled by ``g``, VDD over the summed on currents of a 1 um nMOS and pMOS against the
  same at tt (1.63 at ss, 125 C, 1.08 V and 0.76 at ff, 125 C, 1.32 V). ``slack`` is half the period
  less the time from the rising CLK edge to MATCH.
- Mismatch-side margin: VREF less the one-bit-mismatch ML at SAE, less the comparator's kickback
  onto ML as SAE rises. In the foot-sharing scheme it is also limited by the level where a missing
  ML stops, and in the current race by the level where one stack holds ML against the race source.
- Match-side margin: ``(1 - k) VDD`` less the charge sharing of B mid nodes at 0 V rising towards
  VDD - V_T, net of the search lines' coupling onto ML as they rise and of half the search device's
  channel charge, which the channel draws from the ML side as it forms; less kickback, leakage
  droop and the precharge's shortfall. The key (1,0) case counts 2 B mid nodes and two search lines
  per bit.
- Precharge shortfall: an ML that a miss took to 0 V is charged by the precharge pMOS from the
  time PREB falls (two gates after CLK falls, or after SAE releases the hold of SE where SAE comes
  later) until PREB rises in the next cycle, integrated over the pMOS current curve at the
  condition. What it lacks of VDD counts on the match side.
- Energy per search and bit, term by term and per scheme, from didcam/size/energy.py
  (doc/energy_model.rst).

Design margins
--------------

Every design is checked against the specification's limits and against the sizer's own margins,
which are tighter. Each miss is taken as a fraction of its limit or margin at the worst condition.

.. list-table::
   :header-rows: 1

   * - figure
     - specification limit (row)
     - sizer margin
   * - delay
     - at most 1.0 ns (search_delay)
     - at most 0.8 ns
   * - slack to the falling CLK edge
     - at least 50 ps (project rows search_slack)
     - at least 50 ps
   * - current ratio
     - at least 100 (current_ratio)
     - at least 200
   * - comparator offset, 3 sigma plus the mean
     - at most 45 mV (sense_offset)
     - at most 33 mV
   * - mismatch, match and key (1,0) sense margins
     - at least 75 mV (match_margin_after_miss, match_margin_key10)
     - the predicted offset plus 30 mV
   * - precharge shortfall from VDD when PREB rises
     -
     - at most 10 mV

The 75 mV of the sense margins is the 45 mV offset limit plus 30 mV, as in the project rows, and
we apply it to the mismatch side as well. The ratio limit is checked at every condition, although
its row names only ff at 125 C. The latch is chosen on its own (below) for a hold SNM of at least
300 mV at the lowest supply and a write that takes the storage node below 0.25 VDD.

Choices
-------

- The latch is the narrowest of pull-down and access widths of 0.15 and 0.3 um (pull-up 0.15 um)
  that meets the hold SNM and write targets. Its transfer curve is solved from the lookup, and the
  butterfly is measured by didcam/measure/snm.py, the same code as the butterfly bench's.
- The keeper is 0.15 um wide and as long as the lookup allows while it still supplies the
  all-match leakage of B cells at 20 mV of droop.
- The compare stack width (search and data devices equally wide, 0.15 to 0.30 um, as the cell is
  drawn), the comparator's input pair and k (0.70 to 0.90) are evaluated on the whole grid for each
  scheme. The pair is taken from the fitted sizes that meet the 33 mV offset margin where any does
  (design review, row U5). The designs are ranked first by their summed limit misses, then by their summed
  margin misses, then by typical energy (``sizer.rank``). The order is strictly lexicographic, so
  no margin miss can outweigh a limit miss. A margin that no design on the grid meets is left out
  of the margin sum, because it would otherwise pull the search away from the margins that can be
  met. The precharge device is then the narrowest that meets its shortfall, and the grid is ranked again
  with it.
- The report lists the missed limits and the missed margins of each scheme separately. The
  preferred scheme is the least typical energy among the schemes that miss no specification limit,
  and none is preferred when every scheme misses one.

With the StrongARM comparator of the first cut no design on the grid met every limit: the larger
pairs met the offset limit, but their kickback took the key (1,0) margin below 75 mV. The
double-tail comparator that replaced it (doc/comparator.rst) kicks ML less with a larger pair.

The output latch (2.8 fF per row), clock nets (80 fF), divider (100 kOhm) and foot switch (0.5 fF)
are taken from the first-cut budget and listed in every report as assumed. The search path's gates
are no longer assumed: they are the periphery's own.

On the recorded wiring and the comparator fit of the drawn pair the sizer chooses, for tcam_8x8,
tcam_16x16 and tcam_32x8, VREF of 0.82, 0.85 and 0.82 VDD, compare devices of 0.15 um, an input pair
of 2.0 x 0.26 um (four 0.5 um fingers a side) and precharge devices of 0.5, 0.8 and 0.5 um. With the
previous fit (two fingers a side, dummies on VSS) tcam_32x8 took VREF 0.77 VDD, 0.25 um compare
devices and a 2.6 x 0.5 um pair; the wired runs of doc/wiring.rst are of that design. Its own limits and margins are
missed where the sizing reports say: the slack at ss and 1.08 V (-0.38 to -0.58 ns), and the
mismatch and key (1,0) margins at sf, 125 C, 1.08 V and ff, 125 C, 1.08 V. The wired runs at the
four corners of doc/wiring.rst are the figures that count. The design held at commit 938fa7f is
gone with its data and generator.

The built design is the sizer's choice on the wired lines, and the plain schematics that CI holds
lack the ML wiring that it counts on: with a third of the wired ML capacitance, charge sharing and
kickback take about 2.4 times as much of the match side there, and at VREF = 0.85 VDD the all-X
word of tcam_16x16 reads a miss at ff_hot. Those schematic rows are listed in signoff/pending with
their figures. Four designs with VREF between 0.72 and 0.78 VDD that hold the schematic's match side
were run on the wired tcam_16x16 (doc/wiring.rst, "Designs tried"), and none holds both the slack
at tt and the wired mismatch margin at ss_hot, so no VREF serves both netlists until the arrays
are extracted.

Checks
------

The tests in tests/size/test_sizer.py hold each kind of figure once to a calculation or a second
simulation. The figures below are from those tests and from single runs of the functions named.

.. list-table::
   :header-rows: 1

   * - figure
     - sizer
     - other
     - how
   * - C_ML, tt, 16 bits
     - 31.0 fF
     - 31.0 fF
     - the sum written in the test from rounded lookup values and the recorded ML wiring
   * - C_ML of tcam_16x16, tt
     - 32.15 fF
     - 27.38 fF
     - ngspice on the extracted tcam_row16 with the sized precharge and sense cells, the charge of
       a 0.1 V step on ML (tests/measure/test_match_line_capacitance.py, within 1.2 times)
   * - I_ON, ss, 125 C, 1.08 V, 0.15/0.15 um
     - 25.242 uA
     - 25.247 uA
     - ngspice operating point of the stack
   * - I_ON, ff, 125 C, 1.32 V, 0.15/0.15 um
     - 63.905 uA
     - 63.914 uA
     - ngspice operating point of the stack
   * - I_L bound, ss, 125 C, 1.08 V
     - 45.8 pA
     - 44.3 pA
     - ngspice, stored 0 and key 0
   * - I_L bound, ff, 125 C, 1.32 V
     - 4.42 nA
     - 4.26 nA
     - ngspice, stored 0 and key 0
   * - gate-delay scale ``g``, ss and ff at 125 C
     - 1.629, 0.761
     - 1.627, 0.760
     - the kit's on currents per um quoted in the architecture, pMOS at tt from the lookup
   * - hold SNM, drawn latch, 1.08 V
     - 448.0, 440.1, 389.2 mV
     - 449.0, 442.1, 389.9 mV
     - the butterfly bench on the extracted cell at tt, ss_hot and ff_hot

The ratio and delay are checked against their formulas from the sizer's own currents, and the
energy terms against the calculations in tests/size/test_energy.py. The predicted C_ML is 1.17 times
the simulated one. The wiring agrees within 0.1 %, and most of the difference is C_mid (6.2 fF of
the sum), which a 0.1 V step on ML hardly moves because the conducting search device is near cut-off
with its mid node at about 0.85 V. The drawn ML drains (0.1005 um2 and 1.34 um each) are larger than
the lookup's default (about +0.8 fF), and the gate of the keeper's inverter on ML is not in the sum.
