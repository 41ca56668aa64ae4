Match-line sense amplifier
==========================

Each word has one ``ml_sense``, a clocked StrongARM comparator that holds ML against VREF = 0.8
VDD when SAE rises, followed by two inverters and a NOR SR latch that holds MATCH until the next
decision. The generator didcam/cells/ml_sense.py writes the schematic from a table of sizes. The
layout is not drawn yet.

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

While SAE is low, four pMOS switches hold the input-pair drains (FML, FREF) and the latch nodes
(OML, OREF) at VDD and the tail is off. Both inverters then drive SET and CLEAR low and the NOR
latch holds MATCH. When SAE rises, the tail pulls TAIL down and the input pair discharges FML
and FREF at rates set by ML and VREF. The cross-coupled nMOS and pMOS then regenerate OML and OREF
to the rails. OML falls when ML is above VREF, so SET rises and MATCH goes high. Otherwise OREF
falls, CLEAR rises and MATCH goes low.

The inverters are there to avoid a memory. In a first version the NAND latch sat directly on OML
and OREF, and the input device of a NAND gate loads its latch node with a full channel in one
latch state and almost none in the other. The dynamic run of ``python -m didcam.comparator run
--w 2.0 --l 0.26`` (below) then read ML 10 mV above VREF after a miss as another miss. The two
inverters load OML and OREF equally whatever MATCH holds, and every dynamic run now checks that
each cycle flips MATCH.

Devices
-------

The input pair is one row of fingers of at most 1 um, ML and VREF interleaved ABBA, with a
shorted dummy of the same size at each end. Its width and length are what the sizer chooses.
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
     - 1.0 / 0.26 each (default pair 2.0 / 0.26 a side)
     - ML side of the input pair, FML to TAIL
   * - NINVREF1, NINVREF2
     - nMOS
     - 1.0 / 0.26 each
     - VREF side of the input pair, FREF to TAIL
   * - NTAIL1
     - nMOS
     - 0.5 / 0.26
     - tail switch, TAIL to VSS, gate SAE
   * - NLATML, NLATREF
     - nMOS
     - 1.0 / 0.26
     - latch, OML to FML and OREF to FREF, gates crossed
   * - PLATML, PLATREF
     - pMOS
     - 0.5 / 0.13
     - latch, OML and OREF to VDD, gates crossed
   * - PRSTFML, PRSTFREF, PRSTOML, PRSTOREF
     - pMOS
     - 0.3 / 0.13
     - reset of FML, FREF, OML and OREF to VDD while SAE is low
   * - PSET, NSET, PCLEAR, NCLEAR
     - pMOS, nMOS
     - 0.4 / 0.13, 0.2 / 0.13
     - inverters OML to SET and OREF to CLEAR
   * - PMATCHA, PMATCHB, NMATCHA, NMATCHB
     - pMOS, nMOS
     - 0.6 / 0.13, 0.3 / 0.13
     - MATCH = NOR(CLEAR, MATCHB)
   * - PMATCHBA, PMATCHBB, NMATCHBA, NMATCHBB
     - pMOS, nMOS
     - 0.6 / 0.13, 0.3 / 0.13
     - MATCHB = NOR(SET, MATCH)

The tail and the latch nMOS are longer than minimum to keep the latch's mismatch small at the
input. A weak tail keeps the input pair near threshold while FML and FREF fall, where its
gm/ID and so the gain ahead of the latch are higher. These two sizes came from exploratory runs
during the design (16 samples without companions, by scripts that were not kept). In those, a
1.0 / 0.13 tail with 0.5 / 0.13 latch nMOS gave about 18 mV of sigma from the latch nMOS alone
at the default pair, and a tail 1 um long left MATCH undecided 1 ns after SAE. The price of the
chosen sizes is about 330 ps from SAE to MATCH.

Offset testbench
----------------

benches/offset.sp measures one sample's signed trip point. signoff supplies the models with
mismatch, ``.option seed=N``, the temperature, ``.param vdd`` and the ml_sense netlist, and runs
the deck once per sample. The deck holds:

