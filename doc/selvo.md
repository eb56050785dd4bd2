# selvo reference manual

selvo writes Liberty timing tables for the sequential cells of sky130_fd_sc_hd from a few ngspice runs on netlists that it extracts from the kit's layout, and plain tables for the inverter and buffer of its ring and path checks. This manual describes the tool as the code in `bin/selvo`, `tcl/selvo/`, `benches/` and `cells/` stands. Where it differs from the plan in `architecture.md`, the manual follows the code.

## Design

A cell is extracted once. A chosen subset of its delay grid is simulated and a least-squares surrogate is fitted to each delay and slew table. Its setup and hold are searched along skeleton lines of a refined constraint grid, and each constraint table is a cross approximation of those searches. Every accepted table is written into a per-cell Liberty file. The per-cell files are then merged into one library under one header, which `signoff` judges.

| step | command | reads | writes |
|---|---|---|---|
| extract | `selvo extract CELL` | kit GDS, kit schematic netlist | `build/extracted/CELL.spice` |
| sample | `selvo sample CELL -budget N` | extracted netlist, cell description, shipped tt Liberty (header and index vectors) | `build/samples/CELL.json`, cache entries |
| fit | `selvo fit CELL` | samples | `build/fit/CELL.json` |
| predict | `selvo predict CELL -o lib` | fit, shipped tt header, kit LEF | `lib/CELL.lib` |
| merge | `selvo merge -o FILE CELL...` | per-cell files, fit records | `build/lib/tt/selvo_sky130_fd_sc_hd__tt_025C_1v80.lib` |
| ring | `selvo ring -cell CELL -stages N` | extracted netlists, merged library | `build/ring/CELL-N.json` |

`make lib` runs these steps for every cell in the Makefile's `CELLS` list where they are out of date. At present that list holds dfxtp_1, dlxtp_1, inv_2 and buf_2. The tables written for dfxtp_1 are its CLK-to-Q `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`, the capacitance of CLK and D, and the `setup_rising` and `hold_rising` tables of D, each where its cross approximation is accepted (see [Constraint tables](#constraint-tables)). The latch dlxtp_1 has the same four tables for GATE to Q and for D to Q, the capacitance of D and GATE, and `setup_falling` and `hold_falling` of D against GATE (see [The latch](#the-latch)).

