Match-line sense amplifier
==========================

Each word has one ``ml_sense``, a double-tail comparator that holds ML against VREF when SAE
rises, followed by two inverters and a NAND SR latch that holds MATCH until the next decision.
The first stage is a clocked input pair that turns off again once the decision is made. The
generator didcam/cells/ml_sense.py writes the schematic from a table of sizes. The layout is not
drawn yet.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ML
     - in
     - match line of the word
   * - VREF
     - in
     - reference from the shared divider
   * - SAE
     - in
     - sense enable, high to decide and low to reset
   * - MATCH
     - out
     - high when ML was above VREF at the last SAE edge
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Operation
---------

While SAE is low, two pMOS switches hold the drains of the input pair (FML, FREF) at VDD and the
tail is off. An inverter in the cell makes SAEB, which is high, so the latch tail is off as well.
FML and FREF hold the clamps on, and these keep the latch nodes SET and CLEAR at ground. Both
output inverters then drive OML and OREF high and the NAND latch holds MATCH.

When SAE rises, the tail draws current through the pair, and FML and FREF fall at rates set by
ML and VREF. SAEB falls and the latch tail feeds the cross-coupled latch from LTOP. The node whose
clamp lets go first rises, and the cross-coupled pair regenerates SET and CLEAR to the rails.
FML falls first when ML is above VREF, so SET rises, OML falls and MATCH goes high. Otherwise
CLEAR rises, OREF falls and MATCH goes low.

The tail of the first stage runs through two series nMOS gated by OML and OREF. Once either output
has fallen the tail opens, and FML and FREF stay where they were instead of falling to ground (0.35
to 0.4 V at tt). This saves part of their swing, and it leaves the pair's channel at a small
overdrive, so the pair draws less charge from ML than a first stage that runs to ground. The design
study below gives the figures.

The inverters are there to avoid a memory. In a first version of the StrongARM cell a NAND latch
sat directly on the comparator's latch nodes, and the input device of a NAND gate loads its node
with a full channel in one latch state and almost none in the other. The dynamic run then read ML
10 mV above VREF after a miss as another miss. The inverters load SET and CLEAR equally whatever
MATCH holds, and every dynamic run of ``python -m didcam.size.comparator`` checks that each cycle flips
MATCH.

The names OML, OREF and MATCHB are kept from the StrongARM version. OML and OREF are high in
reset and one of them falls at the decision, which is what the search and wake-up testbenches
probe, and MATCHB is the node they initialise.

Devices
-------

The input pair is one row of fingers of at most 1 um, four a side or a multiple of four,
interleaved ABBA in units of two fingers that share a drain (ML ML VREF VREF VREF VREF ML ML), so
that FML and FREF each have two drain diffusions and both ends of the row are on TAIL. A dummy of
the same size stands at each end, sharing the TAIL diffusion, with its gate and outer side on VSS. Its width and length are what the sizer chooses.
The other devices are fixed, and every characterisation below used them.

