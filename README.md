# SPAN

SPAN generates inverters, buffers and clock buffers for IHP SG13G2 whose rising and falling edges are balanced. Each cell is written once as a symbolic source and compacted onto the kit's rules, with its P/N boundary moved by a shift of its own (ΔW) that trades NMOS width for PMOS width. Inside the free window (ΔW from -0.12 um to +0.22 um with the kit's finger widths) the footprint does not change. Outside it the outer diffusion keeps its distance from the side strips of NWell and pSD, so the cell grows by whole sites: spx_inv_1 is 1.92 um wide at -0.14 um and +0.24 um and 2.40 um at the ends of its range. The generator is a Python port of the flexible P/N boundary cell generator described in "Layout Generation Tool for Standard Cell Library with Flexible P/N Well Boundaries for Low Voltage VLSI Design" (Nishizawa, Ishihara and Onodera). The cells share the CoreSite template of sg13g2_stdcell and abut its cells.

## Commands

| command | what it does |
| --- | --- |
| `make` | builds and characterises every cell into `build/` and writes its CDL, LEF, Liberty and Verilog into `cdl/`, `lef/`, `lib/` and `verilog/` |
| `make characterise` | extracts every cell with `signoff extract`, writes its Liberty at both corners into `build/lib/` and its Verilog model into `build/verilog/` (`doc/characterisation.rst`) |
| `make bench-characterise` | characterises the cells one ngspice run at a time and prints the seconds and peak memory of each cell and corner |
| `make edges` | measures the library's rising and falling input edges on the extracted spx_clkbuf_4 and writes them to `lib/spx_edges.toml`, which characterisation reads (`doc/characterisation.rst`) |
| `make libcheck` | asks OpenSTA for tpLH − tpHL of every built cell between the table points of the committed Liberty and compares it with ngspice on the extracted netlist behind the Liberty's own driver waveforms, within 0.5 ps for a clock buffer and 1 ps for the other cells, and prints both figures of spx_buf_2 behind spx_inv_1 (`doc/characterisation.rst`) |
| `make block TIER=central` | places and routes the counter whose clock chain holds the cells of `signoff/tier/central.toml` into `build/block/central/`, lists the spx cells on its clock path and simulates it at gate level (`TIER=all` for every built cell, the default) |
| `make tree TIER=central` | simulates the tier's routed clock network in ngspice at both corners with OpenSTA's figure beside it, and checks the worst sink against a separately assembled deck of its path (`doc/clock_tree.rst`) |
| `.venv/bin/python -m span.cli tree --block FOLDER --design NAME --runs FOLDER` | simulates the routed clock network of any block that the flow routes, from the `6_final.v`, `6_final.sdc` and `6_final.spef` in `--block`, flat or hierarchical. `--top` names the top module where the netlist holds more than one that no other instantiates, `--clock` the clock port and `--clock-slew` its 20% to 80% transition in ps, where the SDC gives none |
| `make check` | runs the unit tests and both tiers: the central cells with their counter and `signoff run signoff/spx.toml -D tier=central --only ...`, then every built cell with the counter of them all and the whole `signoff run signoff/spx.toml` |
| `make check-central` | runs the unit tests and the first tier alone |
| `make tree-study` | routes the counter of every built cell and its kit twin, simulates both clock networks and writes `doc/clock_tree.rst` |
| `make size` | sizes the stages of spx_clkbuf_4 over load and input edge and rewrites the widths of `cells/spx_clkbuf_4.sp`, `doc/sizing.rst` and `doc/sizing/*` |
| `make sweep` | searches and brute-forces the boundary shift of every built cell and rewrites `cells/deltaw.toml`, `doc/sweep.rst`, `doc/sweep/*.csv` and the shipped-step figures of `doc/sizing.rst` |
| `make check-sweep` | checks the digests of the sweep and the sizing study, brute-forces spx_inv_1 and spx_buf_2, then searches the four central cells again with the points of those two read from the brute force, and fails where any choice differs |
| `make check-drift` | simulates every shipped cell in its per-cell balance deck, and spx_inv_1 at ΔW = -0.24 um in the balance bench of that cell alone (`benches/balance_variant.sp`, the deck of a sweep point), with `signoff sim`, and compares each mismatch with the sweep report within 1 ps |
| `make check-split` | runs the balance, chain and slew benches of spx_inv_1 and spx_clkbuf_4 with their kit neighbours as whole decks and as the per-cell decks that `signoff` runs, at both corners, and fails where a figure differs by more than 0.05 ps or 0.01 points (`doc/balance.rst`) |
| `make klvs` | runs the kit's KLayout LVS (`run_lvs.py --run_mode=deep`) on every built cell against its CDL |
| `make signoff-cases` | builds the reference cases into `build/cases/`, unless the same inputs were built there before, and runs `signoff` on them with `--only drc,lvs` |
| `make klvs-cases` | runs the kit's KLayout LVS on the reference cases |
| `make signoff-range` | builds each cell of the library at the ends of its ΔW range and around the edges of its free window, each renamed for its shift (spx_inv_1 at -0.44 um is `spx_inv_1_dwm0p44`), and signs them off with `--only drc,lvs,abutment` in five `signoff` runs of at most 500 abutment junctions each, as many runs at once as the machine has cores (`doc/generator.rst`) |
| `make range-faults` | plants the ΔW sign fault and checks that LVS catches it on spx_buf_2 at ΔW = -0.10 um, built in `build/range-fault` and signed off into `build/signoff/range-fault`, so that it can run beside `make signoff-range` |

