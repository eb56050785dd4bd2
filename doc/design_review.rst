Design review
=============

These tables answer the findings R1 to R25 of the design review of
the plan in ``architecture.md``. Each row gives the failing case the review
found, its severity, the fix, and the test or run that covers it. Where the part
is not built yet, the row names the issue that will build it and says which part
of it exists now. Issue 2 builds dfxtp_1 from extraction to a CLK-to-Q library
judged by signoff, and answers R4, R6, R7 and R8. Issue 3 adds the setup and
hold searches, their fit and their basis study, and answers R2, R4, R6 and R8
for them. Issue 10 builds the ring cells and the ring check, and answers R11 and
R15. Issue 16 answers the cache part of R19, and issue 17 answers R16 to R19
with the cross approximation of the constraint tables. Issue 4 builds the latch
and answers R1. Holdout follows in issue 5, as ``signoff/pending`` lists it.
Issue 23 moves the setup and hold search rule into Tcl, runs its probes on
persistent ngspice processes, and answers R23 and R24. Issue 24 commits the
constraint axes of each cell, searches a four-line skeleton and eight checks,
and answers R21, R22 and R25.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Under pushout the flat reference of dlxtp_1 setup puts D well before the
       falling GATE edge, so Q switches before that edge, tpcq measured from
       GATE is negative and every point fails.
     - high
     - The latch's setup criterion is the pushout of its D-to-Q delay, measured
       from the D edge against its value with D well inside the transparent
       phase, and capture is judged after GATE falls.
     - ``tests/latch_sweep.test`` (issue 4) finds the setup of dlxtp_1 at 10 ps
       slews with the hand-written sweep deck
       ``tests/cases/latch_setup_sweep.sp`` and compares selvo's search with
       it within 1 ps. ``tests/latch.test`` probes either side of the searched
       setup, with D inside the transparent phase and after the gate closed.
       signoff's setup items of dlxtp_1 judge the written tables, and the
       planted fault ``latch_rising_gate`` writes them against the rising
       edge. The figures are in ``doc/selvo.md``, "The latch".
   * - R2
     - A pushout probe that does not capture leaves Q unswitched, its ``meas``
       finds no crossing, and the log check rejects the whole deck. Latch hold
       and removal never see a Q edge when they pass.
     - high
     - Every probe is judged first by Q's level at the end of its window, a
       probe without capture is a failed capture and not a failed run, and
       pushout is read only where Q switched. Latch hold and removal pass when
       Q keeps its level within 10% of the swing. A window lasts at least five
       flat delays plus the input ramp.
     - Part built. The clock-to-Q bench prints Q's level at the start and the
       end of each window, and reads crossings only where Q went from its old
       rail to its new one, so a window without a capture is a judged
       failure and not a failed run. The judge fails the point when Q is not
       within 10% of either rail (``tests/measure.test``, just inside and just
       past each limit), and ``tests/crossing.test`` (crossing-3) runs the
       bench on a cell whose Q never switches. The window is checked against
       the ramp plus five measured tpcq. The constraint bench judges each
       probe by Q's level first and reads pushout only where Q switched.
       ``tests/constraint.test`` (constraint-three-probes) runs three probes
       on one probe process of the extracted dfxtp_1, captured, pushed out
       and not captured, and the search tests try a bracket just inside and just past
       8 widenings and a search one probe short of what it needs. The latch's
       hold passes when Q's farthest excursion after the closing edge begins
       stays within 10% of the swing. ``tests/latch.test`` tries 0.17 V and
       0.19 V excursions on a stand-in latch and probes either side of the
       searched hold. Removal is not built, since no cell with a reset is.
   * - R3
     - Side states in which the pin cannot change next_state (edfxtp_1 D with
       DE=0, sdfxtp_1 D with SCE=1 and others) never move Q, so no bracket is
       found and the cells are left out.
     - high
     - Only sensitising side states are simulated, those in which a change of
       the pin changes next_state, and the largest result over them is
       written.
     - Part built. dfxtp_1 has no side states on its CLK-to-Q arc. Pin
       capacitance is measured in every combination of the other inputs and
       the largest is taken for each edge (``tests/measure.test``, unequal
       values in both orders). The constraint bench takes a parameter for
       each side pin (``tests/constraint.test``), and dfxtp_1 and dlxtp_1
       have none. The largest over side states of a constraint, and the
       enumeration of sensitising states from the cell's
       function is not built, and sdfxtp_1 and edfxtp_1 stand on the pending
       list until it is.
   * - R4
     - Constraint tables cross zero, so a weight of 1/y lets a node near zero
       dominate and gives a zero node an infinite weight, and a quadratic in
       log slews misses the kit's own constraint nodes by 3.9 ps.
     - high
     - Delays and slews are weighted 1/max(\|y\|, 40 ps) and constraints are
       fitted unweighted in ps. A training residual over the fit's share of
       the bound refuses the table. The basis of the delay family is picked by
       leave-one-out error on a direct 7×7 characterisation of dfxtp_1.
     - ``tests/fit.test``: weights on both sides of 40 ps and at an exact zero,
       the bound at its crossover, a zero-crossing constraint table with an
       exact zero, residuals just under and just over the share, and a tie
       between bases in both orders. The study is ``make study``, reported in
       ``doc/basis-delay.md``. The constraint study is ``make study``, reported
       in ``doc/basis-constraint.md``, on the direct searches of all 25 points
       under both criteria. No candidate basis is accepted at budget 12, the
       least worst leave-one-out error being 44.9 ps (slew_plane). Since
       issue 17 the constraint tables are a cross approximation instead (R16
       to R19), and the constraint study stays as the record of why.
       ``tests/fit.test`` keeps a constraint residual just over and just under
       its share, and runs a fit whose refused cross approximation is recorded
       and its arc left out.
   * - R5
     - With the 3×3 constraint grid and budget 12 every grid point is
       trained, so holdout of setup and hold has no point to test.
     - medium
     - Constraint holdout points are the log mid-points of grid cells and
       edges, delay holdout points lie at least half a log step from every
       training point, and the constraint candidate grid is 5×5.
     - Not built. Issue 5 builds holdout, covered then by a holdout run on
       dfxtp_1 listing its points and their distances to the training set.
       The 5×5 constraint candidate grid is built (``tests/constraint.test``,
       constraint-grid).
   * - R6
     - The planned constraint bisections take about 103 CPU-minutes, about 51
       minutes on 2 cores, before delays, holdout, path, signoff and the
       fault copies.
     - high
     - CPU time is measured and printed for every step. Runs go to a pool of
       ``SELVO_JOBS`` single-threaded ngspice processes behind a cache. CI
       rebuilds a fixed sample, and the other cells come from committed files
       in ``models/`` whose source hash fails CI when stale. The shared
       reference, neighbour brackets and secant search belong to the
       constraint searches.
     - ``make`` prints the CPU and wall time of every step, and ``.ci/run``
       prints the whole wall time. ``tests/models.test`` compares the source
       hash recorded in each file of ``models/`` with the current one.
       ``tests/deck.test`` covers the pool and the cache. The constraint
       searches share one reference per Q edge between the setup and the
       hold that capture that edge, start from the neighbouring point's
       result, close pushout by the Illinois secant to 0.1 ps and pass-fail by
       bisection to 0.25 ps, and run every search of a chain in one task on
       the persistent probe processes of issue 23.
       ``selvo sample`` prints the ngspice CPU time of each family and the
       probes a search takes, in figures that ``doc/selvo.md`` (Sampling)
       gives with their runs. With dlxtp_1 the CI sample holds two constraint
       families, so ``make test`` builds the cells side by side, runs signoff
       beside the tests and runs four test files at a time. The ``.ci/run``
       of commit a89e85e took 3131 s on 8 cores.
   * - R7
     - A slew fitted to 1.7 ps plus up to 1 ps of interpolation between
       written points gives 2.7 ps between grid points, over the 2 ps bound,
       while both planned checks pass.
     - high
     - The bound is shared out, at most 60% to the fit, 30% to interpolation
       and the rest to search and time step. Predict inserts grid points until
       interpolation holds its share. Two thirds of the budget is placed by
       space filling and the rest where the leave-one-out fits disagree most.
     - ``tests/fit.test`` (the shares, the residual refusal, the spread that
       steers the adaptive points), ``tests/sample.test`` (corners, spread,
       the two-thirds rule, the pick of the largest spread in both orders) and
       ``tests/predict.test`` (points inserted midway in log coordinates, the
       worse interval first, the cap of 13 an axis and the miss reported).
       Holdout, which measures the whole error, comes with issue 5.
   * - R8
     - The kit median may not be met: the extracted rise transition of dfxtp_1
       lies 9 to 15.5% from the kit, and setup differs by +40% or -19%
       depending on the criterion.
     - high
     - The pooled median of delays and slews against the kit was checked with
       direct runs and stays under the locked 10%, so the gate stands. The
       constraint median is recorded and not bounded, since the kit's
       constraint definition cannot be reproduced from its header.
     - signoff's reference check on every CI run, through ``make test``
       (kit_median_error_tt_extracted_pct, 5.59% for dfxtp_1 in the run of
       ``signoff run signoff/selvo.toml`` at commit 3bb6a11). The constraint
       median was measured on libraries written by ``selvo predict -direct``
       from the direct 5 by 5 searches: 12.1% under pushout 0.10 and 18.5%
       under pass-fail, where signoff's setup and hold items of dfxtp_1 all
       passed. The written library has no setup or hold, so the goal stands
       on the pending list as not measured there.
   * - R9
     - The path check would compare OpenSTA on a pushout setup with an ngspice
       failing period found under pass-fail, a gap of 6.8 to 8.8% of the
       period out of the 10% allowed.
     - medium
     - Both sides use the library's criterion, and the path check runs for a
       pushout and a pass-fail library.
     - Not built. ``selvo path`` stands on the pending list, covered when
       built by its run for both criteria in CI.
   * - R10
     - ``make lib`` would merge every file in ``lib/``, so a cell that missed
       its holdout is still written.
     - medium
     - The merge takes only cells whose status records a passing holdout and
       no refused fit. signoff then fails the missing cell's ``present`` item
       unless ``signoff/pending`` lists it.
     - Part built. ``selvo merge`` leaves out a cell whose per-cell file is
       missing or was made from other sources, or whose fit record is missing
       or refused, and names it
       (``tests/predict.test``, predict-merge, with one passing, one missing
       and one refused cell). The holdout status and its gate come with
       issue 5.