.. list-table::
   :header-rows: 1

   * - devices
     - type
     - W / L (um)
     - connection
   * - NDUMA, NDUMB
     - nMOS
     - as one pair finger
     - dummies at the row ends, drain, gate, source and bulk on VSS
   * - NINML1, NINML2
     - nMOS
     - 0.5 / 0.26 each (default pair 1.0 / 0.26 a side)
     - ML side of the input pair, FML to TAIL
   * - NINVREF1, NINVREF2
     - nMOS
     - 0.5 / 0.26 each
     - VREF side of the input pair, FREF to TAIL
   * - NTAIL1
     - nMOS
     - 0.15 / 0.26
     - first-stage tail, TAIL to STOP1, gate SAE
   * - NSTOPML, NSTOPREF
     - nMOS
     - 0.15 / 0.13
     - in series from STOP1 to VSS, gates OML and OREF
   * - PRSTFML, PRSTFREF
     - pMOS
     - 0.15 / 0.13
     - reset of FML and FREF to VDD while SAE is low
   * - PSAEB, NSAEB
     - pMOS, nMOS
     - 0.15 / 0.13
     - inverter SAE to SAEB
   * - PLATTAIL
     - pMOS
     - 0.3 / 0.13
     - latch tail, VDD to LTOP, gate SAEB
   * - PLATML, PLATREF
     - pMOS
     - 0.3 / 0.26
     - latch, LTOP to SET and CLEAR, gates crossed
   * - NLATML, NLATREF
     - nMOS
     - 0.15 / 0.13
     - latch, SET and CLEAR to VSS, gates crossed
   * - NCLAMPML, NCLAMPREF
     - nMOS
     - 0.2 / 0.2
     - clamps, SET to VSS gated by FML and CLEAR to VSS gated by FREF
   * - PSET, NSET, PCLEAR, NCLEAR
     - pMOS, nMOS
     - 0.15 / 0.13
     - inverters SET to OML and CLEAR to OREF
   * - PMATCHA, PMATCHB, NMATCHA, NMATCHB
     - pMOS, nMOS
     - 0.15 / 0.13
     - MATCH = NAND(OML, MATCHB), nMOS in series through MATCHMID
   * - PMATCHBA, PMATCHBB, NMATCHBA, NMATCHBB
     - pMOS, nMOS
     - 0.15 / 0.13
     - MATCHB = NAND(OREF, MATCH), nMOS in series through MATCHBMID

The first-stage tail is weak so that the pair works near threshold, where its gm/ID and so the
gain ahead of the latch are higher. The clamps and the latch pMOS are larger than minimum
because their mismatch, divided by that gain, is the second part of the offset (see below).

Layout
------

``make cells`` draws the cell in build/gds/ml_sense.gds from the sizing report of tcam_16x16, each
device from the list that the schematic is built from, so a change of the generator changes both.
The frame is 21.57 um wide and one row pitch of tcam_bit (4.34 um) high, with the VSS rail on its
bottom edge and the VDD rail on its top edge, centred on the edges as the bits' rails are, so that
mirrored rows share them.

=======  ======================  ========================================
pin      position (um)           drawn as
=======  ======================  ========================================
ML       (0, 1.06)               Metal3 on the west edge, at the bit's ML
VREF     x = 0.69                Metal2 through the whole height
SAE      x = 17.08               Metal2 through the whole height
MATCH    (21.57, 2.30)           Metal3 on the east edge
VDD      top edge                Metal1 rail
VSS      bottom edge             Metal1 rail
=======  ======================  ========================================

The input pair lies at the west end in one diffusion row, its nodes running VSS, TAIL, FML, TAIL,
FREF, TAIL, FREF, TAIL, FML, TAIL, VSS, so that FML and FREF have two inner drain diffusions each
and the two dummies share the TAIL diffusion at the row's ends at the fingers' pitch. The second
stage sits in the middle, drawn point-symmetric, with SET and CLEAR on equal lengths of Metal1
and Metal2 and FML and FREF on equal Metal3 tracks; the tail, the stop devices, the SAEB inverter
and the SR latch follow to the east. A closed ptap ring on VSS encloses every nMOS and a closed
ntap ring on VDD every pMOS; the rings' sides on the frame's edges are the rails.

signoff's drc, lvs and pex pass on the cell (36 devices, 29.3 fF of wiring, 105.9 um2 of drawn
extent). The extracted wiring per net is FML 2.75, FREF 2.81, SET 2.48, CLEAR 2.38, OML 3.45,
OREF 2.88, LTOP 1.93 and TAIL 3.76 fF. A first drawing, 15.8 um long with every net on long Metal3
and Metal4 tracks, had 4.9 and 5.2 fF on SET and CLEAR.

The project's own layout rule, ``make check-layout`` (didcam/rules/sense_amplifier.py), checks every
ml_sense in a GDS: both rings closed around their devices and joined to their supplies, and a dummy
gate on VSS at exactly the fingers' pitch beyond each end of the pair. It names the instance and
what is missing, and fails on a GDS that it cannot read or that holds no ml_sense. The planted fault
``ml_sense_ring_gap`` opens the substrate ring in a copy and must fail it.

