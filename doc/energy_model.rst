Search energy model
===================

The array has W words of B bits. Each word discharges its match line ML through the compare
stacks of its bits, a clocked comparator holds ML against VREF = k VDD when SAE fires, and an
SR latch keeps the result. The search lines SL1 and SLB2 of each column carry the key, and a
replica match line times SAE. didcam.size.energy gives the supply energy of one search cycle
(precharge and evaluate) for the three sensing schemes, term by term, so the sizer can add it to
its report. The figure per bit is the total divided by W B.

We take the keys and stored words as pseudo-random, with no X in the key, and exactly one word
matches. Two key streams are modelled:

- ``random`` keys, where half of the columns change their key bit from one search to the next
- ``complement`` keys, where each key is the complement of the last and every column changes

Interface
---------

``search_energy(scheme, inputs, stream="random")`` returns a dict of J per search with the keys
``match_lines``, ``search_lines``, ``input_latches``, ``comparators``, ``latches``, ``clocks``, ``replica``,
``feet``, ``vref_divider``, ``race``, ``total`` and ``per_bit``. Every scheme returns every key,
and a term that does not apply is 0. ``foot_sharing_level(inputs)`` returns the level in V at
which a missing ML settles in the foot-sharing scheme. Both take an ``EnergyInputs`` record.

.. list-table::
   :header-rows: 1

   * - input
     - unit
     - content
   * - words, bits
     - 
     - W and B, integers of at least 1
   * - vdd
     - V
     - supply
   * - period
     - s
     - search period
   * - c_ml
     - F
     - one match line with its cells, wire, precharge, keeper and comparator input
   * - c_sl
     - F
     - one search line of one column
   * - c_foot
     - F
     - one row's CFOOT node
   * - c_foot_switch
     - F
     - gate and wire of one row's foot discharge switch
   * - e_decision
     - J
     - supply energy of one comparator decision
   * - c_latch
     - F
     - capacitance switched in one output latch per search
   * - c_clock
     - F
     - clock nets switched per cycle
   * - c_replica
     - F
     - replica match line
   * - r_divider
     - ohm
     - VREF divider from VDD to VSS
   * - k
     - 
     - VREF / VDD
   * - i_race
     - A
     - race source of one row
   * - t_eval
     - s
     - time the race source is on
   * - c_sl_driver
     - F
     - switched in the driver of one column's search lines (default 0)
   * - c_input_latch
     - F
     - switched in every input latch and its clock per search (default 0)
   * - c_keeper
     - F
     - keeper inverter output of one word that misses (default 0)

The record refuses a value that is not a finite number (or an integer for W and B), W or B below
1, VDD, the period, C_ML or R_divider of 0 or less, any other input below 0, k outside the open
interval 0 to 1, and t_eval longer than the period. An unknown scheme or stream is refused by
``search_energy``. The errors are ``EnergyError``, a ValueError, and name the input, its value and
the allowed range. The value k enters no term and is checked with the rest of the record.

Terms
-----

The terms common to all three schemes are

.. math::

   E_\mathrm{input\,latches} = C_\mathrm{input\,latch} V_{DD}^2, \qquad
   E_\mathrm{comparators} = W E_\mathrm{decision}, \qquad
   E_\mathrm{latches} = W C_\mathrm{latch} V_{DD}^2, \qquad
   E_\mathrm{clocks} = C_\mathrm{clock} V_{DD}^2, \qquad
   E_\mathrm{VREF} = \frac{V_{DD}^2}{R_\mathrm{divider}} T_\mathrm{period}

The others depend on the scheme.

.. list-table::
   :header-rows: 1

   * - term
     - full_swing
     - foot_sharing
     - current_race
   * - match_lines
     - :math:`(W-1) C_{ML} V_{DD}^2`
     - :math:`(W-1) \frac{C_{ML} C_\mathrm{foot}}{C_{ML} + C_\mathrm{foot}} V_{DD}^2`
     - :math:`V_{DD} \min(I_\mathrm{race} t_\mathrm{eval}, C_{ML} V_{DD})`
   * - search_lines
     - :math:`B C_{SL} V_{DD}^2`
     - :math:`B C_{SL} V_{DD}^2`
     - :math:`\frac{1}{2} B C_{SL} V_{DD}^2` (random), :math:`B C_{SL} V_{DD}^2` (complement)
   * - replica
     - :math:`C_\mathrm{replica} V_{DD}^2`
     - :math:`C_\mathrm{replica} V_{DD}^2`
     - :math:`I_\mathrm{race} V_{DD} t_\mathrm{eval}`
   * - feet
     - 0
     - :math:`W C_\mathrm{foot\,switch} V_{DD}^2`
     - 0
   * - race
     - 0
     - 0
     - :math:`(W-1) I_\mathrm{race} V_{DD} t_\mathrm{eval}`

Three inputs default to 0 and add to these terms: c_keeper, the keeper inverter's output of each
missing word, to the match lines; c_sl_driver, switched in the driver of one column's search lines,
to the search lines; and c_input_latch, every input latch with its clock, is the input-latch term.
The sizer takes a first-cut c_input_latch of 100 fF and leaves the other two at 0. For the array as
built, didcam/size/energy_budget.py fills every periphery input from the switched capacitance of the
sized cells (doc/energy_study.rst), and that version is held to the energy bench.