inv_2 and buf_2 are plain cells, with no storage group. Their tables are not fitted. Every point of the written grid is simulated, and the sample, fit and predict steps carry those runs into the per-cell file (see [Plain cells](#plain-cells)). `selvo ring` then builds a ring oscillator from extracted stages and compares its simulated period with the period that the written tables predict (see [Ring check](#ring-check)).

### Extraction

Magic reads the whole kit GDS read-only, loads the cell, extracts it and writes a flat netlist with `ext2spice lvs` and `ext2spice cthresh 0`, so every capacitor is kept and no resistor is extracted. Magic runs with the kit's magicrc, no display and no console, from a script written into `build/run/extract/CELL/` beside its log. While it runs, PDK_ROOT is set to the root that holds that magicrc, so that the technology file is found with PDK_ROOT unset. Magic is started through `setpriv --pdeathsig KILL`, so that it dies with an interrupted selvo and cannot go on writing into the folder of the next extraction.

Magic writes the ports in its own order. selvo rewrites the `.subckt` line in the port order of the kit's schematic netlist, and fails if the two port sets differ. It then compares the devices of the layout with those of the schematic, grouped by model, width and length (and m or nf where either is not 1), with sizes equal to a relative 1e-6. A difference in any group stops the command with the counts of the first differing group. Capacitor lines are read so that a garbled value fails, but are not compared, and any other kind of line fails.

Magic writes the capacitors in an order that changes from one extraction to the next, so selvo sorts them by their nodes and numbers them again. The same layout then always gives the same netlist, byte for byte, and a netlist extracted again keeps its cache entries.

### Benches

Each measurement other than setup and hold is a deck template in `benches/` with named placeholders. selvo fills every placeholder and fails if one is left without a value. A deck loads the kit's combined models at section tt, includes the extracted netlist, sets `num_threads=1`, runs one transient and prints each result as `name = value`. The constraint bench is a circuit with parameters instead, filled in the same way. A persistent ngspice process loads it once and then runs one probe after another on it, each a transient that selvo sets up and judges from Tcl. The benches are described in [Benches](#benches-1).

### Sampling

The delay grid is the 7×7 pair of index vectors (input slew, output load) of the cell's CLK-to-Q table in the shipped tt Liberty. `-budget N` is the number of grid points simulated. Two thirds of the budget, rounded up and never fewer than the basis's terms plus one, is placed first. The four corners come first, then farthest-point selection in log coordinates scaled to the unit square, where a point's distance is its distance to the nearest chosen point plus its least distance along each axis. The axis terms keep the first points from lining up on a few slews and loads, on which a basis with higher powers of slew is singular. Ties are settled by Tcl's generator with the fixed seed 1, so the same grid always gives the same points.

The remaining points are placed one at a time. For each grid point not yet simulated, selvo fits every table with each training point left out in turn and takes the largest disagreement between those fits and the full fit, divided by the bound at that point. The point with the largest such spread over the four tables is simulated next. Each adaptive point is a pool of one deck, since it depends on the fit before it.

The constraint family is written on the axes of the cell's committed axes file, refined from the shipped 3×3 pair of index vectors (related and constrained pin slew) of the cell's `setup_rising` table. The budget does not apply to it. Its searches follow from the skeleton lines and the written axes (see [Constraint tables](#constraint-tables)).

Pin capacitance is measured at every input pin in each side state (see [Pin capacitance](#pin-capacitance)). `-direct` simulates all 49 points of the delay grid and all 25 of the constraint grid instead, and writes `build/samples/CELL.direct.json`, or `CELL.direct-passfail.json` under the pass-fail criterion, for the basis studies. `-criterion pushout|passfail` and `-pushout FRACTION` (default pushout and 0.10) set the failure criterion of the constraint searches. The criterion and fraction are written into the samples. The criterion decides which measurements a search probe asks for, and so enters its command and cache key, while the fraction is applied in Tcl when a probe is judged (see [Setup and hold](#setup-and-hold)).

The cost on dfxtp_1 of the clock-to-Q family alone was measured at commit 3bb6a11, each command alone on the machine in a fresh clone with an empty cache and `SELVO_JOBS=2`, under GNU time.

| command | clock-to-Q points | ngspice runs | CPU time | wall time |
|---|---|---|---|---|
| `selvo sample dfxtp_1 -budget 12` | 12 | 16 | 162.8 s | 116.9 s |
| `selvo sample dfxtp_1 -direct` | 49 | 53 | 431.1 s | 229.7 s |

Each count of runs includes the four pin-capacitance decks. The same budget-12 sample took 107.9 s of CPU time in an earlier run at commit 5f14de5 with `SELVO_JOBS=4`, beside another build, so CPU time on this machine varies by half between runs of the same decks.

`selvo sample` also prints the ngspice CPU time of each family and of the probes of each constraint table, the searches of the constraint family beside those of a direct characterisation of the written grid, their probes, reference runs and model loads (see [Output of selvo sample](#output-of-selvo-sample)). The figures of the constraint family are in [Results of the constraint family](#results-of-the-constraint-family).

### Fit

Each delay and slew table is fitted by weighted least squares in x = ln(slew) and the load c, with the basis that the basis study picks. Each constraint table is built as a cross approximation instead (see [Constraint tables](#constraint-tables)). The weights, the bound, the refusals and the studies are described in [Fit](#fit-1).

### Prediction

`selvo predict` evaluates the fits on the written grid. The written grid starts from the shipped 7×7 index vectors. Inside every grid cell, linear interpolation between its four corners is compared with the surrogate at a quarter, half and three quarters of each side and at the nine inner points formed by them, spaced linearly as OpenSTA interpolates. Where an interval misses the surrogate by more than 30% of the bound, a point is inserted midway in log coordinates (the geometric mean of its ends), the worst intervals first, up to 13 points an axis. The check is repeated until every interval holds, and predict fails naming the remaining error if the axes are full first. The tables of a cell all share one written grid, so a point inserted for one table is written in all four.

The constraint tables are written on the grid that the sampler refined, with the values of the fit record. A setup or hold arc is written only where both its tables, rise and fall, are accepted. An arc with a refused table is left out, and the cell's comment names each refused table with its reason and its worst check error in ps.

predict refuses a fit record whose source hash differs from the hash of the current sources, a fit record whose delay or slew table is refused, and a fit record made under another criterion or fraction than the one it is given. `selvo predict -direct` writes a per-cell file whose tables are the direct runs themselves, with no fit, from `build/samples/CELL.direct.json` or its pass-fail counterpart. It serves to compare the searches with signoff. `make lib` never merges it.

### Merge

`selvo merge` takes the per-cell files from the `lib/` folder and leaves out each cell whose file is missing, whose file records a source hash other than the current one, or whose fit record is missing or refused, naming them on standard error. The headers of the files must agree in every unit, threshold and operating condition and in their text, a template named in two files must be the same in both, and a cell may appear in one file only. The merged library carries one header, the union of the templates and every cell group with the comment before it. A cell left out of the merge fails signoff's `present` item for it unless `signoff/pending` lists it.

## Commands

Every command takes short (`dfxtp_1`) or full (`sky130_fd_sc_hd__dfxtp_1`) cell names, and several cells where it says `CELL...`. An unknown name fails with the list of cells selvo knows. A command prints the path it wrote on standard output. `selvo sample` also prints its progress and a summary of its runs, probes and CPU time on standard error (see [Output of selvo sample](#output-of-selvo-sample)).

| command | options | writes |
|---|---|---|
| `selvo check CELL...` | none | nothing; prints the cell, the kit and the description for each cell it accepts |
| `selvo extract CELL...` | none | `build/extracted/CELL.spice`; Magic's script, log and raw netlist in `build/run/extract/CELL/` |
| `selvo sample CELL... ?-budget N? ?-direct? ?-criterion C? ?-pushout F?` | `-budget N`: points of the delay grid simulated, default 12; `-direct`: every grid point; `-criterion`: `pushout` (default) or `passfail`; `-pushout`: the pushout fraction, default 0.10 | `build/samples/CELL.json`, or `build/samples/CELL.direct.json` with `-direct` (`CELL.direct-passfail.json` under pass-fail, `CELL.direct-pushoutF.json` under another fraction), cache entries |
| `selvo fit CELL... ?-criterion C? ?-pushout F?` | the criterion and fraction the samples must have been taken under | `build/fit/CELL.json` |
| `selvo predict CELL... ?-o FOLDER? ?-direct? ?-criterion C? ?-pushout F?` | `-o`: folder of the per-cell file, default `lib`; `-direct`: tables from the direct samples of that criterion, with no fit | `FOLDER/CELL.lib` |
| `selvo merge ?-o FILE? ?-lib FOLDER? CELL...` | `-o`: merged file, default `build/lib/tt/selvo_sky130_fd_sc_hd__tt_025C_1v80.lib`; `-lib`: folder of per-cell files, default `lib` | the merged library |
| `selvo study CELL ?-o FILE? ?-family F? ?-criterion C? ?-pushout F?` | `-o`: report file; without it the report is only printed; `-family`: `delay` (default), `constraint`, which reads the direct samples of both criteria, `cross`, which searches `setup_rise` directly at every node of the written grid of the current fit, made under the criterion given, or `axes`, which refines the written constraint axes under the criterion given | the report, printed and written; for `axes` the axes file, `build/axes/CELL.axes` (`CELL-passfail.axes` under pass-fail) unless `-o` names another |
| `selvo ring -cell CELL ?-stages N? ?-lib FILE?` | `-cell`: the stage cell; `-stages`: the number of stages, default 11; `-lib`: the written library, default the merged one | `build/ring/CELL-N.json`; OpenSTA's netlist, script and log in `build/ring/CELL-N/` |
| `selvo hash CELL... ?-method?` | `-method`: leave the cell's axes files out | nothing; prints the source hash, or the method hash |

`selvo check` accepts a cell when the kit and its library are installed, the cell is one that selvo knows and has a description in `cells/`, and the kit's GDS, schematic, LEF, Liberty, models and magicrc are readable. Every command needs at least one cell, and one without prints the usage and exits with status 2. The budget must be a decimal whole number, of at least the delay basis's terms plus one and at most the 49 delay grid points. `-budget` is ignored with `-direct`. Neither applies to a plain cell, whose every written point is simulated, and `predict -direct` and `study` refuse one. A fraction must lie strictly between 0 and 1. `selvo ring` takes no cell name after its options and prints the usage without `-cell`.

### Files written

| file | contents |
|---|---|
| `build/samples/CELL.json` | cell, budget, seed, source hash, the delay index vectors, every simulated delay point (slew, load, `tpcq_rise`, `tccq_rise`, `transition_rise`, `tpcq_fall`, `tccq_fall`, `transition_fall` in ns, and for a latch also `tpdq_rise`, `tcdq_rise`, `data_transition_rise` and the same for fall); the criterion, fraction and template of the constraint family, its written index vectors, skeleton rows and columns, check nodes, rounds, ngspice CPU time, stop width, time step, the interpolation misses of its axes study, the axes file it was written on and whether its skeleton brackets were centred on that file, and every searched node (related and constrained slew, `setup_rise`, `setup_fall`, `hold_rise`, `hold_fall`, the reference pair of each Q edge in ns, and the probes and widenings of each search); each pin's `capacitance`, `rise_capacitance` and `fall_capacitance` in pF |
| `build/fit/CELL.json` | cell, source hash, budget, number of simulated points, seed, the delay index vectors and for each delay and slew table the basis, terms, coefficients, condition number, training points, residuals, leave-one-out errors, the worst of each with its share of the bound, and the refusal if any; the criterion, fraction, probe counts, written axes, skeleton and checks of the constraint family, and for each constraint table every rank tried with its check errors, skeleton residual, spreading factor and resolution part, and the chosen rank with its written values or the refusal; the pin capacitances; the refusals of delay and slew tables (`refused`) and of constraint tables (`left_out`) |
| `lib/CELL.lib` | a complete one-cell library (see [The written Liberty](#the-written-liberty)) |
| `build/samples/CELL.json` of a plain cell | cell, `kind plain`, seed, source hash, the arc, the template and written index vectors, the rounds and decks run, every simulated point (slew, load, `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` in ns), and the pin capacitance |
| `build/fit/CELL.json` of a plain cell | the written index vectors and tables, the worst interpolation miss with its table and point, the pin capacitance, and the refusal if any |
| `build/ring/CELL-N.json` | the loop, the library, the simulated period with its measured periods, spread, run length and ngspice CPU time, the predicted period with its passes, converged slews and every stage's slew, load, delay and output slew, OpenSTA's delay of the opened loop, and the ratio of the periods |

### Output of selvo sample

`selvo sample` prints its progress and, at the end, a summary of each cell on standard error. The progress lines of the constraint family are described in [Probe processes](#probe-processes).

| line | holds |
|---|---|
| summary | the clock-to-Q points and the constraint points with their criterion, the searches with the mean and largest number of probes a search, the ngspice decks run and those taken from the cache, the probes run and those taken from the cache, the model loads of the probes, that is the probe processes started, the probe processes replaced, and the ngspice CPU time of the clock-to-Q, capacitance and constraint families |
| family, without `-direct` | the written constraint grid, the axes file, the rounds, the searches made beside the 4·m·n of a direct characterisation of the same m×n grid, the searches that follow the secant and those that bisect, each with its mean and largest number of probes, the reference runs, the probes and model loads of the family, and its ngspice CPU time |
| by table | the ngspice CPU time of the constraint probes of `reference_rise`, `reference_fall`, `setup_rise`, `setup_fall`, `hold_rise` and `hold_fall`, and of the model loads as `load` |

The CPU time of the constraint family is the sum of its probes and model loads, each counted as it first ran where it came from the cache, and it is printed as unknown where one of them is. The counts of decks, probes, loads and replaced processes are those of the whole command, over every cell it samples.

### Make targets

| target | runs |
|---|---|
| `make lib` | extract, sample at `BUDGET` (12), fit, predict and merge for each cell of `CELLS`, where out of date |
| `make signoff` | `make lib`, then `signoff run signoff/selvo.toml` |
| `make ring` | `make lib`, then `selvo ring -cell inv_2 -stages 11` and `selvo ring -cell buf_2 -stages 11` |
| `make test` | `make -j4 lib`, which builds the cells side by side, then `signoff run signoff/selvo.toml`, `make ring` and `tclsh tests/all.tcl`, ending on `N passed, N failed`; each runs even when one before it fails, and any failure fails the target |
| `make study` | `selvo sample dfxtp_1 -direct` under both criteria and `selvo sample dlxtp_1 -direct` where out of date, then `selvo study dfxtp_1 -o doc/basis-delay.md`, `selvo study dfxtp_1 -family constraint -o doc/basis-constraint.md` and `selvo study dlxtp_1 -o doc/basis-latch.md` |
| `make axes` | `selvo study dfxtp_1 -family axes`, the same under pass-fail, and `selvo study dlxtp_1 -family axes`, each written to `cells/` |
| `make study-cross` | `make lib`, `selvo study dfxtp_1 -family cross -o doc/study-cross-pushout.md`, then extract, sample and fit of dfxtp_1 under pass-fail in `build/passfail` and `selvo study dfxtp_1 -family cross -criterion passfail -o doc/study-cross-passfail.md` |
| `make test-crossing` | the crossing test alone, for the planted fault of that name |
| `make test-sweep` | the second simulation of setup and hold alone, for the planted fault of the pushout reference |
| `make clean` | removes `build/` and `lib/` |

Each step of `make lib` and `make study` runs under GNU time and prints its user and system CPU time and its wall time. ngspice and Magic are counted, since selvo waits for them. A step is out of date when its output is missing or its input or any of `bin/selvo`, `tcl/selvo/*.tcl` and `benches/*.sp` is newer, and sample also when the cell's description or an axes file in `cells/` is. Extraction is redone when the netlist is missing or `tcl/selvo/extract.tcl` or `tcl/selvo/kit.tcl` changes. Since the cache is keyed by the netlist's contents, a netlist extracted again reruns sample, fit, predict and merge, but no ngspice deck or probe.

| variable | meaning | default |
|---|---|---|
| `CELLS` | the cells built | `dfxtp_1 dlxtp_1 inv_2 buf_2` |
| `BUDGET` | the budget of `selvo sample` | 12 |
| `KIT` | the kit's standard-cell library, passed to selvo as `SELVO_LIBRARY` and named in every file | `sky130_fd_sc_hd` |

Before any step, make runs `selvo check` on `CELLS` under that library. An unknown cell, a cell without a description or a library that the kit lacks (`make lib KIT=nokit`) stops make with selvo's message, and nothing is built.

## Benches

### Thresholds and ramps

Every threshold comes from the header of the shipped `sky130_fd_sc_hd__tt_025C_1v80.lib`.

| bench quantity | header attribute | value in the shipped tt header |
|---|---|---|
| supply | `nom_voltage` | 1.8 V |
| temperature | `temperature` of the default operating conditions | 25 °C |
| delay threshold | `input_threshold_pct_*`, `output_threshold_pct_*` | 50% |
| slew thresholds | `slew_lower_threshold_pct_*`, `slew_upper_threshold_pct_*` | 20% and 80% |
| slew derate | `slew_derate_from_library` | 1.0 |

The benches take rise and fall thresholds to be equal and fail if the header's differ. An input edge is a straight ramp whose full swing lasts slew × derate / (0.8 − 0.2), and a measured 20–80% time is divided by the derate. No table value of the shipped file is read. Times are written in ns and capacitances in pF, as the header's units are.

### Clock to Q

`benches/clock_to_q.sp` holds one transient with three rising clock edges at the grid point's clock slew, with the grid point's load on Q:

1. A priming edge, which sets Q from its arbitrary power-up state to the 0 that D holds. It is not measured.
2. D rises, then the second edge captures 1 and Q rises.
3. D falls, then the third edge captures 0 and Q falls.

D moves only in the clock's low phase, with a 50 ps slew. It settles at least 1.5 ns plus the clock ramp before the capturing edge begins, and changes again 1 ns after the clock's falling ramp ends. The delay measured is therefore that of the constant region, where the flop's delay is its clock-to-Q delay as long as the data meets its setup ("Lecture 6: Clocked Elements", slide 13, "Flop Timing"), far to the left of the variable and failure regions of the D-to-Q curve (slides 16 and 17). Each capturing edge has a window that starts with its clock ramp and lasts the ramp plus five times an upper estimate of the delay, 0.35 ns + 0.3 × slew + 10 ns/pF × load. Edge starts are placed on a 1 ps grid, since ngspice-45 stopped with "timestep too small" at some unaligned breakpoints. The time step is a fiftieth of the faster of the clock ramp and 20 ps plus 10 ns/pF × load, kept between 1 ps and 10 ps.

| result | definition |
|---|---|
| `start_rise`, `start_fall` | Q at the start of each window |
| `level_rise`, `level_fall` | Q at the end of each window |
| `tpcq_rise`, `tpcq_fall` | clock at 50% to the last crossing of Q through 50% inside the window |
| `tccq_rise`, `tccq_fall` | clock at 50% to the first crossing of Q through 50% inside the window |
| `transition_rise`, `transition_fall` | 20% to 80% of the last Q transition in the window, divided by the derate |

tpcq and tccq are the flop's clock-to-Q propagation and contamination delays of "Digital IC Design, Lecture 67: Time Borrowing", slide "Timing Notation". The propagation delay is the latest change of the output and the contamination delay the earliest, so tpcq is read at the last crossing and tccq at the first. An ordinary bench gives one crossing and the two agree. tpcq is written as `cell_rise` and `cell_fall`. tccq is kept in the samples for the early view, which is not built yet.

Q is judged by its level before any delay is taken from the run. The deck reads Q at the start and at the end of each window, and takes the crossings only where Q started within 10% of the supply of its old rail and ended within 10% of its new one. A window without a capture therefore prints its levels and no delays, and ngspice never looks for a crossing that is not there. The levels are expected results and the delays optional ones, so such a run is not a failed run. The judge then fails the point with "Q did not rise" or "Q did not fall" and the level found. The point also fails if a time is not positive, if the first crossing lies after the last, or if the window is shorter than the clock ramp plus five measured tpcq. `tests/crossing.test` runs the bench on a stand-in cell whose Q never leaves ground and checks that message.

### Pin capacitance

`benches/capacitance.sp` ramps one input pin up and down twice with a 10 ps slew and holds each other input at a fixed level. Every output is loaded with 0.5 fF. The first pair of edges lets the cell settle into the state that the side pins set, and the second pair is measured. For each edge the current of the pin's source is integrated from the start of its ramp until 2 ns after its end, and the charge divided by the supply swing is the edge's capacitance. The step is 1 ps.

Each input pin is measured in every combination of levels on the other inputs, which for dfxtp_1 means CLK with D at 0 and at 1, and D with CLK at 0 and at 1. `rise_capacitance` is the largest rising value over those side states and `fall_capacitance` the largest falling value, and `capacitance` is the mean of the two. A value that is not positive fails the pin.

| pin | capacitance (pF) | rise_capacitance (pF) | fall_capacitance (pF) |
|---|---|---|---|
| CLK | 0.0020372 | 0.0020382 | 0.0020361 |
| D | 0.0018295 | 0.0018294 | 0.0018296 |

These are the values of dfxtp_1 in the run of `make lib` at commit 3bb6a11, which `models/sky130_fd_sc_hd__dfxtp_1.lib` holds. signoff's own charge-over-swing runs gave 2.036 to 2.037 fF at CLK and 1.829 fF at D in `signoff run signoff/selvo.toml` on the same sources. `tests/measure.test` compares CLK with a second simulation that charges the pin from a 1 uA current source, `tests/cases/capacitance_current.sp`, where the pin took 3.667 ns to reach the supply, 2.037 fF.

### Setup and hold

`benches/constraint.sp` is a circuit with parameters and no control block. `::selvo::constraint::bench` fills it for one cell and one edge of Q, and a persistent ngspice process loads it once and runs every probe of that circuit on it (see [Probe processes](#probe-processes)). A probe is one transient, set up, sent and judged from Tcl. The circuit holds the cell with its supplies, the clock and data sources and the load on Q, and its sources take their times, ramps and levels from these parameters.

| parameter | meaning |
|---|---|
| `lead` | D moves to the level to be captured at t1 − `lead`, in ps |
| `back` | D moves back to its old level at t1 + `back`, in ps; 1e6 in a setup probe, which has no return |
| `t1` | the 50% time of the sampling edge, the clock's rise or the latch's closing edge, in ps |
| `rc`, `rd` | the full ramps of the clock and of D, slew × derate / (0.8 − 0.2), in ps |
| `old`, `new` | D's old level and the level it moves to, in V |
| `load` | the capacitance on Q, in fF |
| `side_PIN` | the level of a side pin, in V, a parameter for each side pin where a cell has them |

A priming clock edge at 50 ps, with a 10 ps slew, stores the level D starts at, and the clock falls again at 400 ps. D then moves to the level to be captured at the offset `lead` before the sampling edge's 50% time t1, and moves back at the offset `back` after it. t1 moves out with the offset, so that the sampling edge's ramp starts at 1 ns at the earliest and D's first ramp at 500 ps at the earliest. The sampling edge has the related pin's slew and D the constrained pin's. Q carries 0.5 fF, the lightest load of the delay template. Times are in ps. The circuit integrates with Gear, `reltol=1e-5` and `trtol=1`, each probe's transient has a largest step of 4 ps, and `tests/cross_step.test` shows its part (see below).

A setup probe at offset s has lead s and no return. A hold probe at offset h has lead equal to the reference's large offset plus D's own ramp, and back h, so that D returns h after the clock. Negative offsets are allowed. A hold offset is never taken below one ps past the point where D's two ramps would meet.

| bench circuit | reference edge of Q | searches |
|---|---|---|
| capturing a 1 | rise | setup of a rising D (`setup_rise`), hold of a falling D (`hold_fall`) |
| capturing a 0 | fall | setup of a falling D (`setup_fall`), hold of a rising D (`hold_rise`) |

The hold searches capture the level D held at the clock, so the hold of a falling D captures a 1 and shares its reference and its circuit with the setup of a rising D. This is how one reference serves the setup and the hold of a grid point. A side pin gets a voltage source of its own whose level is its parameter. dfxtp_1 and dlxtp_1 have no pin beside D that their next state reads, so their circuits have no side parameter and each point is searched in one side state.

A probe sends `destroy all`, which drops the vectors of the probes before it, and then `alterparam` for every parameter of the bench's fixed list, `lead`, `back`, `t1`, `rc`, `rd`, `old`, `new`, `load` and each side parameter. Every probe sets all of them, since ngspice keeps an altered value across `reset` and a probe must not inherit a value of the probe before it. It then sends `reset`, `tran` and its `meas` lines, and last an `echo` of a sentinel, a word naming the exchange, which selvo matches as a whole line of the output since ngspice echoes every command it reads. Offsets are rounded to 0.001 ps before they enter the command, and the instants that the measurements read follow from the rounded offset.

| result | measured |
|---|---|
| `qstart` | Q where its old level is read, at the start of the sampling edge's ramp, or for the latch at the start of D's first ramp |
| `qend` | Q at the end of the window |
| `qkept` | for the latch's hold probe only, Q's farthest value towards its old level from the start of the closing edge to the end of the window |
| `crossing` | the time of the last crossing of Q through 50% in the window, sent only where Q switched and the search needs a delay |

Each probe is judged first by Q's level, before any crossing is read. Q must start within 10% of the supply of its old rail, or the probe's outcome is that Q was not at its old level, which fails the point. A probe in which Q ends more than 10% of the supply from its new rail, or for the latch's hold strays that far from it, did not capture. Under pass-fail a probe passes when it captured. A probe in which Q switched is followed on the same process by one more exchange with the `crossing` measurement, under pushout, for every reference probe, and under pass-fail for every search but the latch's hold, whose passing probes keep Q at its stored level. Its delay runs from the clock's 50% time, or for the latch from D's, to that crossing. Under pushout the probe passes when the delay is at most the reference times one plus the fraction, and under pass-fail the delay only guides the search. A probe that did not capture is a failed capture and not a failed run, and ngspice is never asked for its crossing. These are the constant, variable and failure regions of the D-to-Q curve in "Lecture 6: Clocked Elements", slides 16 and 17.

| outcome | meaning |
|---|---|
| 1 | passed |
| 0 | captured and pushed out |
| −1 | not captured |
| −2 | Q not at its old level |

The criterion therefore enters a search probe's command only through the `crossing` line that it asks for, where a latch's hold probe asks for it under pushout only, and the fraction not at all. A probe's cache entry holds what ngspice measured, and Tcl applies the limit when it judges the probe.

At each point the reference pair is taken first, setup probes with D the large offset and then twice it before the clock. The large offset is 1 ns or five times the estimate of the delay, whichever is larger. The reference is accepted when both probes captured and their delays agree within 0.1% of the second. The reference probes run in a window of the ramp plus five estimated delays, and the searches in a window of the ramp plus six measured reference delays. selvo checks that both windows last at least the ramp plus five measured delays.

The search rule is Tcl, `::selvo::constraint::search`, and ngspice only runs its probes. Each search brackets its threshold and closes the bracket.

1. Each search is given a centre and a half width. A chained search is centred on the result of the node before it in its chain or, from the third node of the chain on, on the line through the two results before it in ln(slew) along the chain. The centres and half widths of the constraint family are set as in [Constraint tables](#constraint-tables). The direct mode of `selvo sample` and the direct searches of `selvo study -family cross` search each row of their grid in chains of at most eight consecutive constrained slews, each chain's first bracket 200 ps either side of zero, its second 20 ps either side of the first result and every later one 10 ps either side of the line through the two results before it.
2. Both ends are probed. Where both pass, the lower end becomes the upper one, a new lower end is placed twice the bracket's width below it, and only the new end is probed. Where both fail, the same is done upward. At most 8 such widenings are made. A hold bracket is not widened below its floor.
3. Inside the bracket, pass-fail bisects until three probes have passed. From then on it follows the growth of clock-to-Q toward the boundary x₀, d = a − τ·ln(x − x₀), fitted through the three passing probes nearest the boundary, and probes half the stop width above x₀. Where that probe passes, the next one lies one stop width below it less the 0.001 ps of rounding, so that the pair closes the bracket, and where it fails the next one bisects. A step that would leave the bracket, or delays that do not grow toward the boundary, give bisection instead. Pushout takes the secant of the Illinois method on the delay's excess over its limit wherever the failing end captured and was pushed out, halving the excess of the end that stays while the other end moves twice in a row, and bisects where the failing end did not capture. A failing hold probe of the latch has Q leave its stored level and is never pushed out, and a passing one has no output edge, so its search bisects under either criterion. Each next probe is kept at least half the stop width inside each end and rounded to 0.001 ps, and the search closes when the ends lie within the stop width. Every search of `selvo sample`, in both modes, and of `selvo study -family cross` has the stop width of the constraint family, 0.02 ps.
4. A search stops after at most 30 probes, those of the widenings included. Its result is the passing end.

A reference pair or a search ends in one of these statuses. Every status but closed fails the point with the message given, after the cell, the point and the table or Q's edge, as in `sky130_fd_sc_hd__dfxtp_1 at related slew 0.01 ns, constrained slew 0.01 ns, setup_rise`. Where a message names the ends, it gives each in ps with its outcome in words, passed, pushed out, not captured, or Q not at its old level. No value is put in the place of a failed search.

| status | of | when | message |
|---|---|---|---|
| closed | reference | both probes captured and their delays agree within 0.1% | none |
| unflat | reference | both probes captured and their delays differ by more | no flat region, clock-to-Q is A ps with data B ps before the clock and C ps at 2B ps |
| noreference | reference | a probe did not capture, or found Q off its old level | Q did not capture with data B or 2B ps before the clock |
| closed | search | the ends lie within the stop width, the upper one passing and the lower one not | none; the result is the upper end |
| nobracket | search | both ends still agree after 8 widenings, or both pass with the lower end at the hold floor | no bracket after N widenings, ends … |
| probelimit | search | 30 probes were taken before the bracket closed | not closed within 30 probes, ends … |
| inverted | search | the lower end passes where the upper end fails | passes below where it fails, ends … |
| notold | search | a probe found Q not at its old level | Q was not at its old level when the clock rose, ends … |
| noreference | search | its point's reference pair is not flat | searched without a flat reference |

A search reported closed whose ends do not lie within the stop width with the upper one passing, or that took more than 30 probes or 8 widenings, also fails the point. A table's task waits at each node for that node's reference pair, so a failed reference ends the tasks waiting on it, which print no message of their own.

The searches of one call run as Tcl coroutines through `::selvo::probe::run`. The reference pair of each node of a line is a task. Each chain of a table is a task that searches the chain's nodes in order, and every search whose bracket is not chained is a task of its own. A search waits for its node's reference pair, which the search of the other table capturing the same edge of Q waits for too. A task yields at each probe, and the probe goes to the cache or to an idle worker, so the searches of many lines share the workers. A chained bracket is centred on earlier results of its own task, and every other bracket on results of earlier rounds, so each probe that a task asks for follows from the results of its own probes and of earlier rounds alone. The probes of a build, and so their cache keys, therefore do not depend on which probe finishes first.

The transient of each probe stops 2 ps after the end of its window. Some stop times end the run with "timestep too small" at the stop time itself, since ngspice is left a last step below its least one there. The probe check lets that message pass only within half a picosecond of the probe's own stop time, after every instant the probe measures, and any other message of [Checks on a run](#checks-on-a-run) in the exchange fails the probe.

`tests/search.test` runs the search rule against a synthetic probe, a runner in Tcl that reads each probe's command and answers as a flip-flop whose clock-to-Q grows as d0 + τ·ln(1 + a/(x − edge)) past the edge of its offset, so that the searches run without ngspice. It tries a bracket that closes without widening, one widened down and one widened up, searches that need eight widenings and nine in each direction, a bisection that needs 30 probes and one that needs 31, the Illinois secant and bisection against the analytic threshold at two stop widths each, an inverted bracket, a probe whose runner fails, results garbled or missing, Q not at its old level, and reference pairs that are flat, past the flatness in both orders, with a delay just inside and just past a fifth of the window, and without a switch. search-sample-order runs two cross samples of a two by two grid with random answer delays in pools of three and four workers, and compares the probes they asked for and their results.

`tests/probe.test` runs the probe processes on the extracted dfxtp_1 at 10 ps slews. probe-kill kills a process by its id in mid-search and expects one replacement and the undisturbed result. probe-second-failure and probe-second-failure-load have a stand-in ngspice end during a probe or while the circuit loads on both processes, and probe-sentinel has it answer with the sentinel of another exchange. probe-after-hold runs a setup probe near the pushout region on one process after a hold probe and after a setup probe and compares the two. probe-cache-rerun reruns a search over its cache with no ngspice started, and probe-cache-edited and probe-cache-truncated stop a rerun at an edited and at a truncated entry. probe-stop-time and probe-stop-time-other try the step too small just inside and just past half a picosecond either side of the stop time and beside another error line, and probe-echoed-command an echoed command holding the word error. probe-interrupt kills a selvo command searching on two workers with SIGKILL, expects no ngspice left running, and reruns it over the probes it had cached.

`tests/cross_step.test` searches the four corners of the template, 0.01 and 1.5 ns on each axis, under pushout with the family's stop width, once at the bench's step of 4 ps and once at 1 ps, the fine run's brackets centred on the coarse results. Every one of the 16 searches must move by no more than the time step's part of the resolution share, 0.2 ps. In the `.ci/run` of commit 905619c, the largest move was 0.180 ps. With `reltol=1e-4` alone, a 5 ps step moved the searches at the corners (1.5 ns, 0.01 ns) and (0.01 ns, 1.5 ns) by up to 0.77 ps against a 0.625 ps step, and a 2.5 ps step by up to 0.24 ps at 1.5 times the CPU time. Those two comparisons were made with scripts outside the repository.

`tests/sweep.test` is the second simulation. Its deck, `tests/cases/setup_hold_sweep.sp`, was written for the test with a stimulus of its own, a 2 ps step and a 2 ns reference offset. It sweeps the offset of each table at 10 ps clock and data slews every 4 ps, from 20 to 140 ps for setup and from -110 to 10 ps for hold, then every 0.25 ps across the interval where each criterion changes, and reads setup and hold off the sweep. selvo's searches at the same point must agree within 1 ps under both criteria. The test also checks that every swept value lies more than 1 ps from zero and that rise and fall differ by more than 2 ps, so that a factor of 2 or a swapped edge would show.

### Combinational delay

`benches/combinational.sp` measures the one arc of a plain cell at a list of points of input slew and output load, in one ngspice process. For each point the control block sets the input ramp, the load capacitor and the time of the second edge with `alterparam`, reloads the circuit with `reset` and runs one transient, so the models load once a deck. The input rises at 100 ps and falls again one window later, each edge a straight ramp at the point's slew. A window lasts the ramp plus five times an upper estimate of the delay and slew, 0.15 ns + 0.4 × slew + 6 ns/pF × load, and the time step follows the clock-to-Q bench's rule.

The output is judged by its level at the start and end of each window before any crossing is read, as on the clock-to-Q bench. The first window of an inverting arc is its fall and the second its rise, and the other way round for a buffer.

| result, for the n-th point of the deck | definition |
|---|---|
| `start_1_n`, `end_1_n`, `end_2_n` | the output before the rising input, before the falling input, and at the end of the run, in V |
| `delay_1_n`, `delay_2_n` | input at 50% to the last crossing of the output through 50% in the window, in ps |
| `transition_1_n`, `transition_2_n` | 20% to 80% of the last output transition in the window, divided by the derate, in ps |

A delay may be negative. An inverter driven by a slow ramp into a small load crosses 50% on its output before its input does, and the table keeps that value. A point fails when its output does not reach within 10% of the new rail, when a slew is not positive, or when its window is shorter than the ramp plus five times the larger of the delay and the slew.

### Ring

`benches/ring.sp` holds the ring of `selvo ring`: one instance of each stage's extracted netlist, the input of stage k on node k and its output on node k + 1, the last stage's output on node 0. Each stage drives only the next stage's input. The loop starts from `.ic v(n0)=0`, which ngspice holds while it finds the operating point and then releases. The transient runs with a 1 ps step for 18 predicted periods, only node 0 is saved, and the control block counts the rising crossings of node 0 through 50% on the waveform itself before it reads any. It then prints the count, the highest and lowest voltage of node 0 over the second half of the run, each crossing time, and each period as the difference of two crossings.

## Runs, cache and pool

### Checks on a run

A run counts only if ngspice exits with status 0, its log holds none of the messages below, and every expected result is printed once as a finite number. A bench may also name optional results, which it prints only under a condition of its own, such as the delays of a window in which Q switched. A failed run fails its point, and no value is put in its place.

| log message (any case) | meaning |
|---|---|
| `timestep too small`, `singular matrix`, `no convergence`, `gmin stepping failed`, `source stepping failed`, `failed!` | the solution did not converge |
| `out of interval`, `no such vector`, `is not available` | a measurement found no crossing or no vector |
| `error` | any other error ngspice reports |

A constraint probe knows the stop time of its transient, and one message is let pass there. A "timestep too small ... trouble with node" message whose time lies within 0.5 ps of the probe's stop time does not fail the probe, since the probe measures nothing in the last 2 ps before it. `tests/probe.test` tries the message just inside and just past half a picosecond on either side of the stop time, with no stop time and beside another error line. In a deck, which has no such stop time, the message fails the run.

### Cache

Each deck's results are kept in `build/cache/KK/KEY.json`, where KEY is the SHA-256 of the deck text, the ngspice version string, and the path and SHA-256 of every file the deck includes (the kit's models and the extracted netlist), and KK its first two digits. Before the key is taken, the build folder and the project's folder are replaced in the deck text and in these paths by the fixed tokens `<build>` and `<project>`. Where one folder holds the other, the longer path is replaced first, so the default `build/` inside the project becomes `<build>`. The key therefore does not depend on where the project lies, and a copy of the project with its build folder, such as the one signoff makes for each planted fault, finds the entries of the original. The same holds for a build folder moved elsewhere with `SELVO_BUILD`. The kit's files keep their paths under `$PDK_ROOT`. The contents of each file that the deck's own `.lib` and `.include` lines name still count, wherever it lies, but the files that the kit's model file includes in turn are not read for the key. A process reads an included file again only when its size or modification time has changed. An entry holds the key, the ngspice version, the exit status, the ngspice CPU time, the parsed results, the deck as it ran with its own paths, and a checksum, the SHA-256 of all the other fields as they read back from the file. It is written to a temporary name and renamed when complete, so an interrupted run leaves whole entries or none. A deck whose entry exists is not run again. An entry that cannot be parsed, that records a non-zero status, whose checksum does not match its contents, whose expected results are missing, or that holds a result that is not a finite number stops the command with its path. An entry edited to another plausible value therefore fails like a garbled one. Removing the entry lets the deck run again. A netlist extracted again with the same contents keeps the keys of its decks, and a changed netlist changes them.

A constraint probe is cached on its own, in the same folder and with the same fields, its text standing in the place of the deck. Its key is taken over the circuit with its comment lines removed and the probe's full command, every `alterparam`, `reset`, `tran` and `meas` line and the `crossing` measurement whether or not it is sent, with the build folder and the project's folder replaced by their tokens as in a deck, together with the ngspice version and the contents of the files that the circuit includes. Every probe sets every parameter of its bench, so its results do not depend on the probes that ran before it on the same process, and its entry serves any later run. A rerun whose probes are all cached starts no probe process, and ngspice is only asked for its version, which the key holds. A garbled probe entry stops the command with its path, as a deck's does, and so does an entry that lacks the crossing that its judgement needs.

### Pool

Decks that are not cached run in a pool of workers. Each worker has its own folder, `build/run/SHORT/PID/wN/`, where PID is the process number of the selvo command, so that two commands on one cell never share a folder. A worker holds the deck and `run.log` of its last run and runs one ngspice process at a time with one thread (`set num_threads=1` in the deck and `OMP_NUM_THREADS=1` in its environment). A pool that ends without a failure removes its folders. After the first failed run no worker takes another deck. The runs under way finish and are cached, the failed worker's folder keeps its deck and log, and the command then fails listing every failed deck with its folder.

Each run is started through `setpriv --pdeathsig KILL` twice, for the worker's shell and for ngspice, so that the kernel kills the shell when selvo dies and ngspice when its shell dies. A selvo command stopped by SIGINT, SIGTERM or SIGKILL therefore leaves no ngspice running. Its completed entries stay in the cache and are reused by the next run, and the runs it had under way leave no entry. Its run folders stay until `make clean`. Under `SELVO_LAUNCH` the signal reaches the launcher, and what happens to a run it placed on another host is up to the scheduler. `tests/deck.test` interrupts a pool of two quick and two slow decks with SIGINT and with SIGKILL and checks both.

The worker's shell runs ngspice as its child and writes the shell's `times` into `cpu.txt` beside the log. The user and system time of its children is the run's ngspice CPU time, which the cache entry keeps as `cpu`, so that a result taken from the cache still counts the time it first took. A record that cannot be read leaves the time unknown, and the sample's summary then prints the family's time as unknown rather than a number. Entries written before the time was kept have none.

| variable | effect | default |
|---|---|---|
| `SELVO_JOBS` | the number of workers, and so the largest number of decks or probes that run at once; it must be a whole number of at least 1 | the count that `nproc` gives, or 1 if that cannot be read. `nproc` follows the CPU affinity, `OMP_NUM_THREADS` and `OMP_THREAD_LIMIT`, so it is the number of cores only where none of them limits it |
| `SELVO_LAUNCH` | words placed before `ngspice -b deck.sp` and before `ngspice -p` of a probe process, for a batch scheduler's launcher; the deck or process runs in the worker's folder, which must then lie on a file system the other hosts share | none |
| `SELVO_BUILD` | the folder that takes the place of `build/` for everything selvo writes there | `build/` in the repository |
| `SELVO_KIT` | the kit folder under PDK_ROOT | `sky130A` |
| `SELVO_LIBRARY` | the kit's standard-cell library; selvo has descriptions for `sky130_fd_sc_hd` alone | `sky130_fd_sc_hd` |
| `PDK_ROOT` | the folder holding the kit | `/opt/pdk` |
| `SELVO_TEST_JOBS` | the number of test files `tests/all.tcl` runs at once, each in a tclsh of its own; a whole number of at least 1 | 4, or fewer where `nproc` gives fewer |

The Makefile names its targets under `build/`, so `SELVO_BUILD` serves commands run directly, such as the tests. `lib/` is the default of `predict -o` and `merge -lib` and is relative to the working folder.

### Probe processes

Constraint probes do not run as decks. Each worker keeps one `ngspice -p` process for each bench circuit it serves, that is for a cell, its bench and the edge of Q captured, which loads the models and the netlist once, when it starts. The circuit is written into the worker's folder, `build/run/probes/SHORT/PID/wN/`, where SHORT is the cell's short name and PID the process number of the selvo command, and ngspice runs there with one thread (`OMP_NUM_THREADS=1` in its environment and `set num_threads=1` as its first command). A worker runs one probe at a time, so at most `SELVO_JOBS` probes run at once, while a worker that has served both edges of Q keeps two processes loaded. The processes serve every round of a cell's sample, or the direct searches of `selvo study -family cross`, and when those end without a failure the processes are told to quit and their folders are removed.

The tasks of a run hand their probes to the pool (see [Setup and hold](#setup-and-hold)). A probe whose cache entry exists resumes its task at once and starts no process, and the others wait for an idle worker in the order they were asked for. A probe exchanges lines with its process as described there, and its results are read from the lines before the sentinel, with the checks of [Checks on a run](#checks-on-a-run). Its results are cached before its task sees them.

A process that ends, or that prints the sentinel of another exchange, is stopped and replaced by a new one, which loads the circuit again, and the probe is run once more on it. A second failure of the same probe fails it, and so does any message of the run check in the exchange, or in the first exchange of the process, other than a step too small at the probe's stop time, or a result that is missing, printed twice or not a finite number. The message names the cell, the point, the table or Q's edge, the probe's kind and offset, the cause and the worker's folder. After the first failure no probe is handed out. The probes under way finish and are cached, and the command fails listing every failed probe. The folders stay, and a failed worker's folder holds its circuit and `probe.log`, the lines of the last exchange followed by what ngspice printed.

Each process is started through `setpriv --pdeathsig KILL` and a shell that hands its own process to ngspice by `exec`, which keeps the signal setting, so that the kernel kills every ngspice process when selvo dies. An interrupted or killed selvo command therefore leaves no probe process running, and its cached probes are reused by the next run.

The ngspice CPU time of a probe is the user and system time of its process, read from `/proc` before and after the probe, and that of a model load is the process's time after its first exchange. The cache entry keeps a probe's time, so that a probe taken from the cache still counts the time it first took. Under `SELVO_LAUNCH` the process that selvo starts is the launcher, and the times are unknown.

`selvo sample` prints, at every tenth of a run of at least 20 tasks, a line `selvo: CELL constraints, D of T references and search lines done (R probes run, C from the cache)` on standard error, with the probes counted since the command began.

### Results of the probe processes

These runs compare the probe processes with the decks of the control-language search that they replaced. Run P is `make -j2 lib` with `SELVO_JOBS=4` in a clone of commit bef3d1b, whose searches are those of commit 666ddef, from an empty cache. Run Q samples dfxtp_1 and dlxtp_1 with `selvo sample CELL -budget 12` and `SELVO_JOBS=4` in a copy of this pipeline's work tree, from an empty cache, beside run P on the same 8-core machine. Its sources differ from the committed ones in how the searches are split into tasks, in messages and in the pool's bookkeeping, none of which changes a probe's command, and each `make -j4 lib` at later sources, the committed ones included, took all 7666 probes of dfxtp_1 and all 9722 of dlxtp_1 from run Q's cache and ran none. The model loads of run P are its constraint decks.

| figure | dfxtp_1, run P | dfxtp_1, run Q | dlxtp_1, run P | dlxtp_1, run Q |
|---|---|---|---|---|
| ngspice CPU of the constraint family | 6628.2 s | 5333.5 s | 6190.2 s | 5026.3 s |
| of which model loads | not recorded apart | 55.1 s | not recorded apart | 82.9 s |
| model loads | 208 | 8 | 218 | 8 |
| searches | 1116 | 1116 | 1076 | 1076 |
| probes a search, mean and largest | 5.9 and 15 | 5.9 and 16 | 8.0 and 19 | 8.0 and 19 |
| wall time of the sample step | 3579 s | 3211 s | 3266 s | 2921 s |

In the `.ci/run` of commit 539c298 on a clean clone of this 8-core machine, with dfxtp_1 and dlxtp_1 sampled side by side at 8 workers each from an empty cache, the constraint family took 6002.2 s of ngspice CPU for dfxtp_1 and 5534.2 s for dlxtp_1, with 16 model loads each and the same searches and probes as run Q. Its sample steps took 1717 s and 1651 s of wall time, and the whole run 2433 s. signoff's rebuilt check found the four cells it built equal to the committed models, which were made from run Q's cache.

The written constraint tables of the `make -j4 lib` above keep the axes of commit 666ddef, 15 by 16 values for dfxtp_1 and 17 by 13 for dlxtp_1. Run P wrote tables equal to those of 666ddef. The largest difference of each table from 666ddef, in ps, is this.

| cell | setup, rising D | setup, falling D | hold, rising D | hold, falling D |
|---|---|---|---|---|
| dfxtp_1 | −0.038 | −0.017 | +0.019 | −0.058 |
| dlxtp_1 | +0.027 | −0.018 | +0.026 | +0.042 |

Of the 1116 searches of dfxtp_1, 37 moved by more than the stop width of 0.02 ps, and 14 of the 1076 of dlxtp_1, the most 0.058 ps, the hold of a falling D of dfxtp_1 at related slew 0.01 ns and constrained slew 1.5 ns. The cause is the probe itself. At that node a scan of single probes every 0.005 ps through the probe processes, run as a script outside the project, found the delay 0.3 ps longer for each ps that D returns earlier, and scattered by about 0.01 ps about that line. Its outcome changed between pushed out and passing five times between −498.635 ps and −498.585 ps, so a search may close anywhere in that band. The old searches themselves put the node 0.028 ps apart, at −498.571 ps in run P and at −498.599 ps when searched alone from a bracket of ±200 ps, and the probe processes put it at −498.629 ps and −498.582 ps in the same two cases. The scatter belongs to the time step's part of the resolution share (see [Constraint tables](#constraint-tables)), which `tests/cross_step.test` bounds.

## Fit

### Weights and bound

The bound at a point is 5% of the value or 2 ps, whichever is larger. Delay and slew tables are fitted with weight 1/max(|y|, 40 ps), 40 ps being where 5% of the value equals 2 ps, so the weighted error is relative above 40 ps and absolute below, as the bound is. The bound of a constraint table is 2 ps, since constraints cross zero, and it has shares of its own (see [Constraint tables](#constraint-tables)).

The bound of a delay or slew table is shared out.

| share | part of the bound | where it is enforced |
|---|---|---|
| fit | 60% | a residual at a training point over 60% of its bound refuses the fit |
| interpolation | 30% | predict inserts grid points until linear interpolation is within 30% of the bound |
| rest | 10% | left for the simulator's time step and search resolution |

### Refusals

The columns of the weighted matrix are scaled to unit length, and the system is solved through a singular value decomposition from tcllib's `math::linearalgebra`. A fit is refused when it has fewer points than its terms plus one, when the condition number of the scaled matrix exceeds 1e8, when a residual at a training point exceeds 60% of its bound, or when a fit with one point left out has a condition number over 1e8. The refusal and its reason are written into `build/fit/CELL.json`. A refused delay or slew table makes `selvo fit` fail naming the table, and predict and merge then write nothing for that cell. A refused constraint table is recorded under `left_out`, `selvo fit` names it on standard error and succeeds, and predict leaves that setup or hold arc out of the cell.

### Leave-one-out

For each training point the table is fitted again without it, and the difference between the point's value and that fit is its leave-one-out error. Every residual and every leave-one-out error is recorded with the worst of each and its share of the bound. The leave-one-out fits also steer the adaptive points. The leave-one-out error is recorded, but it does not refuse a fit.

| table | worst training residual (share of bound) | worst leave-one-out error (share of bound) |
|---|---|---|
| cell_rise | 28.3% (4.27 ps) | 46.1% (6.94 ps) |
| cell_fall | 24.6% (3.80 ps) | 38.7% (5.96 ps) |
| rise_transition | 4.6% (0.09 ps) | 9.1% (0.18 ps) |
| fall_transition | 18.8% (2.53 ps) | 53.5% (18.5 ps, at 1.5 ns and 0.162 pF) |

The table gives dfxtp_1 with the basis root_load at budget 12, from `selvo fit dfxtp_1` after `make lib` at commit 3bb6a11. The same figures came from the fit of the budget-12 run of the sample cost table above.

### Basis study

The delay family has these candidate bases, in x = ln(slew), s = slew (ns) and c = load (pF).

| basis | terms |
|---|---|
| quadratic | 1, x, x², c, x·c, c² |
| cubic_slew | 1, x, x², x³, c, x·c, c² |
| cubic_cross | 1, x, x², x³, c, x·c, x²·c, c² |
| mixed_slew | 1, x, s, c, x·c, s·c, c² |
| mixed_quadratic | 1, x, x², s, c, x·c, s·c, c² |
| root_load | 1, x, x², c, √c, x·c, c² |
| root_cubic | 1, x, x², x³, c, √c, x·c, c² |
| root_cross | 1, x, x², c, √c, x·c, x·√c, c² |

`selvo study dfxtp_1` reads the direct characterisation of all 49 grid points. For each basis and each budget of 8, 12 and 16, it chooses points by the sampler's own rule, with the direct results standing in for ngspice, fits the four tables, and records the worst leave-one-out error and the worst error at the grid points the fit did not see, both as shares of the bound. A basis whose selection or fit is refused at a budget is recorded as refused there. Each basis is judged at budget 12 by the larger of its worst leave-one-out error and its worst error at the unseen grid points over the four tables, and the pick is the basis judged best among those refused at none of them. A leave-one-out error alone can pass a basis that misses the grid between its training points, which is how cubic_slew was once picked for the latch's D-to-Q tables (see [The latch](#the-latch)). Worst errors that differ by less than 1e-6 of the bound are a tie, settled by fewer terms and then by name. The report, `doc/basis-delay.md`, gives the whole table, names the direct run and its source hash, and closes with the pick.

`selvo study dlxtp_1` makes the same study of the latch's direct run, once for the four GATE-to-Q tables and once for the four D-to-Q tables, each arc alone, and writes `doc/basis-latch.md`. The latch's sample picks its points for all eight tables together, so the study's points for one arc are not quite those of the sample.

The basis kept is the one the study picks. It is named in `::selvo::fit::chosen` in `tcl/selvo/fit.tcl`, which holds root_load for the delay family, picked on dfxtp_1, and root_cubic for the D-to-Q tables of the latch (`data_to_q`), picked on dlxtp_1. `::selvo::fit::basis` gives each table its basis, and the sampler and the fit both read it from there. A study whose pick differs is followed by a change of that line, and then by `make lib` and a new commit of `models/`, since the source hash changes with it.

### Constraint tables

The constraint tables are not fitted. Each of `setup_rise`, `setup_fall`, `hold_rise` and `hold_fall` is a cross approximation on the cell's written axes, over the related slew r (`index_1`) and the constrained slew t (`index_2`):

T(r, t) = C(r) · W_k · R(t)

C(r) holds the table's values at r on the four skeleton columns, the lines of fixed t, and R(t) its values at t on the four skeleton rows, the lines of fixed r. W_k is the inverse of the 4×4 matrix of their crossings, truncated to rank k by the singular value decomposition of `math::linearalgebra::determineSVD`, so that the noise of the searches is not amplified. The code is `tcl/selvo/cross.tcl`, the axes study is `tcl/selvo/axes.tcl`, and the sampler's part is `::selvo::sample::cross`.

The bound of a constraint is 2 ps, shared out as follows.

| share | part of 2 ps | where it is enforced |
|---|---|---|
| cross approximation | 40% (0.8 ps) | every check node, and every searched skeleton value, within it at the chosen rank |
| interpolation | 40% (0.8 ps) | the axes study splits every interval whose linear interpolation misses by more than 85% of it on any written line |
| resolution and time step | 20% (0.4 ps) | the stop width of every search, and the spreading factor of the chosen core |

1. **Written axes.** The values of each axis come from the cell's axes file in `cells/` (see [Axes files](#axes-files)). A build searches no mid-points.
2. **Skeleton.** Four rows and four columns lie at the template's 0.01, 0.5 and 1.5 ns and the log mid-point 0.0707107 ns of its first interval, where the tables bend most. The mid-point 0.866025 ns of the last interval is a written value but no skeleton line.
3. **Skeleton searches.** Every node of the skeleton rows and columns at the written values is searched. Where the axes file was searched under the build's criterion and fraction, stop width and time step, each bracket is centred on the file's value at the same node, 0.1 ps either side, and all of them form one round. Five stop widths reach past the scatter of repeated searches of one node, and a bracket that misses is widened. Under another criterion the rows are searched first, each as chains of up to eight nodes along t. The first bracket of a chain is centred on zero, 200 ps either side, the second on the first result, 20 ps either side, and every later one on the line through the two results before it in ln(slew), 10 ps either side. The columns follow in a second round, each node centred on the cubic in ln(r) through its column's four crossings, 1 ps either side.
4. **Checks.** Eight check nodes are searched last, the written nodes off every skeleton line chosen by farthest-point selection in ln(slew). The first is the node farthest from every skeleton line, and each next one the node farthest from the lines and from the checks chosen before it. Ties go to the lower related and then the lower constrained slew. Each bracket is centred on the rank-2 approximation of the skeleton, 1 ps either side. The checks are kept out of W.
5. **Rank.** For k from 1 to 3, and below the number of lines, the checks and the searched skeleton values are predicted at rank k. k is the least rank at which every check error and every skeleton residual is within 0.8 ps and the resolution part, the largest spreading factor over the nodes taken from the core times the stop width plus the time step's part, stays within 0.4 ps. The skeleton residual is bounded because the written table holds each skeleton value as searched next to nodes estimated by the core. A table that no rank brings there is refused. Its setup or hold arc is left out of the written cell, and the comment and `left_out` name its worst check error, skeleton residual and spreading at the last rank tried.
6. **Written table.** A node that was searched is written as searched, and every other node from the cross approximation at the chosen rank.

Centres of one round come from earlier rounds or the axes file only, so the probes of a build do not depend on the order in which probes finish. A table of m by n written values takes 4(m + n) − 16 skeleton nodes and 8 checks, against the m·n nodes of a direct characterisation of the same grid.

The spreading factor at a node is the sum of the absolute first-order weights of the skeleton values in it, ‖W_k R(t)‖₁ + ‖C(r) W_k‖₁ + their product, which weigh the column values, the row values and the crossings. It is 3 for a node of a pure rank-1 table and grows with the rank and with skeleton lines that lie close. The stop width of every search is planned for a spreading factor of 10, (0.4 − 0.2) / 10 = 0.02 ps, where 0.2 ps is the part of the time step (see [Setup and hold](#setup-and-hold)). A core that spreads more is not accepted, since the resolution part would then exceed its share.

### Axes files

`selvo study CELL -family axes` refines the written axes of a cell and writes them, with each table's searched value at every skeleton node, to `build/axes/CELL.axes`, or to the file that `-o` names. The file is committed as `cells/CELL.axes`, or `cells/CELL-passfail.axes` for the pass-fail criterion, and `make axes` writes all three of the project's files there. Its first lines name the command and the method hash of the sources that made it, the source hash less the axes files, which `selvo hash CELL -method` prints.

The study starts each axis from the five candidate values, the template's three and their log mid-points. The five candidate rows are searched as chains at the five candidate values of t, and then every candidate line at the log mid-point of every interval of the other axis. The rank of each table's cross approximation of the four-line skeleton is chosen as in a build, with every searched node off the skeleton, the candidate lines at 0.866025 ns among them, as its checks. Each interval is then judged on every written line of the other axis, not only on the skeleton lines. The miss is the largest difference, over those lines and the four tables, between the value at the interval's log mid-point and linear interpolation in slew between its ends, as OpenSTA reads a table, where a value on a skeleton line is its search and every other value comes from the cross approximation. Every interval whose miss passes 85% of the 0.8 ps share, 0.68 ps, is split at its mid-point, the worst first, and the next round searches the mid-points of the two new intervals on every candidate line. A search at a mid-point has its bracket centred on the quadratic through the three nearest searched values of its line in ln(slew), and half as wide as that quadratic lies from the straight line through the two nearest, 1 ps either side at the least. Rounds go on until no interval misses. An axis that holds 25 values with an interval still missing fails the study and its cell.

A cell without an axes file is refined in its first `selvo sample`, which writes the axes it found to `build/axes/` for committing and takes its skeleton values from the refinement's own searches. Under another rule than the default, a build reads the file of that rule where it exists, `cells/CELL-passfail.axes` under pass-fail or `cells/CELL-pushoutF.axes` under another pushout fraction F, and the cell's default file otherwise. Where the file it reads was searched under another rule, stop width or time step, it searches the skeleton without centres. An axes file that cannot be read, lacks a key or a skeleton node, holds a value that is no number or an axis that does not rise, names another cell or was refined from another template stops the sample.

### Results of the constraint family

The runs below were made on this 8-core machine. Run S wrote the committed axes files with `selvo study dfxtp_1 -family axes` and `selvo study dlxtp_1 -family axes`, side by side with `SELVO_JOBS=4` each, and then `selvo study dfxtp_1 -family axes -criterion passfail` with `SELVO_JOBS=6`, in a copy of the work tree over the cache of run Q (see [Results of the probe processes](#results-of-the-probe-processes)). Run Q had searched the same first two rounds, so the pushout studies took 7414 and 9343 probes from that cache and ran 1150 and 1870, while the pass-fail study ran most of its own. Run T was `make -j2 lib` with `SELVO_JOBS=4` in another copy with those axes files, over the cache of run S. It took from that cache the 496 reference probes of the skeleton nodes of each cell, and 135 search probes of dfxtp_1 and 363 of dlxtp_1 whose offsets the studies had probed before. Run U was `selvo study dfxtp_1 -family cross` on run T's fit with `SELVO_JOBS=3`, and the pass-fail sample, fit and cross study of `make study-cross` in `build/passfail` with `SELVO_JOBS=5`, beside it. The ngspice CPU time of a family counts each probe at the time it took where it first ran, the cached ones included.

| run | cell and criterion | written axes | rounds | searches | worst miss judged, related and constrained | ranks of the four tables | ngspice CPU |
|---|---|---|---|---|---|---|---|
| S | dfxtp_1, pushout 0.10 | 18 × 17 | 5 | 1260 | 0.640 and 0.653 ps | 3, 2, 2, 3 | 5865.5 s |
| S | dlxtp_1, pushout 0.10 | 19 × 16 | 6 | 1260 | 0.438 and 0.672 ps | 2, 2, 2, 2 | 5749.0 s |
| S | dfxtp_1, pass-fail | 16 × 17 | 5 | 1180 | 0.673 and 0.652 ps | 2, 2, 2, 3 | 8159.4 s |

The next table compares the families of a build with the same families before the axes were committed. The earlier figures are those of run P at commit 666ddef's searches for the ngspice CPU, of the clean-clone `.ci/run` of 666ddef for the pushout transients, and of `make study-cross` at commit 905619c for pass-fail, where 996 searches of 10.0 probes on average make about 9960 probes beside 996 reference runs. Transients are the probes of the searches and the reference runs.

| figure | dfxtp_1, pushout, run T | dlxtp_1, pushout, run T | dfxtp_1, pass-fail, run U |
|---|---|---|---|
| written grid | 18 × 17 | 19 × 16 | 16 × 17 |
| searches, and those of a direct characterisation of the same grid | 528 of 1224 (43%) | 528 of 1216 (43%) | 496 of 1088 (46%) |
| secant searches, probes mean and largest | 528, 4.2 and 8 | 264, 4.2 and 7 | none |
| bisected searches, probes mean and largest | none | 264, 6.2 and 9 | 496, 6.2 and 11 |
| reference runs | 528 | 528 | 496 |
| transients, and those of the family before | 2728 of 7673 (36%) | 3261 of 9722 (34%) | 3565 of about 10956 (33%) |
| model loads | 8 | 8 | 10 |
| ngspice CPU of the family, and before | 1877.1 s of 6628.2 s | 1662.0 s of 6190.2 s | 2444.9 s of 11216.3 s |

Each skeleton search of run T was centred on its axes file's value, 0.1 ps either side, and so were the pass-fail searches of run U on their own file. The latch's hold bisects under pushout too. In the `.ci/run` of commit 99a16be on a clean clone, with dfxtp_1 and dlxtp_1 sampled side by side at 8 workers each from an empty cache, the two families made the same searches and probes as in run T, with 16 model loads each, in 1664.9 s and 1475.0 s of ngspice CPU. Their sample steps took 567 s and 543 s of wall time, and the whole run 1032 s, against 2433 s for the `.ci/run` of commit 539c298 before the axes were committed. The `.ci/run` of commit b8fdc79 made the same probes in 2044.2 s and 1806.8 s of ngspice CPU, sample steps of 659 s and 622 s, and 1255 s in all, so the CPU time of one set of probes varies by a fifth between runs on this machine.

| cell and criterion | table | rank | worst check error | skeleton residual | spreading factor |
|---|---|---|---|---|---|
| dfxtp_1, pushout 0.10 | setup_rise | 3 | −0.32 ps | −0.32 ps | 6.56 |
| | setup_fall | 2 | 0.40 ps | 0.56 ps | 3.91 |
| | hold_rise | 2 | 0.66 ps | −0.66 ps | 4.17 |
| | hold_fall | refused | −0.96 ps at rank 3 | −0.67 ps | 9.21 |
| dlxtp_1, pushout 0.10 | setup_rise | 2 | 0.62 ps | 0.59 ps | 3.99 |
| | setup_fall | 2 | −0.44 ps | −0.54 ps | 3.81 |
| | hold_rise | 2 | 0.75 ps | 0.73 ps | 3.99 |
| | hold_fall | 2 | 0.42 ps | 0.42 ps | 3.80 |
| dfxtp_1, pass-fail | setup_rise | 2 | −0.70 ps | 0.40 ps | 4.14 |
| | setup_fall | 2 | 0.43 ps | 0.63 ps | 3.91 |
| | hold_rise | 2 | 0.65 ps | −0.56 ps | 4.17 |
| | hold_fall | 3 | −0.75 ps | 0.57 ps | 6.37 |

The hold of a falling D of dfxtp_1 under pushout missed its check at related and constrained slew 0.188 ns by −1.02 ps at rank 2 and −0.96 ps at rank 3, past the 0.8 ps share, so the table was refused and the hold arc of D is left out of the written cell. A script outside the repository searched that node and its four neighbouring written nodes again through `::selvo::sample::Measure` in run T's copy, each alone from a bracket of ±200 ps (run W). It gave −64.090 ps at the node, against −64.088 ps for the check. The five-line table committed before this change wrote −65.065 ps there, and lay 0.72 to 1.13 ps from run W's searches at the four neighbours, a region that its four checks did not reach. The arc stands on `signoff/pending` as `own:dfxtp_1_hold`.

`selvo study dfxtp_1 -family cross` searches `setup_rise` directly at every node of the written grid, with the same bench, stop width and time step, and writes the comparison. Run U wrote `doc/study-cross-pushout.md` and `doc/study-cross-passfail.md`.

| criterion | nodes | worst error, all nodes | median of the absolute errors | worst error, nodes from the core | median, nodes from the core | ngspice CPU, direct searches of setup_rise |
|---|---|---|---|---|---|---|
| pushout 0.10 | 306 | −0.54 ps | 0.02 ps | −0.54 ps | 0.06 ps | 1702.8 s |
| pass-fail | 272 | −0.70 ps | 0.02 ps | −0.70 ps | 0.07 ps | 2664.9 s |

Run V wrote the committed axes files, the models in `models/` and the two study reports with `make axes`, `make -j4 lib` and `make study-cross` at the committed sources, in a copy over the merged caches of runs S to U. It ran no probe and no deck, its axes files equal those of run S below their first lines, and its per-cell files equal those of run T below their comments. The CPU figures of its reports are those of the cached probes and leave out the model loads, which it did not make.

Both worst nodes lie at related slew 0.240 ns, the pushout one at constrained slew 0.115 ns and the pass-fail one at 0.188 ns, within the 0.8 ps share of the cross approximation. Before the axes were committed, the same comparison found a node of the pushout table 1.00 ps from its direct search at related slew 0.147 ns and constrained slew 0.392 ns, on 15 by 16 values, and the pass-fail table within 0.71 ps on 13 by 15 (`make study-cross` at commit 905619c).

### Basis study of the constraint family

Before the cross approximation, the constraint tables were fitted by a polynomial surface at the budget's points. The candidate bases were these, in x = ln(related slew), y = ln(constrained slew), and r and t the related and constrained slews (ns).

| basis | terms |
|---|---|
| bilinear | 1, x, y, x·y |
| quadratic | 1, x, y, x², x·y, y² |
| cubic | 1, x, y, x², x·y, y², x³, y³ |
| quadratic_cross | 1, x, y, x², x·y, y², x²·y, x·y² |
| biquadratic | 1, x, y, x², x·y, y², x²·y, x·y², x²·y² |
| slew_plane | 1, x, y, r, t |
| slew_cross | 1, x, y, r, t, x·y |
| slew_quadratic | 1, x, y, r, t, x², y² |
| slew_full | 1, x, y, r, t, x·y, x², y² |

`selvo study dfxtp_1 -family constraint` runs the study on the direct searches of all 25 points of the 5×5 candidate grid under each criterion and writes `doc/basis-constraint.md`, which stays as the record of why the method changed. In the report committed at commit b5c1c7d, no basis was accepted at budget 12. Every one missed some training point by more than 60% of 2 ps, and the least worst leave-one-out error was 44.9 ps, of slew_plane. The surfaces themselves are the cause, not the sampling. On all 25 direct points, the best basis of up to nine terms found by a forward search in x, y, r, t, √r, √t and their products still missed the pushout tables by 0.9 to 3.3 ps, and the shipped 3×3 grid, interpolated linearly, missed the direct values at the other points of the 5×5 grid by 11.5 to 16.8 ps. That search and comparison were made with a script outside the repository and are not part of selvo. The study's code and the direct mode of `selvo sample` remain, and `make study` still runs them.

## Plain cells

A plain cell has one input, one output and one combinational arc, which is `negative_unate` or `positive_unate`, and no storage group. inv_2 and buf_2 are plain. An inverter's delay at a slow input and a small load crosses zero, and the fitted basis of the flops missed the shipped inv_2 table by 6 to 13 times the bound in the design review (finding R11), so a plain cell's tables are written from direct runs, with no fit.

### Sampling

`selvo sample` simulates every point of the shipped 7×7 template of the cell's arc, and the mid-point of every interval of each axis at every index value of the other axis. At each mid-point the four tables are interpolated linearly between the interval's ends, as OpenSTA does, and compared with the run there. Where any table misses by more than 30% of the bound (5% or 2 ps, whichever is larger), the interval is split at its log mid-point. The new rows and columns and the mid-points of the new intervals are run in the next round, and the rounds go on until every mid-point holds its share or an axis has 25 points. A split at the linear mid-point would leave the lower half of an interval nearly as far off as before, since the curvature of these tables grows towards the small end of each geometric axis. The budget does not apply.

The points of a round are dealt out in turn to eight decks, or one deck a point where a round has fewer than eight, so the models load once a deck and not once a point. The count is fixed and does not follow the worker count, so that a deck and its cache key are the same on any machine and under any `SELVO_JOBS`. signoff runs each fault's build with `OMP_NUM_THREADS=1`, which `nproc` follows, so selvo has one worker there. Before the count was fixed, the decks of a round followed the worker count, and each planted-fault copy ran the decks of inv_2 and buf_2 again. Two inv_2 points run alone in one deck and again in another order beside a third gave the same figures to every printed digit, so the grouping does not move the tables. The input capacitance is measured by the pin-capacitance bench.

### Fit and prediction

`selvo fit` writes the direct tables on the final grid into the fit record, with the worst mid-point miss. A table whose miss is still over 30% of the bound, because an axis filled first, is refused, and the merge leaves the cell out. `selvo predict` writes the tables as they are. Each per-cell file names in its comment the number of runs, the rounds, the grid and the worst interpolation miss.

### Cost

These figures were printed by the sample steps of `.ci/run` in a clean clone of commit d556d9a, with an empty cache and 8 workers, at the same bench and grid rules as now.

| cell | direct runs | rounds | written grid | worst mid-point miss | ngspice CPU, delay and slew | ngspice CPU, capacitance |
|---|---|---|---|---|---|---|
| inv_2 | 784 | 3 | 14 slews by 16 loads | 29% of the bound | 288.5 s | 7.1 s |
| buf_2 | 286 | 2 | 10 slews by 9 loads | 25% of the bound | 143.0 s | 5.2 s |

One deck a worker was compared with one deck a point by a script outside the repository, which ran the 49 template points of each cell through `::selvo::plain::deck` once as 49 one-point decks and once as two decks, with `SELVO_JOBS=2`, at the bench of commit d556d9a. inv_2 took 307.8 s of ngspice CPU one point a deck and 21.7 s in two decks, and buf_2 305.5 s and 29.3 s. A one-point deck costs about 6 s, almost all of it the model load, so the 784 runs of inv_2 would take over an hour of CPU one point a deck. That last figure is an estimate from the 49-point run, not a measurement.

## The latch

sky130_fd_sc_hd__dlxtp_1 is a positive latch. It is transparent while GATE is high and stores D when GATE falls. Its description, `cells/dlxtp_1.tcl`, gives a `latch ("IQ","IQ_N")` group with `enable` GATE and `data_in` D, the arcs GATE to Q (`rising_edge`, `non_unate`) and D to Q (`combinational`, `positive_unate`), and the setup and hold of D against the falling edge of GATE. `::selvo::cell::clock` and `::selvo::cell::data` name the clocking and the stored pin of either kind of storage group, CLK and D of a flip-flop, GATE and D of the latch, and the benches take their pins from them.

| arc | written as | bench | results in the samples |
|---|---|---|---|
| GATE to Q | `rising_edge`, `non_unate`, `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | `benches/clock_to_q.sp`, GATE in the place of the clock | `tpcq_rise`, `tccq_rise`, `transition_rise` and the same for fall |
| D to Q | `combinational`, `positive_unate`, the same four tables | `benches/combinational.sp`, GATE held at the supply | `tpdq_rise`, `tcdq_rise`, `data_transition_rise` and the same for fall |
| D against GATE falling | `setup_falling`, `hold_falling`, `rise_constraint` and `fall_constraint` | `benches/constraint.sp`, latch branch | `setup_rise`, `setup_fall`, `hold_rise`, `hold_fall` |

### Delay and slew tables

Both arcs are sampled at the same points of the shipped 7×7 delay template, whose index vectors are those of the GATE-to-Q table. At each point selvo runs a GATE-to-Q deck and a D-to-Q deck, and the point's record holds the results of both. The fit makes eight tables, and the D-to-Q ones are named `data_cell_rise`, `data_cell_fall`, `data_rise_transition` and `data_fall_transition` in the samples and the fit. The adaptive points are picked by the largest spread over all eight tables, each with its own basis, and the budget must exceed the largest basis's terms by one. Both arcs are written on one refined grid.

On the clock-to-Q bench D moves while GATE is low, and each rising edge of GATE passes it to Q. The delay measured is therefore the latch's tpcq, GATE at 50% to the last crossing of Q, with D settled long before the gate opens. On the combinational bench GATE is held at the supply from the operating point, D rises 100 ps into the run and falls again one window later, and Q follows. The window is sized by the clock-to-Q estimate. tpdq is read at the last crossing of Q and tcdq at its first, in the manner of tpcq and tccq ("Digital IC Design, Lecture 67: Time Borrowing", slide "Timing Notation"). Q is judged by its levels first, as on both benches.

The clock-to-Q basis did not hold the D-to-Q fall delay. With root_load, the fit of `data_cell_fall` left a residual of 29.1 ps at slew 1.5 ns and load 0.5 fF, 98.4% of its bound against the fit's share of 60%, and the fit was refused. The D-to-Q tables therefore have a basis of their own, picked by the basis study of the latch's direct run in `doc/basis-latch.md` (see [Basis study](#basis-study)).

That basis is root_cubic, the terms of cubic_slew with the root of the load added. The study first picked cubic_slew by its leave-one-out error alone, although its own table showed cubic_slew missing the unseen grid points of `data_rise_transition` by 123.4% of the bound at budget 12. The D-to-Q rise slew hardly moves with the input slew at light loads, and the slew terms of a basis are shared by every load. At heavy loads a few ps along the slew are a small part of the bound, so the cubic in log slew is held by the training points at light loads, and the cubic_slew sample had those at 0.5 fF only at the two end slews. Between them the written table swung by 2 ps while the bench stayed flat. The study now judges a basis by the larger of its leave-one-out and unseen errors, and the test `latch-data-untrained` in `tests/latch.test` runs the D-to-Q bench at slew 0.0531 ns and 0.5 fF, where no sample trained, and compares all four D-to-Q tables of the committed model with it.

### Setup and hold

The latch's setup and hold are taken against the falling edge of GATE, its sampling edge, on the constraint bench, which `::selvo::constraint::bench` fills for a latch with GATE high from the operating point, falling at t1, and no priming pulse. The search, its brackets, the cross approximation, the written grid and the probe processes are those of the flip-flop (see [Setup and hold](#setup-and-hold) and [Constraint tables](#constraint-tables)). Only the clock source and the probe's measurements differ.

| | flip-flop | latch |
|---|---|---|
| clock pin before t1 | low, after a priming pulse at 50 ps that stores D's old level | high from the operating point |
| sampling edge at t1 | CLK rises | GATE falls |
| Q's old level read | at the start of the clock ramp | at the start of D's first ramp |
| delay of a captured probe | clock at 50% to the last crossing of Q | D at 50% to the last crossing of Q, tpdq |
| setup probe passes | Q ends within 10% of the new rail, and under pushout its delay is at most the reference times one plus the fraction | the same, with Q judged at the end of a window that starts with the falling edge |
| hold probe passes | as setup | Q's farthest excursion towards the old level, from the start of the closing edge to the end of the window, stays within 10% of the supply, under both criteria |

The reference of a latch is tpdq with D the large offset and twice it before the closing edge, both well inside the transparent phase, and the two must agree within 0.1%. D moves at the same instant in both probes and only the closing edge moves out, so the pair shows that tpdq no longer depends on where the closing edge lies. The large offset of a latch is taken from the delay estimate at the constrained slew, since its reference runs from D's edge. This is the criterion of finding R1 of the design review. A flat reference measured from GATE would have put Q's switching before the closing edge and made every point fail.

The gate is open from the operating point on. In a first version of the bench GATE rose at 66 ps, and tpdq of a rising D then grew with the time since the gate had opened, 304.4 ps at 0.23 ns, 308.8 ps at 5 ns and 309.4 ps at 20 ns, against 310.48 ps with the gate open from the operating point. An internal node settles over tens of ns after the gate opens. With the gate open from the start the reference does not depend on when D moves, and it equals the D-to-Q bench's tpdq of a rising D to 0.07 ps. The falling D of the D-to-Q bench follows a rise one window earlier, and that history moves it too. Its tpdq is 211.14 ps against 212.38 ps with D high from the operating point, and it was 207.0 ps with D high for 0.5 ns. These figures come from scripts outside the repository, run while the bench was written, at 10 ps slews and 0.5 fF. `tests/latch.test` keeps the comparison of the fall reference with the D-to-Q bench, which misses by 1.3 ps, and `signoff/pending` lists it as `own:latch_data_history`.

A latch's hold probe has no output edge when it passes, so pushout does not apply to it, and a hold search under pushout is a bisection like one under pass-fail.

### Figures

These figures come from the `.ci/run` of commit a89e85e on a clean clone with an empty cache, where `make -j4 lib` built dlxtp_1 beside dfxtp_1, inv_2 and buf_2 on 8 cores, unless a row says otherwise. Its D-to-Q tables were fitted with cubic_slew, and the committed model has since been made with root_cubic, whose sample placed three of its twelve points elsewhere.

| figure | dlxtp_1 |
|---|---|
| delay points at budget 12 | 12, each a GATE-to-Q and a D-to-Q deck |
| ngspice runs of the sample step | 246, none from the cache |
| ngspice CPU, delay and slew decks of both arcs | 384.5 s |
| ngspice CPU, pin capacitance | 62.2 s |
| ngspice CPU, constraint family | 8418.4 s (4130.6 s setup_rise and hold_fall, 4287.9 s setup_fall and hold_rise) |
| sample step under GNU time | 8742.4 s user and 183.3 s system CPU, 2402.3 s wall |
| constraint grid | 17 related by 13 constrained values after 6 rounds, 1076 searches where a direct characterisation of the same grid makes 884 |
| probes a search | 8.0 on average, 19 at most |

The fit of each delay and slew table, with the worst residual at a training point and the worst leave-one-out error, each as a share of its bound and in ps, and the worst error of the written table at the 37 template points that no sample trained on, against `selvo sample dlxtp_1 -direct`. The first columns are the fit of `make lib` in the `.ci/run` of commit 26be4e5, which wrote the committed tables byte for byte, and the last column also gives the model of commit 666ddef, fitted with cubic_slew. The unseen errors were read by a script outside the repository, which looked the written tables up as OpenSTA does.

| table | basis | worst residual | worst leave-one-out error | worst unseen error | with cubic_slew (666ddef) |
|---|---|---|---|---|---|
| `cell_rise` | root_load | 13.4% (2.61 ps) | 26.5% (4.83 ps) | 22% | 21% |
| `cell_fall` | root_load | 22.7% (5.30 ps) | 41.4% (7.02 ps) | 35% | 34% |
| `rise_transition` | root_load | 3.6% (0.47 ps) | 11.7% (9.89 ps) | 10% | 8% |
| `fall_transition` | root_load | 15.1% (0.83 ps) | 55.3% (18.93 ps) | 29% | 33% |
| `data_cell_rise` | root_cubic | 14.4% (2.95 ps) | 110.3% (17.12 ps) | 28% | 30% |
| `data_cell_fall` | root_cubic | 9.0% (1.34 ps) | 75.9% (8.01 ps) | 24% | 62% |
| `data_rise_transition` | root_cubic | 3.3% (0.18 ps) | 28.5% (0.57 ps) | 8% | 110% (23.50 ps against 25.70 ps at 0.0531 ns, 0.5 fF) |
| `data_fall_transition` | root_cubic | 15.2% (0.30 ps) | 77.0% (1.54 ps) | 28% | 39% |

The leave-one-out error of `data_cell_rise` is over its bound at the corner of 10 ps and 0.5 fF, where the fit without that point extrapolates. It is recorded and does not refuse the fit, and the unseen points show no such miss. Holdout, which would judge the written tables off the grid on every build, is not built yet.

The constraint figures of this section are those of the refinement that each build made before the axes were committed. The latch's family on its committed axes is in [Results of the constraint family](#results-of-the-constraint-family). In the `.ci/run` of a89e85e all four constraint tables were accepted at rank 2, with worst check errors of 0.45 ps (setup_rise), -0.42 ps (setup_fall), 0.22 ps (hold_rise) and 0.36 ps (hold_fall), and spreading factors of 3.84, 4.19, 3.95 and 4.19. Linear interpolation missed the searched mid-points by at most 0.72 ps along the related slew and 0.80 ps along the constrained slew.

Setup and hold at 10 ps GATE and D slews, in ps. The pushout row is the written table's first node, which is a searched skeleton crossing. The pass-fail row comes from a direct search at that point with the bench of commit a89e85e and the family's stop width, made by a script outside the repository, since only the default criterion is built. The kit's row is the shipped tt table at its first node.

| | setup_rise | setup_fall | hold_rise | hold_fall |
|---|---|---|---|---|
| pushout 0.10 (written) | 203.27 | 32.98 | -192.24 | -22.83 |
| pass-fail (direct search) | 196.62 | 24.91 | -192.24 | -22.83 |
| kit | 194.87 | 37.40 | -183.55 | -26.08 |

The hold values are the same under both criteria, since a latch's hold is judged by Q's level alone.

signoff's arcs check passed all 22 items of dlxtp_1 in that run: the capacitance of D and GATE, the delay and slew of GATE to Q and of D to Q at a grid point and between points for each edge, and the four setup and hold items. Its setup item of a rising D read 215.3 ps from the table at slews GATE 115.3 ps and D 240.1 ps, and found that the cell works at 226.1 ps and is disturbed at 150.7 ps. The largest delay difference of dlxtp_1 was 3.3 ps on the fall of GATE to Q (316.6 ps in the table, 313.3 ps in ngspice). The planted fault `latch_rising_gate` was caught by the setup item of a falling D, which found the arc written as `setup_rising` where the function stores on the other edge of GATE. That catch reads the timing type against the function, so the fault does not test signoff's simulation of the latch.

### Second simulation and tests

`tests/latch_sweep.test` is the second simulation. Its deck, `tests/cases/latch_setup_sweep.sp`, was written for the test with a stimulus of its own. GATE is high from the operating point and falls at 1.5 ns, D moves a swept offset before that edge, and Q is read where D starts to move and 1.5 ns after GATE has fallen. It sweeps the offset at 10 ps GATE and D slews and 0.5 fF on Q every 4 ps, and then every 0.25 ps across the interval where the pushout criterion changes, and reads setup_rise and setup_fall off the sweep. selvo's searches at the same point must agree within 1 ps. `tests/cases/latch_tpdq.sp` measures tpdq with `.measure` and is compared with the D-to-Q bench within 1%.

`tests/latch.test` probes on both sides of selvo's searched setup and hold at 10 ps slews, with D well inside the transparent phase, just either side of the pushout limit and after the gate closed. It judges excursions of 0.17 V and 0.19 V on a stand-in latch, `tests/cases/latch_excursion.spice`, and tries the level checks of the D-to-Q bench just inside and just past 10% of the swing with garbled and missing results. It also checks the latch group and both timing groups in the written Liberty and has OpenSTA read the file.

## Ring check

`selvo ring -cell CELL -stages N` compares the period of a ring oscillator built from extracted stages with the period that the written library predicts, and has OpenSTA time the same loop opened at one node. A shuttle team compares extracted inverter delays with its ring oscillators, so this is the figure the library is held to against silicon.

### The loop

An inverting cell needs an odd N. A cell that does not invert closes its loop through one inv_2, which is counted in N, so `-cell buf_2 -stages 11` is ten buf_2 and one inv_2. The cell must have a single-input combinational arc in the written library, N must be a decimal whole number of at least 3, and the library is the merged one unless `-lib` names another.

### Simulated period

The loop runs in ngspice on the extracted netlists (see [Ring](#ring)). The period is the mean of the 8 periods after 3 periods of start-up, read from the rising crossings of node 0. The run fails when node 0 swings less than 80% of the supply over the second half of the run or crosses fewer than twice (the ring does not oscillate), when the run holds fewer than the 12 crossings needed (the ring is slower than predicted by more than half), or when the measured periods spread by more than 1% of their mean. The run's length comes from the predicted period.

### Predicted period

One rising edge at stage 0's input is followed twice round the loop, 2N stages. Each stage's load is the next stage's `rise_capacitance` when its output rises and `fall_capacitance` when it falls, which is how OpenSTA loads a net, and its input slew is the output slew of the stage before. Delays and slews are looked up as OpenSTA interpolates, bilinear inside the grid and linear from the last interval outside it. The pass starts from the smallest slew of the template, and each new pass starts from the rising slew that the last one brought back to stage 0. The passes stop when that slew repeats to 0.01 ps, at most 50, or the command fails. The period is the sum of the 2N delays of the last pass.

### OpenSTA on the opened loop

The 2N stages are written as a Verilog chain from port `in` to port `out` and timed by OpenSTA with the written library. The converged rising and falling slews are set at `in` with `set_input_transition`, and stage 0's rise and fall capacitance at `out` with `set_load`. `report_checks -unconstrained -rise_from` reports the path with `-digits 6`, since OpenSTA's default of two decimals in ns is 10 ps (finding R15). selvo refuses a report with fewer than four decimals, a warning or error in OpenSTA's log, a line it cannot parse, a time that is not the one before plus its delay, and a path through other instances or pins than the chain's. OpenSTA's path delay must agree with selvo's sum within 1%.

### Report

The command prints the simulated and the predicted period, their ratio, OpenSTA's delay, the converged slews and each stage's edge, slew, load, delay and output slew, and writes `build/ring/CELL-N.json`. It writes the report first and then fails when OpenSTA differs from the sum by more than 1% or the ratio of the simulated to the predicted period lies outside 0.9 to 1.1. `make ring` runs inv_2 and buf_2 at 11 stages, and `make test` runs `make ring`, so a ring outside 10% fails CI.

### Figures

| ring | simulated period | predicted period | ratio | OpenSTA | converged slews at stage 0, rise and fall | ngspice CPU | run |
|---|---|---|---|---|---|---|---|
| 11 inv_2 | 731.10 ps | 731.27 ps | 0.9998 | 731.27 ps | 35.27 ps, 16.60 ps | 13.0 s | `make ring` in `.ci/run` at commit d556d9a |
| 10 buf_2 and one inv_2 | 2035.51 ps | 2020.22 ps | 1.0076 | 2020.22 ps | 21.13 ps, 13.09 ps | 29.8 s | `make ring` in `.ci/run` at commit d556d9a |
| 21 inv_2 | 1395.73 ps | 1396.06 ps | 0.9998 | 1396.06 ps | 35.27 ps, 16.60 ps | 27.5 s | `selvo ring -cell inv_2 -stages 21` at commit d556d9a |

In the inv_2 ring every stage sees the same slews, and its two delays are 27.60 ps for a rising input and 38.88 ps for a falling one. The slews repeated after 2 passes in all three rings. The measured periods spread by less than 0.001%.

`tests/ring_simulation.test` is the second simulation of the period. Its deck, `tests/cases/ring/inv_2_11.sp`, was written for the test with node names, a start and measurements of its own, and reads the mean of 8 periods at another node of the loop after 3 of start-up. It gave 731.0963 ps against selvo's 731.096 ps, and the two must agree within 0.5%. Both runs use Gear integration, `reltol=1e-4` and a 1 ps step, so the agreement checks the measurement and not the time step. The same deck with a 0.5 ps step gave 730.970 ps, 0.02% lower, in a run made while the test was written. `tests/ring.test` works out a 3-stage prediction in arithmetic of its own from the table corners of `tests/cases/ring/hand.lib`, a made-up library written for the tests, whose table corners all differ, with lookups inside the first interval, in the last interval and off the grid on both sides, and `tests/sta.test` compares OpenSTA's delay of one and two stages on the same file with arithmetic to 0.05 ps.

## The written Liberty

Each per-cell file is a complete library named `selvo_sky130_fd_sc_hd__CELL`. Its header is read from the shipped tt file up to the first cell group, and its facts are checked before use: every unit, threshold and operating condition present, thresholds between 0 and 100 with the lower slew threshold below the upper, and a derate in (0, 1]. A garbled or missing fact stops the command naming it.

| part | written |
|---|---|
| header | the shipped tt header: units, thresholds, slew derate, operating conditions, voltage_map and default attributes |
| templates | selvo's own `lu_table_template` groups, `selvo_delay_NxM` over `input_net_transition` and `total_output_net_capacitance` and `selvo_constraint_NxM` over `related_pin_transition` and `constrained_pin_transition`, one per written grid size |
| comment | the number of simulated points, budget and seed, the constraint criterion and fraction, rounds, searches, probes a search, stop width and time step, extraction, source hash, the interpolation share, the constraint grid with its skeleton and misses, the rank, worst check error and spreading factor of each constraint table, and each constraint table left out with its reason; for a plain cell the direct runs, rounds, grid and worst interpolation miss |
| cell | `area` from the kit LEF, `cell_footprint`, the `ff` group with `clocked_on` and `next_state` or the `latch` group with `enable` and `data_in` (none for a plain cell), and the pg_pin groups VGND, VNB, VPB and VPWR with their voltage names, types and bias pins |
| input pins | direction, `clock` where it applies, `capacitance`, `rise_capacitance`, `fall_capacitance`, `max_transition` (the largest slew index), related power and ground pins; on D, a `setup_rising` and a `hold_rising` timing group against CLK (for the latch `setup_falling` and `hold_falling` against GATE) with `rise_constraint` and `fall_constraint`, each where both its tables are accepted |
| output pin | direction, `function`, `max_capacitance` (the least load at which a written transition to the pin reaches `max_transition`), `max_transition`, related power and ground pins, and a timing group with `related_pin`, `timing_type rising_edge`, `timing_sense non_unate`, `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition`; for the latch a second group from D, `combinational` and `positive_unate`, with the D-to-Q tables; for a plain cell `timing_type combinational` and the sense of its description |

An output's `max_capacitance` is the largest load at which its transition stays within `max_transition`, the last slew index, so that a load within it never drives the next stage off the tables. OpenSTA interpolates linearly, so at any load the slowest transition lies on a row of a table, and selvo takes the least load at which a row of any `rise_transition` or `fall_transition` table of the pin first reaches `max_transition`, or the last load where none does. The limit is written rounded down to six significant figures, and a table that already reaches `max_transition` at its first load stops `selvo predict` naming the table.

The header leaves out the shipped templates and the wire-load groups with their defaults. It also leaves out the driver waveform with every attribute naming it, since the benches drive straight ramps, which is what a library without one declares.

The following are not written yet: leakage power, internal power, minimum pulse width, and the early view of tccq and tcdq. The writer accepts `test_cell` groups, but no cell description uses them yet.

## Committed models

`models/` holds the per-cell Liberty files of dfxtp_1, dlxtp_1, inv_2 and buf_2 committed after `make lib`, copied from `lib/`. Each carries in its cell comment the source hash and the number of points and budget of the run that made it. The source hash is the SHA-256 of `bin/selvo`, `tcl/selvo/*.tcl`, `benches/*.sp` and the cell's description in `cells/`, and `selvo hash CELL` prints the current one. A change of any of these files changes the hash and makes the committed file stale. `tests/models.test` reads the hash recorded in each file of `models/` and fails when it differs from the current one, so a change of method is followed by `make lib` and a new commit of the per-cell file. signoff's `[[rebuilt]]` entries compare each of them with the file just built in `lib/`, within 1% or 0.5 ps.

## Sign-off

`signoff/selvo.limits.toml` is the locked part of the configuration, kept equal to the shared copy with `signoff lock`. `signoff/selvo.toml` includes it, sets `parasitics = "c"` so that signoff simulates the kit's layout extracted with capacitance only, and adds the `[[rebuilt]]` and `[[fault]]` entries. signoff re-simulates each delay and slew table at grid points, between them and at sharp bends, and measures the median error of delays and slews against the kit's tables. For dfxtp_1 it was 5.59% (kit_median_error_tt_extracted_pct = 5.5879, the median of 196 entries) in `signoff run signoff/selvo.toml` at commit 3bb6a11, where the arcs check passed all ten delay, slew and capacitance items of dfxtp_1.

signoff judges setup and hold where the library holds them, and the written dfxtp_1 holds its two setup tables, since its hold arc is left out (see [Results of the constraint family](#results-of-the-constraint-family)). `signoff run signoff/selvo.toml` in the `.ci/run` of commit 905619c passed all 32 items of the arcs check, the four setup and hold items of dfxtp_1 among them. Its item setup/CLK-D/rise, for example, read 120.5 ps from the table at slews 306.6 ps and 573.6 ps, found that the cell works at 129.2 ps and is disturbed at 72.74 ps, and passed. signoff compares setup, hold and capacitance only roughly and leaves a tighter bound to the project, which `tests/sweep.test` and `doc/study-cross-pushout.md` give.

The median error of the constraints against the kit is recorded and not bounded, since the kit's constraint definition cannot be reproduced from its header.

| library | setup and hold items of dfxtp_1 | kit_median_error_tt_constraints_pct |
|---|---|---|
| pushout 0.10 (`make lib`) | 4 of 4 passed | 10.719 |
| pass-fail | 4 of 4 passed | 18.71 |

With dlxtp_1 in the library, the `.ci/run` of commit a89e85e gave kit_median_error_tt_constraints_pct = 11.896 over both cells, and all four setup and hold items of each cell passed (see [The latch](#the-latch)).

The pass-fail library was the fit of `make study-cross` in `build/passfail`, predicted with `-criterion passfail` and merged with inv_2 and buf_2 in a scratch copy of the project, where `signoff run signoff/selvo.toml --only liberty,arcs,reference,goals` judged it. It is not the written library, since only the default criterion is merged.

In the CI run of commit d556d9a, signoff's arcs check passed all 28 items, ten of dfxtp_1 and nine each of inv_2 and buf_2, and its logic check passed all three cells. The largest differences of inv_2 and buf_2 were 0.33 ps on the fall slew of inv_2 between grid points (12.68 ps in the table, 12.35 ps in ngspice) and 1.0% on the rise delay of buf_2 between grid points (217.4 ps against 219.6 ps). The median error of delays and slews against the kit over all written tables was 6.51% (kit_median_error_tt_extracted_pct = 6.511, the median of 1452 entries), with buf_2 furthest at 7.37%.

In the `.ci/run` of commit a89e85e, with dlxtp_1 added, signoff passed all 54 items of the arcs check, 14 of dfxtp_1, 22 of dlxtp_1 and nine each of inv_2 and buf_2, the logic check of all four cells and the four `[[rebuilt]]` items. The median error of delays and slews against the kit was 6.47% (kit_median_error_tt_extracted_pct = 6.4716).

`signoff/pending` lists the items not met yet, a row each with its reason: the four cells not built yet as `selvo:liberty:CELL/tt/present`, the project's own rows for each check and command not built yet, and the figures not met, such as the CPU time of the constraint family.

The planted faults are patches in `tests/faults/`, each opening with the words that it is a deliberate test bug. Ordinary benches give one crossing of Q, so the crossing fault is caught by a test of its own. `tests/crossing.test` wraps the extracted dfxtp_1 in a stand-in cell (`tests/cases/three_crossings.spice`) that drives Q back to its old rail for about 100 ps after each edge, so that Q crosses 50% three times in its window, and checks that tpcq lies past the glitch and tccq before it.

| fault | patch | expected catch |
|---|---|---|
| swapped_rise_fall | the training set takes falling results for rising tables and rising for falling | signoff's arcs check after `make lib` |
| earliest_crossing | tpcq read at the first crossing of Q instead of the last | `tests/crossing.test` (`make test-crossing`), whose test crossing-1 then fails |
| pushout_reference | the reference pair taken with the data 120 ps before the clock, where clock-to-Q is already pushed out | `tests/sweep.test` (`make test-sweep`), whose test sweep-1 then fails |
| latch_rising_gate | the latch's setup and hold written against the rising edge of GATE, which opens it, while the benches search them against the falling edge | signoff's arcs check after `make lib` |

signoff plants each fault in a copy of the project and its build folder under `/var/tmp`, and runs its build there. Since the cache keys do not depend on where the project lies (see [Cache](#cache)), the `make lib` of swapped_rise_fall takes every deck and probe from the copied cache. The table gives the faults step and the whole of `.ci/run` in a clean clone, run on one 8-core machine before and after that change.

| commit | ngspice runs in the build of swapped_rise_fall | results from the cache | faults step | `.ci/run` |
|---|---|---|---|---|
| e337bbe | 33 | 0 | 1062 s | 2185 s |
| a55d338 | 0 | 68 | 296 s | 1411 s |
| 905619c | 0 | 266 | 409 s | 2825 s |
| a89e85e | 0 | 512 | 505 s | 3131 s |

From commit a89e85e the library holds dlxtp_1 too. The build of latch_rising_gate, whose patch touches only `cells/dlxtp_1.tcl`, samples dlxtp_1 alone again and took its 246 results from the cache. signoff runs beside the rings and tests in `make test` since that commit, so its faults step no longer adds to the wall time of `.ci/run` by itself.

The other two faults have no build. Their commands run `tests/crossing.test` and `tests/sweep.test`, which keep a build folder and cache of their own, so the copied cache does not serve them. The four search decks of `tests/sweep.test` were also run, at the sources of commit a55d338, against a copy of the cache of the built project, and all four ran in ngspice, so none of them was held there.

In a scratch copy with the pushout_reference patch applied, `make test-sweep` failed sweep-1, sweep-2 and sweep-4 and the reference test. selvo's setup of a rising D came out at 68.22 ps against the sweep's 73.26 ps, and the pass-fail tests still passed.

## Rules for the parts still to be built

These rules come from the cases of a second review of the plan, and bind the parts that later issues build. Each stands on `signoff/pending` until its part exists.

| part | rule |
|---|---|
| constraint benches | A constraint whose correct next state equals the old state, such as the setup of a falling DE or the hold of a rising DE on edfxtp_1, is judged by Q keeping its stored level within 10% of the swing, under both criteria. It needs no flat reference. |
| holdout and merge | `make lib` runs holdout between predict and merge. The status file records the hash of the Liberty tables it judged, and the merge and the commit to `models/` refuse a per-cell file whose tables hash otherwise. |
| criterion | The criterion and the pushout fraction are part of the sample, fit, status and Liberty paths and of the out-of-date test, are recorded in the library, and only the default criterion is merged into `build/lib/tt`. |
| pulse width | CLK `min_pulse_width` is written high and low for all five flops, and GATE's for the latch. A pulse passes when the cell captures the data it should, judged by Q's level after the pulse, and fails when it does not. One point of each is compared with a second simulation. |

## Errors

A failing command prints `selvo: ` and the cause on standard error and exits with status 1. The message names the cell and, where there is one, the grid point. An error that selvo did not raise itself is printed as an internal error with its stack. A wrong command, or a command without a cell, prints the usage and exits with status 2. Nothing is written in place of a failed result, and completed cache entries are kept, also when the command is interrupted (see [Pool](#pool) and [Probe processes](#probe-processes)). Where several runs or probes failed, the message lists each on a line of its own.

| cause | message names |
|---|---|
| unknown cell | the name and every cell selvo knows |
| kit not installed (for example SELVO_KIT=nokit) | the missing kit folder |
| library not in the kit (for example `make lib KIT=nokit` or SELVO_LIBRARY=nokit), or one without cell descriptions | the missing library folder, or the libraries selvo knows |
| cell without a description in `cells/` (for example `make lib CELLS=dfrtp_4`) | the cell and the missing file |
| kit file missing or unreadable | its kind and path |
| Magic or ngspice not on PATH | the tool |
| shipped Liberty without a setup table for the cell | the cell |
| Magic failing or writing no netlist | its status and log |
| layout and schematic ports or devices differing | the ports, or the first differing device group with both counts |
| unknown or incomplete option, or a budget or SELVO_JOBS that is not a decimal whole number (for example `-budget 0x10`) | the option or value |
| command without a cell (for example `selvo sample -budget 12`) | the usage, with status 2 |
| budget below the basis's terms plus one, or above the grid | the budget, the basis and its terms, or the grid size |
| garbled Liberty header, or a header lacking a fact | the file, line and fact |
| run failing its checks | the cell and grid point, the cause, and the folder with the deck and log |
| constraint probe whose exchange holds a message of the run check other than a step too small at its stop time, or whose result is missing, printed twice or not a finite number | the cell, the point, the table or Q's edge, the probe's kind and offset, the cause, and the worker's folder with the circuit and `probe.log` |
| probe process ending, or printing the sentinel of another exchange, on a second process for the same probe | the same, with the step it ended in, while it loaded the circuit or during the probe |
| corrupt cache entry, including one edited to a plausible value, whose checksum no longer matches, and a probe entry without the crossing that its judgement needs | its path |
| setpriv missing from PATH | the tool |
| Q not reaching its new rail, a time not positive, a window too short | the cell and grid point and the values |
| unknown criterion, or a pushout fraction outside 0 to 1 | the value given |
| no flat reference, a reference probe that did not capture or found Q off its old level, reference delays not positive, a reference or search window too short | the cell, the point and Q's edge, with both reference delays, both offsets, or the window and the least it needs |
| no bracket within 8 widenings, a search not closed within 30 probes, a search passing below where it fails, Q not at its old level | the cell, the point and the table, with both ends and their outcomes |
| search without a flat reference, search ending in an unknown status, or search reported closed with its ends apart or its upper end failing, or past 30 probes or 8 widenings | the cell, the point and the table, and for a search reported closed both ends with the probes and widenings |
| constraint probe's time step not a positive number of ps | the value |
| constraint table that selvo does not know, or a table on a line of the other edge of Q | the table |
| constraint tasks waiting on each other, or on a task that does not exist | the number of tasks, or the task |
| refused fit | the table and the reason; a refused constraint table is named on standard error and its arc left out |
| samples or fit made under another criterion or fraction | the file, both rules, and the options that make it again |
| fit made from other sources | the cell |
| interpolation not within its share with 13 points an axis | the remaining error and the grid size |
| written transition table reaching `max_transition` at its first load, or garbled where the load limit reads it | the cell, pin, table and arc, and the slew and value |
| plain cell without one input, one output and one unate combinational arc | the cell |
| plain cell given to `predict -direct` or `study` | the cell |
| plain table whose interpolation still misses its share with 25 points an axis | the table, the miss, the point and the grid size |
| output of the combinational bench not reaching its new rail, a slew not positive, a window too short | the cell and grid point and the values |
| ring of fewer than 3 stages, an even ring of an inverting cell, a stage count that is not a decimal whole number | the count |
| ring cell not in the written library, or without a single-input combinational arc there, or written library missing | the cell and the library |
| ring not oscillating, too few crossings for the run, or measured periods spreading by more than 1% | the ring, the swing, the crossings or the spread |
| ring slews not repeating to 0.01 ps within 50 passes | the last change |
| sta missing, failing, warning, or printing a report that does not parse, with fewer than four decimals, or of another path | the log and the line |
| OpenSTA's delay more than 1% from selvo's sum, or the ring's periods more than 10% apart | both figures and the report's path |
| merge with no cell to write, or headers, templates or cells clashing | the file and the difference |