On its extracted netlist the cell does not decide in time. benches/offset.sp allows 1.1 ns per
decision; at tt no run decides within it near its trip point, at ss_hot even 128 mV does not flip
MATCH in time, and only ff_hot gives a trip point (+3.1 mV without mismatch). The second stage's
minimum devices drive 2.4 to 3.8 fF of wiring on each node, about three times their own
capacitance, so the latch regenerates too slowly. With its wiring removed the same extracted
devices decide at every corner. In scratch runs on the extracted netlist of ten mismatch samples at
tt, with the second stage's widths (latch, latch tail, output inverters and SR latch) scaled and the
tail and stop devices doubled, twice the widths decided 5 of the 10 samples and four times 8 of 10,
but then the trip points spread to 35 mV, as the clamps no longer hold the larger latch until the
first stage has spoken. With the clamps four times as wide as well, all ten decided within
-12.6 to +10.6 mV. That design (latch, latch tail, inverters and SR latch four times, clamps four
or two times, tail and stop twice) was then tried in the schematic fit, and there samples of the
1.0 x 0.13 um pair no longer decided within 1.1 ns (sample 7 with the clamps at 0.8 um, sample 30
at 0.4 um): the strong latch tail starts the latch before the first stage has built its
difference. The second stage, its clamps and the tail must be sized together against both
netlists, through the sizer and a new fit, and then drawn again, so the offset rows stand in
signoff/pending.

In a run outside the project's benches, with this extracted netlist in every word of tcam_16x16 on
the extracted rows, the array failed ternary_search and search_delay as well. It gave wrong answers
at ss_hot and, with MATCH driving a kit buffer, a delay over 1.0 ns at tt. One cause is the slow
latch above. The other is SAE. The sizer sizes the replica detector that drives SAE for a
sense_enable load that leaves out the drawn cell's own wiring on SAE, so SAE rises late and the
comparators decide late. SE is then held and the precharge starts late, and SAE is still high at the
next rising edge, so the comparators are not reset before the next search. The project's search,
truth and wake-up benches run the schematic comparator, so none of them holds these failures yet,
and both rows stand in signoff/pending.

Design study
------------

The StrongARM cell that came before this one took about 30 fJ per decision, the largest term of
search_energy, and its 1.0 x 0.13 um pair missed sense_offset (48.3 mV). Making its latch small
saves energy, but the latch's mismatch then reaches the input undivided. We therefore compared
three designs with the ports and outputs of ml_sense:

- (a) the StrongARM with a smaller latch: tail 0.5 / 0.26, latch nMOS and pMOS 0.3 / 0.13,
  resets 0.15 / 0.13,
- (b) a double-tail comparator, the cell above without NSTOPML and NSTOPREF, so its first stage
  runs to ground,
- (c) the double-tail comparator with the first-stage stop, as built.

The output stage of all three has every device at 0.15 / 0.13. (a) drives a NOR latch from its
inverters, as the StrongARM cell did, and (b) and (c) drive the NAND latch above, because their
inverter outputs are high in reset. The present cell is listed with its own sizes.

The dynamic figures come from one comparator at tt, 27 C and 1.2 V with the divider of
benches/offset.sp (16 kOhm and 10 pF, no companions), SAE high for 1 ns in every 2 ns cycle with
30 ps edges, and the comparator and its output stage on separate supplies. For the energy, ML
alternates every cycle between VDD (a match) and VREF - 100 mV (a one-bit miss), and the energy
of each supply is taken over the cycle and averaged over three matches and three misses. The SAE
capacitance is the charge drawn from SAE while it is high over VDD, and its energy is that
charge times VDD. For the delay and the kickback, ML steps between VREF + 30 mV and VREF - 30 mV.
The delay is from SAE to MATCH at VDD/2, the slower of the two, at tt and at ss_hot (ss, 125 C,
1.08 V). The kickback is the charge that the ML source delivers while SAE is high with ML 30 mV
above VREF, and beside it the part delivered before the first latch node crosses VDD/2. These
runs used a study testbench that is not kept in the repository (ngspice-45, 2026-12-23).

