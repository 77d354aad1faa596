.. ---------------------------------------------------------------------------
.. design_review.rst  Findings of the plan's reviews and their cover
.. ---------------------------------------------------------------------------

=====================
Design Review Status
=====================

1. First review
===============

The design review of the plan, made before any design work, grouped its
findings by ordinary operation (O), limits, errors and mode changes (L), and
budgets (B). The project's
answer to each finding is given in the following table. "Open" means that the
part which covers the finding is not built yet, and its row stands on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1, L2
     - high
     - A pfet_01v8_lvt at L = 0.35 um leaks 2.44 nA when off at tt and 27 C,
       so read-stable sizes break the 1 nA hold leakage row.
     - The first-cut sizes use a long low-threshold pfet wherever one is off
       in hold (one pull-up, MPW) and a standard pfet for MPR. The fits
       give log IOFF in 1/L and 1/W, and are held to fresh ngspice runs of
       pfet_01v8_lvt between the grid points (L = 0.38, 0.55, 0.65 um).
     - tests/test_characterise.py: test_between_grid_points (on current and
       off current between grid points), test_operating_point and
       test_fresh_run_matches_committed_fit. The leakage bench gives
       0.728 nA at tt after extraction, held to the sum of the fits' off
       currents by tests/test_benches.py:
       test_leakage_against_off_currents. The fits that miss their stated
       worst error stand as alybitsizer:fit rows.
   * - O2
     - high
     - A tile built by mirroring has VDD rails only in row pairs, so its LVS
       fails.
     - The cell carries VDD and VSS in met2 on its side edges beside the
       DIN and DOUT met2 lines, and a mirrored 2x2 array is built.
     - signoff's drc and lvs of the 8x8 tile sram10t_8x8 (640 devices, 50
       ports) in every run of make test. The tile replaced the 2x2 and 3x3
       arrays, because it holds every mirrored edge that they held.
   * - O3
     - medium
     - The write of a 1 at ss and -40 C takes 0.42 ns, and 1.04 ns once the
       pfets are 0.7 um long.
     - The sizing holds the hand model's write of each edge 0.2 ns inside
       the limit at every corner, with MPW a low-threshold pfet of moderate
       length.
     - The write bench prints both edges and the worse one, and
       tests/test_benches.py: test_write_time_against_hand holds each edge
       to the hand model at ss and -40 C, with the write of a 1 the slower.
   * - O4, L4
     - medium
     - The retention sweep passes through a butterfly with one lobe, which
       the extractor treated as an error.
     - The extractor (alybitsizer.snm) reports a butterfly with no lobe
       beside a metastable crossing as a measured SNM of zero, flagged
       monostable, and keeps errors for bad input.
     - tests/test_snm.py: test_one_central_crossing_is_monostable,
       test_lobe_at_the_limit (a 10 mV lobe against a monostable curve
       20 mV further), test_bad_curve_fails and test_bad_file_fails. The
       retention bench's post script (alybitsizer.retention) brackets the
       lowest supply with two lobes, with tests/test_retention.py:
       test_sweep_that_never_collapses_fails and
       test_sweep_that_never_shows_two_lobes_fails.
   * - O5
     - low
     - report.json holds only each row's worst value, so a prediction table
       by corner read from it shows a false miss.
     - The prediction table reads spec/values.csv of a signoff run.
     - alybitsizer.predict.read_values, with
       tests/test_predict.py: test_values_of_a_signoff_run,
       test_garbled_values_file_fails and test_predict_prints_the_table.
   * - L1
     - high
     - A cell that holds its read at the three CI corners flips at sf and
       -40 C.
     - Sizing and prediction work at all seven corners of both locked files.
     - alybitsizer size judges every candidate at the seven corners, on the
       hand model's read excursion and read butterflies, and in ngspice
       where a bench exists. make full runs read_no_flip, read_snm_any_load
       and the hold rows at all seven corners after extraction, and the read
       mismatch rows at sf_cold.
   * - L3
     - high
     - The pull-down and write-gate faults cannot fail their rows in a sound
       design, and an uncaught fault keeps the verdict from PASS.
     - Both entries are kept as the specification names them and stay
       pending with their figures. The design is never weakened to catch
       them.
     - Open. write_gate_long is planted against write_time and survives,
       as the review expected: with MNW at 1.48 um the extracted cell still
       writes in 0.621 ns at ss_cold. It stands as
       sram10t:faults:write_gate_long with its figures, and no other row
       catches it. The pull-downs of the sized cell are 0.42 and 0.43 um
       wide, so pulldown_min_width would narrow MN1 by 0.01 um, which no row
       can see; it is not planted (alybitsizer:fault:pulldown_min_width).
   * - L5
     - medium
     - With W held 1.0 ns, a written 0 is lost at ss and -40 C because X has
       not settled when TH closes.
     - The hand model adds the settling of QB and X to the write of Q, and
       the sizing holds the sum 0.2 ns inside the 1.0 ns of W. The write
       bench holds W for exactly 1.0 ns and checks that the bit holds 5 ns
       after W falls.
     - alybitsizer.model.write_edges with tests/test_model.py:
       test_write_with_constant_currents. The write bench prints t90_ns only
       when both bits have settled 5 ns after W falls (Q within 10% of vdd
       of its rail and X within 10% of vdd of Q), on every signoff run.
       tests/test_benches.py runs it on a cell with standard pull-ups whose
       written 0 hangs at 0.39 V at ss_cold, which the earlier half-supply
       test counted as held.
   * - L6
     - low
     - The spec file had no L, so L of at least 0.35 um was never checked.
       ngspice simulates an nfet_01v8 at 0.30 um without complaint.
     - The sizes reader refuses a W under 0.42 um, an L under 0.35 um, a size
       off the 0.01 um grid, an unknown flavour and an nfet flavour on a pfet
       position, every time the file is read.
     - tests/test_sizes.py (W of 0.41 um, L of 0.34 um, W of 0.425 um,
       exactly 0.42 um and 0.35 um accepted), and make refuses a bad file.
   * - B1
     - medium
     - Without a maximum step the 640 ns pattern transient runs 9 to 19
       minutes a corner.
     - Every transient will give an explicit maximum step.
     - Open: the pattern bench (sram10t:spec:pattern_errors).
   * - B2
     - medium
     - Liberty rebuilt in CI had no budget.
     - Liberty holds single values or 2 by 2 tables on the extracted cell.
     - Open: the views (alybitsizer:views).
   * - B3
     - low
     - The default make goal ran the optimiser and would overwrite a fault's
       patched sizes file.
     - make builds from the committed sizes file. No goal that CI or a
       fault's build calls runs a sizing, and every fault's build is make
       layout.
     - The Makefile. Only make size runs a sizing, and no goal that CI or a
       fault's build calls depends on it.
   * - B4
     - low
     - The kit's sky130A_mr.drc has no poly.4, so the poly_diff_spacing fault
       is caught only by Magic's full rules.
     - Device rules come from sky130A.lydrc and Magic's tech file, in one
       table (layout/rules.py), and the fault names drc.
     - The poly_diff_spacing fault, caught by Magic's poly.4 in every run.

