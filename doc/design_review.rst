Design review
=============

This table tracks each finding of the design review of the plan (Design review of the
plan, R1 to R10), the four cases of its second reading (S1 to S4), the five of its
third reading (T1 to T5) and the five of its fourth reading (U1 to U5), from the
failing case to the fix and the test or run that covers it. At this landing ux_dff_tg_1, ux_clkbuf_4, ux_dff_hard_1 and ux_sync2_1 are
drawn and characterised, the block gray_ptr is placed and routed with them, and signoff
judges them for drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and routed.
The metastability bench measures ux_dff_tg_1, ux_dff_hard_1, ux_sync2_1 (at stage 1),
ux_clkbuf_4 and the kit's dfxtp_1 for the specification rows at both corners. Most other covering tests belong to a later step of the build order (uxsyncflop design
plan, section Build order), called build step N below, or to an open issue. Such a row
says not built yet and gives the keys under which signoff/pending lists what is missing.

S1 to S4 came from reading the plan and the specification. S3 and S4 are built with the
characteriser, and S1 and S2 with the second part of the metastability bench (issue 10),
which adds the slave's own tau, stage-1 probing of synchronisers and the skew between
stages to the balance point, tau, T0 and rise and fall balance of its first part
(issue 9). T1 to T5 are listed in their own table at the end.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cutting the slave feedback of ux_dff_hard_1 leaves a tau_slave from clock-to-Q
       near zero or with no fit at all. A row with only a max then passes, or the run
       is void, and neither catches the fault.
     - high
     - tau_slave comes from the growth of ``ln|V(S) - V(SB)|`` after CLK falls. A slave
       that never reaches 400 mV prints the bound ``window / ln(20)``, which is above
       the max. S1 tightens this rule.
     - Built in issue 10, with S1's rule. ``tests/test_slave.py``
       (test_runs_that_never_diverge_print_the_bound) prints the bound for two runs
       that never part, in both orders. The fault entries slave_feedback_cut_tt and
       slave_feedback_cut_ss plant ``tests/faults/slave_feedback_cut.patch``, and in
       the CI run on e403394 the patched ux_dff_hard_1 printed the bound, 1001 ps, at both
       corners. With the buffered-D core the intact cell meets its ss row (55.3 ps in
       the CI run on 8ca5fcc), so the ss entry is caught, while it misses its tt row
       (30.8 ps) and signoff lists the tt entry as not caught. Pending:
       uxsyncflop:faults:slave_feedback_cut_tt, plan:review:S1.
   * - R2
     - Stage 2 of ux_sync2_1 samples a stage 1 that has already settled, so
       clock-to-Q at Q does not move with the offset. The fitted tau is about zero and
       tau_agree divides by it.
     - high
     - Synchronisers are probed at stage 1, on its output and its slave nodes S and
       SB. These are named in the CDL and labelled in the top cell.
     - ``tests/test_netlist.py`` extracts ux_sync2_1 with ``signoff extract`` and finds
       every labelled node (Q1, S1, SB1, CKB, CKP and the other latch nodes) in the RC
       netlist, and ``tests/test_probes.py`` finds every node that the bench reads in
       the extractions of the flops, ux_sync2_1 and dfxtp_1. Built in issue 10: the
       meta_ux_sync2_1 bench reads Q1, S1 and SB1 at both corners (CI run on e403394).
       Its clock-to-Q is not log-linear at stage 1 either (fit residual 9.0% of tau at tt and 10.7% at ss), so
       tau_agree is not measured. Pending: uxsyncflop:spec:tau_agree_ux_sync2_1.
   * - R3
     - Offsets where the data ramp is still moving (1e-10 and 3e-11 s) and offsets
       under the node tolerance (1e-16 s) pull the fit to 50 to 62 ps against 70 ps
       from deep points. tau_agree then reads 12% to 39% on every flop and on the
       reference.
     - high
     - The fit uses 1e-12 to 1e-15 s in half decades and the check uses
       10^-12.75 and 10^-14.25 s. A fit whose RMS residual is above 5% of tau fails,
       and the bisection has 40 steps.
     - Built in issue 9 (``uxsf/meta``), with the 24-step bisection of T3 in place of
       40 steps. ``tests/test_meta.py`` fits synthetic curves that flatten at large
       offsets (test_fit_holds_tau_on_a_curve_that_flattens_at_large_offsets) and carry
       noise at small ones (test_fit_holds_tau_with_noise_at_small_offsets) to within 2%
       of tau, and fails a residual just past 5%. In ``signoff run`` of the CI run on
       c4e0457 the reference bench meta_hd_dfxtp_1 gives tau_agree 1.3% at tt and 0.28%
       at ss. ux_dff_tg_1 is not log-linear even inside the window (fit residual 8.7%
       and 10.0% of tau), so it gets no tau. Pending: uxsyncflop:spec:tau_agree_ux_dff_tg_1.
   * - R4
     - Characterisation was estimated about five times too low. Bisecting 3 x 3 setup
       and hold tables point by point in 12 steps costs 432 transients (about 13
       minutes) for each cell and corner, or about 180 CPU minutes for seven
       sequential cells at two corners.
     - high
     - A job is one table. Loads and constraint points are copies of the cell in one
       deck, brackets start from the neighbouring result, and characterisation runs at
       reltol 1e-4 over 3 ns. The budget is kept in transients and CPU minutes.
     - Built in issue 4, and cut in issue 8. Each job is a make target with its own
       ngspice session. The delay job takes 7 transients, the static job one and an
       operating point, and each constraint and pulse table 11 or 12, because each
       copy walks its own coarse grid from the middle. Every copy gets its bracket from
       its own walk, not from a neighbour's result, as the plan's third reading asks.
       The runs use reltol 1e-3, which moved no delay by more than 1 ps and no
       constraint by more than 4 ps against 1e-4. doc/design.rst (CI time) gives the
       transients, simulated time and CPU time of every cell and corner from the CI run
       on 3562722 pinned to two cores, 3760 CPU seconds of jobs and 38 min 20 s for the
       whole run. doc/design.rst (CI time) gives the runs with the benches of issue 9.
   * - R5
     - Four area limits were rounded down below their own caps (22 sites is
       27.5264 um² against a max of 27.526), so ux_dff_hard_1, ux_sync2_1,
       ux_clkbuf_4 and ux_sync3_1 would fail at their cap.
     - medium
     - Area limits are rounded up to 0.001 um².
     - tests/test_area.py holds the LEF outline of every built cell to its area row,
       with a case exactly at the 18-site cap (22.5216 um² against 22.522) and one a
       site over. In ``signoff run`` the rows area_ux_dff_tg_1 and area_ux_clkbuf_4
       stay open with a 'tool:' reason, because spec measures the bounding box of all
       drawn layers (nwell overhang and rails included) instead of the outline. The
       other eight area rows come with their cells in issue 3 and build step 6.
       Pending: uxsyncflop:spec:area_*, plan:spec:area_*.
   * - R6
     - At 48 sites ux_syncr2_1 has less room than the kit spends on reset. dfrtp_1 is
       4 sites wider than dfxtp_1, so two stages need 42 + 8 = 50 sites.
     - medium
     - The cap is 52 sites (65.063 um²).
     - Not built yet. The row area_ux_syncr2_1 comes with the cell in build step 6.
       Pending: plan:cell:ux_syncr2_1, plan:spec:area_ux_syncr2_1.
   * - R7
     - Magic regrows hvtp across gaps under 0.37 um. A hole in the hvtp hint between
       hvt neighbours 0.27 um apart closes again, so an hvtp fault planted as a
       generator patch would survive, and the svt island of ux_dff_hard_1 could read
       back as hvt.
     - medium
     - The hvtp fault damages the built GDS instead. The template refuses an svt
       island whose two spacings and span add up to less than 0.74 um
       (HVTP_HOLE_MIN_SPAN and check_hvtp_hole in uxsf/template.py).
     - tests/test_template.py refuses spans adding up to 0.73 um and accepts 0.74 um.
       The hard core calls the check, and ``flop.check_hole`` also keeps the hvt
       neighbours, grown by 0.18 um, out of the hole (tests/test_generators.py: at the
       limit accepted, 5 nm nearer refused). The [[fault]] hvtp_removed damages the
       built GDS of a ux_dff_tg_1 copy and is caught by lvs:ux_dff_tg_1 in
       ``signoff run``. Drawing ux_dff_hard_1 showed one more case: a hole running to
       the cell top meets the hole of a cell mirrored above at an offset, and signoff's
       abutment check failed hvtp.1 and hvtp.2. The hole now stops 0.38 um below the
       top (tests/test_generators.py refuses 5 nm more).
   * - R8
     - An lvt nfet placed where the kit places its nfets (diffusion from y = 0.235)
       gets lvtn from y = 0.055. Two such cells mirrored across VGND are 0.11 um apart
       against lvtn.2 of 0.38 um, which fails abutment and the routed block.
     - medium
     - lvt nfets sit between y = 0.37 and 0.89 and at least 0.37 um from the side
       edges (LVT_BAND_Y, LVT_SIDE_CLEARANCE and check_lvt_gate in
       uxsf/template.py).
     - tests/test_template.py refuses an lvt gate 0.01 um outside the band, and
       tests/test_generators.py sees ux_dff_hard_1's generator refuse a band moved
       0.01 um either way. signoff's abutment check passes with ux_dff_hard_1 and
       ux_sync2_1 in every pair and flip, the kit's cells included. In the routed block
       of the CI run on 4812f95, ux_dff_hard_1 and ux_sync2_1 sit in rows beside the
       kit's cells and signoff's routed check passes its DRC.
   * - R9
     - ORFS removes buffers during timing-driven placement and may swap cells during
       repair, so ux_buf_2, ux_clkbuf_4 and others would drop out of the block and
       the routed check would fail.
     - medium
     - A PRE_FLOORPLAN_TCL sets dont_touch on every ``ux_`` instance, and the block's make
       step fails unless 6_final.odb holds every row cell.
     - Built in issue 8. ``block/gray_ptr/dont_touch.tcl`` sets dont_touch on every
       ``ux_`` instance before floorplan, and ``make block`` runs ``python -m
       uxsf.block``, which fails unless 6_final.odb holds every row cell
       (``tests/test_block.py``: a database or DEF without ux_sync2_1, a truncated
       DEF, a garbled database and a missing file fail). In the CI run on 4812f95,
       pinned to two cores, the step found 4 ux_dff_tg_1, 2 ux_clkbuf_4, 4
       ux_dff_hard_1 and 4 ux_sync2_1, and signoff's routed check passed.
   * - R10
     - Slow and fast entries in CORNERS make ORFS read SLOW_LIB_FILES and
       FAST_LIB_FILES, which the sky130hd platform does not define, and the library
       has no fast Liberty.
     - medium
     - The block runs at the typical corner only. signoff judges its DRC and LVS, not
       its timing.
     - Built in issue 8. ``block/gray_ptr/config.mk`` names only the typical Liberty
       and sets no CORNERS. The flow ran to 6_final.odb in the CI run on 4812f95,
       pinned to two cores, and signoff's routed check passed on it.
   * - S1
     - With the slave feedback of ux_dff_hard_1 cut, S follows a hung master while the
       slave inverter, which balances elsewhere, drives SB away from it. ``|S - SB|``
       can then already exceed 400 mV when CLK falls. The only growth from 20 to 400 mV was the crossing while the slave
       was transparent (about 20 ps), so the bench prints about 7 ps and the 25 ps
       row passes. An intact slave is measured on the same wrong event.
     - high
     - Rule for the bench: bisect the offset a second time to the slave's own balance,
       and fit tau_slave only on growth that starts below 20 mV after CLK has fallen,
       with the slave isolated. A run with no such growth fails its tau_slave rows.
       It must do so by printing a value above the max rather than by aborting,
       because an aborted run catches no fault.
     - Built in issue 10 (``uxsf/meta/slave.py``, doc/design.rst, Slave tau). A second
       bisection after a short CLK pulse finds the slave's balance, and only growth
       from under 20 mV after isolation is fitted. ``tests/test_slave.py`` prints the
       bound for runs already 550 mV apart at isolation, and a start just under 20 mV
       is fitted where one just over is not. The two fault entries print the bound
       with the feedback cut, but catch nothing until the intact cell meets its rows
       (see R1). Pending: plan:review:S1.
   * - S2
     - Where both stages of ux_sync2_1 hang on one clock net, the schematic name picks
       one RC subnode and the bench compares it with itself (0 ps), while stage 2 can
       be 5 ps late through 10 um of li1. Separate leaf inverters still give one point
       on each net and miss the wire to the gates.
     - high
     - Rule for the bench: measure at the extracted gate terminals of each stage's
       clocked devices, on both clock phases and both edges, and print the greatest
       difference between stages. The bench fails if two stages resolve to the same
       node.
     - Built in issue 10 (``uxsf/meta/skew.py``). The bench sorts the clocked gates of
       the RC netlist into stages by the latch nets their devices touch and times every
       gate node on both edges. ``tests/test_skew.py`` fails on hand-written netlists
       whose stages share one clock node and on the schematic of ux_sync2_1, and
       ``tests/test_probes.py`` finds separate pieces for the two stages in the
       extraction. On ngspice, ``tests/test_skew.py`` compares the bench's skew with
       the crossings that a plain batch deck measures on the same nodes, within 0.1 ps. skew_tt and skew_ss of ux_sync2_1 are met in the CI run on e403394
       (1.13 ps at both corners, against 3 and 5 ps).
   * - S3
     - A synchroniser written as one ff group (next_state D, clocked on CLK) has the
       pins and function of ux_dff_tg_1. A user's optimiser may then swap a 42-site
       ux_sync2_1 for an 18-site flop and lose a stage, or map a plain register to a
       synchroniser and add a cycle. Our dont_touch script protects only our own
       block.
     - high
     - Rule for the Liberty: describe the state of every synchroniser stage, so that
       no tool finds a synchroniser equal to a single flop, and mark the synchronisers
       dont_use and dont_touch.
     - Built in issue 4. The Liberty gives ux_sync2_1 two ff groups (IQ1 from D, IQ2
       from IQ1, Q = IQ2) with dont_use and dont_touch. ``tests/test_liberty.py`` has
       Yosys read the Liberty and find ux_sync2_1 and ux_dff_tg_1 not equivalent
       (``miter -equiv``, ``sat -seq 4``), and a one-stage synchroniser equal to a flop.
       signoff's liberty and logic checks pass for the cell at both corners. In the
       routed block, ux_sync2_1 is in DONT_USE_CELLS and under dont_touch, and the
       block's cell list in the CI run on 4812f95 held all four of its synchronisers.
   * - S4
     - Q of ux_sync2_1 moves only on the second edge. D arriving 1 ps on the capturing
       side of balance leaves stage 1 settling about 200 ps late, far past 10% but
       before edge 2, so Q shows no push-out and the bisection publishes the balance
       point as setup. A same-clock path can then meet timing while it drives stage 1
       metastable on every transfer.
     - medium
     - Rule for characterisation: for synchronisers, setup and hold are bisected on
       the 10% push-out of stage 1's output on the edge that samples D.
     - Built in issue 4. The constraint jobs of ux_sync2_1 read the push-out at Q1
       (``uxsf/charz/constraint.py``), and ``tests/test_constraint.py`` runs one setup
       point on ngspice and checks that it is taken on Q1 and lies above the last
       failing offset of its bracket, where Q1 was pushed out. signoff's arcs check
       does not simulate the synchroniser's setup and hold (it notes that no input
       sequence shows them at Q), so that pytest is the only check of them.

