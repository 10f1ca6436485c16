Design review findings
======================

The SPAN architecture had five design reviews, one before the first cells were drawn, one after them, one after a clock tree of spx_clkbuf_4 was routed, one after spx_clkbuf_4 was sized and one after seven cells overran the CI budget. The first reported nine findings, each with a failing case. The second reported findings 10 to 20, from a reading of the architecture and the specification, from runs on the first two cells, and from a fresh reader of the changed sections. The third reported findings 21 to 28, the fourth findings 29 to 32 and the fifth findings 33 to 37. The architecture was corrected for every finding. The tables below give each finding in the architecture's numbering, its severity, the fix and the test or run that covers it, and then the cases found while the fixes were built. Where nothing covers a finding yet, the table says so and the open item is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - Device rows anchored 0.12 um too close to the ties broke pSD.j, pSD.i, Gat.d and Cnt.f, and the lowest drain contact left its Metal1 0.16 um from the VSS rail.
     - high
     - The NMOS row starts at the highest of the Act.b, pSD.d, pSD.j, Gat.c plus Gat.d and Cnt.f limits (0.48 um) and the PMOS row ends at the lowest of the matching limits (3.30 um). Both are computed from the rule table. The lowest contact track also keeps M1.b from the rail.
     - ``tests/test_grid.py`` checks every term of both anchors against the rule values. The kit's DRC in ``signoff run`` passes on the four central cells. Two planted faults must fail that DRC and do: ``tests/faults/nmos_anchor_short.patch`` places the NMOS anchor 10 nm below its limit, and ``rule_entry_deleted.patch`` removes pSD.j from the rule table. Both are caught on pSD.j in the faults check of ``signoff run signoff/spx.toml``.
   * - 2
     - A 0.31 um side strip left an NWell leg narrower than NW.a for a small positive shift.
     - high
     - The strip is NW.a less the 0.24 um overhang (0.38 um).
     - ``tests/test_grid.py`` checks the strip width. ``make signoff-range`` runs the kit's DRC, LVS and the abutment check on every central cell at the ends of its ΔW range and at each edge of its free window and 10 nm either side, in CI.
   * - 3
     - Per-edge energy drawn from VDD made the ED product ignore the falling edge.
     - high
     - The energy of an edge is the energy from VDD less the change of the ½CV² stored on the load.
     - The balance bench prints the energy of each edge (``benches/balance.sp``, written by ``span.benches``). ``tests/test_benches.py::test_edge_energy_of_a_large_load`` drives 100 fF from spx_inv_1 at the typical corner and checks each edge within 15% of ½CV² (72 fJ) and the two edges against the whole cycle within 1%. The sweep takes ED as Erise·tpLH + Efall·tpHL from the same bench at the standard load (``tests/test_sweep.py::test_measured_reads_every_corner_and_load``).
   * - 4
     - Liberty fall power subtracted a CV² that VDD never supplied.
     - high
     - CV² is subtracted on the output-rising edge only.
     - ``span/characterise.py`` takes the load's CV² off the output-rising edge only. ``tests/test_characterise.py::test_load_energy_is_taken_off_the_rising_edge_only`` reads made-up ngspice logs in which the supply gives CV² plus 5 fJ on the rise and 5 fJ on the fall, and expects 5 fJ on each edge. ``test_energy_at_largest_load_against_cv2`` reads the committed Liberty of the four central cells at both corners and requires rise plus fall power at the largest load to lie between 0 and 10% of CV² at every input slew; the fault of this finding would give about -CV². The arcs check of ``signoff run signoff/spx.toml`` compares rise plus fall energy of each cell with its own ngspice run at both corners.
   * - 5
     - CI would have overrun 60 minutes on two cores.
     - high
     - CI searches and brute-forces a fixed subset of cells, the benches load each stage with a capacitor, and every ngspice run has ``set num_threads=1``. CI prints the time of each stage.
     - ``.ci/run`` prints the time of each stage. A run of the whole of it on a clean clone of commit 20d9b8f, limited to two cores, took 1026 s, of which the sweep's search and fixed brute-force pair took 446 s (README, Continuous integration).
   * - 6
     - The ΔW sign fault could not fail LVS, because the CDL took its widths from the grid code.
     - medium
     - ``span/cdl.py`` computes each width from the template netlist and ``cells/deltaw.toml`` alone. The layout takes its finger widths from ``grid.finger_width``.
     - ``tests/test_cells.py`` moves ΔW by ±0.10 um and checks that the gates in the GDS and the widths in the CDL move the same way. The planted fault ``tests/faults/deltaw_sign_flipped.patch`` negates ΔW in ``grid.finger_width`` and is caught by LVS on the range variant of spx_buf_2 at ΔW = -0.10 um (``make range-faults`` in CI).
   * - 7
     - One added site did not clear the side strips near the ends of the ΔW range.
     - medium
     - The outer Activ keeps NW.c, NW.d, pSD.c, pSD.d, pSD.i and pSD.j from the strip corner, measured as a Euclidean distance, and the cell width is rounded up to whole sites.
     - ``tests/test_range.py`` works out the width at every point of the range from the rule values. ``make signoff-range`` passes DRC, LVS and abutment at every point (2.40 um for spx_inv_1 at -0.44 um and 4.80 um for spx_clkbuf_4 at -0.20 um, the low ends of their ranges). The NBL.b that an earlier probe found between spx_inv_4 at +0.82 um and sg13g2_dfrbpq_1 comes from the nBuLay that the kit's deck draws under NWell at least 2.99 um across. The inner NWell edge now stops at 2.28 um, and a shift whose NMOS Activ needs it higher for NW.d is refused with NBL.b named: +0.76 to +0.82 um for spx_inv_1 and spx_inv_4, whose NMOS fingers are 0.74 um (``miss:range_above_well_ceiling``).
   * - 8
     - Search and brute force could disagree on a flat ED minimum.
     - medium
     - Both share the bench, settings, score and selection rule, and points within the tolerance are tied.
     - ``tests/test_balance.py`` ties points 0.19 ps from the best and not 0.21 ps (``test_tie_limit``) and checks that the choice does not depend on the order of the points (``test_choice_does_not_depend_on_order``). ``make check-sweep`` in CI brute-forces spx_inv_1 and spx_buf_2 and fails where the search, which reads those two cells' points from the brute force, picks another step than the brute force or ``cells/deltaw.toml``. In the ``make sweep`` run recorded in ``doc/sweep.rst``, where the search simulates every point itself, the brute force agreed with the search on every built cell.
   * - 9
     - Committed sweep results would go stale together after a generator change.
     - medium
     - ``cells/deltaw.toml`` and the sweep report carry a digest of the generator, rule table, library file and cell sources.
     - ``span/sweep.py`` writes the digest into ``cells/deltaw.toml`` and ``doc/sweep.rst``, and ``make check-sweep`` in CI fails when either differs from the current inputs. ``tests/test_sweep.py::test_digest_changes_with_one_byte_of_any_input`` flips one bit in each input in turn, and ``test_stale_digest_fails`` checks the message.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 10
     - Scoring inverters and plain buffers by the ED product alone picks a P/N ratio near the square root of the mobility ratio, which leaves tpLH about 1.6 times tpHL, and no binding row catches it.
     - high
     - Every cell is scored by its worst-corner edge mismatch. The ED product only chooses among points within the mismatch tolerance (``doc/balance.rst``).
     - ``span/balance.py`` scores every cell by its worst mismatch over both corners and three loads, and ED only orders tied points. ``tests/test_balance.py::test_finding_10_mismatch_minimum_beats_ed_minimum`` gives a table whose ED minimum and mismatch minimum lie at different shifts and expects the mismatch minimum.
   * - 11
     - A duty-cycle distortion reported with its sign passes a ``max`` row at any negative value.
     - high
     - The chain bench reports the magnitude of output duty minus input duty at each corner, before any maximum is taken, and its test uses both signs.
     - The chain bench prints the magnitude at each corner (``benches/chain.sp``). ``tests/test_benches.py::test_distortion_is_a_magnitude`` feeds it ideal sources with 47% and 53% against 50%, in both orders and from both starting levels, and expects 3.0 points each time and 0 for 50%.
   * - 12
     - A clock buffer can be balanced at the standard load by cancellation between its two stages and still be unbalanced at other loads.
     - medium
     - Clock buffers are scored on their worst mismatch at 0.5, 1 and 2 times the standard load, and those figures are reported. The locked row stays at the standard load.
     - The sweep scores every point at half, one and twice the standard load, and ``doc/sweep.rst`` gives each mismatch and the slope in ps per fF. ``tests/test_balance.py::test_findings_12_and_20_worse_load_scores`` scores a point balanced at the standard load but 6 ps off at twice it by its worse load. spx_clkbuf_4's worst mismatch over the loads and corners is 0.62 ps at its chosen shift (``doc/sweep.rst``).
   * - 13
     - The LEF had no antenna data, so a router could not protect the gates of the cells.
     - medium
     - Each input pin carries ``ANTENNAGATEAREA`` and each output pin ``ANTENNADIFFAREA``, both from the drawn geometry.
     - ``tests/test_cells.py`` compares both figures of spx_inv_1 with the areas worked out from the finger widths (0.2418 and 0.6324 um²).
   * - 14
     - The NAND2 of Figure 3 did not generate, because exception 1 moved only the pad.
     - high
     - The whole wire moves with a flagged contact (case 1 of the next table).
     - See case 1 of the next table.
   * - 15
     - Fingers of unequal width were drawn with a Gat.d fault, and an off-grid width was drawn without a message.
     - medium
     - See cases 2 and 3 of the next table.
     - See cases 2 and 3 of the next table.
   * - 16
     - The planned drift test had nothing to compare where the unit tests run.
     - medium
     - The drift check simulates the built cells with ``signoff sim`` after ``make cells``.
     - ``make check-drift`` runs in CI after ``make check`` has built the cells. It simulates the shipped cells and spx_inv_1 at -0.24 um with ``signoff sim`` and compares each mismatch with ``doc/sweep/CELL.csv`` within 1 ps. ``tests/test_drift.py`` checks 1.1 ps off failing and 0.9 ps passing in both signs, and a missing report, row, figure or log failing.
   * - 17
     - Deleting Cnt.f stops the build instead of failing DRC.
     - medium
     - The rule-entry fault deletes pSD.j.
     - ``tests/faults/rule_entry_deleted.patch`` is caught on pSD.j by the faults check of ``signoff run signoff/spx.toml``, and ``tests/test_faults.py`` builds every cell with the patch applied and checks that the build exits 0.
   * - 18
     - A flip of the chosen shift may be invisible where the chosen shift is near zero.
     - medium
     - The geometry flip is judged on a range variant at -0.10 um, the everywhere flip on the drift check at -0.24 um.
     - The geometry flip is planted (``deltaw_sign_flipped``) and caught by LVS on spx_buf_2 at -0.10 um (``make range-faults``). The everywhere flip (``tests/faults/deltaw_sign_everywhere.patch``, negating ΔW in ``span.deltaw.load``) is a command fault of ``signoff/spx.toml`` whose command is ``make check-drift``; the flipped reader builds spx_inv_1 at +0.24 um, whose mismatch differs from the report's -0.24 um figures by 11.6 to 87.2 ps in a trial run of the fault.
   * - 19
     - The CI budget priced every cell as spx_inv_1.
     - medium
     - The table is re-priced from measured costs, and CI prints the time of each stage.
     - ``.ci/run`` prints the seconds of each stage, and the sweep prints the seconds of every point and the mean per point of each cell. In the ``make sweep`` run on eight cores a point cost 1.8 s for spx_inv_1, 3.0 s for spx_inv_4 and spx_buf_2 and 3.9 s for spx_clkbuf_4.
   * - 20
     - Balance at one load makes inverters worse at others.
     - medium
     - Every cell is scored over half, one and twice the standard load at both corners.
     - As finding 12: every cell is scored over half, one and twice the standard load at both corners (``tests/test_balance.py::test_findings_12_and_20_worse_load_scores``). spx_inv_1 is chosen at +0.02 um, where its worst mismatch is 5.69 ps (slow corner, half load), against 6.25 ps at ΔW = 0.

