# didcam

didcam is a sizing tool and array compiler for NOR-type ternary CAM on IHP SG13G2, built from the thin-oxide devices (sg13_lv_nmos, sg13_lv_pmos) at 1.2 V. A spec file goes in, and a sizing report, a SPICE netlist, a GDS built by make, LEF, Liberty per corner, a behavioural Verilog model and a datasheet come out. Every compiled array is signed off on what the build has just produced.

The first cells of the array are drawn and signed off: the storage cell `tcam_store` (two 6T latches on one word line), the compare stacks `tcam_compare`, the bit `tcam_bit` and the abutment check `tcam_bit_2x2`, and the row cells `tcam_row16`, `tcam_row8_8x8` and `tcam_row8_32x8`, which the tiler draws from the placements of the compiled sizes. The match-line comparator `ml_sense` is drawn too and passes drc, lvs and pex, but with its extracted netlist on the extracted rows tcam_16x16 fails ternary_search and search_delay, because the drawn latch regenerates slowly and the sizer's SAE load leaves out the cell's SAE wiring (doc/comparator.rst, section Layout). The gm/ID lookup, the sizer, the schematic of every periphery cell, and the netlists of tcam_8x8, tcam_16x16 and tcam_32x8 from one placement each exist. The sizer reads the extracted wiring of the row cells from a committed record and times the search path from the periphery's own gates, and the array is sized and re-timed on those wired lines (doc/sizer.rst, doc/wiring.rst); the plain schematics that CI holds lack that wiring, and the rows they miss are listed in signoff/pending. The search, truth, current-ratio, offset, standby-leakage, wake-up and energy benches hold the arrays on their schematics (the current ratio on the extracted rows, the offset on the drawn ml_sense's extracted netlist), and `make predict` holds the sizer's predicted delay and current ratio to them on every compiled size. The search energy is 6.78 fJ per bit against the 3.0 of the row search_energy, which is missed after three recorded attempts (doc/energy_study.rst). The other periphery layouts and the views are not built yet; signoff/pending lists every part of the specification that is still open. The design notes are in doc/ (doc/periphery.rst for the array, doc/benches.rst for the benches, doc/wiring.rst for the tiled rows and the wired arrays).

## Setting up and running

On a fresh machine of the project's kind, from the repository's root:

    bash .ci/run

This installs what the project uses (a Python venv in .venv with numpy, scipy, klayout and pytest, and Debian's make and python3-venv where they are missing), builds the layouts and schematics with `make`, runs the tests and the sign-off, and prints signoff/pending. Once it has run, the tests and the sign-off alone are

    PATH=$PWD/.venv/bin:$PATH make test

which is pytest, `make check-sizes`, `make check-layout` (the project's layout rule on every GDS that holds ml_sense: both tap rings closed and joined to their supplies, and a tied-off dummy at each end of the input pair at the fingers' pitch), `signoff run signoff/tcam.toml` (the whole CI configuration) and `make predict`, which reads the sign-off's figures and holds the sizer's predictions to them (`python -m didcam.measure.predict`). `make signoff-full` runs the ten-corner table of signoff/tcam_full.toml outside CI, and `make mc-full` runs the offset bench with 1000 samples on the drawn ml_sense's extracted netlist (`make mc-full-schematic` on its schematic) and writes its summary to doc/offset_mc.rst. `make energy-terms` runs the split-supply variant of tcam_16x16 beside the energy bench at tt (about 730 core-seconds in two threads) and records both in tests/cases/energy/split_record.json, which the term test of tests/measure/test_energy_terms.py reads; it must be run again whenever the netlist of tcam_16x16 changes, and that test says so.

`make lut` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice into the gm/ID lookup in build/lut (doc/lut.rst). It took 16 to 20 s of wall time on 8 cores with 6 workers and 49 s with 2 workers, about 2 core-minutes either way, so CI builds the whole grid before the tests.

A compile starts from a spec file in specs/. It is checked, with nothing written, by

    didcam check-spec specs/tcam_16x16.toml

and sized from the lookup, into build/tcam_16x16/sizing.json and sizing.md, by

    didcam size specs/tcam_16x16.toml

`make sizing` sizes every committed spec (doc/sizer.rst, doc/energy_study.rst). The report's section `leaf_cells` gives the W and L of every device of every cell, periphery included.

The row cells are tiled from the placements into build/gds/ by `make tiles` (`didcam tile build/tcam_16x16/placement.json --row tcam_row16`), and `make wiring` extracts them with `signoff extract` and writes their wiring per bit into didcam/data/wiring.json, which the sizer reads and tests/array/test_wiring.py holds to a fresh extraction. The netlister also writes a wired variant of each array, build/wired/NAME.spice, with that wiring lumped on every line, and `make wired` runs the search, truth, wake-up and random-draw benches on the wired arrays and on the schematics at tt, ss_hot, ff_hot and ss_cold, outside CI (about 326 core-minutes for the held design, doc/wiring.rst). The variant is a design aid and is never signed off.

An array is placed into build/NAME/placement.json and netlisted into build/schematic/NAME.spice by

    didcam place specs/tcam_16x16.toml
    didcam netlist build/tcam_16x16/placement.json --row tcam_row16 --leaves

The netlist command writes the netlists (didcam/array/netlist.py) and then every bench's stimulus beside the placement (didcam/stimulus/inputs.py); the array is placed, netlisted and given its stimulus all in one, from the spec, by `didcam compile specs/tcam_16x16.toml --row --leaves`. `make netlists` does this for tcam_8x8, tcam_16x16 and tcam_32x8, and `make check-sizes` holds every device of every netlist to its sizing report within 1 % (`didcam check-sizes NETLIST SIZING`). The comparator model that the sizer reads, didcam/data/comparator_fit.json, is generated by `python -m didcam.size.comparator fit` (doc/comparator.rst), which runs 176 ngspice decks and is not part of CI.

## Tools

The project needs these tools of the machine, which no package registry serves: `signoff`, ngspice, Magic, Netgen and KLayout, with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk). `.ci/run` stops with a message when one is missing.