2. Second review
================

A second review read the plan and the specification and simulated nothing.
Each of its three cases held for the plan, and each is listed in the
following table with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Rule for the part that covers it
     - State
   * - 1
     - Read stability and the write hand-over are checked on one nominal
       cell per corner, so a cell 10 mV from the trip point passes while
       mismatch would flip it.
     - read_disturb and write run with seeded mismatch samples at 1.2 V at
       their worst corners, in sizing and on the extracted cell, with no flip
       or lost write and a 4-sigma margin of Q to the trip point.
     - Fixed on the extracted cell. The project's rows read_no_flip_mc,
       read_margin_mc_mean with the goal read_margin_mc_4sigma, and
       write_time_mc run 40 mismatch samples at 1.2 V, at ff_hot in make
       test and at sf_cold (read) and ss_cold (write) in make full. Sizing
       holds an 80 mV margin of Q to the trip point on the nominal cell in
       place of samples.
   * - 2
     - A read straight after a write can restore the old bit, because X has
       not settled when R rises, and no bench tries it.
     - A minimum gap from W falling to R rising is defined, simulated at
       every corner with DOUT at the old value, and published in the
       Liberty, Verilog and datasheet views.
     - Fixed in the bench, with the gap set at 0.5 ns: the write bench
       asserts R 0.5 ns after W falls with Data_Out at the old value, at
       every corner, and the project's row read_after_write allows no lost
       bit. Publishing the gap in Liberty, Verilog and the datasheet waits
       for those views (alybitsizer:views).
   * - 3
     - A release can pass make test without the extracted cell being checked
       at sf and -40 C, or on the 500-sample rows.
     - A release needs SIGNOFF PASS from both make test and make full on the
       release commit, and a pending row stands until the full run has passed
       on the current layout.
     - Met on the current layout. make full runs signoff/sram10t_full.toml
       on the extracted cells, with every bench at all seven corners and the
       read mismatch rows at sf_cold and sf_hot, and it ended in SIGNOFF
       PASS with the 8x8 tile's pattern test at all seven corners.