The offsets are from ``signoff sim signoff/tcam.toml offset --schematic --samples 40 -j 4`` on a
copy of the tree with each design as build/schematic/ml_sense.spice (2026-12-23). The present
cell's offset is that of the previous fit at 1.0 x 0.13 (the same bench and seeds).

.. list-table::
   :header-rows: 1

   * - design, pair W x L (um)
     - energy from VDD, comparator / output stage (fJ)
     - SAE (fF)
     - energy with SAE (fJ)
     - delay tt / ss_hot (ps)
     - kickback on ML, SAE high / before the decision (fC)
     - offset mean, sigma (mV)
     - mean - 3 sigma / mean + 3 sigma, worst sample (mV)
   * - present cell, 1.0 x 0.13
     - 18.3 / 8.8
     - 3.67
     - 32.4
     - 299 / 499
     - 1.42 / 1.19
     - +1.48, 15.61
     - -45.4 / +48.3, +29.4 (seed 20)
   * - (a), 1.0 x 0.13
     - 10.8 / 3.2
     - 2.61
     - 17.7
     - 222 / 393
     - 1.42 / 1.31
     - +0.54, 21.13
     - -62.8 / +63.9, -51.6 (seed 39)
   * - (a), 1.0 x 0.26
     - 13.5 / 3.2
     - 2.63
     - 20.5
     - 246 / 440
     - 2.37 / 2.15
     - -1.06, 26.25
     - -79.8 / +77.7, -61.4 (seed 39)
   * - (b), 1.0 x 0.26
     - 17.6 / 3.1
     - 1.65
     - 23.1
     - 282 / 470
     - 2.38 / 1.72
     - +1.12, 16.59
     - -48.7 / +50.9, +37.9 (seed 13)
   * - (c), 1.0 x 0.26
     - 14.7 / 3.5
     - 1.44
     - 20.2
     - 308 / 509
     - 1.42 / 1.13
     - +2.42, 12.42
     - -34.8 / +39.7, +38.1 (seed 28)

We chose (c). It is the only design that holds both 45 mV rows, by 5.3 mV (sense_offset) and
6.9 mV (the worst sample). It draws no more charge from ML than the present pair, although its
pair has twice the area, and it takes 20.2 fJ per decision with SAE, 38 % less than the present
cell. Its SAE load is 1.44 fF against 3.67 fF. It is 10 ps slower than the present cell at 30 mV,
because its first stage is weak.

- (a) misses both offset rows at either pair. With the longer pair the offset grows, so the
  small latch's mismatch, not the pair's, sets it.
- (b) has the devices of (c), but its first stage runs to ground. It takes 2.9 fJ more, draws
  2.38 fC from ML and misses both offset rows. The stop is what brings (c) under 45 mV in these
  40 samples. We have not traced why it lowers the sigma as well as the kickback.

(c) misses the 12 fJ per decision that the energy budget aimed at. Its 20.2 fJ split by supply
(same testbench) as 6.0 fJ through the first-stage resets, 7.4 fJ through the latch tail, 1.3 fJ
through the SAEB inverter, 3.5 fJ in the output stage and 2.1 fJ from SAE. Of the 6.2 fC that
the latch tail delivers per decision, 5.8 fC leaves through the clamps, either while FML and
FREF are still high or when SET or CLEAR is reset, so a latch tail that turns on later is the
next thing to try. The first stage's share is mostly the pair's channel charge, which the
0.26 um2 pair needs for its offset. With MATCH steady, as it is for most words of a search (a
miss in every cycle), the output stage takes 1.4 fJ instead of 3.5 fJ.

At ff_hot (ff, 125 C, 1.32 V) the winning clamp is still partly on after the stop, because FML or
FREF stays near 0.5 V, and it draws a static current from the latch tail while SAE is high. At
ff_hot (c) takes 35.4 fJ per decision with SAE. A series nMOS on each clamp, gated by that side's
output, with SET and CLEAR reset by SAEB (four more devices), removes the current and brings
ff_hot to 31.8 fJ, but it costs 1.3 fJ and 22 ps at tt. We have not taken it, because
search_energy is judged at tt.