The test command is `make check`. Every target creates the virtual environment `.venv/` with the package and its dependencies (gdstk, numpy, pytest) on a fresh machine. `PDK_ROOT` must name the folder that holds `ihp-sg13g2`.

The project needs the `signoff` command installed on the machine, which judges DRC, abutment, LVS, extraction, LEF, originality, models and the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is an open item of `signoff/pending`, which CI prints.

## Cells

Each cell's ΔW is the one that the balance sweep chose (`make sweep`, `doc/sweep.rst`), and its width is the LEF size that signoff's lef check compares with the layout. The worst mismatch is tpLH − tpHL of largest magnitude over both corners and half, one and twice the standard load, from the balance bench, and the distortion is that of a four-stage chain at the typical and slow corners. Both come from the whole `signoff run` of the second tier in an eight-core CI run of commit 3730a2d, which runs each cell in a deck of its own beside its kit cell (`doc/balance.rst`, Per-cell decks). The per-cell decks differ from the whole decks by at most 0.014 ps and 0.006 points, so a few last digits moved against the run on commit 9510341.

| cell | function | ΔW (um) | width (um) | worst mismatch (ps) | chain distortion (points) | kit cell | kit width (um) | kit worst mismatch (ps) | kit chain distortion (points) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| spx_inv_1 | Y = !A | +0.03 | 1.44 | -5.42 | 0.23, 0.38 | sg13g2_inv_1 | 1.44 | -6.21 | 0.20, 0.31 |
| spx_inv_2 | Y = !A | +0.03 | 1.92 | -5.18 | 0.22, 0.35 | sg13g2_inv_2 | 1.92 | -5.94 | 0.19, 0.29 |
| spx_inv_4 | Y = !A | +0.03 | 2.88 | -5.14 | 0.22, 0.34 | sg13g2_inv_4 | 2.88 | -5.94 | 0.19, 0.29 |
| spx_inv_8 | Y = !A | +0.03 | 4.80 | -5.13 | 0.22, 0.34 | sg13g2_inv_8 | 4.80 | -5.90 | 0.19, 0.28 |
| spx_inv_16 | Y = !A | +0.03 | 9.12 | -5.00 | 0.22, 0.32 | sg13g2_inv_16 | 9.12 | -5.74 | 0.18, 0.27 |
| spx_buf_2 | X = A | -0.09 | 2.88 | +5.71 | 1.47, 1.59 | sg13g2_buf_2 | 2.40 | +14.68 | 2.32, 3.26 |
| spx_clkbuf_4 | X = A | 0.00 | 3.84 | +3.82 | 0.77, 0.82 | sg13g2_buf_4 | 3.84 | +41.68 | 8.97, 14.10 |

