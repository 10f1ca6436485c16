Balance and edge benches
========================

Three benches measure what the library exists for, the balance of the rising and falling edges of each cell as it is drawn. All are plain ngspice decks written by the generator of ``span.benches``, and ``signoff`` runs them on the extracted netlists of the cells at the typical corner (tt, 1.20 V, 25 °C) and the slow corner (ss, 1.08 V, 125 °C). Each built cell is simulated in a deck of its own beside its nearest kit cell, which ``signoff`` extracts from the kit's layout in the same way (see Per-cell decks). ``python -m span.benches`` still writes the decks of every cell in one transient into ``benches/``, and these are the reference of the per-cell decks.

Benches
-------

An ideal clock with 20 ps edges and a 50% duty cycle drives every circuit, and every figure is taken on its third cycle. The chain bench runs at 1 GHz, because its figure is the distortion at that clock rate. The balance and slew benches run at 500 MHz, a period at which every node that they measure settles within 1% of its rail before the next clock edge, at the slow corner and twice the standard load. At 1 GHz the output of twice the load had not settled at the slow corner, so the next delay read short and the mismatch depended on the period (spx_inv_1 at twice its load read +4.6 ps at 1 GHz and +2.5 ps at 2 and 4 ns, with the cells of commit dd8344c in ``span.benches.balance`` decks at the three periods, a run outside CI). Each deck checks this itself: for every point it measures when the driven input and the output cross 99% and 1% of the supply within the half period after each clock edge, and prints the least margin as NAME_LOAD_in_settled_ps and NAME_LOAD_out_settled_ps. A node that does not settle has no crossing in its window, so the measurement fails, and with it the bench's run at that corner. Every stage drives the next cell and a capacitor of the standard load of its drive, which is four times the input capacitance of the kit's inverter of that drive.

.. list-table::
   :header-rows: 1

   * - drive
     - 1
     - 2
     - 4
     - 8
     - 16
   * - standard load (fF)
     - 11.5
     - 22.7
     - 44.9
     - 89.8
     - 174.2

.. list-table::
   :header-rows: 1

   * - bench
     - stage
     - input
     - load
   * - balance
     - driving copy
     - clock
     - cell under test and the standard load
   * - balance
     - cell under test, own supply
     - driving copy
     - a further copy and 0.5, 1 or 2 times the standard load
   * - slew
     - driving copy, as in the balance bench
     - clock
     - cell under test and the standard load
   * - slew
     - clock buffer under test
     - the driving copy, or an ideal ramp of 20, 80 or 200 ps from 20% to 80% of the supply
     - a further copy and 0.5, 1 or 2 times the standard load
   * - chain
     - shaping copy
     - clock
     - first stage and the standard load
   * - chain
     - stages 1 to 4
     - previous stage
     - next cell and the standard load

The driving copy carries the standard load, so that the input edge of the cell under test is the edge that the cell gives itself in a chain. A copy that drives nothing gives a sharper edge and another mismatch. spx_clkbuf_4 was first sized on such a bench and gave 1.6 and 2.3 points in the chain. The figures below are printed by the decks. Transients use a 5 ps maximum step and reltol 1e-3, and every run has ``set num_threads=1``.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - NAME_mismatch_ps
     - ps
     - tpLH − tpHL of the cell under test at the standard load, with its sign, 50% of its input to 50% of its output
   * - NAME_mismatch_half_ps, NAME_mismatch_double_ps
     - ps
     - the same at half and at twice the standard load
   * - NAME_tplh_ps, NAME_tphl_ps
     - ps
     - delay of the rising and of the falling output at the standard load
   * - NAME_erise_fj, NAME_efall_fj
     - fJ
     - energy dissipated on each output edge: the energy that the cell's own supply gives over the half period of the edge, less the change of ½CV² on the load capacitor
   * - NAME_rampR_mismatch_ps, NAME_rampR_mismatch_half_ps, NAME_rampR_mismatch_double_ps
     - ps
     - tpLH − tpHL of a clock buffer driven by an ideal ramp of R ps (20, 80, 200) at each load
   * - NAME_slew_mismatch_ps
     - ps
     - the largest magnitude of the twelve mismatch figures of a clock buffer at one corner
   * - NAME_cin_ff
     - fF
     - charge that the 80 ps ramp gives the input of a clock buffer at the standard load over its rising half period, over the supply
   * - NAME_dcd_pct
     - points
     - magnitude of the duty cycle after stage 4 less the duty cycle after the shaping copy, at each corner