Offset testbench
----------------

benches/offset.sp measures one sample's signed trip point. signoff supplies the models with
mismatch, ``.option seed=N``, the temperature, ``.param vdd`` and the ml_sense netlist, and runs
the deck once per sample. The deck holds:

- VREF behind the divider's 16 kOhm source resistance from an ideal 0.8 VDD, with 10 pF of
  decoupling to ground (the value the sizer assumes for tcam_ctrl),
- the comparator under test with ML driven by an ideal source at the divider's open-circuit
  level plus the step under test,
- one companion comparator on the same VREF node with ML held at VDD (a matched word), the
  ml_sense of tcam_16x16 with every width times 15, which kicks VREF on every SAE edge as the 15
  other words of a 16-word array do. It is written by didcam/stimulus/ into build/tcam_16x16/offset.inc
  and stands after the comparator under test, so each seed gives that comparator the same draw as
  the 15 separate companions did. On ten samples the two benches agree within 0.25 mV, and a
  sample takes 1.85 s in place of 18.2 s (doc/benches.rst).

Every decision is one transient of 1.1 ns from the operating point, with SAE rising at 0.1 ns in
30 ps, and MATCH is read at its end. MATCH above 0.8 VDD is a match, below 0.2 VDD a miss, and
anything between fails the run. The deck first decides both ends of the range of +-128 mV, then
bisects ML - VREF in 10 steps to an interval of 0.25 mV and prints its midpoint as
``offset_mv``, with ``offset_abs_mv`` beside it. A positive offset means that ML must be above
VREF by that much to read as a match. A trip point outside the range or an undecided MATCH
prints an ``Error:`` line and no figure, so signoff voids the run. Each decision is also echoed as
a ``decision`` line, which carries no figure.

signoff takes the rows sense_offset (3 sigma about the mean of ``offset_mv``, 40 samples) and
sense_offset_worst (every sample's ``offset_abs_mv``) from this deck, both against 45 mV. The
statistic "3sigma" gives mean - 3 sigma and mean + 3 sigma, and signoff's code that we read
judges the magnitude of both against the bar. The systematic mean therefore counts in both rows.
signoff cannot run the deck until ml_sense is drawn and extracted.

The kit draws the mismatch of each device instance with ``agauss`` when ngspice reads the
netlist, in netlist order, from the seed that ``.option seed=N`` sets. The same seed repeats
every sample exactly and two seeds give different devices (tests/size/test_comparator.py runs both
cases). The draw survives ``alter`` of the step source between transients. Because the draws
follow the netlist order, reordering the devices of ml_sense changes every sample. ML comes from
an ideal source, so the kickback onto ML is not in the offset. It is a figure of its own below,
and the sizer turns it into a droop with its ML capacitance.

With 1 pF of decoupling the 15 separate companions of the StrongARM cell moved the trip point by
-10 to -26 mV, which led to the 10 pF. The fit in didcam/data/comparator_fit.json was made with the
wide companion, which ``offset_deck`` builds at the pair size under test. At 10 pF they move the trip point of this cell by less than
1 mV (the nominal trip points below).

Characterisation
----------------

``python -m didcam.size.comparator fit`` builds the model file didcam/data/comparator_fit.json. For
each of four input-pair sizes (1.0 x 0.13, 1.0 x 0.26, 2.0 x 0.26 and 2.6 x 0.5 um) it runs:

- 40 samples of benches/offset.sp at tt, 27 C and 1.2 V with ``.lib cornerMOSlv.lib
  mos_tt_mismatch`` and ``.option seed=1`` to ``seed=40``, the same seeds at every size,
- the same deck with ``mos_tt`` (no mismatch), once with the companion and once without,
- a dynamic run at ``mos_tt`` with one comparator and the same divider, through five SAE cycles
  of 2 ns (high for 1 ns) with ML - VREF at -30, +30, -30, +10 and -10 mV,
- an AC run at 1 MHz with SAE low and ML at 0.96 V and at 1.2 V.

The sweep holds 1.0 x 0.26 because that is where this cell meets the 45 mV rows, and the sizer
can only choose a swept size. It replaced 4.0 x 0.13, which has the area of 2.0 x 0.26 with
twice the drain capacitance.

The command prepends to the deck what signoff would (models, seed, ``.temp``, the ml_sense
netlist and ``.param vdd``), reads ``offset_mv``, bisects the echoed decisions again in Python and
fails when the two disagree. Every run has its own folder under build/comparator/ with the kit's
.spiceinit beside the deck, PDK=ihp-sg13g2, OMP_NUM_THREADS=1 and ``option num_threads=1``. Four
workers share the cores. Any failed run, error line, undecided MATCH or missing figure fails the
command. ``python -m didcam.size.comparator run --w W --l L`` does the same for one size and writes no
model, and ``--mismatch-in pair|latch|other`` keeps the mismatch of one group of devices only,
through the kit's ``mm_ok=0`` on the rest. The latch group is the whole second stage (NLAT*,
PLAT* with PLATTAIL, NCLAMP*).