`signoff` is the project's sign-off. Its last line is the verdict, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which is where the project is now.

## Layout of the repository

| folder | contents |
|---|---|
| didcam/ | the Python package, one folder per stage, with the command line in cli.py and the committed records in data/ |
| didcam/size/ | the spec, the lookup and its builder, the sizer and its timing, the energy model and budget, the comparator's characterisation and model, the periphery's sizes, the sizing report |
| didcam/cells/ | one generator per leaf cell, with its schematic and, where drawn, its layout; the gates, the schematic writer, the layout helpers and the builder of the drawn cells |
| didcam/array/ | the placement, the netlister with its split-supply and wired variants, the wiring record, the tiler |
| didcam/stimulus/ | the inputs of every bench (search, truth, ratio, standby, wake-up, random draw, offset, energy), written from the placement by inputs.py |
| didcam/measure/ | post-processing of bench output, and the project's own checks: check-sizes, predict, SNM, the offset summary, the peer |
| didcam/rules/ | the project's own layout rules: the tap rings and input-pair dummies of every ml_sense (`make check-layout`) |
| benches/ | ngspice testbenches run by signoff, with their post-processing scripts |
| signoff/ | tcam.toml (CI) and tcam_full.toml (every corner), their locked limits, the shared cell and bench list, and pending |
| tests/ | pytest, in the package's stage folders (size/, cells/, array/, stimulus/, measure/); cases/ holds inputs written here, fixtures/ files taken from elsewhere, faults/ the planted faults |
| doc/ | design notes and the design review table |
| build/ | everything made by make, never committed |

## CI budget

CI must finish within 100 core-minutes. `.ci/run` on a clean clone with an empty HOME, at commit ccddb6d, took 1683 s of wall time on 8 cores and 5716 core-seconds (user and system time of the whole run, about 95 core-minutes), and ended SIGNOFF OPEN with the prediction check passing. It builds the lookup, sizes the four specs, draws the cells, places and netlists the three compiled sizes, tiles the three row cells, runs pytest, the size check and the layout rule, runs the whole CI sign-off with its planted faults, and then the prediction check. The benches of that run, from ngspice's own count of each run's seconds (one thread each; eight cores were shared, so a run waits on the others):