Findings of the review of the ring and path checks
--------------------------------------------------

Issue 10 builds the ring cells and ``selvo ring``, and answers R11 and R15 for
the ring. The path check of R12, R13 and R14 is not built yet, and stands on
the pending list as ``own:path`` and ``own:early_view``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - An inverter's delay at a slow input and a small load crosses zero, and
       the flops' fitted basis missed the shipped inv_2 table by 6 to 13 times
       the bound, so inv_2 would be refused and the buf_2 ring with it.
     - high
     - inv_2 and buf_2 are plain cells with no fit. ``selvo sample`` simulates
       every point of the template and the mid-point of every interval, and
       splits each interval whose linear interpolation misses a mid-point by
       more than 30% of the bound, until every mid-point holds or an axis has
       25 points. The points of a round run in eight decks, with
       ``alterparam`` and ``reset`` between them.
     - signoff's arcs check in ``.ci/run`` at commit d556d9a passed all nine
       delay, slew and capacitance items of inv_2 and of buf_2. ``make ring``
       in the same run gave ratios of 0.9998 for 11 inv_2 and 1.0076 for the
       buf_2 ring. ``tests/plain.test`` covers the mid-point judge just past
       30% of the bound in both regimes of the bound, the worst miss in both
       orders, the log split, the cap of 25 points an axis and the refusal
       of a table that still misses.
   * - R12
     - With D alternating every cycle, a capture one edge late looks like a
       clean toggle, and a judge that passes Q keeping its level passes exactly
       the hold failures.
     - high
     - Each capture of the path check is to be judged first by its value.
     - Not built. ``selvo path`` stands on the pending list as ``own:path``.
   * - R13
     - OpenSTA takes hold margins from the ``-min`` library, and an early view
       of the default criterion alone would mix criteria in the pass-fail
       path check.
     - medium
     - An early view for each criterion.
     - Not built. The early view stands on the pending list as
       ``own:early_view``.
   * - R14
     - At slow clocks the pulse width can set the ngspice failing period of
       the path, which OpenSTA's minimum period ignores.
     - medium
     - A control run with early data at the bisected period.
     - Not built, with ``selvo path`` (``own:path``).
   * - R15
     - OpenSTA prints two decimals of a ns by default, 10 ps, which spends
       most of the ring's 1% agreement on rounding.
     - medium
     - ``selvo ring`` has OpenSTA report with ``-digits 6`` and refuses a
       report with fewer than four decimals.
     - ``tests/sta.test`` refuses reports of two and three decimals and reads
       four, and compares OpenSTA's delay of one and two stages on a
       made-up library with arithmetic to 0.05 ps. In ``.ci/run`` at commit
       d556d9a OpenSTA's delay of each opened ring agreed with selvo's sum
       within 0.001 ps, the last digit it printed (731.268 ps and
       2020.223 ps).