In the dynamic run the delay is taken from SAE at VDD/2 to MATCH at VDD/2. The energy is the
supply energy over one 2 ns cycle from 0.1 ns before SAE rises, and it does not include SAE,
whose load is a figure of its own (the sizer counts SAE with the clock nets). The kickback is
the charge that the ML source delivers into ML while SAE is high (from 20 ps before the edge to
20 ps before it falls), which equals the charge a floating ML would lose. The same charge is
taken on the VREF pin, on the falling edge and from the SAE source. Each measured cycle must flip
MATCH once while SAE is high and hold it until SAE falls.

The committed fit (``python -m didcam.size.comparator fit --jobs 4``, 2026-12-24, ngspice-45) took 176
ngspice runs, 401 ngspice core-seconds and 102 s of wall time on 4 workers of 8 cores, with the one wide
companion of the offset bench. It was made for the drawn pair: four fingers a side, interleaved ABBA in
two-finger units, with the dummies on TAIL (section Devices).

Offset
------

The committed fit gave, in mV (sigma with n - 1, as signoff takes it):

.. list-table::
   :header-rows: 1

   * - pair W x L (um), fingers a side
     - mean
     - sigma
     - 3 sigma
     - mean - 3 sigma / mean + 3 sigma
     - worst sample
     - trip point, no mismatch, with companions / alone
   * - 1 x 0.13, 4
     - +0.56
     - 15.69
     - 47.1
     - -46.5 / +47.6
     - -36.1 (seed 39)
     - -0.38 / -0.12
   * - 1 x 0.26, 4
     - +0.64
     - 12.44
     - 37.3
     - -36.7 / +38.0
     - -25.6 (seed 39)
     - -0.38 / -0.12
   * - 2 x 0.26, 4
     - +0.33
     - 9.23
     - 27.7
     - -27.4 / +28.0
     - +20.4 (seed 31)
     - -0.38 / +0.12
   * - 2.6 x 0.5, 4
     - +0.30
     - 7.72
     - 23.2
     - -22.9 / +23.5
     - +18.9 (seed 31)
     - -0.62 / -0.12

The three larger sizes hold both 45 mV rows, and the two largest also hold the sizer's 33 mV.
The mean is within 0.7 mV of zero at every size, and the trip point without mismatch within
0.7 mV. With the earlier pair (two fingers a side, dummies on VSS) the mean was +0.6 to +3.4 mV.
It is fitted as +0.79 - 0.20 W mV. Sigma is fitted as sqrt(A^2 / (W L) + floor^2) with
A = 5.23 mV um and a floor of 6.25 mV (the single-term A_off is 6.15 mV um). The sizer reads both, and scales the
mean to the array's word count and VREF decoupling.

Fitted models
-------------