The output rises in the half period after the clock rises and falls in the other half, so the two edge energies add up to the energy of a whole cycle. The falling edge carries the energy stored on the load, which it dissipates, so the ED product of a sweep point weighs both edges. The duty-cycle figure is a magnitude at each corner before any worst corner is taken, because a signed figure passes a maximum at any negative value.

Measured figures
----------------

The tables come from the whole ``signoff run signoff/spx.toml`` of the second tier in an eight-core CI run of commit 3730a2d, on the per-cell decks, printed by ``python -m span.benches --table build/signoff/spx-all``. Every cell is at its shipped ΔW (``cells/deltaw.toml``). Mismatch tpLH − tpHL in ps at 0.5, 1 and 2 times the standard load:

.. list-table::
   :header-rows: 1

   * - cell
     - typ 0.5x
     - typ 1x
     - typ 2x
     - slow 0.5x
     - slow 1x
     - slow 2x
   * - spx_inv_1
     - -3.1
     - -1.3
     - 4.7
     - -5.4
     - -3.4
     - 4.0
   * - sg13g2_inv_1
     - -3.8
     - -2.6
     - 1.8
     - -6.2
     - -5.3
     - -0.5
   * - spx_inv_4
     - -3.0
     - -1.2
     - 4.6
     - -5.1
     - -3.2
     - 4.1
   * - sg13g2_inv_4
     - -3.6
     - -2.5
     - 1.8
     - -5.9
     - -5.0
     - -0.3
   * - spx_buf_2
     - 4.0
     - 3.7
     - 3.7
     - 5.7
     - 3.9
     - 1.0
   * - sg13g2_buf_2
     - 3.6
     - 5.8
     - 11.5
     - 5.7
     - 8.1
     - 14.7
   * - spx_clkbuf_4
     - 1.5
     - 1.9
     - 3.8
     - 2.5
     - 2.0
     - 2.3
   * - sg13g2_buf_4
     - 19.8
     - 22.4
     - 28.3
     - 31.7
     - 34.8
     - 41.7
   * - spx_inv_2
     - -3.1
     - -1.3
     - 4.7
     - -5.2
     - -3.2
     - 4.2
   * - sg13g2_inv_2
     - -3.6
     - -2.5
     - 1.9
     - -5.9
     - -5.0
     - -0.2
   * - spx_inv_8
     - -3.0
     - -1.2
     - 4.6
     - -5.1
     - -3.2
     - 4.1
   * - sg13g2_inv_8
     - -3.6
     - -2.4
     - 1.8
     - -5.9
     - -5.0
     - -0.2
   * - spx_inv_16
     - -2.9
     - -1.2
     - 4.5
     - -5.0
     - -3.1
     - 4.0
   * - sg13g2_inv_16
     - -3.5
     - -2.4
     - 1.8
     - -5.7
     - -4.8
     - -0.3

Delays and edge energies at the standard load:

.. list-table::
   :header-rows: 1

   * - cell
     - typ tpLH (ps)
     - typ tpHL (ps)
     - typ Erise (fJ)
     - typ Efall (fJ)
     - slow tpLH (ps)
     - slow tpHL (ps)
     - slow Erise (fJ)
     - slow Efall (fJ)
   * - spx_inv_1
     - 74.3
     - 75.6
     - 16.9
     - 7.9
     - 119.9
     - 123.3
     - 13.5
     - 6.5
   * - sg13g2_inv_1
     - 73.4
     - 76.0
     - 16.7
     - 7.9
     - 118.7
     - 124.0
     - 13.3
     - 6.5
   * - spx_inv_4
     - 70.3
     - 71.5
     - 63.8
     - 30.1
     - 113.1
     - 116.3
     - 50.9
     - 24.7
   * - sg13g2_inv_4
     - 70.5
     - 73.0
     - 64.8
     - 30.0
     - 113.7
     - 118.7
     - 51.6
     - 24.6
   * - spx_buf_2
     - 110.3
     - 106.6
     - 27.3
     - 27.2
     - 178.1
     - 174.2
     - 22.0
     - 21.8
   * - sg13g2_buf_2
     - 114.6
     - 108.8
     - 28.6
     - 28.3
     - 184.7
     - 176.6
     - 23.0
     - 22.8
   * - spx_clkbuf_4
     - 109.2
     - 107.2
     - 52.0
     - 52.1
     - 175.9
     - 173.9
     - 41.7
     - 41.9
   * - sg13g2_buf_4
     - 125.9
     - 103.5
     - 51.3
     - 52.7
     - 202.2
     - 167.4
     - 41.2
     - 42.4
   * - spx_inv_2
     - 71.1
     - 72.4
     - 32.3
     - 15.2
     - 114.4
     - 117.6
     - 25.8
     - 12.4
   * - sg13g2_inv_2
     - 70.7
     - 73.2
     - 32.2
     - 15.2
     - 114.1
     - 119.1
     - 25.7
     - 12.5
   * - spx_inv_8
     - 70.2
     - 71.4
     - 127.2
     - 60.3
     - 112.9
     - 116.1
     - 101.4
     - 49.4
   * - sg13g2_inv_8
     - 70.0
     - 72.4
     - 127.8
     - 60.0
     - 112.8
     - 117.8
     - 101.8
     - 49.2
   * - spx_inv_16
     - 68.6
     - 69.8
     - 250.1
     - 116.8
     - 110.3
     - 113.5
     - 199.2
     - 95.8
   * - sg13g2_inv_16
     - 68.0
     - 70.4
     - 249.1
     - 115.9
     - 109.6
     - 114.5
     - 198.4
     - 95.1

