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

Units and thresholds are the kit's: ns, pF, pW, energies in pF·V² (pJ), delays from 50% of the input to 50% of the output, slews from 20% to 80% with ``slew_derate_from_library : 1``.

Input edges
-----------

Every input is driven by the library's own edges, not by a straight ramp, because no cell in a routed block sees a ramp. A receiver behind a ramp of the same 20% to 80% time as a real driver's edge is off by several picoseconds in tpLH − tpHL, which is more than the balance that the library sells. The rising and falling edges differ: a rising output edge has the longer tail, so a single shape with the falling edge as its mirror would be wrong for one of them.

``span edges`` (``make edges``, ``span/edges.py``) takes both edges from one ngspice run of the extracted spx_clkbuf_4 at the typical corner, driven by a copy of itself that carries the standard load and driving its standard load of 44.9 fF, with an 80 ps clock at the driver's input. Each edge of the second period is normalised to its own 50% point and 20% to 80% time. Below 50% a share is taken at its last crossing before the 50% point, so the kick that the input couples onto the output before the edge is left out, and the first point (share 0) is where the output last leaves its rail. Above 50% a share is taken at its first crossing. The last point (share 1) is placed where the edge reaches 99.9% of the swing, because the tail only nears the rail. The shapes are written to ``lib/spx_edges.toml``, a generated file that says so. In the run that wrote it, the rising edge took 52.77 ps and the falling edge 48.82 ps from 20% to 80%.

.. list-table:: time from the 50% point, in 20% to 80% times
   :header-rows: 1

   * - share of the swing
     - rising edge
     - falling edge
   * - 0
     - -0.861
     - -0.916
   * - 0.01
     - -0.820
     - -0.877
   * - 0.02
     - -0.786
     - -0.844
   * - 0.05
     - -0.707
     - -0.762
   * - 0.1
     - -0.606
     - -0.653
   * - 0.15
     - -0.521
     - -0.560
   * - 0.2
     - -0.444
     - -0.474
   * - 0.3
     - -0.296
     - -0.313
   * - 0.4
     - -0.150
     - -0.157
   * - 0.5
     - +0.000
     - +0.000
   * - 0.6
     - +0.160
     - +0.161
   * - 0.7
     - +0.339
     - +0.332
   * - 0.8
     - +0.556
     - +0.526
   * - 0.85
     - +0.696
     - +0.642
   * - 0.9
     - +0.880
     - +0.788
   * - 0.95
     - +1.177
     - +1.012
   * - 0.98
     - +1.554
     - +1.288
   * - 0.99
     - +1.834
     - +1.492
   * - 0.995
     - +2.112
     - +1.695
   * - 1
     - +2.756
     - +2.168

A falling edge is described by the share of its swing, so 0.2 is 80% of VDD. The rising edge reaches 98% of its swing 1.55 of its 20% to 80% times after its 50% point, the falling edge 1.29.

For a table row of slew *s*, an edge starts 10 ps into the transient and each point lies at its normalised time less the first point's, times *s*. ``make characterise`` first runs ``span edges --check lib/spx_edges.toml``, which measures the edges of the current build again and stops when any point differs from the committed one by more than 0.002 of a slew. The shapes are therefore those of the committed spx_clkbuf_4, and a change of that cell stops characterisation until ``make edges`` has written them again.

``tests/cases/edge_source.sp`` measures the same circuit again, written apart from ``span edges`` and run by ``signoff sim signoff/spx.toml edge_source`` with signoff's extraction, and prints the time at which each edge passes 5%, 20%, 80%, 95% and 98% of its swing, from its 50% point in units of its 20% to 80% time. ``make libcheck`` compares those ten figures with the committed shapes and fails beyond 0.01 of a slew. On commit 6cd2860's cells they agreed to the printed digits (1.5539 and 1.2882 at 98%, for example), and the 20% to 80% times were 52.77 and 48.83 ps.