Third review
------------

The third design review followed a routed design from outside the project whose clock tree was built from spx_clkbuf_4 and whose root saw a sharper edge than the cell's own bench gives. It reported findings 21 to 28.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 21
     - A DRC fault in a cell that is not central would fail the routed block, and with it the first CI tier that judges the central cells.
     - medium
     - The counter is generated from a list of cells. ``make check`` first routes the counter of the four central cells with spx_clkbuf_4 as the only clock-tree buffer and runs ``signoff run signoff/spx.toml -D tier=central --only lock,drc,abutment,lvs,pex,lef,original,routed,logic,liberty,arcs,rebuilt``, which ends PARTIAL and stops CI on any failure. Then it routes the counter of every built cell and runs the whole ``signoff run signoff/spx.toml``. Both tiers are variants of ``spx`` (``spx-central`` and ``spx-all``) through the ``tier`` entry of ``[vars]``, which includes ``signoff/tier/TIER.toml``.
     - ``tests/test_clock_chain.py``: a list that names a cell without a source fails with the cell named, and the counter's RTL with a chain of one inverter, of one buffer and of the four central cells changes its count only while ``clk`` is high. In the clean-clone CI run of commit 699c1e8 on eight cores the first tier ended SIGNOFF PARTIAL with its 12 checks passed, and the second tier's counter took the first's flow results, because while the central cells are the only built cells the two counters are the same design.
   * - 22
     - The 24-point score of a clock buffer makes a CI brute force of spx_clkbuf_4 overrun the budget.
     - high
     - CI brute-forces spx_inv_1 and spx_buf_2 (``BRUTE_CELLS``), and spx_clkbuf_4 is brute-forced by ``make sweep``, whose report the digest check holds to the current inputs. The twelve transients of a corner run in one ngspice process.
     - In the ``make sweep`` run that wrote commit 6dbd299 on eight cores, a point of spx_clkbuf_4 cost 17.4 s of one core in the search (slew and chain benches at both corners), against 2.3 s for spx_inv_1 and 4.4 s for spx_buf_2. ``Makefile`` (``BRUTE_CELLS``), and README, Continuous integration, for the stage times of a two-core run.
   * - 23
     - The routed block's figure included the chain ahead of the clock-tree root and came from Liberty alone.
     - medium
     - ``span tree`` simulates the whole routed clock network in one ngspice deck per corner and takes each sink's edges from the root's input, with the chain's part apart. OpenSTA's figure is printed beside it, and each sink more than 0.5 ps away is a ``miss:`` row.
     - ``make tree`` in both CI tiers and ``make tree-study`` for the kit twin (``doc/clock_tree.rst``). ``tests/test_tree.py`` covers the trace of the network, the deck, the edges of an inverting root, a sink that never crosses 50%, the worst sink from unequal values in both orders and signs, OpenSTA's output and the 0.5 ps limit just past it. ``tests/test_spef.py`` covers the SPEF reader, and ``tests/test_tree.py::test_deck_net_gives_the_hand_elmore_delay`` simulates one net as the deck writes it and finds the hand-computed Elmore delay within 5%.
   * - 24
     - The ΔW sweep could ship a clock buffer wider than its kit buffer, or re-tune the threshold that the sizing set.
     - medium
     - The sweep of a clock buffer scores the same 24 points as the sizing study and excludes every step at which the cell is wider than its kit buffer, with the reason in its row. The sizing report gives the 24 figures at the shipped step beside those at ΔW = 0.
     - ``tests/test_sweep.py::test_clock_buffer_wider_than_its_kit_buffer_is_excluded``, ``test_clock_buffer_step_above_the_chain_row_is_excluded`` and ``test_clock_buffer_reads_every_input_edge``. In the ``make sweep`` run that wrote commit 6dbd299, spx_clkbuf_4 was excluded for its width from -0.20 to -0.07 um and from +0.29 to +0.56 um and for its chain from +0.05 to +0.19 um, and the search and the brute force both chose 0.00 um. ``doc/sizing.rst`` gives the 24 figures at that step beside those at ΔW = 0.
   * - 25
     - ``span size`` had no bounded cost.
     - medium
     - The study evaluates a 4 by 4 by 4 grid and at most 60 candidates of refinement, 124 in all, and its digest covers the generator sources, the rule table, the library file, the bench generator, the study's own module and the cell's symbolic source.
     - ``tests/test_sizing.py::test_candidate_limit`` (124 taken, the 125th refused with a message) and ``test_search_stops_at_its_budget``. ``make check-sweep`` in CI runs ``span size-digest``, and ``test_digest_follows_the_source_and_fails_when_stale`` checks the message. The committed study evaluated 94 candidates in 1356 s on two cores, recorded on commit 78446c5 (``doc/sizing.rst``).
   * - 26
     - The balance bench measured edges that had not settled, so the mismatch depended on the period.
     - high
     - The balance and slew benches run at 2 ns, and every point measures when its driven input and output come within 1% of each rail before the next clock edge. A node that has not settled fails the measurement, and the run with it. The chain bench stays at 1 GHz. ``make sweep`` was run again.
     - ``tests/test_benches.py::test_settle_limit_on_an_rc_node`` passes a 100 ps RC node at a 480 ps half period and fails it at 460 ps. ``test_unsettled_output_fails_the_settle_measurement`` fails spx_inv_1 at a 300 ps period, and ``tests/test_sweep.py::test_unsettled_node_fails_the_point`` fails a sweep point whose node has not settled. The balance and slew benches pass in ``signoff run signoff/spx.toml``.
   * - 27
     - spx_clkbuf_4 was balanced at the cost of speed, 11% slower than sg13g2_buf_4 at the typical corner.
     - high
     - A sizing candidate whose mean of tpLH and tpHL at the standard load lies more than 5% above the kit buffer's at either corner is recorded as too slow and never chosen. The report gives delay, input capacitance and energy beside the kit buffer's.
     - ``tests/test_sizing.py::test_speed_limit_at_each_corner`` (5.0% passes, 5.1% fails at each corner) and ``test_refused_and_slow_candidates_never_win``. The sized cell is 108.2 ps and 174.9 ps at its standard load against 114.7 ps and 184.8 ps for sg13g2_buf_4, with 4.68 against 4.13 fF of input capacitance (``doc/sizing.rst``).
   * - 28
     - A 2 ps limit over input edges lies below what two stages reach.
     - medium
     - The locked row holds the slew mismatch within 5 ps at each corner, and 2 ps stands as a stretch goal.
     - ``signoff run signoff/spx.toml`` passes ``slew_mismatch_spx_clkbuf_4`` at 3.85 and 4.49 ps (typical and slow corners) in ``make check`` on commit d9e9c7e, and prints the stretch row ``slew_mismatch_spx_clkbuf_4_goal`` as missed. The rows of spx_clkbuf_2 and spx_clkbuf_8 stay pending until those cells are built.