The model file holds each figure against the pair's W and L (one side, um), fitted by least
squares over the four sizes, with its residuals. The sizer reads a + b W L. For each linear
figure the fit a_w + b_w W is stored beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - residuals at the four sizes
   * - offset sigma
     - A_off / sqrt(W L), A_off = 6.15 mV um
     - -1.36, +0.38, +0.71, +2.33 mV
   * - offset sigma with a floor
     - sqrt(A^2 / (W L) + floor^2), A = 5.23 mV um, floor = 6.25 mV
     - -0.11, +0.43, -0.34, -0.03 mV
   * - offset mean
     - +0.79 - 0.20 W mV
     - -0.03, +0.05, -0.06, +0.03 mV
   * - input capacitance
     - 0.87 + 2.52 W L fF
     - -0.05, -0.23, +0.38, -0.10 fF
   * - energy per decision from VDD
     - 17.7 + 8.9 W L fJ
     - -0.3, -0.4, +1.0, -0.3 fJ
   * - delay at 30 mV
     - 294 + 92 W L ps
     - -0.0, -5.3, +7.1, -1.8 ps
   * - kickback onto ML
     - 0.95 + 1.54 W L fC
     - -0.14, +0.05, +0.16, -0.06 fC
   * - SAE load
     - 1.51 - 0.11 W L fF
     - within 0.04 fF

The per-size figures are in the file under ``sizes``.

.. list-table::
   :header-rows: 1

   * - pair W x L (um)
     - C at ML, VREF / VDD (fF)
     - energy, ML above / below (fJ)
     - delay at +-30 mV (ps)
     - delay at +-10 mV (ps)
     - kickback on ML / VREF at SAE rising (fC)
     - SAE load (fF)
   * - 1 x 0.13
     - 1.14 / 1.15
     - 18.6 / 18.6
     - 271 / 306
     - 322 / 355
     - 1.01 / 0.99
     - 1.52
   * - 1 x 0.26
     - 1.30 / 1.30
     - 19.6 / 19.6
     - 280 / 312
     - 331 / 363
     - 1.40 / 1.34
     - 1.49
   * - 2 x 0.26
     - 2.56 / 2.55
     - 23.4 / 23.2
     - 316 / 349
     - 366 / 398
     - 1.91 / 1.80
     - 1.42
   * - 2.6 x 0.5
     - 4.04 / 3.95
     - 29.3 / 28.7
     - 381 / 411
     - 434 / 466
     - 2.90 / 2.61
     - 1.38

A miss (ML below VREF) is about 30 ps slower than a match, because MATCH falls through the series
nMOS of its NAND gate after MATCHB has risen. The kickback on the falling edge returns the same
charge within about 3 %.

Hand calculation
----------------

sg13g2_moslv_mod_mismatch.lib gives every sg13_lv_nmos instance ``delvto = agauss(0,
sg13g2_lv_nmos_delvto_mm / sqrt(m * l * w * 1e12), 1)``, with w and l in metres and
sg13g2_lv_nmos_delvto_mm = 0.0039 in sg13g2_moslv_mismatch.lib. One instance therefore has
sigma(VT) = 3.9 mV um / sqrt(W L). A side of N fingers of W/N averages N independent draws, which
gives 3.9 mV um / sqrt(W L) for the side, and the pair's difference has sigma(delta VT) =
sqrt(2) x 3.9 = 5.5 mV um / sqrt(W L). The same file also draws factuo (0.5 % um, scaled with
area like delvto) and an absolute width and length of each instance (4 nm and 2 nm sigma, not
scaled with area), which this estimate leaves out.

.. list-table::
   :header-rows: 1

   * - pair W x L (um)
     - Pelgrom, pair VT alone (mV)
     - Monte Carlo, whole comparator (mV)
   * - 1.0 x 0.13
     - 15.3
     - 16.3
   * - 1.0 x 0.26
     - 10.8
     - 12.4
   * - 2.0 x 0.26
     - 7.6
     - 9.5
   * - 2.6 x 0.5
     - 4.8
     - 9.6

The second stage adds a term that does not shrink with the pair, the floor of the fit. To see
its size, we ran ``python -m didcam.size.comparator run --w 1.0 --l 0.26 --mismatch-in GROUP`` with
the same 40 seeds for each group (2026-12-23, 44 runs and 656 to 739 core-seconds each):