Third reading
-------------

The third reading covered characterisation, the metastability bench, the faults and the
budget. Nothing was simulated for it. T2 is built with the characteriser, and T3 and T4
with the first part of the metastability bench (issue 9). T1 and T5 belong to its second
part, built in issue 10.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The slave's two inverters switch at different levels, so S and SB hang about
       40 mV apart. An intact slave then never comes below 20 mV and prints the bound,
       or its fit starts 60 mV from balance and reads about two thirds of tau.
     - high
     - Fit the divergence of the two runs at the ends of the slave bisection's final
       bracket, ``ln|V(S)a - V(S)b|``, from 20 to 400 mV.
     - Built in issue 10. ``tests/test_slave.py`` fits a slave whose S and SB hang
       40 mV apart to its set tau within 5%, read at S or at SB, and a growth that
       reaches 400 mV just inside the window, but not one just outside. On ngspice,
       ``tests/test_meta.py`` compares tau_slave of dfxtp_1 at tt within 20% with a
       hand estimate from two crossings of a plain batch run. The intact
       ux_dff_hard_1 meets its ss row and misses its tt row (55.3 and 30.8 ps in the CI
       run on 8ca5fcc), so only the ss fault entry shows the rule so far. Pending:
       plan:review:T1.
   * - T2
     - At ss the kit's dfxtp_1 tables reach 5 ns of slew and 4.1 ns of delay, so a
       fixed 3 ns run holds no edge, and a measurement either fails or takes a short
       slew from the last sample.
     - high
     - A run's length follows its slew row, and a crossing that is not inside its
       window fails the job.
     - Built in issue 4. The delay job sizes each run from the previous row's delay
       and slew (``tests/test_charz_jobs.py``, test_window_follows_the_previous_row),
       a synchroniser's run holds one clock edge more
       (test_flop_plan_moves_the_output_at_the_last_stage), and a crossing just past
       its window fails (``tests/test_measure.py``,
       test_crossing_just_past_the_window_end_fails). signoff's arcs check passes at
       ss_100C_1v60 for all four cells in the CI run on c4e0457.
   * - T3
     - The bisection runs 20 steps below the solver's floor of about 5e-16 s, so dt0 is
       off by up to that floor, and the seven-point fit then leaves an RMS residual of 6
       to 11% of tau and voids intact cells.
     - medium
     - dt0 is fitted as a third parameter, seeded from a bisection of 24 steps.
     - Built in issue 9. ``tests/test_meta.py``
       (test_fit_finds_a_balance_point_half_a_femtosecond_off) fits curves whose dt0 is
       5e-16 s after and before the seed, and finds tau within 2% and dt0 within
       2e-17 s. In the CI run on c4e0457 the fit moved dfxtp_1's balance point by
       0.13 fs at tt and 0.022 fs at ss from the bisected one.
   * - T4
     - Eight cells at two corners with 100 transients each is 43 to 51 CPU minutes
       against the bench budget of 30, before the synchronisers on their RC netlists.
     - high
     - About 50 transients of 3 ns a bench, the slave bisection starting from the
       master's bracket, cost counted in simulated time and devices, and the stage
       budget set from a timed ux_sync3_1 bench at ss.
     - Built in part in issues 9 and 10. With the slave's bisection, a flop's bench is
       58 to 60 transients and 255 to 273 ns of simulated time at a corner, and
       ux_clkbuf_4's is two. ux_sync2_1's bench is 60 transients on its RC netlist and
       took 737 s at both corners in the CI run on 81f5c65, six times a flop's.
       doc/design.rst (CI time) gives the benches' run times on eight cores and pinned
       to two. The stage budget from a timed ux_sync3_1 bench at ss waits for that cell
       (issue 26). Pending: plan:review:T4.
   * - T5
     - A slave-feedback patch that leaves SB's gates floating in both netlists passes
       lvs but can leave ngspice with a singular operating point, so the run is void
       and the fault counts as not caught.
     - medium
     - The patch cuts the clocked feedback inverter's output from S, so its drains stay
       on the rails.
     - Built in issue 10. ``tests/faults/slave_feedback_cut.patch`` leaves the drains of
       the clocked feedback devices on nets of their own (FBN, FBP) that reach the rails
       through the loop's stacks. ``tests/test_faults.py`` builds the patched copy clean
       in DRC, checks its CDL, extracts it with ``signoff extract`` and solves the
       bench's operating point on it. In the CI run on e403394 both fault entries ran the
       bench to its bound, so neither run was void.