3. Review of the read-stability plan
====================================

A second round of the plan's review covered its changes for read
stability into any load, the 8x8 tile and its views, with runs on the
extracted first cell with the studied read gate and on a tile of 64 such
cells without wiring. Each
finding is listed in the following table with the part that covers it.
"Open" means that the part is not built yet and stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 26 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - State
   * - R1
     - high
     - A read of a 1 into 60 fF takes 47.2 ns to 90% at sf and -40 C
       against 35.8 ns at ss and -40 C, because MPR is a standard pfet, so
       a pattern test with 45 ns reads fails at sf and -40 C only.
     - The read window of the pattern test is set from the slowest of the
       seven corners, measured on the extracted tile, with margin.
     - Met. In make full on the extracted tile the slowest read took
       74.3 ns to 90% at sf_cold, 53.3 ns at ss_cold and 28.5 ns or less at
       the other corners. The reads of the pattern bench last 150 ns, and
       pattern_errors was 0 with 640 bits read at all seven corners (the
       CI run gave the same at tt, ss_cold and ff_hot). The project's row
       pattern_read_settle holds the slowest read to at most 100 ns.
   * - R2
     - high
     - One pattern transient of 1689 ns with a 200 ps maximum step takes
       about 250 s of CPU, so three corners and the pattern faults exceed
       the CI budget on 2 cores.
     - The pattern run takes a coarse maximum step during the long reads,
       with breakpoints at the edges, and the budget counts every fault and
       the arcs check's runs on the tile.
     - Measured, and the faults are moved. A pattern run of the extracted
       tile (12.2 us, about 3900 time points, smooth edges and a marker
       breakpoint at every W edge, R rise and sample) took 746 to 818 s on
       one thread in CI and make full. CI took 2038 s on two cores with the
       three pattern runs. signoff reruns a fault's row corner after corner
       on one thread, so the two pattern faults would add six more runs,
       and they run with --release only (alybitsizer:ci:pattern_faults).
       The arcs check's runs on the tile wait for the views
       (alybitsizer:views).
   * - R3
     - medium-high
     - A checkerboard, its inverse and two fixed diagonals give equal data
       to 72 of the 224 column pairs of a row, so a Data_In swap between
       them is invisible.
     - The diagonal walks one column on each pass, and the planted swap is
       a same-parity pair off the first diagonal.
     - Met in the bench, and caught with --release. The diagonals walk
       over four passes (ones at shifts 0 to 3, zeros at 4 to 7), and
       tests/test_pattern.py finds no pair of columns equal in every
       pattern (and 72 with fixed diagonals). column_swap swaps columns 2
       and 6 of row 0, which differ only in the third pass. In signoff run
       --release signoff/sram10t.toml it gave 4 errors of 640 bits at
       every corner that it ran, so spec:pattern_errors failed. The fault
       runs with --release only (alybitsizer:ci:pattern_faults).
   * - R4
     - medium
     - The arcs check requires the cell to fail at 70% of each published
       constraint, and the cell passes at a gap of 0 ns and a 0.5 ns pulse,
       so a Liberty that publishes the contract values fails.
     - The Liberty publishes characterised minima at each corner, and the
       1.0 ns pulse and the 0.5 ns gap stay the operating contract in the
       datasheet and the Verilog.
     - Met in the project's check. The Liberty of each CI corner publishes
       the characterised setup, hold and W width of DIN against W falling
       (tt 0.267/0.239, -0.258/-0.230 and 0.308 ns, ss_cold 0.357/0.296,
       -0.324/-0.280 and 0.408 ns, ff_hot 0.226/0.196, -0.221/-0.190 and
       0.265 ns, DIN rising/falling), and no gap or R width (V1 and V2 of
       section 6).
       signoff's arcs check cannot run on the tile (sram10t_8x8:arcs, a
       'tool:' row). alybitsizer liberty-check wrote every cell that it
       tried at each published value and none 30% short of it, at all three
       corners (84 of 84 items agreed in its run of 2026-12-26 on the
       committed views).
   * - R5
     - medium
     - The long read nfet cannot be turned along the cell height, because
       n-diffusion must stay 0.34 um from the N-well (difftap.9), and a
       3.08 um diffusion would make the cell about 31 um2.
     - The read nfet stays across the width of the cell.
     - Met. The sized read nfet (nfet_01v8 0.42/2.89 um) is drawn across
       the width in a strip of its own along the VSS edge, and the cell
       measures 4.78 by 4.20 um. In signoff run signoff/sram10t.toml on the
       sized cell, cell_area is 20.08 um2 against at most 30 um2, and the
       lone cell and the 8x8 tile are clean in the kit's KLayout deck, in
       Magic's full rules and in LVS.