Fourth review
-------------

The fourth design review compared the committed Liberty of spx_clkbuf_4 with ngspice between its table points, and read the plans for the routed tree's figure, the remaining clock buffers and the CI budget. It reported findings 29 to 32. Findings 29, 30 and 32 are built, and finding 31 waits for spx_clkbuf_2.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 29
     - The Liberty copied the kit's 7 by 7 index, which has no load point between 1 fF and 93.6 fF for drive 4 and no slew point between 18.6 ps and 96.6 ps. Between its points a timer's bilinear tpLH − tpHL of spx_clkbuf_4 was off from ngspice by 1.2 to 1.5 ps, as much as the balance that the cell was sized for.
     - high
     - Each drive has an 8 by 8 template of its own, with slews of 10, 20, 40, 80, 160, 400 and 1000 ps and the kit's largest, and loads of 1 fF, a quarter to eight times the standard load and the kit's largest of the drive. The Verilog delays are read at 80 ps and the standard load.
     - ``make libcheck`` in CI compares OpenSTA's interpolated tpLH − tpHL with ngspice at 12 points between the entries of every built cell at both corners, within 0.5 ps for a clock buffer and 1 ps for the other cells, and two of its points against a deck of their own within 0.05 ps. On commit 80b9d71 the largest error of spx_clkbuf_4 was 0.11 and 0.12 ps (typical and slow corners), against 1.26 and 1.52 ps for the kit's index at the same points (``doc/characterisation.rst``). ``tests/test_libcheck.py`` and ``tests/test_characterise.py::test_each_drive_has_its_own_dense_index``. In the two-core CI run of commit 80b9d71, ``signoff run signoff/spx.toml`` passes liberty, arcs and rebuilt on the new tables, with every check that passed before.
   * - 30
     - A check of the tree's figure by arrivals within 10% and the same sign cannot catch a swapped rising and falling edge or a factor of 2.
     - high
     - ``tests/cases/tree_path.py`` assembles the path from ``clk`` to the worst sink from the same netlists and SPEF without span's code, and its figure must agree with the whole network's within 0.05 ps at both corners. Every sink of the kit twin must keep OpenSTA's sign. ``tests/faults/tree_edge_swap.patch`` files each measured edge under the other one.
     - ``make tree-path`` in both CI tiers, and the ``tree_edge_swap`` fault of ``signoff run signoff/spx.toml``, which must fail it and did in the CI run of commit 699c1e8 (4 of 4 faults caught). There the path decks gave -2.488 and -0.164 ps against the whole deck's -2.490 and -0.166 ps. The same patch against the twin's signs is the ``tree_edge_swap_twin`` fault, which routes the twin and runs at a release. Applied to a worktree of commit 5d92b08 and run on the twin of ``make tree-study``, it failed ``span tree-check --sign`` at all 16 sinks at both corners. ``tests/test_tree.py`` checks the 0.05 ps limit just past it and a path figure without its sink or corner, and ``tests/test_faults.py::test_swapped_tree_edges_still_run_and_turn_the_figure`` that the patched reader runs and turns the sign.
   * - 31
     - A two-finger first stage does not fit spx_clkbuf_2 within the width of sg13g2_buf_2.
     - medium
     - Open (``library:cell:spx_clkbuf_2``). The first stage's finger count is to be chosen per drive.
     - Nothing yet.
   * - 32
     - CI with twelve cells was projected past 60 minutes on two cores.
     - high
     - The kit twin runs in ``make tree-study`` and not in CI. The second tier's counter takes the first tier's flow results while both hold the same cells. ``make signoff-range`` runs as many shifts at once as the machine has cores. The drift check simulates its spx_inv_1 variant in a deck of that cell alone. The balance and chain decks, which held every cell in one transient and grew faster than the cell count (1.7, 11.1 and 58.6 s for 2, 6 and 14 circuits), are split per cell under finding 33.
     - README, Continuous integration, gives the stage times of a two-core run of both tiers with seven cells on commit 03f5c60: 3536 s, 14 minutes over the 45-minute target and within the 60-minute limit, against 3441 s with four cells on commit c0eaae2. The range took 677 s for seven cells against 684 s for four. The counter's flow dropped from 375 s to 155 s at 30% utilisation, which paid for the first tier.