- VREF behind the divider's 16 kOhm source resistance from an ideal 0.8 VDD, with 10 pF of
  decoupling to ground (the value the sizer assumes for tcam_ctrl, see below),
- the comparator under test with ML driven by an ideal source at the divider's open-circuit
  level plus the step under test,
- 15 companion comparators on the same VREF node, each with ML held at VDD (a matched word),
  which kick VREF on every SAE edge as the other words of a 16-word array do.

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
every sample exactly and two seeds give different devices (tests/test_comparator.py runs both
cases). The draw survives ``alter`` of the step source between transients. ML comes from an ideal
source, so the kickback onto ML is not in the offset. It is a figure of its own below, and the
sizer turns it into a droop with its ML capacitance.

Characterisation
----------------

``python -m didcam.comparator fit`` builds the model file didcam/data/comparator_fit.json. For
each of four input-pair sizes it runs:

- 40 samples of benches/offset.sp at tt, 27 C and 1.2 V with ``.lib cornerMOSlv.lib
  mos_tt_mismatch`` and ``.option seed=1`` to ``seed=40``, the same seeds at every size,
- the same deck with ``mos_tt`` (no mismatch), once with the 15 companions and once without,
- a dynamic run at ``mos_tt`` with one comparator and the same divider, through five SAE cycles
  of 2 ns (high for 1 ns) with ML - VREF at -30, +30, -30, +10 and -10 mV,
- an AC run at 1 MHz with SAE low and ML at 0.96 V and at 1.2 V.

The command prepends to the deck what signoff would (models, seed, ``.temp``, the ml_sense
netlist and ``.param vdd``), reads ``offset_mv``, bisects the echoed decisions again in Python and
fails when the two disagree. Every run has its own folder under build/comparator/ with the kit's
.spiceinit beside the deck, PDK=ihp-sg13g2, OMP_NUM_THREADS=1 and ``option num_threads=1``. Four
workers share the cores. Any failed run, error line, undecided MATCH or missing figure fails the
command. ``python -m didcam.comparator run --w W --l L`` does the same for one size and writes no
model, and ``--mismatch-in pair|latch|other`` keeps the mismatch of one group of devices only,
through the kit's ``mm_ok=0`` on the rest.

In the dynamic run the delay is taken from SAE at VDD/2 to MATCH at VDD/2. The energy is the
supply energy over one 2 ns cycle from 0.1 ns before SAE rises. The kickback is the charge that
the ML source delivers into ML while SAE is high (from 20 ps before the edge to 20 ps before it
falls), which equals the charge a floating ML would lose. The same charge is taken on the VREF
pin, on the falling edge and from the SAE source. Each measured cycle must flip MATCH once while
SAE is high and hold it until SAE falls.

The run recorded in the model file took 176 ngspice runs, 1758 ngspice core-seconds and 443 s
of wall time on 4 workers of 8 cores.

Offset
------

The committed fit (``python -m didcam.comparator fit``, recorded in
didcam/data/comparator_fit.json: tt, 27 C, 1.2 V, 40 samples with seeds 1 to 40 at every size,
15 companions on 10 pF, 176 ngspice runs in 491 s on 4 workers, 1944 core-seconds) gave, in mV:

.. list-table::
   :header-rows: 1

   * - pair W x L (um), fingers a side
     - mean
     - sigma
     - 3 sigma
     - mean - 3 sigma / mean + 3 sigma
     - worst sample
     - trip point, no mismatch, with companions / alone
   * - 1 x 0.13, 2
     - 1.48
     - 15.61
     - 46.8
     - -45.4 / +48.3
     - 29.4 (seed 20)
     - -1.12 / -0.12
   * - 4 x 0.13, 4
     - -2.32
     - 8.37
     - 25.1
     - -27.4 / +22.8
     - 24.1 (seed 29)
     - -2.62 / -0.12
   * - 2 x 0.26, 2
     - -1.04
     - 9.62
     - 28.9
     - -29.9 / +27.8
     - -23.9 (seed 39)
     - -1.62 / -0.12
   * - 2.6 x 0.5, 4
     - -2.20
     - 8.39
     - 25.2
     - -27.4 / +23.0
     - 25.6 (seed 29)
     - -2.12 / -0.12