Findings of the review of the constraint tables
-----------------------------------------------

Issue 16 makes the cache keys independent of where the project lies, which is
the first part of the fix of R19. Issue 17 builds the cross approximation of
R16 to R18 and the rest of R19, and R20 comes with edfxtp_1. The figures of
dfxtp_1 below come from the ``make lib`` of ``.ci/run`` on a clean clone of
commit 905619c, under the default criterion, whose sample step wrote setup and
hold on 15 by 16 values after 6 rounds.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - Check points that are not written nodes test interpolation rather than
       the model, and checks fitted into the core become training residuals.
     - high
     - Five skeleton lines an axis at the candidate values, the 0.5 ns lines
       included, and four check nodes off the skeleton, searched and kept out
       of the core. The rank is the least that brings every check within
       0.8 ps.
     - ``tests/cross.test``: cross-rank-two reproduces a made-up rank-2 table
       within 1e-9 ps at every node, cross-most-rank refuses a rank-3 table
       capped at rank 2 and takes rank 3 without the cap, and cross-worst and
       cross-worst-table pick the worst check with unequal misses in both
       orders. In ``make lib`` the check errors were 0.36, 0.35 and 0.49 ps at
       rank 2 for setup_rise, setup_fall and hold_rise, and 0.26 ps at rank 3
       for hold_fall, whose rank-2 core missed a check by 0.82 ps. signoff's
       arcs check passed all four setup and hold items of dfxtp_1. Holdout
       is not built yet.
   * - R17
     - Refinement capped at 13 values an axis leaves interpolation misses of
       up to 2.15 ps.
     - high
     - Each axis is split at the log mid-point of every interval that misses
       by more than 0.8 ps, judged by linear interpolation in slew on every
       skeleton line that crosses it and over the four tables, the worst
       first, up to 25 values. Since issue 24 the axes study judges every
       written line through the cross approximation instead (R25), and a
       build reads the committed axes.
     - cross-split-share splits an interval 1e-3 ps past the share and not
       one 1e-3 ps inside it, and cross-split-cap adds only the worse of two
       failing intervals to an axis of 24 values and none to one of 25. In
       ``make lib`` the axes came to 15 related and 16 constrained values,
       with worst misses of 0.79 and 0.68 ps and none left at the cap.
   * - R18
     - The pass-fail bisection stops at 0.25 ps, and the cross approximation
       spreads each skeleton error into every node.
     - medium
     - A core truncated to rank k, and a stop width of 0.02 ps, set from the
       0.4 ps share less the time step's 0.2 ps over a planned spreading
       factor of 10. A rank whose spreading factor would take resolution and
       step past 0.4 ps is not accepted.
     - cross-noise keeps a rank-2 table with 0.2 ps of seeded noise and close
       skeleton rows within 0.5 ps at rank 2, where the full inverse misses by
       1.56 ps. cross-width and cross-spreading test the stop width against
       the spreading factor. ``tests/cross_step.test`` searches the four
       corners at the bench's 4 ps step and at 1 ps and fails past 0.2 ps.
       In ``.ci/run`` the largest move was 0.180 ps.
       The largest spreading factor in ``make lib`` was 7.91, of hold_fall at
       rank 3, a resolution part of 0.36 ps.
   * - R19
     - The new method costs 21 to 92 CPU-minutes for dfxtp_1 alone, and the
       planted-fault copies miss the cache because a deck names the netlist
       by its absolute path.
     - high
     - Cache keys that do not depend on where the project lies. Skeleton lines
       as chains of their own, run in parallel, with brackets extrapolated
       along the chain, and each mid-point search of a round as a task of its
       own (decks of three before issue 23).
     - Built, and the cost is not met. The cache part is issue 16's, whose
       tests and runs are these. ``tests/deck.test`` gives one deck of each
       bench the same key in two copies of the project at other paths and
       with the build folder elsewhere, keeps the key of a touched include
       and changes it for changed contents, uses an entry copied with
       ``cp -a`` with no ngspice run counted by the pool, and stops on a
       garbled entry in the copy with its path. ``tests/extract.test``
       (extract-make-copy) runs ``make lib`` with ``OMP_NUM_THREADS=1`` in a
       ``cp -a`` copy of the built project, and reads 0 ngspice runs from the
       sample step of each of the three cells. In ``.ci/run`` the faults step
       took 1062 s of 2185 s at commit e337bbe and 296 s of 1411 s at commit
       a55d338. With the cross approximation, the constraint family of
       dfxtp_1 took 8612.9 s of ngspice CPU time for 1116 searches at 5.9
       probes a search on average, and the sample step 1437.8 s of wall time,
       in the ``.ci/run`` of commit 905619c, which took 2825 s in all with a
       faults step of 409 s. The mid-points that judged every interval on
       the ten skeleton lines made more searches than a direct
       characterisation of the written grid. Issue 24 moved them into the
       committed axes study and counts the budget in transients (R22).
   * - R20
     - edfxtp_1 with DE=1, IQ=1 and a rising D never moves Q, so no bracket is
       found.
     - high
     - Only side states in which a correct capture changes Q are sensitising.
     - Not built. edfxtp_1 stands on the pending list.

