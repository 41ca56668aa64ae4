Energy study, first record
==========================

The search energy row (3.0 fJ/bit at tt, 1.2 V, on the extracted 16x16 array) is the design's main
study. This first record holds the sizer's predictions for the three sensing schemes. Nothing here
is measured yet, because the energy bench needs the array and its periphery. The figures are from
``make sizing`` (``didcam size`` on the four committed specs) with the lookup of ``make lut`` and
the comparator fit in didcam/data/comparator_fit.json. The tables were last written from the reports
of the commit that scales the sizer's gate delays with the corner (doc/sizer.rst), which left the
full-swing and foot-sharing figures of tcam_16x16 as they were.

Predictions
-----------

Energy per search and bit at tt, 27 C, 1.2 V, with the sizes the sizer chose for each scheme:

.. list-table::
   :header-rows: 1

   * - array
     - full swing (fJ/bit)
     - foot sharing (fJ/bit)
     - current race (fJ/bit)
     - preferred
   * - tcam_8x8
     - 9.85
     - 8.52
     - 10.54
     - none (see below)
   * - tcam_16x16
     - 5.75
     - 4.48
     - 6.28
     - none (see below)
   * - tcam_32x8
     - 8.16
     - 6.67
     - 8.56
     - none (see below)
   * - tcam_64x32
     - 4.06
     - 2.81
     - 4.47
     - none (see below)

The 16x16 terms at tt (fJ per search):

.. list-table::
   :header-rows: 1

   * - term
     - full swing
     - foot sharing
     - current race
   * - match lines
     - 521.0
     - 184.7
     - 47.2
   * - search lines
     - 221.4
     - 221.4
     - 110.7
   * - comparators
     - 486.7
     - 486.7
     - 486.7
   * - output latches
     - 64.5
     - 64.5
     - 64.5
   * - clock nets
     - 115.2
     - 115.2
     - 115.2
   * - replica row
     - 34.7
     - 34.7
     - 47.2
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
     - 707.7
   * - total
     - 1472.4
     - 1147.6
     - 1607.9

Preferred scheme
----------------

The first record preferred foot sharing for the 16-bit words, as the scheme with the least
typical energy among those that met both sense margins. The sizer now ranks a miss of a
specification limit ahead of any miss of its own margins (doc/sizer.rst), and every scheme of every
spec keeps a comparator whose predicted offset misses the 45 mV limit, so no scheme is preferred in
the reports of ``make sizing``. Foot sharing is still the cheapest at 4.48 fJ/bit: a missing ML
shares its charge with the row's foot node and stops near 0.77 V at tt (0.70 V at ss, 125 C,
1.08 V) instead of falling to 0 V, which takes 65 % off the match-line term. The arrays are built
with the full-swing scheme of the first cut until the energy study and its review choose.
The current race
cannot hold a one-bit mismatch: its source must lift a matching ML of about 25 fF past VREF within
the 0.27 ns left by the comparator, which needs 86 to 93 uA, more than a single stack sinks (25 uA
at ss, 125 C, 48 uA at tt), so every margin of that scheme is missed. For the 8-bit words no scheme meets the key (1,0) margin, because the charge of 2 B mid
nodes weighs more against a shorter ML.

No scheme reaches 3.0 fJ/bit on the 16x16 array. The causes, in order of size:

- The comparator takes 30 fJ per decision (486.7 fJ for 16 words) against 12 fJ in the first-cut
  budget. Its latch and tail were made long to bring the latch's own mismatch down (doc/comparator.rst).
- C_ML is 24.7 fF at the worst corner against 15 fF in the budget. The compare cell's Metal1 strap
  and two ML contacts add about 1 fF per bit (doc/bitcell.rst).
- With the budget's comparator energy (192 fJ), foot sharing would come to about 3.3 fJ/bit.

Margins that are missed
-----------------------

The comparator sets the offset, the delay and the kickback onto ML. A pair large enough for 33 mV
at 3 sigma (about 2 x 0.26 um, 28.9 mV) draws about 4.9 fC from ML as it decides, against 1.8 fC
for 1.0 x 0.13 um, and on a 25 fF ML that takes the key (1,0) match margin below the 75 mV limit.
The sizer therefore keeps the 1.0 x 0.13 um pair with its predicted 47.3 mV, and lists the offset
limit as missed. On the schematic of tcam_16x16 the search bench measures a match margin of 108 mV
or more with that pair (doc/periphery.rst). On the 8-bit words the key (1,0) margin is missed as
well.

The systematic offset comes from the other comparators kicking the shared VREF node. With 1 pF of
decoupling the first fit gave means of -7 to -26 mV, which no pair could carry within 33 mV. The
sizer and benches/offset.sp now take 10 pF, and the fit run again there gives -2.3 to +1.5 mV.
The wake-up time after EN (second review, case S3) grows to about 5 x 16 kOhm x 10 pF = 0.8 us,
which tcam_ctrl and the datasheet must state.

Next steps
----------

- A faster, lower-energy comparator: a smaller latch with an input offset that meets 33 mV at a
  smaller pair, measured again by ``python -m didcam.comparator fit``.
- A compare cell with one shared ML contact and no Metal1 strap across the bit.
- The energy bench on the extracted 16x16 array, held to these predictions.