Duty-cycle distortion after four cells in series, in points:

.. list-table::
   :header-rows: 1

   * - cell
     - typ (points)
     - slow (points)
   * - spx_inv_1
     - 0.23
     - 0.38
   * - sg13g2_inv_1
     - 0.20
     - 0.31
   * - spx_inv_4
     - 0.22
     - 0.34
   * - sg13g2_inv_4
     - 0.19
     - 0.29
   * - spx_buf_2
     - 1.47
     - 1.59
   * - sg13g2_buf_2
     - 2.32
     - 3.26
   * - spx_clkbuf_4
     - 0.77
     - 0.82
   * - sg13g2_buf_4
     - 8.97
     - 14.10
   * - spx_inv_2
     - 0.22
     - 0.35
   * - sg13g2_inv_2
     - 0.19
     - 0.29
   * - spx_inv_8
     - 0.22
     - 0.34
   * - sg13g2_inv_8
     - 0.19
     - 0.28
   * - spx_inv_16
     - 0.22
     - 0.32
   * - sg13g2_inv_16
     - 0.18
     - 0.27

Slew bench: tpLH − tpHL in ps of the clock buffer and its kit buffer, driven by a copy and by ramps of 20, 80 and 200 ps, at 0.5, 1 and 2 times the standard load, and the largest magnitude of the twelve:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - copy 0.5x
     - copy 1x
     - copy 2x
     - 20 ps 0.5x
     - 20 ps 1x
     - 20 ps 2x
     - 80 ps 0.5x
     - 80 ps 1x
     - 80 ps 2x
     - 200 ps 0.5x
     - 200 ps 1x
     - 200 ps 2x
     - worst
   * - spx_clkbuf_4
     - typ
     - 1.4
     - 1.9
     - 3.8
     - -3.8
     - -3.3
     - -1.4
     - -2.6
     - -2.2
     - -0.3
     - 1.0
     - 1.2
     - 2.7
     - 3.8
   * - spx_clkbuf_4
     - slow
     - 2.5
     - 2.0
     - 2.3
     - -4.1
     - -4.5
     - -4.1
     - -3.4
     - -3.8
     - -3.5
     - -0.4
     - -0.9
     - -0.7
     - 4.5
   * - sg13g2_buf_4
     - typ
     - 19.8
     - 22.4
     - 28.3
     - 9.9
     - 12.6
     - 18.6
     - 11.1
     - 13.7
     - 19.5
     - 19.0
     - 21.2
     - 26.6
     - 28.3
   * - sg13g2_buf_4
     - slow
     - 31.7
     - 34.8
     - 41.7
     - 18.2
     - 21.4
     - 28.4
     - 18.2
     - 21.3
     - 28.2
     - 22.1
     - 25.1
     - 31.9
     - 41.7

The five inverters have the kit's finger widths, moved by +0.03 um. The worst mismatch of spx_inv_1, spx_inv_2, spx_inv_4, spx_inv_8 and spx_inv_16 is 5.4, 5.2, 5.1, 5.1 and 5.0 ps at the slow corner and half the load, against 6.2, 5.9, 5.9, 5.9 and 5.7 ps for the kit inverters of the same drives. Their chains move the duty cycle by 0.32 to 0.38 points at the slow corner, against 0.27 to 0.31 for the kit's. At the slow corner the mismatch of spx_inv_1 moves from -5.4 ps at half the load to +4.0 ps at twice it, and that of sg13g2_inv_1 from -6.2 to -0.5 ps, and a chain of inverters cancels most of it, because rising and falling inputs alternate along the chain. A buffer adds its mismatch at every stage. spx_buf_2 keeps the kit's widths, moved by -0.09 um, and loses 1.47 and 1.59 points over four stages, where sg13g2_buf_2 loses 2.32 and 3.26. spx_clkbuf_4 (``doc/sizing.rst``) stays within 3.9 and 4.5 ps of balance over all twelve points of the slew bench at the typical and slow corners, where sg13g2_buf_4 is 28.3 and 41.7 ps off, and moves the duty cycle by 0.77 and 0.82 points over four stages, where sg13g2_buf_4 moves it by 9.0 and 14.1 points. Its mean delay at the standard load is 108.2 and 174.9 ps, against 114.7 and 184.8 ps for sg13g2_buf_4.