Each Liberty file declares the edges, so that a timer, another characteriser and the arcs check of ``signoff`` use the same ones. A ``lu_table_template`` named ``driver_waveform_8x20`` has ``input_net_transition`` and ``normalized_voltage`` as its variables. Two ``normalized_driver_waveform`` groups, ``spx_clkbuf_4_rise`` and ``spx_clkbuf_4_fall``, hold a row of times in ns at every index slew, because a reader may take the row nearest its slew without interpolating between rows. Every input pin names them in ``driver_waveform_rise`` and ``driver_waveform_fall``. OpenSTA and Yosys read the files without a warning.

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
     - one transient per table point inside one ngspice run: the input edge and the load capacitor are altered between transients. The input is the rising edge of the library where it rises and the falling edge where it falls. Each transient runs until the output is given about five time constants of a 40 kΩ/*d* output resistance past the end of the input edge, with a step of at most 1/40 of a straight ramp of the same slew (slew/0.6) and at most 10 ps.
   * - capacitance
     - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - the input rises and falls with the library's edges at a slew of 0.0966 ns, the kit's own, with the output loaded by the drive's standard load; the charge from the input source on each edge over VDD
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

The arcs check drives each input with the driver waveform that the Liberty names for that edge. In the decks that ``signoff run signoff/spx.toml -D tier=central --only logic,liberty,arcs,rebuilt`` wrote on commit 6cd2860 (``models/spx_inv_1/typ_1p20V_25C/arcs1-0.sp`` of its folder), a falling input passes 99%, 98%, 95% and on down to 0.5% of VDD at the times of the falling shape stretched to the check's slew, and a rising input follows the rising shape. All 72 arcs items of the four central cells passed in that run.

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

OpenSTA reads the committed Liberty of the corner and a netlist with one instance of each cell, and ``report_dcalc`` gives tpLH and tpHL of each point after ``set_input_transition`` on the input and ``set_load`` on the output, so the interpolation is the timer's own. ngspice runs the extracted netlist behind the same edge into the same capacitor, one run for each cell, corner and output edge, with the arc deck of the characterisation. The edges are the driver waveforms that each Liberty file declares. The check reads them from both files and stops unless they hold the committed shapes at every index slew and every input pin names them, so the timer's tables and the check's runs share one edge. The error of a point is the timer's tpLH − tpHL less ngspice's. It must stay within 0.5 ps for a clock buffer and 1 ps for the other cells, and a point past its limit fails CI. The check refuses a point outside a cell's delay tables, where a timer would extrapolate. It reads every line of the timer's report and fails on a line it does not know, on a table whose first axis is not the input slew and second not the load, on an axis value that is not the point's own or not between two entries, and on a scaled table. Each point is written to ``build/libcheck/report.csv``, and the worst of each cell and corner is printed with its sign.

Two points are simulated again by a deck of their own, ``tests/cases/libcheck_point.sp``, which ``signoff sim signoff/spx.toml libcheck_point`` runs with signoff's models and extraction: spx_clkbuf_4 at 28.28 ps into 31.75 fF and spx_inv_1 at 56.57 ps into 8.13 fF, whose mismatch has the other sign. The deck writes each source as a B source whose ``pwl()`` holds the committed edge in normalised time, stretched by the slew in the expression, so it shares the shapes with the characterisation but not the code that places them. The ngspice figures of both must agree within 0.05 ps. In ``make libcheck`` on commit 6cd2860 they agreed within 0.012 ps (−1.827 against −1.815 ps and +5.706 against +5.704 ps at the typical corner, −2.105 against −2.095 ps and +6.753 against +6.751 ps at the slow corner).

``tests/test_libcheck.py`` covers the check. On a Liberty whose tables are linear in slew and load, a table entry is read exactly and a midpoint within 0.01 ps. On the committed Liberty, OpenSTA's tpLH − tpHL at each midpoint of spx_clkbuf_4 and spx_inv_1 agrees within 0.002 ps with a bilinear interpolation of ``cell_rise`` and ``cell_fall`` in the test. Tables whose slew and load indexes are swapped fail by more than 4 ps, and a template whose variables are swapped fails on its axes. Points outside the table on either axis and at either end are refused. An unknown line, a garbled delay, a missing delay, a scaled table, a changed axis value and a cut or empty report each fail. The worst point is taken from unequal errors in both orders and of both signs, a point 1 fs inside its limit passes and one 1 fs past it fails, and a missing netlist, Liberty file, second-deck log or figure fails.

The kit's index failed the check, and the dense one passes it, on ramps and behind the library's edges. The table gives the largest error of each cell and corner over the points at 28.28 and 56.57 ps (the 14.14 ps points lie below the kit's first slew of 18.6 ps, where the check refuses them) for the Liberty of commit 00d1dab, which has the kit's index, and over all twelve points for the dense index of commit 68d7a96 on ramps and of commit 6cd2860 behind the library's edges. Both were run on the extracted netlists of commit 861f8b1, whose cells are those of 00d1dab. The kit's index, by ``python -m span.libcheck --lib DIR --slews 0.028284,0.056569`` with the older files in DIR, put 12 of the 16 points of spx_clkbuf_4 past 0.5 ps. The dense index on ramps, by ``make libcheck`` on commit 80b9d71, took 16 s on eight cores, and every largest error lies at 56.57 ps, between the 40 and 80 ps entries. Behind the library's edges, ``make libcheck`` on commit 6cd2860 took 50 s on six cores with both of its ``signoff sim`` runs. The largest errors of the inverters still lie at 56.57 ps and grew to 0.42 to 0.47 ps, and those of spx_buf_2 and spx_clkbuf_4 fell to 0.11 ps or less. spx_inv_2, spx_inv_8 and spx_inv_16 reach 0.44 to 0.48 ps in the same run.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - kit's index, ramps (ps)
     - dense index, ramps (ps)
     - dense index, library's edges (ps)
     - limit (ps)
   * - spx_clkbuf_4
     - typical
     - +1.26
     - +0.11
     - +0.07
     - 0.5
   * - spx_clkbuf_4
     - slow
     - +1.52
     - +0.12
     - +0.11
     - 0.5
   * - spx_inv_1
     - typical
     - +0.68
     - +0.31
     - +0.46
     - 1
   * - spx_inv_1
     - slow
     - +0.70
     - +0.21
     - +0.42
     - 1
   * - spx_inv_4
     - typical
     - +0.64
     - +0.34
     - +0.47
     - 1
   * - spx_inv_4
     - slow
     - +0.62
     - +0.26
     - +0.44
     - 1
   * - spx_buf_2
     - typical
     - +0.99
     - +0.15
     - +0.05
     - 1
   * - spx_buf_2
     - slow
     - +0.80
     - +0.09
     - -0.07
     - 1

Behind a real edge
------------------

In a routed clock network each cell is driven by its neighbour's edge through a net. ``tests/cases/edge_shape.sp`` drives spx_buf_2 from spx_inv_1 and, beside it, from straight ramps with the 20% to 80% slews of spx_inv_1's edge (34.1 ps rising and 27.7 ps falling), into the same load. ``signoff sim signoff/spx.toml edge_shape --corner typ_1p20V_25C`` gave tpLH − tpHL = +4.98 ps behind the cell and +2.79 ps behind the ramps, on the cells of commit b816242 and again on those of commit 6cd2860. A table characterised on ramps holds the second figure, and OpenSTA on the Liberty of commit ee18991 gives +2.86 ps for the pair.

A third circuit of the deck drives spx_inv_1 with the library's 80 ps edges, as a timer takes the input port of a netlist, and ``make libcheck`` gives OpenSTA the same circuit (``tests/cases/edge_shape.v``, with the deck's capacitors as ``set_load``) and prints both figures. On commit 6cd2860 ngspice gives +4.94 ps and OpenSTA +5.50 ps, 0.56 ps apart. spx_inv_1's edge has 20% to 80% times of 36.6 and 30.8 ps (rising and falling) in ngspice and 38.5 and 32.4 ps in the timer.

The counter of each tier was routed by ``make route`` on commit 6cd2860, and ngspice gave the same figure at every sink and cell as on the routing of commit ee18991, so the new Liberty did not change the routing. ``span tree`` on commit 39efa6c simulated both counters with the committed Liberty (``make tree-figures``) and again with the Liberty of commit ee18991, characterised on ramps, in ``lib/``. Both runs give OpenSTA the kit Liberty that the flow read. Only OpenSTA's figures differ between them.

Each cell's own tpLH − tpHL, from its input pin to its output pin, shows where the error lies. The columns give ngspice, OpenSTA on the Liberty characterised on ramps and OpenSTA on the Liberty characterised behind the library's edges.

.. list-table:: spx-central: tpLH − tpHL of each cell and the sinks' distortion (ps)
   :header-rows: 1

   * - cell
     - instance
     - ngspice, typical
     - ramps, typical
     - edges, typical
     - ngspice, slow
     - ramps, slow
     - edges, slow
   * - spx_inv_1
     - chain_0
     - +3.55
     - +3.94
     - +3.35
     - +4.57
     - +4.83
     - +3.85
   * - spx_buf_2
     - chain_1
     - +4.36
     - +2.45
     - +4.76
     - +8.64
     - +5.06
     - +8.31
   * - spx_clkbuf_4
     - chain_2
     - -2.34
     - -3.73
     - -2.10
     - -1.27
     - -3.43
     - -0.97
   * - spx_inv_4
     - chain_3
     - +2.03
     - +3.16
     - +2.56
     - +2.89
     - +4.39
     - +3.39
   * - spx_clkbuf_4
     - clkbuf_0_clk_out
     - -0.27
     - -1.95
     - -0.45
     - +1.88
     - -0.75
     - +1.48
   * - spx_clkbuf_4
     - clkbuf_1_0__f_clk_out
     - -2.21
     - -1.48
     - +0.11
     - -2.04
     - -0.78
     - +1.86
   * - spx_clkbuf_4
     - clkbuf_1_1__f_clk_out
     - -2.21
     - -1.51
     - +0.07
     - -2.05
     - -0.83
     - +1.81
   * - sinks
     - 16 flip-flops
     - -2.49
     - -3.38 to -3.26
     - -0.29 to -0.17
     - -0.18 to -0.17
     - -1.48 to -1.38
     - +3.39 to +3.49
   * - chain's part
     - clk to the root's input
     - -3.54
     - +0.50
     - -3.45
     - -9.05
     - -2.07
     - -7.80

.. list-table:: spx-all: tpLH − tpHL of each cell and the sinks' distortion (ps)
   :header-rows: 1

   * - cell
     - instance
     - ngspice, typical
     - ramps, typical
     - edges, typical
     - ngspice, slow
     - ramps, slow
     - edges, slow
   * - spx_inv_1
     - chain_0
     - +3.36
     - +4.19
     - +3.58
     - +4.32
     - +5.09
     - +4.07
   * - spx_inv_1
     - chain_1
     - -0.12
     - +0.97
     - +0.74
     - -0.48
     - +1.70
     - +0.93
   * - spx_buf_2
     - chain_2
     - +3.65
     - +1.69
     - +3.25
     - +7.94
     - +5.20
     - +7.19
   * - spx_inv_2
     - chain_3
     - +1.70
     - +2.91
     - +2.32
     - +2.52
     - +4.11
     - +3.09
   * - spx_clkbuf_4
     - chain_4
     - -0.32
     - -1.96
     - -0.51
     - +1.91
     - -0.76
     - +1.41
   * - spx_inv_4
     - chain_5
     - +2.88
     - +5.63
     - +4.54
     - +3.84
     - +7.42
     - +5.64
   * - spx_inv_8
     - chain_6
     - -1.16
     - +1.53
     - +0.75
     - -2.01
     - +1.83
     - +0.30
   * - spx_inv_16
     - chain_7
     - -0.75
     - -0.56
     - -0.15
     - -0.89
     - -1.33
     - -0.10
   * - spx_clkbuf_4
     - clkbuf_0_clk_out
     - -2.89
     - -3.70
     - -2.47
     - -2.00
     - -3.13
     - -1.41
   * - spx_clkbuf_4
     - clkbuf_1_0__f_clk_out
     - -2.23
     - -1.40
     - +0.18
     - -2.12
     - -0.77
     - +1.86
   * - spx_clkbuf_4
     - clkbuf_1_1__f_clk_out
     - -2.22
     - -1.41
     - +0.17
     - -2.13
     - -0.79
     - +1.84
   * - sinks
     - 16 flip-flops
     - -5.13 to -5.11
     - -5.06 to -4.95
     - -2.25 to -2.15
     - -4.14 to -4.12
     - -3.86 to -3.77
     - +0.50 to +0.58
   * - chain's part
     - clk to the root's input
     - +2.05
     - +1.06
     - +2.24
     - +3.65
     - +2.70
     - +4.79

The library's edges bring the spx cells that drive spx cells close to ngspice. Leaving out the first cell of each chain, which the deck drives with an 80 ps ramp and the timer with the library's edge, and the leaves, which drive flip-flops, 18 of the 24 cell figures of both tiers and corners lie within 0.8 ps of ngspice, against 2 on ramps, and the median error fell from 1.91 to 0.57 ps. The largest that remain are spx_inv_4 and spx_inv_8 in the second tier's chain, which each drive an inverter of twice their size and are 1.6 to 2.3 ps too high in the timer.

The leaves are 2.3 to 2.4 ps too high at the typical corner and 3.9 to 4.0 ps at the slow corner behind the library's edges, and 0.7 to 1.4 ps on ramps. Each leaf drives eight flip-flops, and the flow's copy of the kit Liberty gives the clock pin of sg13g2_dfrbpq_1 2.97 fF for a rising edge and 2.54 fF for a falling one at the typical corner, without ranges. The copy under ``PDK_ROOT`` gives ranges whose upper ends (3.17 and 3.07 fF), which a late arrival takes, lie 0.10 fF apart. The extracted flip-flop that the deck simulates draws the same charge on both edges, 3.32 fF times VDD at the typical corner and 3.20 fF at the slow corner (a straight 50 ps ramp from rail to rail on the clock pin with the data input low and the reset inactive, in a deck outside the committed files). The sinks' distortion follows that choice:

.. list-table:: OpenSTA less ngspice at the sinks (ps)
   :header-rows: 1

   * - tier
     - corner
     - ramps, flow's kit Liberty
     - edges, flow's kit Liberty
     - ramps, kit Liberty under PDK_ROOT
     - edges, kit Liberty under PDK_ROOT
     - edges, flip-flop clock pin at its charge
   * - central
     - typical
     - −0.89 to −0.77
     - +2.20 to +2.31
     - −2.67 to −2.62
     - +0.42 to +0.46
     - −0.06 to −0.04
   * - central
     - slow
     - −1.31 to −1.21
     - +3.56 to +3.67
     - −4.16 to −4.12
     - +0.71 to +0.76
     - −0.31 to −0.28
   * - all
     - typical
     - +0.07 to +0.16
     - +2.87 to +2.97
     - −1.72 to −1.69
     - +1.09 to +1.11
     - +0.61 to +0.62
   * - all
     - slow
     - +0.26 to +0.36
     - +4.62 to +4.72
     - −2.58 to −2.55
     - +1.77 to +1.80
     - +0.75 to +0.76

The first two columns are ``span tree`` on commit 39efa6c as above. The next two are ``make route tree-figures`` on commit ee18991 and on the tree of commit 6cd2860, whose ``span tree`` read the kit Liberty under ``PDK_ROOT``. The last is a trial outside the committed files, ``span tree`` on commit 39efa6c with a copy of the flow's kit Liberty whose sg13g2_dfrbpq_1 clock pin has the charge figure above for both edges and no range. On ramps, the spx cells' own errors, negative for the cells driven by buffers, cancelled the leaves' positive error in the second tier. Behind the library's edges the spx cells carry little error, so the sinks show the kit's clock pin capacitance. With that pin at its measured charge the first tier's sinks lie within 0.31 ps of ngspice at both corners and the second tier's within 0.76 ps, what is left of spx_inv_4 and spx_inv_8. ``span tree`` reads the kit Liberty as the flow read it, so every sink of both tiers is a ``miss:tree_sta`` row of ``signoff/pending`` with the figures of commit 39efa6c.

The slow corner's edges differ a little from the typical shapes that the slow Liberty also uses. In a trial outside the committed files, ``span edges`` was run at the slow corner (82.1 and 79.7 ps from 20% to 80%, 98% of the swing at 1.50 and 1.26 of those times past the 50% point, against 1.55 and 1.29 at the typical corner), the seven cells were characterised at the slow corner behind those edges, and OpenSTA was run again, with the kit Liberty under ``PDK_ROOT``, on both counters of commit 6cd2860. The first tier's sinks moved from +0.71 to +0.76 ps to +0.22 to +0.26 ps, and the second tier's from +1.77 to +1.80 ps to +1.34 to +1.37 ps. The section Characterisation of "SPAN architecture" takes one pair of shapes, from the typical corner, for both corners, so the committed Liberty keeps them.

A table indexed by slew and load carries neither the Miller charge of a large receiver nor each net's resistance, and the kit's clock pin capacitance is the kit's, so the tree's figure is still taken from ngspice.

Cost
----

``make bench-characterise`` runs the jobs one at a time and prints the seconds of ngspice and the peak resident memory of each cell and corner. It was run on commit ee18991, whose inputs are straight ramps, and on commit 6cd2860, behind the library's edges, at the same time, each pinned to one core of an 8-core machine that was running other work on four more:

.. list-table::
   :header-rows: 1

   * - cell
     - ramps, typical (s)
     - ramps, slow (s)
     - edges, typical (s)
     - edges, slow (s)
     - peak memory (MiB)
   * - spx_inv_1
     - 15.2
     - 15.9
     - 13.8
     - 16.1
     - 27
   * - spx_inv_4
     - 39.8
     - 39.4
     - 44.4
     - 37.1
     - 41
   * - spx_buf_2
     - 30.0
     - 31.4
     - 34.6
     - 32.4
     - 36
   * - spx_clkbuf_4
     - 55.8
     - 54.9
     - 61.7
     - 66.0
     - 52
   * - spx_inv_2
     - 21.0
     - 23.1
     - 23.7
     - 21.0
     - 30
   * - spx_inv_8
     - 76.5
     - 69.4
     - 69.0
     - 78.9
     - 62
   * - spx_inv_16
     - 137.7
     - 139.8
     - 149.0
     - 166.9
     - 105

The library's edges cost 815 s of ngspice against 750 s on ramps, 8.6% more. A shaped edge lasts longer than a ramp of the same slew (3.6 and 3.1 of its 20% to 80% times for the rising and falling edges, against 1.67), so each transient runs longer.

The time of an inverter grows with its fingers, since each finger is a device of its own in the extracted netlist: spx_inv_16 has 32. On an idle machine (commit 861f8b1, on ramps) the four central cells took 242 s of ngspice in all, against 77 s on the kit's index, and spx_clkbuf_4 44 to 46 s a corner against 14 to 15 s. The table has 64 points in place of 49, and three of its slews are fast. The time step is at most 1/40 of the input ramp and at least 1 ps, so the 10 and 20 ps rows run at 1 ps and the 40 ps row at 1.7 ps over the whole transient, which lasts 13 ns at the 1.2 pF load of drive 4. The kit's index had one such row. In a trial outside the committed files, a step that also grew with the length of the transient (a 2000th of it) took 40% less time on spx_clkbuf_4. Against a run with a quarter of the step and reltol 1e-5, at the 10, 20 and 40 ps slews and the three largest loads, the kept step was within 0.03 ps and the longer one up to 0.51 ps off at 1.2 pF, so the step was kept.