With 10 pF the companions move the trip point by 1 to 2.5 mV, and the fitted mean is
+1.93 -1.23 W mV. Sigma is fitted as sqrt(A^2 / (W L) + floor^2) with
A = 5.14 mV um and a floor of 6.15 mV (the single-term A_off is 6.14 mV um). The sizer reads
both, and scales the mean to the array's word count and VREF decoupling. The three larger sizes
hold the sizer's 33 mV and both 45 mV rows with their mean counted.

The first fit, below, was run with 1 pF of decoupling. Its companions moved the trip point by
-10 to -26 mV, which led to the 10 pF above. Its tables are kept as the record of that run; the
fitted figures other than the offset moved by less than 3 % between the two runs.

The figures are from ``python -m didcam.comparator fit`` (the run recorded in
didcam/data/comparator_fit.json), in mV. Sigma is the sample standard deviation of the 40
samples (with n - 1, as signoff takes it), and the worst sample names its seed.

.. list-table::
   :header-rows: 1

   * - pair W x L (um), fingers a side
     - mean
     - sigma
     - 3 sigma
     - mean - 3 sigma
     - worst sample
     - trip point, no mismatch, with companions / alone
   * - 1.0 x 0.13, 2
     - -7.41
     - 15.72
     - 47.2
     - -54.6
     - -38.1 (seed 39)
     - -9.88 / -0.63
   * - 4.0 x 0.13, 4
     - -25.82
     - 8.40
     - 25.2
     - -51.0
     - -37.6 (seed 11)
     - -26.13 / -2.13
   * - 2.0 x 0.26, 2
     - -14.86
     - 9.51
     - 28.5
     - -43.4
     - -37.4 (seed 39)
     - -15.38 / -1.38
   * - 2.6 x 0.5, 4
     - -20.03
     - 8.01
     - 24.0
     - -44.1
     - -34.9 (seed 24)
     - -19.88 / -2.13

The mean is systematic. Without mismatch the trip point of a comparator alone is -0.6 to -2.1 mV,
and the 15 companions move it to -10 to -26 mV, within 2.5 mV of each sample mean. Every
comparator pulls charge out of VREF into its input channel as SAE rises, and 16 of them on 1 pF
lower VREF while the decision is still being made, so a word reads as a match with ML below
VREF. This shift grows with W rather than W L, because it is the part of the kickback that
arrives before the decision.

Against the 45 mV rows, 2.0 x 0.26 and 2.6 x 0.5 hold both (mean - 3 sigma of -43.4 and
-44.1 mV, worst samples -37.4 and -34.9 mV), and the other two sizes fail sense_offset by their
mean - 3 sigma. None reaches the sizer's 33 mV once the mean is counted. The 3 sigma about the
mean alone is below 33 mV at the three larger sizes.

Fitted models
-------------

The table below is that of the first (1 pF) fit. The committed file holds the 10 pF fit, whose
offset terms are given above and whose other figures lie within 3 % of these.

The model file holds each figure against the pair's W and L (one side, um), fitted by least
squares over the four sizes, with its residuals. The sizer reads a + b W L. For each linear
figure the fit a_w + b_w W is stored beside it. W follows the four sizes more closely only for
the input capacitance and the mean offset. The latch's share of the offset does not shrink with
the pair, so the single-term Pelgrom fit leaves residuals of up to 2.6 mV, and a fit with a
floor (also stored) follows the four sizes within 0.9 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - residuals at the four sizes
   * - offset sigma
     - A_off / sqrt(W L), A_off = 6.13 mV um
     - -1.29, -0.10, +1.01, +2.63 mV
   * - offset sigma with a floor
     - sqrt(A^2 / (W L) + floor^2), A = 5.25 mV um, floor = 5.77 mV
     - +0.06, -0.89, +0.22, +0.63 mV
   * - offset mean
     - -2.29 - 6.14 W mV (a fit in W L leaves up to 9.6 mV)
     - +1.02, +1.04, -0.29, -1.77 mV
   * - input capacitance
     - 1.70 + 2.08 W L fF (0.35 + 1.10 W fits better, within 0.78 fF)
     - -0.85, +1.56, -0.29, -0.43 fF
   * - energy per decision
     - 27.7 + 20.8 W L fJ
     - -2.0, +3.7, -0.7, -1.0 fJ
   * - delay at 30 mV
     - 285 + 88 W L ps
     - +1.9, +0.4, -3.2, +0.9 ps
   * - kickback onto ML
     - 0.80 + 7.88 W L fC
     - -0.40, +0.80, -0.19, -0.20 fC
   * - SAE load
     - 3.64 + 0.02 W L fF
     - within 0.01 fF

