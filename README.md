# didcam

didcam is a sizing tool and array compiler for NOR-type ternary CAM on IHP SG13G2, built from the thin-oxide devices (sg13_lv_nmos, sg13_lv_pmos) at 1.2 V. A spec file goes in, and a sizing report, a SPICE netlist, a GDS built by make, LEF, Liberty per corner, a behavioural Verilog model and a datasheet come out. Every compiled array is signed off on what the build has just produced.

The first cells of the array are drawn and signed off: the storage cell `tcam_store` (two 6T latches on one word line), the compare stacks `tcam_compare`, the bit `tcam_bit` and the abutment check `tcam_bit_2x2`. The periphery, the arrays, the sizer and the views are not built yet; signoff/pending lists every part of the specification that is still open. The design notes are in doc/.

## Setting up and running

On a fresh machine of the project's kind, from the repository's root:

    bash .ci/run

This installs what the project uses (a Python venv in .venv with numpy, scipy, klayout and pytest, and Debian's make and python3-venv where they are missing), builds the layouts and schematics with `make`, runs the tests and the sign-off, and prints signoff/pending. Once it has run, the tests and the sign-off alone are

    PATH=$PWD/.venv/bin:$PATH make test

which is pytest followed by `signoff run signoff/tcam.toml`, the whole CI configuration. `make signoff-full` runs the ten-corner table of signoff/tcam_full.toml outside CI.

`make lut` sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice into the gm/ID lookup in build/lut (doc/lut.rst). It took 16 to 20 s of wall time on 8 cores with 6 workers and 49 s with 2 workers, about 2 core-minutes either way, so CI builds the whole grid before the tests.

A compile starts from a spec file in specs/. It is checked, with nothing written, by

    didcam check-spec specs/tcam_16x16.toml

## Tools

The project needs these tools of the machine, which no package registry serves: `signoff`, ngspice, Magic, Netgen and KLayout, with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk). `.ci/run` stops with a message when one is missing.

`signoff` is the project's sign-off. Its last line is the verdict, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which is where the project is now.

## Layout of the repository

| folder | contents |
|---|---|
| didcam/ | the Python package: cell generators in cells/, schematic writer, layout helpers, SNM and peer measurements |
| benches/ | ngspice testbenches run by signoff, with their post-processing scripts |
| signoff/ | tcam.toml (CI) and tcam_full.toml (every corner), their locked limits, the shared cell and bench list, and pending |
| tests/ | pytest; cases/ holds inputs written here, fixtures/ files taken from elsewhere, faults/ the planted faults |
| doc/ | design notes and the design review table |
| build/ | everything made by make, never committed |

## CI budget

CI must finish within 100 core-minutes. `.ci/run` on a clean clone with an empty HOME took 38 s of wall time on 8 cores at commit d1984df (67 core-seconds, about 1.1 core-minutes), and 38 s on 2 cores at commit 3297a03 (under `taskset -c 0,1`).
