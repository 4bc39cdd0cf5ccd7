Design review findings
======================

The plan was read by three reviewers, each hunting one kind of failure, and a second reading of the
plan and the specification added three cases. This table keeps each finding with the test or run
that covers it. Where that test or run does not exist yet, the column names the row of
``signoff/pending`` that stays open until it does.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - The pattern read every word once per pattern, 128 bits, so ``pattern_reads`` (at least 256)
       failed at every corner on a good array.
     - high
     - Every word is read after the write and again after the strikes, for both patterns
       (4 x 64 = 256 bits).
     - ``benches/pattern.sp`` prints ``bits_read = 256`` at the five pattern corners on the
       schematic (``pattern_reads/schematic`` met, run of 2026-12-23), and
       ``tests/test_pattern.py`` counts 248 bits when one read is missing. The row after
       extraction waits for the layout: pending row ``sram8x8:spec:pattern_reads``.
   * - R2
     - The pattern struck Q and S0 of one cell in one hold, the pair case that upsets below 10 fC,
       and a read while a struck node was still low could flip the cell.
     - high
     - One strike node a cell a hold (Q or QB in the checkerboard hold, S0 or S1 in the inverse
       hold), and reads start 20 ns after the last strike.
     - ``tests/test_pattern.py`` checks that each hold strikes every cell once, at Q or QB in the
       first and at S0 or S1 in the second, and that every read after a hold starts at least 20 ns
       after its last strike. The row fails at fs_m55 on the schematic for another reason (strikes
       soon after an access, ``doc/sram8x8.rst``): pending rows ``sram8x8:spec:pattern`` and
       ``sram8x8:spec:pattern/schematic``.
   * - R3
     - Screening held hold power at ff_125 (115 nW at the paper's ratios) against the 1 nW row, so
       every point was infeasible.
     - high
     - Each row is screened only at the corners it names, so hold power at tt_27.
     - ``tests/test_search.py``: hold power at 1.04 nW and at 0.91 nW is infeasible in screening,
       and 0.89 nW is feasible. Screening runs the hold bench at tt_27 only. The issue's case of
       0.96 nW as feasible contradicts the 0.9 nW guard, so it stays as a listed strict xfail.
   * - R4
     - A failed WWTV run added no violation, so pymoo kept a NaN point on the front as feasible.
     - high
     - A failed run, flip or wrong start adds a fixed violation of 10, with finite placeholder
       objectives.
     - ``tests/test_search.py``: a failed run, a write that never flips, a flip at 100 fC and a
       refused drawing each add a violation of at least 10 and take finite placeholder objectives,
       and a search whose writes fail at some members keeps those members off its front and out
       of its choice.
   * - R5
     - Groups inferred from equal widths merge NMOS access, PMOS access and storage pull-down, which
       are all 0.45 um at the paper's ratios.
     - high
     - Every instance names its group in a ``group`` attribute, and groups are never inferred.
     - ``cells/rhsp16t.sch`` carries the attribute on all 16 devices and
       ``tests/test_schematic.py`` checks the seven groups, also on a copy with two groups at
       0.15 um. ``tests/test_search.py`` checks that the same copy gives the search seven
       variables, and that the paper's three groups at 0.45 um stay three.
   * - R6
     - ``.ic`` does not reach ``.op`` or ``.dc``, the symmetric cell can settle at its metastable
       point, and ``.ic`` at the rails reads leakage and strike margins optimistic.
     - medium
     - The hold state comes from an operating point seeded by ``.nodeset`` and checked by level.
       Transient benches start from the operating-point levels.
     - ``tests/test_hold.py``: DC against the transient average within 2 %, a wrong seed and a
       mid-rail seed that must both fail the level check.
   * - R7
     - The CI estimate summed to 56 of 60 minutes before the corrected pattern added 5 to 10.
     - high
     - Pattern with 1 ns read cycles, one strike event a node type a hold, C extraction unless time
       allows RC.
     - ``.ci/run`` prints the time of every step, and the README's CI table gives the array's
       sign-off time on 2 cores. The pattern takes 95 s to 109 s a corner on one core, and 263 s
       at ss_m55 (CI run of 2026-12-23 at commit 90c6f31). The read cycle is 1.4 ns since the
       supply crossings of 2026-12-25 (``study/crossings_sram8x8.md``).
   * - R8
     - A sense-amplifier search with 40 samples and bisection on every evaluation needs about
       7 CPU hours.
     - medium
     - Screening with 8 seeds and a stepped split, 40 samples with bisection only on the final
       front.
     - ``sizing/sense_amp.toml``, run nsga2-seed1-p16-g12: 192 evaluations screened with 8 stepped
       seeds, and 40 bisection samples only for the 103 verified points, in 25870 CPU s. In that
       run a stepped sample cost 11.8 CPU s and a bisection 1.63 CPU s, so the screening was not
       the cheaper step it was meant to be. This is recorded in Sizing runs of record, under
       Sense amplifier sizing.
   * - R9
     - The pair critical charge is below 10 fC, so a 5 fC sweep passes a bisection that is off by
       a factor of 2.
     - medium
     - Sweep from 0 to 20 fC in 0.5 fC steps, agreement within one step.
     - ``tests/test_seu.py``: the bisection of both pairs at tt_27 on the schematic against a
       0.5 fC sweep from 0 to 20 fC in an ngspice control loop (2.73 fC held by bisection, 2.5 fC
       by the sweep at the searched sizing, 4.30 and 4.0 fC at the paper's ratios), and the sweep
       holds at no charge above its first upset.
   * - R10
     - The resolve bench timed a rising output, but both precharged outputs start high and only
       one falls.
     - medium
     - ``correct`` from the final levels, delay on the falling output.
     - ``signoff run signoff/sense_amp.toml`` holds ``correct`` at 1 at all nine corners.
       ``tests/test_sense_amp.py``: a missing falling output, an output that is not precharged and
       two splits of one sign must fail, the wrong output high gives ``correct = 0``, final levels
       at 0.89 and 0.91 VDD and at 0.11 and 0.09 VDD fall either side of the limits, and the slower
       decision is picked in both orders.

Second review
-------------

The second reading found three cases by reasoning alone. Each was checked with the shortest
simulation that the built parts allow.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - status
     - rule
     - covering test or run
   * - C1
     - Sense enable comes from the ports with no stated delay from WL. At ss_m55 the split at sense
       enable can be 25 mV, which the mismatch-free pattern still reads correctly, while an
       amplifier with the 40 mV offset that ``sa_offset`` allows reads it wrongly.
     - built on the schematic
     - The sense-enable delay from WL is an array timing requirement. The pattern bench measures
       the BL-BLB split at sense enable on every read and counts a bit as wrong below 50 mV.
     - ``tests/test_pattern.py``: a split of 49.9 mV counts the bit wrong and 50.1 mV right. The
       least split on the schematic is 162.7 mV at ss_m55 with sense enable 120 ps after RSEL
       (``doc/sram8x8.rst``, run of 2026-12-23).
   * - C2
     - With 1 stored, N5 and P3 are on, so a strike on nb pulls Q down and a strike on nd pulls S0
       up. A layout that keeps only Q from S0 can put nb and nd inside the 1.62 um gap. The case
       holds: at tt_27 on the schematic, the pairs nb+nd, nb+S0 and Q+nd upset the cell at 20.5,
       20.0 and 7.0 fC per node, against 4.5 fC for Q+S0 and more than 200 fC for any single node
       (``study/pair_strikes.md``).
     - fixed
     - Drawn Activ on Q or nb stays at least 1.62 um from Activ on S0 or nd, and QB or na from S1
       or nc. The spacing figures measure these sets.
     - The layout places the two sets in separate halves of the cell, and the layout script
       refuses a drawing below 1.62 um. ``layout/spacing.py`` measures both sets on the GDS for
       the rows ``q_s0_spacing`` and ``qb_s1_spacing`` (1.820 um, set by nb to S0 and na to S1),
       and the planted fault ``s0_near_q`` at 1.61 um is caught.
   * - C3
     - Every row runs at 1.2 V, and the study runs only the shortest bench at 1.08 V at two
       corners, so a read margin lost at sf_125 and 1.08 V, or an offset above 50 mV at 1.32 V,
       passes unseen.
     - fixed for the bitcell
     - The study runs every binding electrical bench, Monte Carlo included, at 1.08 V and 1.32 V
       at every corner including sf and fs.
     - ``study/crossings.py`` runs the hold, RSNM, WWTV and strike benches, and the Monte Carlo
       RSNM, at every corner at 1.08 V and 1.32 V on the extracted cell, and at the passive
       crossings. Its first form ran them on the schematic. The hold bench first flipped the cell
       at fs_m55 and 1.08 V, because the ``.nodeset`` seeds sat at the rails, and the same seeds
       also flipped it at ss_m55, ss_125 and ff_125 at 1.2 V. The benches now seed Q at 0.8 VDD
       and S0 at 0.2 VDD. At the first search's sizing RSNM missed its bound at sf_125 and 1.08 V
       (145.3 mV after extraction), which became the locked row ``rsnm_supply``. At the sizing of
       the search with lengths every case is met, the least RSNM being 207.5 mV at sf_m55 and
       1.08 V (``study/crossings.md``, run of 2026-12-23). The same script runs the sense
       amplifier and the array (``study/crossings_sense_amp.md``,
       ``study/crossings_sram8x8.md``, runs of 2026-12-25). The offset reaches 53.5 mV at
       ff_125 and 1.32 V, against the 50 mV bound, and stays in the pending row
       ``study:crossings:sense_amp`` until the amplifier is sized again. The array read 240 to
       256 wrong bits at 1.08 V at every pattern corner with its 1.2 V timing, and its read
       timing was set again over the whole supply range.

Review of the sizing search
---------------------------

The plan's sizing search was reviewed on its own. Each finding is kept with its test.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - S1
     - The choice needed 10 % beyond every bound, spacing and ``correct`` included, so no candidate
       qualified. Screening held RSNM at 150 mV while the choice needed 165 mV, so the least-area
       end of the front was discarded, and only the last front was verified.
     - high
     - Screening holds the electrical rows at the guarded values (165 mV, 110 mV, 275 mV, 0.9 nW,
       110 fC), spacing at exactly 1.62 um on each candidate's own drawing, and pass or fail rows
       with no guard. The non-dominated feasible set of the whole record is verified.
     - ``tests/test_search.py``: RSNM at 166 mV is feasible in screening and 164 mV is not, WWTV
       at 276 mV and 274 mV likewise, a spacing of exactly 1.62 um is feasible and 1.615 um is not,
       and a critical charge of 109.5 fC fails verification while 110 fC passes.
   * - S2
     - With offset only a constraint, the sense-amplifier front sat on the 8-seed limit, whose
       fixed seeds share one draw of their spread.
     - high
     - Offset is a third objective, the 8-seed limit is scaled by the measured 40-to-8 ratio, and
       the choice is confirmed by ``signoff run`` on the extracted layout.
     - ``sizing/sense_amp.toml`` records the ratio, 0.763 (37.89 mV over 49.66 mV at the starting
       sizing), and two confirmations: the choice missed after extraction at 51.9 mV, and the next
       point met the row at 40.2 mV and is applied. ``tests/test_sense_search.py``: the scaled
       figure just inside and just past 45 mV, in screening and in verification.
   * - S3
     - Uniform first draws over 0.15 to 2.0 um leak above the hold row in nearly every member.
     - medium
     - The first population is the paper's widths and members drawn log-uniformly between half and
       twice them. Every generation prints its feasible count, and a first generation with fewer
       than four feasible members stops the search.
     - ``tests/test_search.py``: the first population starts with the paper's widths and keeps
       every member on the grid inside the range, and a short form whose first generation has
       three feasible members stops with that count. The search log of the full run gives the
       feasible count of each generation.
   * - S4
     - Verification of a 4-member front at nine corners would take the CI short form to about
       23 minutes on 2 cores, and the short form wrote its choice into ``cells/rhsp16t.sch``.
     - medium
     - The short form verifies at tt_27 and sf_125 with 8 samples and writes into a copy in its
       run folder. ``.ci/run`` fails when a step changes a tracked file. A node that holds at
       100 fC is tried next at the 1000 fC ceiling, so it costs two runs.
     - ``tests/test_search.py``: the short form leaves ``cells/rhsp16t.sch`` unchanged and writes
       the choice into its copy. ``tests/test_seu.py`` checks that a node that holds costs two
       runs. ``.ci/run`` prints the short form as its own step.
   * - S5
     - A point that failed verification at fs_125 added that corner only after the budget was
       spent, and a resume replayed whole evaluations keyed by widths, so the same failing front
       returned.
     - medium
     - Verification every third generation and after the last, the population judged again at an
       added corner, and a record keyed by widths, bench, corner and sample seed, so a resume runs
       only the missing entries.
     - ``tests/test_search.py``: a record missing the RSNM entries at one corner runs only those
       on resume, a search stopped after 13 runs and resumed ends with exactly its budget and the
       same evaluations as an uninterrupted one, and a verification failure adds its corner to
       the screening set.

Review of the supply rows and channel lengths
---------------------------------------------

The plan's supply rows, the search over channel lengths and the CI budget were reviewed after the
crossings study. Each finding is kept with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - T1
     - A point that differed only in the access_p length, or a case that differed only in supply,
       shared the key (widths, bench, corner) of a point already in the record, so it was scored
       with the 0.13 um or the 1.2 V figure, and a resume took the sf_125 run at 1.08 V as done.
       Only the widths were written back, so the signed-off cell kept L = 0.13 um.
     - high
     - The record, the screening set and the resume are keyed by all fourteen values, the bench,
       the corner and the supply. W and L are both written back and read by the one netlist
       reader. A miss at a supply end adds the corner and the supply to screening.
     - ``tests/test_search.py``: a point that differs only in the access_p length and a case that
       differs only in supply each run new entries, and a record read afresh runs neither again;
       the runner puts the supply into the corner; a supply-end RSNM of 164.9 mV fails
       verification and adds ``sf_125@1.08`` while 165.0 mV passes; a Monte Carlo miss at 1.08 V
       adds ``tt_27@1.08``; ``hoist apply`` writes W and L and refuses 0.125, 0.505 and 0.132 um.
       ``tests/test_layout_lengths.py``: a drawing with three groups at 0.30 um extracts at
       l=0.3u and passes LVS with sizes. The extracted netlist of
       ``signoff run signoff/rhsp16t.toml`` at the searched sizing (run of 2026-12-23) carries the
       chosen lengths, the pull-up stack at l=0.29u and the read stack at l=0.14u, and passes LVS.
   * - T2
     - No known point reached the 165 mV guard at sf_125 and 1.08 V, so a first population without
       lengths would stop at generation 1. In the fallback choice the spacing rows sat at zero
       margin and the pass or fail rows had none, so every point tied at zero.
     - high
     - The access_p length of the best first-search point is swept first, and its best point and
       length steps of the first front seed the population. The fallback takes the least margin
       over the continuous electrical figures only, spacing and the critical charge are filters,
       and ties go to the least area.
     - ``study/length_sweep.md``: the sweep reaches 165.5 mV at L 0.50 um, and the probe of the
       other groups finds the pull-up stack length worth 78 mV at 0.30 um. ``tests/test_search.py``:
       the fallback with unequal margins in both orders, margins normalised to each bound, two
       points at exactly 1.62 um that must not tie, ties to the least area in both orders, and a
       point past a bound or filter that is never chosen. The search with lengths held the guard
       at every point of its front (RSNM 207.6 to 230.7 mV at the supply ends on the schematic), so
       its choice was made by the guard rule and the fallback was not needed
       (``study/length_sweep.md``).
   * - T3
     - New supply rows in the project's configuration could not be listed, because
       ``signoff/pending`` must stay within the locked list, so the first landing with them ended
       in SIGNOFF FAIL.
     - high
     - The supply rows are locked in the limits file, and the key of the one that missed
       (``rhsp16t:spec:rsnm_supply``) is on the locked pending list until a sizing meets it after
       extraction.
     - ``signoff lock`` and ``signoff run signoff/rhsp16t.toml`` in ``.ci/run`` on a clean clone.
       ``tests/test_benches.py``: RSNM at sf_125 and WWTV at ss_m55 run at 1.08 V differ from the
       1.2 V figures, so a bench with a constant supply fails. At the searched sizing the run of 2026-12-23
       measured rsnm_supply at 207.5 mV after extraction (sf_m55, 1.08 V), so its pending row was
       removed.
   * - T4
     - Sense enable timed from the cell's RAT bench leaves out the WL driver, the word-line wire
       and the bit-line periphery, so at ss_m55 the split at sense enable fell below 50 mV.
     - high
     - The delay is measured on the extracted array from the WL driver's input to a 50 mV split at
       every pattern corner, and the bench prints the least split over all reads.
     - On the extracted array the pattern bench measures RSEL to a 50 mV split on every read, at
       most 115.3 ps (ss_m55), against 63.2 ps on the schematic, and the delay is set to 170 ps
       (``doc/sram8x8.rst``, ``signoff run`` on the tree of commit 4dded82, 2026-12-24). The
       schematic's 120 ps read 30 wrong bits at sf_125 after extraction. The supply crossings of
       2026-12-25 then found 205.7 ps at ss_m55 and 1.08 V, and the latch outputs settling up to
       730 ps after SAE, so the delay is now 270 ps with SAE high for 0.85 ns in a 1.4 ns cycle
       (``study/crossings_sram8x8.md``). The test with sense
       enable 10 % early is not written. At 243 ps the split at ss_m55 and 1.08 V would still be
       above 50 mV, which it reaches at 205.7 ps, so such a test would not count reads wrong at
       this delay.
   * - T5
     - The CI table already summed to the 60 minute limit, and supply rows for the strike, the
       sense amplifier and the array would have taken CI near 95 minutes on 2 cores.
     - medium
     - The strike is not a supply row. The sense amplifier and the array get a supply row only for
       a case that misses in their own study, costed first. The CI table is re-costed from
       measured step times and keeps 10 minutes of margin.
     - The CI table in the README, with the step times of ``.ci/run`` on a clean clone pinned to 2
       cores (run of 2026-12-23 at commit 90c6f31): 1601 s in all, of which the bitcell's sign-off
       with its supply rows took 326 s and the array's pattern on the schematic, with its planted
       fault, 762 s.

Review of the strike after an access
------------------------------------

The plan's after-access row, the strike benches of the search on extracted netlists and the CI
budget with the extracted array were reviewed after the pattern on the array schematic read 64
wrong bits at fs_m55. Each finding is kept with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - U1
     - The CI table summed to 51 minutes before the array was extracted, and its array row left
       out the pattern run again with swapped_column planted. A bisection of the after-access
       charge in every verification, about 13 decks of 50 s a point, would add about 22 minutes
       to the short form and about 13 hours on 2 cores to the full search.
     - high
     - The array row counts ten pattern runs on the extracted array. The after-access charge is
       bisected only for the chosen point and the study, never in screening, verification or the
       short form. The search extracts with capacitance only. Every row is re-costed from
       measured times on 2 cores with 10 minutes of margin.
     - The CI table in the README, from ``.ci/run`` on a clean clone pinned to 2 cores (run of
       2026-12-24 at commit 2eeffbc): 2995 s in all, within the 50 minutes by 5 s (3400 s on a
       later run of the same code at commit 812d228, above them), of which the
       array's sign-off took 1105 s with its ten pattern runs on the extracted array, the
       bitcell's 888 s and the short form 498 s with its strike benches on extracted netlists.
       The pattern deck's KLU solver and 250 ps steps and the unit tests on two workers made the
       room. The least after-access charge is bisected only by ``study/access_margin.py`` on the
       chosen sizing (``study/strike_after_write.md``), and ``tests/test_search.py`` holds the
       search's after-access runs at one charge, 110 fC.
   * - U2
     - If extraction left the cell nets out of reach, the plan struck the schematic, which reads
       64 wrong bits at fs_m55 because it lacks the S-node wiring, so the pattern row and the
       swapped_column fault could never pass. Under a layout fault signoff reaches inner nets only
       through top-cell labels.
     - high
     - Q, QB, S0 and S1 of every cell are labelled in the array's top cell with names unique to
       the cell, the pattern strikes those labels, and the schematic fallback is dropped.
     - ``layout/sram8x8.py`` labels Q, QB, S0 and S1 of every cell under the name that the
       schematic's net takes once flattened (``xr3c5_q``), so the one deck line
       ``xdut.xr3c5.q`` reaches it on the matched extraction and, through the label, under a
       layout fault. ``tests/test_array_layout.py`` holds every net that the pattern deck strikes
       or seeds to a label on Metal2 of the drawn array. The swapped_column fault is a layout
       patch whose extraction fails LVS, and signoff counts it caught by the pattern row after
       extraction (``signoff run signoff/sram8x8.toml`` on the tree of commit 4dded82,
       2026-12-24), where the fault-free array reads 0 wrong bits of 256 at all five corners.
   * - U3
     - Two points extracted at once by ``signoff extract`` share one log folder and one output
       netlist, so the second stops and becomes a failed run. Run in turn, a deck started after
       the next extraction simulates the other point's netlist under this point's key.
     - high
     - Each point is drawn and extracted into a folder of its own, with ``--out`` and ``--to``
       there and its drawing and netlist passed with ``-D``, and its decks include that copy.
       The record key holds the netlist kind and a digest of the netlist simulated.
     - ``tests/test_search.py``: two points drawn and extracted by ``signoff extract`` at once
       get two different extracted netlists, each with its own pull-down width and capacitors
       and no resistors, and each simulates its own; the same point and bench on the schematic
       and the extracted netlist are two entries, read back from the record; a garbled netlist
       tag is refused; a netlist that no longer matches its key fails the run; a drawing that
       cannot be extracted fails its strike runs.
   * - U4
     - A write case that starts already in its stored state writes nothing, so S0 and S1 sit at
       their settled levels and even the schematic at fs_m55 would print 0 upsets of 24.
     - high
     - A write case must be in the opposite state before its write, and a case whose weak S node
       never leaves its hold level during the access is a failed run.
     - ``tests/test_seu_access.py``: a write case in its stored state, a weak S node that moves
       just under 0.1 VDD from the reference cell, and a cell just off its stored state before
       the strike each fail, and the values just inside pass; the bench on the schematic netlist
       of the searched sizing at fs_m55 counts its 10 known upsets, named case by case.
   * - U5
     - The datasheet test ran with the unit tests, before any ``signoff run``, so on a fresh
       clone it found no report. The EQM needs WAT, which ``signoff run`` skips because no row
       uses it.
     - medium
     - The datasheet comparison is the step after the three ``signoff run`` steps in
       ``.ci/run``, reading that run's reports. WAT gets a stretch row in the project's own
       configuration.
     - The ``datasheets`` step of ``.ci/run`` runs ``make check-datasheets`` after ``make
       test`` has run the three sign-offs. ``hoist/datasheet_check.py`` reads that run's
       reports apart from the generator and holds 191, 50 and 51 figures of ``doc/rhsp16t.rst``,
       ``doc/sense_amp.rst`` and ``doc/sram8x8.rst`` within 1 %. ``tests/test_datasheet.py``
       covers a figure just past 1 % in each sense, a missing row, an unreadable table and a
       missing report. The ``write_access`` stretch row of ``signoff/rhsp16t.toml`` runs the WAT
       bench, and ``doc/rhsp16t.rst`` gives the EQM at tt_27 from ``signoff run
       signoff/rhsp16t.toml`` at commit 5d76ced (2026-12-24). In ``.ci/run`` on a clean clone of
       commit 357bb95 the step held all 292 figures after the three sign-offs, in 1 s.
   * - U6
     - No bench struck the cell while WL is low, where 100 fC on Q or QB upsets it.
     - high
     - The seu_read row, out of reach after three attempts.
     - ``benches/seu_read.sp``: 4 of 8 cases upset at every corner.

Review of the tiled array with replica timing
---------------------------------------------

These findings come from the design review of the plan's clocked 8x16 memory with replica timing,
the CI budget that it needs and the move of swapped_column to the short column read, made before
the 8x16 was drawn. V1, V2 and V4 concern the 8x16 memory, whose first part builds the tests and
runs that cover them. Until then its rows stand in ``signoff/pending``, under
``next:tiled_array:replica`` and its own rows (``sram8x16:spec:*``, ``faults:sram8x16:early_sense``
and the views).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - V1
     - early_sense raised the replica's k fourfold, but the replica column holds 8 cells, so the
       fault could not be drawn at k = 4 and at k = 8 the split stays above the 50 mV row.
     - high
     - The fault moves the RBL inverter's threshold so that VDD - VT falls to a quarter of its
       drawn value, and the faulted split is stated at each locked corner.
     - Not built yet. The 8x16 memory's first part adds the fault, which must fail
       spec:sense_split, with the faulted split at each locked corner.
   * - V2
     - The rising edge of CLK both changes the captured address and opens the word-line enable,
       so the old row's word line can overlap the new one.
     - high
     - The word-line enable is launched through a dummy flip-flop and decoder path, and the
       pattern bench prints the least gap between one word line closing and the next opening.
     - Not built yet. The 8x16 memory's first part adds the printed gap and a bench case with the
       address changing on every edge.
   * - V3
     - The CI budget did not close, the same commit took 3466 s and 2066 s on different days,
       and column_read was not costed.
     - high
     - The target is a ratio against e7e41ff measured in one session: the present CI at 0.55.
       column_read is costed, and swapped_column moves to it.
     - ``.ci/run`` on clean clones pinned to 2 cores with an empty HOME, one after the other on
       2026-12-25 with the machine otherwise idle: commit e7e41ff took 1757 s and commit c7ec0b8
       841 s, 0.479 of it. Both step tables are in the study "CI run time" (section Ratio
       against e7e41ff), and the README gives the second. column_read costs about 14 s a corner
       on one core, and the array's fault step fell from 529 s to 58 s in the same two runs.
       After the array's read cycle grew to 1.4 ns, commit 08f898a took 985 s beside 1804 s
       for e7e41ff, run side by side in one session, 0.546 of it (section "After the array's
       timing over the supply range" of the same study).
   * - V4
     - The write pulse was sized from WAT on ideal bit lines, up to the Q and QB crossing, at a
       corner that is not the worst, so a far cell could be left half written.
     - medium
     - The delay chain is sized on the memory from CLK to the later of the far cell's Q and QB
       crossing and its S-node crossing, at the worst of all nine corners at 1.08 V.
     - Not built yet. The 8x16 memory's first part adds the write margin to its pattern and to the
       crossings study.
   * - V5
     - With swapped_column moved to column_read, a generator bug that took every column's
       decision from OUT0 would read 0 wrong bits on a good array, and the run that covered U2
       was gone.
     - medium
     - column_read is written by the pattern's generator and read by the pattern's measure with
       the same output map, a unit test holds each column's decision to its own OUT and OUTB in
       both orders, and one pattern run with swapped_column planted is kept outside CI.
     - ``tests/test_pattern.py``: a wrong latch in each of the eight columns marks that column and
       no other, a column that takes its neighbour's outputs is wrong on both reads (1 against 0
       and 0 against 1, in both orders), and every column taken from OUT0 reads 8 wrong bits of
       16. In ``signoff run signoff/sram8x8.toml`` at commit 8c8e8e4 with the pending rows of
       column_read removed (2026-12-25), swapped_column read 2 wrong bits of 16 at each of the
       five corners, both in column 3, and the fault-free array read none. The pattern with
       swapped_column planted, run once outside CI on a clean clone of commit 8c8e8e4
       (2026-12-25), read 32 wrong bits of 256 at each of the five corners, every one in column 3.