The order of the residuals is that of the table above. In that first run the key
``offset.mean`` held the sample mean of the largest magnitude (-25.8 mV); the sizer now reads the
fitted mean against W instead.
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
   * - 1.0 x 0.13
     - 1.12 / 1.12
     - 28.6 / 28.4
     - 298 / 248
     - 337 / 286
     - 1.42 / 1.40
     - 3.64
   * - 4.0 x 0.13
     - 4.32 / 4.35
     - 42.5 / 41.9
     - 331 / 281
     - 366 / 319
     - 5.70 / 5.58
     - 3.64
   * - 2.0 x 0.26
     - 2.50 / 2.50
     - 38.1 / 37.5
     - 328 / 274
     - 364 / 314
     - 4.71 / 4.55
     - 3.66
   * - 2.6 x 0.5
     - 3.99 / 3.95
     - 54.4 / 53.1
     - 401 / 345
     - 444 / 392
     - 10.85 / 10.31
     - 3.66

A match (ML above VREF) is about 50 ps slower than a miss, because MATCH rises through the
series pMOS of its NOR gate after MATCHB has fallen. The kickback on the falling edge returns
the same charge within 2 %. In reset the pair is near threshold, so its input capacitance is
mostly overlap and follows W more than W L.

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
     - 15.7
   * - 4.0 x 0.13
     - 7.6
     - 8.4
   * - 2.0 x 0.26
     - 7.6
     - 9.5
   * - 2.6 x 0.5
     - 4.8
     - 8.0

The fitted A_off of 6.13 mV um is 11 % above the pair's 5.5 mV um, but the two differ more in
shape than in size. At the smallest pair the estimate and the Monte Carlo agree within 3 %,
and at the largest the whole comparator has 65 % more sigma than its pair. To see where the rest
comes from, we ran ``python -m didcam.comparator run --w 2.0 --l 0.26 --mismatch-in GROUP`` with
the same 40 seeds for each group (44 runs and 350 to 376 core-seconds each):

.. list-table::
   :header-rows: 1

   * - mismatch in
     - sigma (mV)
   * - input pair only (NIN*)
     - 8.30
   * - latch only (NLAT*, PLAT*)
     - 7.05
   * - every other device
     - 1.20
   * - all (the fit)
     - 9.51

The pair alone gives 8.3 mV against the 7.6 mV of its VT, which the mobility and the absolute W
and L draws account for. The latch adds a term that does not shrink with the pair, and at the
largest pair it is as large as the pair's own. The parts add in quadrature to 11.0 mV against
9.5 mV for all devices together. A sigma from 40 samples carries about 11 % of statistical error,
so this split is approximate.

Open points
-----------

- The systematic mean from the 15 companions' kickback decided, at 1 pF, which sizes met the 45 mV
  rows. tcam_ctrl must provide the 10 pF now assumed, or the mean returns in proportion.
- The kickback onto ML is 1.4 to 10.9 fC per SAE rising edge. On an ML of about 25 fF (the 16
  extracted bits of benches/droop.sp hold about 24 fF) that is a droop of 57 to 430 mV over the
  SAE-high phase, of which only the part before the decision acts on it. The sizer's match
  margin has to carry it.
- The energy per decision is 28 to 54 fJ from VDD, and the SAE driver adds about 5 fJ for the
  3.7 fF of SAE load. At the default pair, 16 comparators take 2.4 fJ of the 3 fJ per bit that
  search_energy allows a 16 x 16 array.
- The layout, with the dummies drawn here and the guard rings, is not drawn, so signoff holds
  sense_offset and sense_offset_worst pending.
