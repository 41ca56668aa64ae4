Sizer
=====

``didcam size specs/tcam_16x16.toml`` reads the spec file, the gm/ID lookup in build/lut and the
fitted comparator model, and writes build/tcam_16x16/sizing.json and sizing.md. The equations are
in didcam/sizer.py and take every device figure from the lookup at the condition being evaluated.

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
- ``delay = (t_SL + t_margin + t_SA) g + C_ML (1 - k) VDD / (I_ON - I_keeper)``, with the keeper at
  full gate drive and (1 - k) VDD across it. The gate delays are figures at tt, 27 C and 1.2 V, and
  ``g`` scales them to each condition: VDD over the summed on currents of a 1 um nMOS and pMOS at
  L = 0.13 um, against the same at tt (1.63 at ss, 125 C, 1.08 V and 0.76 at ff, 125 C, 1.32 V).
- Mismatch-side margin: the distance a one-bit-mismatch ML falls below VREF in the margin delay
  after the replica crosses, ``I t_margin / C_ML``. In the foot-sharing scheme it is also limited
  by the level where a missing ML stops, and in the current race by the level where one stack
  holds ML against the race source.
- Match-side margin: ``(1 - k) VDD`` less the charge sharing of B mid nodes at 0 V rising towards
  VDD - V_T, net of the search lines' coupling onto ML as they rise, less kickback and leakage
  droop. The key (1,0) case counts 2 B mid nodes and two search lines per bit.
- Energy per search and bit, term by term and per scheme, from didcam/energy.py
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
   * - current ratio
     - at least 100 (current_ratio)
     - at least 200
   * - comparator offset, 3 sigma plus the mean
     - at most 45 mV (sense_offset)
     - at most 33 mV
   * - mismatch, match and key (1,0) sense margins
     - at least 75 mV (match_margin_after_miss, match_margin_key10)
     - the predicted offset plus 30 mV
   * - precharge time
     -
     - half the low phase

The 75 mV of the sense margins is the 45 mV offset limit plus 30 mV, as in the project rows, and
we apply it to the mismatch side as well. The ratio limit is checked at every condition, although
its row names only ff at 125 C. The latch is chosen on its own (below) for a hold SNM of at least
300 mV at the lowest supply and a write that takes the storage node below 0.25 VDD.

Choices
-------

- The latch is the narrowest of pull-down and access widths of 0.15 and 0.3 um (pull-up 0.15 um)
  that meets the hold SNM and write targets. Its transfer curve is solved from the lookup, and the
  butterfly is measured by didcam/snm.py, the same code as the butterfly bench's.
- The keeper is 0.15 um wide and as long as the lookup allows while it still supplies the
  all-match leakage of B cells at 20 mV of droop.
- The data device width, the comparator's input pair and k are evaluated on the whole grid for
  each scheme. The designs are ranked first by their summed limit misses, then by their summed
  margin misses, then by typical energy (``sizer.rank``). The order is strictly lexicographic, so
  no margin miss can outweigh a limit miss. A margin that no design on the grid meets is left out
  of the margin sum, because it would otherwise pull the search away from the margins that can be
  met. The precharge device is then the narrowest that meets its time, and the grid is ranked again
  with it.
- The report lists the missed limits and the missed margins of each scheme separately. The
  preferred scheme is the least typical energy among the schemes that miss no specification limit,
  and none is preferred when every scheme misses one.

With the StrongARM comparator of the first cut no design on the grid met every limit: the larger
pairs met the offset limit, but their kickback took the key (1,0) margin below 75 mV. The
double-tail comparator that replaced it (doc/comparator.rst) kicks ML less with a larger pair, and
the sizer now takes its 1.0 x 0.26 um pair on tcam_16x16. Its full-swing and foot-sharing designs
still miss the delay limit by prediction (the wired C_ML and the scaled gate delays, listed in
signoff/pending), and the 8-bit arrays the key (1,0) margin as well, so no scheme is preferred.

The periphery is not drawn yet. Its search-line delay (50 ps), margin delay (150 ps), output latch
(2.8 fF per row), clock nets (80 fF), divider (100 kOhm) and foot switch (0.5 fF) are taken from the
first-cut budget and listed in every report as assumed.

The gate delays were first held constant over the corners, and the prediction check
(doc/benches.rst) found the delay at ff_hot 1.67 times the schematic's for tcam_16x16 and 1.51 to
1.62 times for the 8-bit arrays. On the schematic of tcam_16x16 the part from the word's ML crossing
VREF to SAE takes 174, 282 and 141 ps at tt, ss_hot and ff_hot, and SAE to MATCH 251, 437 and
184 ps (search bench waveforms of the run of ``.ci/run`` at commit 982c01e), so both scale by 1.62
to 1.74 at ss_hot and 0.73 to 0.81 at ff_hot, close to ``g``. With ``g`` every prediction lies within
1.37 times the schematic's. The prediction for tcam_16x16 at ss, 125 C, 1.08 V is now 1.13 ns,
above the 1.0 ns limit, because its ML term carries the wiring (about 10 fF of the 24.7 fF) that the
schematic lacks. The sizes do not change, since no design on the grid meets the limit there, and
the miss is listed in signoff/pending until the extracted array is measured.

Since the row cells were tiled, the sizer reads their extracted wiring in place of its metal
estimate, 1.167 fF of ML wiring per bit where the estimate gave 0.54 fF. On that wiring it chooses
VREF = 0.80 VDD for tcam_16x16 (0.72 before) and drivers about twice as wide for the search, data and
word lines. That choice fails the schematics that CI holds: a scratch ``signoff run --only spec`` of
it gave a match margin of 19 mV and a key (1,0) margin of -47 mV at ff_hot on tcam_16x16, and a key
(1,0) margin of -16 mV on tcam_8x8. So the built design is held at the sizes of commit 938fa7f
(didcam/data/held_design.json, written by ``python -m didcam.held``), every report computes its
figures for the held design on the recorded wiring, and the section Held design of sizing.md lists
the sizer's own choice beside it. The array is re-sized on wired lines next, and the hold goes then
(signoff/pending, didcam:sizer:held_design).

Checks
------

The tests in tests/test_sizer.py hold each kind of figure once to a calculation or a second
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
       a 0.1 V step on ML (tests/test_match_line_capacitance.py, within 1.2 times)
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
energy terms against the calculations in tests/test_energy.py. The predicted C_ML is 1.17 times
the simulated one. The wiring agrees within 0.1 %, and most of the difference is C_mid (6.2 fF of
the sum), which a 0.1 V step on ML hardly moves because the conducting search device is near cut-off
with its mid node at about 0.85 V. The drawn ML drains (0.1005 um2 and 1.34 um each) are larger than
the lookup's default (about +0.8 fF), and the gate of the keeper's inverter on ML is not in the sum.