Findings of the review of the search pipeline
---------------------------------------------

Issue 23 replaces the control-language program of the constraint bench with a
circuit with parameters, runs the search rule in Tcl as one coroutine a task,
and sends each probe to a persistent ``ngspice -p`` process of its worker. The
rows below give the tests that cover R23 and R24.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Where a bracket is centred on whatever lines have been searched so far,
       the offsets that a build sends depend on the order in which its probes
       finish. A rerun over a full cache, a restarted run or a planted-fault
       copy then asks for other offsets, misses the cache and searches again,
       at up to 44 CPU-minutes, and an offset moved by a few thousandths of a
       picosecond can add a value to a written axis and fail the rebuilt
       comparison.
     - high
     - Each chain of a table is a task that searches its nodes in order,
       and every other search is a task of its own. A chained bracket is
       centred on earlier results of the same task and every other bracket
       on results of earlier rounds, so the
       probes a task sends follow from its own results and those of earlier
       rounds alone. Offsets are rounded to 0.001 ps before they enter the
       command and so the cache key, and each probe is cached by itself.
     - ``tests/search.test``, whose search-* tests run the search rule
       against a synthetic probe, a runner in Tcl that reads each probe's
       command and answers as an analytic flip-flop, with no ngspice.
       search-sample-order runs two cross samples of a two by two grid with
       random answer delays in pools of three and four workers, and checks
       that the probes arrive in other orders, that both samples ask for the
       same probes and that their results are equal. ``tests/probe.test``
       (probe-cache-rerun) searches again over the cache of a search on the
       extracted dfxtp_1 and checks that every probe comes from the cache
       and that no ngspice process starts beyond the query of its version.
   * - R24
     - The setup and hold probes that capture one edge of Q share a process,
       and ngspice keeps a value set by ``alterparam`` across ``reset``. A
       setup probe sent after a hold probe keeps D's return at the hold
       offset, so at 10 ps slews a setup probe near 72.7 ps sees a data pulse
       of 39 ps instead of a held level, and its wrong result is cached.
       A probe process killed from outside fails the whole command, and the
       step too small at the stop time, which the run check lets pass, fails
       a probe.
     - high
     - Every probe sets every parameter of its bench from one fixed list, and
       its cache key holds the whole command. A process that ends, or answers
       with the sentinel of another exchange, is replaced and its probe run
       once more on the new one, and a second failure fails the point with a
       message naming the cell, the point and the probe. The probe check lets
       the step too small pass within half a picosecond of the probe's own
       stop time, as the run check does.
     - ``tests/probe.test`` on the extracted dfxtp_1 at 10 ps slews.
       probe-after-hold runs a setup probe at 72.7 ps on one process once
       after a hold probe and once after a setup probe, and compares Q's
       levels, its crossing and the outcome. probe-kill kills the process
       that the next probe has just been handed to, by its id, after three
       probes of a search, and checks one replacement, two model loads and
       the undisturbed result. probe-second-failure has a stand-in ngspice
       end during the probe on both processes and checks the message, with
       the cell, the point and the probe, and the folder kept with
       ``probe.log``. probe-second-failure-load does the same while the
       circuit loads, and probe-sentinel answers with another exchange's
       sentinel. probe-stop-time tries the message just inside and just past
       half a picosecond before and after the stop time.