The worst mismatch of the inverters and of spx_buf_2 lies at the slow corner and half the standard load, that of spx_clkbuf_4 at the typical corner and twice the load, and that of the kit buffers at the slow corner and twice the load. An inverter's mismatch changes with its load, so one shift can only spread it across the loads: spx_inv_1 is 6.25 ps off at ΔW = 0 and 5.42 ps at +0.03 um in the sweep. The inverters have the kit's finger widths (0.74 um NMOS, 1.12 um PMOS) at ΔW = 0 and the kit inverters' widths, with 1, 2, 4, 8 and 16 fingers, and the sweep chose +0.03 um for all five. From spx_inv_4 up, the drains rise through the middle channel on every other column and join on the gate-contact track, so the output is one piece of Metal1 (a unit test checks it for every inverter at ΔW = 0 and at both ends of the range), and the gates join on one poly strap contacted at its left end. The extraction of every cell is of capacitance only, so the resistance of the 7.8 um long, 0.30 um wide poly strap of spx_inv_16 is not in its figures. spx_buf_2 keeps its two stages on separate diffusions, with the inner node taken from the first-stage drains through the middle channel to the second-stage gates. That costs it one site against the kit's buffer, which shares a rail column between its stages and routes the inner node over a third PMOS track. The spx buffers need one track in each row and one in the channel, so they have a layout at every step of their ΔW range.

A clock buffer is balanced over its input edge as well as its load. The slew bench drives it by a copy of itself and by ideal ramps of 20, 80 and 200 ps, into half, one and twice its standard load, and the locked specification holds the largest of the twelve mismatches within 5 ps at each corner. spx_clkbuf_4 reaches 3.85 and 4.49 ps at the typical and slow corners, where sg13g2_buf_4 reaches 28.3 and 41.7 ps, in the same run. Its stages were sized by `make size` (`doc/sizing.rst`): a two-finger first stage of 0.50 um NMOS and 0.86 um PMOS fingers, which shares a rail column with the output stage, and output fingers of 0.68 um and 1.18 um with the total gate width of sg13g2_buf_4. It is 108.2 and 174.9 ps at its standard load, against 114.7 and 184.8 ps for sg13g2_buf_4, with 4.68 against 4.13 fF of input capacitance at the typical corner. The study refuses a candidate more than 5% slower than the kit buffer, or whose four-stage chain breaks its 1.0 point row. A first study without the chain's row (commit 8a26ab0) chose widths that scored 3.84 ps, but the `signoff run` of `make check` on commit 7733a45 found that four of them in series lost 1.32 points at the slow corner, because their copy-driven points sat 3.3 ps above balance. The sweep leaves spx_clkbuf_4 at ΔW = 0, and excludes every step at which it would be wider than its kit buffer or break the chain's row. Its Liberty marks it `is_clock_cell : true` with a footprint of its own (`clkbuf`), and the counter's clock-tree step builds its tree from it.

## Characterisation

`lib/spx_typ_1p20V_25C.lib` and `lib/spx_slow_1p08V_125C.lib` come from SPAN's own ngspice runs on the netlists that `signoff extract` writes, with the kit's units and thresholds. Each drive has an 8 by 8 table of its own, with slews of 10, 20, 40, 80, 160, 400 and 1000 ps and the kit's largest (2507.4 ps), and loads of 1 fF, a quarter to eight times the drive's standard load and the kit's largest load of that drive. The kit's 7 by 7 index has no point between 18.6 and 96.6 ps or, for drive 4, between 1 and 93.6 fF, where a clock tree works, and between its points OpenSTA misstated tpLH − tpHL of spx_clkbuf_4 by up to 1.5 ps. Every input is driven by the library's own rising and falling edges, taken from the extracted spx_clkbuf_4 on its standard load and stretched to each index slew (`lib/spx_edges.toml`, written by `make edges`), and each Liberty file declares them as `normalized_driver_waveform` groups that every input pin names, so that a timer and `signoff`'s arcs check use the same edges. On the dense index `make libcheck` finds at most 0.11 ps for spx_clkbuf_4 and 0.48 ps for the other cells behind those edges, at 12 points between the entries of each cell and corner (commit 6cd2860). The Verilog models take their `specify` delays from the typical Liberty at 80 ps and the standard load, which are table entries. `doc/characterisation.rst` gives the method, the hand calculations that the tests make and the cost: `make bench-characterise` took 242 s of ngspice for the four cells at both corners on commit 861f8b1, at most 46 s and 50 MiB for one cell and corner (spx_clkbuf_4), against 77 s in all on the kit's index.

