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

Tables are 7 by 7. The slew index is the kit's (0.0186 to 2.5074 ns). The load index of a cell of drive *d* is 0.001 pF followed by *d* times the kit's loads of drive 1 (0.0234 to 0.3 pF), so spx_clkbuf_4 reaches 1.2 pF. ``max_capacitance`` is the last load of the index and ``max_transition`` the last slew.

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

Each model is a ``not`` or ``buf`` primitive and a ``specify`` block with one path delay ``(A => Y) = (rise, fall)``. The delays are ``cell_rise`` and ``cell_fall`` of the committed typical Liberty at the second slew of the index (0.0966 ns) and the fourth load of the cell's own index (0.0648 pF times its drive). The point is written in each model's header, and ``tests/test_characterise.py::test_specify_delays_are_the_stated_liberty_entries`` reads it back and compares both delays with those entries.

Checks and hand calculations
----------------------------

``signoff run signoff/spx.toml`` simulates the cells again in its logic, liberty and arcs checks and compares the committed Liberty and Verilog with those rebuilt by ``make characterise``. In the run of the commit that added this page (its ``report.json``), every delay that the arcs check sampled agreed with its own ngspice run within 0.4% and every slew within 1.3%; pin capacitance, leakage and rise plus fall energy agreed within 0.3%.

``tests/test_characterise.py`` holds three hand calculations on the committed Liberty, each bounded tightly enough to catch a factor of two:

- the input capacitance of spx_inv_1 lies between 0.6 and 1.2 times Cox·W·L of its two gates, with Cox from the kit's ``toxo`` (4.0 fF against 3.2 fF in the typical Liberty);
- rise plus fall power at the largest load lies between 0 and 10% of that load's CV² at every slew, for every cell at both corners;
- at the slow corner, the largest load and the fastest slew, each delay of spx_inv_1 lies between 0.8 and 1.25 times C·(VDD/2)/Idsat, where Idsat is the current that ngspice gives for the same device at |VGS| = |VDS| = VDD (at ΔW = +0.02 um, 1.01 ns from the formula against 1.09 ns in the table for the fall, and 1.22 ns against 1.34 ns for the rise).

Cost
----

``make bench-characterise`` runs the jobs one at a time and prints the seconds of ngspice and the peak resident memory of each cell and corner. Run on 2026-12-19 on an 8-core machine, on the tree of the commit that added this page:

.. list-table::
   :header-rows: 1

   * - cell
     - typical (s)
     - slow (s)
     - peak memory (MiB)
   * - spx_inv_1
     - 4.3
     - 3.9
     - 23
   * - spx_inv_4
     - 11.1
     - 11.0
     - 32
   * - spx_buf_2
     - 8.7
     - 9.4
     - 29
   * - spx_clkbuf_4
     - 14.0
     - 14.9
     - 36

The four cells take 77 s of ngspice in all. With eight workers ``make characterise`` took 14 s.