4. Review of the denser floorplan
=================================

The floorplan of the 10T cell in "Floorplan of the 10T Cell" was given to
one reviewer, with the specification and the plan, before it was drawn. The
review worked from the rules alone, with gate lengths of 0.35 um where the
plan gave none, and ran no tool. Each finding is listed in the following
table with the part that covers it. Several findings were met by changes
made while the floorplan was drawn, and the floorplan document describes
the cell as drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 26 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - State
   * - F1
     - high
     - A pad licon centred on a gate of 0.35 um leaves 0.145 um between its
       li and the li strap of the next contact, against li.3 0.17 um, at
       the Q strap between the pads of MNH and MNW, at the VSS strap beside
       the inverter-1 pad and at the X strap beside the inverter-2 pad.
     - Each inverter gate keeps 0.34 um (li.1 and li.3) from the contacts
       on either side, and the Q contact of MNR sits under the inverter-1
       pad, so no Q strap passes between the pads of MNH and MNW. The pads
       of the bands carry their li along x, and the li of every row contact
       ends flush with the row, so a band pad's li keeps 0.19 um from it.
     - Met. In signoff run signoff/sram10t.toml on the sized cell, the lone
       cell and the mirrored 8x8 tile are clean in the kit's KLayout deck
       and in Magic's full rules, and match in LVS. A seeded sweep of 80
       random sizes, each device of a random flavour, through signoff's drc
       and lvs of the lone cell and its mirrored 2x2 and 3x3 arrays, run
       once from a script outside the project before the tile was built,
       was clean.
       tests/test_layout.py plans and draws 150 random candidates of the
       sizer's search space.
   * - F2
     - medium
     - The npc boxes of the pads of MNH and MNW, and of MPH and MPW, lie
       0.26 um apart against npc.2 0.27 um.
     - The npc of the pads of one band is one box wherever two pads lie
       closer than npc.2.
     - Met, in the same runs.
   * - F3
     - medium
     - The met2 segment of MPW and the via1 of MNW need 0.41 um between
       centres, and a DIN line on the next track at 0.28 um pitch would
       short WB to DIN.
     - Every met2 track is placed from the rule table: MPW's segment 0.41 um
       right of MNW's, DIN 0.35 um further, the stack of MPR and DOUT 0.35 um
       apart beyond, and the width is taken from that chain.
     - Met, in the same runs.
   * - F4
     - medium
     - Magic keeps a low-threshold gate 0.415 um from a standard one across
       the source or drain (lvtn.3c), so a change of flavour inside a row
       fails where the contacted region is 0.28 um.
     - A contact between devices of different flavours keeps half of
       lvtn.4b and lvtn.3c on each side, as in the first floorplan, and the
       plan's area counts it. The sizer keeps its free choice of flavours.
     - Met, in the same runs and sweep.
   * - F5
     - medium
     - Implants that end short of the cell edge leave gaps under nsd.1 and
       lvtn.1a between mirrored copies.
     - nsdm over the n-tap, psdm over the p-tap, the row implants and every
       lvtn box that reaches an end island are drawn to the cell edge.
       cell_area is signoff's bounding box, which equals the boundary
       (tests/test_layout.py: test_area_of_plan_equals_gds_bounding_box).
     - Met, in the same runs.
   * - F6
     - medium
     - An estimate of 5.64 by 5.22 um, 29.4 um2, with the long read nfet of
       the plan, within 2% of cell_area and 9.4 um2 over cell_area_dense.
     - The sizer scores the generator's own plan, and both area rows are
       judged after `make size`.
     - Measured. The sized cell is 4.78 by 4.20 um, 20.08 um2, in signoff
       run signoff/sram10t.toml, so cell_area is met and cell_area_dense is
       missed by 0.08 um2 (alybitsizer:stretch:cell_area_dense).
   * - F7
     - low
     - Magic keeps a poly licon 0.235 um from a p-tap (licon.9 with psdm),
       not the 0.19 um of licon.14.
     - The licon of the gate contact of MNR keeps at least 0.275 um from
       the p-tap, because its met1 must clear the mcons of the rail over the
       tap. The inverter-1 pad lies at the far end of MNR from the tap.
     - Met, in the same runs.
   * - F8
     - low
     - R and RB face the next row's R and RB across the VSS and VDD edges,
       and must stay 0.15 um from the edge with their widening at via2.
     - Both lines lie 0.41 um from their edge, and the rule table's seam
       distance includes m3.2 and m3.4.
     - Met, in the same runs.


