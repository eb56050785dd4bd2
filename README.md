# selvo

selvo is a Tcl 8.6 tool that predicts the Liberty tables of the flip-flops and latches of sky130_fd_sc_hd from a small number of ngspice runs. It re-extracts each cell from the kit's layout with Magic, capacitance only, simulates a chosen subset of the table grid on that netlist, fits a low-order surrogate to the results and writes every table from the surrogate. The first cell built is sky130_fd_sc_hd__dfxtp_1, with its CLK-to-Q delay and slew tables and its pin capacitance. Its setup and hold are searched in ngspice under a pushout or a pass-fail criterion along four skeleton rows and columns of written axes that a committed study refined, and each setup and hold table is written as a cross approximation of those searches where its checks accept it. The hold arc of dfxtp_1 is left out at present, so the written library gives no hold check on it (`signoff/pending`). The latch sky130_fd_sc_hd__dlxtp_1 follows with its GATE-to-Q and D-to-Q arcs side by side and its setup and hold against the falling GATE edge. The inverter inv_2 and the buffer buf_2 get plain tables from direct runs at every written point, and `selvo ring` compares the period of a ring of extracted stages in ngspice with the period that the written tables predict.

## Requirements

| tool | used for |
|---|---|
| ngspice | every bench |
| Magic | extraction from the kit GDS |
| OpenSTA (`sta`) | timing the opened ring in `selvo ring`, and reading the written Liberty in the tests |
| Yosys | reading the written Liberty in the tests |
| tcllib | json, json::write, sha256 and math::linearalgebra |
| GNU make and GNU time (`/usr/bin/time`) | the build, with the CPU time of each step |
| `setpriv` (util-linux) | ending every ngspice run when selvo is interrupted |
| `signoff` | the project's sign-off |

The kit is read from `$PDK_ROOT/sky130A` (PDK_ROOT defaults to `/opt/pdk`). `signoff` judges the library that selvo writes, and the last line of its output alone says whether the library is signed off. Only SIGNOFF PASS is.

## Set-up

    make lib
    make test

`make lib` builds the library on the default tt corner, `build/lib/tt/selvo_sky130_fd_sc_hd__tt_025C_1v80.lib`, with dfxtp_1, dlxtp_1, inv_2 and buf_2. It runs extract, sample (budget 12, pushout 0.10), fit, predict and merge for each cell where they are out of date, and prints the CPU time of each step. `make test` brings the library up to date, with the cells built side by side, runs `signoff run signoff/selvo.toml` on what was built, the inv_2 and buf_2 rings of 11 stages and then the tests, four test files at a time, and ends on the line `N passed, N failed`.

## Commands

| command | does |
|---|---|
| `selvo check CELL` | checks the kit, its library and the cell's description |
| `selvo extract CELL` | extracts the cell from the kit GDS into `build/extracted/` |
| `selvo sample CELL -budget N` | simulates N points of the delay grid, searches setup and hold along the skeleton lines and at the check nodes of the cell's committed constraint axes, and measures the pin capacitance |
| `selvo sample CELL -direct` | simulates every point of both grids, for the basis studies |
| `selvo fit CELL` | fits each delay and slew table and records residuals, leave-one-out errors and refusals, and builds each constraint table as a cross approximation with its rank and check errors |
| `selvo predict CELL -o FOLDER` | writes the per-cell Liberty file |
| `selvo predict CELL -direct -o FOLDER` | writes a per-cell file from the direct runs, with no fit, to compare the searches with signoff |
| `selvo merge -o FILE CELL...` | merges per-cell files into one library |
| `selvo study CELL -o FILE` | runs the basis study on the direct characterisation; `-family constraint` for setup and hold; `-family cross` compares the written setup_rise table with direct searches at every written node; `-family axes` refines the written constraint axes and writes the cell's axes file |
| `selvo ring -cell CELL -stages N` | simulates a ring of N extracted stages, predicts its period from the written library, has OpenSTA time the opened loop, and fails when the periods differ by more than 10% |
| `selvo hash CELL` | prints the hash of the sources that make the cell's tables, or with `-method` the same less its axes files |
| `make study` | writes the basis studies to `doc/basis-delay.md`, `doc/basis-constraint.md` and `doc/basis-latch.md` |
| `make axes` | refines the constraint axes of dfxtp_1 under both criteria and of dlxtp_1, and writes them to `cells/` |
| `make study-cross` | writes the comparisons of the cross approximation with direct searches, under each criterion, to `doc/study-cross-pushout.md` and `doc/study-cross-passfail.md` |

Cells may be named short (`dfxtp_1`) or in full (`sky130_fd_sc_hd__dfxtp_1`). `sample`, `fit` and `predict` take `-criterion pushout|passfail` and `-pushout FRACTION` (default pushout, 0.10) for the setup and hold searches.

## Where things are written

| path | contents |
|---|---|
| `build/extracted/CELL.spice` | extracted netlist in the port order of the kit's schematic |
| `build/axes/CELL.axes` | constraint axes refined by `selvo study CELL -family axes`, or by the first sample of a cell without an axes file, for committing to `cells/` |
| `build/samples/CELL.json` | simulated points and pin capacitance |
| `build/fit/CELL.json` | coefficients, residuals, leave-one-out errors, refusals |
| `lib/CELL.lib` | per-cell Liberty |
| `build/lib/tt/` | the merged library |
| `build/cache/` | one entry per ngspice deck and per constraint probe, keyed by SHA-256 of the deck, or of the probe's circuit and command, with the project's and the build folder's paths replaced by tokens, so that a copy of the project elsewhere finds its entries |
| `build/run/` | decks and logs of failed runs, and under `build/run/probes/` the circuit and last exchange of a failed probe, one folder per selvo process and worker |
| `build/ring/` | ring reports, and OpenSTA's netlist, script and log for each ring |
| `build/signoff/` | signoff's reports |
| `doc/basis-delay.md`, `doc/basis-constraint.md`, `doc/basis-latch.md` | the basis studies, written by `make study` |
| `doc/study-cross-pushout.md`, `doc/study-cross-passfail.md` | the cross approximation against direct searches, written by `make study-cross` |
| `models/CELL.lib` | committed per-cell Liberty with the source hash that made it |
| `cells/CELL.axes`, `cells/CELL-passfail.axes` | committed constraint axes, with each table's values at the skeleton nodes, under the default criterion and under pass-fail |

## Continuous integration

`.ci/run` installs what it uses, fails when a tool is missing, runs `make test`, and prints `signoff/pending` and its own wall time. `signoff/pending` lists the items not met yet, a row each with its reason, and no release is made while it holds a row.

The reference manual is [doc/selvo.md](doc/selvo.md). The answers to the design review are in [doc/design_review.rst](doc/design_review.rst).