Fourth reading
--------------

The fourth reading covered the plan after the library targets and the CI budget were
added. Nothing was simulated for it. U1, U2 and U5 are built with the buffered-D core
(issue 15), and U3 and U4 with the committed characterisation results (issue 17).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The three central cells sit at their area caps, and a buffered D plus a new
       output stage cost two devices and one or two sites a core, so the area test
       fails and ux_sync3_1 inherits the overrun.
     - high
     - A synchroniser gets the input buffer ahead of stage 1 and the output stage after
       its last stage only. A change names where each added site comes from before it
       is drawn, and a target that does not fit stays as it was and is listed.
     - Built in issue 15 with no added site. doc/design.rst (Area beside the kit)
       counts the columns: the D inverter shares the CLK inverter's rail and drains into
       the master's input column, the CKB inverter shares the output inverter's rail,
       and ux_sync2_1's clock pair moved to the front. ``tests/test_area.py`` holds every
       LEF outline to its cap, and the generators refuse a layout whose diffusion comes
       closer than 0.135 um to a side edge. The minimum inverter ahead of the output of
       ux_dff_hard_1 did not fit and is listed (plan:review:U5).
   * - U2
     - A second bisection started inside the master's bracket sees the slave resolve
       the same way at both ends, so every intact cell prints the bound and the
       slave-fault entries are caught for no reason.
     - high
     - The slave bisection finds its own bracket by stepping out by decades, and a
       fault entry counts only where the intact cell's tau_slave is fitted.
     - Built in issue 10. ``tests/test_slave_intact.py`` runs the bench's own balance
       and slave steps on the intact ux_dff_tg_1 at tt and requires a fitted figure
       under 300 ps; a run on 0314c60 gave 88.8 ps in 49 transients. In the CI run on
       8ca5fcc the intact ux_dff_hard_1 met its ss row (55.3 ps against 60 ps), so
       the ss fault entry counts, while its tt row is missed (30.8 ps against 25 ps) and the tt entry
       stays listed (uxsyncflop:faults:slave_feedback_cut_tt).
   * - U3
     - A regula falsi search lands beside the passing end each step and saves too few
       transients to meet the budget.
     - medium
     - The bisection stays, and the budget is met by committing each job's result with
       the key of its inputs.
     - Built in issue 17. ``tests/test_charz_key.py`` holds the key to each of its
       inputs, runs a job whose committed key differs and stops on a garbled committed
       result. A fresh characterisation on a fresh clone is compared byte for byte with
       the committed results in doc/design.rst (CI time).
   * - U4
     - The budget allowed 45 CPU minutes for seven sequential cells where three take
       about 71, and ten cells on two cores pass CI's limit.
     - high
     - Characterisation results become committed views, and every landing projects
       characterisation, benches and arcs together.
     - Built in issue 17. doc/design.rst (CI time) gives CI on eight cores and pinned to
       two, the fresh characterisation's time, and the ten-cell projection from the
       per-cell sums of characterisation, benches and arcs.
   * - U5
     - Moving a kit-size output inverter from S to SB leaves sqrt(C_S C_SB) the same or
       larger, so a check on C_S alone reports a gain that is not there.
     - high
     - The output stage of a hardened cell hangs on the slave through a minimum
       inverter, and each change reports C_S, C_SB and the bench's tau_slave.
     - Built in part in issue 15. ``uxsf/meta/nodecap.py`` (tested in
       ``tests/test_nodecap.py``) measured both nodes before and after the change, and
       doc/design.rst (Slave tau of the hard cells) gives them with the bench's
       tau_slave. sqrt(C_S C_SB) of ux_dff_hard_1 grew from 6.37 to 6.69 fF, as the case
       predicts, and only ux_sync2_1 has the minimum inverter. Pending: plan:review:U5.

Found in the documents
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The balance bench's D leads CLK by 583 ps, within 80 ps of ux_dff_c2mos_1's ss
       setup, and leakage holds ngspice's default gmin current.
     - low
     - doc/design.rst says both.
     - Rise and fall balance, Capacitance and leakage; runs in d7c9226's message.

Found in the layout
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The hard cores' 0.53 um master pfet had diffusion 0.10 um past its gate (poly.7),
       which Magic and signoff's deck do not check.
     - high
     - Gate moved 0.15 um; the kit's sky130A.lydrc front-end rules run in the build.
     - tests/test_kitdrc.py, make block; CI run on bbf2ca3.
