Design review findings
======================

Two design reviews of the SPAN architecture came before the first cells were drawn. The first reported nine findings, each with a failing case, and the architecture was corrected for all of them. The second reported four cases found by reading the architecture and the specification, with nothing simulated. The tables below give each finding, its severity, the fix and the test or run that covers it. Where nothing covers a finding yet, the table says so and the open item is named.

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
     - ``tests/test_grid.py`` checks every term of both anchors against the rule values. The kit's DRC in ``signoff run`` passes on spx_inv_1 and spx_inv_4. The anchor fault (an anchor 10 nm short must fail DRC) is not planted yet (``library:fault`` rows of ``signoff/pending``).
   * - 2
     - A 0.31 um side strip left an NWell leg narrower than NW.a for a small positive shift.
     - high
     - The strip is NW.a less the 0.24 um overhang (0.38 um).
     - ``tests/test_grid.py`` checks the strip width. The kit's DRC and the abutment check passed on both cells at ΔW of -0.44, -0.13, -0.12, +0.22 and +0.23 um in a probe run with a second configuration. That configuration is not committed yet, so CI does not repeat it.
   * - 3
     - Per-edge energy drawn from VDD made the ED product ignore the falling edge.
     - high
     - The energy of an edge is the energy from VDD less the change of the ½CV² stored on the load.
     - Not covered. The balance sweep is not built (``library:study:balance_search``).
   * - 4
     - Liberty fall power subtracted a CV² that VDD never supplied.
     - high
     - CV² is subtracted on the output-rising edge only.
     - Not covered. Characterisation is not built (``spx:liberty``, ``spx:arcs``).
   * - 5
     - CI would have overrun 60 minutes on two cores.
     - high
     - CI searches and brute-forces a fixed subset of cells, the benches load each stage with a capacitor, and every ngspice run has ``set num_threads=1``. CI prints the time of each stage.
     - ``.ci/run`` prints the time of each stage. The sweep and characterisation stages do not exist yet, so the budget is not measured.
   * - 6
     - The ΔW sign fault could not fail LVS, because the CDL took its widths from the grid code.
     - medium
     - ``span/cdl.py`` computes each width from the template netlist and ``cells/deltaw.toml`` alone. The layout takes its finger widths from ``grid.finger_width``.
     - ``tests/test_cells.py`` moves ΔW by ±0.10 um and checks that the gates in the GDS and the widths in the CDL move the same way. The planted sign fault is not in place yet (``library:fault:deltaw_sign_flipped``).
   * - 7
     - One added site did not clear the side strips near the ends of the ΔW range.
     - medium
     - The outer Activ keeps NW.c, NW.d, pSD.c, pSD.d, pSD.i and pSD.j from the strip corner, measured as a Euclidean distance, and the cell width is rounded up to whole sites.
     - ``tests/test_grid.py`` checks the setback at both window edges and both range ends. The probe run of finding 2 passed DRC and LVS at the range ends (2.40 um for spx_inv_1 and 3.84 um for spx_inv_4, two sites more). At +0.82 um the abutment check reported NBL.b between spx_inv_4 and sg13g2_dfrbpq_1, which is not resolved.
   * - 8
     - Search and brute force could disagree on a flat ED minimum.
     - medium
     - Both share the bench, settings, score and selection rule, and points within the tolerance are tied.
     - Not covered. The sweep is not built (``library:study:brute_force_sweep``).
   * - 9
     - Committed sweep results would go stale together after a generator change.
     - medium
     - ``cells/deltaw.toml`` and the sweep report carry a digest of the generator, rule table, library file and cell sources.
     - Not covered. The sweep and its digest are not built (``library:study:balance_search``).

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
   * - 1
     - Scoring inverters and plain buffers by the ED product alone picks a P/N ratio near the square root of the mobility ratio, which leaves tpLH about 1.6 times tpHL, and no binding row catches it.
     - high
     - Every cell is scored by its worst-corner edge mismatch. The ED product only chooses among points within the mismatch tolerance (``doc/balance.rst``).
     - Not built yet. Listed as ``miss:balance_score_inverters``.
   * - 2
     - A duty-cycle distortion reported with its sign passes a ``max`` row at any negative value.
     - high
     - The chain bench reports the magnitude of output duty minus input duty at each corner, before any maximum is taken, and its test uses both signs.
     - Not built yet. Listed as ``miss:dcd_magnitude``.
   * - 3
     - A clock buffer can be balanced at the standard load by cancellation between its two stages and still be unbalanced at other loads.
     - medium
     - Clock buffers are scored on their worst mismatch at 0.5, 1 and 2 times the standard load, and those figures are reported. The locked row stays at the standard load.
     - Not built yet. Listed as ``miss:clkbuf_load_range``.
   * - 4
     - The LEF had no antenna data, so a router could not protect the gates of the cells.
     - medium
     - Each input pin carries ``ANTENNAGATEAREA`` and each output pin ``ANTENNADIFFAREA``, both from the drawn geometry.
     - ``tests/test_cells.py`` compares both figures of spx_inv_1 with the areas worked out from the finger widths (0.2418 and 0.6324 um²).