Fifth review
------------

The fifth design review followed a two-core CI run of the seven cells in 3946 s on a loaded host, studies made outside the project of receivers behind real and synthetic edges and of a two-stage buffer over the edges of a tree, and a reading of the changed sections of the architecture. It reported findings 33 to 37. Findings 34 to 37 are built or closed, and finding 33 is built but its budget is not met.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 33
     - The CI levers as first written could not carry twelve cells within 45 minutes on two cores. The sweep check, the range and characterisation already kept both cores busy for 2116 s, and the range was mostly the overhead of 19 separate ``signoff`` runs.
     - high
     - The balance, chain and slew benches run as one deck per cell and its kit neighbour (``python -m span.split``). The range points are cells named for their shift and signed off in five runs instead of 19. One run cannot hold them, because ``signoff`` lays at most 500 abutment junctions and would sample 500 of the 7,239 that 57 cells make, so each run holds at most 12 cells and whole shifts. In CI the search reads the points of spx_inv_1 and spx_buf_2 from the brute force of the same run at the same digest. The stages that need only the shared build run beside ``make check`` at a lower priority.
     - The two-core CI run of commit 972a08a in the README, Continuous integration, took 3365 s against 3536 s before, so the finding is still open: the run is 11 minutes over the 45-minute target, and twelve cells are projected at about 4100 s. The README gives each stage's time and cost per added cell. ``tests/test_range.py::test_runs_fill_up_to_the_cap``, ``test_shift_past_the_cap_fails`` and ``test_junctions_match_the_signoff_report``. ``tests/test_sweep.py`` reads points from a brute force and fails on another digest, a missing step and a garbled file. The search of ``make check-sweep`` picked the committed step of all four central cells.
   * - 34
     - Stages that overlap shared folders. ``make signoff-cases`` and ``make klvs-cases`` both removed ``build/cases``, ``make range-faults`` rebuilt a range point and signed off into its folder, and ``make check-drift`` and ``make klvs`` rebuilt ``build/gds`` while other stages read it.
     - medium
     - The cells, their extraction and the reference cases are built once, and a later target takes them as built while a digest of their inputs is unchanged, so no overlapping stage rewrites them. The range fault builds into ``build/range-fault`` and signs off into ``build/signoff/range-fault``. Each group of ``.ci/run`` works in folders of its own, and each stage is timed and named when it fails.
     - The two-core CI run of commit 972a08a, in which the four groups overlapped with ``make check`` and passed. The planted faults of ``signoff run signoff/spx.toml`` rebuild their cells in the patched copy, because the patch changes the digest, and were caught there, while the clean copy of ``make check-drift`` took the cells as built.
   * - 35
     - A command bench is judged by its exit status and printed lines alone. A split bench that printed only the figures it found would pass an unsettled, short delay into the 5 ps rows.
     - high
     - ``span.split`` exits with status 1 and prints no figure on an ngspice error or exit status, a failed, missing, repeated or garbled measurement, a missing figure or settle margin of any cell, and a netlist without a cell of the bench.
     - ``tests/test_split.py``, among them ``test_planted_unsettled_deck_fails_the_command``, ``test_settle_limit_through_a_run``, ``test_lost_balance_figure_or_settle_margin_fails`` and ``test_garbled_ngspice_output_fails``. ``make check-split`` compares the whole and per-cell decks of spx_inv_1 and spx_clkbuf_4 within 0.05 ps and 0.01 points in CI, and ``doc/balance.rst`` gives the comparison of every built cell.
   * - 36
     - The tree-edge study compared the widths of spx_clkbuf_4 before it was sized, and applied the 5 ps slew row to schematic figures.
     - low
     - The architecture was corrected. The shipped widths sit within 30 nm of the study's optimum, so sizing over tree edges gains nothing.
     - No project test, because the finding changed the architecture only.
   * - 37
     - ``span tree`` only served the counter. It stopped on a hierarchical netlist, which the flow writes with ``OPENROAD_HIERARCHICAL=1``, linked a design named counter in OpenSTA, took the clock's transition from the SDC alone at a port named clk, and gave OpenSTA the kit Liberty under ``PDK_ROOT``, whose pin capacitance ranges differ from the platform copy that the flow read.
     - medium
     - A hierarchical netlist is flattened under its top module, the one module that no other instantiates or the one that ``--top`` names, and OpenSTA links that module. Cells and nets of a submodule are named with the instance path and the divider ``/``, as in OpenROAD's SPEF. That SPEF names the clock-tree cells and nets that the flow inserts into a submodule without the submodule's path, while the netlist puts them under it (``clkbuf_0_core/clk_local`` in ``core``), so span tree takes the SPEF's name for them and gives OpenSTA a copy of the SPEF with the netlist's names, and fails where OpenSTA cannot place a name of the SPEF. The clock port comes from ``create_clock`` or ``--clock``, and its transition from ``set_input_transition`` on that port or on all inputs or from ``--clock-slew``. Where neither gives a transition, span tree stops and names ``--clock-slew``, because a timer takes a missing transition as a 0 ps step. OpenSTA and ``make tree-path`` read ``$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_CORNER.lib``, and ``report.txt`` and ``figures.json`` name the top module, the clock's transition and its source, and every Liberty file read.
     - ``tests/test_tree_block.py`` on the hand-written two-level block ``tests/cases/tree/pulse_top.v`` with its SDC and SPEF, among them ``test_a_clock_without_a_transition_stops_and_names_the_option``, ``test_a_garbled_transition_fails``, ``test_a_missing_or_broken_top_fails``, ``test_inserted_tree_cells_take_the_names_of_the_spef`` and ``test_sta_script_links_the_top_and_reads_the_flows_liberty``. The block of ``tests/cases/tree/pulse/`` was routed by the flow with ``SYNTH_HIERARCHICAL=1`` and ``OPENROAD_HIERARCHICAL=1`` and simulated end to end by ``span tree`` on commit 77ca0a7. Four sg13g2_buf_4, the core's own clock buffer and three that the flow inserted into the core, add +31.5 and +56.6 ps at the worst sink at the typical and slow corners, against +39.4 and +70.2 ps in OpenSTA. Without the renamed SPEF, OpenSTA warned that it could not find the three inserted buffers and their nets, and would have timed them without parasitics. ``make tree-study`` on the tree of commit a82b82e passed ``span tree-check`` and the path decks of both designs. With the flow's kit Liberty and the spx Liberty characterised on ramps, every sink of spx-all came within 0.36 ps of OpenSTA, because the spx cells' errors cancelled the flip-flops' (case 16). The Liberty characterised behind the library's edges removes that cancellation, so all 32 spx sinks are ``miss:`` rows again.