Step and tolerance
------------------

``signoff sim signoff/spx.toml balance_fine`` runs the balance bench of spx_inv_1 and spx_clkbuf_4 with a 1 ps maximum step and reltol 1e-4 (``benches/balance_fine.sp``). On commit d9e9c7e, at the 2 ns period, it moved every delay and every mismatch by less than 0.07 ps from the figures above, at both corners. On commit 71859b2, at 1 GHz, it took about three times as long for each cell as the coarser deck.

Per-cell decks
--------------

The balance, chain and slew benches of ``signoff/spx.toml`` are commands, ``python -m span.split BENCH``, which ``signoff`` runs once at each corner. Each bench is split into one deck per built cell and its nearest kit cell (the slew bench holds the clock buffers and their kit buffers). The decks are those of ``span.benches`` for the pair, with the corner's header and the extracted netlists that ``signoff`` supplies included after the title line, and the bench's ``cell`` list in ``signoff/spx.toml`` must name every built cell and kit cell, because ``signoff`` extracts only those. The decks run as one-thread ngspice processes, as many at once as the affinity mask has cores (or ``--jobs``), the largest pairs first, each in a folder of its own under the corner's run folder. Note that ``signoff`` also runs the commands of several corners and benches at once, up to the number of cores.

The command prints every measurement of every deck as ``name = value`` and writes the same lines to ``run.log`` in the corner's folder, where ``python -m span.benches --table`` and ``span.drift`` read them. A kit cell that is the neighbour of two built cells (sg13g2_buf_2 and sg13g2_buf_4 once spx_buf_2, spx_buf_4 and the three clock buffers are built) is printed once, from the first deck that holds it in the order of ``span.benches.NEIGHBOURS``.

``signoff`` judges a command by its exit status and the lines that it prints, and not by the ngspice runs behind them. The command therefore exits with status 1 and prints no figure when any of the following happens:

- ngspice exits with a non-zero status, is missing, or runs for more than 900 s
- its output holds an error, a failed measurement, an aborted analysis or a time step that is too small
- a measurement of a deck is missing, printed twice, not a finite number or followed by anything other than the times it was taken at
- a locked figure (NAME_mismatch_ps, NAME_dcd_pct, NAME_slew_mismatch_ps) or a settle margin of a cell is missing, which is how an unsettled node shows
- the supplied netlist lacks a cell of the bench, or no built cell belongs to the bench

The per-cell decks keep the 5 ps maximum step and reltol 1e-3 of the whole decks. Every delay and mismatch of the per-cell decks (tpLH and tpHL at each load and input edge, and the figures made from them) lies within 0.02 ps of the whole decks, and every duty cycle and distortion within 0.006 points, at both corners, for all seven built cells and their kit cells. The whole decks were run by ``signoff run signoff/spx.toml --only spec`` on commit 360012a and the per-cell decks by the same command on commit 8e58a02, on the same build of the cells. The table gives the largest difference of each cell, printed by ``python -m span.split --whole balance=OLD chain=OLD slew=OLD --split balance=NEW chain=NEW slew=NEW``, where OLD and NEW are the two ``build/signoff/spx-all`` folders. The slew decks are identical, because spx_clkbuf_4 is the only clock buffer built.

.. list-table::
   :header-rows: 1

   * - cell
     - typ delay (ps)
     - typ duty (points)
     - slow delay (ps)
     - slow duty (points)
   * - spx_inv_1
     - 0.0001
     - 0.0021
     - 0.0097
     - 0.0029
   * - sg13g2_inv_1
     - 0.0000
     - 0.0027
     - 0.0107
     - 0.0033
   * - spx_inv_4
     - 0.0000
     - 0.0032
     - 0.0123
     - 0.0002
   * - sg13g2_inv_4
     - 0.0000
     - 0.0025
     - 0.0132
     - 0.0011
   * - spx_buf_2
     - 0.0010
     - 0.0000
     - 0.0000
     - 0.0000
   * - sg13g2_buf_2
     - 0.0001
     - 0.0000
     - 0.0000
     - 0.0000
   * - spx_clkbuf_4
     - 0.0001
     - 0.0000
     - 0.0000
     - 0.0001
   * - sg13g2_buf_4
     - 0.0001
     - 0.0000
     - 0.0000
     - 0.0001
   * - spx_inv_2
     - 0.0001
     - 0.0056
     - 0.0001
     - 0.0003
   * - sg13g2_inv_2
     - 0.0001
     - 0.0059
     - 0.0000
     - 0.0010
   * - spx_inv_8
     - 0.0001
     - 0.0033
     - 0.0123
     - 0.0038
   * - sg13g2_inv_8
     - 0.0001
     - 0.0032
     - 0.0132
     - 0.0026
   * - spx_inv_16
     - 0.0000
     - 0.0028
     - 0.0001
     - 0.0035
   * - sg13g2_inv_16
     - 0.0001
     - 0.0032
     - 0.0000
     - 0.0023