Findings of the review of the constraint budget
-----------------------------------------------

Issue 24 moves the refinement of the written axes into a study whose axes file
is committed per cell, searches four skeleton rows and columns and eight
checks, and centres each skeleton bracket on the axes file's value. Runs S, T,
U and W are those of "Results of the constraint family" in ``doc/selvo.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 31 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - With three lines at 0.01, 0.5 and 1.5 ns, the third singular value of
       the crossings is 0.39 to 0.88 ps, so rank 3 truncates nothing.
       hold_fall of dfxtp_1 misses a check by 1.08 ps at rank 2, passes its
       four checks at rank 3, and the written table then misses searched
       values by up to 2.93 ps with a spreading of 16.1.
     - high
     - Four lines at 0.01, 0.0707107, 0.5 and 1.5 ns. The rank runs from 1 to
       3 and stays below the number of lines, and a core that spreads more
       than the stop width was planned for is refused. Eight checks, chosen
       by farthest-point selection from the skeleton lines, replace the four.
       The core must also reproduce every searched skeleton value within the
       model's share, since the written table holds those values next to
       nodes from the core. In run T the eight checks found the hold of a
       falling D of dfxtp_1 0.96 ps from its search at rank 3 at related and
       constrained slew 0.188 ns, so the table is refused and its hold arc
       left out. A search of that node from ±200 ps in run W gave
       −64.090 ps, and the five-line table committed before wrote −65.065 ps
       there, about 1 ps off over its neighbours too, which its four checks
       did not see.
     - ``tests/cross.test``. cross-r21-three-lines runs the rank step on the
       searched values of commit 905619c, ``tests/cases/cross_905619c.tcl``,
       with three lines and requires hold_fall to be refused (rank 2 misses a
       check by 1.39 ps and rank 3 is not allowed). cross-r21-four-lines
       requires the four-line skeleton to accept it (rank 3, checks within
       0.43 ps, spreading 9.26). cross-rank-lines, cross-residual,
       cross-spreading and the cross-checks tests cover the rank limit, the
       residual, the spreading and the choice of checks with ties in both
       orders. ``signoff/pending`` lists the refused table as
       ``own:dfxtp_1_hold``.
   * - R22
     - From a ±1 ps bracket Illinois takes 5.4 probes whatever the centre,
       first-round chains 10.5, pass-fail 8 to 10, and each search also costs
       a reference run. With three lines the families come to 26 to 60
       CPU-minutes.
     - high
     - The budget counts transients: at most 55% of the searches of a direct
       characterisation of the written grid and at most 40% of the transients
       of the family at commit 666ddef. The axes come from a committed study,
       so a build searches no mid-points, and each skeleton bracket is
       centred on the axes file's value of the same node, 0.1 ps either side.
       Under pass-fail the search follows the growth of clock-to-Q once three
       probes passed. The probe pool hands out the probes of the earliest
       task first, so that tasks finish in turn.
     - ``selvo sample`` prints the searches beside those of a direct
       characterisation, the probes of secant and bisected searches apart,
       the reference runs and the model loads. In run T dfxtp_1 took 528
       searches against 1224 (43%) and 2728 transients against 7673 (36%),
       and dlxtp_1 528 against 1216 (43%) and 3261 against 9722 (34%). Under
       pass-fail in run U dfxtp_1 took 496 against 1088 (46%) and 3565
       transients against about 10956 (33%). search-growth, search-sample-axes
       and search-task-order in ``tests/search.test`` cover the growth step,
       the centred and chained builds and the order of the pool.
   * - R25
     - The cubic judge of the draft put the constrained interval 0.5 to
       0.658 ns at 0.73 ps and left it unsplit, while on every written row it
       misses by 1.03 ps against the 0.8 ps share.
     - medium
     - No cubic judge. The axes study searches every mid-point on the
       candidate lines, judges each interval on every written line through
       the cross approximation, and splits above 85% of the share (0.68 ps).
       The study chooses each table's rank with the searched nodes off the
       skeleton, which lie on the candidate lines at 0.866 ns, as its checks,
       not with the eight checks of a build. For dfxtp_1 it judged the hold
       of a falling D through a rank-3 core that run T then refused at the
       check node of 0.188 ns, so the study's figures for that table rest on
       a core that no build writes.
     - cross-split-between-lines in ``tests/cross.test`` puts the worst miss
       of a made-up table on a written row between skeleton rows, and splits
       at 0.685 ps but not at 0.675 ps. cross-misses-hand compares the judge
       with a hand calculation. ``make study-cross`` in run U compared every
       written node of setup_rise with a direct search. Holdout at the centres
       of written cells is not built yet and stands on the pending list.