## Routed block

`block/counter/` holds a 16-bit synchronous counter with enable and synchronous reset. Its registers are kit flip-flops mapped by synthesis, and its clock passes through a chain of spx cells in series (`clock_chain`, written by `python -m span.clock_chain` from a list of cells, smallest drive first). The list is the tier's (`signoff/tier/TIER.toml`), and a listed cell without a symbolic source and template netlist stops the build with its name. The registers take the rising edge of the chain's output, so the chain must invert an even number of times. The chain of the central cells holds two inverters. Where the listed cells invert an odd number of times, as the five inverters of the second tier do, a second instance of the first inverter follows it: the kit has no flip-flop on the falling edge, and synthesis would otherwise put a kit inverter between the chain and the flip-flops, on the clock path that the tree is measured on. A unit test runs the counter's RTL with chains of one inverter, one buffer, the four central cells and the seven cells of the second tier, and checks that the count changes only while `clk` is high. `block/counter/dont_touch.tcl` connects the chain's supplies and marks its instances do-not-touch before floorplanning, because the flow's power step skips do-not-touch instances.

`make block` runs the flow scripts for ihp-sg13g2 with a 4 ns clock whose input transition is 80 ps, `OR_SEED=1`, `NUM_CORES` from `nproc`, the LEF and GDS of the tier's spx cells (`ADDITIONAL_LEFS`, `ADDITIONAL_GDS`), the committed Liberty (`ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS`) and the tier's clock buffers as the only cells of the clock-tree step (`CTS_BUF_LIST`). It copies the final database, GDS, netlist, SDC, SPEF and report into `build/block/TIER/`, which the `[routed]` table of `signoff/spx.toml` names. The clock-tree step adds three spx_clkbuf_4 after the chain. `python -m span.clock_net` then lists every spx instance on the clock path and fails unless every cell of the tier is on it and every branch ends on flip-flop clock pins. `python -m span.gate_sim` simulates the routed netlist with Icarus Verilog against a behavioural model (`block/counter/counter_model.v`), 300 cycles with a fixed-seed enable pattern and again for 200,000 cycles, which wraps the count. The second tier's counter takes the first tier's results when everything that the flow reads from the project is the same, which holds while the central cells are the only built cells.

`span tree` writes one ngspice deck of the routed clock network at each corner: every cell on it from the netlist of `signoff extract`, every clock net from the block's SPEF as resistors and grounded capacitors, and every flip-flop with its data input low and its reset inactive. An 80 ps ramp drives `clk`, and the deck measures each edge at the root's input and at every clock pin. The distortion at a flip-flop is the rising edge's arrival less the falling edge's, both from the root's input, and the chain's part is given apart. OpenSTA's figure from the same SPEF, the committed Liberty and the kit Liberty that the flow read (`$FLOW_HOME/platforms/ihp-sg13g2/lib`) is printed beside it. `tests/cases/tree_path.py` assembles the path from `clk` to the worst sink on its own and must agree within 0.05 ps at both corners, and the kit twin of `make tree-study` must keep OpenSTA's sign at every sink. `doc/clock_tree.rst` gives both designs' figures from `make tree-study` on commit 085b96a. The spx tree of three spx_clkbuf_4 adds -2.5 ps at the typical corner and -0.2 ps at the slow corner. The kit twin's clock-tree step chose five sg13g2_buf_4, whose tree adds +27.1 and +46.4 ps, and it takes 105 uW of clock-net power against 81 uW. Each spx_clkbuf_4 of the tree stays within 2.3 ps, against 12 to 15 ps (typical) and 21 to 25 ps (slow) for each sg13g2_buf_4. The spx root drives 13.2 fF, 0.29 times its standard load, below the half load where the slew bench starts, and its leaves about 0.72 times. The twin depends on the buffer that the flow picks: at 40% utilisation (commit 5d92b08) it chose sg13g2_buf_2, whose tree added +1.4 and +3.1 ps against -3.3 and -1.4 ps for the spx tree, because the kit's root then cancelled part of its leaves. The separately assembled path decks agree with the whole decks within 0.01 ps. The second tier's counter, whose chain of eight cells ends in spx_inv_16, adds -5.13 ps at the typical corner and -4.14 ps at the slow corner at its worst sink (`make tree TIER=all` on the tree of commit 9510341, figures in `signoff/pending`). Its tree is again three spx_clkbuf_4, but the root is driven by spx_inv_16 rather than spx_inv_4, and its faster input edge moves the root from -0.27 to -2.89 ps at the typical corner, as the slew bench's 20 ps ramp points of spx_clkbuf_4 (-3.3 to -3.8 ps) lead one to expect. The chain itself adds +2.05 and +3.65 ps. Behind the library's edges the spx cells' own arcs in OpenSTA come close to ngspice (a median error of 0.57 ps against 1.91 ps on ramps, leaving out the first cell of each chain and the leaves), and every sink's error is then mostly the kit's. The flow's copy of the kit Liberty gives the flip-flops' clock pin 2.97 fF on a rising edge and 2.54 fF on a falling one, while the extracted flip-flop draws the same charge on both, so OpenSTA puts every sink 2.2 to 4.7 ps above ngspice, and each sink is a `miss:` row of `signoff/pending` (`span tree` on commit 39efa6c). With that pin at its measured charge, in a trial outside the committed files, the first tier's sinks lie within 0.31 ps and the second tier's within 0.76 ps (`doc/characterisation.rst`, Behind a real edge).