5. Review of the pattern bench of the tile
==========================================

The pattern bench of the 8x8 tile, its timing, its sources and the plan to
run the two pattern faults with --release only were given to one
reviewer, with the issue, the specification and the plan, after a first
version had run on the extracted tile. The reviewer ran no tool. Each
finding is listed in the following table with the part that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 26 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - State
   * - T1
     - high
     - Smooth edges with breakpoints only at the start of each write cycle
       and at each sample let one step after a sample cover R falling and
       the next R rising, and a step in a write cover W falling, so the
       hand-over as W falls or the read kick as R rises can be smoothed
       over and a flip hidden.
     - A breakpoint at the 50% point of every W edge and of every R rise,
       and a second run of the bench with PWL edges, every corner a
       breakpoint, and a finer maximum step.
     - See section 5.1.
   * - T2
     - high
     - With the pattern faults run only with --release, no CI run shows
       that the pattern bench can fail.
     - Keep both faults in CI, at one corner if signoff allows it, or
       list the miss on signoff/pending.
     - See section 5.1.
   * - T3
     - medium
     - The budget is an estimate, and a missing KLU would triple the run
       time without a word.
     - Measure CI on two cores and state the run time of a tile run.
     - See section 5.1.
   * - T4
     - medium
     - A read window of 1.34 times the slowest read at sf_cold, a corner
       that CI does not run, lets a slower read gate pass CI.
     - A wider window, the slowest read printed at every corner, and a
       row that holds it to a part of the window.
     - Met. Reads last 150 ns, the bench prints settle_ns, and the
       project's row pattern_read_settle holds it to at most 100 ns in
       both configurations.
   * - T5
     - medium
     - Each row is read at the least gap only if the write order rotates.
     - Name the order and test it.
     - Met. Walking pattern j writes row j last and reads it first
       (tests/test_pattern.py: test_each_row_is_read_at_the_gap_after_its_own_write),
       and every pair of columns of every row differs in some pattern
       (test_plan_of_the_tile).
   * - T6
     - low
     - The planted pair, columns 2 and 4 of row 0, already differs in the
       first pass, because the diagonal of zeros starts four columns
       ahead, so the fault does not show that the diagonals walk.
     - Plant a pair that the first pass leaves equal.
     - Met. column_swap swaps columns 2 and 6 of row 0, which differ only
       in diagonal_ones_2 and diagonal_zeros_6, the third pass.
   * - T7
     - low
     - A sample off its time could read the next row's bit.
     - Match the sample's time point within 1 ps and count a bit only with
       its own R asserted and every other R low.
     - Met. A bit counts only where a time point lies within 1 ps of its
       sample, its own R is above 90% of vdd and the sum of the other R
       lines is below 10% of vdd (test_a_read_with_another_row_asserted_is_not_counted,
       test_a_run_cut_short_reads_fewer_bits).

