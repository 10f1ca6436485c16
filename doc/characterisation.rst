Characterisation
================

``make characterise`` writes the Liberty views ``lib/spx_typ_1p20V_25C.lib`` and ``lib/spx_slow_1p08V_125C.lib`` and the Verilog models ``verilog/NAME.v`` of every built cell. It first runs ``signoff extract signoff/spx.toml`` on the cells, so that the netlist simulated here is the one that ``signoff`` simulates in its logic and arcs checks, and then ``span characterise`` (``span/characterise.py``) and ``span verilog`` (``span/verilog.py``). ``make`` copies the Liberty into ``lib/`` and writes the Verilog into ``verilog/``; both are generated files and say so in their first lines.

Corners and units
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - VDD (V)
     - temperature (°C)
   * - typ_1p20V_25C
     - ``cornerMOSlv.lib mos_tt``
     - 1.20
     - 25
   * - slow_1p08V_125C
     - ``cornerMOSlv.lib mos_ss``
     - 1.08
     - 125

Units and thresholds are the kit's: ns, pF, pW, energies in pF·V² (pJ), delays from 50% of the input to 50% of the output, slews from 20% to 80% with ``slew_derate_from_library : 1``. The input is a straight ramp from rail to rail whose 20% to 80% time is the index slew, so the ramp lasts the slew divided by 0.6.

Each drive has a table template of its own, 8 by 8, and every delay, transition and power table of a cell uses the template of its drive at both corners. The kit's 7 by 7 index has no load point between 1 fF and 93.6 fF for drive 4 and no slew point between 18.6 ps and 96.6 ps, and a clock buffer in a tree works inside both gaps, where its tpLH − tpHL is not linear in either axis. The index is therefore dense where the cells work:

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - input slew (ns)
     - 0.01, 0.02, 0.04, 0.08, 0.16, 0.4, 1.0 and the kit's largest, 2.5074
   * - load (pF)
     - 0.001, then 0.25, 0.5, 1, 2, 4 and 8 times the standard load of the drive, then the kit's largest load of that drive (0.3 pF times the drive)

The standard loads are those of the benches (11.5, 22.7, 44.9, 89.8 and 174.2 fF for drives 1, 2, 4, 8 and 16), so spx_clkbuf_4 has loads of 1, 11.2, 22.5, 44.9, 89.8, 179.6, 359.2 and 1200 fF. ``max_capacitance`` is the last load of the index and ``max_transition`` the last slew, which are the kit's own limits for the cells of the same drive, so both lie inside every table. The templates are named ``delay_8x8_driveD`` and ``energy_8x8_driveD``.

Runs
----