## Reference cases

The NAND2 of Figure 3 of the paper is built unchanged from `tests/fixtures/nand2_1x.sym`, together with its mirror image and two copies of spx_inv_4 with one wider finger. They are not library cells. `signoff/cases.toml` signs them off at ΔW = -0.12, 0 and +0.22 um for the NAND2 and at ΔW = 0 for the inverters, and CI runs it with the kit's KLayout LVS. `doc/generator.rst` describes how the NAND2's input wire leaves its poly column.

## Continuous integration

`.ci/run` installs the virtual environment, builds and extracts the cells once, and then runs `make check` (unit tests, characterisation and both tiers, each with its counter block, `make tree` and `signoff run`) beside four groups of stages that need only that build: the balance sweep check with the digests of the sweep and of the sizing study, the boundary-shift range and its planted fault, the reference cases with `signoff` and the kit's KLayout LVS, and a last group of the drift check, the kit's KLayout LVS of the cells, `make libcheck` and `make check-split`. Each group writes `build/ci/GROUP.log`, which CI prints when the group ends, and works in folders of its own. A later target takes the cells, their extraction and the reference cases as built while a digest of their inputs is unchanged, so no group rewrites what another reads. Every stage prints its seconds, a failed stage is named at the end, and a failure of `make check` stops the groups. CI then prints `signoff/pending` and its total time. It needs `PDK_ROOT`, `PYTHON_EXE` and `FLOW_HOME`.

The first tier judges the four central cells and their counter with `--only` on every check but the specification and the planted faults, so it ends `SIGNOFF PARTIAL`, and a failure there stops CI before the second tier. The specification's rows name cells that the first tier does not hold, and the faults are planted once, in the second tier's whole run. Each tier file names the Liberty of its corners. The first tier's is `build/lib/central/`, which `make characterise` writes from the same ngspice runs as the committed files, with the central cells alone, because signoff's liberty check fails a Liberty file that holds cells outside the run's list. The search covers the four central cells, and the digest holds the committed choice of the other cells to the current sources. The brute force covers spx_inv_1 and spx_buf_2 and runs first, and the search reads the points of those two cells from it. A point of spx_clkbuf_4 runs the slew and chain benches and costs about 23 s of one core against 4 to 8 s for the others, so its brute force is left to `make sweep`, whose committed result the digest holds to the current sources.