5.1 Runs that cover the findings
--------------------------------

The runs named in the following table cover T1, T2 and T3.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - Run
     - Result
   * - T1
     - The committed bench at sf_cold (signoff sim), against a second run
       of the same patterns and timing with PWL edges, every corner a
       breakpoint, no marker and a 1 ns maximum step, run once from a
       script outside the project on the same extracted tile. The 50 ps
       step that the review asked for would need at least 244,000 time
       points, many hours of one core, and was not run.
     - Both runs read every bit right. At the 640 sample times Data_Out
       differs by at most 1.1 mV (0.42 mV on average), and the two
       waveforms of every Data_Out line differ by at most 53 mV anywhere
       in the 12.2 us. The slowest read is 74.3 ns on smooth edges and
       72.5 ns on PWL edges. The PWL run took 2201 s against 762 s.
   * - T2
     - signoff run signoff/sram10t.toml --only faults on a copy of the
       project with a fault that fails read_after_write at every corner.
     - signoff ran the write bench at ss_cold, tt and ff_hot one after
       another, with one job, after the first corner had failed, so a
       fault cannot stop early or pick one corner. The pattern faults stay
       with --release, and the miss stands on signoff/pending as
       alybitsizer:ci:pattern_faults.
   * - T3
     - .ci/run on a clean clone beside a copy of the shared folder, with an
       empty HOME, pinned to two cores of the machine while its other
       cores ran make full and a second pattern run.
     - 2038 s in all, of which the unit tests took 397 s and signoff's
       spec check 1597 s. The three pattern runs took 746 to 812 s each on
       one thread. ngspice reports KLU as its solver in every pattern run.


6. Review of the views and the Liberty
======================================