Cases found while building
--------------------------

The first three cases are findings 14 and 15 in more detail. Cases 4 to 8 were found while the fixes, the buffers and the range were built, cases 9 to 12 while spx_clkbuf_4 was sized over its input edge, cases 13 to 15 while the CI budget of finding 33 was built, and cases 16 to 18 while the Liberty was characterised behind the library's edges.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - case
     - severity
     - fix
     - covered by
   * - 1
     - The NAND2 of Figure 3 stopped in compaction with "PIN1 line 13 (A) crosses PIN1 line 14 (YB)". Exception 1 moved only the pad, and the router counted A's wire on poly column 2.5 as blocking YB's column 3.0.
     - high
     - A flagged poly contact and every vertical wire on it lean toward the flag, and the router lets a leaning item clear the metal column on its other side. Exception 1 moves the pad and its wire together until M1.b holds to YB over the whole wire. What the pad then crowds on the other side is pushed away when it is an unflagged pad with room, and the grid is widened locally otherwise. Metal of another net on both sides stops the build with both source lines.
     - ``tests/test_offset.py``: the router with a leaning wire in both directions, the move against a blocker on each side (0.135 um, and 5 nm less leaves 0.175 um), crowding at M1.b and 5 nm past it, the NAND2 and its mirror image at ΔW = -0.12, 0 and +0.22 um, a pushed neighbour pad, and metal on both sides. ``make signoff-cases`` runs ``signoff`` with ``--only drc,lvs`` on both NAND2 at the three shifts, and ``make klvs-cases`` runs the kit's KLayout LVS on them, in CI.
   * - 2
     - With one PMOS finger of spx_inv_4 at 1.23 um the rows were sized for the narrowest finger and the wider finger's Activ ran beside its neighbour's gate end cap. The kit's DRC reported Gat.d.
     - medium
     - Contact tracks follow the narrowest finger of a row and the channel the widest. A wider finger's extra Activ stops Gat.d short of the narrower neighbour's gate, and the cuts of the shared column stay within the narrower finger.
     - ``tests/test_widths.py`` checks the gate widths, the unchanged diffusion cuts and the step of the Activ for a PMOS finger at 1.23 um and an NMOS finger at 0.84 um. Both cells pass drc and lvs in ``make signoff-cases`` and the kit's KLayout LVS.
   * - 3
     - A template width of 1.232 um was drawn as off-grid Activ without a message.
     - medium
     - A width off the 5 nm grid is refused with the line of its ``.param``. ΔW moves in 10 nm steps, so the drawn widths stay on the grid.
     - ``tests/test_widths.py`` (``odd.sp:3: wp02 = 1.232 um is off the 5 nm grid``).
   * - 4
     - A PMOS finger of 1.25 um in spx_inv_4 was drawn without a message, and the kit's DRC reported NW.c and pSD.i at its inner edge. The inner NWell and pSD edges move with ΔW as the fingers do, so a finger wider than the kit's by more than the margin never fits.
     - medium
     - A finger wider than the inner edges allow (0.96 um NMOS, 1.24 um PMOS) is refused with the line of its ``.param``.
     - ``tests/test_widths.py`` refuses 1.25 um PMOS and 0.97 um NMOS and builds 1.24 um and 0.96 um. The DRC result at 1.25 um is from a single ``signoff run --only drc`` with the refusal switched off in a scratch copy, which is not repeated in CI.
   * - 5
     - Once the moved wire worked, the NAND2 failed the kit's DRC on M1.d at ΔW = 0 and +0.22 um. B's pin wire, pulled back to clear the VSS contact column, left 0.088 um² of Metal1 with its pad.
     - medium
     - A free wire end that is cut short below M1.d grows at its other end.
     - ``tests/test_offset.py`` (a free end pulled back beside a contact column, and the growth to 0.565 um). The NAND2 passes drc in ``make signoff-cases``.
   * - 6
     - The README said that ΔW trades NMOS and PMOS width without changing the footprint. That holds inside the free window only. spx_inv_1 at -0.14 um or +0.24 um is a site wider, and two sites wider at the ends of the range.
     - low
     - The README states the free window and the widths outside it.
     - ``tests/test_cells.py`` builds spx_inv_1 at -0.12, -0.14, +0.22, +0.24, -0.44 and +0.82 um and checks 1.44, 1.92 and 2.40 um.
   * - 7
     - ``draw.build`` was one function of about 200 lines, which the changes above would have made longer.
     - low
     - The drawing is split into one method per stage (fingers, contact columns, Metal1 wires, poly wires, poly contacts, line ends, placement, supplies and wells, pins, antenna areas).
     - ``tests/test_shapes.py`` compares spx_inv_1 and spx_inv_4 at ΔW = 0, -0.13, -0.44 and +0.82 um, layer by layer and label by label, with listings written by ``tests/shapes.py`` before the split. The committed CDL and LEF did not change.
   * - 8
     - With the pSD.j fault planted, spx_buf_2 stopped in the drawing stage instead of failing DRC. The lower NMOS anchor gave the middle channel two tracks, and the inner node's pad on the lower track came within M1.b of a cut that the wider second-stage fingers had placed above the row's top track.
     - medium
     - No diffusion cut lies beyond the row's own tracks, which are set by its narrowest finger and which the channel keeps its pads clear of.
     - ``tests/test_buffers.py`` builds spx_buf_2 with pSD.j removed and checks the two channel tracks and the highest cut. ``tests/test_faults.py`` builds every cell with the fault planted.
   * - 9
     - With a single first-stage finger, whose PMOS the inner well edge holds to 1.24 um, no candidate of spx_clkbuf_4 lay within 5% of the delay of sg13g2_buf_4 and near balance. In a ``make size`` run with that template, outside the committed results, the fast enough candidates scored 19.3 ps at best.
     - high
     - The first stage has two fingers that share their drain column and meet the output stage on a shared rail column, so the cell keeps one diffusion and the kit buffer's 3.84 um.
     - ``signoff run signoff/spx.toml`` passes drc, lvs, abutment and lef on the sized cell, and ``make signoff-range`` at the ends of its range (-0.20 and +0.56 um) and at its window edges. ``doc/sizing.rst`` gives its delay beside that of sg13g2_buf_4.
   * - 10
     - Candidates at the ends of the ranges (a 0.30 um first-stage finger) did not settle within the slew bench's period or gave no duty cycle at the chain's 1 GHz, and the study stopped on them.
     - medium
     - Such a candidate is recorded with the failed measurement named, as too slow or above the chain's limit, and is never chosen. A sweep point of a shipped cell that does not settle still fails the sweep.
     - ``tests/test_sizing.py::test_unsettled_candidate_is_too_slow_and_never_wins`` and ``test_chain_that_does_not_follow_the_clock_is_excluded``, and ``tests/test_sweep.py::test_unsettled_node_fails_the_point``.
   * - 11
     - A compass search from the grid's best point moved one width at a time and stopped at 9.17 ps, because the valley of the score runs across the three widths and is about 20 nm wide. A separate grid of 27 candidates around the kit-like ratio found 4.47 ps.
     - medium
     - The refinement takes the 24 signed figures as linear in the three widths, with slopes from 20 nm differences, and tries the point of least predicted worst figure within a trust radius that halves on each failure.
     - ``tests/test_sizing.py::test_search_reaches_the_least_point_on_the_10_nm_step`` on figures that are linear in the widths, and ``test_search_stops_at_its_budget``. The committed study (``doc/sizing.rst``) reached 4.49 ps within the chain's row.
   * - 12
     - The widths of least slew mismatch (3.84 ps) left the copy-driven points 3.3 ps above balance at the slow corner, and four cells in series lost 1.32 points at 1 GHz, above the binding 1.0 of ``dcd_spx_clkbuf_4``.
     - high
     - The study and the sweep run the chain bench on every clock-buffer candidate and step, and a candidate or step above the binding row at either corner is not chosen. The model search holds its predicted chain distortion within the row.
     - ``tests/test_sizing.py::test_chain_limit_at_each_corner_and_sign``, ``test_search_keeps_the_chain_within_its_limit``, and ``tests/test_sweep.py::test_clock_buffer_step_above_the_chain_row_is_excluded``. ``dcd_spx_clkbuf_4`` passes at 0.77 and 0.82 points in ``make check`` on commit d9e9c7e.
   * - 13
     - In a fault draw outside the project, a rule table without Cnt.f stopped every cell with ``span: Y line end at y 3.230 um is too close to VSS even when shortened``, a message that names no cell, rule or source line, although the contact pitch across a gate is drawn from Cnt.f.
     - low
     - Cnt.f is among the rules from which the generator draws (``DRAWN``), so a table without it is refused with the rule and the table named.
     - ``tests/test_rules.py::test_table_without_a_drawn_rule_is_refused`` and ``test_build_without_a_drawn_rule_names_it``, each with Cnt.f.
   * - 14
     - A single ``signoff`` run of every range point would have passed on 500 of its 7,239 abutment junctions, because above 500 the check lays a sample and only notes it (``500 of 7239 side-by-side junctions were laid``, in a trial run with ``--only abutment`` outside CI).
     - medium
     - The range points are grouped into runs of at most 12 cells (444 junctions), whole shifts together, so that every junction that a run per shift checked is still checked.
     - ``tests/test_range.py::test_runs_fill_up_to_the_cap`` and ``test_shift_past_the_cap_fails``. Each range run of the CI run in the README reports its junctions with no sampling note.
   * - 15
     - Splitting the benches saved less time than the growth of the whole decks suggested (``make check-drift`` 100 to 110 s against 150 to 169 s, ``signoff run --only spec`` 170 to 172 s against 183 to 219 s, on two cores of a loaded host), because ``signoff`` already runs the corners and benches side by side, and most of the growth comes from the larger cells and not from the number of circuits.
     - low
     - None needed. The per-cell decks keep their cost in proportion to the cells, which the whole decks did not.
     - ``doc/balance.rst``, Per-cell decks.
   * - 16
     - Behind the library's edges OpenSTA puts every sink of both counters 2.2 to 4.7 ps above ngspice, more than on ramps. The spx cells' arcs came close to ngspice, and what is left is the kit's. The flow's copy of the kit Liberty gives the clock pin of sg13g2_dfrbpq_1 2.97 fF on a rising edge and 2.54 fF on a falling one without ranges, and the extracted flip-flop draws the same charge on both edges (3.32 fF times VDD at the typical corner). Each leaf drives eight of them.
     - medium
     - None in the project, because ``span tree`` must read the kit Liberty as the flow read it. Every sink stays a ``miss:tree_sta`` row with its figures.
     - ``doc/characterisation.rst``, Behind a real edge: with the clock pin at its measured charge, in a trial outside the committed files, the first tier's sinks lie within 0.31 ps of ngspice and the second tier's within 0.76 ps. ``make tree`` in CI holds the rows to the figures.
   * - 17
     - The typical corner's edges, which the slow Liberty also uses, are slower at the slow corner in their tails (98% of the swing at 1.50 and 1.26 of the 20% to 80% time, against 1.55 and 1.29), and the first tier's sinks were 0.71 to 0.76 ps off at the slow corner with the kit Liberty under ``PDK_ROOT``.
     - low
     - Not built, because the section Characterisation of "SPAN architecture" takes one pair of shapes for both corners. Edges of the slow corner for the slow Liberty, in a trial outside the committed files, brought those sinks to 0.22 to 0.26 ps.
     - ``doc/characterisation.rst``, Behind a real edge. The architecture must change first.
   * - 18
     - OpenSTA takes the input port of a netlist as driven by the library's edge, while the ``span tree`` deck and ``tests/cases/edge_shape.sp`` drive ``clk`` and spx_inv_1 with a straight ramp, so the first cell of a chain is not a comparison of like with like.
     - low
     - ``tests/cases/edge_shape.sp`` drives a third copy of spx_inv_1 with the library's 80 ps edges, and ``make libcheck`` compares spx_buf_2 behind it with OpenSTA on the same circuit (+4.94 ps in ngspice, +5.50 ps in OpenSTA on commit 6cd2860). The tree's clock stays an 80 ps ramp, as the section Routed block of "SPAN architecture" gives it.
     - ``tests/test_libcheck.py::test_pair_script_loads_the_nets_of_the_deck``, ``test_pair_report_is_read``, ``test_pair_arcs_in_either_order`` and ``test_garbled_pair_report_fails``.