Each cell has four jobs at each corner, and each job is one ngspice process in its own folder ``build/char/CELL/CORNER/JOB/`` with ``set num_threads=1`` in its ``.spiceinit``. The jobs go through a process pool whose size is ``-j`` (``make`` gives the machine's cores).

.. list-table::
   :header-rows: 1

   * - job
     - Liberty content
     - what is simulated
   * - rise, fall
     - ``cell_rise``, ``rise_transition``, ``rise_power``; ``cell_fall``, ``fall_transition``, ``fall_power``
     - one transient per table point inside one ngspice run: the ramp and the load capacitor are altered between transients. Each transient runs until the output is given about five time constants of a 40 kΩ/*d* output resistance past the ramp, with a step of at most 10 ps.
   * - capacitance
     - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - the input rises and falls at 0.0966 ns with the output loaded by the drive's standard load; the charge from the input source on each edge over VDD
   * - leakage
     - ``leakage_power`` with the input low and high, ``cell_leakage_power`` their mean
     - two operating points; the power of the supply and of the input source

The energy of an edge is the energy from VDD over the transient, less the leakage current at its end times its length, less the load's CV² on the output-rising edge only (finding 4 of the design review). The falling edge's energy is small and can be negative: the rising input pushes charge through the PMOS gate overlap into VDD.

A job fails, and the run stops with the cell, corner and job named, when the netlist is missing, ngspice exits with an error or prints an error or a failed measurement, a printed figure is not a finite number, a table point is missing, or the output does not start and end within 1% of the swing at the rails of its edge. The last keeps a table from being filled from the other edge's measurements. No figure is written as zero.

Verilog
-------

Each model is a ``not`` or ``buf`` primitive and a ``specify`` block with one path delay ``(A => Y) = (rise, fall)``. The delays are ``cell_rise`` and ``cell_fall`` of the committed typical Liberty at an 80 ps input slew into the drive's standard load, the fourth entry of each axis. The point is written in each model's header, and ``tests/test_characterise.py::test_specify_delays_are_the_stated_liberty_entries`` reads it back, checks that it is the fourth slew (0.08 ns) and the fourth load (the standard load), and compares both delays with those entries. A point that is not an entry of the table stops ``span verilog`` with the cell named.

Checks and hand calculations
----------------------------

``signoff run signoff/spx.toml`` simulates the cells again in its logic, liberty and arcs checks and compares the committed Liberty and Verilog with those rebuilt by ``make characterise``. In the run of the commit that added this page (its ``report.json``), every delay that the arcs check sampled agreed with its own ngspice run within 0.4% and every slew within 1.3%; pin capacitance, leakage and rise plus fall energy agreed within 0.3%.

``tests/test_characterise.py`` holds three hand calculations on the committed Liberty, each bounded tightly enough to catch a factor of two:

- the input capacitance of spx_inv_1 lies between 0.6 and 1.2 times Cox·W·L of its two gates, with Cox from the kit's ``toxo`` (4.0 fF against 3.2 fF in the typical Liberty);
- rise plus fall power at the largest load lies between 0 and 10% of that load's CV² at every slew, for every cell at both corners;
- at the slow corner, the largest load and the fastest slew, each delay of spx_inv_1 lies between 0.8 and 1.25 times C·(VDD/2)/Idsat, where Idsat is the current that ngspice gives for the same device at |VGS| = |VDS| = VDD (in the Liberty of commit 68d7a96, at ΔW = +0.03 um and a 10 ps slew, 0.99 ns from the formula against 1.07 ns in the table for the fall, and 1.23 ns against 1.35 ns for the rise).

Between the table points
------------------------

A timer interpolates a table bilinearly between its entries, and the rise/fall mismatch that the clock buffers are balanced for is a few picoseconds, so the interpolated mismatch is checked where the cells work. ``make libcheck`` (``span/libcheck.py``) runs in CI after ``make check``, on every built cell at both corners. For each cell it takes the geometric midpoints of neighbouring index entries from 10 to 80 ps and from a quarter to four times the standard load:

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - input slew (ps)
     - 14.14, 28.28 and 56.57
   * - load
     - 0.354, 0.707, 1.414 and 2.828 times the standard load (15.9, 31.7, 63.5 and 127.0 fF for spx_clkbuf_4)

OpenSTA reads the committed Liberty of the corner and a netlist with one instance of each cell, and ``report_dcalc`` gives tpLH and tpHL of each point after ``set_input_transition`` on the input and ``set_load`` on the output, so the interpolation is the timer's own. ngspice runs the extracted netlist at the same straight ramp into the same capacitor, one run for each cell, corner and output edge, with the arc deck of the characterisation. The error of a point is the timer's tpLH − tpHL less ngspice's. It must stay within 0.5 ps for a clock buffer and 1 ps for the other cells, and a point past its limit fails CI. The check refuses a point outside a cell's delay tables, where a timer would extrapolate. It reads every line of the timer's report and fails on a line it does not know, on a table whose first axis is not the input slew and second not the load, on an axis value that is not the point's own or not between two entries, and on a scaled table. Each point is written to ``build/libcheck/report.csv``, and the worst of each cell and corner is printed with its sign.

Two points are simulated again by a deck of their own, ``tests/cases/libcheck_point.sp``, which ``signoff sim signoff/spx.toml libcheck_point`` runs with signoff's models and extraction: spx_clkbuf_4 at 28.28 ps into 31.75 fF and spx_inv_1 at 56.57 ps into 8.13 fF, whose mismatch has the other sign. The ngspice figures of both must agree within 0.05 ps. In ``make libcheck`` on commit 80b9d71 they agreed within 0.008 ps (−3.690 against −3.693 ps and +6.600 against +6.593 ps at the typical corner).

``tests/test_libcheck.py`` covers the check. On a Liberty whose tables are linear in slew and load, a table entry is read exactly and a midpoint within 0.01 ps. On the committed Liberty, OpenSTA's tpLH − tpHL at each midpoint of spx_clkbuf_4 and spx_inv_1 agrees within 0.002 ps with a bilinear interpolation of ``cell_rise`` and ``cell_fall`` in the test. Tables whose slew and load indexes are swapped fail by more than 4 ps, and a template whose variables are swapped fails on its axes. Points outside the table on either axis and at either end are refused. An unknown line, a garbled delay, a missing delay, a scaled table, a changed axis value and a cut or empty report each fail. The worst point is taken from unequal errors in both orders and of both signs, a point 1 fs inside its limit passes and one 1 fs past it fails, and a missing netlist, Liberty file, second-deck log or figure fails.

The kit's index failed the check, and the dense one passes it. The table gives the largest error of each cell and corner over the points at 28.28 and 56.57 ps (the 14.14 ps points lie below the kit's first slew of 18.6 ps, where the check refuses them) for the Liberty of commit 00d1dab, which has the kit's index, and over all twelve points for the dense index of commit 68d7a96. Both were run on the extracted netlists of commit 861f8b1, whose cells are those of 00d1dab. The kit's index, by ``python -m span.libcheck --lib DIR --slews 0.028284,0.056569`` with the older files in DIR, put 12 of the 16 points of spx_clkbuf_4 past 0.5 ps. The dense index, by ``make libcheck`` on commit 80b9d71, took 16 s on eight cores. Every largest error lies at 56.57 ps, between the 40 and 80 ps entries.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - kit's index (ps)
     - dense index (ps)
     - limit (ps)
   * - spx_clkbuf_4
     - typical
     - +1.26
     - +0.11
     - 0.5
   * - spx_clkbuf_4
     - slow
     - +1.52
     - +0.12
     - 0.5
   * - spx_inv_1
     - typical
     - +0.68
     - +0.31
     - 1
   * - spx_inv_1
     - slow
     - +0.70
     - +0.21
     - 1
   * - spx_inv_4
     - typical
     - +0.64
     - +0.34
     - 1
   * - spx_inv_4
     - slow
     - +0.62
     - +0.26
     - 1
   * - spx_buf_2
     - typical
     - +0.99
     - +0.15
     - 1
   * - spx_buf_2
     - slow
     - +0.80
     - +0.09
     - 1

The check drives each cell with a straight ramp, as the characterisation does. In a routed clock network each cell is driven by its neighbour's edge through a net, and there OpenSTA's tpLH − tpHL of single cells differs from ngspice by up to 3.6 ps, in the chain of the counter as well as in its tree (``doc/clock_tree.rst``, whose tables give each cell's figure from both). The shape of the driving edge accounts for such a difference. ``tests/cases/edge_shape.sp`` drives spx_buf_2 from spx_inv_1 and, beside it, from straight ramps with the 20% to 80% slews of spx_inv_1's edge (34.1 ps rising and 27.7 ps falling), into the same load. ``signoff sim signoff/spx.toml edge_shape --corner typ_1p20V_25C`` on the cells of commit b816242 gave tpLH − tpHL = +4.98 ps behind the cell and +2.79 ps behind the ramps. A table indexed by slew cannot hold that difference, so the tree's figure is taken from ngspice.

Cost
----

``make bench-characterise`` runs the jobs one at a time and prints the seconds of ngspice and the peak resident memory of each cell and corner. Run on an idle 8-core machine on commit 861f8b1:

.. list-table::
   :header-rows: 1

   * - cell
     - typical (s)
     - slow (s)
     - peak memory (MiB)
   * - spx_inv_1
     - 9.4
     - 9.9
     - 26
   * - spx_inv_4
     - 32.4
     - 40.2
     - 39
   * - spx_buf_2
     - 32.9
     - 27.1
     - 35
   * - spx_clkbuf_4
     - 46.2
     - 44.2
     - 50
   * - spx_inv_2
     - 17.4
     - 17.4
     - 29
   * - spx_inv_8
     - 56.7
     - 49.4
     - 59
   * - spx_inv_16
     - 91.1
     - 97.8
     - 99

The rows of spx_inv_2, spx_inv_8 and spx_inv_16 come from the same jobs run one at a time on commit 03f5c60 (``span characterise -j 1`` on the three cells, pinned to one core of the 8-core machine while a two-core CI run used two others). The time of an inverter grows with its fingers, since each finger is a device of its own in the extracted netlist: spx_inv_16 has 32. The four central cells take 242 s of ngspice in all, against 77 s on the kit's index (the run of 2026-12-19 on the same kind of machine), and spx_clkbuf_4 takes 44 to 46 s a corner against 14 to 15 s. The table has 64 points in place of 49, and three of its slews are fast. The time step is at most 1/40 of the input ramp and at least 1 ps, so the 10 and 20 ps rows run at 1 ps and the 40 ps row at 1.7 ps over the whole transient, which lasts 13 ns at the 1.2 pF load of drive 4. The kit's index had one such row. In a trial outside the committed files, a step that also grew with the length of the transient (a 2000th of it) took 40% less time on spx_clkbuf_4. Against a run with a quarter of the step and reltol 1e-5, at the 10, 20 and 40 ps slews and the three largest loads, the kept step was within 0.03 ps and the longer one up to 0.51 ps off at 1.2 pF, so the step was kept.