The split saves less processor time than the growth of the whole decks suggests, because most of that growth comes from the larger cells and not from the number of circuits. At the typical corner the seven balance decks took 71 s of user time together and the whole deck 86 s, each run alone on one core. Limited to two cores with ``taskset -c 0,1`` on a machine that other jobs loaded, and alternating between commit 360012a and commit 1caee96, ``make check-drift`` took 100 and 110 s against 169 and 150 s for the whole deck, and ``signoff run signoff/spx.toml --only spec`` took 172 and 170 s against 219 and 183 s.

``make check-split`` runs the whole decks of spx_inv_1 and spx_clkbuf_4 with their kit cells and their per-cell decks at both corners, on the netlists of the two cells in ``build/extracted`` and of the kit cells, which it extracts into ``build/split``, and fails when a delay or mismatch differs by more than 0.05 ps or a duty cycle or distortion by more than 0.01 points. Settle margins, energies and input capacitances are not compared.

Choice of ΔW
------------

Every point of the sweep is generated, extracted with ``signoff extract`` and simulated at the typical and slow corners with the balance bench of that cell alone, written by the same generator as ``benches/balance.sp`` (``span/sweep.py``). Each point runs in a folder of its own under ``build/sweep/`` with one ngspice thread, and the points go through a process pool of ``-j`` workers.

A clock buffer is simulated with the slew bench instead, which holds the balance bench's three points and adds the ramp-driven ones, and with the chain bench. A step at which a clock buffer is wider than its kit buffer, or at which its chain moves the duty cycle by more than the binding row ``dcd_CELL`` of the specification at either corner, is excluded with the reason in its row, because the sizing study has already set the cell's template for balance over load and input edge and the shift only trims it (``doc/sizing.rst``).

Every cell is scored by its worst edge mismatch, the largest magnitude of tpLH − tpHL over the two corners and the three loads, and for a clock buffer also over the three ramps (``span/balance.py``). Points within 0.2 ps of the best score are tied, and a tie goes to the narrowest cell, then the least ED summed over the corners with each corner divided by its value at ΔW = 0, then the smallest \|ΔW\|. ED alone would pick a P/N ratio near the square root of the mobility ratio and leave tpLH well above tpHL. Two stages that share one shift cancel their imbalance at one load only, so a point balanced at the standard load alone is not enough. The locked specification rows stay at the standard load.

The search takes every multiple of 100 nm in the cell's range and then every 10 nm step within 100 nm of the coarse choice. The brute force takes every 10 nm step of the range. A point that the generator refuses takes no part in the choice and keeps its message. So does a point whose output makes fewer edges than the clock in the bench, which ngspice reports as a delay target out of the run's interval. At 1 GHz spx_clkbuf_4 at +0.81 um, with the widths it had before ``make size``, had no third falling edge at twice its load at the slow corner. A point at which a node does not settle before the next clock edge fails the sweep. ``doc/sweep.rst`` gives the choice of every built cell and the table of its search, and ``doc/sweep/CELL.csv`` the brute force.

``make sweep`` runs the search and the brute force as two separate runs, each of which simulates every one of its points, and ``doc/sweep.rst`` records that they agree. ``span sweep-report`` refuses a saved search that read any of its points from a brute force. ``make check-sweep`` in CI brute-forces spx_inv_1 and spx_buf_2 first and then searches the four central cells with ``span balance --points build/sweep/brute.json``, which takes the points of those two cells from the brute force instead of simulating them again. The saved results of either command carry the digest of the inputs at which they were simulated, and a file at another digest, a missing file or one that cannot be read stops the command. A cell that the file does not hold (spx_inv_4 and spx_clkbuf_4) is simulated by the search, while a step that the search needs and that the file lacks for a cell it holds stops the search. The search fails where its choice differs from the brute force's or from ``cells/deltaw.toml``.