The plan's part on the views (the models configuration, the Liberty and
its budget, the fault liberty_edges_swapped) was given to one reviewer,
with the issue and the specification, before the tile was characterised.
The reviewer ran trial decks on a schematic tile of approximate sizes and
read signoff's manual, and read none of the project's code. Each finding is
listed in the following table with the part that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 26 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - State
   * - V1
     - high
     - No gap from W falling to R rising was found at which a write is
       lost (trials down to R rising 0.5 ns before W falls), so a published
       minimum gap cannot be disturbed 30% short of it, and arcs fails
       whatever is written.
     - Leave the gap out of the Liberty, characterise it to show that
       nothing fails, and keep 0.5 ns as the contract of the datasheet and
       the Verilog.
     - Met. At every CI corner the characterisation wrote a row and
       read it at 0.5, 0.25, 0, -0.1, -0.25, -0.5, -0.75 and -1.0 ns after W
       fell (at -1.0 ns R rises with W), with Data_Out at the old value and
       50 fF on it, and every bit was kept (design/sram10t_8x8.timing.yaml).
       The Liberty publishes no gap. The README, the datasheet and the
       Verilog model give 0.5 ns as the contract, and the model gives X on a
       read sooner than that.
   * - V2
     - high
     - A read never disturbs the cell, so no R pulse width can be
       published that fails 30% short of it.
     - Publish the W pulse width only.
     - Met. The Liberty publishes min_pulse_width_high on each W and no
       width on R. The datasheet gives the read time at the user's load.
   * - V3
     - medium
     - The hold of DIN against W falling is negative, and "30% short" of a
       negative value is not defined by the manual.
     - Settle it with a run of signoff's arcs check, or define it.
     - Met by the project's definition. signoff's arcs check cannot
       run on the tile (V6), so its reading of 30% short is still unknown.
       alybitsizer liberty-check takes 30% short as less time to spare, the
       value less 30% of its size, so a hold of -0.230 ns is checked at
       -0.299 ns. At every CI corner both holds wrote at their value and
       failed 30% short of it.
   * - V4
     - high
     - The plan does not name the netlist that the models configuration
       simulates, and a C-only extraction differs from the RC one.
     - netlist = the RC extraction that signoff extract writes from
       signoff/sram10t.toml, and the characterisation uses that file and
       records its digest.
     - Met. signoff/sram10t_8x8.toml names build/extracted/sram10t_8x8.spice,
       which make extracted writes with signoff extract, and the
       characterisation file records the sha256 of the netlist it ran on.
       Two extractions of the same layout differ in the numbering of RC
       pieces, so the digest names one extraction, and the project's
       check runs on CI's own.
   * - V5
     - high
     - Without an initial state the tile powers up metastable, with mid-rail
       DOUT and about 4000 times the leakage.
     - Set start for every cell's Q and QB, and start the Verilog memory
       from the same state.
     - Met. [library.start] sets every xcell_R_C_q low and qb to vdd, the
       Verilog memory starts at 0, and every characterisation deck sets
       each Q and QB by .ic.
   * - V6
     - medium
     - logic and arcs need legal, and legal cannot express the gap rule.
     - legal for the complementary pairs, and own iverilog cases for each
       X rule.
     - Met in part. legal holds the sixteen pairs, and signoff finds no
       input vector that meets it, so logic, arcs and the liberty run item
       stand on 'tool:' rows. tests/test_verilog.py has a case for each X
       rule, the gap at 0.499 and 0.500 ns included.
   * - V7
     - medium
     - Specify values outside the Liberty's ranges fail the liberty check.
     - Take the specify values from the Liberty.
     - Met. The specify block holds the tt read delays into
       50 fF (11.43 and 8.05 ns, inside the read tables of all three
       corners) and the tt setup, hold and width as the Liberty rounds them.
       With legal, signoff's liberty check stops at its run item and prints
       no specify item. A copy of the configuration without legal, run once
       outside the project, passed the specify item (0 Verilog delays and
       limits not from Liberty) and the whole liberty check.
   * - V8
     - medium
     - The swap is invisible where rise and fall agree within 5%, and is
       missed if the Liberty is not written again in CI.
     - Write the Liberty in CI from committed data, hold it by rebuilt,
       swap delays and transitions, and name where the swap shows.
     - Met in the project's check. make writes the Liberty from the
       committed characterisation in CI, rebuilt holds views/liberty to it,
       and the patch swaps delays and transitions. Into 50 fF the read of a
       1 takes 11.43 ns against 8.05 ns for a 0 at tt, 23.18 against
       9.19 ns at ss_cold and 7.38 against 6.68 ns at ff_hot, so the swap
       shows at every CI corner. The entry against arcs cannot be caught
       while arcs cannot run (a 'tool:' row), and a second entry runs the
       read part of alybitsizer liberty-check at tt (caught in signoff run
       signoff/sram10t_8x8.toml of 2026-12-26: the command exited with 1 and
       printed 'off by more than their bound').
   * - V9
     - high
     - The budget of the models configuration in CI is not counted.
     - Time a run of the models configuration on the tile and enter it.
     - Measured. With legal the models configuration's checks stop
       in seconds, and its cost in CI is alybitsizer liberty-check (12
       runs of the tile, 1415 s of one core for the three corners on a
       loaded machine) and the fault's read run at tt. signoff run signoff/sram10t_8x8.toml took
       677 s on 3 cores, 673 s of it in its faults, whose second entry then
       ran the whole check at tt on a clean and a patched copy. It now runs
       the read part only. The CI time on two cores is given in the README.
   * - V10
     - low
     - 60 runs a corner are not enough for constraint tables.
     - Scalar constraints, one run filling a whole load column.
     - Met. The constraints are scalars. Each is searched with a
       coarse grid of 32 offsets an edge in one run (one cell an offset), a
       fine grid across the coarse boundary, and a run of all 64 cells at
       the value found, raised a fine step while a cell fails. Each load is
       read in a run of its own. The characterisation made 22 to 24 runs a
       corner, 69 in all, 25584 s of task time.
   * - V11
     - medium
     - The ss Liberty is not the slowest read, sf at -40 C is about 15%
       slower in delay.
     - Add an sf_cold Liberty, or state the derate.
     - Met as a derate. The Liberty corners are the CI corners of
       the specification, so no sf_cold Liberty is written, and README
       section 5 states that the access bench of make full reads 1.18 times
       slower at sf_cold than at ss_cold into 250 fF.
   * - V12
     - medium
     - A missed delay or slew cannot be pending in kind models.
     - Mend a read arc outside 5% by adding points, not by a pending row.
     - Met. The read tables hold eight loads from 5 to 250 fF, and the
       project's check compares a point between two of them. The rows on
       signoff/pending are for checks that cannot run.
   * - V13
     - low
     - The models configuration repeats the corners, and the issue's corner
       names differ from the locked ones.
     - Use the locked names and test the two equal.
     - Met. The corners and the Liberty files are named tt, ss_cold and
       ff_hot, and tests/test_views.py holds the corners equal to the
       locked limits.
   * - V14
     - low
     - A model without a timescale reads 0.5 as seconds, and the 0.5 ns
       boundary depends on rounding.
     - timescale 1ns/1ps, 0.5 ns legal, tests at 0.499 and 0.500 ns.
     - Met (tests/test_verilog.py).
   * - V15
     - low
     - The state of pin capacitance and leakage is not fixed.
     - Every W and R low, the start state stored.
     - Met. Capacitance is charge over swing of each pin, W with WB and R
       with RB ramped together, with every cell's Q low, and leakage is
       taken in that state, as the Liberty's header says.
   * - V16
     - low
     - The Liberty has no internal power, and the arcs check compares energy.
     - Settle it with the arcs run, or list the omission.
     - Open with arcs. The Liberty holds no internal power.
       signoff's arcs check cannot run on the tile (V6), so whether the
       omission fails is unknown, and the project's check compares no
       energy.