A run on a clean clone of commit e9796af, limited to two cores of an otherwise idle 8-core machine with `taskset -c 0,1`, took 3808 s and passed, so it is past the 60-minute limit. Run the same way on the same day, commit ee18991, the last before the library's edges, took 3042 s, against 3365 s for commit 972a08a, whose stages are the same. Run side by side, e9796af on cores 0 and 1 and ee18991 on cores 2 and 3, they took 3182 s and 3159 s. So this work adds little, and the same stages differ by 10 to 20% from one run to the next on this host. No check was dropped. The stages overlap, so their times add up to more than the run, and the kernel shares the cores between the sessions of `make check` and the four groups, so a stage's time also holds the others' work.

| stage | commit ee18991 alone (s) | commit e9796af alone (s) | added per new cell (estimate, two cores) |
| --- | --- | --- | --- |
| python environment, cells and their extraction | 25 | 27 | 0 |
| `make check` | 3017 | 3781 | about 95 |
| of which unit tests | 195 | 212 | 0 |
| of which characterisation | 1328 | 1670 | about 65 (10 to 140 with the fingers) |
| of which the first tier: flow, gate simulation, `make tree` and path, `signoff run --only` | 510 | 645 | 0 |
| of which the second tier: flow, gate simulation, `make tree` and path | 367 | 522 | 0 |
| of which the whole `signoff run`, faults included | 614 | 727 | about 35 |
| balance sweep: brute force of two cells, search of four | 2740 | 3391 | 0 |
| boundary-shift range and its planted fault | 1462 | 1725 | about 40 |
| reference cases, `signoff` and KLayout LVS | 414 | 506 | 0 |
| drift check | 435 | 488 | about 5 |
| kit's KLayout LVS of the cells | 101 | 110 | about 4 |
| `make libcheck` | 239 | 418 | about 10 |
| `make check-split` | 354 | 383 | 0 |
| whole run | 3042 | 3808 | about 150 |

The cost per cell is taken from runs alone on two cores. Characterisation grows with the devices of a cell, from 19 s of ngspice for spx_inv_1 to 189 s for spx_inv_16 (`doc/characterisation.rst`), so spx_buf_16 and spx_clkbuf_8 cost more than the average. The three inverters added 104 s to the whole `signoff run` (commit 03f5c60 against c0eaae2). A range point costs about 5 s on two cores (57 points in 287 to 320 s), and a cell brings 7 to 8 of them. The sweep check, the reference cases, `make check-split` and the two counter flows hold fixed lists, so they do not grow with the library. The run keeps both cores busy from start to end, so the five cells still to come add about 750 s, and twelve cells are projected at about 3950 s from the side-by-side run of commit e9796af and about 4550 s from its run alone, past the 55 minutes of the projection's bound and the 60-minute limit. The library's edges cost 8.6% more ngspice time in characterisation (`doc/characterisation.rst`, Cost), and `make libcheck` runs two more `signoff sim` decks of 10 and 19 s, but side by side the two commits differ by 23 s. The per-cell decks cut less than planned (`doc/balance.rst`, Per-cell decks): `signoff` already runs the corners and benches side by side, and most of the growth of the whole decks came from the larger cells. The balance sweep check is the largest block of work that does not grow with the library: its brute force of spx_inv_1 and spx_buf_2 evaluates 254 points, and its search of spx_clkbuf_4 takes 726 s of one core for 31 points against 116 to 232 s for each of the other central cells (a two-core run of `make check-sweep` on commit 360012a).

## Layout of the repository

| path | contents |
| --- | --- |
| `span/` | the generator |
| `cells/` | symbolic sources (`.sym`), template netlists (`.sp`) and `deltaw.toml` |
| `tech/` | rule table `sg13g2.rds` and library file `library.toml` |
| `block/counter/` | the counter block, its constraints, its flow configuration and its gate-level testbench |
| `benches/` | the balance, chain and slew benches, ngspice decks written by `python -m span.benches`, which `python -m span.split` runs under `signoff` as one deck per cell and its kit neighbour (`doc/balance.rst`) |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, written by `make` |
| `signoff/` | `spx.toml` with the cells of each tier in `tier/`, `range.toml` with the runs of the boundary-shift range in `range/`, the locked `spx.limits.toml` and the open items in `pending` |
| `tests/` | unit tests, with inputs written here in `cases/` and inputs taken from elsewhere in `fixtures/` |
| `doc/` | reference manual and the table of design-review findings |

GDS files, extracted netlists and reports stay under `build/` and are not committed.