Cases of the second review
--------------------------

Issue 7 lists four cases found by reading the plan and its specification.
Read against the plan, each of them holds. Case 4 was shown by one probe deck
on the extracted dfrtp_4, written for this review and not kept in the
repository; the other three concern parts not built yet, and were not
simulated. Each stands on the pending list until the issue that builds its
part.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 38

   * - Case
     - What fails
     - Status
     - What is done
   * - 1
     - A constraint whose correct result is that Q keeps its old value, such
       as the setup of a falling DE or the hold of a rising DE on edfxtp_1,
       counts as a failed capture under the plan's pushout criterion, and its
       flat reference needs a Q delay that never comes. Half of the DE
       constraints could not be measured.
     - not built yet
     - The constraint bench measures setup and hold of a data pin whose
       capture moves Q, as on dfxtp_1. A probe that must keep Q at its
       stored level is not built. It is to be judged by Q keeping that level,
       under both criteria, and the pending row of edfxtp_1 names the case.
   * - 2
     - A holdout status that passed before a change of bench or fit lets
       ``make lib`` merge and commit new tables that no holdout has seen, and
       on a clean clone no status exists and every cell is left out.
     - not built yet
     - Holdout and its status file do not exist yet, and stand on the pending
       list with the merge gate, whose row ``own:holdout`` asks for the hash
       of the judged tables in the status. The merge now leaves out cells
       with a missing or refused fit and per-cell files made from other
       sources, and ``selvo predict`` refuses a fit made from other sources
       than the current ones.
   * - 3
     - Pushout and pass-fail builds share one path per cell for samples, fit,
       per-cell and merged Liberty, so the pass-fail build for the path check
       can be merged and committed as the default library.
     - not built yet
     - There is no ``-criterion`` yet, and every path is named by the cell
       alone. The pending row ``own:criterion_paths`` holds the case until the
       criterion is part of those paths and of the library, and only the
       default criterion is merged into ``build/lib/tt``.
   * - 4
     - Only dfxtp_1 and dlxtp_1 get a clock minimum pulse width, so a short
       clock pulse on the other flops goes unreported by OpenSTA. The pulse
       width's phase, pass criterion and second simulation are not defined.
     - not built yet
     - The probe gave dfrtp_4, reset released, D risen 2 ns before, a CLK
       high pulse with 10 ps ramps and 5 fF on Q: Q stayed at 0 V after a
       160 ps pulse and reached 1.8 V after 170 ps, so a shorter gated pulse
       loses the capture while the library states no limit. No
       min_pulse_width is written for any cell yet. The pending row
       ``own:pulse_width`` holds the case until a bench measures CLK high and
       low on every flop and GATE on the latch, with the pass criterion of the
       reference manual and a second simulation.