Every term counts charge drawn from VDD at VDD. Charge returned to VSS costs nothing, so a
discharge is free and a line that falls while its partner rises adds no energy.

- In full_swing a missing ML falls to about 0 V during evaluate and is recharged from VDD in the
  next precharge. The matching ML stays high. The search lines return to zero while CLK is low,
  so every column charges one line per search whatever the stream, and the stream does not
  change any term.
- In foot_sharing CFOOT is discharged during precharge and floats during evaluate. A missing ML
  shares its charge with the foot and settles at :math:`V_{ML} = V_{DD} C_{ML} / (C_{ML} +
  C_\mathrm{foot})`, and the recharge draws :math:`C_{ML} (V_{DD} - V_{ML})` from VDD. Moving
  charge from ML to the foot and discharging the foot cost no supply energy. The matching word
  does not move its foot. Each row's foot switch is driven by the clock and charges its gate once
  per cycle. The search lines behave as in full_swing.
- In current_race ML is precharged to 0 V. The matching ML is charged by its source for t_eval,
  and the charge it takes from VDD is returned to VSS in the next precharge. The source stops
  delivering once the line reaches VDD, hence the limit :math:`C_{ML} V_{DD}`. A missing ML is
  held low by its conducting stacks, and its source current flows to the foot for the whole of
  t_eval. The replica keeps its conducting stack in every search and draws the same current as a
  missing row. The search lines stay at the key between searches, so only a column whose key
  bit changes charges a line.
- The feet in full_swing and current_race are tied to VSS and draw nothing.
- The divider draws its current over the whole search period, not only during evaluate.

Note that the race term has a floor. The matching ML must reach about k VDD by SAE, so
:math:`I_\mathrm{race} t_\mathrm{eval} \geq k C_{ML} V_{DD}` and the race term is at least k
times the full_swing match-line term. With the budget inputs below, current race saves more on
the search lines than on the match lines.

Foot-sharing margin
-------------------

A missing ML must end below VREF by the sense margin, which holds when

.. math::

   \frac{V_{DD} C_{ML}}{C_{ML} + C_\mathrm{foot}} \leq k V_{DD} - V_\mathrm{margin}

The sizer makes this check with ``foot_sharing_level``. For k = 0.75 at 1.2 V the foot must be
larger than C_ML / 3 before any margin is counted. Note that the settled level lies well above
the level a full_swing miss reaches, and the keeper on ML pulls it back up if the level is above
the trip point of the keeper's feedback inverter. The keeper current and its effect on the
level are not in this model.

Not modelled
------------

- contention current between the keeper and the discharging stacks
- the charge that uncontacted mid nodes take from a matching ML and its recharge
- leakage

Check against the first-cut budget
----------------------------------

We chose inputs that give the first-cut budget of scheme 1 at tt, 1.2 V and W = B = 16 term by
term: C_ML = 15 fF, C_SL = 11.98 fF, E_decision = 12 fJ, C_latch = 2.78 fF, C_clock = 79.9 fF,
C_replica = 15.3 fF, R_divider = 100 kOhm and a period of 2.01 ns. For the other schemes we set
C_foot = C_ML, C_foot_switch = 0.5 fF, k = 0.75, t_eval = 0.5 ns and I_race = 27 uA, which puts
13.5 fC on the matching ML, exactly k C_ML VDD. The figures are in fJ per search.

.. list-table::
   :header-rows: 1

   * - term
     - full_swing
     - foot_sharing
     - current_race, random
     - current_race, complement
   * - match_lines
     - 324
     - 162
     - 16.2
     - 16.2
   * - search_lines
     - 276
     - 276
     - 138
     - 276
   * - comparators
     - 192
     - 192
     - 192
     - 192
   * - latches
     - 64
     - 64
     - 64
     - 64
   * - clocks
     - 115
     - 115
     - 115
     - 115
   * - replica
     - 22
     - 22
     - 16.2
     - 16.2
   * - feet
     - 0
     - 11.5
     - 0
     - 0
   * - vref_divider
     - 29
     - 29
     - 29
     - 29
   * - race
     - 0
     - 0
     - 243
     - 243
   * - total
     - 1022
     - 871.5
     - 813.4
     - 951.4
   * - per bit (fJ)
     - 3.99
     - 3.40
     - 3.18
     - 3.72

The model gives 1022 fJ (4.0 fJ/bit) for scheme 1 and 3.4 fJ/bit for scheme 2, as in the budget.
For scheme 3 it gives 3.18 fJ/bit against the 2.7 fJ/bit of the budget. The budget figure needs
about 7.5 fC per row, a matching ML of about 0.5 V (0.42 VDD) at SAE, which a threshold near
k VDD with k between 0.7 and 0.8 does not allow (3.11 to 3.25 fJ/bit). The complement stream
costs 17% more than random keys in scheme 3 and nothing more in schemes 1 and 2.

``pytest tests/size/test_energy.py`` holds every term to the calculation written in its test and
holds these budget figures. No simulation has been compared with the model yet. That comparison
belongs to the energy bench (row ``search_energy``), which is not built.