6.1 Runs that cover the findings
--------------------------------

The runs named in the following table cover the findings of section 6.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - Run
     - Result
   * - V1, V3, V10, V15
     - alybitsizer characterise-tile on the extracted tile at tt, ss_cold
       and ff_hot, 6 cores, its output committed as
       design/sram10t_8x8.timing.yaml.
     - 69 ngspice runs, 25584 s of task time, 4364 s of wall time on 8
       cores shared with signoff runs and the unit tests. No gap
       from 0.5 ns down to -1.0 ns lost a bit. The holds are negative at
       every corner, and every constraint was confirmed on all 64 cells.
   * - V3, V8, V12
     - alybitsizer liberty-check on the committed views, three corners
       side by side.
     - 84 of 84 items agreed, the read delays and transitions within 0.2%.
   * - V6, V7, V9, V16
     - signoff run signoff/sram10t_8x8.toml, and once a copy of it without
       legal.
     - SIGNOFF OPEN sram10t_8x8 (not signed off): 2 passed; open: logic,
       liberty, arcs, faults; not applicable: reference, spec, goals. logic,
       arcs and the liberty check's run item stop at the search for a legal
       input vector within 4 s at every corner, and the fault against arcs
       is therefore not caught, while its second entry is. Without legal
       the liberty check passed all 19 items, the specify item included.
   * - V6
     - A copy of the configuration without legal, signoff run --only logic
       at tt, with a time limit of 30 minutes.
     - The logic run of the extracted tile (300 vectors of 17 ns, 5.3 us,
       2.8 ns maximum step) had not ended when the limit stopped it.


7. Findings on the views in use
===============================

Findings made on the committed views after their review are listed in the
following table with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 26 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - State
   * - U1
     - high
     - A read of a 1 just after a read of a 0 on another row lagged
       cell_rise by up to 31%, and each hold stood under the bit written,
       not its DIN edge.
     - Characterise both as used.
     - Met (section 6.1).
   * - U2
     - medium
     - Slower input edges broke the published setup and W width, and a read
       at 1.08 V did not settle, and neither condition was stated.
     - State both beside the figures.
     - Met in the datasheet, the README and each Liberty header.