| bench | netlist | runs | core-seconds |
|---|---|---|---|
| truth on tcam_8x8 | schematic | tt, ss_hot, ff_hot | 962 |
| search on tcam_16x16 | schematic | tt, ss_hot, ff_hot | 714 |
| wake-up on tcam_16x16 | schematic | tt, ss_hot, ff_hot | 699 |
| the search again for the fault compare_nfet_min_delay | schematic | tt, ss_hot, ff_hot | 633 |
| search on tcam_32x8 | schematic | tt, ss_hot, ff_hot | 614 |
| energy on tcam_16x16 | schematic | tt | 479 |
| search on tcam_8x8 | schematic | tt, ss_hot, ff_hot | 139 |
| offset on ml_sense | extracted | 40 samples at tt | 119 |
| the offset again for the fault sense_pair | extracted | 40 samples at tt | 100 |
| leakage on tcam_16x16 and the kit's SRAM bit cell | schematic | tt and ff_hot at 125 C | 100 |
| droop, current ratio and butterfly | extracted | as before | 29 |

The budget is now close: the run before the drawn ml_sense (commit faff5f4) took 4562 core-seconds, and this one adds the drawn cell's extraction, the layout rule and its fault's copy, the larger comparator in every array netlist, and the offset bench on the extracted cell. The run of 71613a9, with a 1000-sample offset run and scratch simulations sharing the cores, took 6157 core-seconds, so CI must run alone to stay within 100 core-minutes. The search benches also print the slack to the falling CLK edge, which the project rows search_slack hold, at no cost of their own. The run of commit be99ef9 took 1521 s and 82 core-minutes, and the same commit under `taskset -c 0,1` (2 cores) 2717 s and 4664 core-seconds, within the 60 minutes that CI allows on 2 cores; neither the re-timed design nor the drawn ml_sense was run on 2 cores.

The offset bench fell from 612 to 91 core-seconds, and its fault's re-run from 624 to 88, when its 15 companion comparators became one 15 times as wide (doc/benches.rst). The faults ml_short and ml_open add a tiling and an lvs of the row cells each, and ml_sense_ring_gap a drawing of the cells and the layout rule, a few seconds each. The rest is the lookup (150 ngspice runs, about 85 core-seconds), the sizer (30 to 60 s for each of the four specs, and again for the three compiled sizes in each fault copy), pytest (149 s of wall time in the run of ccddb6d, of which the extraction of the row cells in tests/array/test_wiring.py a few seconds and the C_ML run on the extracted row about 5 s) and signoff's own DRC, LVS and extraction.

### Budget of the extracted arrays

Once the arrays are tiled, their benches run on extracted netlists. We measured the cost on the row cell first (scratch runs of commit 37cb2e5, one ngspice thread each):

| run | schematic | extracted "c" | extracted "rc" |
|---|---|---|---|
| ratio bench on tcam_row16, ff_hot, per supply (signoff sim, three runs each) | 1.09 s | | 2.13 s |
| a precharge and two searches on tcam_row16 with its precharge and sense cells, 19 ns | 5.77 s | 6.22 s | 14.42 s |
| the same on tcam_row8_8x8 | 2.65 s | 2.56 s | |
| nodes of tcam_row16 | 197 | 197 | 944 |

A "c" extraction adds capacitors and no nodes, and cost 1.08 times the schematic's transient. "rc" splits every net into pieces and cost 2.5 times, while it moved the time at which the mismatched ML fell to VREF in that search by 0.4 ps, where the wiring's capacitance moved it by 192 ps. So the arrays take "c", and tcam_row16 keeps "rc", whose benches are an operating point and the C_ML test, a few seconds in all.

The array benches of the run above take 3767 core-seconds (truth, wake-up, the three searches and the fault's search, energy and leakage). On "c" extractions that becomes about 4070 core-seconds, 5 core-minutes more, and the Magic extraction, DRC and LVS of the three arrays, in the run and again in the copies of the faults that need them, we allow 5 core-minutes more. The budget of the extracted arrays is therefore about 92 core-minutes of the 100. With tcam_16x16 on "rc" its five runs (2252 core-seconds) would cost about 2.5 times as much, 138 core-minutes in all, which is why it takes "c". The wired runs of `make wired` cost the same as the schematics (search on tcam_16x16 at tt: 170 core-seconds wired, 220 on the schematic in the same run; truth on tcam_16x16: 1385 to 1509 on either), so the wired variants say nothing more about the cost than the schematic does.