.. list-table::
   :header-rows: 1

   * - mismatch in
     - sigma (mV)
   * - input pair only (NIN*)
     - 11.39
   * - second stage only (NLAT*, PLAT*, NCLAMP*)
     - 7.37
   * - every other device
     - 0.72
   * - all (the fit)
     - 12.42

The pair alone gives 11.4 mV against the 10.8 mV of its VT, which the mobility and the absolute
W and L draws account for. The second stage's 7.4 mV is the clamp and latch mismatch divided by
the first stage's gain, which is about 5 when the clamps let go. The parts add in quadrature to
13.6 mV against 12.4 mV for all devices together. A sigma from 40 samples carries about 11 % of
statistical error, so this split is approximate.

Sign-off
--------

After ``make sizing netlists`` with this model file the sizer chose the 1.0 x 0.26 um pair for
tcam_16x16, tcam_8x8 and tcam_32x8 (2.0 x 0.26 um for tcam_64x32) and VREF = 0.72 VDD for
tcam_16x16. signoff then gave, on the schematic (2026-12-23):

- ``signoff sim signoff/tcam.toml offset --schematic --samples 40``: sense_offset 39.7 mV
  (mean - 3 sigma -34.8 mV, mean + 3 sigma +39.7 mV) and sense_offset_worst 38.1 mV (sample 28),
  both met against 45 mV,
- ``signoff sim signoff/tcam.toml search --schematic``, at tt, ss_hot and ff_hot, with MATCH
  unloaded:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_hot
     - limit
   * - search_delay (ns)
     - 0.549
     - 0.912
     - 0.431
     - at most 1.0
   * - sense_margin_match (mV)
     - 112.4
     - 101.3
     - 125.8
     - at least 75
   * - sense_margin_miss (mV)
     - 405.7
     - 348.7
     - 333.3
     - at least 75
   * - sense_margin_key10 (mV)
     - 127.5
     - 106.2
     - 67.5
     - at least 75
   * - ternary_search, search_key10 (misses)
     - 0
     - 0
     - 0
     - 0

``signoff sim signoff/tcam.toml energy --schematic --corner tt`` gave 4.81 fJ per bit
(1231 fJ per search) for search_energy, still missed against 3.0 fJ. The same bench on a copy of
the tree with the StrongARM cell put back into tcam_16x16 gave 5.48 fJ per bit (1403 fJ per
search), so this cell saves 172 fJ per search, 10.7 fJ per word.

sense_margin_key10 is missed at ff_hot. It was missed before this cell as well (74.9 mV on the
tree just before the change, with VREF = 0.71 VDD). On that earlier sizing, in a scratch copy of
the tree with only ml_sense replaced, this cell gave 78.6 mV at ff_hot, 0.907 ns of
search_delay at ss_hot and 114.7 mV of sense_margin_match. The new model file moved the sizer
to VREF = 0.72 VDD, 13 mV higher at ff_hot, which takes the same from every match margin. The
sizer's own estimate misses search_delay by 13 % in both cases (build/tcam_16x16/sizing.md), and
we have not traced which of the model's figures moved its choice of VREF.

Open points
-----------

- sense_margin_key10 is 67.5 mV at ff_hot with the sizer's VREF = 0.72 VDD. The sizer's choice of
  VREF, not the comparator, decides this row now.
- The energy per decision is 20.2 fJ with SAE at tt, against the 12 fJ aimed at. Turning the
  latch tail on later, once FML or FREF has fallen, is the next step (see the design study).
- At ff_hot the winning clamp draws a static current while SAE is high (35.4 fJ per decision
  there, 31.8 fJ with the clamp cut of the design study).
- The drawn cell does not decide within the offset testbench's 1.1 ns at tt and ss_hot (section
  Layout), so sense_offset and sense_offset_worst stand in signoff/pending.
- The schematic, too, left one of 1000 samples undecided in that window (sample 415, MATCH at
  0.63 VDD, on 71613a9); the other 999 gave 31.7 mV at 3 sigma about the mean and -34.1 mV at
  worst. The summary of doc/offset_mc.rst refuses such a run, so that note keeps the run of 5adca12.
- tcam_ctrl must provide the 10 pF of VREF decoupling that the offset testbench assumes.
